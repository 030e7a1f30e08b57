v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 420 -630 480 -630 {lab=VPHI}
N 420 -570 480 -570 {lab=pullup}
N 420 -600 450 -600 {lab=VPWR}
N 380 -600 340 -600 {lab=pullup}
N 420 -470 480 -470 {lab=pullup}
N 420 -410 480 -410 {lab=Y}
N 420 -440 450 -440 {lab=VPWR}
N 380 -440 340 -440 {lab=B}
N 740 -470 800 -470 {lab=pullup}
N 740 -410 800 -410 {lab=Y}
N 740 -440 770 -440 {lab=VPWR}
N 700 -440 660 -440 {lab=A}
N 420 -310 480 -310 {lab=Y}
N 420 -250 480 -250 {lab=series}
N 420 -280 450 -280 {lab=VGND}
N 380 -280 340 -280 {lab=A}
N 420 -190 480 -190 {lab=series}
N 420 -130 480 -130 {lab=pulldown}
N 420 -160 450 -160 {lab=VGND}
N 380 -160 340 -160 {lab=B}
N 420 -70 480 -70 {lab=pulldown}
N 420 -10 480 -10 {lab=VPHI}
N 420 -40 450 -40 {lab=VGND}
N 380 -40 340 -40 {lab=pulldown}
N 1060 -470 1120 -470 {lab=VPWR}
N 1060 -410 1120 -410 {lab=VPWR}
N 1060 -440 1090 -440 {lab=VPWR}
N 1020 -440 980 -440 {lab=Y}
N 1060 -190 1120 -190 {lab=VGND}
N 1060 -130 1120 -130 {lab=VGND}
N 1060 -160 1090 -160 {lab=VGND}
N 1020 -160 980 -160 {lab=Y}
N 100 -600 160 -600 {lab=A}
N 100 -560 160 -560 {lab=B}
N 100 -520 160 -520 {lab=VPHI}
N 100 -480 160 -480 {lab=Y}
N 100 -440 160 -440 {lab=VPWR}
N 100 -400 160 -400 {lab=VGND}
C {devices/ipin.sym} 100 -600 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 100 -560 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 100 -520 0 0 {name=p3 lab=VPHI}
C {devices/opin.sym} 100 -480 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 100 -440 0 1 {name=p5 lab=VPWR}
C {devices/iopin.sym} 100 -400 0 1 {name=p6 lab=VGND}
C {devices/lab_pin.sym} 480 -630 0 1 {name=l1 sig_type=std_logic lab=VPHI}
C {devices/lab_pin.sym} 480 -570 0 1 {name=l2 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 450 -600 0 1 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l4 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 480 -470 0 1 {name=l5 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 480 -410 0 1 {name=l6 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 450 -440 0 1 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 340 -440 0 0 {name=l8 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l9 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 800 -410 0 1 {name=l10 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 770 -440 0 1 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 660 -440 0 0 {name=l12 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 480 -310 0 1 {name=l13 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 480 -250 0 1 {name=l14 sig_type=std_logic lab=series}
C {devices/lab_pin.sym} 450 -280 0 1 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 340 -280 0 0 {name=l16 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l17 sig_type=std_logic lab=series}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l18 sig_type=std_logic lab=pulldown}
C {devices/lab_pin.sym} 450 -160 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l20 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l21 sig_type=std_logic lab=pulldown}
C {devices/lab_pin.sym} 480 -10 0 1 {name=l22 sig_type=std_logic lab=VPHI}
C {devices/lab_pin.sym} 450 -40 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l24 sig_type=std_logic lab=pulldown}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l26 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1090 -440 0 1 {name=l27 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l28 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l29 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l30 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1090 -160 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l32 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 160 -600 0 1 {name=l33 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 160 -560 0 1 {name=l34 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 160 -520 0 1 {name=l35 sig_type=std_logic lab=VPHI}
C {devices/lab_pin.sym} 160 -480 0 1 {name=l36 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 160 -440 0 1 {name=l37 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 160 -400 0 1 {name=l38 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -600 0 0 {name=D1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -440 0 0 {name=MP_B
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -440 0 0 {name=MP_A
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -280 0 0 {name=MN_A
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -160 0 0 {name=MN_B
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -40 0 0 {name=D2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -440 0 0 {name=C0P
W=1.06
L=7.73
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -160 0 0 {name=C0N
W=1.43
L=7.73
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
