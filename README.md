# ovphi

ovphi is a standard-cell library for the SKY130 thick-oxide devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, 5 V). Its central cells are adiabatic dynamic CMOS logic (ADCL) gates, powered from a triangular supply VPHI, for the key-mixing path of a secure sensor controller. A few static cells from VPWR drive ADCL inputs from block ports and give constants. The library is proved in a placed and routed block of our own.

## Set-up

On a fresh machine, from the project's root:

    make         # netlists, layouts, LEF, extraction, characterisation and Liberty of every cell, then the routed block
    make test    # unit tests, then the whole signoff run on what was just built

Tools on PATH: magic, netgen, xschem, ngspice, klayout, openroad, sta, iverilog, tclsh, python3 (with the packages of requirements.txt) and `signoff`, the project's sign-off command. PDK_ROOT must hold sky130A. `make` stops with a message naming a missing tool.

`signoff run signoff/ovphi.toml` judges the built views. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every figure, cell, bench and fault not met or not built yet.

Other commands, from the project's root (the Python modules with `PYTHONPATH=python`):

| command | does |
|---|---|
| `make views` | copies the rebuilt LEF files into lef/, the Liberty files into lib/, the Verilog models into verilog/ and the generated block netlist into block/ |
| `make libs` | extracts every cell with `signoff extract` and characterises it at both corners (`python3 -m ovphi.char`) into build/lib/ovphi__CORNER.lib, one ngspice session for each cell and corner under build/char/ |
| `python3 -m ovphi.char.verilog --lib LIB --out DIR` | writes each cell's Verilog model from a Liberty file, with its specify block (`make models` does it from the tt Liberty) |
| `python3 -m ovphi.char.report` | writes doc/results/characterisation.md from the last `make signoff` run and the characterisation it recorded |
| `make block` | places and routes ovphi_keyadd_sr with the flow in flow/ into build/block/ (final.odb, final.def, final.gds, final.json) |
| `python3 -m ovphi.block.keyadd` | writes the block netlist from tests/cases/keyadd/mapping.toml, after checking its levels and its logic against the reference model, and refuses a net above four fanout units (gate area over adcl_inv_1 A, from build/schematic) |
| `make readme` | renews the cell and template tables below |
| `make signoff` | runs `signoff run` and records its commit, its tree and the digests of the block files (build/block/final.json, .def, .gds, .odb), the Liberty files and build/char/results.json in build/signoff/ovphi/run.json |
| `make results` | writes doc/results/first_cells.md, studies 1 to 4 (rc_energy.md, diode_margin.md, phase_sweep.md, diode_size.md), the energy checks in doc/results/adcl_inv.md, the block report doc/results/keyadd_sr.md with its picture and doc/results/characterisation.md from the last `make signoff` run |
| `make sizing` | runs the ADCL sizing study into doc/results/adcl_sizing.md (43 minutes at ecd5b4c, two corners in parallel) |
| `python3 -m ovphi.access` | lists the track crossings of every signal pin in lef/ and each cell's longest in-cell met1 (the tests run it) |
| `python3 -m ovphi.settle` | times each extracted ADCL cell to its swing level after a VPHI step, which sets the logic check's `step_ns` (needs `signoff extract`) |
| `python3 -m ovphi.step_check` | runs each bench at its step count and at twice it and writes doc/results/step_check.md |
| `python3 -m ovphi.edge_grid` | writes benches/edge_grid.inc, the time points of the energy bench's 1 ns edges |
| `python3 -m ovphi.studies.energy_edges --run FOLDER` | checks the energy bench's 1 ns edges alone, on a signoff run or a `signoff sim` folder, and writes no report (the edge_off_grid fault runs it) |

`make test` writes the same reports into build/results/ after signoff. Each report names the signoff run it quotes, by the commit and command in run.json, and refuses to write from a run of another tree or of an uncommitted one, or from a block file that differs from the one the run recorded. Every report command takes `--run` and `--out` and is written through python/ovphi/report.py.

## Characterisation

`make libs` characterises every cell on the netlist that `signoff extract` writes, at tt_025C_5v00 and ss_125C_4v50, with the kit's combined models. tech/characterisation.toml holds the set-up: corners, thresholds, input slews, loads, VPHI ramps and each cell's kind, function and description. Each cell and corner is one ngspice session (python/ovphi/char/), which loops over its points with alterparam and reset and leaves beside it a deck for each point that `ngspice -b` runs alone. Times are 50% points, and transitions are 30 to 70% of V_I, which lie inside the ADCL swing at both corners. The Liberty files are committed in lib/ and the Verilog models written from them in verilog/, and signoff's rebuilt check compares both with the build.

The ADCL cells are timed from VPHI, which is a signal pin with `clock : true`:

| Liberty group | ADCL model |
|---|---|
| statetable on VPHI and the data pins | Y is set while VPHI is high and the pull-up conducts, reset while VPHI is low and the pull-down conducts, and held otherwise |
| `rising_edge` and `falling_edge` arcs from VPHI | Y's rise and fall, indexed by VPHI's transition (0.4 tau: 400, 800 and 1600 ns for tau 1, 2 and 4 us) and the load (1 to 20 fF), with the data pins at the swing rows' levels and the output toggling every cycle; the worst of the data states that move Y |
| combinational arcs from each data pin, `when` VPHI is held | the transparent path that the statetable implies, with VPHI held at a rail 100 ns before the pin moves at VPHI's slope |
| setup and hold of each data pin against VPHI | the window: a rising pin sets up to VPHI's falling edge and holds from its rising edge, a falling pin sets up to the rising edge and holds from the falling edge. The values come from the pin's own 50% crossing at the window's late bound (energy per cycle within 2% of that at zero phase) and early bound (old level held until the extreme, new level within the swing rows), found by bisection to 1% of tau with the pin driven by an adcl_inv_1 |
| internal power of Y related to VPHI | VPHI's energy per ramp, negative where charge returns, less C_L V_I^2 / 2 of the load, which a power tool adds for every output edge: with the tool's share, a rise and a fall add up to the energy per cycle |
| `fanout_load` and `max_fanout` | each data pin's gate area over adcl_inv_1's A, rounded up; 4 on Y |

A block's SDC follows the same model:

- VPHI is a clock of period 2 tau, with `set_clock_transition` and the VPHI port's `set_input_transition` both 0.4 tau, so that a propagated clock keeps VPHI's ramp too.
- Each data edge is launched from its own VPHI edge, judged by its direction at the ADCL data pin, not at the port: rising data from the rising edge and falling data with `-clock_fall`, the second `set_input_delay` with `-add_delay`, so that neither replaces the other. Behind an inverting static cell the port's edges swap, and a port may not reach ADCL pins of both senses.
- `set_disable_timing` from every data pin to Y of each ADCL cell removes the transparent arcs, which the window never lets a data edge take.

tests/test_sta.py runs this on a two-stage adcl_inv_1 chain in OpenSTA and checks that each of the four checks of the second stage is reported. The setup and hold tables hold for ADCL-driven data pins only: a static edge (a buf_2 at a block port) has a narrower window that they do not hold yet (signoff/pending, project:bench:window_early).

The static cells have the usual tables of delay, transition and internal power over input slew (0.05 to 3.2 ns) and load (1 to 50 fF), pin capacitance and leakage in each input state. Their input's `max_transition` of 3.2 ns keeps STA from accepting an ADCL rail as their driver.

## Benches

The specification's ADCL rows are ngspice decks in benches/, which `signoff run` simulates on the extracted cells at both corners and at every tau that a row's `at` names. VPHI is a triangle from 0 V to V_I with ramp time tau, and the data toggles every three half periods.

| bench | circuit | prints | rows |
|---|---|---|---|
| benches/swing.sp | each ADCL cell driven by adcl_inv_1 (each NAND with A, B and both inputs moving, a still input held high by an ADCL driver), loaded by four fanout units of the most heavily coupling ADCL input, which is adcl_inv_1's A; adcl_inv_1 also under four adcl_nand2_1 A and four B inputs, to show the ranking; each NAND also with its second input falling in the half after Y rose, the first input low and the loads falling, on a schedule of 12 halves (A or B second, both ADCL-driven) | `low_v` and `high_drop_v` of each case, from the VPHI extreme that ends its settling half through the halves that hold it, from half 10 on, since the first operations start up from the operating point (measure/swing.inc; measure/swing_late.inc for the second-input cases) | swing_low, swing_high at tau 1, 2 and 4 us |
| benches/cascade.sp | four adcl_inv_1 in a chain for each variant, fanout of four at every node; the same with adcl_nand2_1 and its matched variant (B held high) | `low_v` and `high_drop_v` of every node over the whole run after the first operation | cascade_low, cascade_high at tau 1, 2 and 4 us |
| benches/energy.sp | the swing circuit with the cell on its own VPHI and VPWR sources, for each inverter and for each NAND with A, B and both moving; the same with VPHI switched by 1 ns edges at the triangle's 50% points; inv_1 driven by inv_1 with the same load | for each case, energy per output cycle, `adiabatic_gain`, energy of each half period, charge and diode drops, charge and energy of the switched copy within each edge; `static_ratio` of adcl_inv_1 | adiabatic_gain, against_static (stretch) at tau 1 us |

Each bench's `.control` block includes its measurement from benches/measure/ (swing.inc, cascade.inc, energy.inc), which the sizing study includes too. tests/test_measure.py runs each of them on stand-in waveforms (PWL sources and resistors, no cells): window edges, both senses, the worst of unequal values in both orders and a missing node.

## Studies

Studies 1 to 3 run their own ngspice sessions, one for each cell and corner, on the extracted cells, models and corners of the last `make signoff` run (python/ovphi/spice.py drives each session through ngspice's pipe). Each point also leaves a deck under build/STUDY/ that `ngspice -b` runs alone. The sessions are spread over the usable cores.

| study | command | bench | report |
|---|---|---|---|
| 1, RC energy of the step, ramp and late ramp | `python3 -m ovphi.studies.rc_energy` | benches/studies/rc_energy.sp | doc/results/rc_energy.md |
| 2, diode drops and the margin of equation (10) | `python3 -m ovphi.studies.diode_margin` | benches/studies/diode_margin.sp | doc/results/diode_margin.md |
| 3, phase sweep and window bounds of the inverters | `python3 -m ovphi.studies.phase_sweep` | benches/studies/phase_sweep.sp with phase_sweep.inc | doc/results/phase_sweep.md, and build/phase_sweep/bounds.json |

## Block

ovphi_keyadd_sr (y = d ^ k on four bits, single rail) proves that the row cells place, route and pass DRC and LVS together, which is signoff's routed check. Its netlist is generated from tests/cases/keyadd/mapping.toml, with every path through the same number of ADCL levels, and committed as block/ovphi_keyadd_sr.v. The flow in flow/ runs in OpenROAD on the kit's sky130_fd_sc_hd technology LEF, our LEF files and our site and tracks, one Tcl file a step, with the library's cells named by role in flow/cells.tcl and the block's floorplan in block/config.tcl. Every row ends in a tap_1, because a row cell relies on its neighbour's n-well over its edge p-diffusion.

tests/test_keyadd.py runs the block's netlist on the library's Verilog models through all 256 vectors: each vector is applied at the ports while VPHI is low and held for six VPHI cycles before y is read. That is the port timing and vector rate at which the block is run, at the logic level only. Each d[i] and k[i] reaches one ADCL pin through buf_2 and another through inv_1, so every port reaches ADCL pins of both senses, and the SDC convention above cannot time it. No port timing has been shown to put both pins inside their windows on the extracted cells, where ports moved at the VPHI trough give wrong outputs on some vectors (signoff/pending, project:bench:block_function).

VPHI never reaches the router. flow/vphi.tcl draws it after placement as special wiring: a met3 stripe over each row on the track nearest the row's middle, a via2 onto the met2 strap of every ADCL cell and a met4 trunk to the VPHI port at the top edge. VPWR and VGND are met1 followpin rails with met4 straps, and signal routing stays on met1 to met3. KLayout writes the GDS from the DEF with the cells' own layouts (flow/gds.py). doc/results/keyadd_sr.md gives the block's figures and a picture.

## Cells

The cell list is `[library] cells` in signoff/ovphi.toml, which the Makefile, the tests and the table below read. Each description is the first line of the cell's Verilog model, and the ports are in the order of its symbol.

<!-- cell table: written by `make readme` from signoff/ovphi.toml -->
| cell | description | ports | sites |
|---|---|---|---|
| ovphi__adcl_inv_1 | ADCL inverter, Y = !A, with minimum diodes. | A, VPHI, Y, VPWR, VGND | 17 |
| ovphi__adcl_inv_1_matched | ADCL inverter, Y = !A, with diodes as wide as the logic device on their side. | A, VPHI, Y, VPWR, VGND | 17 |
| ovphi__adcl_nand2_1 | ADCL two-input NAND, Y = !(A & B), with minimum diodes. | A, B, VPHI, Y, VPWR, VGND | 25 |
| ovphi__adcl_nand2_1_matched | ADCL two-input NAND, Y = !(A & B), with diodes as wide as the logic devices on their side. | A, B, VPHI, Y, VPWR, VGND | 25 |
| ovphi__inv_1 | Static inverter from VPWR, Y = !A. | A, Y, VPWR, VGND | 3 |
| ovphi__buf_2 | Static buffer from VPWR, X = A, twice the output drive. | A, X, VPWR, VGND | 7 |
| ovphi__tie_1 | Tie cell, HI held at VPWR and LO at VGND. | HI, LO, VPWR, VGND | 3 |
| ovphi__tap_1 | Well tap, n-well to VPWR and substrate to VGND. | VPWR, VGND | 2 |
| ovphi__fill_1 | Filler, one site. | VPWR, VGND | 1 |
| ovphi__fill_2 | Filler, two sites. | VPWR, VGND | 2 |
| ovphi__fill_4 | Filler, four sites. | VPWR, VGND | 4 |
<!-- end of cell table -->

An ADCL cell takes all of its logic current from VPHI and returns it there. It touches the rails in one way only, through C0, whose nMOS half (gate on Y, source, drain and body on VGND) holds a high and whose pMOS half (gate on Y, source, drain and body on VPWR) holds a low. A MOS capacitor is large only while its channel is inverted, so one half alone would lose most of its capacitance over part of the swing. C0 cannot return to VPHI, which would couple the ramp into the held output. Both rails are AC ground for C0, and no net charge flows through either over a whole cycle. Otherwise VPWR only biases the n-well and VGND the substrate. VPHI is a met2 strap, LEF USE CLOCK.

## Template

Every value below is the one the layouts use. The row cells are tapless and abut in every flip.

<!-- template table: written by `make readme` from tech/template.tcl -->
| item | value (um, from the cell's bottom edge) |
|---|---|
| site | `ovphi_site`, CLASS CORE, 0.48 by 4.07, SYMMETRY Y |
| rails | VGND and VPWR on li1 and met1, 0.48 wide, centred on the bottom and top edges |
| signal pins | li1, covering two or more crossings of a li1 x track and a met1 y track, never on the VPHI column |
| tracks (pitch, offset) | li1 0.48 / 0.24, met1 0.37 / 0.185, met2 0.48 / 0.24, met3 0.74 / 0.37, met4 0.96 / 0.48, met5 3.33 / 1.665 |
| n-well | 2.445 to 4.165 |
| hvi | -0.350 to 4.165 |
| nMOS diffusion | 0.675 to 2.105 |
| pMOS diffusion | 2.775 to 3.835 |
| nsdm | 0.550 to 2.230 |
| psdm | 2.650 to 4.260, and 0.000 to 0.430 |
| hvntm | 0.490 to 2.290 |
| tap_1 p-tap / n-tap | 0.135 to 0.305 / 3.345 to 3.755 |
| tap spacing | every cell within 15 um of a tap_1 |
| VPHI strap | met2, 0.28 wide on x = 0.24, y = 0.62 to 3.45 |
<!-- end of template table -->

The implant bands and the thick-oxide marker are drawn as Magic mask hints over the whole cell width, so that neighbours merge. Taps lie wholly inside tap_1, because a tap of the flipped row beside can sit at any x. The tap's nsdm stops 0.19 um below the top edge and every cell's psdm runs 0.19 um past it, so two n-taps across a shared VPWR rail keep the implant spacing.

## Layout

| path | holds |
|---|---|
| `cells/CELL/` | xschem schematic and symbol, Magic Tcl layout script |
| `cells/adcl_gate.tcl` | generator of the ADCL cells, called with named sizes by their layout scripts |
| `tech/` | template (rules, row, tracks), shared drawing layer `draw.tcl` (strips, gates, pads, VPHI access), site LEF writer, netlist and layout build scripts |
| `flow/` | OpenROAD flow, one Tcl file a step (floorplan, tapcell, pdn, place, vphi, route, final, report), cell roles, KLayout GDS writer and picture, layer map |
| `block/` | the block's floorplan settings and its generated netlist |
| `python/ovphi/` | library readers (template, cell list, pin access) and bench plumbing (ngspice sessions, bench log reader, run record, edge grid, settling and step-halving runs) |
| `python/ovphi/studies/` | studies 1 to 4, the sizing study, the first-cells report and the energy checks |
| `python/ovphi/block/` | block netlist generator with its reference model, and the block report |
| `lef/`, `verilog/` | committed views |
| `signoff/` | configuration, locked limits, pending list |
| `benches/` | ngspice decks of the specification's rows; benches/measure/ holds their measurements, edge_grid.inc the energy bench's time points at its 1 ns edges, benches/sizing/ the circuits that the sizing study runs on and benches/studies/ those of studies 1 to 3 |
| `tests/` | pytest tests; `tests/cases/` holds inputs that we wrote |
| `doc/` | design review and results |
