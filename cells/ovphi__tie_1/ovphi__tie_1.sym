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
L 4 -30 -40 30 -40 {}
L 4 30 -40 30 40 {}
L 4 30 40 -30 40 {}
L 4 -30 40 -30 -40 {}
L 4 30 -20 70 -20 {}
L 4 30 20 70 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 67.5 -22.5 72.5 -17.5 {name=HI dir=out}
B 5 67.5 17.5 72.5 22.5 {name=LO dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
T {@symname} -25 45 0 0 0.2 0.2 {}
T {@name} -25 -55 0 0 0.2 0.2 {}
T {HI} 25 -32 0 1 0.2 0.2 {}
T {LO} 25 8 0 1 0.2 0.2 {}
T {VPWR} 5 -60 0 0 0.2 0.2 {}
T {VGND} 5 48 0 0 0.2 0.2 {}
