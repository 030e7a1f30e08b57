* Stand-in cells: the output follows VPHI through a fixed gain and offset, so VD1 and VD2 are known.
* At V_I 5 V the inverter holds VD1 1.0 V and VD2 0.5 V, the NAND VD1 1.4 V and VD2 0.6 V.
.subckt ovphi__adcl_inv_1 A VPHI Y VPWR VGND
E1 mid VGND VPHI VGND 0.7
V1 Y mid 0.5
RA A VGND 1meg
RP VPWR VGND 1meg
.ends

.subckt ovphi__adcl_nand2_1 A B VPHI Y VPWR VGND
E1 mid VGND VPHI VGND 0.6
V1 Y mid 0.6
RA A VGND 1meg
RB B VGND 1meg
RP VPWR VGND 1meg
.ends

.subckt ovphi__adcl_nopin_1 VPHI Y VPWR VGND
R1 VPHI Y 1meg
.ends
