# CI step times

Each step was timed once on a fresh clone of commit 35e0eb5 with an empty HOME, pinned to two cores by `taskset -c 0,1`, in the order that .ci/run takes them. The whole `.ci/run` on a clean clone of d159248, also on two cores, took 55 s.

| step | command | time (s, 2 cores) | budget (min) |
|---|---|---|---|
| install | `python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt` | 15.5 | 5, with netlists, layouts and LEF |
| netlists, layouts, LEF | `make all` | 7.8 | |
| unit tests | `make unit` | 3.4 | 2 |
| sign-off | `signoff run signoff/ovphi.toml` | 26.4 | 25 |
| spec benches (swing, cascade, energy at both corners) | `taskset -c 0,1 signoff run signoff/ovphi.toml --only spec` at 90126ae | 141 | within sign-off's 25 |

The spec benches were timed once at 90126ae, pinned to two cores while the sizing study ran on six others. In the whole `.ci/run` on a clean clone of 68df3dd with an empty HOME, pinned to two cores with nothing else running, the spec check took 111 s and the whole run 126 s; 106 unit tests passed and sign-off ended SIGNOFF OPEN. With the redrawn inverters, `.ci/run` on a clean clone of a2d4702 with an empty HOME, pinned to two cores by `taskset -c 0,1`, took 135 s, of which the spec check took 120 s; 131 unit tests passed and sign-off ended SIGNOFF OPEN. The sizing study (`make sizing`) is a design run that CI does not take; its run at ecd5b4c took 43 minutes on six cores.

With the NAND cells, `.ci/run` on a clean clone of 7593c98 with an empty HOME, pinned to two cores by `taskset -c 0,1`, took 810 s. The logic check took 234 s and the spec check 793 s, most of it in the energy bench, which now holds sixteen ADCL cases and took 7 minutes for each corner, the two running side by side, at its step of tau / 2000. 179 unit tests passed, sign-off ended SIGNOFF OPEN, and study 4 (`python -m ovphi.diode_size`, two ngspice sessions for its DC check) took under 2 s after it.

Extraction with characterisation, place and route, and studies 1 to 3 are not built yet, so they have no time here.
