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
N 300 -160 340 -160 {lab=A}
N 340 -220 340 -160 {lab=A}
N 340 -160 340 -100 {lab=A}
N 340 -220 380 -220 {lab=A}
N 340 -100 380 -100 {lab=A}
N 420 -190 420 -160 {lab=Y}
N 420 -160 420 -130 {lab=Y}
N 420 -160 560 -160 {lab=Y}
N 420 -100 480 -100 {lab=VGND}
N 480 -100 480 -40 {lab=VGND}
N 420 -70 420 -40 {lab=VGND}
N 300 -40 420 -40 {lab=VGND}
N 420 -40 480 -40 {lab=VGND}
C {devices/ipin.sym} 300 -160 0 0 {name=p1 lab=A}
C {devices/opin.sym} 560 -160 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 300 -280 0 1 {name=p3 lab=VPWR}
C {devices/iopin.sym} 300 -40 0 1 {name=p4 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -220 0 0 {name=MP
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=MN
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
