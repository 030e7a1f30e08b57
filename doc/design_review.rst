Design review
=============

The table holds every case found against the plan, by the first review, by the second review of the plan and by our own runs. A row whose covering test does not exist yet names the row of ``signoff/pending`` that holds it.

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
     - pending ``project:bench:cascade``, ``project:bench:dual_rail_cascade``, ``project:block:generator``
   * - 2
     - A held output under a switching fanout of four moves far past the swing row (0.70 V to 1.81 V low, 4.13 V to 3.28 V high) because the fanout's channels couple into it, and an nMOS C0 gives about half its capacitance near 0 V.
     - high
     - C0, the logic pMOS width and the Liberty fanout limit are set together from a fanout bench that measures the held low and the held high. The first cells carry an nMOS C0 of one gate W 0.95 L 3.4 (3.23 um2); it is not final.
     - pending ``project:bench:swing``, ``project:c0:whole_swing``
   * - 3
     - The energy row compared adcl_inv_1 with an inv_1 driven by a 1 ns edge, about 70% of whose energy was crowbar current. Against an inv_1 driven by an inv_1 the ratio was 0.9 to 1.0.
     - high
     - The binding row is the adiabatic gain of one extracted cell, triangular VPHI against 1 ns VPHI edges, at most 0.9. The static comparison is reported only.
     - pending ``project:bench:energy``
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
     - pending ``project:bench:window``, ``project:study:phase_sweep``, ``project:sta:window_test``
   * - 8
     - Plain dual-rail cells give NED of 29% (and2), 33% (xor2) and 46% (a21o): inner stack nodes keep charge between cycles, inputs load the two rails unequally and rising inputs couple into held rails.
     - high
     - Inner nodes of both rails are reset in each spacer phase, each input pair loads both rails equally, dummy devices balance asymmetric rails, and NED is measured on the schematic before layout.
     - pending ``project:bench:ned``, ``project:cell:adcl_and2_1`` and the other dual-rail cells
   * - 9
     - The nMOS zone of a 4.07 um row cannot hold a 1.5 um C0.
     - low
     - No device in the nMOS zone is wider than the zone. Our template gives 0.99 um (0.675 to 1.665 um) once the hvntm band keeps 0.185 um off the tap's p-tap; ``ovphi::derive`` refuses a zone over 1.43 um or under 0.42 um.
     - ``tests/test_template.py::test_nmos_zone_limit``; pending ``project:study:diode_size``
   * - 10
     - Block pairs are routed with no matching. 20 um more wire on one rail adds about 3 fF to a 20 fF node, so an operation that charges that rail draws about 15% more, and the block bench compares only logic values.
     - high
     - The block flow routes each pair matched and limits the extracted capacitance difference of each pair. The 256-vector block bench also integrates VPHI and VPWR energy per operation and holds its NED to 5% at both corners.
     - pending ``project:block:pair_matching``, ``project:bench:block_energy``
   * - 11
     - The early window bound accepts a codeword that arrives at the start of its half with VPHI near 0. Level 1 then charges a half early, and level 2 cannot recharge its low rail because its input rises on the same ramp, so energy depends on whether the codeword repeats.
     - high
     - At the early bound the output must also hold its old level until the VPHI extreme and the energy must stay within 2% of that at zero phase, measured with static and with ADCL input edges.
     - pending ``project:bench:window_early``
   * - 12
     - NED leaves open whose VPHI energy counts. The whole source dilutes a cell's spread by the drivers' and loads' energy (29% reads as 4.1%); the cell's own pin misses charge drawn through its drivers.
     - high
     - NED is the spread of the summed VPHI energy of symmetric drivers, the cell and its loads over one operation, divided by the cell's own E_max.
     - pending ``project:bench:ned_definition``
   * - 13
     - Swing, cascade and hold limits name no tau, while Liberty offers tau up to 4 us. Leakage that moves a held low by 4.5% in 2 us moves it by about 18% in 8 us.
     - medium
     - The swing, cascade and C0 hold limits apply at every tau of the Liberty tables, and their benches run at 0.25 and 4 us at least.
     - pending ``project:bench:swing_tau``
   * - 14
     - A fanout of four xor2 loads couples eight gates to the node, since each input rail feeds both rail gates, so the held-low lift nearly doubles past 1.2 V.
     - medium
     - The swing bench loads the node with four of the most heavily coupling input pins of the library, and each pin's Liberty fanout_load counts its coupled gates.
     - pending ``project:bench:swing_fanout_pins``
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
     - The pMOS zone keeps an end cap plus half the poly spacing (0.235 um) from the top edge, and the n-well runs 0.33 um past the zone. The nMOS zone shrank to 0.99 um, so C0 became one gate of W 0.95 L 3.4.
     - ``signoff`` abutment and drc; ``tests/test_template.py::test_edges_follow_rules``
