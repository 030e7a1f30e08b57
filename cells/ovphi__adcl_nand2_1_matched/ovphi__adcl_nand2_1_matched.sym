v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -20 -30 -20 {}
L 4 -70 20 -30 20 {}
L 4 -70 -50 -30 -50 {}
L 4 40 0 70 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -30 -40 -30 40 {}
L 4 -30 -40 0 -40 {}
L 4 -30 40 0 40 {}
A 4 0 0 40 270 180 {}
A 4 35 0 5 0 360 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=A dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=B dir=in}
B 5 -72.5 -52.5 -67.5 -47.5 {name=VPHI dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
T {@symname} -25 65 0 0 0.2 0.2 {}
T {@name} -25 -75 0 0 0.2 0.2 {}
T {A} -65 -32 0 0 0.2 0.2 {}
T {B} -65 8 0 0 0.2 0.2 {}
T {VPHI} -65 -62 0 0 0.2 0.2 {}
T {Y} 65 -12 0 1 0.2 0.2 {}
T {VPWR} 5 -60 0 0 0.2 0.2 {}
T {VGND} 5 48 0 0 0.2 0.2 {}
