.subckt ovphi__standin_pins A B C D E VPHI Y VPWR VGND
*.PININFO A:I B:I C:I D:I E:I VPHI:I Y:O VPWR:B VGND:B
XD1 pullup pullup VPHI VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP_A Y A pullup VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.8 nf=1 m=1
XMN_A Y A series_a VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.17 nf=1 m=1
XMP_B Y B pullup VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.75 W=0.55 nf=1 m=1
XMN_B series_a B series_b VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.75 W=0.42 nf=1 m=1
XMP_C Y C pullup VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.55 nf=1 m=2
XMN_C series_b C series_c VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=2
XMP_D Y D pullup VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.55 nf=2 m=1
XMN_D series_c D series_d VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=2 m=1
XMP_E Y E pullup VPWR sky130_fd_pr__pfet_g5v0d10v5
+ L=0.5 W=0.55 nf=1 mult=3 m=3
XMN_E series_d E pulldown VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XD2 pulldown pulldown VPHI VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XC0N VGND Y VGND VGND sky130_fd_pr__nfet_g5v0d10v5 L=4.85 W=1.43 nf=1 m=1
XC0P VPWR Y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 L=4.85 W=1.06 nf=1 m=1
.ends
