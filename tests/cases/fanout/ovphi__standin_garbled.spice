.subckt ovphi__standin_garbled A VPHI Y VPWR VGND
XMP Y A pullup VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5.5 nf=1 m=1
XMN Y A pulldown VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
.ends
