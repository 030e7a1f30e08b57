* run at tt, stand-in cells
.param vdd=5.0
.include cells.spice
.param tau=1u
.subckt load4 a vphi vpwr vgnd
x1 a vphi z1 vpwr vgnd ovphi__adcl_inv_1
.ends
.subckt high out vphi vpwr vgnd
x1 vgnd vphi out vpwr vgnd ovphi__adcl_inv_1
.ends
.subckt inv_case data vphi vpwr vphi_dut vpwr_dut y
xdrive data vphi a vpwr 0 ovphi__adcl_inv_1
xdut a vphi_dut y vpwr_dut 0 ovphi__adcl_inv_1
xload y vphi vpwr 0 load4
.ends
.subckt nand_a_case data vphi vpwr vphi_dut vpwr_dut y
xdrive data vphi a vpwr 0 ovphi__adcl_inv_1
xhold b vphi vpwr 0 high
xdut a b vphi_dut y vpwr_dut 0 ovphi__adcl_nand2_1
xload y vphi vpwr 0 load4
.ends
.subckt nand_b_case data vphi vpwr vphi_dut vpwr_dut y
xdrive data vphi b vpwr 0 ovphi__adcl_inv_1
xhold a vphi vpwr 0 high
xdut a b vphi_dut y vpwr_dut 0 ovphi__adcl_nand2_1
xload y vphi vpwr 0 load4
.ends
.subckt nand_ab_case data vphi vpwr vphi_dut vpwr_dut y
xdrive_a data vphi a vpwr 0 ovphi__adcl_inv_1
xdrive_b data vphi b vpwr 0 ovphi__adcl_inv_1
xdut a b vphi_dut y vpwr_dut 0 ovphi__adcl_nand2_1
xload y vphi vpwr 0 load4
.ends
