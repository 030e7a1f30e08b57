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

Every figure below comes from `signoff run signoff/ovphi.toml` at 11e9a1a on the extracted cells (build/signoff/ovphi/spec/values.csv and the energy bench's run.log), which passed drc, abutment, lvs, pex, lef, original, logic and rebuilt on every cell and every binding spec row.

## Area

| cell | sites | area (um2) | against the first drawing (14 sites, 27.35 um2) |
|---|---|---|---|
| ovphi__adcl_inv_1 | 17 | 33.21 | +21% |
| ovphi__adcl_inv_1_matched | 17 | 33.21 | +21% |

The minimum variant is not narrower than the matched one. C0 sets the width of both, and D1 stands in the pMOS row at the same gate column whatever its width, because the logic rows end where the A and Y tracks put them. A wider D1 only takes more height in a pMOS zone that the logic leaves mostly empty. The area drop is therefore 0 um2 (0%).

17 sites is one more than the swing rows need. At 16 sites (C0 L 4.4 um) the extracted cells passed by 1.9 mV on swing_high and 1.2 mV on cascade_high at tt and tau 1 us, which the heavier NAND inputs of the next cells would take away. At 15 sites (C0 L 4.0 um) the held high dropped by 1.222 V. Design review row 26 gives the layout changes that these runs led to.

## Swing

Limits are 1.2 V for the highest held low and for V_I less the lowest held high. Each cell is loaded by four adcl_inv_1 inputs; the cascade column is the worst of the four driven nodes of each chain.

| corner | tau (us) | swing low, minimum / matched (V) | swing high drop, minimum / matched (V) | cascade low, minimum / matched chain (V) | cascade high drop, minimum / matched chain (V) |
|---|---|---|---|---|---|
| tt_025C_5v00 | 1 | 1.024 / 1.024 | 1.180 / 1.169 | 1.024 / 1.028 | 1.180 / 1.173 |
| tt_025C_5v00 | 2 | 0.992 / 0.992 | 1.148 / 1.139 | 0.992 / 0.996 | 1.148 / 1.143 |
| tt_025C_5v00 | 4 | 0.960 / 0.961 | 1.118 / 1.111 | 0.961 / 0.965 | 1.119 / 1.115 |
| ss_125C_4v50 | 1 | 0.933 / 0.933 | 1.041 / 1.019 | 0.932 / 0.938 | 1.043 / 1.024 |
| ss_125C_4v50 | 2 | 0.891 / 0.891 | 0.999 / 0.979 | 0.891 / 0.896 | 1.002 / 0.986 |
| ss_125C_4v50 | 4 | 0.850 / 0.850 | 0.961 / 0.942 | 0.850 / 0.856 | 0.967 / 0.952 |

The tightest row is swing_high on the minimum variant at tt and tau 1 us, 20 mV inside the limit. The first drawing held a low of up to 1.86 V and dropped a high by up to 1.79 V in the same bench.

## Energy

Energy is the cell's own VPHI plus VPWR energy over halves 12 to 17 at tau 1 us, one output rise and one fall.

| corner | variant | triangle (fJ) | 1 ns edges (fJ) | adiabatic gain | inv_1 driven by inv_1 (fJ) | against static |
|---|---|---|---|---|---|---|
| tt_025C_5v00 | adcl_inv_1 | 404.4 | 868.9 | 0.465 | 368.9 | 1.096 |
| tt_025C_5v00 | adcl_inv_1_matched | 403.5 | 870.8 | 0.463 | 368.9 | 1.094 |
| ss_125C_4v50 | adcl_inv_1 | 336.3 | 730.0 | 0.461 | 286.2 | 1.175 |
| ss_125C_4v50 | adcl_inv_1_matched | 335.8 | 734.0 | 0.457 | 286.2 | 1.173 |

The first drawing took 186.8 fJ at tt. C0 grew from 3.2 to 12.1 um2 of gate, the charge per transition from 69.6 to 143.8 fC, and the energy with it, so the stretch row against_static (at most 0.6) is missed and stands on signoff/pending. Note that the pMOS half moves charge through VPWR in each half, which is why the fall now shows energy drawn rather than returned. Over a whole cycle no net charge flows through VPWR.

## What the minimum diodes cost

The minimum variant saves no area. At tt it holds its high 11 mV lower than the matched variant at tau 1 us, and 22 mV lower at ss, because its D1 (0.42 um) drops more than the matched D1 (0.55 um). The two take the same energy within 0.3%. On these cells, with C0 setting the width, the matched variant is the better cell, and the minimum variant is kept for the diode-size study of the next issue.

## Checks against a hand calculation

- Area: 17 sites of 0.48 um by 4.07 um is 33.211 um2, which is signoff's ovphi__adcl_inv_1.area_um2.
- Charge: with both C0 halves inverted over the whole swing (2.977 fF/um2 for the 11.6 nm oxide), C0 is 20.6 fF (nMOS) plus 15.3 fF (pMOS), the four loads add 5.8 fF of gate and the extracted netlist 2.5 fF of wiring to the rails, 44.2 fF in all. Over the held swing at tt (0.766 V to 4.080 V) that gives 146.5 fC, against the 143.8 fC that the energy bench integrates over the rise.
- Energy: Q (VD1 + VD2) = 143.8 fC x (0.920 + 0.766) V = 242.5 fJ at tt, against 404.4 fJ simulated (ratio 1.67). The sizing study found the same ratio on the schematic, where the drop from VPHI to Y while the charge flows is larger than the drop left at the extreme.
