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
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
T {@symname} -25 35 0 0 0.2 0.2 {}
T {@name} -25 -45 0 0 0.2 0.2 {}
T {VPWR} 5 -60 0 0 0.2 0.2 {}
T {VGND} 5 48 0 0 0.2 0.2 {}
