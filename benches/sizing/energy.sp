ADCL energy per output cycle against 1 ns VPHI edges and against a static inverter
* The sizing study's circuit: benches/energy.sp as it stood from 32c9858 until the NAND cases joined it,
* with the switched sources and supplies named as measure/energy.inc expects them.
* Each cell under test has its own VPHI and VPWR sources, so that their energy is its own.
* It sits where the swing bench puts it: driven by adcl_inv_1, four adcl_inv_1 inputs as load.
* Its output rises in half 12 and falls in half 15; energy is taken over halves 12 to 17.
* The switched VPHI has 1 ns edges at the triangle's 50% points.

.param tau=1u
.param tedge=1n
VPWR vpwr 0 {vdd}
VPHI vphi 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VDATA data 0 PULSE({vdd} 0 {2*tau - tau/50} {tau/50} {tau/50} {3*tau - tau/50} {6*tau})
VSTEP step 0 PULSE({vdd} 0 {2*tau - tedge} {tedge} {tedge} {3*tau - tedge} {6*tau})
VTAU tau_value 0 {tau}

.subckt load4 a vphi vpwr vgnd
x1 a vphi z1 vpwr vgnd ovphi__adcl_inv_1
x2 a vphi z2 vpwr vgnd ovphi__adcl_inv_1
x3 a vphi z3 vpwr vgnd ovphi__adcl_inv_1
x4 a vphi z4 vpwr vgnd ovphi__adcl_inv_1
.ends

* MINIMUM DIODES, TRIANGLE
VPHI_MIN vphi_min 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_MIN vpwr_min 0 {vdd}
xdrive_min data vphi a_min vpwr 0 ovphi__adcl_inv_1
xdut_min a_min vphi_min y_min vpwr_min 0 ovphi__adcl_inv_1
xload_min y_min vphi vpwr 0 load4

* MATCHED DIODES, TRIANGLE
VPHI_MAT vphi_mat 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_MAT vpwr_mat 0 {vdd}
xdrive_mat data vphi a_mat vpwr 0 ovphi__adcl_inv_1
xdut_mat a_mat vphi_mat y_mat vpwr_mat 0 ovphi__adcl_inv_1_matched
xload_mat y_mat vphi vpwr 0 load4

* MINIMUM DIODES, SWITCHED
VPHI_SW_MIN vphi_sw_min 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_SW_MIN vpwr_sw_min 0 {vdd}
xdrive_min_sw data vphi a_min_sw vpwr 0 ovphi__adcl_inv_1
xdut_min_sw a_min_sw vphi_sw_min y_min_sw vpwr_sw_min 0 ovphi__adcl_inv_1
xload_min_sw y_min_sw vphi vpwr 0 load4

* MATCHED DIODES, SWITCHED
VPHI_SW_MAT vphi_sw_mat 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_SW_MAT vpwr_sw_mat 0 {vdd}
xdrive_mat_sw data vphi a_mat_sw vpwr 0 ovphi__adcl_inv_1
xdut_mat_sw a_mat_sw vphi_sw_mat y_mat_sw vpwr_sw_mat 0 ovphi__adcl_inv_1_matched
xload_mat_sw y_mat_sw vphi vpwr 0 load4

* STATIC inv_1 driven by inv_1, output toggling with the same activity
VPWR_ST vpwr_st 0 {vdd}
xdrive_st step a_st vpwr 0 ovphi__inv_1
xdut_st a_st y_st vpwr_st 0 ovphi__inv_1
xload_st y_st vphi vpwr 0 load4

.tran {tau/2000} {18*tau}

.control
run
set cases = ( min mat )
set static_case = min
.include ../measure/energy.inc
.endc
.end
