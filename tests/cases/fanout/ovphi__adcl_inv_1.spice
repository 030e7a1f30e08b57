.subckt ovphi__adcl_inv_1 A VPHI Y VPWR VGND
*.PININFO A:I VPHI:I Y:O VPWR:B VGND:B
XD1 pullup pullup VPHI VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP Y A pullup VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.55 nf=1 m=1
XMN Y A pulldown VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XD2 pulldown pulldown VPHI VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XC0N VGND Y VGND VGND sky130_fd_pr__nfet_g5v0d10v5 L=4.85 W=1.43 nf=1 m=1
XC0P VPWR Y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 L=4.85 W=1.06 nf=1 m=1
.ends
