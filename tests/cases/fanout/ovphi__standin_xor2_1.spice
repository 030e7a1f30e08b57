.subckt ovphi__standin_xor2_1 A A_N B B_N VPHI X X_N VPWR VGND
*.PININFO A:I A_N:I B:I B_N:I VPHI:I X:O X_N:O VPWR:B VGND:B
XD1_X pullup_x pullup_x VPHI VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP_X_A upper_x A pullup_x VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.55 nf=1 m=1
XMP_X_B upper_x B pullup_x VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.55 nf=1 m=1
XMP_X_A_N X A_N upper_x VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.55 nf=1 m=1
XMP_X_B_N X B_N upper_x VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.55 nf=1 m=1
XMN_X_A X A series_x_1 VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN_X_B series_x_1 B pulldown_x VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN_X_A_N X A_N series_x_2 VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN_X_B_N series_x_2 B_N pulldown_x VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XD2_X pulldown_x pulldown_x VPHI VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XD1_X_N pullup_x_n pullup_x_n VPHI VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP_X_N_A upper_x_n A pullup_x_n VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.55 nf=1 m=1
XMP_X_N_B_N upper_x_n B_N pullup_x_n VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.55 nf=1 m=1
XMP_X_N_A_N X_N A_N upper_x_n VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.55 nf=1 m=1
XMP_X_N_B X_N B upper_x_n VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.55 nf=1 m=1
XMN_X_N_A X_N A series_x_n_1 VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN_X_N_B_N series_x_n_1 B_N pulldown_x_n VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN_X_N_A_N X_N A_N series_x_n_2 VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN_X_N_B series_x_n_2 B pulldown_x_n VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XD2_X_N pulldown_x_n pulldown_x_n VPHI VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XC0N_X VGND X VGND VGND sky130_fd_pr__nfet_g5v0d10v5 L=4.85 W=1.43 nf=1 m=1
XC0P_X VPWR X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 L=4.85 W=1.06 nf=1 m=1
XC0N_X_N VGND X_N VGND VGND sky130_fd_pr__nfet_g5v0d10v5 L=4.85 W=1.43 nf=1 m=1
XC0P_X_N VPWR X_N VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 L=4.85 W=1.06 nf=1 m=1
.ends
