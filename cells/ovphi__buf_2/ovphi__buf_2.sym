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
L 4 -70 0 -30 0 {}
L 4 30 0 70 0 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 -30 -40 -30 40 {}
L 4 -30 -40 30 0 {}
L 4 -30 40 30 0 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=A dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=X dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
T {@symname} -25 45 0 0 0.2 0.2 {}
T {@name} -25 -55 0 0 0.2 0.2 {}
T {A} -65 -12 0 0 0.2 0.2 {}
T {X} 65 -12 0 1 0.2 0.2 {}
T {VPWR} 5 -60 0 0 0.2 0.2 {}
T {VGND} 5 48 0 0 0.2 0.2 {}
