# ADCL benches on the first inverters

This note records the benches on the first drawing of the two inverters; doc/results/adcl_inv.md holds the redrawn cells. The swing, cascade and energy benches measured the two inverters as they were first drawn: logic pMOS 1.5 um and nMOS 0.75 um, C0 one nMOS gate of W 0.95 L 3.4 um, no pMOS half. Every figure below comes from `signoff run signoff/ovphi.toml --only spec` at ecd5b4c, on the extracted cells, read from build/signoff/ovphi/spec/values.csv and the energy bench's run.log. Those cells missed all four swing and cascade rows at both corners.

## Swing and cascade

Limits are 1.2 V for the highest low and for V_I less the lowest high. The cascade column gives the worst of the four driven nodes of each chain.

| corner | tau (us) | swing low, minimum / matched (V) | swing high drop, minimum / matched (V) | cascade low, minimum / matched chain (V) | cascade high drop, minimum / matched chain (V) |
|---|---|---|---|---|---|
| tt_025C_5v00 | 1 | 1.841 / 1.861 | 1.789 / 1.754 | 1.833 / 1.885 | 1.824 / 1.813 |
| tt_025C_5v00 | 2 | 1.834 / 1.854 | 1.760 / 1.726 | 1.827 / 1.876 | 1.816 / 1.816 |
| tt_025C_5v00 | 4 | 1.827 / 1.847 | 1.729 / 1.695 | 1.821 / 1.867 | 1.843 / 1.847 |
| ss_125C_4v50 | 1 | 1.662 / 1.663 | 1.562 / 1.496 | 1.654 / 1.697 | 1.637 / 1.619 |
| ss_125C_4v50 | 2 | 1.652 / 1.653 | 1.524 / 1.459 | 1.664 / 1.712 | 1.660 / 1.656 |
| ss_125C_4v50 | 4 | 1.641 / 1.642 | 1.486 / 1.420 | 1.728 / 1.806 | 1.716 / 1.726 |

In the swing bench the high drop shrinks by about 60 mV from tau 1 us to 4 us, while in the chain the last two nodes are worst at 4 us.

## Energy

Energy is the cell's own VPHI plus VPWR energy over halves 12 to 17 at tau 1 us, one output rise and one fall.

| corner | variant | triangle (fJ) | 1 ns edges (fJ) | adiabatic gain | inv_1 driven by inv_1 (fJ) | against static |
|---|---|---|---|---|---|---|
| tt_025C_5v00 | adcl_inv_1 | 186.8 | 571.2 | 0.327 | 657.9 | 0.284 |
| tt_025C_5v00 | adcl_inv_1_matched | 186.4 | 565.8 | 0.330 | 657.9 | 0.283 |
| ss_125C_4v50 | adcl_inv_1 | 155.6 | 495.2 | 0.314 | 477.6 | 0.326 |
| ss_125C_4v50 | adcl_inv_1_matched | 157.0 | 512.5 | 0.306 | 477.6 | 0.329 |

Energy of each half of adcl_inv_1 (minimum diodes); a negative figure is energy returned to VPHI.

| corner | rise | hold | hold | fall | hold | hold |
|---|---|---|---|---|---|---|
| tt_025C_5v00 | 237.0 | 6.6 | -7.5 | -62.3 | -2.9 | 15.9 |
| ss_125C_4v50 | 192.0 | 6.8 | -5.6 | -49.4 | -2.4 | 14.3 |

The rise charges the output through D1 and the fall returns part of the energy to VPHI. The last hold half, a falling half in which the cell's own input falls, draws 14 to 16 fJ; the path that draws it is not split out here.

## Checks against a second simulation and a hand calculation

`signoff sim signoff/ovphi.toml swing --schematic` at ecd5b4c gave a worst low of 1.910 V and a worst high drop of 1.804 V at tt. The sizing study's run of the same schematics in the energy bench's circuit (doc/results/adcl_sizing.md, section on the inverters as drawn) gave 1.910 V and 1.804 V for the matched variant, so the study measures what the bench measures. The extracted cells, whose netlists add wiring capacitance on Y, hold the low 50 to 60 mV lower than the schematics.

At tt the rise drew Q = 69.6 fC and the fall returned 69.9 fC, with VD1 = 0.884 V and VD2 = 0.722 V. Q (VD1 + VD2) = 111.8 fJ, and the four hold halves add 12.3 fJ, which gives 124.1 fJ against 186.8 fJ simulated (ratio 1.51). The sizing study finds a ratio of 1.67 on the schematic, and about half of the excess there follows from the drop from VPHI to Y while the charge flows, which is larger than the drop left at the extreme (1.17 V against 0.87 V in the rise at tt).

For inv_1, four loads of 1.125 um2 of gate at 2.977 fF/um2 give 13.4 fF and C V_I^2 = 335 fJ, against 657.9 fJ simulated on the extracted cell (ratio 1.96). On the schematic the ratio is 1.64 with the fanout switching and 1.09 with the fanout's VPHI held at 0 V, so most of the excess is charge that the switching fanout moves through the held static output.
