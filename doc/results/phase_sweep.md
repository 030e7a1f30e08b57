# Phase sweep

Each data edge of adcl_inv_1 and adcl_inv_1_matched is moved against the VPHI extreme that starts the
half in which the output should change, by a phase in units of tau (positive is late), and the
energy per output cycle and the output levels are taken at each phase. A falling A belongs at a
trough and makes the output rise, a rising A belongs at a peak and makes it fall. Each edge is
moved alone, as a static edge (50% point at the extreme plus the phase, edge tau/50) and as an
ADCL edge (A from an adcl_inv_1 whose own VPHI reaches the extreme late by the phase, so that the
driver's whole ramp moves). The cell under test has its own VPHI and VPWR sources and is loaded by
four adcl_inv_1 inputs, as in the swing bench. Data toggles every three half periods, and the steps
are those of the phase-difference study's Table 1 and 2, from +tau to -3/4 tau.

Run: `make test` at aba5fbb, then `python -m ovphi.studies.phase_sweep` on the extracted
cells of that run (benches/studies/phase_sweep.sp, tau 1 us, 100 steps a tau). The 4 ngspice sessions, one for each cell and corner, took 231 s side by side.

## Sweep

E/E0 is the energy per cycle over that at zero phase. The levels are the old level over the two
halves before the extreme (highest low or lowest high), the level from which the output turns in
its own half (lowest before a rise, highest before a fall), and the new level over the two halves
after.

### adcl_inv_1, tt_025C_5v00

| phase (tau) | A falls, static: E/E0 | levels (V) | A rises, static: E/E0 | levels (V) | A falls, adcl: E/E0 | levels (V) | A rises, adcl: E/E0 | levels (V) |
|---|---|---|---|---|---|---|---|---|
| +1.00 | 1.493 | 1.02, 0.73, 0.88 | 1.540 | 3.83, 4.12, 3.60 | 1.272 | 1.02, 0.73, 3.82 | 1.270 | 3.83, 4.12, 1.02 |
| +0.75 | 1.156 | 1.02, 0.71, 3.83 | 1.189 | 3.83, 4.15, 1.02 | 1.120 | 1.02, 0.72, 3.82 | 1.124 | 3.83, 4.14, 1.02 |
| +0.50 | 1.021 | 1.02, 0.69, 3.83 | 1.023 | 3.83, 4.17, 1.02 | 1.094 | 1.02, 0.70, 3.82 | 1.083 | 3.83, 4.16, 1.02 |
| +0.25 | 1.020 | 1.02, 0.67, 3.83 | 1.017 | 3.83, 4.20, 1.02 | 1.079 | 1.02, 0.72, 3.82 | 1.065 | 3.83, 4.13, 1.02 |
| +0.00 | 1.000 | 1.02, 0.70, 3.83 | 1.000 | 3.83, 4.15, 1.02 | 1.000 | 1.02, 0.92, 3.82 | 1.000 | 3.82, 3.93, 1.02 |
| -0.25 | 0.937 | 1.02, 0.91, 3.83 | 0.953 | 3.83, 3.94, 1.02 | 1.001 | 1.02, 0.93, 3.82 | 1.001 | 3.82, 3.92, 1.02 |
| -0.50 | 0.937 | 1.02, 0.92, 3.83 | 0.955 | 3.83, 3.90, 1.02 | 1.004 | 1.02, 0.94, 3.82 | 1.003 | 3.82, 3.91, 1.02 |
| -0.75 | 1.016 | 2.43, 2.22, 4.06 | 1.068 | 2.34, 2.53, 0.81 | 1.392 | 4.00, 3.69, 4.05 | 1.430 | 0.73, 1.05, 0.79 |

E0: static A falls 392.1 fJ, static A rises 392.1 fJ, adcl A falls 404.4 fJ, adcl A rises 404.4 fJ.

### adcl_inv_1, ss_125C_4v50

| phase (tau) | A falls, static: E/E0 | levels (V) | A rises, static: E/E0 | levels (V) | A falls, adcl: E/E0 | levels (V) | A rises, adcl: E/E0 | levels (V) |
|---|---|---|---|---|---|---|---|---|
| +1.00 | 1.470 | 0.93, 0.67, 0.77 | 1.498 | 3.47, 3.73, 3.45 | 1.269 | 0.93, 0.67, 3.45 | 1.247 | 3.46, 3.73, 0.93 |
| +0.75 | 1.133 | 0.93, 0.65, 3.46 | 1.169 | 3.47, 3.75, 0.93 | 1.117 | 0.93, 0.66, 3.46 | 1.112 | 3.46, 3.74, 0.93 |
| +0.50 | 1.022 | 0.93, 0.63, 3.47 | 1.023 | 3.47, 3.77, 0.93 | 1.091 | 0.93, 0.64, 3.46 | 1.078 | 3.46, 3.76, 0.93 |
| +0.25 | 1.021 | 0.93, 0.62, 3.47 | 1.019 | 3.47, 3.79, 0.93 | 1.080 | 0.93, 0.66, 3.46 | 1.065 | 3.46, 3.73, 0.93 |
| +0.00 | 1.000 | 0.93, 0.65, 3.47 | 1.000 | 3.47, 3.75, 0.93 | 1.000 | 0.93, 0.84, 3.46 | 1.000 | 3.46, 3.55, 0.93 |
| -0.25 | 0.940 | 0.93, 0.83, 3.47 | 0.952 | 3.47, 3.57, 0.93 | 0.998 | 0.93, 0.85, 3.46 | 0.999 | 3.46, 3.54, 0.93 |
| -0.50 | 0.939 | 0.93, 0.84, 3.47 | 0.953 | 3.47, 3.54, 0.93 | 0.997 | 0.93, 0.86, 3.46 | 0.997 | 3.46, 3.53, 0.93 |
| -0.75 | 1.010 | 2.14, 1.97, 3.65 | 1.053 | 2.17, 2.31, 0.78 | 1.355 | 3.50, 3.23, 3.66 | 1.404 | 0.76, 1.03, 0.73 |

E0: static A falls 323.2 fJ, static A rises 323.2 fJ, adcl A falls 337.3 fJ, adcl A rises 337.3 fJ.

### adcl_inv_1_matched, tt_025C_5v00

| phase (tau) | A falls, static: E/E0 | levels (V) | A rises, static: E/E0 | levels (V) | A falls, adcl: E/E0 | levels (V) | A rises, adcl: E/E0 | levels (V) |
|---|---|---|---|---|---|---|---|---|
| +1.00 | 1.507 | 1.02, 0.73, 0.90 | 1.545 | 3.84, 4.14, 3.61 | 1.265 | 1.02, 0.73, 3.83 | 1.271 | 3.84, 4.13, 1.02 |
| +0.75 | 1.159 | 1.02, 0.71, 3.84 | 1.191 | 3.84, 4.17, 1.02 | 1.121 | 1.02, 0.72, 3.83 | 1.124 | 3.84, 4.16, 1.02 |
| +0.50 | 1.019 | 1.02, 0.69, 3.84 | 1.021 | 3.84, 4.19, 1.02 | 1.097 | 1.02, 0.70, 3.83 | 1.086 | 3.84, 4.18, 1.02 |
| +0.25 | 1.020 | 1.02, 0.67, 3.84 | 1.016 | 3.84, 4.21, 1.02 | 1.082 | 1.02, 0.72, 3.83 | 1.068 | 3.84, 4.14, 1.02 |
| +0.00 | 1.000 | 1.02, 0.70, 3.84 | 1.000 | 3.84, 4.17, 1.02 | 1.000 | 1.02, 0.92, 3.83 | 1.000 | 3.83, 3.94, 1.02 |
| -0.25 | 0.936 | 1.02, 0.91, 3.84 | 0.952 | 3.84, 3.96, 1.02 | 1.004 | 1.02, 0.93, 3.83 | 1.004 | 3.83, 3.93, 1.02 |
| -0.50 | 0.936 | 1.02, 0.92, 3.84 | 0.953 | 3.84, 3.91, 1.02 | 1.007 | 1.02, 0.94, 3.83 | 1.006 | 3.83, 3.92, 1.02 |
| -0.75 | 1.021 | 2.46, 2.24, 4.07 | 1.070 | 2.34, 2.53, 0.81 | 1.399 | 4.03, 3.72, 4.07 | 1.434 | 0.73, 1.05, 0.79 |

E0: static A falls 390.8 fJ, static A rises 390.8 fJ, adcl A falls 403.6 fJ, adcl A rises 403.6 fJ.

### adcl_inv_1_matched, ss_125C_4v50

| phase (tau) | A falls, static: E/E0 | levels (V) | A rises, static: E/E0 | levels (V) | A falls, adcl: E/E0 | levels (V) | A rises, adcl: E/E0 | levels (V) |
|---|---|---|---|---|---|---|---|---|
| +1.00 | 1.489 | 0.93, 0.67, 0.78 | 1.507 | 3.49, 3.75, 3.47 | 1.277 | 0.93, 0.67, 3.48 | 1.251 | 3.48, 3.75, 0.93 |
| +0.75 | 1.141 | 0.93, 0.65, 3.49 | 1.173 | 3.49, 3.78, 0.93 | 1.115 | 0.93, 0.66, 3.48 | 1.113 | 3.49, 3.77, 0.93 |
| +0.50 | 1.023 | 0.93, 0.63, 3.49 | 1.024 | 3.49, 3.80, 0.93 | 1.088 | 0.93, 0.64, 3.48 | 1.079 | 3.49, 3.79, 0.93 |
| +0.25 | 1.023 | 0.93, 0.62, 3.49 | 1.020 | 3.49, 3.82, 0.93 | 1.077 | 0.93, 0.66, 3.48 | 1.064 | 3.49, 3.76, 0.93 |
| +0.00 | 1.000 | 0.93, 0.65, 3.49 | 1.000 | 3.49, 3.78, 0.93 | 1.000 | 0.93, 0.84, 3.48 | 1.000 | 3.48, 3.58, 0.93 |
| -0.25 | 0.942 | 0.93, 0.84, 3.49 | 0.952 | 3.49, 3.59, 0.93 | 0.998 | 0.93, 0.85, 3.48 | 0.997 | 3.48, 3.57, 0.93 |
| -0.50 | 0.940 | 0.93, 0.85, 3.49 | 0.953 | 3.49, 3.57, 0.93 | 0.998 | 0.93, 0.86, 3.48 | 0.997 | 3.48, 3.56, 0.93 |
| -0.75 | 1.019 | 2.19, 2.01, 3.68 | 1.056 | 2.17, 2.31, 0.78 | 1.370 | 3.57, 3.29, 3.69 | 1.405 | 0.76, 1.03, 0.73 |

E0: static A falls 321.6 fJ, static A rises 321.6 fJ, adcl A falls 336.7 fJ, adcl A rises 336.7 fJ.

## Window

Each side is refined by bisection from the sweep's last passing and first failing phase until the
bracket is at most 0.01 tau wide, and the bound is the bracket's passing end. The late bound is
the latest phase at which the energy per cycle stays within 2% of that at zero phase. The early
bound is the earliest at which the energy also stays within it, the old level holds until the
extreme and the new one reaches the swing row's level (at most 1.2 V low, at least
V_I - 1.2 V high).

| cell | corner | edge of A | input | early (tau) | late (tau) | early (ns) | late (ns) |
|---|---|---|---|---|---|---|---|
| adcl_inv_1 | tt_025C_5v00 | fall | static | -0.008 | +0.273 | -8 | +273 |
| adcl_inv_1 | tt_025C_5v00 | rise | static | -0.008 | +0.461 | -8 | +461 |
| adcl_inv_1 | tt_025C_5v00 | fall | adcl | -0.594 | +0.117 | -594 | +117 |
| adcl_inv_1 | tt_025C_5v00 | rise | adcl | -0.570 | +0.148 | -570 | +148 |
| adcl_inv_1 | ss_125C_4v50 | fall | static | -0.008 | +0.055 | -8 | +55 |
| adcl_inv_1 | ss_125C_4v50 | rise | static | -0.008 | +0.414 | -8 | +414 |
| adcl_inv_1 | ss_125C_4v50 | fall | adcl | -0.594 | +0.109 | -594 | +109 |
| adcl_inv_1 | ss_125C_4v50 | rise | adcl | -0.586 | +0.125 | -586 | +125 |
| adcl_inv_1_matched | tt_025C_5v00 | fall | static | -0.008 | +0.508 | -8 | +508 |
| adcl_inv_1_matched | tt_025C_5v00 | rise | static | -0.008 | +0.477 | -8 | +477 |
| adcl_inv_1_matched | tt_025C_5v00 | fall | adcl | -0.586 | +0.117 | -586 | +117 |
| adcl_inv_1_matched | tt_025C_5v00 | rise | adcl | -0.570 | +0.141 | -570 | +141 |
| adcl_inv_1_matched | ss_125C_4v50 | fall | static | -0.008 | +0.023 | -8 | +23 |
| adcl_inv_1_matched | ss_125C_4v50 | rise | static | -0.008 | +0.414 | -8 | +414 |
| adcl_inv_1_matched | ss_125C_4v50 | fall | adcl | -0.586 | +0.109 | -586 | +109 |
| adcl_inv_1_matched | ss_125C_4v50 | rise | adcl | -0.594 | +0.117 | -594 | +117 |

The simulated margin is the narrower bound of the two edges on each side. The computed margin is
(VD1 + VD2) / V_I tau, the phase-difference study's equation (10), with VD1 and VD2 taken at zero
phase from the ADCL cases, which are the cell in ordinary use (study 2 takes them the same way).

| cell | corner | VD1 (V) | VD2 (V) | computed margin (tau) | simulated, static edge (tau) | simulated, ADCL edge (tau) |
|---|---|---|---|---|---|---|
| adcl_inv_1 | tt_025C_5v00 | 0.920 | 0.766 | ±0.337 | -0.008 to +0.273 | -0.570 to +0.117 |
| adcl_inv_1 | ss_125C_4v50 | 0.828 | 0.717 | ±0.343 | -0.008 to +0.055 | -0.586 to +0.109 |
| adcl_inv_1_matched | tt_025C_5v00 | 0.903 | 0.766 | ±0.334 | -0.008 to +0.477 | -0.570 to +0.117 |
| adcl_inv_1_matched | ss_125C_4v50 | 0.799 | 0.717 | ±0.337 | -0.008 to +0.023 | -0.586 to +0.109 |

## Why the window differs from equation (10)

Equation (10) counts only the diode drops: a late step finds VPHI above the held level plus the
drops only after (VD1 + VD2) / V_I tau, and until then the cell is as adiabatic as at zero phase.
The drops here are measured on the extracted cells, so the diodes' body effect, which the study
gives as the reason for its own wider simulated window, is already in the computed margin. The
simulated window differs from it for other reasons, which the sweep shows.

- A static edge cuts the old network off at once, while the held level is still settling through
  its diode, which conducts below its drop too. Late, the pull-down stays on while VPHI turns, and
  D2 drains the low further until VPHI catches up with it. Early, the low stops following VPHI
  before the trough. For adcl_inv_1 at tt_025C_5v00 with a falling A the output turns from
  0.70 V at zero phase, 0.67 V at +0.25 tau and 0.91 V at -0.25 tau, and the
  energy of the next rise follows the charge it moves. From -0.0625 to -0.5 tau the energy is
  0.936 to 0.955 of E0, and from +0.05 to +0.5 tau it is 1.016 to 1.024, a plateau
  across the 2% line. The static late bound therefore falls anywhere on that plateau and is
  not a stable figure. The static early bound is the width of the step, about a hundredth of tau,
  far inside the computed margin.
- An ADCL edge is a ramp of its own. Late, the driver is still ramping while the cell's VPHI
  turns, the energy rises smoothly, and the late bound is +0.109 to +0.148 tau, inside the computed
  margin. Early, the energy stays within 0.997 to 1.007 of E0 from -0.5 tau to zero and the old
  level holds until the driver leads by 0.570 to 0.594 tau, beyond the computed margin.
  Past that, the old level starts to break before the extreme and the energy rises with it.

## Against signoff's benches

At zero phase the ADCL cases are the cell in ordinary use, which signoff's energy bench (energy per
cycle, VD1 and VD2) and swing bench (held levels, tau 1 us) simulate again in the same run, driven and
loaded in the same way. Each figure must lie within the tolerance of signoff's. The swing bench takes
its levels as the worst over several operations, and this bench over one.

| cell | corner | signoff case | figure | here | signoff | tolerance |
|---|---|---|---|---|---|---|
| adcl_inv_1 | tt_025C_5v00 | inv | energy per cycle, A falling (fJ) | 404.4 | 404.9 | ±8.1 |
| adcl_inv_1 | tt_025C_5v00 | inv | energy per cycle, A rising (fJ) | 404.4 | 404.9 | ±8.1 |
| adcl_inv_1 | tt_025C_5v00 | inv | VD1 (V) | 0.92 | 0.92 | ±0.02 |
| adcl_inv_1 | tt_025C_5v00 | inv | VD2 (V) | 0.7656 | 0.7656 | ±0.02 |
| adcl_inv_1 | tt_025C_5v00 | inv | held high (V) | 3.823 | 3.823 | ±0.05 |
| adcl_inv_1 | tt_025C_5v00 | inv | held low (V) | 1.021 | 1.021 | ±0.05 |
| adcl_inv_1 | ss_125C_4v50 | inv | energy per cycle, A falling (fJ) | 337.3 | 336.6 | ±6.73 |
| adcl_inv_1 | ss_125C_4v50 | inv | energy per cycle, A rising (fJ) | 337.3 | 336.6 | ±6.73 |
| adcl_inv_1 | ss_125C_4v50 | inv | VD1 (V) | 0.828 | 0.828 | ±0.02 |
| adcl_inv_1 | ss_125C_4v50 | inv | VD2 (V) | 0.7172 | 0.7172 | ±0.02 |
| adcl_inv_1 | ss_125C_4v50 | inv | held high (V) | 3.461 | 3.462 | ±0.05 |
| adcl_inv_1 | ss_125C_4v50 | inv | held low (V) | 0.9304 | 0.9299 | ±0.05 |
| adcl_inv_1_matched | tt_025C_5v00 | inv_mat | energy per cycle, A falling (fJ) | 403.6 | 404.4 | ±8.09 |
| adcl_inv_1_matched | tt_025C_5v00 | inv_mat | energy per cycle, A rising (fJ) | 403.6 | 404.4 | ±8.09 |
| adcl_inv_1_matched | tt_025C_5v00 | inv_mat | VD1 (V) | 0.9027 | 0.9027 | ±0.02 |
| adcl_inv_1_matched | tt_025C_5v00 | inv_mat | VD2 (V) | 0.7656 | 0.7656 | ±0.02 |
| adcl_inv_1_matched | tt_025C_5v00 | inv_mat | held high (V) | 3.833 | 3.834 | ±0.05 |
| adcl_inv_1_matched | tt_025C_5v00 | inv_mat | held low (V) | 1.022 | 1.021 | ±0.05 |
| adcl_inv_1_matched | ss_125C_4v50 | inv_mat | energy per cycle, A falling (fJ) | 336.7 | 336.1 | ±6.72 |
| adcl_inv_1_matched | ss_125C_4v50 | inv_mat | energy per cycle, A rising (fJ) | 336.7 | 336.1 | ±6.72 |
| adcl_inv_1_matched | ss_125C_4v50 | inv_mat | VD1 (V) | 0.7986 | 0.7986 | ±0.02 |
| adcl_inv_1_matched | ss_125C_4v50 | inv_mat | VD2 (V) | 0.7172 | 0.7172 | ±0.02 |
| adcl_inv_1_matched | ss_125C_4v50 | inv_mat | held high (V) | 3.483 | 3.484 | ±0.05 |
| adcl_inv_1_matched | ss_125C_4v50 | inv_mat | held low (V) | 0.9305 | 0.9301 | ±0.05 |

## Time step

The sessions of adcl_inv_1 reran their quarter-tau point at twice the step count, and no figure may
move by more than 0.5% (levels under 1 mV and energies under 1 fJ are taken against that floor). The
matched variant runs the same bench.

| cell | corner | bisection rounds | points | largest change at twice the steps |
|---|---|---|---|---|
| adcl_inv_1 | tt_025C_5v00 | 5 | 11 | 0.28% (af_late e_fj) |
| adcl_inv_1 | ss_125C_4v50 | 5 | 11 | 0.18% (sf_early turn_v) |
| adcl_inv_1_matched | tt_025C_5v00 | 5 | 10 | not run |
| adcl_inv_1_matched | ss_125C_4v50 | 5 | 10 | not run |
