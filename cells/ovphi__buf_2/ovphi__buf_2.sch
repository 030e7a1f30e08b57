v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 300 -280 420 -280 {lab=VPWR}
N 420 -280 480 -280 {lab=VPWR}
N 420 -280 420 -250 {lab=VPWR}
N 480 -280 480 -220 {lab=VPWR}
N 420 -220 480 -220 {lab=VPWR}
N 480 -280 720 -280 {lab=VPWR}
N 720 -280 780 -280 {lab=VPWR}
N 720 -280 720 -250 {lab=VPWR}
N 780 -280 780 -220 {lab=VPWR}
N 720 -220 780 -220 {lab=VPWR}
N 300 -160 340 -160 {lab=A}
N 340 -220 340 -160 {lab=A}
N 340 -160 340 -100 {lab=A}
N 340 -220 380 -220 {lab=A}
N 340 -100 380 -100 {lab=A}
N 420 -190 420 -160 {lab=middle}
N 420 -160 420 -130 {lab=middle}
N 420 -160 640 -160 {lab=middle}
N 640 -220 640 -160 {lab=middle}
N 640 -160 640 -100 {lab=middle}
N 640 -220 680 -220 {lab=middle}
N 640 -100 680 -100 {lab=middle}
N 720 -190 720 -160 {lab=X}
N 720 -160 720 -130 {lab=X}
N 720 -160 860 -160 {lab=X}
N 420 -100 480 -100 {lab=VGND}
N 480 -100 480 -40 {lab=VGND}
N 420 -70 420 -40 {lab=VGND}
N 300 -40 420 -40 {lab=VGND}
N 420 -40 480 -40 {lab=VGND}
N 480 -40 720 -40 {lab=VGND}
N 720 -100 780 -100 {lab=VGND}
N 780 -100 780 -40 {lab=VGND}
N 720 -70 720 -40 {lab=VGND}
N 720 -40 780 -40 {lab=VGND}
C {devices/ipin.sym} 300 -160 0 0 {name=p1 lab=A}
C {devices/opin.sym} 860 -160 0 0 {name=p2 lab=X}
C {devices/iopin.sym} 300 -280 0 1 {name=p3 lab=VPWR}
C {devices/iopin.sym} 300 -40 0 1 {name=p4 lab=VGND}
C {devices/lab_wire.sym} 560 -160 0 0 {name=l1 sig_type=std_logic lab=middle}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -220 0 0 {name=MP1
W=1.06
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=MN1
W=0.75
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -220 0 0 {name=MP2
W=1.06
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -100 0 0 {name=MN2
W=0.75
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
