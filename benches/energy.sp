ADCL energy per output cycle against 1 ns VPHI edges and against a static inverter
* Each cell under test has its own VPHI and VPWR sources, so that their energy is its own.
* It sits where the swing bench puts it: driven by adcl_inv_1, four adcl_inv_1 inputs as load.
* Its output rises in half 12 and falls in half 15; energy is taken over halves 12 to 17.
* The switched VPHI has 1 ns edges at the triangle's 50% points.
* A NAND input that does not move is held high by an adcl_inv_1 whose input is low.
*
* case            cell under test               moving input
* inv             adcl_inv_1                    A
* inv_mat         adcl_inv_1_matched            A
* nand_a, _b, _ab adcl_nand2_1                  A, B, both
* nand_mat_a ..   adcl_nand2_1_matched          A, B, both
* Sources VPHI_case and VPWR_case feed the triangle, VPHI_SW_case and VPWR_SW_case the switched copy.
* Each case is echoed as "case NAME" before its figures.

.param tau=1u
.param tedge=1n
VPWR vpwr 0 {vdd}
VPHI vphi 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VDATA data 0 PULSE({vdd} 0 {2*tau - tau/50} {tau/50} {tau/50} {3*tau - tau/50} {6*tau})
VSTEP step 0 PULSE({vdd} 0 {2*tau - tedge} {tedge} {tedge} {3*tau - tedge} {6*tau})
VTAU tau_value 0 {tau}
VTEDGE tedge_value 0 {tedge}

.subckt load4 a vphi vpwr vgnd
x1 a vphi z1 vpwr vgnd ovphi__adcl_inv_1
x2 a vphi z2 vpwr vgnd ovphi__adcl_inv_1
x3 a vphi z3 vpwr vgnd ovphi__adcl_inv_1
x4 a vphi z4 vpwr vgnd ovphi__adcl_inv_1
.ends

.subckt high out vphi vpwr vgnd
x1 vgnd vphi out vpwr vgnd ovphi__adcl_inv_1
.ends

* An inverter under test: driver, cell on its own supplies with output y, load
.subckt inv_case data vphi vpwr vphi_dut vpwr_dut y
xdrive data vphi a vpwr 0 ovphi__adcl_inv_1
xdut a vphi_dut y vpwr_dut 0 ovphi__adcl_inv_1
xload y vphi vpwr 0 load4
.ends

.subckt inv_mat_case data vphi vpwr vphi_dut vpwr_dut y
xdrive data vphi a vpwr 0 ovphi__adcl_inv_1
xdut a vphi_dut y vpwr_dut 0 ovphi__adcl_inv_1_matched
xload y vphi vpwr 0 load4
.ends

* A NAND under test with A, B or both moving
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

.subckt nand_mat_a_case data vphi vpwr vphi_dut vpwr_dut y
xdrive data vphi a vpwr 0 ovphi__adcl_inv_1
xhold b vphi vpwr 0 high
xdut a b vphi_dut y vpwr_dut 0 ovphi__adcl_nand2_1_matched
xload y vphi vpwr 0 load4
.ends

.subckt nand_mat_b_case data vphi vpwr vphi_dut vpwr_dut y
xdrive data vphi b vpwr 0 ovphi__adcl_inv_1
xhold a vphi vpwr 0 high
xdut a b vphi_dut y vpwr_dut 0 ovphi__adcl_nand2_1_matched
xload y vphi vpwr 0 load4
.ends

.subckt nand_mat_ab_case data vphi vpwr vphi_dut vpwr_dut y
xdrive_a data vphi a vpwr 0 ovphi__adcl_inv_1
xdrive_b data vphi b vpwr 0 ovphi__adcl_inv_1
xdut a b vphi_dut y vpwr_dut 0 ovphi__adcl_nand2_1_matched
xload y vphi vpwr 0 load4
.ends

* TRIANGLE
VPHI_INV vphi_inv 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_INV vpwr_inv 0 {vdd}
xinv data vphi vpwr vphi_inv vpwr_inv y_inv inv_case
VPHI_INV_MAT vphi_inv_mat 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_INV_MAT vpwr_inv_mat 0 {vdd}
xinv_mat data vphi vpwr vphi_inv_mat vpwr_inv_mat y_inv_mat inv_mat_case
VPHI_NAND_A vphi_nand_a 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_NAND_A vpwr_nand_a 0 {vdd}
xnand_a data vphi vpwr vphi_nand_a vpwr_nand_a y_nand_a nand_a_case
VPHI_NAND_B vphi_nand_b 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_NAND_B vpwr_nand_b 0 {vdd}
xnand_b data vphi vpwr vphi_nand_b vpwr_nand_b y_nand_b nand_b_case
VPHI_NAND_AB vphi_nand_ab 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_NAND_AB vpwr_nand_ab 0 {vdd}
xnand_ab data vphi vpwr vphi_nand_ab vpwr_nand_ab y_nand_ab nand_ab_case
VPHI_NAND_MAT_A vphi_nand_mat_a 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_NAND_MAT_A vpwr_nand_mat_a 0 {vdd}
xnand_mat_a data vphi vpwr vphi_nand_mat_a vpwr_nand_mat_a y_nand_mat_a nand_mat_a_case
VPHI_NAND_MAT_B vphi_nand_mat_b 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_NAND_MAT_B vpwr_nand_mat_b 0 {vdd}
xnand_mat_b data vphi vpwr vphi_nand_mat_b vpwr_nand_mat_b y_nand_mat_b nand_mat_b_case
VPHI_NAND_MAT_AB vphi_nand_mat_ab 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_NAND_MAT_AB vpwr_nand_mat_ab 0 {vdd}
xnand_mat_ab data vphi vpwr vphi_nand_mat_ab vpwr_nand_mat_ab y_nand_mat_ab nand_mat_ab_case

* SWITCHED
VPHI_SW_INV vphi_sw_inv 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_SW_INV vpwr_sw_inv 0 {vdd}
xsw_inv data vphi vpwr vphi_sw_inv vpwr_sw_inv y_sw_inv inv_case
VPHI_SW_INV_MAT vphi_sw_inv_mat 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_SW_INV_MAT vpwr_sw_inv_mat 0 {vdd}
xsw_inv_mat data vphi vpwr vphi_sw_inv_mat vpwr_sw_inv_mat y_sw_inv_mat inv_mat_case
VPHI_SW_NAND_A vphi_sw_nand_a 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_SW_NAND_A vpwr_sw_nand_a 0 {vdd}
xsw_nand_a data vphi vpwr vphi_sw_nand_a vpwr_sw_nand_a y_sw_nand_a nand_a_case
VPHI_SW_NAND_B vphi_sw_nand_b 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_SW_NAND_B vpwr_sw_nand_b 0 {vdd}
xsw_nand_b data vphi vpwr vphi_sw_nand_b vpwr_sw_nand_b y_sw_nand_b nand_b_case
VPHI_SW_NAND_AB vphi_sw_nand_ab 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_SW_NAND_AB vpwr_sw_nand_ab 0 {vdd}
xsw_nand_ab data vphi vpwr vphi_sw_nand_ab vpwr_sw_nand_ab y_sw_nand_ab nand_ab_case
VPHI_SW_NAND_MAT_A vphi_sw_nand_mat_a 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_SW_NAND_MAT_A vpwr_sw_nand_mat_a 0 {vdd}
xsw_nand_mat_a data vphi vpwr vphi_sw_nand_mat_a vpwr_sw_nand_mat_a y_sw_nand_mat_a nand_mat_a_case
VPHI_SW_NAND_MAT_B vphi_sw_nand_mat_b 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_SW_NAND_MAT_B vpwr_sw_nand_mat_b 0 {vdd}
xsw_nand_mat_b data vphi vpwr vphi_sw_nand_mat_b vpwr_sw_nand_mat_b y_sw_nand_mat_b nand_mat_b_case
VPHI_SW_NAND_MAT_AB vphi_sw_nand_mat_ab 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_SW_NAND_MAT_AB vpwr_sw_nand_mat_ab 0 {vdd}
xsw_nand_mat_ab data vphi vpwr vphi_sw_nand_mat_ab vpwr_sw_nand_mat_ab y_sw_nand_mat_ab nand_mat_ab_case

* STATIC inv_1 driven by inv_1, output toggling with the same activity
VPWR_ST vpwr_st 0 {vdd}
xdrive_st step a_st vpwr 0 ovphi__inv_1
xdut_st a_st y_st vpwr_st 0 ovphi__inv_1
xload_st y_st vphi vpwr 0 load4

* The 1 ns edges take their time points from edge_grid.inc. With them, tau/200 moves no figure by
* more than 0.5% against tau/400 (doc/results/step_check.md).
.include edge_grid.inc
.param steps=200
.tran {tau/steps} {18*tau}

.control
run
set cases = ( inv inv_mat nand_a nand_b nand_ab nand_mat_a nand_mat_b nand_mat_ab )
set static_case = inv
.include measure/energy.inc
.endc
.end
