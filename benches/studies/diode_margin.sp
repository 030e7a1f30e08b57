ADCL diode drops: the cases of one cell under test on a triangle VPHI, as placed in the energy bench
* The data toggles every three half periods. Half k runs from k*tau, rising for even k.
* The output under test rises in half 12 and falls in half 15. VD1 is V_I less the output at 13 tau
* and VD2 the output at 16 tau, the instants of the energy bench.
* python -m ovphi.studies.diode_margin writes the cases of the cell (cases.spice) and sends the analyses.
* Each case is an adcl_inv_1 driver on every moving input, a high cell on every held input, the cell
* under test with output y_CASE, and load4 on that output.

.param tau=1u
VPWR vpwr 0 {vdd}
VPHI vphi 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VDATA data 0 PULSE({vdd} 0 {2*tau - tau/50} {tau/50} {tau/50} {3*tau - tau/50} {6*tau})
VTAU tau_value 0 {tau}

* LOAD, four adcl_inv_1 A pins
.subckt load4 a vphi vpwr vgnd
x1 a vphi z1 vpwr vgnd ovphi__adcl_inv_1
x2 a vphi z2 vpwr vgnd ovphi__adcl_inv_1
x3 a vphi z3 vpwr vgnd ovphi__adcl_inv_1
x4 a vphi z4 vpwr vgnd ovphi__adcl_inv_1
.ends

* HELD INPUT, an adcl_inv_1 whose input is low
.subckt high out vphi vpwr vgnd
x1 vgnd vphi out vpwr vgnd ovphi__adcl_inv_1
.ends

* STEP
* tau/100 is the swing bench's step, at which no level of that bench moved by more than 0.14% against
* tau/200 (doc/results/step_check.md). KLU gives the same figures as the default solver, sooner.
* The run ends one half after the last measure, because ngspice refuses a measure at the final time point.
.options klu
.param steps=100
.tran {tau/steps} {17*tau}

.include cases.spice
.end
