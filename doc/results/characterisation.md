# Characterisation

Every cell is characterised at both corners on the netlist that `signoff extract` writes, with the kit's combined models, in one ngspice session for each cell and corner (python/ovphi/char/). The set-up is tech/characterisation.toml. Times are 50% points and transitions 30 to 70% of V_I. ADCL arcs start at VPHI's 50% points, with the data pins held at the swing rows' levels (1.2 V and V_I - 1.2 V) and the output toggling every cycle. VPHI's transition is its 30 to 70% time, 0.4 tau. Energies are per ramp from VPHI alone, negative where charge returns, so that a rising and a falling ramp add up to the energy per cycle. VPWR's share (the pMOS half of C0) nets to under 2% of that over a cycle, which the characteriser checks at every point. The Liberty holds each ramp's energy less C_L V_I^2 / 2, which a power tool adds for the load on every output edge.

Run: `make test` at aba5fbb, whose `make` step characterised the cells and whose sign-off recorded the results; this report was written by `python -m ovphi.char.report` from that run. 22 sessions on 2 workers took 743 s, the longest 256 s (adcl_nand2_1_matched, ss_125C_4v50).

## ADCL cells at tau 1 us and 5 fF

Each figure is the worst over the data states that make the output move (three for the NAND rise).

| cell | corner | VPHI rise to Y rise (ns) | Y rise transition (ns) | VPHI fall to Y fall (ns) | Y fall transition (ns) | rising ramp (fJ) | falling ramp (fJ) | per cycle (fJ) | A (fF) | VPHI (fF) | leakage (nW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| adcl_inv_1 | tt_025C_5v00 | 321 | 115 | 248 | 160 | 615 | -161 | 454 | 1.48 | 1.12 | 0.057 to 0.079 |
| adcl_inv_1 | ss_125C_4v50 | 350 | 95 | 299 | 123 | 500 | -111 | 389 | 1.47 | 1.19 | 0.051 to 0.109 |
| adcl_inv_1_matched | tt_025C_5v00 | 316 | 116 | 248 | 159 | 616 | -163 | 454 | 1.49 | 1.19 | 0.057 to 0.079 |
| adcl_inv_1_matched | ss_125C_4v50 | 342 | 95 | 299 | 122 | 501 | -113 | 389 | 1.48 | 1.26 | 0.051 to 0.109 |
| adcl_nand2_1 | tt_025C_5v00 | 336 | 117 | 274 | 144 | 916 | -213 | 702 | 1.50 | 1.12 | 0.066 to 0.116 |
| adcl_nand2_1 | ss_125C_4v50 | 367 | 98 | 331 | 107 | 740 | -138 | 602 | 1.47 | 1.17 | 0.076 to 0.151 |
| adcl_nand2_1_matched | tt_025C_5v00 | 330 | 118 | 274 | 144 | 917 | -215 | 701 | 1.51 | 1.18 | 0.066 to 0.116 |
| adcl_nand2_1_matched | ss_125C_4v50 | 358 | 99 | 332 | 105 | 742 | -140 | 602 | 1.48 | 1.24 | 0.076 to 0.151 |

## Window

Each bound is found by bisection to 1% of tau with the pin driven by an adcl_inv_1 whose own VPHI half is shifted, as in study 3: the early bound keeps the old level until the extreme and reaches the swing rows' levels, the late bound keeps the energy per cycle within 2% of that at zero phase. The other NAND input is held high. Setup and hold are taken from the pin's own 50% crossing at each bound against VPHI's 50% points, because that crossing is the arrival that STA sees. A rising pin sets up to VPHI's falling edge and holds from its rising edge, a falling pin sets up to the rising edge and holds from the falling edge.

| cell | corner | pin | edge of the pin | tau (us) | early (tau) | late (tau) | pin at 50%, early / late (tau) | setup (ns) | hold (ns) | energy 0.1 tau past late |
|---|---|---|---|---|---|---|---|---|---|---|
| adcl_inv_1 | tt_025C_5v00 | A | rise | 1 | -0.570 | +0.148 | -0.830 / -0.111 | 611 | -330 | 1.061 |
| adcl_inv_1 | tt_025C_5v00 | A | fall | 1 | -0.602 | +0.117 | -0.894 / -0.175 | 675 | -394 | 1.077 |
| adcl_inv_1 | tt_025C_5v00 | A | rise | 2 | -0.548 | +0.153 | -0.815 / -0.114 | 1228 | -629 | 1.057 |
| adcl_inv_1 | tt_025C_5v00 | A | fall | 2 | -0.579 | +0.122 | -0.877 / -0.177 | 1354 | -755 | 1.074 |
| adcl_inv_1 | tt_025C_5v00 | A | rise | 4 | -0.535 | +0.140 | -0.808 / -0.133 | 2534 | -1233 | 1.069 |
| adcl_inv_1 | tt_025C_5v00 | A | fall | 4 | -0.538 | +0.109 | -0.843 / -0.196 | 2784 | -1372 | 1.078 |
| adcl_inv_1 | ss_125C_4v50 | A | rise | 1 | -0.586 | +0.125 | -0.843 / -0.132 | 632 | -343 | 1.064 |
| adcl_inv_1 | ss_125C_4v50 | A | fall | 1 | -0.594 | +0.102 | -0.876 / -0.181 | 681 | -376 | 1.078 |
| adcl_inv_1 | ss_125C_4v50 | A | rise | 2 | -0.563 | +0.121 | -0.831 / -0.147 | 1294 | -662 | 1.065 |
| adcl_inv_1 | ss_125C_4v50 | A | fall | 2 | -0.562 | +0.097 | -0.854 / -0.195 | 1389 | -707 | 1.081 |
| adcl_inv_1 | ss_125C_4v50 | A | rise | 4 | -0.532 | +0.108 | -0.808 / -0.169 | 2677 | -1234 | 1.071 |
| adcl_inv_1 | ss_125C_4v50 | A | fall | 4 | -0.530 | +0.084 | -0.831 / -0.217 | 2866 | -1325 | 1.084 |
| adcl_inv_1_matched | tt_025C_5v00 | A | rise | 1 | -0.570 | +0.148 | -0.830 / -0.111 | 611 | -330 | 1.063 |
| adcl_inv_1_matched | tt_025C_5v00 | A | fall | 1 | -0.586 | +0.125 | -0.878 / -0.167 | 667 | -378 | 1.074 |
| adcl_inv_1_matched | tt_025C_5v00 | A | rise | 2 | -0.557 | +0.153 | -0.824 / -0.114 | 1228 | -647 | 1.065 |
| adcl_inv_1_matched | tt_025C_5v00 | A | fall | 2 | -0.572 | +0.130 | -0.871 / -0.169 | 1338 | -742 | 1.076 |
| adcl_inv_1_matched | tt_025C_5v00 | A | rise | 4 | -0.535 | +0.131 | -0.808 / -0.143 | 2571 | -1232 | 1.063 |
| adcl_inv_1_matched | tt_025C_5v00 | A | fall | 4 | -0.550 | +0.107 | -0.855 / -0.197 | 2790 | -1420 | 1.073 |
| adcl_inv_1_matched | ss_125C_4v50 | A | rise | 1 | -0.594 | +0.117 | -0.851 / -0.140 | 640 | -351 | 1.065 |
| adcl_inv_1_matched | ss_125C_4v50 | A | fall | 1 | -0.586 | +0.109 | -0.868 / -0.173 | 673 | -368 | 1.077 |
| adcl_inv_1_matched | ss_125C_4v50 | A | rise | 2 | -0.562 | +0.113 | -0.829 / -0.155 | 1310 | -659 | 1.065 |
| adcl_inv_1_matched | ss_125C_4v50 | A | fall | 2 | -0.554 | +0.105 | -0.846 / -0.187 | 1373 | -692 | 1.077 |
| adcl_inv_1_matched | ss_125C_4v50 | A | rise | 4 | -0.530 | +0.118 | -0.807 / -0.158 | 2634 | -1229 | 1.065 |
| adcl_inv_1_matched | ss_125C_4v50 | A | fall | 4 | -0.523 | +0.083 | -0.823 / -0.218 | 2872 | -1293 | 1.079 |
| adcl_nand2_1 | tt_025C_5v00 | A | rise | 1 | -0.578 | +0.156 | -0.837 / -0.103 | 603 | -337 | 1.052 |
| adcl_nand2_1 | tt_025C_5v00 | A | fall | 1 | -0.602 | +0.125 | -0.894 / -0.167 | 667 | -394 | 1.061 |
| adcl_nand2_1 | tt_025C_5v00 | B | rise | 1 | -0.578 | +0.156 | -0.837 / -0.103 | 603 | -337 | 1.049 |
| adcl_nand2_1 | tt_025C_5v00 | B | fall | 1 | -0.602 | +0.125 | -0.894 / -0.167 | 667 | -394 | 1.061 |
| adcl_nand2_1 | tt_025C_5v00 | A | rise | 2 | -0.565 | +0.152 | -0.831 / -0.115 | 1230 | -663 | 1.051 |
| adcl_nand2_1 | tt_025C_5v00 | A | fall | 2 | -0.579 | +0.130 | -0.877 / -0.169 | 1338 | -755 | 1.063 |
| adcl_nand2_1 | tt_025C_5v00 | B | rise | 2 | -0.565 | +0.152 | -0.831 / -0.115 | 1230 | -663 | 1.048 |
| adcl_nand2_1 | tt_025C_5v00 | B | fall | 2 | -0.579 | +0.130 | -0.877 / -0.169 | 1338 | -755 | 1.063 |
| adcl_nand2_1 | tt_025C_5v00 | A | rise | 4 | -0.542 | +0.139 | -0.816 / -0.135 | 2539 | -1263 | 1.052 |
| adcl_nand2_1 | tt_025C_5v00 | A | fall | 4 | -0.547 | +0.117 | -0.852 / -0.188 | 2753 | -1409 | 1.057 |
| adcl_nand2_1 | tt_025C_5v00 | B | rise | 4 | -0.542 | +0.139 | -0.816 / -0.135 | 2539 | -1263 | 1.046 |
| adcl_nand2_1 | tt_025C_5v00 | B | fall | 4 | -0.547 | +0.117 | -0.852 / -0.188 | 2753 | -1409 | 1.056 |
| adcl_nand2_1 | ss_125C_4v50 | A | rise | 1 | -0.602 | +0.141 | -0.858 / -0.116 | 616 | -358 | 1.051 |
| adcl_nand2_1 | ss_125C_4v50 | A | fall | 1 | -0.617 | +0.125 | -0.899 / -0.157 | 657 | -399 | 1.059 |
| adcl_nand2_1 | ss_125C_4v50 | B | rise | 1 | -0.602 | +0.141 | -0.858 / -0.116 | 616 | -358 | 1.047 |
| adcl_nand2_1 | ss_125C_4v50 | B | fall | 1 | -0.617 | +0.125 | -0.899 / -0.157 | 657 | -399 | 1.059 |
| adcl_nand2_1 | ss_125C_4v50 | A | rise | 2 | -0.570 | +0.127 | -0.837 / -0.141 | 1281 | -675 | 1.053 |
| adcl_nand2_1 | ss_125C_4v50 | A | fall | 2 | -0.576 | +0.111 | -0.868 / -0.180 | 1360 | -736 | 1.062 |
| adcl_nand2_1 | ss_125C_4v50 | B | rise | 2 | -0.570 | +0.127 | -0.837 / -0.141 | 1281 | -675 | 1.047 |
| adcl_nand2_1 | ss_125C_4v50 | B | fall | 2 | -0.576 | +0.111 | -0.868 / -0.180 | 1360 | -736 | 1.062 |
| adcl_nand2_1 | ss_125C_4v50 | A | rise | 4 | -0.538 | +0.114 | -0.815 / -0.163 | 2650 | -1260 | 1.058 |
| adcl_nand2_1 | ss_125C_4v50 | A | fall | 4 | -0.545 | +0.098 | -0.845 / -0.202 | 2809 | -1382 | 1.066 |
| adcl_nand2_1 | ss_125C_4v50 | B | rise | 4 | -0.538 | +0.114 | -0.815 / -0.163 | 2650 | -1260 | 1.051 |
| adcl_nand2_1 | ss_125C_4v50 | B | fall | 4 | -0.545 | +0.098 | -0.846 / -0.202 | 2809 | -1382 | 1.065 |
| adcl_nand2_1_matched | tt_025C_5v00 | A | rise | 1 | -0.578 | +0.156 | -0.837 / -0.103 | 603 | -337 | 1.048 |
| adcl_nand2_1_matched | tt_025C_5v00 | A | fall | 1 | -0.602 | +0.133 | -0.894 / -0.159 | 659 | -394 | 1.057 |
| adcl_nand2_1_matched | tt_025C_5v00 | B | rise | 1 | -0.586 | +0.156 | -0.845 / -0.103 | 603 | -345 | 1.046 |
| adcl_nand2_1_matched | tt_025C_5v00 | B | fall | 1 | -0.602 | +0.125 | -0.894 / -0.167 | 667 | -394 | 1.058 |
| adcl_nand2_1_matched | tt_025C_5v00 | A | rise | 2 | -0.565 | +0.152 | -0.831 / -0.115 | 1230 | -663 | 1.048 |
| adcl_nand2_1_matched | tt_025C_5v00 | A | fall | 2 | -0.579 | +0.128 | -0.877 / -0.170 | 1340 | -755 | 1.058 |
| adcl_nand2_1_matched | tt_025C_5v00 | B | rise | 2 | -0.563 | +0.161 | -0.830 / -0.106 | 1212 | -660 | 1.046 |
| adcl_nand2_1_matched | tt_025C_5v00 | B | fall | 2 | -0.579 | +0.130 | -0.877 / -0.169 | 1338 | -755 | 1.060 |
| adcl_nand2_1_matched | tt_025C_5v00 | A | rise | 4 | -0.533 | +0.139 | -0.807 / -0.135 | 2539 | -1226 | 1.058 |
| adcl_nand2_1_matched | tt_025C_5v00 | A | fall | 4 | -0.547 | +0.115 | -0.852 / -0.189 | 2758 | -1409 | 1.063 |
| adcl_nand2_1_matched | tt_025C_5v00 | B | rise | 4 | -0.532 | +0.129 | -0.805 / -0.144 | 2576 | -1221 | 1.053 |
| adcl_nand2_1_matched | tt_025C_5v00 | B | fall | 4 | -0.538 | +0.117 | -0.843 / -0.188 | 2753 | -1372 | 1.063 |
| adcl_nand2_1_matched | ss_125C_4v50 | A | rise | 1 | -0.602 | +0.133 | -0.858 / -0.124 | 624 | -358 | 1.053 |
| adcl_nand2_1_matched | ss_125C_4v50 | A | fall | 1 | -0.602 | +0.125 | -0.884 / -0.157 | 657 | -384 | 1.060 |
| adcl_nand2_1_matched | ss_125C_4v50 | B | rise | 1 | -0.602 | +0.133 | -0.858 / -0.124 | 624 | -358 | 1.048 |
| adcl_nand2_1_matched | ss_125C_4v50 | B | fall | 1 | -0.602 | +0.125 | -0.884 / -0.157 | 657 | -384 | 1.059 |
| adcl_nand2_1_matched | ss_125C_4v50 | A | rise | 2 | -0.570 | +0.119 | -0.837 / -0.148 | 1297 | -675 | 1.054 |
| adcl_nand2_1_matched | ss_125C_4v50 | A | fall | 2 | -0.570 | +0.102 | -0.861 / -0.189 | 1379 | -723 | 1.063 |
| adcl_nand2_1_matched | ss_125C_4v50 | B | rise | 2 | -0.570 | +0.128 | -0.837 / -0.139 | 1278 | -675 | 1.049 |
| adcl_nand2_1_matched | ss_125C_4v50 | B | fall | 2 | -0.570 | +0.102 | -0.861 / -0.189 | 1379 | -723 | 1.063 |
| adcl_nand2_1_matched | ss_125C_4v50 | A | rise | 4 | -0.538 | +0.106 | -0.815 / -0.170 | 2682 | -1260 | 1.062 |
| adcl_nand2_1_matched | ss_125C_4v50 | A | fall | 4 | -0.538 | +0.089 | -0.839 / -0.211 | 2845 | -1356 | 1.068 |
| adcl_nand2_1_matched | ss_125C_4v50 | B | rise | 4 | -0.538 | +0.097 | -0.815 / -0.180 | 2719 | -1260 | 1.055 |
| adcl_nand2_1_matched | ss_125C_4v50 | B | fall | 4 | -0.538 | +0.089 | -0.839 / -0.211 | 2845 | -1356 | 1.068 |

The window effect row asks for at least 1.02 0.1 tau past the late bound. The least is 1.046 (adcl_nand2_1_matched, tt_025C_5v00, pin B rise, tau 2 us).

Against study 3 (doc/results/phase_sweep.md, ADCL edges, tau 1 us), at most 0.02 tau apart:

| cell | corner | edge | side | here (tau) | study 3 (tau) | difference (tau) |
|---|---|---|---|---|---|---|
| adcl_inv_1 | tt_025C_5v00 | rise | early | -0.570 | -0.570 | -0.000 |
| adcl_inv_1 | tt_025C_5v00 | rise | late | +0.148 | +0.148 | +0.000 |
| adcl_inv_1 | tt_025C_5v00 | fall | early | -0.602 | -0.594 | -0.008 |
| adcl_inv_1 | tt_025C_5v00 | fall | late | +0.117 | +0.117 | +0.000 |
| adcl_inv_1 | ss_125C_4v50 | rise | early | -0.586 | -0.586 | +0.000 |
| adcl_inv_1 | ss_125C_4v50 | rise | late | +0.125 | +0.125 | +0.000 |
| adcl_inv_1 | ss_125C_4v50 | fall | early | -0.594 | -0.594 | +0.000 |
| adcl_inv_1 | ss_125C_4v50 | fall | late | +0.102 | +0.109 | -0.007 |
| adcl_inv_1_matched | tt_025C_5v00 | rise | early | -0.570 | -0.570 | -0.000 |
| adcl_inv_1_matched | tt_025C_5v00 | rise | late | +0.148 | +0.141 | +0.007 |
| adcl_inv_1_matched | tt_025C_5v00 | fall | early | -0.586 | -0.586 | +0.000 |
| adcl_inv_1_matched | tt_025C_5v00 | fall | late | +0.125 | +0.117 | +0.008 |
| adcl_inv_1_matched | ss_125C_4v50 | rise | early | -0.594 | -0.594 | +0.000 |
| adcl_inv_1_matched | ss_125C_4v50 | rise | late | +0.117 | +0.117 | +0.000 |
| adcl_inv_1_matched | ss_125C_4v50 | fall | early | -0.586 | -0.586 | +0.000 |
| adcl_inv_1_matched | ss_125C_4v50 | fall | late | +0.109 | +0.109 | +0.000 |

## Static cells at 0.8 ns and 20 fF

Rise energy is VPWR's less the load's C V^2, and both edges less leakage.

| cell | corner | delay rise / fall (ns) | transition rise / fall (ns) | energy rise / fall (fJ) | A (fF) | leakage (nW) |
|---|---|---|---|---|---|---|
| inv_1 | tt_025C_5v00 | 0.517 / 0.223 | 0.254 / 0.257 | 348 / 227 | 3.91 | 0.0001 to 0.0308 |
| inv_1 | ss_125C_4v50 | 0.577 / 0.328 | 0.308 / 0.290 | 188 / 99 | 3.84 | 0.0296 to 0.9632 |
| buf_2 | tt_025C_5v00 | 0.227 / 0.469 | 0.091 / 0.079 | 518 / 625 | 4.14 | 0.0328 to 0.0626 |
| buf_2 | ss_125C_4v50 | 0.336 / 0.532 | 0.123 / 0.101 | 294 / 381 | 4.08 | 1.0221 to 1.9289 |

## Second simulations

One table point of each kind is run again with `ngspice -b` from the deck written beside its session and measured in numpy from the written waveform, not by the session's measure lines.

| cell | corner | point | figure | Liberty | rerun | apart |
|---|---|---|---|---|---|---|
| inv_1 | tt_025C_5v00 | 0.8 ns, 20 fF | cell_rise (ns) | 0.5168 | 0.5168 | 0.000% |
| inv_1 | tt_025C_5v00 | 0.8 ns, 20 fF | cell_fall (ns) | 0.2225 | 0.2225 | 0.001% |
| inv_1 | tt_025C_5v00 | 0.8 ns, 20 fF | rise_transition (ns) | 0.2541 | 0.2541 | 0.000% |
| inv_1 | tt_025C_5v00 | 0.8 ns, 20 fF | fall_transition (ns) | 0.2568 | 0.2568 | 0.001% |
| adcl_inv_1 | tt_025C_5v00 | tau 1 us, 5 fF | rise delay (ns) | 321 | 321 | 0.000% |
| adcl_inv_1 | tt_025C_5v00 | tau 1 us, 5 fF | rise transition (ns) | 115 | 115 | 0.000% |
| adcl_inv_1 | tt_025C_5v00 | tau 1 us, 5 fF | rise energy less C_L V^2 / 2 (fJ) | 552.7 | 552.8 | 0.015% |

signoff does not compare energy for this library (its own takes VPWR for an ADCL cell), so the static inverter's is checked the same way: at 0.8 ns and 20 fF its rise and fall energies add up to 574.6 fJ, and with the load's C V^2 (500.0 fJ) and the leakage over the run to 1074.6 fJ, against 1074.6 fJ that VPWR gives over the rerun (0.00% apart).
