v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 300 -200 0 1 {name=p1 lab=VPWR}
C {devices/iopin.sym} 300 -120 0 1 {name=p2 lab=VGND}
