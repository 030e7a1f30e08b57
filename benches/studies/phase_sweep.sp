ADCL phase sweep: one cell's data edges moved against its VPHI, static and ADCL edges
* Half k runs from k tau, rising for even k. A falls at the troughs 6, 12 ... and rises at the
* peaks 9, 15 ..., so the output rises in halves 6, 12 ... and falls in halves 9, 15 ...
* Each case moves one edge of A by phase_CASE tau (positive is late) in every data period:
*   sf, sr   static A falling, rising, its 50% point at the extreme plus the phase
*   af, ar   A from an adcl_inv_1 whose own VPHI reaches the extreme late by the phase
* Every case runs twice, late and early, so that each side is searched in the same transient.
* The cell under test is the subcircuit dut (A, VPHI, Y, VPWR, VGND) from dut.spice, fed from its
* own VPHI_CASE and VPWR_CASE; its load is four adcl_inv_1 inputs on the shared VPHI.
* Energy is taken over halves 11 to 16, which hold one output cycle and start and end where
* nothing moves at any phase from -0.75 to +1 tau.

.param tau=1u
.param edge={tau/50}
.param steps=100
.param phase_sf_late=0 phase_sf_early=0 phase_sr_late=0 phase_sr_early=0
.param phase_af_late=0 phase_af_early=0 phase_ar_late=0 phase_ar_early=0

VPWR vpwr 0 {vdd}
VPHI vphi 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VTAU tau_value 0 {tau}

.include dut.spice

.subckt load4 a vphi vpwr vgnd
x1 a vphi z1 vpwr vgnd ovphi__adcl_inv_1
x2 a vphi z2 vpwr vgnd ovphi__adcl_inv_1
x3 a vphi z3 vpwr vgnd ovphi__adcl_inv_1
x4 a vphi z4 vpwr vgnd ovphi__adcl_inv_1
.ends

* STATIC EDGES
* The pattern repeats every 6 tau from 4.5 tau, where A moves at no phase.
.subckt static_fall y vphi vpwr vphi_dut vpwr_dut phase=0
VA a 0 PWL(0 {vdd} {(1.5+phase)*tau-edge/2} {vdd} {(1.5+phase)*tau+edge/2} 0
+ {4.5*tau-edge/2} 0 {4.5*tau+edge/2} {vdd} {6*tau} {vdd}) r=0 td={4.5*tau}
xdut a vphi_dut y vpwr_dut 0 dut
xload y vphi vpwr 0 load4
.ends

.subckt static_rise y vphi vpwr vphi_dut vpwr_dut phase=0
VA a 0 PWL(0 {vdd} {1.5*tau-edge/2} {vdd} {1.5*tau+edge/2} 0
+ {(4.5+phase)*tau-edge/2} 0 {(4.5+phase)*tau+edge/2} {vdd} {6*tau} {vdd}) r=0 td={4.5*tau}
xdut a vphi_dut y vpwr_dut 0 dut
xload y vphi vpwr 0 load4
.ends

* ADCL EDGES
* The driver's VPHI is the shared triangle but for the half in which A moves, which is shifted by
* the phase. The half before it stretches to meet it, and the two halves after it, while the driver
* holds A, take up the shift, so that the driver's other edge of A stays where it belongs. At zero
* phase it is the shared triangle. The driver's data switches at the driver's own extremes.
* Falling A: the pattern repeats every 6 tau from the peak at 3 tau.
.subckt adcl_fall y vphi vpwr vphi_dut vpwr_dut phase=0
VPHI_DRIVE vphi_drive 0 PWL(0 {vdd} {tau} 0 {(2+phase)*tau} {vdd} {(3+phase)*tau} 0 {(4+phase/2)*tau} {vdd}
+ {5*tau} 0 {6*tau} {vdd}) r=0 td={3*tau}
VDATA data 0 PWL(0 0 {(2+phase)*tau-edge/2} 0 {(2+phase)*tau+edge/2} {vdd}
+ {5*tau-edge/2} {vdd} {5*tau+edge/2} 0 {6*tau} 0) r=0 td={3*tau}
xdrive data vphi_drive a vpwr 0 ovphi__adcl_inv_1
xdut a vphi_dut y vpwr_dut 0 dut
xload y vphi vpwr 0 load4
.ends

* Rising A: the pattern repeats every 6 tau from the trough at 0.
.subckt adcl_rise y vphi vpwr vphi_dut vpwr_dut phase=0
VPHI_DRIVE vphi_drive 0 PWL(0 0 {tau} {vdd} {(2+phase)*tau} 0 {(3+phase)*tau} {vdd} {(4+phase/2)*tau} 0
+ {5*tau} {vdd} {6*tau} 0) r=0
VDATA data 0 PWL(0 {vdd} {(2+phase)*tau-edge/2} {vdd} {(2+phase)*tau+edge/2} 0
+ {5*tau-edge/2} 0 {5*tau+edge/2} {vdd} {6*tau} {vdd}) r=0
xdrive data vphi_drive a vpwr 0 ovphi__adcl_inv_1
xdut a vphi_dut y vpwr_dut 0 dut
xload y vphi vpwr 0 load4
.ends

* CASES
VPHI_SF_LATE vphi_sf_late 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_SF_LATE vpwr_sf_late 0 {vdd}
xsf_late y_sf_late vphi vpwr vphi_sf_late vpwr_sf_late static_fall phase={phase_sf_late}
VPHI_SF_EARLY vphi_sf_early 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_SF_EARLY vpwr_sf_early 0 {vdd}
xsf_early y_sf_early vphi vpwr vphi_sf_early vpwr_sf_early static_fall phase={phase_sf_early}
VPHI_SR_LATE vphi_sr_late 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_SR_LATE vpwr_sr_late 0 {vdd}
xsr_late y_sr_late vphi vpwr vphi_sr_late vpwr_sr_late static_rise phase={phase_sr_late}
VPHI_SR_EARLY vphi_sr_early 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_SR_EARLY vpwr_sr_early 0 {vdd}
xsr_early y_sr_early vphi vpwr vphi_sr_early vpwr_sr_early static_rise phase={phase_sr_early}
VPHI_AF_LATE vphi_af_late 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_AF_LATE vpwr_af_late 0 {vdd}
xaf_late y_af_late vphi vpwr vphi_af_late vpwr_af_late adcl_fall phase={phase_af_late}
VPHI_AF_EARLY vphi_af_early 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_AF_EARLY vpwr_af_early 0 {vdd}
xaf_early y_af_early vphi vpwr vphi_af_early vpwr_af_early adcl_fall phase={phase_af_early}
VPHI_AR_LATE vphi_ar_late 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_AR_LATE vpwr_ar_late 0 {vdd}
xar_late y_ar_late vphi vpwr vphi_ar_late vpwr_ar_late adcl_rise phase={phase_ar_late}
VPHI_AR_EARLY vphi_ar_early 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VPWR_AR_EARLY vpwr_ar_early 0 {vdd}
xar_early y_ar_early vphi vpwr vphi_ar_early vpwr_ar_early adcl_rise phase={phase_ar_early}

* tau/100 moves no figure by more than 0.5% against tau/200 (doc/results/phase_sweep.md, time step).
* KLU gives the same figures as the default solver, sooner.
.options klu
.tran {tau/steps} {18*tau}
.end
