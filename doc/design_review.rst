Design review
=============

The table holds every case found against the plan by the first review, the second review, the review of the gate sizing after the first cells and the review of the Liberty model (rows 60 to 69), and by our own runs. Spec rows such as ``swing_low`` are run from the decks in ``benches/`` by ``signoff run signoff/ovphi.toml``. A row whose covering test does not exist yet, or which the cells as drawn do not pass yet, names the row of ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - Two ADCL gates on one VPHI with the first gate's input moved every half period. The second gate's pMOS gate and source both ride VPHI less a diode drop, so it never conducts and its output peaks near 0.5 V.
     - high
     - Each node holds through the half after the one in which it settles. A value lasts three half periods and a dual-rail operation takes three VPHI periods.
     - spec rows ``cascade_low`` and ``cascade_high`` from ``benches/cascade.sp``, whose data holds three half periods; pending ``project:bench:dual_rail_cascade``, ``project:block:generator``
   * - 2
     - A held output under a switching fanout of four moves far past the swing row (0.70 V to 1.81 V low, 4.13 V to 3.28 V high) because the fanout's channels couple into it, and an nMOS C0 gives about half its capacitance near 0 V.
     - high
     - C0, the logic pMOS width and the Liberty fanout limit are set together from a fanout bench that measures the held low and the held high. The redrawn inverters carry C0 halves of W 1.43 L 4.85 (nMOS) and W 1.06 L 4.85 (pMOS), 12.1 um2 of gate in all.
     - spec rows ``swing_low`` and ``swing_high`` from ``benches/swing.sp``, met at both corners in ``doc/results/adcl_inv.md``, and the sizing study ``python/ovphi/studies/sizing.py``
   * - 3
     - The energy row compared adcl_inv_1 with an inv_1 driven by a 1 ns edge, about 70% of whose energy was crowbar current. Against an inv_1 driven by an inv_1 the ratio was 0.9 to 1.0.
     - high
     - The binding row is the adiabatic gain of one extracted cell, triangular VPHI against 1 ns VPHI edges, at most 0.9. The static comparison is reported only.
     - spec rows ``adiabatic_gain`` and ``against_static`` from ``benches/energy.sp``; the energy against a hand calculation in ``doc/results/adcl_sizing.md``
   * - 4
     - A static buf_2 on an ADCL rail conducts through both networks for most of the slow ramp (377 pJ against 180 fJ per cycle).
     - medium
     - Static cells only drive ADCL inputs and give constants; block outputs leave as ADCL rails. Liberty max_transition on static inputs keeps STA from accepting an ADCL driver.
     - pending ``project:block:generator``, ``ovphi:liberty``, ``project:sta:window_test``
   * - 5
     - One ngspice process per run pays 5 to 7 s of model loading each time, which puts characterisation at one to two hours on two cores.
     - high
     - One ngspice session for each cell and corner loops over its points with alterparam and reset, with a re-runnable deck beside it. Step times are kept on two cores.
     - pending ``project:characterisation``, ``project:ci_time``
   * - 6
     - A full-height VPHI met2 strap crosses the rails and meets the met2 pad of a PDN via stack.
     - medium
     - The strap ends clear of both rails (y = 0.62 to 3.45 um). ``ovphi::derive`` refuses a strap that reaches a rail.
     - ``tests/test_template.py::test_vphi_strap_clear_of_rails``; routed block in pending ``ovphi:routed``
   * - 7
     - The window written as tau/2 less the margin changes sign between corners; early inputs cut the swing and late inputs raise the energy after only 2 ns. One input delay on the rising edge makes OpenSTA check the falling-edge hold half a period early.
     - medium
     - Two bounds about each VPHI extreme: early by the swing row, late by energy within 2%, each by bisection to 1% of tau. Liberty setup and hold are compared by 2% of tau. The SDC launches each data edge from its own VPHI edge.
     - study 3 for the inverters (``python -m ovphi.studies.phase_sweep``, ``doc/results/phase_sweep.md``, ``tests/test_phase_sweep.py``); pending ``project:bench:window``, ``project:sta:window_test``
   * - 8
     - Plain dual-rail cells give NED of 29% (and2), 33% (xor2) and 46% (a21o): inner stack nodes keep charge between cycles, inputs load the two rails unequally and rising inputs couple into held rails.
     - high
     - Inner nodes of both rails are reset in each spacer phase, each input pair loads both rails equally, dummy devices balance asymmetric rails, and NED is measured on the schematic before layout.
     - pending ``project:bench:ned``, ``project:cell:adcl_and2_1`` and the other dual-rail cells
   * - 9
     - The nMOS zone of a 4.07 um row cannot hold a 1.5 um C0.
     - low
     - No device in the nMOS zone is wider than the zone. The template now gives it the full 1.43 um (0.675 to 2.105 um) by narrowing the pMOS zone to 1.06 um; ``ovphi::derive`` refuses a zone over 1.43 um or under 0.42 um.
     - ``tests/test_template.py::test_nmos_zone_limit``; the diode-size study ``python/ovphi/studies/diode_size.py`` (``doc/results/diode_size.md``)
   * - 10
     - Block pairs are routed with no matching. 20 um more wire on one rail adds about 3 fF to a 20 fF node, so an operation that charges that rail draws about 15% more, and the block bench compares only logic values.
     - high
     - The block flow routes each pair matched and limits the extracted capacitance difference of each pair. The 256-vector block bench also integrates VPHI and VPWR energy per operation and holds its NED to 5% at both corners.
     - pending ``project:block:pair_matching``, ``project:bench:block_energy``
   * - 11
     - The early window bound accepts a codeword that arrives at the start of its half with VPHI near 0. Level 1 then charges a half early, and level 2 cannot recharge its low rail because its input rises on the same ramp, so energy depends on whether the codeword repeats.
     - high
     - At the early bound the output must also hold its old level until the VPHI extreme and the energy must stay within 2% of that at zero phase, measured with static and with ADCL input edges.
     - study 3 for the inverters (``doc/results/phase_sweep.md``, ``tests/test_phase_sweep.py``); pending ``project:bench:window_early`` for the NAND pins and the dual-rail cells
   * - 12
     - NED leaves open whose VPHI energy counts. The whole source dilutes a cell's spread by the drivers' and loads' energy (29% reads as 4.1%); the cell's own pin misses charge drawn through its drivers.
     - high
     - NED is the spread of the summed VPHI energy of symmetric drivers, the cell and its loads over one operation, divided by the cell's own E_max.
     - pending ``project:bench:ned_definition``
   * - 13
     - Swing, cascade and hold limits name no tau, while Liberty offers tau up to 4 us. Leakage that moves a held low by 4.5% in 2 us moves it by about 18% in 8 us.
     - medium
     - The swing, cascade and C0 hold limits apply at every tau that Liberty offers. The library is offered for tau from 1 to 4 us only (row 25), and the swing and cascade rows run at 1, 2 and 4 us.
     - spec rows ``swing_low``, ``swing_high``, ``cascade_low`` and ``cascade_high`` at tau 1, 2 and 4 us from ``benches/swing.sp`` and ``benches/cascade.sp``, met on the redrawn cells. The C0 leakage limit (5% over two half periods at ss) has no bench yet: pending ``project:bench:c0_leakage``.
   * - 14
     - A fanout of four xor2 loads couples eight gates to the node, since each input rail feeds both rail gates, so the held-low lift nearly doubles past 1.2 V.
     - medium
     - The swing bench loads each cell with four fanout units of the library's most heavily coupling ADCL input pin, and each pin's Liberty fanout_load counts its coupled gates. Today that pin is A of adcl_inv_1. Both inverters share their logic widths, so the input of either is one unit.
     - spec rows ``swing_low`` and ``swing_high`` from ``benches/swing.sp``, met on the redrawn cells. The dual-rail loads come with pending ``project:cell:adcl_xor2_1``, and fanout_load with pending ``ovphi:liberty``.
   * - 15
     - Taps centred on the rails crossed into the flipped row, whose implant bands and taps sit at any x: the abutment array showed psdm over an n-tap, tap-to-tap spacing and nsdm corner touches.
     - high
     - Both taps lie inside tap_1. The tap's nsdm stops 0.19 um under the top edge and every cell's psdm runs 0.19 um past it; a psdm band from 0 to 0.43 um runs under every cell.
     - ``signoff`` abutment and drc on every landing
   * - 16
     - The .mag that Magic saves drops the mask hints that carry the implant bands and the thick-oxide marker, so a layout reloaded from it loses them.
     - medium
     - The GDS that the layout script writes is the layout view that every check reads. The hints are gathered in Tcl and written once before the GDS.
     - ``signoff`` drc, abutment and lvs on the GDS
   * - 17
     - A 1.5 um pMOS filling a pMOS zone that reached 0.15 um below the top edge put its gate end cap 0.04 um from the gates of the flipped row above, and the n-well overlapped the p-diffusion by only 0.165 um.
     - high
     - The pMOS zone keeps an end cap plus half the poly spacing (0.235 um) from the top edge, and the n-well runs 0.33 um past the zone. The nMOS zone shrank to 0.99 um, so C0 became one gate of W 0.95 L 3.4. The redraw gave the nMOS zone 0.44 um of the pMOS zone, which keeps the same margins at the top edge.
     - ``signoff`` abutment and drc; ``tests/test_template.py::test_edges_follow_rules``
   * - 18
     - On the first extracted adcl_inv_1 (C0 one nMOS gate of W 0.95 L 3.4, logic 1.5 / 0.75) with four adcl_inv_1 loads switching at tt and tau 1 us, a held low climbs from 0.72 V to 1.80 V and a held high drops by 0.85 V. With the loads idle the node moves about 30 mV. The energy is 2.3 times Q (VD1 + VD2), and a quarter of it goes to recharging the sagged high.
     - high
     - The logic devices start at the minimum width, and C0 is split into an nMOS half and a pMOS half. The swing and cascade rows are locked at three values of tau.
     - spec rows ``swing_low``, ``swing_high``, ``cascade_low`` and ``cascade_high`` from ``benches/swing.sp`` and ``benches/cascade.sp``, the sizing study ``python/ovphi/studies/sizing.py``, met at both corners on the redrawn cells (``doc/results/adcl_inv.md``)
   * - 19
     - C0 fixes the cell at 14 sites while 75 to 83% of the pMOS zone holds no diffusion, so the variant with minimum diodes is no smaller. D1 takes VPHI at the far end of the pMOS row through a met1 bar over 3.7 um that blocks two met1 tracks. A and Y have a single access point each, and with mirrored neighbours the router shorted and detoured.
     - high
     - The pMOS half of C0 fills the pMOS zone, and VPHI is placed beside its strap. Every signal pin covers two or more track crossings. tap_1 is CORE WELLTAP and the fillers are CORE SPACER.
     - ``tests/test_access.py`` (two crossings for every signal pin, no in-cell met1 over 1 um), the LEF classes in ``lef/``, the diode-size study ``doc/results/diode_size.md`` (no area drop on either family), and pending ``ovphi:routed``
   * - 20
     - In a schematic run at tt, a minimum cell with both C0 halves at W 0.95 L 3.4 under four minimum loads keeps its low at 1.04 V, but its high falls from 4.17 V to 3.77 V, 27 mV beyond the limit. VD1 uses 0.83 V of the 1.2 V allowance, and at a high the pMOS half sits near its threshold.
     - high
     - Each half is sized on the level it holds (the nMOS half on the held high, the pMOS half on the held low). The estimate of 10 sites is dropped and about 12 sites are expected, which row 25 shows to be too few. The template may give height to the nMOS zone.
     - the sizing study ``python/ovphi/studies/sizing.py`` and its report ``doc/results/adcl_sizing.md``, spec rows ``swing_low`` and ``swing_high`` from ``benches/swing.sp``, met at both corners on the redrawn cells (``doc/results/adcl_inv.md``)
   * - 21
     - At the first logic widths (1.5 / 0.75) the input of the matched variant couples more than any other in the library. Used as the swing row's load it makes every cell fail, the matched one too (1.44 V low, 3.56 V high).
     - high
     - The two variants have the same logic widths and C0, and only the diode width differs. Each input pin's Liberty fanout_load is its coupling gate area counted in units of the input of adcl_inv_1, and every output has max_fanout 4. The swing bench loads each cell with four or more units of the heaviest pin.
     - spec rows ``swing_low`` and ``swing_high`` from ``benches/swing.sp``, the sizing study ``python/ovphi/studies/sizing.py``, met on the redrawn cells, and pending ``ovphi:liberty``
   * - 22
     - In the falling half of the dual-rail all-1 spacer every fanout rail discharges with its nMOS conducting, and an xor2 input drives an nMOS in both rail gates (0.42 um2 at minimum). That input couples more than the one that already failed in row 21.
     - high
     - The rail C0 of each dual-rail cell is sized under four dual-rail loads before its layout is drawn.
     - pending ``project:cell:adcl_and2_1`` and the other dual-rail cells
   * - 23
     - If the variants have different logic widths, the diode-size study cannot isolate the cost of the diodes. With each cell loaded by its own kind, the minimum cell comes out better on both levels.
     - medium
     - Only the diode width differs between the variants, and both are compared under the same loads.
     - the sizing study ``python/ovphi/studies/sizing.py`` and its report ``doc/results/adcl_sizing.md``, ``benches/swing.sp`` and ``benches/energy.sp`` (both variants of each family under the same loads), and the diode-size study ``doc/results/diode_size.md``
   * - 24
     - The pMOS half of C0 moves its drawn 15.1 fF of oxide times the held swing of 3.31 V, about 51 fC at tt (45 fC at ss), through VPWR in each transition, although the rails are meant to carry only well bias and the static cells. The first version of this row gave 33 fC and named no run.
     - low
     - This is a deliberate exception. Both rails are AC ground for C0 and carry no net charge over a cycle, and energy is integrated over whole cycles from every supply. The energy bench prints the VPWR charge of the rise and fall halves of every case (``q_pwr_rise_fc``, ``q_pwr_fall_fc``).
     - spec rows ``adiabatic_gain`` and ``against_static`` from ``benches/energy.sp``; ``python -m ovphi.studies.energy_check`` holds each case's VPWR charge to 0.8 to 1.2 of the hand figure, with the figures and their run in the energy checks of ``doc/results/adcl_inv.md``
   * - 25
     - At tau 0.25 us VD1 reaches 0.98 V at tt, which leaves a held high only 0.22 V to sag. With minimum logic and diodes under four minimum loads the nMOS half of C0 needed L 10 um (27 sites), against L 4.5 um (16 sites) at 1 us and L 3.4 um (14 sites) at 4 us. At 12 sites the held high falls short by 50 to 150 mV at tt at every tau.
     - high
     - The library is offered for tau from 1 to 4 us, and the Liberty tables and the locked rows index tau at 1, 2 and 4 us. The area goal becomes whatever the swing rows allow, and the diode-size study reports that C0 sets the width rather than the diodes.
     - spec rows ``swing_low``, ``swing_high``, ``cascade_low`` and ``cascade_high`` at tau 1, 2 and 4 us from ``benches/swing.sp`` and ``benches/cascade.sp``, the sizing study ``python/ovphi/studies/sizing.py``, met on the redrawn cells, the diode-size study ``doc/results/diode_size.md``, and pending ``ovphi:liberty``
   * - 26
     - The first redraw passed the swing rows on the schematic (1.157 V high drop at 16 sites, tt, tau 1 us) and missed them after extraction (1.256 V at 15 sites). Each load couples A to its own Y by 0.09 to 0.17 fF and to its inner nodes by about 0.05 fF each, and the loads' outputs fall while the driver holds its high. Removing those capacitors alone from the extracted netlist of the 16-site cell moved the high drop by 44 mV.
     - high
     - The A pad spans two met1 tracks in the gap and no more, and the A gate column narrows to a contact pad's width between its end caps, which took the drop from 1.256 V to 1.222 V at 15 sites. At 16 sites (C0 L 4.4) the rows passed by 1.9 mV (swing) and 1.2 mV (cascade), so the cells are drawn at 17 sites (C0 L 4.85) with about 20 mV of room. Putting the Y contacts on their track, 0.145 um from the logic gate, took a further 1.8 mV off at 17 sites.
     - spec rows ``swing_high`` and ``cascade_high``; ``doc/results/adcl_inv.md``
   * - 27
     - signoff's logic check steps VPHI in one edge and gives each vector 6 ns without a Liberty. The redrawn inverter charges about 43 fF through D1 and MP and reached 3.0 V of the 3.8 V it needs in 5.4 ns at tt.
     - low
     - The ADCL cells' [[cell]] entries set ``step_ns = 100``. In use VPHI ramps for 1 us or more, so a cell that settles in 100 ns is not slow.
     - signoff logic on both inverters at both corners
   * - 28
     - The pMOS zone gave 0.44 um to the nMOS zone, so the pMOS of inv_1 and buf_2 shrank from 1.5 um to 1.06 um, a third less drive from VPWR, to keep both cells at 3 and 7 sites.
     - low
     - Static cells drive ADCL inputs whose windows last a quarter of tau or more. Their delays and slews are characterised on the drawn cells.
     - pending ``project:characterisation``
   * - 29
     - With the C0 that holds the swing rows (12.1 um2 of gate against 3.2) the inverter takes 405 fJ a cycle at tt against 309 fJ for inv_1 driven by inv_1, so ``against_static`` (at most 0.6) is missed at 1.31 (tt) and 1.40 (ss) in the run at c2faf95. The charge Q = 144 fC passes the diodes every cycle. The first figures of this row (368 fJ, 1.10 and 1.18) came from a static reference that the step could not resolve (row 34).
     - medium
     - The swing rows are binding and ``against_static`` is a stretch row. Less C0 lowers the energy but breaks the held high. The diode-size study reports energy against area for both variants.
     - spec row ``against_static`` from ``benches/energy.sp``; pending ``project:stretch:against_static``; energy and area of both variants in ``doc/results/diode_size.md``
   * - 30
     - A parallel pull-up puts the NAND's pMOS Y contact between its two gates, while the series pull-down ends in Y on the right. Y must cross the A gate column, and its jog in the gap over A's poly link raises A's extracted coupling to Y from 0.088 fF (inverter) to 0.128 fF. A heavier A pin would hold every driver's levels less well.
     - medium
     - The two pull-up sources meet over the top of the pMOS row below the VPWR rail, so that the only crossing is Y's jog over A's narrow link. Measured in the swing bench, four adcl_nand2_1 A inputs hold a driver 11 mV less far than four adcl_inv_1 inputs (tt, tau 1 us), so the inverter's A stays the heaviest pin. The extracted capacitances alone do not rank them, and the cause was not isolated. The series node between the two nMOS is left without a contact.
     - spec rows ``swing_low`` and ``swing_high``, cases ``pin_a`` and ``pin_b`` of ``benches/swing.sp``; ``doc/results/adcl_nand2.md``
   * - 31
     - The plan ranks input pins by gate area (Liberty ``fanout_load``), which cannot tell apart pins of equal area. Every ADCL input of release 1 has 0.485 um2 of gate, and their coupling into a held driver differs by up to 30 mV.
     - medium
     - The swing bench loads every cell with four adcl_inv_1 A inputs, measured as the heaviest, and also loads adcl_inv_1 with four adcl_nand2_1 A and four B inputs, so that every sign-off run shows the ranking. A new cell's inputs join those cases when it is drawn.
     - spec rows ``swing_low`` and ``swing_high``, cases ``pin_a`` and ``pin_b`` of ``benches/swing.sp``
   * - 32
     - Study 4 read the swing maxima from the locked limits and printed its own "within" or "over by" beside each figure, a second judge that signoff's verdict could disagree with (a limit tightened in ``signoff/ovphi.toml`` never reached it).
     - medium
     - ``python/ovphi/studies/diode_size.py`` holds no limit. It quotes each swing row's verdict, worst figure, limit and margin from the spec check of report.json, and fails when the check, an item, a figure or an item's text is missing or unreadable.
     - ``tests/test_diode_size.py`` (missing and garbled spec items, both verdicts quoted, a negative margin, a tightened limit that does not reach the report); ``doc/results/diode_size.md``
   * - 33
     - The measurements inside the benches' ``.control`` blocks had no test, and the sizing study ran its own copies of them. Swapping ``gt`` for ``lt`` in the swing window traded the held low and the held high and left all 180 tests passing.
     - high
     - Each measurement has one source in ``benches/measure/`` (swing.inc, cascade.inc, energy.inc), which the benches and the sizing study include. Each is tested on stand-in waveforms: every window edge just inside and just outside, both senses, the worst of unequal values in both orders, cases kept apart and a missing node or source. A figure whose measure fails is unset, so it is missing rather than carried over from the case before.
     - ``tests/test_measure.py``; the ``[[fault]]`` ``swing_window_swapped`` (``tests/faults/swing_window_swapped.patch``) in ``signoff/ovphi.toml``; ``tests/test_sizing.py`` (the study's decks include the same files)
   * - 34
     - The 1 ns-edge energy behind ``adiabatic_gain`` and the static inv_1 energy behind ``against_static`` were compared with nothing. Checking them showed that a fifth of the static figure was numerical error: at tau/2000 the bench put 368 fJ at tt where runs at 50 ps and finer give about 309 fJ, because the step could not follow the 1 ns input edge.
     - high
     - The energy bench takes time points every 50 ps over each 1 ns edge and on a tail after each switched edge (``benches/edge_grid.inc``, written by ``python -m ovphi.edge_grid``). ``python -m ovphi.studies.energy_check`` checks the edge energy against V_I times the charge drawn at V_I, and the static energy against a run with the loads idle plus a hand estimate of what the switching fanout adds (each load's nMOS channel, overlaps and A-to-Y coupling recharged while its output falls), each within 0.9 to 1.1. ``against_static`` rises from 1.10 to 1.31 at tt and from 1.18 to 1.40 at ss with the corrected reference (``make test`` at c2faf95), where the edge energy is 1.008 to 1.020 times V_I Q and the static energy 0.968 (tt) and 0.973 (ss) times the idle run plus the fanout estimate.
     - ``tests/test_energy_check.py``, ``tests/test_edge_grid.py``, the energy checks in ``doc/results/adcl_inv.md``; pending ``project:stretch:against_static``
   * - 35
     - Study 4 and the first-cells report wrote "at" the commit of HEAD and checked only the benches' hashes, so a report could put today's device table beside an older run's figures.
     - medium
     - ``make signoff`` (and so ``make test``) records the run's commit, its command and whether the tree was clean in ``build/signoff/ovphi/run.json``, bound to that run's report.json by its hash (``python/ovphi/runrecord.py``). Every report names that commit and refuses a run made from an uncommitted tree, a later signoff run, or a run whose commit differs from the tree in any file the report reads.
     - ``tests/test_runrecord.py``, ``tests/test_diode_size.py``, ``tests/test_first_cells.py``, ``tests/test_energy_check.py``; ``doc/results/first_cells.md`` and ``doc/results/diode_size.md`` renewed from the recorded run of ``make test`` at c2faf95
   * - 36
     - Code and words disagreed. The swing window starts at half 10 while the bench's comment said half 4 and the README said "from the second operation on". ``doc/results/adcl_inv.md`` named swing_high the tightest row at 22 mV while its own table held cascade_high at 21 mV. Row 24 said 33 fC and named no run.
     - low
     - The window stays at half 10, since the first two operations start up from the operating point, and the words now say so (``benches/measure/swing.inc``, the README's bench table). The tightest row is cascade_high. Row 24 gives the drawn figure and points at the run.
     - ``tests/test_measure.py::test_swing_low_window_edges`` and ``::test_swing_high_window_edges`` (half 8, which holds the second operation's high, is not counted; half 10 is)
   * - 37
     - ``.ci/run`` took 810 s on two cores at 7593c98, of which the spec check took 793 s, the energy bench 7 minutes a corner at tau/2000 and the logic check 100 ns a vector. That left little room in the 60-minute budget for Liberty arcs, the routed block, the NED benches and the block bench.
     - medium
     - The logic check gives each vector twice the longest settling time after a VPHI step at ss, rounded up to 5 ns (65 ns, ``python -m ovphi.settle``). The energy bench runs at tau/200 with the edge grid (it was tau/2000 without), and swing and cascade at tau/100 (they were at tau/400); each count is set by a step-halving run that moves no figure by more than 0.5% (``python -m ovphi.step_check``). No case, corner or tau was dropped.
     - ``doc/results/ci_time.md``, ``doc/results/step_check.md``, ``tests/test_settle.py``, ``tests/test_step_check.py``
   * - 38
     - A row cell at either end of a row has its p-diffusion 0.27 um from its edge and relies on the neighbour's n-well for the 0.33 um overlap (diff/tap.17). The first routed block, with no cell at the row ends, gave 14 such faults in Magic's rules at the core's left edge.
     - high
     - Every row begins and ends in a tap_1 (``tapcell -endcap_master`` in ``flow/tapcell.tcl``), which also taps the row ends.
     - signoff's routed check (``drc/Magic``) on ``build/block/final.gds``; ``doc/results/keyadd_sr.md``
   * - 39
     - ``tapcell -distance 20`` left cells of alternate rows more than 15 um from a tap of their well, 12 faults each of LU.2 and LU.3 in Magic's rules.
     - high
     - The tap distance is 14 um, with the checkerboard of alternate rows and a tap_1 at both row ends (``block/config.tcl``).
     - signoff's routed check (``drc/Magic``); ``doc/results/keyadd_sr.md``
   * - 40
     - VPHI routed as a signal would be buffered, rerouted or joined to the rails by the router, and the met3 tracks change phase from row to row (4.07 um against a 0.74 um pitch), so no single stripe height serves every row.
     - high
     - ``flow/vphi.tcl`` marks VPHI special before global routing and draws it itself: a stripe on the met3 track nearest each row's middle, a via2 onto each ADCL cell's strap and a met4 trunk to the port. It stops the flow if a via would leave its strap or a cell is off a row. The report counts one strap via for each ADCL cell.
     - signoff's routed check (``lvs``: VPHI is one net on every ADCL cell and on no rail); ``tests/test_vphi.py`` (a via on the strap of a cell in each of the four orientations, and a cell off its row); the ``[[fault]]`` ``vphi_mirror_ignored``; ``tests/test_keyadd_report.py::test_strap_vias_must_equal_adcl_cells``
   * - 41
     - KLayout returns 0 when a script calls ``sys.exit``, so a failed GDS writer would let ``make block`` go on with no GDS or an old one.
     - medium
     - ``flow/gds.py`` and ``flow/picture.py`` raise instead, which makes KLayout return 1.
     - ``tests/test_flow.py``
   * - 42
     - signoff's routed check leaves out the block's antennas, and the library has no diode cell to repair one.
     - low
     - The route step runs ``check_antennas`` and the block report gives the count (0 at the first run).
     - ``doc/results/keyadd_sr.md``
   * - 43
     - A static data edge moves the energy per cycle in a step within a few hundredths of tau of the VPHI extreme. Early, the old network turns off before the held level has settled through its diode, and the energy falls by 4.5 to 6.4%. Late, D2 keeps draining the low after the trough until VPHI catches up, and the energy sits on a plateau of 1.6 to 2.4% above zero phase from +0.05 to +0.5 tau. The static early bound is about -0.01 tau, and the static late bound falls anywhere on the plateau (0.02 to 0.51 tau in the run that doc/results/phase_sweep.md names, and 0.53 rather than 0.51 for one case in an earlier run whose only difference was the linear solver).
     - medium
     - None in the cells: the effect is the diodes' conduction below their drop. The report gives both the static and the ADCL bounds and says that the static late bound is not a stable figure. ADCL edges, which every ADCL pin sees inside a block, give stable bounds (-0.570 to -0.594 tau early, +0.109 to +0.148 tau late). Which bounds the Liberty takes is open.
     - ``doc/results/phase_sweep.md``; pending ``project:study:static_late_bound``
   * - 44
     - The first ADCL-edge bench held the driver's VPHI at its extreme for two halves after the moved half, which also kept it there at zero phase. The cell under test then drew 2.6% less than in signoff's energy bench, which would have shifted every energy ratio of the sweep.
     - medium
     - The driver's VPHI is the shared triangle at zero phase, and the halves after the moved one take up the shift. The zero-phase ADCL cases are compared with signoff's energy and swing benches of the same run (energy within 2%, drops within 20 mV, held levels within 50 mV), and a difference beyond them stops the study.
     - ``python/ovphi/studies/phase_sweep.py`` (``second_check``), ``tests/test_phase_sweep.py``, ``doc/results/phase_sweep.md``
   * - 45
     - An ngspice deck that numparam cannot expand makes ngspice in pipe mode ask "Run Spice anyway? y/n" on its standard input and wait, so a study would hang with no error.
     - medium
     - The session answers each such question with no and fails the send with the question as its message.
     - ``tests/test_spice.py::test_a_deck_that_numparam_cannot_expand_fails_rather_than_waits``
   * - 46
     - A bench deck included into a session deck has its title line read as an element line, which loaded a diode from a title and failed the load.
     - low
     - ``spice.load_deck`` keeps the bench's own title line first and puts the includes after it, so every bench stays a plain deck that ``ngspice -b`` also runs.
     - ``tests/test_spice.py::test_load_and_point_decks_run_the_bench_with_its_includes``
   * - 47
     - The edge-energy check compared e_sw with V_I times the charge drawn at V_I, both from the same source, window and run, so its 0.9 to 1.1 band left about 86 fJ for an edge term of 9 fJ. With the edge grid removed the edge term nearly doubled (9.0 to 16.7 fJ at tt, inv) while the ratio moved only from 1.010 to 1.020, and at tau/20 without the grid adiabatic_gain read 0.433 instead of 0.468 and the check still passed.
     - high
     - The bench prints the switched copy's charge and energy within each of its six edges. Each of the four edges that move no output must take 0.48 to 0.52 of V_I q (a linear capacitance on a linear ramp takes half), the edge term must equal the energy within the edges to 2 fJ and lie between V_I times the charge given back and V_I times the charge drawn beyond a quiet edge's. Case inv is run again at each corner on the same cells without the edge grid, with a time point every 10 ps from 0.5 ns before each switched edge to 20 ns after it, placed from the deck's own switched source, and 1 ns elsewhere; the bench's e_sw must lie within 0.3% of it and its edge term within 1 fJ. Short halves, as in the idle run, moved e_sw by 10% (tt) and 15% (ss) and were not taken.
     - ``tests/test_energy_check.py`` (a doubled edge term, the bench without its grid, at tau/20 without its grid and with its edges 5 ns late, each from logs kept in ``tests/cases/energy_check/``); the ``[[fault]]`` ``edge_off_grid``, which reruns the patched bench in a copy and must fail ``python -m ovphi.studies.energy_edges``
   * - 48
     - The key-add generator checked levels and logic only. Six extra adcl_inv_1 on one net gave seven ADCL loads, ``python -m ovphi.keyadd`` exited 0, and the swing bench with seven loads dropped a held high by 1.32 V at tt and tau 1 us, past the 1.2 V row.
     - high
     - Each ADCL input pin weighs its gate area over that of adcl_inv_1's A, rounded up (``python/ovphi/fanout.py``, from the schematic netlists), and the generator refuses a net above four units with the net, its count and its loads in the message. Block output ports add no unit. The same reader will give Liberty its ``fanout_load``.
     - ``tests/test_keyadd.py`` (four units accepted, five refused, stand-in dual-rail input rails of two units each) and ``tests/test_fanout.py``
   * - 49
     - The block report read build/block/final.json and final.gds, but the run record bound only report.json to the run. Editing block/config.tcl, running ``make block`` and reverting the file made ``make results`` print the new core, wire length and picture beside the old layout's LVS and DRC verdicts.
     - medium
     - ``make signoff`` records the digests of build/block/final.json, .def, .gds and .odb at its start and its finish in run.json, and a file remade while signoff ran makes the run unclean. A report names the built files it reads, and the one report writer (``python/ovphi/report.py``) refuses to write when one is missing, unrecorded or different.
     - ``tests/test_keyadd_report.py`` (a changed final.json, final.def or final.gds, a block made only after the run, a missing file) and ``tests/test_runrecord.py``
   * - 50
     - python/ovphi held twenty modules in one folder: library readers, bench plumbing, five studies of 400 to 900 lines and the block's generator and report, with each report's argument parser and run-record check written again in every module.
     - low
     - The studies moved to ``python/ovphi/studies/`` and the block's code to ``python/ovphi/block/``; characterisation and Liberty are to go in ``python/ovphi/char/``. Every report takes its command line and run check from ``python/ovphi/report.py``. The reports rebuilt after the move equal the committed ones below their run line.
     - ``tests/test_report.py``; the clean run in ``doc/results/ci_time.md``
   * - 51
     - OpenROAD printed LEFPARS-2008 for every cell file, because Magic's LEF writer emits NOWIREEXTENSIONATPIN, obsolete since LEF 5.6, so a real LEF warning would be lost among eleven.
     - low
     - The LEF rule of the Makefile leaves that line out of every built LEF, and the committed LEF files follow.
     - ``tests/test_flow.py`` (the flow log of ``make block`` reads every LEF file and holds no LEFPARS line)
   * - 52
     - ngspice in batch mode ran two threads (25.2 s of user time in 13.0 s, idle run at tt) although the energy checks start it with OMP_NUM_THREADS=1, because ngspice sets its own thread count, two unless a deck says otherwise. Two such runs side by side on CI's two cores fight for four threads, which fits the idle runs that took over six minutes side by side at 350b527.
     - low
     - Every deck that our own code writes for ``ngspice -b`` (energy checks, settling run, diode-size and sizing studies) sets ``num_threads=1`` in its control block before its analysis, as the study sessions already did. The same idle run then took 12.4 s on one thread.
     - ``tests/test_energy_check.py::test_idle_and_rerun_decks_run_on_one_thread``
   * - 53
     - ``tests/test_spice.py::test_a_deck_that_numparam_cannot_expand_fails_rather_than_waits`` failed in two of eight full unit runs with "ngspice ... has ended": ngspice takes the next line already sent (the echoed tag) as its answer to "Run Spice anyway? y/n", ends, and the session's own "n" then meets a closed pipe, so the error lost the question.
     - low
     - An answer that meets a closed pipe fails the send with the question in the message, like an ngspice that ends after it was answered.
     - ``tests/test_spice.py::test_ngspice_that_ends_after_it_asks_names_the_question`` (a stand-in ngspice that closes its input before it asks)
   * - 54
     - signoff's liberty check read the ADCL statetable as transparent and failed each cell for the missing arcs from its data pins to Y. They are real: with VPHI parked at a rail a data pin moves Y within tens of ns. Left in an STA run, they would time a path from a port through every ADCL gate combinationally.
     - medium
     - The Liberty holds them as combinational arcs with ``when`` VPHI (Y rises) and ``when`` !VPHI (Y falls), the NAND's with the other input high, measured with VPHI parked 100 ns before the pin ramps. A block's SDC removes them with ``set_disable_timing -from A -to Y`` on each ADCL cell, because the window keeps every data edge off them. Their delays are negative (Y crosses 50% before its pin), which a Verilog simulator cannot take, so the models write 0.
     - ``tests/test_char_liberty.py``, ``tests/test_char_verilog.py::test_transparent_arcs_take_their_entry_and_no_negative_delay``, ``tests/test_sta.py``; pending ``ovphi:liberty:ovphi__adcl_*/specify`` (signoff reads 0 as no delay)
   * - 55
     - Setup and hold written from the window's bounds as shifts of the driver's VPHI (tau/2 - b tau) put the window 0.26 to 0.30 tau from where STA looks, because the data pin's own 50% crossing at zero phase already lies that far before the extreme: at tt, tau 1 us, adcl_inv_1's rising pin would get a setup of 352 ns where its crossing gives 611 ns.
     - high
     - Each bound is converted at the pin's own 50% crossing, which is the arrival that STA computes from the driver's VPHI edge and arc.
     - ``tests/test_char_window.py`` (a rising and a falling edge, a factor of 2 and a swapped sense), the bounds against study 3 in ``doc/results/characterisation.md``
   * - 56
     - A line starting "Fatal error:" (a dc sweep of an unknown source) passed through the ngspice session as an answer, since neither the Error pattern nor the refusals matched it.
     - low
     - The session's refusals take "Fatal error:" lines.
     - ``tests/test_spice.py::test_an_error_or_a_failed_measure_fails_the_send`` (``dc VNOWHERE``)
   * - 57
     - The held-VPHI cases of the first characterisation scaled their set-up with tau. At ss and tau 4 us the held high leaked under 70% of V_I through an nMOS whose gate sat at 1.2 V before the pin moved, and a measure failed.
     - low
     - VPHI reaches its held level 100 ns after the start and the pin moves 100 ns later, at every tau; parking VPHI 1 us instead moved the delays by under 6 ns (adcl_inv_1, tt, tau 2 us).
     - ``python -m ovphi.char`` at both corners, which fails on a failed measure
   * - 58
     - With a Liberty present, signoff's logic check holds each vector about 1.7 us (from the longest VPHI delay) with VPHI parked at a rail. An ADCL output is a dynamic node: at ss a held high falls to 2.63 to 2.68 V and at tt a NAND's to 3.66 V in that time, under the swing levels.
     - medium
     - None in the cells: in use VPHI never parks, and the swing and cascade rows hold every held level under a running VPHI at tau 1, 2 and 4 us. The logic items stand as tool items.
     - spec rows ``swing_*`` and ``cascade_*``; pending ``ovphi:logic:ovphi__adcl_*/ss_125C_4v50/*`` and ``ovphi:logic:ovphi__adcl_nand2_1*/tt_025C_5v00/*``
   * - 59
     - signoff measures a pin that has ``levels`` against those levels, while Liberty's thresholds, which OpenSTA reads, are of VPWR. Its Y transitions differ from the tables by 7 to 31% and its transparent-arc delays by 56 to 113%; our session with the pin ramped over its levels gave -247.5 ns against its -248.9 ns (adcl_inv_1, tt, tau 2 us, 1 fF).
     - low
     - The tables keep Liberty's thresholds of VPWR; the VPHI-to-Y delays agree within 5% either way.
     - a rerun of a table point in numpy (``doc/results/characterisation.md``); pending ``ovphi:arcs:ovphi__adcl_*/*/slew/VPHI-Y/*``, ``.../delay/*@*``, ``.../slew/*@*``
   * - 60
     - Review of the Liberty model: a static data edge (a 1 ns edge from 0 to V_I, as a buf_2 at a block port gives) is judged by setup and hold measured with ADCL edges. The reviewer's schematic inverter held its old level only to -0.52 tau for the static edge against -0.79 tau for the ADCL edge (tt, tau 1 us; -0.57 against -0.80 at ss). In OpenSTA a buf_2 edge at -0.7 tau met hold by 130 ns while ngspice left Y at 2.59 V at the peak, under the 3.8 V row.
     - high
     - Not built: the constraint tables are to take the data pin's transition as a second index, with a static column measured with a static edge beside the ADCL column (OpenSTA reads such tables; the reviewer's buf_2 case then failed by 182 ns). It waits on the static late bound, which study 3 found on an energy plateau across the 2% line.
     - pending ``project:bench:window_early`` and ``project:study:static_late_bound``; the README's SDC section says that the tables hold for ADCL-driven pins only
   * - 61
     - Review: the SDC convention chose the launch edge by the port's direction. Behind an inverting static cell a falling pin was launched from the rising edge, and OpenSTA checked its hold against the wrong edge: a pin falling 150 ns before its hold bound reported +1850 ns (MET).
     - medium
     - The README's SDC section chooses the launch edge by the direction at the ADCL data pin and lets no port reach ADCL pins of both senses.
     - pending ``project:sta:window_test`` (the block's STA test, with the static port cells)
   * - 62
     - Review: without ``-add_delay`` the second ``set_input_delay`` replaced the first, and the rising-data checks vanished ("No paths found") with no warning from ``check_setup``.
     - medium
     - The README's SDC section names ``-add_delay``.
     - ``tests/test_sta.py::test_check_uses_its_own_vphi_edges``, which needs a path for each of the four checks
   * - 63
     - Review: with ``set_propagated_clock`` and no transition on the VPHI port, every VPHI pin saw a 0 slew and the arcs, setups and holds fell to 0 ns, so an input 10% of tau late passed.
     - medium
     - The SDC sets the VPHI port's ``set_input_transition`` to 0.4 tau as well as the clock transition.
     - ``tests/test_sta.py::test_propagated_vphi_keeps_its_ramp``, which fails without the port's transition
   * - 64
     - Review: OpenSTA's ``report_power`` adds C V^2 / 2 of every net for each edge on top of the internal power, which held the load's charge already: 29% too much at 5 fF and 85% at 20 fF on the reviewer's chain.
     - medium
     - The plan had each ramp's internal power hold VPHI's energy per ramp. It now holds that energy less C_L V_I^2 / 2, so that a power tool's own term for the load brings a rise and a fall back to the energy per cycle.
     - ``tests/test_char_adcl.py::test_tables_index_by_the_vphi_transition``; the rerun of a table point's energy in ``doc/results/characterisation.md``
   * - 65
     - Review: the issue's suggested hand check, "VPHI crosses Y plus VD1", gave 174 ns against 319 ns on the reviewer's schematic inverter (tt, tau 1 us, 5 fF), a factor of 1.8, because the logic pMOS, whose gate sits at 1.2 V, turns on only at VPHI of about 3.8 V. It cannot catch a factor of 2.
     - medium
     - The ADCL arc is compared with a second simulation of the table point instead: the point's deck rerun with ``ngspice -b`` and measured in numpy.
     - ``doc/results/characterisation.md``, second simulations
   * - 66
     - Review: each ``$setuphold`` of the Verilog models paired one data edge's setup with the other's hold at the same VPHI edge, which left arrivals outside both windows unchecked (a rising A at -500 ns, a falling A at 600 ns).
     - low
     - Each data edge has one ``$setuphold`` from the VPHI edge that its hold follows, with its setup taken half a period further back to the other VPHI edge, so that every arrival outside the pin's window is flagged.
     - ``tests/test_char_verilog.py::test_adcl_delays_and_checks_are_the_chosen_entries`` and ``test_setuphold_needs_a_window``
   * - 67
     - Review: at tt and tau 4 us the energy past the late bound flattens (1.020 to 1.024 from +0.3 to +0.5 tau), so a 0.1% shift moves the bound by 0.03 to 0.1 tau, and a cell whose energy levels off under 2% would have no bound.
     - low
     - A case that passes at every probe up to +0.75 tau fails the characterisation with its name; no bound is made up. The window effect row (at least 1.02 at 0.1 tau past the bound) is reported for every pin.
     - ``tests/test_char_window.py`` (a side that passes at every probe); ``doc/results/characterisation.md``
   * - 68
     - Review: the README named ``set_disable_timing -from A``, which leaves a NAND's B arcs on, and enabled transparent arcs do carry paths through ADCL cells.
     - low
     - The SDC section disables the arcs from every data pin.
     - README, Characterisation
   * - 69
     - Review: the reviewer's own window bench gave a setup of about 460 ns where the characteriser gives 611 ns (tt, tau 1 us, rising pin), because the plan does not fix the data pattern of the window bench; the holds agree (-290 against -330 ns).
     - low
     - The characteriser's window bench follows study 3: the pin is driven by an adcl_inv_1 whose own VPHI half is shifted, and data holds for three half periods. The inverters' bounds agree with study 3's within 0.008 tau.
     - ``doc/results/characterisation.md``, against study 3
   * - 70
     - A NAND holding Y high while its second input falls, first input low, dropped 1.265 V (tt, tau 1 us).
     - medium
     - C0 lengthened to 7.73 um, 25 sites: 1.176 V.
     - spec row ``swing_high``, cases ``nand_*_late``
   * - 71
     - The README gave no port timing for the block, whose ports reach ADCL pins of both senses.
     - low
     - The Block section names the test's port timing; the SDC convention cannot time these ports.
     - README, Block; pending ``project:bench:block_function``
