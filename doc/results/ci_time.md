# CI step times

The whole `.ci/run` on a clean clone of c71eb8f with ../shared beside it and an empty HOME, pinned to two cores by `taskset -c 0,1` with nothing else running on the machine, took 647 s and ended green: 524 unit tests passed and sign-off ended SIGNOFF OPEN (liberty, arcs). Each line of its output was stamped with the seconds since the start, and the steps below are read from those stamps, in the order that .ci/run takes them. An earlier run in the same way at e5d494b, before the VPHI orientation test and its fault, took 547 s, with the spec check at 447 s against 541 s here and the logic check at 81 s against 149 s, so two runs of the same benches can differ by a fifth. After the energy checks' two idle runs were tried side by side at 350b527 (each ran for over six minutes on the two pinned cores, against about 30 s alone), they run one after the other.

| step | command | time (s, 2 cores) | budget (min) |
|---|---|---|---|
| install | `python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt` | 13 | 4, with netlists, layouts and LEF |
| netlists, layouts, LEF | `make all` without the block | 10 | |
| block place and route | `make block`: netlist from its mapping, OpenROAD flow (3 s), GDS from KLayout (4 s) | 7 | 5 |
| unit tests | `make unit` | 42 | 2 |
| sign-off | `make signoff` | 547 | 7 for drawn checks, logic and release-1 benches |
| reports | `make studies` (first cells, study 4, energy checks, block report with its picture) | 28 | 4, with the studies |

`make block` alone on a fresh clone of e5d494b, pinned to two other cores (`taskset -c 2,3`), took 11 s, which includes the cell layouts that it needs. Inside the flow, detailed routing takes 2.2 s of 2.3 s (doc/results/keyadd_sr.md).

## Inside the sign-off run

signoff runs its checks and each bench's runs side by side on both cores, so a check's wall time is not its own cost. The drawn checks ended within 54 s of the sign-off step, the routed check (DRC and LVS of the block) after 76 s, the logic check after 150 s, the spec check after 543 s, and the faults check, which copies the project and runs the two faults' tests on the patched copies, took 4 s after it. The spec runs of the run at c71eb8f took, from their files' time stamps:

| bench | runs | time per run (s) | steps |
|---|---|---|---|
| swing | 6 (two corners, tau 1, 2 and 4 us) | 34 to 66 | tau/100 |
| cascade | 6 | 37 to 46 | tau/100 |
| energy | 2 (two corners, tau 1 us) | 271 and 275 | tau/200 with benches/edge_grid.inc |

The energy runs start last, because signoff takes the runs in the order of the locked rows, and they run side by side on the two cores. The energy checks spend 22 s of the reports step in their idle static runs, one a corner.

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
| c2faf95 | whole `.ci/run` after the step counts were set, spec check 507 s | 640 |
| cbb8173 | whole `.ci/run` before the block, logic check 175 s, spec check 579 s | 674 |

Extraction with characterisation and studies 1 to 3 are not built yet, so they have no time here.
