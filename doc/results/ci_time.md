# CI step times

Each step was timed once on a fresh clone of commit 35e0eb5 with an empty HOME, pinned to two cores by `taskset -c 0,1`, in the order that .ci/run takes them. The whole `.ci/run` on a clean clone of d159248, also on two cores, took 55 s.

| step | command | time (s, 2 cores) | budget (min) |
|---|---|---|---|
| install | `python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt` | 15.5 | 5, with netlists, layouts and LEF |
| netlists, layouts, LEF | `make all` | 7.8 | |
| unit tests | `make unit` | 3.4 | 2 |
| sign-off | `signoff run signoff/ovphi.toml` | 26.4 | 25 |

Extraction with characterisation, place and route, and the studies are not built yet, so they have no time here.
