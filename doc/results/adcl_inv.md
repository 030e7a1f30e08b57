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

<!-- energy checks: written by python -m ovphi.energy_check; do not edit -->
The energy checks are written here by `make results` from a recorded signoff run.
<!-- end of energy checks -->
