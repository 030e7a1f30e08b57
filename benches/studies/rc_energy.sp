Series RC charged by a late ramp, for the energy dissipated in R
* V1 jumps to vi*phase/tau at t = 0, ramps to vi at tau - phase and holds there.
* phase = 0 gives the ramp and phase = tau the step. The study sets tau and phase by alterparam.
* The run lasts tail RC past the end of the ramp so that the decay is included.
* The maximum step is the shorter of tau and RC over steps.

.param r = 1k
.param c = 1p
.param vi = 5
.param tau = 1n
.param phase = 0
.param tail = 40
.param steps = 100
.param stop = {tau - phase + tail*r*c}
.param tmax = {min(tau, r*c)/steps}

* ngspice warns about PWL time points that do not increase, so the step keeps its second point a millionth
* of tau after the first, at the same level.
V1 in 0 PWL(0 {vi*phase/tau} {max(tau - phase, 1e-6*tau)} {vi})
R1 in out {r}
C1 out 0 {c}

* C starts at 0 V through .ic rather than uic, because with uic ngspice stores no point at t = 0 and
* meas loses the first interval, where the step and the late ramp lose most.
.ic v(out)=0
.tran {tmax} {stop} 0 {tmax}
.end
