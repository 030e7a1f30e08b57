# ADCL two-input NAND

Both NAND cells are drawn by `ovphi::adcl::nand2` (cells/adcl_gate.tcl), on the generator and template of the inverters. They keep the inverter's logic widths, and the two series nMOS stay at the minimum width, because the benches pass with them there and a wider device would couple more charge into the driver's held level. C0 has the inverter's widths but is 7.73 um long against the inverter's 4.85 um: a NAND holds Y high while an input falls whenever its other input is already low, and the falling input's pMOS takes the charge of its channel from Y, which in that half only C0 holds (see Swing). The two variants differ only in D1.

| device | ovphi__adcl_nand2_1 (W / L, um) | ovphi__adcl_nand2_1_matched (W / L, um) | terminals |
|---|---|---|---|
| MP_A, MP_B | 0.55 / 0.5 | 0.55 / 0.5 | in parallel from the pull-up node to Y |
| MN_A | 0.42 / 0.5 | 0.42 / 0.5 | Y to the series node |
| MN_B | 0.42 / 0.5 | 0.42 / 0.5 | series node to the pull-down node |
| D1 | 0.42 / 0.5 | 0.55 / 0.5 | VPHI to the pull-up node |
| D2 | 0.42 / 0.5 | 0.42 / 0.5 | pull-down node to VPHI |
| C0 nMOS half, to VGND | 1.43 / 7.73 | 1.43 / 7.73 | gate on Y |
| C0 pMOS half, to VPWR | 1.06 / 7.73 | 1.06 / 7.73 | gate on Y |

## Layout

The nMOS row runs VPHI, D2, pull-down node, MN_B, series node, MN_A and Y from the strap, and the pMOS row VPHI, D1, pull-up node, MP_B, Y, MP_A and pull-up node. B is centred on li1 track 3 and A one contact pitch to its right. The series node has no contact. The two pull-up sources meet through li1 over the top of the pMOS row, 0.17 um below the VPWR rail, so the only crossing left is Y's jog in the gap from the pMOS Y contact to the Y column, over A's narrowed poly link. C0 takes Y from the same jog.

| pin | layer | place |
|---|---|---|
| A | li1 | track 5 (x = 2.64 um), met1 tracks 4 and 5, in the nMOS zone above the logic |
| B | li1 | track 3 (x = 1.68 um), met1 tracks 5 and 6, in the gap |
| Y | li1 | track 6 (x = 3.12 um), from the nMOS contact up to the jog, met1 tracks 2 to 6 |
| VPHI | met2 | strap on met2 track 0, as every ADCL cell |

Each cell is 25 sites, 12.00 um by 4.07 um (48.84 um2, signoff's `area_um2`, which equals 25 x 0.48 x 4.07 by hand). C0 sets the width: the logic and C0 as long as the inverter's would take 19 sites, and each further site lengthens C0 by 0.48 um.

## Runs

Every figure below comes from `make test` in a clean clone of aba5fbb run by `.ci/run` on two cores, on the extracted cells (build/signoff/ovphi/spec). drc, abutment, lvs, pex, lef, original, routed and rebuilt passed, and every binding spec row passed at both corners. logic, liberty and arcs ended open, each failure on signoff/pending.

## Load pin

Every ADCL input of release 1 has 0.485 um2 of gate, so gate area cannot say which pin couples most. The swing bench therefore holds adcl_inv_1 under four inputs of each kind, with a still NAND input held high by an ADCL driver. adcl_inv_1's A holds a driver's high least well at both corners and every tau, so it stays the load of every case.

| corner | tau (us) | high drop under four adcl_inv_1 A (V) | under four adcl_nand2_1 A (V) | under four adcl_nand2_1 B (V) |
|---|---|---|---|---|
| tt_025C_5v00 | 1 | 1.177 | 1.162 | 1.143 |
| tt_025C_5v00 | 4 | 1.115 | 1.101 | 1.081 |
| ss_125C_4v50 | 1 | 1.038 | 1.024 | 1.008 |
| ss_125C_4v50 | 4 | 0.958 | 0.944 | 0.927 |

The NAND's A couples 0.128 fF to Y in the extracted cell, where Y's jog crosses it, against 0.088 fF for the inverter's A, and it still loads less. The extracted capacitances alone do not rank the pins.

## Swing

Each NAND is driven by adcl_inv_1 on its inputs and loaded by four adcl_inv_1 inputs. The worst is taken over five cases for each variant: A, B or both moving, and each input falling in the half after Y rose while the other input is low (A or B second), limits 1.2 V.

| corner | tau (us) | low, minimum / matched (V) | high drop, minimum / matched (V) | cascade low, minimum / matched chain (V) | cascade high drop, minimum / matched chain (V) |
|---|---|---|---|---|---|
| tt_025C_5v00 | 1 | 0.952 / 0.952 | 1.176 / 1.164 | 0.946 / 0.947 | 1.104 / 1.091 |
| tt_025C_5v00 | 2 | 0.916 / 0.916 | 1.142 / 1.132 | 0.910 / 0.910 | 1.066 / 1.055 |
| tt_025C_5v00 | 4 | 0.881 / 0.881 | 1.112 / 1.103 | 0.875 / 0.875 | 1.032 / 1.022 |
| ss_125C_4v50 | 1 | 0.880 / 0.880 | 1.052 / 1.029 | 0.874 / 0.875 | 0.986 / 0.961 |
| ss_125C_4v50 | 2 | 0.832 / 0.832 | 1.007 / 0.986 | 0.826 / 0.826 | 0.937 / 0.915 |
| ss_125C_4v50 | 4 | 0.786 / 0.786 | 0.967 / 0.948 | 0.780 / 0.781 | 0.896 / 0.875 |

The tightest NAND row is swing_high on the minimum variant with B falling second, 24 mV inside the limit at tt and tau 1 us; with A, B or both moving alone the high drop is at most 1.109 V there. The inverter keeps its 23 mV at the same point. Every worst low is a second-input case. In the cascade bench each NAND chain takes the previous level on A, holds B high and drives three adcl_inv_1 inputs more at every node.

## Energy

Energy is the cell's own VPHI plus VPWR energy over halves 12 to 17 at tau 1 us, one output rise and one fall, for each moving input.

| corner | variant | moving | triangle (fJ) | 1 ns edges (fJ) | adiabatic gain | Q_rise (fC) | VD1 (V) | VD2 (V) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_5v00 | minimum | A | 622.3 | 1257.4 | 0.495 | 212.1 | 0.952 | 0.795 |
| tt_025C_5v00 | minimum | B | 628.3 | 1267.3 | 0.496 | 214.1 | 0.952 | 0.795 |
| tt_025C_5v00 | minimum | both | 630.6 | 1267.2 | 0.498 | 216.4 | 0.950 | 0.795 |
| tt_025C_5v00 | matched | A | 620.8 | 1259.7 | 0.493 | 213.4 | 0.933 | 0.795 |
| tt_025C_5v00 | matched | B | 626.7 | 1269.6 | 0.494 | 215.4 | 0.933 | 0.795 |
| tt_025C_5v00 | matched | both | 629.7 | 1269.6 | 0.496 | 218.1 | 0.931 | 0.795 |
| ss_125C_4v50 | minimum | A | 517.8 | 1048.9 | 0.494 | 186.9 | 0.868 | 0.756 |
| ss_125C_4v50 | minimum | B | 522.9 | 1056.3 | 0.495 | 188.7 | 0.868 | 0.756 |
| ss_125C_4v50 | minimum | both | 525.3 | 1054.6 | 0.498 | 190.8 | 0.865 | 0.756 |
| ss_125C_4v50 | matched | A | 517.1 | 1054.3 | 0.491 | 188.9 | 0.836 | 0.756 |
| ss_125C_4v50 | matched | B | 522.3 | 1061.6 | 0.492 | 190.8 | 0.836 | 0.756 |
| ss_125C_4v50 | matched | both | 524.5 | 1059.9 | 0.495 | 192.8 | 0.833 | 0.756 |

A moving costs least. With A held high, MN_A joins the series node to Y, so its diffusion charges with Y when B moves (2.0 fC more at tt), and with both moving the second driver's edge couples in as well. The spread over the three transitions is 1.3% at tt and 1.4% at ss of the highest, which matters for the single-rail references of the NED study, not for a row. C0 carries most of the charge that passes the diodes, so the energy follows its length: against adcl_inv_1 (404.9 fJ at tt, 336.6 fJ at ss) the NAND takes 1.54 to 1.56 times, and against inv_1 driven by inv_1 (309.1 fJ at tt, 240.4 fJ at ss) 2.01 to 2.04 times (tt) and 2.15 to 2.19 times (ss). The stretch row against_static names adcl_inv_1 only and stays missed as before.

## Checks against a hand calculation

- Energy: Q (VD1 + VD2) = 212.1 fC x (0.952 + 0.795) V = 370.5 fJ for the minimum variant with A moving at tt, against 622.3 fJ simulated (ratio 1.68). The inverter's ratio in the same run is 1.67 (144.0 fC x (0.920 + 0.766) V = 242.8 fJ against 404.9 fJ), so the NAND loses its energy as the inverter does.
- VD1: a DC operating point of each extracted cell with the bench's current drawn from Y gives VD1 within 1.6% of the bench's at both corners (doc/results/diode_size.md).
