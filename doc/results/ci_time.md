# CI step times

The whole `.ci/run` on a clean clone of c2faf95 with an empty HOME, pinned to two cores by `taskset -c 0,1` with nothing else running on the machine, took 640 s and ended green: 469 unit tests passed and sign-off ended SIGNOFF OPEN (routed, liberty, arcs). Each line of its output was stamped with the seconds since the start, and the steps below are read from those stamps, in the order that .ci/run takes them. A second run in the same way on a clean clone of ae3abfc, which changed only reports and the energy checks' module, took 667 s (logic check 181 s, spec check 529 s, faults check 47 s), so two runs of the same benches differ by about 4%. After it the fault's tests were narrowed to the swing measurement's (`-k swing`), which took the faults check from 47 s to 8 s at 350b527. Running the energy checks' two idle runs side by side was tried at 350b527 and dropped: on the two pinned cores each ran for over six minutes against about 30 s alone, so they run one after the other.

| step | command | time (s, 2 cores) | budget (min) |
|---|---|---|---|
| install | `python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt` | 11 | 4, with netlists, layouts and LEF |
| netlists, layouts, LEF | `make all` | 10 | |
| unit tests | `make unit` | 28 | 2 |
| sign-off | `make signoff` | 552 | 7 for drawn checks, logic and release-1 benches |
| reports | `make studies` (first cells, study 4, energy checks) | 39 | 4, with the studies |

## Inside the sign-off run

signoff runs its checks and each bench's runs side by side on both cores, so a check's wall time is not its own cost. The drawn checks ended within 30 s, the logic check after 119 s, the spec check after 507 s and the faults check, which copies the project and runs tests/test_measure.py on the patched copy, took 43 s after it. The spec runs took, from their folders' time stamps:

| bench | runs | time per run (s) | steps |
|---|---|---|---|
| swing | 6 (two corners, tau 1, 2 and 4 us) | 31 to 50 | tau/100 |
| cascade | 6 | 41 to 49 | tau/100 |
| energy | 2 (two corners, tau 1 us) | 249 and 252 | tau/200 with benches/edge_grid.inc |

The energy runs start last, because signoff takes the runs in the order of the locked rows, and they run side by side on the two cores. The energy checks spend 37 s of the reports step in their idle static runs, one a corner.

## What was changed to fit

At 7593c98 the same `.ci/run` took 810 s, the spec check 793 s of it, and a clean-clone run at 2447d77 on two busy cores took 705 s in the logic check alone. No case, corner or tau was dropped to bring it to 640 s.

| item | at 7593c98 | now | set by |
|---|---|---|---|
| logic check, time per vector | 100 ns | 45 ns | twice the longest settling time at ss, rounded up to 5 ns (below) |
| energy bench | tau/2000, about 7 minutes a corner | tau/200 with a time point every 50 ps at each 1 ns edge, about 4 minutes a corner | doc/results/step_check.md |
| swing and cascade benches | tau/400 | tau/100 | doc/results/step_check.md |

The edge grid also corrected the static reference, which tau/2000 alone put at 368 fJ against 309 fJ at tt (design review row 34).

## Settling after a VPHI step

`python -m ovphi.settle` at e040e7a (after `signoff extract`) steps VPHI as the logic check does, with each input pattern that turns the pull-up on, a 2 fF load and the inputs at the swing levels, and times the output to its swing level (V_I less 1.2 V rising, 1.2 V falling). Case `_1` of adcl_nand2_1 is B low alone, case `_2` both inputs high.

| corner | longest rise (ns) | case | longest fall (ns) | case | twice the longest, rounded up to 5 ns |
|---|---|---|---|---|---|
| tt_025C_5v00 | 14.1 | ovphi__adcl_nand2_1_1 | 6.0 | ovphi__adcl_nand2_1_matched_2 | 30 |
| ss_125C_4v50 | 20.2 | ovphi__adcl_nand2_1_1 | 10.8 | ovphi__adcl_nand2_1_matched_2 | 45 |

## Design runs that CI does not take

| run | command | time |
|---|---|---|
| step halving, every bench at both corners at its step count and at twice it | `python -m ovphi.step_check --cores 8` at e040e7a | 397 s on eight cores |
| ADCL sizing study | `make sizing` at ecd5b4c | 43 minutes on six cores |

## Earlier records

| commit | run | time (s, 2 cores) |
|---|---|---|
| d159248 | whole `.ci/run` | 55 |
| 68df3dd | whole `.ci/run`, spec check 111 s | 126 |
| a2d4702 | whole `.ci/run` with the redrawn inverters, spec check 120 s | 135 |
| 7593c98 | whole `.ci/run` with the NAND cells, logic check 234 s, spec check 793 s | 810 |

Extraction with characterisation, place and route, and studies 1 to 3 are not built yet, so they have no time here.
