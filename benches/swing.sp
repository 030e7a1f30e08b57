ADCL swing: each ADCL cell driven by adcl_inv_1 and loaded by four fanout units on one VPHI
* The data toggles every three half periods. Half k runs from k*tau, rising for even k.
* Drivers change in halves 2, 5, 8 ..., cells under test in 3, 6, 9 ... and loads in 4, 7, 10 ...
* A cell's output settles at the VPHI extreme that ends its half and holds through the next two halves.
* measure/swing.inc takes the levels from the third operation on.
* The load is four adcl_inv_1 A pins, the library's most heavily coupling input: the inverter under
* test is also loaded by four adcl_nand2_1 A pins and by four B pins, which hold it less far.
* A NAND input that does not move is held high by an adcl_inv_1 whose input is low.
* Each case is echoed as "case NAME" before its two figures:
*   inv, inv_mat            adcl_inv_1, adcl_inv_1_matched
*   nand_a, nand_b, nand_ab adcl_nand2_1 with A, B or both moving
*   nand_mat_a, _b, _ab     adcl_nand2_1_matched, the same
*   pin_a, pin_b            adcl_inv_1 under four adcl_nand2_1 A or B pins
* The second-input cases run on their own schedule of 12 halves, which measure/swing_late.inc
* describes: the output rises in half 6 as the first input falls, and the second input falls in
* half 7, with the first input still low and the four loads falling. Each node then holds for
* three halves or more. The first input falls in half 5 and rises in 14; the second falls in 7
* and rises in 10; the output falls in 15.
*   nand_b_late, nand_a_late          adcl_nand2_1, B or A the second input to fall
*   nand_mat_b_late, nand_mat_a_late  adcl_nand2_1_matched, the same

VPWR vpwr 0 {vdd}
VPHI vphi 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VDATA data 0 PULSE({vdd} 0 {2*tau - tau/50} {tau/50} {tau/50} {3*tau - tau/50} {6*tau})
VTAU tau_value 0 {tau}
VFIRST first 0 PULSE(0 {vdd} {5*tau - tau/50} {tau/50} {tau/50} {9*tau - tau/50} {12*tau})
VSECOND second 0 PULSE(0 {vdd} {7*tau - tau/50} {tau/50} {tau/50} {3*tau - tau/50} {12*tau})

.subckt high out vphi vpwr vgnd
x1 vgnd vphi out vpwr vgnd ovphi__adcl_inv_1
.ends

.subckt inv_a a vphi vpwr vgnd
x1 a vphi z1 vpwr vgnd ovphi__adcl_inv_1
x2 a vphi z2 vpwr vgnd ovphi__adcl_inv_1
x3 a vphi z3 vpwr vgnd ovphi__adcl_inv_1
x4 a vphi z4 vpwr vgnd ovphi__adcl_inv_1
.ends

.subckt nand_a a vphi vpwr vgnd
x1 a h1 vphi z1 vpwr vgnd ovphi__adcl_nand2_1
x2 a h2 vphi z2 vpwr vgnd ovphi__adcl_nand2_1
x3 a h3 vphi z3 vpwr vgnd ovphi__adcl_nand2_1
x4 a h4 vphi z4 vpwr vgnd ovphi__adcl_nand2_1
xh1 h1 vphi vpwr vgnd high
xh2 h2 vphi vpwr vgnd high
xh3 h3 vphi vpwr vgnd high
xh4 h4 vphi vpwr vgnd high
.ends

.subckt nand_b b vphi vpwr vgnd
x1 h1 b vphi z1 vpwr vgnd ovphi__adcl_nand2_1
x2 h2 b vphi z2 vpwr vgnd ovphi__adcl_nand2_1
x3 h3 b vphi z3 vpwr vgnd ovphi__adcl_nand2_1
x4 h4 b vphi z4 vpwr vgnd ovphi__adcl_nand2_1
xh1 h1 vphi vpwr vgnd high
xh2 h2 vphi vpwr vgnd high
xh3 h3 vphi vpwr vgnd high
xh4 h4 vphi vpwr vgnd high
.ends

* INVERTERS
xdrive_inv data vphi a_inv vpwr 0 ovphi__adcl_inv_1
xdut_inv a_inv vphi y_inv vpwr 0 ovphi__adcl_inv_1
xload_inv y_inv vphi vpwr 0 inv_a
xdrive_inv_mat data vphi a_inv_mat vpwr 0 ovphi__adcl_inv_1
xdut_inv_mat a_inv_mat vphi y_inv_mat vpwr 0 ovphi__adcl_inv_1_matched
xload_inv_mat y_inv_mat vphi vpwr 0 inv_a

* NAND2, MINIMUM DIODES: A moving, B moving, both moving
xdrive_nand_a data vphi a_nand_a vpwr 0 ovphi__adcl_inv_1
xhold_nand_a b_nand_a vphi vpwr 0 high
xdut_nand_a a_nand_a b_nand_a vphi y_nand_a vpwr 0 ovphi__adcl_nand2_1
xload_nand_a y_nand_a vphi vpwr 0 inv_a
xdrive_nand_b data vphi b_nand_b vpwr 0 ovphi__adcl_inv_1
xhold_nand_b a_nand_b vphi vpwr 0 high
xdut_nand_b a_nand_b b_nand_b vphi y_nand_b vpwr 0 ovphi__adcl_nand2_1
xload_nand_b y_nand_b vphi vpwr 0 inv_a
xdrive_nand_ab_a data vphi a_nand_ab vpwr 0 ovphi__adcl_inv_1
xdrive_nand_ab_b data vphi b_nand_ab vpwr 0 ovphi__adcl_inv_1
xdut_nand_ab a_nand_ab b_nand_ab vphi y_nand_ab vpwr 0 ovphi__adcl_nand2_1
xload_nand_ab y_nand_ab vphi vpwr 0 inv_a

* NAND2, MATCHED DIODES: the same cases
xdrive_nand_mat_a data vphi a_nand_mat_a vpwr 0 ovphi__adcl_inv_1
xhold_nand_mat_a b_nand_mat_a vphi vpwr 0 high
xdut_nand_mat_a a_nand_mat_a b_nand_mat_a vphi y_nand_mat_a vpwr 0 ovphi__adcl_nand2_1_matched
xload_nand_mat_a y_nand_mat_a vphi vpwr 0 inv_a
xdrive_nand_mat_b data vphi b_nand_mat_b vpwr 0 ovphi__adcl_inv_1
xhold_nand_mat_b a_nand_mat_b vphi vpwr 0 high
xdut_nand_mat_b a_nand_mat_b b_nand_mat_b vphi y_nand_mat_b vpwr 0 ovphi__adcl_nand2_1_matched
xload_nand_mat_b y_nand_mat_b vphi vpwr 0 inv_a
xdrive_nand_mat_ab_a data vphi a_nand_mat_ab vpwr 0 ovphi__adcl_inv_1
xdrive_nand_mat_ab_b data vphi b_nand_mat_ab vpwr 0 ovphi__adcl_inv_1
xdut_nand_mat_ab a_nand_mat_ab b_nand_mat_ab vphi y_nand_mat_ab vpwr 0 ovphi__adcl_nand2_1_matched
xload_nand_mat_ab y_nand_mat_ab vphi vpwr 0 inv_a

* NAND2, SECOND INPUT FALLING WHILE THE OUTPUT HOLDS HIGH: B second, then A second
xfirst_nand_b_late first vphi a_nand_b_late vpwr 0 ovphi__adcl_inv_1
xsecond_nand_b_late second vphi b_nand_b_late vpwr 0 ovphi__adcl_inv_1
xdut_nand_b_late a_nand_b_late b_nand_b_late vphi y_nand_b_late vpwr 0 ovphi__adcl_nand2_1
xload_nand_b_late y_nand_b_late vphi vpwr 0 inv_a
xfirst_nand_a_late first vphi b_nand_a_late vpwr 0 ovphi__adcl_inv_1
xsecond_nand_a_late second vphi a_nand_a_late vpwr 0 ovphi__adcl_inv_1
xdut_nand_a_late a_nand_a_late b_nand_a_late vphi y_nand_a_late vpwr 0 ovphi__adcl_nand2_1
xload_nand_a_late y_nand_a_late vphi vpwr 0 inv_a
xfirst_nand_mat_b_late first vphi a_nand_mat_b_late vpwr 0 ovphi__adcl_inv_1
xsecond_nand_mat_b_late second vphi b_nand_mat_b_late vpwr 0 ovphi__adcl_inv_1
xdut_nand_mat_b_late a_nand_mat_b_late b_nand_mat_b_late vphi y_nand_mat_b_late vpwr 0 ovphi__adcl_nand2_1_matched
xload_nand_mat_b_late y_nand_mat_b_late vphi vpwr 0 inv_a
xfirst_nand_mat_a_late first vphi b_nand_mat_a_late vpwr 0 ovphi__adcl_inv_1
xsecond_nand_mat_a_late second vphi a_nand_mat_a_late vpwr 0 ovphi__adcl_inv_1
xdut_nand_mat_a_late a_nand_mat_a_late b_nand_mat_a_late vphi y_nand_mat_a_late vpwr 0 ovphi__adcl_nand2_1_matched
xload_nand_mat_a_late y_nand_mat_a_late vphi vpwr 0 inv_a

* LOAD PINS: adcl_inv_1 under four adcl_nand2_1 A pins and under four B pins
xdrive_pin_a data vphi a_pin_a vpwr 0 ovphi__adcl_inv_1
xdut_pin_a a_pin_a vphi y_pin_a vpwr 0 ovphi__adcl_inv_1
xload_pin_a y_pin_a vphi vpwr 0 nand_a
xdrive_pin_b data vphi a_pin_b vpwr 0 ovphi__adcl_inv_1
xdut_pin_b a_pin_b vphi y_pin_b vpwr 0 ovphi__adcl_inv_1
xload_pin_b y_pin_b vphi vpwr 0 nand_b

* tau/100 moves no figure by more than 0.5% against tau/200 (doc/results/step_check.md).
.param steps=100
.tran {tau/steps} {21*tau}

.control
run
set cases = ( inv inv_mat nand_a nand_b nand_ab nand_mat_a nand_mat_b nand_mat_ab pin_a pin_b )
.include measure/swing.inc
set late_cases = ( nand_b_late nand_a_late nand_mat_b_late nand_mat_a_late )
.include measure/swing_late.inc
.endc
.end
