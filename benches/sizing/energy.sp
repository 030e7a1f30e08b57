ADCL energy per output cycle against 1 ns VPHI edges and against a static inverter
* The sizing study's circuit: benches/energy.sp as it stood from 32c9858 until the NAND cases joined it.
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
VPHI_MIN_SW vphi_min_sw 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_MIN_SW vpwr_min_sw 0 {vdd}
xdrive_min_sw data vphi a_min_sw vpwr 0 ovphi__adcl_inv_1
xdut_min_sw a_min_sw vphi_min_sw y_min_sw vpwr_min_sw 0 ovphi__adcl_inv_1
xload_min_sw y_min_sw vphi vpwr 0 load4

* MATCHED DIODES, SWITCHED
VPHI_MAT_SW vphi_mat_sw 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_MAT_SW vpwr_mat_sw 0 {vdd}
xdrive_mat_sw data vphi a_mat_sw vpwr 0 ovphi__adcl_inv_1
xdut_mat_sw a_mat_sw vphi_mat_sw y_mat_sw vpwr_mat_sw 0 ovphi__adcl_inv_1_matched
xload_mat_sw y_mat_sw vphi vpwr 0 load4

* STATIC inv_1 driven by inv_1, output toggling with the same activity
VPWR_ST vpwr_st 0 {vdd}
xdrive_st step a_st vpwr 0 ovphi__inv_1
xdut_st a_st y_st vpwr_st 0 ovphi__inv_1
xload_st y_st vphi vpwr 0 load4

.tran {tau/2000} {18*tau}

.control
run
let tau = tau_value[0]
let vi = v(vpwr)[0]
let start = 12 * tau
let stop = 18 * tau
let p_min = -v(vphi_min) * i(VPHI_MIN) - v(vpwr_min) * i(VPWR_MIN)
let p_mat = -v(vphi_mat) * i(VPHI_MAT) - v(vpwr_mat) * i(VPWR_MAT)
let p_min_sw = -v(vphi_min_sw) * i(VPHI_MIN_SW) - v(vpwr_min_sw) * i(VPWR_MIN_SW)
let p_mat_sw = -v(vphi_mat_sw) * i(VPHI_MAT_SW) - v(vpwr_mat_sw) * i(VPWR_MAT_SW)
let p_st = -v(vpwr_st) * i(VPWR_ST)
let i_min = -i(VPHI_MIN)
let i_st = -i(VPWR_ST)
meas tran e_min integ p_min from=$&start to=$&stop
meas tran e_mat integ p_mat from=$&start to=$&stop
meas tran e_min_sw integ p_min_sw from=$&start to=$&stop
meas tran e_mat_sw integ p_mat_sw from=$&start to=$&stop
meas tran e_st integ p_st from=$&start to=$&stop

* energy of each half of the cell under test: rise, hold, hold, fall, hold, hold
let t12 = 12 * tau
let t13 = 13 * tau
let t14 = 14 * tau
let t15 = 15 * tau
let t16 = 16 * tau
let t17 = 17 * tau
let t18 = 18 * tau
meas tran min_rise integ p_min from=$&t12 to=$&t13
meas tran min_hold1 integ p_min from=$&t13 to=$&t14
meas tran min_hold2 integ p_min from=$&t14 to=$&t15
meas tran min_fall integ p_min from=$&t15 to=$&t16
meas tran min_hold4 integ p_min from=$&t16 to=$&t17
meas tran min_hold5 integ p_min from=$&t17 to=$&t18
meas tran mat_rise integ p_mat from=$&t12 to=$&t13
meas tran mat_hold1 integ p_mat from=$&t13 to=$&t14
meas tran mat_hold2 integ p_mat from=$&t14 to=$&t15
meas tran mat_fall integ p_mat from=$&t15 to=$&t16
meas tran mat_hold4 integ p_mat from=$&t16 to=$&t17
meas tran mat_hold5 integ p_mat from=$&t17 to=$&t18
let min_rise_fj = min_rise * 1e15
let min_hold1_fj = min_hold1 * 1e15
let min_hold2_fj = min_hold2 * 1e15
let min_fall_fj = min_fall * 1e15
let min_hold4_fj = min_hold4 * 1e15
let min_hold5_fj = min_hold5 * 1e15
let mat_rise_fj = mat_rise * 1e15
let mat_hold1_fj = mat_hold1 * 1e15
let mat_hold2_fj = mat_hold2 * 1e15
let mat_fall_fj = mat_fall * 1e15
let mat_hold4_fj = mat_hold4 * 1e15
let mat_hold5_fj = mat_hold5 * 1e15
print min_rise_fj min_hold1_fj min_hold2_fj min_fall_fj min_hold4_fj min_hold5_fj
print mat_rise_fj mat_hold1_fj mat_hold2_fj mat_fall_fj mat_hold4_fj mat_hold5_fj

* charge and diode drops for the hand estimate
meas tran q_rise integ i_min from=$&t12 to=$&t13
meas tran q_fall integ i_min from=$&t15 to=$&t16
meas tran q_static integ i_st from=$&start to=$&stop
meas tran high_min find v(y_min) at=$&t13
meas tran low_min find v(y_min) at=$&t16
let vd1_v = vi - high_min
let vd2_v = low_min
let q_rise_fc = q_rise * 1e15
let q_static_fc = q_static * 1e15
let q_fall_fc = q_fall * 1e15

let e_min_fj = e_min * 1e15
let e_mat_fj = e_mat * 1e15
let e_min_sw_fj = e_min_sw * 1e15
let e_mat_sw_fj = e_mat_sw * 1e15
let e_static_fj = e_st * 1e15
let adiabatic_gain = e_min / e_min_sw
print adiabatic_gain
let adiabatic_gain = e_mat / e_mat_sw
print adiabatic_gain
let static_ratio = e_min / e_st
print static_ratio
let static_ratio_matched = e_mat / e_st
print static_ratio_matched
print e_min_fj e_mat_fj e_min_sw_fj e_mat_sw_fj e_static_fj q_rise_fc q_fall_fc q_static_fc vd1_v vd2_v
.endc
.end
