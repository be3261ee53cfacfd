Design review
=============

Findings R1 to R12 come from the design review of the plan, held before
design work, and a second review of the plan and the specification added two
cases for the DICE flip-flop (S1 and S2). Findings made while the first cells were drawn are
kept as D rows. The first review of the landed work (the two ringed cells,
the row template, the guard deck and the plan check) gave rows L1 to L4.
Rows D10 to D14 and S3 come from drawing and probing dfrbp_dice_1, and rows
D15 to D18 from building ``timecell views``. Rows Q1 to Q5 are the review of
the critical-charge plan after the register was drawn, and rows D19 to D21
come from building ``timecell qcrit``. Rows D22 to D26 come from
measuring dfrbp_dice_1 beside the kit flip-flop and loading the delay
stages with it, rows D27 to D36 from its fourth revision, and row D37 from figures read
before the circuit had settled. Each row gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. Where the part is
not built yet, the row names the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``timecell views`` writing ``views/`` directly makes ``[[rebuilt]]``
       compare a file with itself, and the checks never judge the committed
       views.
     - high
     - Views are built into ``build/views/``; only ``make views`` copies them,
       and CI never runs it.
     - ``make test`` fails when it changes the work tree (its ``tree`` step),
       and sign-off's rebuilt check holds ``views/`` to ``build/views/``.
       dfrbp_dice_1 has no views yet (``timecell:logic:dfrbp_dice_1/*`` and
       its neighbours).
   * - R2
     - Loop trials rewrite the CDL, layout and extraction that the block and
       sign-off judge.
     - high
     - Every path of ``signoff/timecell.toml`` is under ``$build``, and every
       timecell command takes ``-build``.
     - The loop is not built yet. The hash test before and after a loop comes
       with it. ``timecell check`` and the layout tests already run in
       private build roots.
   * - R3
     - OpenROAD removes tdc_dly_1 as a buffer and the delay line disappears.
     - high
     - dont-touch before the floorplan repair, the line placed FIXED in order,
       our cells out of the resizer's choices.
     - Not built yet: ``timecell:routed``.
   * - R4
     - The kit has no single NWell or pSD edge; a ring placed for one edge
       breaks NW.f beside another cell.
     - medium
     - ``tech/row.tcl`` holds keep-outs over every kit cell, and the rings
       take their insets from them. ``library.abuts`` adds sg13g2_dlhq_1,
       sg13g2_dfrbp_1, sg13g2_buf_8 and the fill cells.
     - signoff's abutment check; ``tests/read_kit_row.test`` against
       sg13g2_dlhq_1, sg13g2_dfrbp_1 and sg13g2_buf_8, in both orders.
   * - R5
     - The guard deck ran only on test layouts, so an open ring on a built
       cell passed.
     - high
     - ``make test`` runs ``timecell guard`` on every built cell and fails on
       any marker.
     - The ``guard`` step of ``make test``, and the ``open_ring`` fault in
       signoff's faults check.
   * - R6
     - Area was read from a LEF that did not exist yet.
     - medium
     - ``timecell layout`` writes the abstract beside the GDS.
     - ``layout-4.1``: one more finger widens the abstract by whole sites.
   * - R7
     - The plan's own pending rows were never checked.
     - medium
     - ``signoff/plan.tcl`` lists every cell, fault, row and case, and
       ``timecell plan`` compares it with the ``plan:`` rows and the
       configuration.
     - ``tests/plan.test`` (stale, missing and garbled rows) and the ``plan``
       step of ``make test``.
   * - R8
     - The CI budget was stated for 8 cores only and missed on 2.
     - high
     - The budget is kept in core-minutes from measured steps; CI prints the
       wall time of each step.
     - ``doc/budget.md``, from measured runs on 8 and 2 cores.
   * - R9
     - Characterisation with the kit's grids runs 2.4 to 5 times over its
       budget.
     - high
     - 5 by 5 delay grids, one ngspice session an arc, 3-point constraint
       tables by a bracketed secant search of at most 6 steps.
     - The combinational cells and their kit references take 5.0 core-min
       at tt and ss (the CI runs in the CI budget notes). Constraint tables
       come with dfrbp_dice_1's arcs.
   * - R10
     - qcrit ran three times, the last on one core, and ``timecell check``
       emptied a shared report folder.
     - high
     - qcrit runs only as the signoff bench, over a job list. ``timecell
       check`` writes to ``build/check/CELL`` and judges a narrowed copy of
       the configuration.
     - ``layout-3.*`` run ``timecell check`` in private build roots. qcrit is
       not built yet: ``plan:row:dice_single_node`` and its neighbours.
   * - R11
     - The loop proof had no evaluation count.
     - medium
     - The count is set from a measured evaluation time.
     - The loop is not built yet.
   * - R12
     - Loop bounds from the row template alone ask for widths the layout
       cannot draw.
     - medium
     - ``guard::stack`` and ``guard::finger_limits`` give the largest fingers
       from ``tech/row.tcl`` and ``rules/guard.tcl``; the layout refuses a
       wider one.
     - ``layout-3.*``: each cell at its widest NMOS and at its widest
       PMOS fingers passes the guard deck and signoff's drc and lvs;
       ``layout-2.*``: one grid step past fails.
   * - S1
     - A lone hit on the flip-flop's internal clock node opens the slave's
       access switches while CLK is low, and qcrit, which hits only storage
       nodes, reports no flip.
     - high
     - dfrbp_dice_1 drives its redundant write paths from separate clock
       inverters, and qcrit hits every internal clock, reset and data node
       with D opposite to the stored value, counting any flip in
       ``single_node_flips``.
     - Signoff's bench ``qcrit_dfrbp_dice_1`` hits every internal clock,
       data, write-stack and output net at 20 fC, 500 fC and 6 pC in
       both clock phases with D equal to and opposite to the stored value,
       and counts ``single_node_flips``. In the fourth revision each master
       node has its own clock inverter, and the slave's paths are closed by
       CLK itself and opened each by one master node. The full run
       (``make qcrit`` on 5489de3) found no lone flip on any of the 30
       listed nets at tt or ss; the third revision's flip at ss is row D21.
   * - S2
     - With D left at the stored value, a hit that drags a shared write wire
       below VSS is opposed by the driver, so the hardest hold state is never
       tested.
     - high
     - Every hit runs with D equal to and opposite to the stored value, the
       transparent latch settled to D first.
     - Signoff's bench ``qcrit_dfrbp_dice_1`` and the probe run every case
       with D equal to and opposite to the stored value, the transparent
       latch settled to D. Each write path is a stack of its own, so no
       write wire is shared by two nodes through a switch.
   * - S3
     - The second revision of dfrbp_dice_1 reset m2, m4, s1 and s3 through an
       NMOS in series with their DICE NMOS. 6 pC pushed into that series net
       (n+ diffusion only, nothing clamps it) took it to 34 V, the DICE NMOS
       lifted its drain node and coupled its gate node below 0 V, and the
       latch flipped: 6 of 400 probe cases (rm2, rm4, rs1).
     - high
     - Reset pulls down the nodes that are 0 after reset (m1, m3, s2, s4),
       each through its own NMOS driven by its own inverter of RESET_B, so no
       reset device is in series with a DICE device and no reset net reaches
       two nodes of a latch. The pulse was left as it is.
     - ``make probe`` on main at 098d755: 400 cases, 0 flips. The second
       revision's flips came from pushes into nets with only n+ diffusion,
       which no strike can make (row Q1). Probed again with strikes that
       follow the diffusions (``probe.tcl`` of fc212e6 on the CDL of
       a8e213d, 2 jobs), the second revision also holds: 400 cases, 0 flips.
       The third revision is kept, since it has no reset device in series
       with a DICE device and holds as well.
   * - Q1
     - The pre-layout probe took the current direction from the level alone.
       It pushed 6 pC into nets with only n+ diffusion (dns, nwm, nws, up to
       55 V) and drew it from nets with only p+ diffusion (pwm, pws, down to
       -91 V), which no strike can do, and never ran the draw from an n+-only
       net at 0 V or floating or the push into a p+-only net.
     - high
     - ``timecell::qcrit::directions`` takes each net's diffusion kinds from
       the netlist: n+ only is drawn from, p+ only pushed into, a net with
       both struck against its level and both ways between 0.3 and 0.7 VDD,
       a gate-only net not hit. qcrit and the probe call the same procedure.
     - ``qcrit-5.1`` to ``qcrit-5.3`` on a case netlist with an n+-only, a
       p+-only, a mixed and a gate-only net; ``probe-2.3`` and
       ``probe-2.13``; the probe run ``make probe JOBS=4`` on bc3f774: 400
       cases, 0 flips.
   * - Q2
     - Only same-value pairs were thought able to flip. The opposite pair
       m2, m3 flips at about 11.5 fC when m2's PMOS drain and m3's NMOS
       drain are struck, and the node file's spacing (0.64 um) lay between
       two PMOS drains that a strike can only pull the same way.
     - high
     - Every pair of the holding latch is bisected, each node in its own
       direction, and its spacing is read between the drains that its hit
       strikes: the NMOS drains of a node at 1, the PMOS drains of a node at
       0. ``lib/klayout/nodes.py`` writes each kind apart.
     - The pair table of the full run in ``doc/dfrbp_dice_1.md``, and
       ``qcrit-11.1`` (a plain deck holds m2, m3 at 11.2 fC and flips it at
       11.7 fC); ``nodes-2.12`` to ``nodes-2.20`` and ``nodes-4.9`` (case layouts with
       known spacings by kind, and Magic's own pSD); ``qcrit-7.1``.
   * - Q3
     - Every rung on every net, case, pulse and corner is about 1,600 ladders
       of 13 hits, 80 to 280 core-minutes, against about 50 left on two
       cores.
     - high
     - Signoff's bench is the short run (20 fC, 500 fC, 6 pC and the pairs at
       6 pC, stopping at the first lone flip). ``make qcrit`` is the full
       run; its result in ``doc/dfrbp_dice_1.md`` carries the hash of the
       netlist it read.
     - ``doc/budget.md`` (both runs timed); ``qcrit-10.1`` fails when the
       built netlist's hash differs from the one in the notes.
   * - Q4
     - A storage node hit together with a clock or write-stack net of
       another node of its latch (m2 with ckm3 or nwm3) is the same
       two-node upset as the pair m2, m3, and no pair list held it.
     - medium
     - Cross pairs: each storage node of the holding latch with each
       clock, write-stack and data net of the other three write paths
       (``controls`` in the storage list), at 6 pC and bisected where they
       flip, in the full run.
     - The cross-pair table of the full run in ``doc/dfrbp_dice_1.md``.
   * - Q5
     - A cut-coupling fault that leaves a gate open floats it, so the run
       ends in an ngspice error or a node off its level, which is no catch;
       and ``largest_charge_pc`` printed the top rung as written, whatever
       ran.
     - medium
     - The patch moves MNM1's gate from m2 to m4, the other node of the same
       value, so the latch still holds both states. The short run stops at
       the first lone flip. ``largest_charge_pc`` is the least, over lone
       cases that did not flip, of the highest charge read, and a case never
       run counts as 0.
     - Signoff's faults check; ``qcrit-4.3`` (a ladder cut at 500 fC gives
       0.5) and ``qcrit-4.4`` (a run stopped early gives 0).
   * - D1
     - The kit's NWell-band pSD reaches 0.16 um past a side from 1.76 um up;
       a p+ ring top higher than 1.42 um near the side breaks pSD.b.
     - medium
     - The keep-out ``psd_side_bottom_min`` caps the ring near the sides, and
       the ring steps in above it (the ledge).
     - signoff's abutment check with the fill cells and sg13g2_buf_8.
   * - D2
     - sg13g2_fill_2 has its NWell bottom at 1.75 um; a lower NWell in our
       cells on both sides of it leaves a 0.48 um notch (NW.b).
     - medium
     - Our NWell never starts below the kit's highest NWell bottom.
     - signoff's abutment check with sg13g2_fill_2.
   * - D3
     - A p+ ring side at the cell edge meets the same cell mirrored with
       0.20 um between the rings (Act.b, pSD.b).
     - medium
     - The p+ ring side is inset by half of pSD.b plus pSD.c1.
     - signoff's abutment check, which places each cell beside itself.
   * - D4
     - Magic writes the time into the GDS, so two builds of one cell differ.
     - low
     - ``timecell layout`` clears the GDS dates.
     - ``layout-4.3``: a rebuilt layout is the same file.
   * - D5
     - The rings are tied only at the rails. In a cell wider than 10.56 um
       the middle of the n+ ring's bottom side is more than 6 um of Activ
       from a contact, and the kit's DRC fails LU.d.
     - medium
     - None yet. dco_stage_1 is 10.08 um wide, one site under the limit. A
       wider cell (dco_stage_2) needs ties inside its rings.
     - ``layout-7.6`` (one more MV2 finger), a known miss.
   * - D6
     - tdc_dly_1 with its first sizes (output PMOS 1.12 um, commit b4c39c1)
       read 4.8 % rise and fall mismatch at tt in ``timecell measure``, over
       the specification's 3 %.
     - high
     - The output PMOS is 1.00 um; the stage reads 0.50 % at tt and 0.20 %
       at ss.
     - signoff's spec row ``tdc_dly_mismatch`` at tt and ss;
       ``doc/measurements.md``.
   * - D7
     - lvs sees a swap of two trim inputs only through the varactor sizes,
       so a swap between two varactors of equal size would pass it.
     - low
     - None needed while the varactors are 1, 2 and 4 fingers; the trim bench
       sees any swap as a table that is not monotonic.
     - Faults ``swapped_trim_lvs`` and ``swapped_trim_spec``.
   * - D8
     - In the kit reference's run of the dco bench every trim code gives the
       same delay, and the step error's division by zero is an ngspice
       error.
     - low
     - ``timecell measure`` drops the trim measures from the reference's
       deck; the trim pins are left open there.
     - ``measure-3.2``.
   * - D9
     - The unit-prefix rule failed a balanced stage whose ``mismatch_ps``
       rounds to about 1e-13.
     - low
     - The rule skips figures that are differences (``mismatch_ps``).
     - ``measure-5.1`` (a stand-in with equal rise and fall);
       ``measure-2.4`` and ``measure-2.5`` for delays and energy.
   * - D10
     - The first placement of dfrbp_dice_1, one data gate pair (dn, dr) and
       slave writes reading m1 to m4, needed eight Metal2 tracks in the middle
       of the master (four ring nets, dn, dr, CLK, RESET_B) where the row holds
       seven.
     - high
     - Each master node has its own data gate (NAND of D and RESET_B, and an
       inverter for nodes 2 and 4), so only D crosses the master. The slave
       writes read m4, the master node next to the slave. The PMOS of m1 and
       the NMOS of m3, gated by m4, sit beside node 4, so m4 stays out of
       nodes 1 to 3.
     - The fourth revision keeps one data gate (dn for m1 and m3, D itself
       for m2 and m4) and plans its tracks with z3 (row D29), which fails in
       one line with the count of parts it could not plan;
       ``layout-3.dfrbp_dice_1.*`` at both ends of the finger range, both
       listed misses (row D33).
   * - D11
     - A DICE node's NMOS is gated by one neighbour and its PMOS by the other.
       With both pads at one x the track plan must put m2 below m4 at node 1
       and m4 below m2 at node 3, which no plan meets.
     - high
     - DICE columns take the NMOS gate from the left pad and the PMOS gate
       from the right pad (``pad_right pmos``). Same-x stubs of two nets are
       still allowed and only order their tracks.
     - The routed dfrbp_dice_1 in signoff's drc and lvs, third and fourth
       revisions.
   * - D12
     - A cell drawn in columns is 80.64 um wide. Tied only at the rails, its
       rings fail LU.d and LU.d1 (the kit's DRC marked the p+ ring at x 38 um),
       and a 0.25 um ring side has no room for a contact.
     - high
     - The ring sides in the middle band are drawn ``tie_width`` (0.30 um) in
       such cells, ``guard::stack`` builds their stack, and VSS and VDD
       columns run to tie contacts at most 9 um apart. A first try bulged the
       ring locally, which breaks NW.f under the NWell for NMOS fingers over
       about 0.40 um. The stage cells keep the plain rings, so row D5 stands
       for them.
     - Signoff's drc on dfrbp_dice_1; ``layout-3.dfrbp_dice_1.*`` and
       ``layout-8.1``, ``layout-8.2`` (one step past the tie limits).
   * - D13
     - Magic moves a label that touches Via1 onto the via layer, so a storage
       node whose label fell on its own via lost its Metal1 label and
       ``nodes.py`` found no label for s1.
     - medium
     - The label goes on a stretch of the node's stub away from its via.
     - ``layout-8.9`` (every node and pair in the node file).
   * - D14
     - ``timecell::layout::read_abstract`` took "PIN ON" of Magic's
       ``NOWIREEXTENSIONATPIN ON`` line for a pin named ON, in every cell.
     - low
     - Pins are read only from lines that start with PIN.
     - ``layout-8.10``.
   * - D15
     - A 5 by 5 grid over the kit's range (slews to 1.4 ns, loads to 250 fF)
       missed sign-off's check between points by up to 8.2 % on
       sg13g2_inv_1 and sg13g2_inv_4, so the kit-reference configuration
       failed.
     - high
     - Slews of 18.6 to 300 ps and loads of 1 to 50 fF times the drive, with
       ``max_transition`` and ``max_capacitance`` at the last point.
     - The kit-reference run in ``make test``; the grid study on 3ed3f8e
       (largest error 0.74 of the allowance).
   * - D16
     - One transient with all 25 points of an arc side by side had to step at
       2 ps for its fastest point; in the first version, before 3ed3f8e, a
       dco_stage_1 arc took 70 s and the library 25 core-min.
     - medium
     - A control loop runs each point with its own window and a step set by
       its load: 5.0 core-min on 303daaa.
     - The views step of ``make test``, timed in the CI budget notes.
   * - D17
     - ngspice prints measure names in lower case, so the figures of pin A
       were not found.
     - low
     - Run logs are read with names in lower case.
     - ``views-5.*``.
   * - D18
     - Sign-off compares the sum of rise and fall energy, so CV2 taken off
       the falling output instead of the rising one would pass it.
     - medium
     - A second method: the rise energy plus CV2 against a plain one-edge run.
     - ``views-second-1.1``.
   * - D19
     - ngspice's EXP source left the first step after the pulse start to
       step control, which on a quiet node stepped over most of the 5 ps
       rise: the integrated charge of the double exponential was 2.3 to
       5.4 % short, depending on the largest step. The 1 % check of the
       first bench run failed on it.
     - medium
     - The double-exponential decks carry a dummy source with corners 1 to
       32 ps after the pulse start, which forces steps on the rise, and run
       at a largest step of 15 ps, which leaves the tail's trapezoidal
       integration 0.3 % high. The trapezoid is piecewise linear and
       integrates exactly at 50 ps.
     - The 1 % charge check of every hit; ``qcrit-6.3``; ``qcrit-8.4``
       (ngspice's EXP source with the hit's vector: 0.100 ns wide, charge
       within 1 % of the analytic value at 0.1 ps steps).
   * - D20
     - Signoff runs a bench command with ``OMP_NUM_THREADS=1``, and GNU nproc
       reports that as the core count, so the first bench run used one job a
       corner on an 8-core machine.
     - low
     - The bench takes half of ``env -u OMP_NUM_THREADS nproc`` for each of
       its two corners, which signoff runs side by side. Signoff still counts
       the command as one core.
     - The bench's first line in ``command.log`` prints the job count.
   * - D21
     - With CLK high the slave is transparent and all four of its write
       paths read m4. The double exponential drawn from m4 at ss (CLK high,
       Q = 0) keeps m4 below its level for about 1 ns, and 2 ns after the
       pulse s1 is still below 0.7 VDD, which counts as a flip: from
       902 fC in the full run, and at 6 pC in the short bench, also from
       nwm4 at 5 pC. The slave settles by 3 ns and the master keeps its
       value. The trapezoid holds.
     - high
     - The fourth revision writes each slave node from its own master node,
       by pull-downs alone (row D28).
     - Signoff's bench at ss: ``single_node_flips`` 0 and
       ``largest_charge_pc`` 6. The full run on 5489de3 finds no lone flip at
       tt or ss, and ``qcrit-11.2``, a plain deck at ss, draws 6 pC from m4
       and reads s1 at its level 2 ns later.
   * - D22
     - With the drawn register's pins in place of the 3.1 fF and 5.6 fF
       stand-ins, tdc_dly_1 drives 26.7 fF through one D pin and inv_gr_4
       drives 64.4 fF through each of four CLK pins (tt). tdc_dly_1 then
       misses its 3 % mismatch at both corners (7.02 % and 9.98 %), and
       inv_gr_4 its 10 % at ss (18.21 %).
     - high
     - None in the stages: the loads come from the register. The fourth
       revision of dfrbp_dice_1 takes D to 21.3 fF and CLK to 29.4 fF at tt.
       tdc_dly_1 still misses (6.39 % and 9.46 %), and inv_gr_4 now misses
       at tt (10.47 %, rising slower) and holds at ss (5.17 %). Both rows
       stand pending with their figures
       (``timecell:spec:tdc_dly_mismatch``,
       ``timecell:spec:clock_inverter_mismatch``).
     - Signoff's spec check on the same benches; ``make measure`` on
       1816205 and on 09d9fa1 in the notes Measurements.
   * - D23
     - A leakage window 1.5 ns long, 1.5 ns after the last clock edge, read
       6 to 60 nW at tt (the bench's first form, before 958c20e) for
       flip-flops whose operating point draws 0.4 to 0.8 nW:
       floating stack nodes still settle tens of ns after an edge, and at a
       10 ps step the trapezoid rings by 10 nA around them.
     - medium
     - Two leakage registers that never switch, their storage nodes set
       with ``.ic`` from the cell's storage list, read 0.5 ns after the
       operating point. ``.nodeset`` alone lost the state when ngspice
       fell back to gmin stepping in the whole bench (the kit cell came up
       Q = 0 in both registers at tt), so the bench also reads Q of each
       and ``timecell measure`` fails one off its state.
     - ``register-7.2`` (a DC operating point with ``.nodeset``, within
       3 %), ``register-6.1`` (a stand-in with known leak resistors),
       ``register-6.4`` (a storage list set against the cell).
   * - D24
     - The first hold bracket, -400 to 600 ps, passed at its low end for
       dfrbp_dice_1: D reaches its master so late that D changed 400 ps
       before the edge still leaves the old value captured. A RESET_B pulse
       of 0.5 ns with CLK high ended before Q fell (966 ps at tt).
     - medium
     - The hold bracket reaches -1.2 ns, and the search fails when a
       bracket end is on the wrong side rather than clipping to it. The
       reset pulses are 1.5 ns.
     - ``register-1.3`` to ``register-1.8``; the measure runs at tt and ss.
   * - D25
     - One bench run held the main, leakage and trial registers together,
       so each of the 12 trial runs simulated 41.5 ns of seven registers:
       about 5 core-min a corner for dfrbp_dice_1 and its reference.
     - low
     - ``.if (trials == 0)`` keeps the main and leakage registers in the
       plain run and the four trial registers, to 6 ns, in the trial runs:
       2.4 core-min a corner. Each part reads past the other part's failed
       measures by name and fails on any other.
     - ``register-4.1``, ``register-4.9``, ``register-4.10``.
   * - D26
     - The first stand-in register drove its master through a lossless
       line from an ideal source into a switch and a capacitor; the
       mismatched ends rang for the whole run and ngspice crawled through
       the steps. Its switch elements changed state at the next time step,
       not at the CLK crossing, which moved its setup by 7 ps.
     - low
     - The line starts behind 50 ohm and ends in 50 ohm read by a source,
       and the master's gate is a smooth conductance. The bench's 10 ps
       step still moves the stand-in's sharp capture by a few ps, so its
       setup and hold are held to 6 ps.
     - ``register-6.1`` to ``register-6.3``.
   * - D27
     - The fourth revision resets through PMOS pull-ups on m2, m4, s1 and s3
       against each node's DICE NMOS. At 0.50 um (the sizes of 0682b32)
       they lost at ss and the register did not reset, in a development run
       of the register bench whose log was not kept.
     - high
     - The reset PMOS are 0.63 um.
     - Signoff's bench ``dfrbp_dice_1`` at tt and ss, which fails when
       RESET_B-to-Q with CLK low or high is not measured.
   * - D28
     - A first form of the fourth revision pulled s1 up through a PMOS
       stack with a clock inverter of its own (7b1c09f). At ss a lone hit
       drawn from m1 with CLK high forced s1 through it, a lone flip in a
       development run of the short bench whose log was not kept.
     - high
     - The slave is written by NMOS pull-downs alone (CLK at the node, its
       own master node at VSS), and the DICE core pulls the other nodes up.
       Two devices and one clock inverter fewer.
     - Signoff's bench ``qcrit_dfrbp_dice_1`` at ss (``single_node_flips``
       0); the full run on 5489de3.
   * - D29
     - The track search took nets one at a time with a fixed track each and
       backed up on dead ends. For the fourth revision's 25 columns it gave
       up on column orders that can be routed, and it had no Metal3 and no
       room kept for a router at the pins.
     - high
     - ``tc::columns`` cuts each net into parts between its stubs and
       plans all of them at once with z3: a track, and Metal2, a Metal1
       run or Metal3 for each part, with corridors kept free at each pin's
       stub. z3 runs with a resource limit, not a time-out, so a plan is
       the same on every machine, and unsat, unknown or an exhausted limit
       fails the layout in one line.
     - ``layout-9.4`` to ``layout-9.7`` (unsat, z3 missing, unknown, the
       limit exceeded), ``layout-9.1`` and ``layout-9.2`` (case layouts in
       signoff's drc and lvs), signoff's drc and lvs on dfrbp_dice_1.
   * - D30
     - OpenROAD placed sixteen registers of the third revision and found no
       access point for RESET_B at two of the seven Metal2 track offsets.
       The abstract carried GatPoly and Cont obstructions, which pin access
       checks shape by shape, and Metal2 close around the pin stub.
     - high
     - The abstract keeps metal and via obstructions only, and the track
       plan keeps the outermost track free within 0.6 um of one stub of
       each pin. ``timecell access`` sweeps the seven offsets in R0 and MX.
     - ``access-4.1`` (the third revision's abstract misses RESET_B at
       offsets 0 and 4), ``access-5.1`` (the built cell, every pin at every
       placement), ``layout-4.5`` to ``layout-4.7``; ``make
       route-registers`` in the notes dfrbp_dice_1 (Routing).
   * - D31
     - Two Metal2 pieces of one net on one track, drawn for two parts,
       could end closer than M2.b, which the kit's DRC flags although they
       are one net.
     - medium
     - Pieces of one net on one track closer than M2.b are joined when
       painted.
     - ``layout-10.1`` to ``layout-10.3``.
   * - D32
     - The fourth revision's CLK-to-Q is 698.6 ps and its setup 684.6 ps at
       tt, worse than the third's 359.3 ps and 577.9 ps. Without the
       wiring's capacitance they are 215.7 ps and 122.7 ps. m1 and s1 run
       the whole cell together, since node 1's PMOS is gated by node 4.
     - high
     - None in this revision. The next layout must shorten m1 and s1 and
       keep them apart; wider DICE PMOS do not help (the notes dfrbp_dice_1,
       Where the delay goes).
     - The goals ``spec.dice_clk_q`` and ``spec.dice_setup`` in
       ``signoff/pending`` with their figures.
   * - D33
     - At the widest NMOS or PMOS finger that the tie rings allow, with the
       other finger as wide as the row leaves, no track plan routes
       dfrbp_dice_1.
     - medium
     - None yet. The cause is not traced.
     - ``layout-3.dfrbp_dice_1.nmos`` and ``.pmos``, listed misses.
   * - D34
     - With NMOS fingers of 0.315 to 0.355 um the tie-wide top side of the
       p+ ring starts below the step of the ledge (0.01 um below at
       0.35 um), which left a notch in the ring Activ (Act.b) beside each
       ledge.
     - medium
     - The step reaches down to the top side.
     - ``layout-9.3``, a case layout with 0.35 um NMOS fingers in signoff's
       drc.
   * - D35
     - A cross pair (a storage node with a net of another node's write path)
       flips from 8.507 fC at tt, below the least pair, and the node file
       holds storage nodes only, so its spacing is neither read nor bounded.
     - medium
     - None yet.
     - The full run's cross-pair table in the notes dfrbp_dice_1.
   * - D36
     - The full run hit a net that two other write paths share (dn, of m1
       and m3) twice with each of m2 and m4.
     - low
     - Each storage node is paired with a shared net once.
     - ``qcrit-5.11``.
   * - D37
     - RESET_B-to-Q with CLK high at ss, the delay benches' leakage and one
       Liberty leakage were read before the circuit settled.
     - medium
     - Resets start from a settled Q; leakage is read at operating points.
     - ``register-4.12`` to ``4.15``, ``register-7.4``, ``measure-8.*``,
       ``views-second-3.*``.
   * - L1
     - The plan check carried its own TOML parser, about 450 of its 900
       lines, beside ``timecell::read_toml``, so two readers could disagree
       on one configuration.
     - low
     - ``timecell plan`` reads both files with ``timecell::read_toml -typed
       1`` (tomllib in ``$PYTHON_EXE``, JSON into tcllib's json, each value
       with its TOML type). The parser is deleted. A syntax error still fails
       with the file name and tomllib's line on one line.
     - ``plan-files-1`` to ``plan-files-10`` (missing, unclosed, duplicate
       key, garbled string, wrong types), ``plan-config-6`` (every TOML
       type), ``plan-config-7`` to ``plan-config-9`` (a scalar where a table
       belongs, benches as a string, a Python without tomllib).
   * - L2
     - GR.4 sized each tie contact as an octagon, whose corners lie up to 8 %
       outside the circle of radius contact_reach. A ring point 1.9 nm past
       the 2.0 um reach, 22.5 degrees off the ring side's normal, passed.
     - medium
     - The ties are grown by a 120-sided polygon (Minkowski sum) with every
       vertex on a database grid point on or inside the circle, at most
       0.91 nm short of it. A point past the reach always fails, and one a
       5 nm grid step inside passes.
     - ``guard-4.7`` to ``guard-4.12``: a diagonal point just past and just
       inside the reach at 22.5 and 45 degrees, on the p+ and the n+ ring.
       ``guard-4.8`` and ``guard-4.9`` failed on the octagon deck.
   * - L3
     - The unit tests ran one file at a time: 91 s of the 110 s of
       ``make test`` on 8 cores in the review's clean-clone run of main,
       and every new cell adds two ``timecell check`` runs at its widest
       fingers.
     - medium
     - ``tests/all.tcl`` runs ``JOBS`` jobs side by side, one a file plus one
       a ``# shard`` line, each with its own ``-tmpdir`` under
       ``build/tests/``. It keeps the summary line, the known misses and the
       stale-row check, and fails when two shards run one test.
     - ``runner-1.1`` to ``runner-2.4`` on case suites; the times in
       ``doc/budget.md``.
   * - L4
     - The plan inventory cited the thesis as "thesis section 4.3" and
       "thesis section 9.1.2".
     - low
     - Both items cite the thesis by its title and section.
     - ``plan-project-5``, which failed on the old inventory.
