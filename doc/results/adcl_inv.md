# ADCL inverters as redrawn

Both inverters are drawn by `ovphi::adcl::inverter` (cells/adcl_gate.tcl) on the template whose pMOS zone gave 0.44 um to the nMOS zone (nMOS zone 1.43 um, pMOS zone 1.06 um). They share their logic widths and C0 and differ only in D1.

| device | ovphi__adcl_inv_1 (W / L, um) | ovphi__adcl_inv_1_matched (W / L, um) |
|---|---|---|
| MP | 0.55 / 0.5 | 0.55 / 0.5 |
| MN | 0.42 / 0.5 | 0.42 / 0.5 |
| D1 | 0.42 / 0.5 | 0.55 / 0.5 |
| D2 | 0.42 / 0.5 | 0.42 / 0.5 |
| C0 nMOS half, to VGND | 1.43 / 4.85 | 1.43 / 4.85 |
| C0 pMOS half, to VPWR | 1.06 / 4.85 | 1.06 / 4.85 |

The logic widths are the narrowest at which the two variants differ (doc/results/adcl_sizing.md). Each row runs VPHI, diode, inner node, logic gate and Y from the strap, so the VPHI contacts of both rows face the strap and reach it through one met1 pad of 0.575 um. A and Y are li1 pads on tracks 3 and 4, A over two met1 tracks in the gap between the zones and Y over six. C0 is one poly column across both zones, contacted to Y in the gap.

Every figure below comes from `signoff run signoff/ovphi.toml` at 4949e7a on the extracted cells (build/signoff/ovphi/spec/values.csv and the energy bench's run.log), which passed drc, abutment, lvs, pex, lef, original, logic and rebuilt on every cell and every binding spec row.

## Area

| cell | sites | area (um2) | against the first drawing (14 sites, 27.35 um2, doc/results/first_cells.md at efa0cbd) |
|---|---|---|---|
| ovphi__adcl_inv_1 | 17 | 33.21 | +21% |
| ovphi__adcl_inv_1_matched | 17 | 33.21 | +21% |

The minimum variant is not narrower than the matched one. C0 sets the width of both, and D1 stands in the pMOS row at the same gate column whatever its width, because the logic rows end where the A and Y tracks put them. A wider D1 only takes more height in a pMOS zone that the logic leaves mostly empty. The area drop is therefore 0 um2 (0%).

17 sites is one more than the swing rows need. At 16 sites (C0 L 4.4 um) the extracted cells passed by 1.9 mV on swing_high and 1.2 mV on cascade_high at tt and tau 1 us, which the heavier NAND inputs of the next cells would take away. At 15 sites (C0 L 4.0 um) the held high dropped by 1.222 V. Design review row 26 gives the layout changes that these runs led to.

## Swing

Limits are 1.2 V for the highest held low and for V_I less the lowest held high. Each cell is loaded by four adcl_inv_1 inputs; the cascade column is the worst of the four driven nodes of each chain.

| corner | tau (us) | swing low, minimum / matched (V) | swing high drop, minimum / matched (V) | cascade low, minimum / matched chain (V) | cascade high drop, minimum / matched chain (V) |
|---|---|---|---|---|---|
| tt_025C_5v00 | 1 | 1.022 / 1.022 | 1.178 / 1.167 | 1.022 / 1.026 | 1.179 / 1.171 |
| tt_025C_5v00 | 2 | 0.990 / 0.990 | 1.146 / 1.137 | 0.990 / 0.994 | 1.146 / 1.141 |
| tt_025C_5v00 | 4 | 0.959 / 0.959 | 1.116 / 1.109 | 0.959 / 0.963 | 1.117 / 1.113 |
| ss_125C_4v50 | 1 | 0.931 / 0.931 | 1.039 / 1.018 | 0.931 / 0.936 | 1.041 / 1.022 |
| ss_125C_4v50 | 2 | 0.889 / 0.889 | 0.997 / 0.977 | 0.889 / 0.894 | 1.000 / 0.984 |
| ss_125C_4v50 | 4 | 0.848 / 0.849 | 0.959 / 0.941 | 0.849 / 0.854 | 0.965 / 0.950 |

The tightest row is cascade_high on the minimum chain at tt and tau 1 us, 1.179 V or 21 mV inside the limit, with swing_high on the minimum variant next at 1.178 V (22 mV). Both come from the run at 4949e7a. The first drawing held a low of up to 1.86 V and dropped a high by up to 1.79 V in the same bench (doc/results/adcl_benches.md, run at ecd5b4c).

## Energy

Energy is the cell's own VPHI plus VPWR energy over halves 12 to 17 at tau 1 us, one output rise and one fall.

| corner | variant | triangle (fJ) | 1 ns edges (fJ) | adiabatic gain | inv_1 driven by inv_1 (fJ) | against static |
|---|---|---|---|---|---|---|
| tt_025C_5v00 | adcl_inv_1 | 404.8 | 869.1 | 0.466 | 368.3 | 1.099 |
| tt_025C_5v00 | adcl_inv_1_matched | 403.9 | 871.0 | 0.464 | 368.3 | 1.097 |
| ss_125C_4v50 | adcl_inv_1 | 336.7 | 730.4 | 0.461 | 285.7 | 1.179 |
| ss_125C_4v50 | adcl_inv_1_matched | 336.2 | 734.4 | 0.458 | 285.7 | 1.177 |

The inv_1 column and the ratio against static were read at tau/2000 with no time points at the 1 ns edges, which put the static energy about 19% high (368.3 against about 309 fJ at tt) and the 1 ns-edge energy about 0.6% high. The energy checks at the end of this note hold the figures of a later run with the edge grid. The first drawing took 186.8 fJ at tt (doc/results/adcl_benches.md). C0 grew from 3.2 to 12.1 um2 of gate, the charge per transition from 69.6 to 144.0 fC, and the energy with it, so the stretch row against_static (at most 0.6) is missed and stands on signoff/pending. Note that the pMOS half moves charge through VPWR in each half, which is why the fall now shows energy drawn rather than returned. Over a whole cycle no net charge flows through VPWR.

## What the minimum diodes cost

The minimum variant saves no area. At tt it holds its high 11 mV lower than the matched variant at tau 1 us, and 21 mV lower at ss, because its D1 (0.42 um) drops more than the matched D1 (0.55 um). The two take the same energy within 0.3%. On these cells, with C0 setting the width, the matched variant is the better cell, and the minimum variant is kept for the diode-size study of the next issue.

## Checks against a hand calculation

- Area: 17 sites of 0.48 um by 4.07 um is 33.211 um2, which is signoff's ovphi__adcl_inv_1.area_um2.
- Charge: with both C0 halves inverted over the whole swing (2.977 fF/um2 for the 11.6 nm oxide), C0 is 20.6 fF (nMOS) plus 15.3 fF (pMOS), the four loads add 5.8 fF of gate and the extracted netlist 2.4 fF of wiring to the rails, 44.2 fF in all. Over the held swing at tt (0.766 V to 4.080 V) that gives 146.4 fC, against the 144.0 fC that the energy bench integrates over the rise.
- Energy: Q (VD1 + VD2) = 144.0 fC x (0.920 + 0.766) V = 242.7 fJ at tt, against 404.8 fJ simulated (ratio 1.67). The sizing study found the same ratio on the schematic, where the drop from VPHI to Y while the charge flows is larger than the drop left at the extreme.

<!-- energy checks: written by python -m ovphi.studies.energy_check; do not edit -->
## Energy checks

Run: `make test` at aba5fbb, then `python -m ovphi.studies.energy_check`, which reads the energy bench's
run.log, run.sp and cells.spice at each corner (spec/energy/CORNER/) and runs the idle static circuit on the
same cells, models and corner (build/energy_check/CORNER/idle.sp) and one switched case again without
the edge grid (rerun.sp).

### 1 ns edges

e_sw is V_I times the charge drawn from VPHI_SW while it sits at V_I, plus V_I times the net VPWR_SW
charge, plus the energy taken during the six 1 ns edges themselves. The last part is what is drawn
while VPHI climbs, less what comes back while it falls. Y charges through D1 and MP over several ns,
so at most a tenth of the charge moves within an edge, and e_sw must lie within 0.9 to 1.1 times V_I Q.

| corner | case | e_sw (fJ) | Q at V_I (fC) | net VPWR (fC) | V_I Q (fJ) | edges (fJ) | e_sw over V_I Q |
|---|---|---|---|---|---|---|---|
| tt_025C_5v00 | inv | 864.4 | 171.1 | 0.02 | 855.4 | +9.0 | 1.010 |
| tt_025C_5v00 | inv_mat | 866.0 | 171.0 | 0.02 | 855.0 | +11.0 | 1.013 |
| tt_025C_5v00 | nand_a | 1257.4 | 249.2 | 0.06 | 1246.5 | +10.9 | 1.009 |
| tt_025C_5v00 | nand_b | 1267.3 | 251.3 | 0.06 | 1256.6 | +10.7 | 1.009 |
| tt_025C_5v00 | nand_ab | 1267.2 | 250.5 | 0.06 | 1253.0 | +14.2 | 1.011 |
| tt_025C_5v00 | nand_mat_a | 1259.7 | 249.3 | 0.06 | 1246.7 | +13.0 | 1.010 |
| tt_025C_5v00 | nand_mat_b | 1269.6 | 251.3 | 0.06 | 1256.9 | +12.8 | 1.010 |
| tt_025C_5v00 | nand_mat_ab | 1269.6 | 250.4 | 0.05 | 1252.3 | +17.3 | 1.014 |
| ss_125C_4v50 | inv | 726.4 | 160.2 | 0.04 | 720.9 | +5.5 | 1.008 |
| ss_125C_4v50 | inv_mat | 730.1 | 160.7 | 0.03 | 723.3 | +6.8 | 1.009 |
| ss_125C_4v50 | nand_a | 1048.9 | 231.5 | 0.07 | 1042.2 | +6.7 | 1.006 |
| ss_125C_4v50 | nand_b | 1056.3 | 233.2 | 0.07 | 1049.7 | +6.7 | 1.006 |
| ss_125C_4v50 | nand_ab | 1054.6 | 232.4 | 0.07 | 1046.2 | +8.4 | 1.008 |
| ss_125C_4v50 | nand_mat_a | 1054.3 | 232.4 | 0.07 | 1046.2 | +8.0 | 1.008 |
| ss_125C_4v50 | nand_mat_b | 1061.6 | 234.1 | 0.07 | 1053.6 | +8.0 | 1.008 |
| ss_125C_4v50 | nand_mat_ab | 1059.9 | 233.2 | 0.07 | 1049.6 | +10.2 | 1.010 |

That band leaves tens of fJ to an edge term of a few fJ, so the edge term is also held on its own, by
the charge and energy of VPHI_SW within each edge. The four edges at which the output does not move
(halves 13, 14, 16 and 17) charge and discharge what is in effect a linear capacitance, which a linear
ramp fills with exactly half of V_I q, and each must take 0.48 to 0.52 of V_I q. The edge term must
equal the energy measured within the six edges to 2 fJ. Whatever an edge moves beyond a quiet edge's
charge passes the diodes at a voltage between 0 and V_I, so the edge term must lie between V_I times the
charge given back beyond it and V_I times the charge drawn beyond it. A doubled edge term lies past the
upper bound, and without the edge grid the quiet edges read 0.40 to 0.54.

| corner | case | edge term (fJ) | within the edges (fJ) | quiet edges, e over V_I q | quiet edge charge (fC) | bound (fJ) | edge term over upper bound |
|---|---|---|---|---|---|---|---|
| tt_025C_5v00 | inv | 8.97 | 9.51 | 0.495 to 0.505 | 5.69 | -40.6 to 14.2 | 0.629 |
| tt_025C_5v00 | inv_mat | 10.98 | 11.57 | 0.497 to 0.507 | 6.01 | -40.4 to 16.4 | 0.670 |
| tt_025C_5v00 | nand_a | 10.93 | 11.48 | 0.496 to 0.505 | 5.77 | -31.4 to 15.6 | 0.701 |
| tt_025C_5v00 | nand_b | 10.70 | 11.25 | 0.496 to 0.505 | 5.72 | -32.3 to 15.7 | 0.681 |
| tt_025C_5v00 | nand_ab | 14.23 | 14.78 | 0.496 to 0.505 | 5.72 | -30.2 to 19.4 | 0.735 |
| tt_025C_5v00 | nand_mat_a | 13.03 | 13.63 | 0.498 to 0.507 | 6.09 | -31.3 to 17.9 | 0.729 |
| tt_025C_5v00 | nand_mat_b | 12.79 | 13.38 | 0.498 to 0.507 | 6.03 | -32.1 to 17.9 | 0.716 |
| tt_025C_5v00 | nand_mat_ab | 17.30 | 17.90 | 0.498 to 0.507 | 6.03 | -30.0 to 22.6 | 0.766 |
| ss_125C_4v50 | inv | 5.55 | 6.00 | 0.496 to 0.505 | 5.30 | -17.3 to 7.7 | 0.724 |
| ss_125C_4v50 | inv_mat | 6.80 | 7.29 | 0.498 to 0.507 | 5.60 | -17.2 to 9.0 | 0.754 |
| ss_125C_4v50 | nand_a | 6.73 | 7.19 | 0.496 to 0.504 | 5.36 | -14.2 to 9.0 | 0.746 |
| ss_125C_4v50 | nand_b | 6.68 | 7.14 | 0.496 to 0.504 | 5.32 | -14.2 to 9.1 | 0.737 |
| ss_125C_4v50 | nand_ab | 8.39 | 8.85 | 0.496 to 0.505 | 5.32 | -13.3 to 10.9 | 0.770 |
| ss_125C_4v50 | nand_mat_a | 8.04 | 8.54 | 0.498 to 0.507 | 5.66 | -14.2 to 10.5 | 0.768 |
| ss_125C_4v50 | nand_mat_b | 7.98 | 8.48 | 0.498 to 0.507 | 5.62 | -14.1 to 10.4 | 0.769 |
| ss_125C_4v50 | nand_mat_ab | 10.23 | 10.73 | 0.498 to 0.507 | 5.62 | -13.2 to 12.8 | 0.799 |

The bench's step and edge grid are held to a rerun of case inv alone on the same cells, models and
corner (build/energy_check/CORNER/rerun.sp), which does not use the grid. It takes a time point every
10 ps from 0.5 ns before each switched edge of halves 12 to 17 until 20 ns after it, placed from the
run deck's own VPHI_SW_INV source, and a 1 ns step elsewhere. Against one run of the case at a 10 ps
step throughout (tt, on the cells of the run at bdad5c3: e_sw 863.68 fJ, edge term 9.14 fJ, 6 minutes)
its e_sw was 0.004% and its edge term 0.002 fJ away, where the bench was 0.079% and 0.17 fJ away.
Halves of 50 ns, as in the idle run, moved e_sw by 10% (tt) and 15% (ss), too far to hold the bench to.
The bench's e_sw must lie within 0.3% of the rerun's and its edge term within 1 fJ. Without
the grid the bench moved by 0.70% (ss) to 0.97% (tt), and with its switched edges 5 ns past the grid
its edge term moved by 3.0 (tt) to 3.2 fJ (ss).

| corner | case | e_sw, bench (fJ) | e_sw, rerun (fJ) | bench over rerun | edge term, bench (fJ) | edge term, rerun (fJ) |
|---|---|---|---|---|---|---|
| tt_025C_5v00 | inv | 864.4 | 863.7 | 1.0008 | 8.97 | 9.14 |
| ss_125C_4v50 | inv | 726.4 | 725.9 | 1.0007 | 5.55 | 5.70 |

### Static reference

The idle run is the bench's static reference with its loads' VPHI at 0 V, so that no load switches.
It runs with halves of 50 ns and a 10 ps step, because nothing in it moves
slowly, and so leaves out the leakage of the bench's 1 us halves. With its fanout switching, each load's
output falls by the held swing with VPHI while the static output holds A at V_I, so the charge of the
load's nMOS gate, its overlaps, the pMOS drain
overlap and the extracted wiring from A to the output is drawn again from VPWR_ST. The bench's
static energy must lie within 0.9 to 1.1 times the idle run plus that estimate.

The first four columns are C V_I^2 of the four loads' gates (drawn W L and the kit's oxide), of the
extracted wiring at the loads' inputs, of the static cell's drain junctions at 0 V (AD and PD with the
kit's tt junction capacitance) and of its extracted wiring at Y.

| corner | loads' gates (fJ) | loads' wiring (fJ) | drains (fJ) | Y wiring (fJ) | idle run (fJ) | fanout estimate (fJ) | bench (fJ) | bench over idle plus fanout |
|---|---|---|---|---|---|---|---|---|
| tt_025C_5v00 | 143.3 | 58.7 | 20.3 | 10.1 | 246.7 | 72.7 | 309.1 | 0.968 |
| ss_125C_4v50 | 116.1 | 47.5 | 16.5 | 8.1 | 188.8 | 58.3 | 240.4 | 0.973 |

### VPWR charge of C0's pMOS half

Charge drawn from VPWR_case in the rise half (12) and the fall half (15) of the triangle cases, against
the oxide capacitance of the cell's C0 pMOS half times the held swing (V_I - VD1 - VD2). VPWR takes the
charge back while Y rises and gives it while Y falls, so the rise is negative. Each half must lie within
0.8 to 1.2 times the hand figure.

| corner | case | rise (fC) | fall (fC) | pMOS half (fF) | times held swing (fC) | rise over hand | fall over hand |
|---|---|---|---|---|---|---|---|
| tt_025C_5v00 | inv | -50.8 | 51.2 | 15.11 | 50.1 | 1.015 | 1.022 |
| tt_025C_5v00 | inv_mat | -51.3 | 51.6 | 15.11 | 50.3 | 1.019 | 1.025 |
| tt_025C_5v00 | nand_a | -78.9 | 78.5 | 24.08 | 78.3 | 1.007 | 1.002 |
| tt_025C_5v00 | nand_b | -78.9 | 79.2 | 24.08 | 78.3 | 1.008 | 1.010 |
| tt_025C_5v00 | nand_ab | -80.2 | 79.8 | 24.08 | 78.4 | 1.024 | 1.018 |
| tt_025C_5v00 | nand_mat_a | -79.4 | 79.1 | 24.08 | 78.8 | 1.008 | 1.003 |
| tt_025C_5v00 | nand_mat_b | -79.4 | 79.7 | 24.08 | 78.8 | 1.008 | 1.011 |
| tt_025C_5v00 | nand_mat_ab | -80.9 | 80.4 | 24.08 | 78.8 | 1.026 | 1.019 |
| ss_125C_4v50 | inv | -45.0 | 45.2 | 15.11 | 44.6 | 1.008 | 1.012 |
| ss_125C_4v50 | inv_mat | -45.5 | 45.7 | 15.11 | 45.1 | 1.010 | 1.015 |
| ss_125C_4v50 | nand_a | -69.3 | 68.7 | 24.08 | 69.3 | 1.001 | 0.991 |
| ss_125C_4v50 | nand_b | -69.3 | 69.3 | 24.08 | 69.3 | 1.001 | 1.000 |
| ss_125C_4v50 | nand_ab | -70.5 | 69.9 | 24.08 | 69.3 | 1.017 | 1.007 |
| ss_125C_4v50 | nand_mat_a | -70.1 | 69.4 | 24.08 | 70.0 | 1.001 | 0.991 |
| ss_125C_4v50 | nand_mat_b | -70.1 | 70.0 | 24.08 | 70.0 | 1.001 | 1.000 |
| ss_125C_4v50 | nand_mat_ab | -71.3 | 70.6 | 24.08 | 70.1 | 1.017 | 1.007 |
<!-- end of energy checks -->
