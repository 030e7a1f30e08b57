v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 300 -460 480 -460 {lab=VPWR}
N 480 -460 480 -340 {lab=VPWR}
N 480 -340 480 -220 {lab=VPWR}
N 420 -340 480 -340 {lab=VPWR}
N 420 -220 480 -220 {lab=VPWR}
N 300 -400 420 -400 {lab=VPHI}
N 420 -400 420 -370 {lab=VPHI}
N 420 -310 420 -280 {lab=pullup}
N 420 -280 420 -250 {lab=pullup}
N 360 -280 420 -280 {lab=pullup}
N 360 -340 360 -310 {lab=pullup}
N 360 -310 360 -280 {lab=pullup}
N 360 -340 380 -340 {lab=pullup}
N 300 -160 340 -160 {lab=A}
N 340 -220 340 -160 {lab=A}
N 340 -160 340 -100 {lab=A}
N 340 -220 380 -220 {lab=A}
N 340 -100 380 -100 {lab=A}
N 420 -190 420 -160 {lab=Y}
N 420 -160 420 -130 {lab=Y}
N 420 -160 560 -160 {lab=Y}
N 560 -160 700 -160 {lab=Y}
N 560 -160 560 -20 {lab=Y}
N 560 -20 580 -20 {lab=Y}
N 420 -70 420 -40 {lab=pulldown}
N 420 -40 420 -10 {lab=pulldown}
N 360 -40 420 -40 {lab=pulldown}
N 360 -40 360 -10 {lab=pulldown}
N 360 -10 360 20 {lab=pulldown}
N 360 20 380 20 {lab=pulldown}
N 420 50 420 80 {lab=VPHI}
N 420 -100 480 -100 {lab=VGND}
N 420 20 480 20 {lab=VGND}
N 480 -100 480 20 {lab=VGND}
N 480 20 480 140 {lab=VGND}
N 300 140 480 140 {lab=VGND}
N 480 140 620 140 {lab=VGND}
N 620 -50 620 -20 {lab=VGND}
N 620 -20 620 10 {lab=VGND}
N 620 10 620 140 {lab=VGND}
N 480 -460 620 -460 {lab=VPWR}
N 620 -460 620 -280 {lab=VPWR}
N 620 -280 620 -250 {lab=VPWR}
N 620 -250 620 -220 {lab=VPWR}
N 560 -250 580 -250 {lab=Y}
N 560 -250 560 -160 {lab=Y}
C {devices/ipin.sym} 300 -160 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 300 -400 0 0 {name=p2 lab=VPHI}
C {devices/opin.sym} 700 -160 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 300 -460 0 1 {name=p4 lab=VPWR}
C {devices/iopin.sym} 300 140 0 1 {name=p5 lab=VGND}
C {devices/lab_pin.sym} 420 80 0 0 {name=l1 sig_type=std_logic lab=VPHI}
C {devices/lab_pin.sym} 360 -310 0 0 {name=l2 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 360 -10 0 0 {name=l3 sig_type=std_logic lab=pulldown}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -340 0 0 {name=D1
W=0.55
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -220 0 0 {name=MP
W=0.55
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=MN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 20 0 0 {name=D2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -20 0 0 {name=C0N
W=1.43
L=4.85
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -250 0 0 {name=C0P
W=1.06
L=4.85
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
