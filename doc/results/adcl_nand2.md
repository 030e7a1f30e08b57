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

Every figure below comes from `signoff run signoff/ovphi.toml` on the tree of ea561ea, on the extracted cells (build/signoff/ovphi/spec). drc, abutment, lvs, pex, lef, original, logic and rebuilt passed on all eleven cells, and every binding spec row passed at both corners. The run took 8.5 minutes on eight cores, 511 s of it in the spec benches.

## Load pin

Every ADCL input of release 1 has 0.485 um2 of gate, so gate area cannot say which pin couples most. The swing bench therefore holds adcl_inv_1 under four inputs of each kind, with a still NAND input held high by an ADCL driver. adcl_inv_1's A holds a driver's high least well at both corners and every tau, so it stays the load of every case.

| corner | tau (us) | high drop under four adcl_inv_1 A (V) | under four adcl_nand2_1 A (V) | under four adcl_nand2_1 B (V) |
|---|---|---|---|---|
| tt_025C_5v00 | 1 | 1.178 | 1.167 | 1.147 |
| tt_025C_5v00 | 4 | 1.116 | 1.105 | 1.085 |
| ss_125C_4v50 | 1 | 1.039 | 1.029 | 1.013 |
| ss_125C_4v50 | 4 | 0.959 | 0.948 | 0.932 |

The NAND's A couples 0.128 fF to Y in the extracted cell, where Y's jog crosses it, against 0.088 fF for the inverter's A, and it still loads less. The extracted capacitances alone do not rank the pins.

## Swing

Each NAND is driven by adcl_inv_1 on the moving inputs and loaded by four adcl_inv_1 inputs. The worst over the three cases (A, B or both moving) is given for each variant, limits 1.2 V.

| corner | tau (us) | low, minimum / matched (V) | high drop, minimum / matched (V) | cascade low, minimum / matched chain (V) | cascade high drop, minimum / matched chain (V) |
|---|---|---|---|---|---|
| tt_025C_5v00 | 1 | 1.019 / 1.019 | 1.172 / 1.161 | 1.013 / 1.014 | 1.168 / 1.157 |
| tt_025C_5v00 | 2 | 0.986 / 0.986 | 1.140 / 1.130 | 0.980 / 0.981 | 1.135 / 1.126 |
| tt_025C_5v00 | 4 | 0.954 / 0.954 | 1.110 / 1.102 | 0.949 / 0.949 | 1.105 / 1.098 |
| ss_125C_4v50 | 1 | 0.929 / 0.929 | 1.035 / 1.013 | 0.924 / 0.925 | 1.033 / 1.011 |
| ss_125C_4v50 | 2 | 0.886 / 0.886 | 0.992 / 0.972 | 0.881 / 0.882 | 0.994 / 0.974 |
| ss_125C_4v50 | 4 | 0.845 / 0.845 | 0.953 / 0.934 | 0.839 / 0.840 | 0.961 / 0.942 |

The tightest NAND row is swing_high on the minimum variant with B moving, 28 mV inside the limit at tt and tau 1 us. The inverter keeps its 22 mV at the same point. In the cascade bench each NAND chain takes the previous level on A, holds B high and drives three adcl_inv_1 inputs more at every node.

## Energy

Energy is the cell's own VPHI plus VPWR energy over halves 12 to 17 at tau 1 us, one output rise and one fall, for each moving input.

| corner | variant | moving | triangle (fJ) | 1 ns edges (fJ) | adiabatic gain | Q_rise (fC) | VD1 (V) | VD2 (V) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_5v00 | minimum | A | 412.4 | 879.5 | 0.469 | 144.8 | 0.922 | 0.769 |
| tt_025C_5v00 | minimum | B | 417.4 | 889.5 | 0.469 | 146.7 | 0.922 | 0.769 |
| tt_025C_5v00 | minimum | both | 420.8 | 889.3 | 0.473 | 149.1 | 0.921 | 0.769 |
| tt_025C_5v00 | matched | A | 411.5 | 881.2 | 0.467 | 145.7 | 0.904 | 0.769 |
| tt_025C_5v00 | matched | B | 416.5 | 891.2 | 0.467 | 147.7 | 0.904 | 0.769 |
| tt_025C_5v00 | matched | both | 419.9 | 891.1 | 0.471 | 150.0 | 0.904 | 0.769 |
| ss_125C_4v50 | minimum | A | 343.2 | 739.4 | 0.464 | 128.5 | 0.830 | 0.722 |
| ss_125C_4v50 | minimum | B | 347.7 | 746.5 | 0.466 | 130.3 | 0.830 | 0.722 |
| ss_125C_4v50 | minimum | both | 350.8 | 743.6 | 0.472 | 132.4 | 0.829 | 0.722 |
| ss_125C_4v50 | matched | A | 342.7 | 743.2 | 0.461 | 129.9 | 0.801 | 0.722 |
| ss_125C_4v50 | matched | B | 347.2 | 750.3 | 0.463 | 131.7 | 0.801 | 0.722 |
| ss_125C_4v50 | matched | both | 350.3 | 747.6 | 0.469 | 133.8 | 0.800 | 0.722 |

A moving costs least. With A held high, MN_A joins the series node to Y, so its diffusion charges with Y when B moves (1.9 fC more at tt), and with both moving the second driver's edge couples in as well. The spread over the three transitions is 2.0% at tt and 2.2% at ss of the highest, which matters for the single-rail references of the NED study, not for a row. Against inv_1 driven by inv_1 (368.3 fJ at tt, 285.7 fJ at ss) the NAND takes 1.12 to 1.14 times (tt) and 1.20 to 1.23 times (ss). The stretch row against_static names adcl_inv_1 only and stays missed as before.

## Checks against a hand calculation

- Energy: Q (VD1 + VD2) = 144.8 fC x (0.922 + 0.769) V = 244.9 fJ for the minimum variant with A moving at tt, against 412.4 fJ simulated (ratio 1.68). The inverter's ratio in the same run is 1.67 (doc/results/adcl_inv.md), so the NAND loses its energy as the inverter does.
- VD1: a DC operating point of each extracted cell with the bench's current drawn from Y gives VD1 within 1.6% of the bench's at both corners (doc/results/diode_size.md).
