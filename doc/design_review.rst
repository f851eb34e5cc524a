.. ---------------------------------------------------------------------------
.. design_review.rst: plan review findings and their coverage
.. ---------------------------------------------------------------------------

=============================
Design Review of the Datapath
=============================

1. Findings on the Plan
=======================

The findings below are those of the design review of the plan ("Design review
of the architecture"), under its identifiers. Each row gives the failing case,
its severity, the fix that the plan now carries, and what covers the finding.
Where the covering test or run is not built, the row gives the key in
``signoff/pending`` that holds the finding open until it is.

The slice template (site dp12t), the rule table, the Magic generator
procedures, the slices dp_mf, dp_carry, dp_sum, dp_dualrail, dp_clkdrv,
dp_tap and dp_end, the tiler with its routed test block of four stage-1 bit
rows under a clock row, the single-cut count and the characterisation of the
slices at tt, ss and ff are built. Sign-off's logic, liberty and arcs checks
pass on the five logic slices, and so do the cascade, hold, glitch and
charge-sharing rows of the four domino slices and the clock-order row of the
driver at every corner, with the keeper study behind the keeper sizes. DR-2,
DR-4, DR-6, DR-8, DR-10, DR-11 and DR-12 are covered by the runs, tests and
planted faults named in their rows, and DR-3 and DR-9 in part. The
registers are not drawn yet, and the rows that need them stay open.

The findings on ordinary operation, limits and budgets are listed in the
following table.

.. list-table:: Findings DR-1 to DR-10
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The macro model placed the high sum inside a concatenation, where it is
       only four bits wide. 8'h80 + 8'h80 then gives CO = 0, a correct macro
       fails its logic check, and Yosys drops the top carry of the reference.
     - high
     - The high sum and CO are assigned on their own, apart from the low sum.
     - The pipeline bench with 8'hFF + 8'h01 and 8'h80 + 8'h80, a unit test of
       the model and the reference's bench. Held by ``brief:bench_pipeline``,
       ``brief:adder8_macro`` and ``brief:reference``.
   * - DR-2
     - The clock row had no tap, so its n-well floated and routed LVS failed.
       With one tap a row, the far edge of dp_mf could lie 26 um to 40 um from
       a tap, past the 15 um latch-up distance.
     - high
     - dp_end carries well and substrate ties. Tap columns stand at most 28 um
       apart in every row, and the tiler refuses a floorplan that breaks this.
     - The routed check of ``signoff run signoff/datapath.toml``, which passes
       on the test block of four stage-1 bit rows, each with two dp_tap and
       two dp_end and dp_mf's own tie between its halves, and a clock row of
       dp_clkdrv, with its own tie, dp_tap, dp_dualrail and two dp_end (LVS
       of 529 devices, both DRC decks clean). The floorplan tests
       floorplan-ties-1 and floorplan-ties-2 take ties 27.60 um apart and
       refuse them at 28.06 um, floorplan-ties-3 to floorplan-ties-5 do the
       same for a row end at 13.80 um and 14.26 um on either side, and
       floorplan-tiler-1 shows that the tiler in OpenROAD stops on such a
       floorplan before it places anything.
   * - DR-3
     - dp_mf and dp_dualrail need static complements of A, B and D. An input
       that rises late during evaluation leaves both output rails high, and a
       macro test that moves A[3:0] while CLK is low breaks stage 1.
     - high
     - Static complements are made only of inputs that are stable through
       evaluation. The macro's logic check uses explicit vectors that move A
       and B only while CLK is high.
     - The logic check of dp_mf, dp_dualrail and adder8, and the hazard bench.
       dp_mf's logic check runs vectors that move A and B only while CK is
       low, and its Liberty times every output from CK alone, with no arc
       from A or B, so no timing view offers a late A or B (datasheet
       Sections 4.4 and 4.5). The datasheet states that A and B must be
       stable while CK is high. dp_carry's and dp_sum's logic checks and the
       arcs check run on explicit vectors that keep every input low while CK
       is low and raise one input at a time during evaluation, and their
       Liberty has arcs for rising inputs only (Sections 3.5 and 5.5).
       dp_dualrail's logic check moves D only while CK is low, and its
       Liberty times Q and Q_N from CK alone (Sections 7.4 and 7.5). Held
       for the rest by ``adder8:*`` and ``brief:hazard_study``.
   * - DR-4
     - The slices kept the yield rules, but the routing between them used the
       single-cut vias and minimum spacing of the technology LEF, while the
       single-cut report of the slices still read zero.
     - high
     - Signal nets are routed under a non-default rule with the rule table's
       spacings and two-cut via1 and via2. The routed macro gets its own
       single-cut count, and a shortfall is listed as unmet.
     - ``reports/cuts.csv``, which counts the routed test block beside the
       slices, and ``make check-cuts`` in ``make test``. Its tests
       cuts-check-1 and cuts-check-2 plant one single via with room for two
       among good connections. The block is routed under the table's spacings
       with two-cut via2 on every net and two-cut via1 on the clock and carry
       nets. The 8 single via1 of the mfz nets, at the MFZ pads of dp_carry,
       which stand too close to the CI pads for two-cut vias, and at the MFZ
       bars of dp_mf on the same nets, are held open by
       ``brief:two_cut_via1_inputs``. The macro itself is held by
       ``brief:adder8_macro``.
   * - DR-5
     - ``signoff extract`` serves only drawn kinds, so the synthesised adder,
       signed off as a block, could not be extracted for the shared energy
       bench.
     - medium
     - A second configuration of kind cells holds the routed reference GDS as
       one block cell, with a schematic written from the synthesised netlist.
     - ``signoff extract`` on both versions in the comparison run. Held by
       ``brief:reference_cell``, ``reference_cell:*`` and
       ``brief:comparison_study``.
   * - DR-6
     - A cut strong-keeper gate left on no device has no DC path. With ``uic``
       it starts at 0 V, P2 is fully on and the hold bench passes. Without it,
       ngspice decides the verdict or stops.
     - high
     - The fault cuts P2's gate from P3's drain in both views of dp_carry, so
       the gate stays on P4's drain and is held off.
     - The faults ``strong_keeper_gate_cut_co`` and
       ``strong_keeper_gate_cut_co_n`` of ``signoff/datapath.toml``. Each
       patch cuts one rail's switch drain from P2's gate in the description
       and the schematic of dp_carry, and sign-off's faults check finds the
       hold row of that rail missed at ff (0.811 VDD on CO and 0.857 VDD on
       CO_N, against 0.9), in the run of datasheet Section 3.7.
   * - DR-7
     - Bisecting every macro constraint to 1 ps at three corners needs about
       1,900 transients of a 1,300-device netlist, far over the planned CI
       time, before sign-off simulates them again.
     - high
     - The macro is judged at tt and ss with C-only extraction, one
       representative bit a pin group and bisection to 10 %. One macro
       transient is timed first and the budget is set from run counts.
     - The step times that CI prints, and a budget of measured figures. One
       transient of the extracted test block at tt is timed by
       ``make time-block`` (529 devices with the clock row, 49.9 s of
       ngspice on a shared 8-core machine, datasheet Section 10.5). The
       characterisation of the slices at three corners is timed in every CI
       run (datasheet Section 11.5). Held by ``brief:ci_budget`` and
       ``brief:adder8_macro`` until adder8 is timed.
   * - DR-8
     - A planted fault only shows that something fails, so nothing showed that
       one removed cut changes no verdict. A removed mcon on a pin could also
       change a rebuilt LEF.
     - medium
     - The removed cut is a licon on an internal net. A project test runs one
       slice's sign-off on the patched copy and compares every verdict with
       the clean run.
     - The fault ``one_cut_removed`` of ``signoff/datapath.toml``, which
       removes one licon of net NB and must make ``make check-cuts`` fail, and
       the test ``tests/test_fault_cut.tcl``, which signs off a clean and a
       patched copy and finds every verdict equal and only the single licon
       counts of dp_carry (one) and the test block (four) risen.
   * - DR-9
     - At ss a stage of five domino gates, with the keeper contention and the
       clock driver, needs about 2.05 ns by the plan's budget, against the
       1.5 ns of half a period at 333 MHz.
     - high
     - The comparison clock is 200 MHz. The budget counts five gates,
       contention and the driver, and the least period is reported at each
       corner.
     - The stage-1 figure of ``make summary``, from the committed Liberty:
       CLK to CK of the drawn dp_clkdrv at its column load, CK to MFY, four
       CI to CO arcs and CI to S take 1568 ps at tt and 2295 ps at ss on the
       rising rails (1574 ps and 2309 ps on the complement rails), 191 ps
       under 2.5 ns at ss, or 41 ps with the plan's 0.15 ns of register setup
       (datasheet Section 6.2, ``make summary`` of 2026-12-20 at 19:40 UTC).
       The driver takes 297 ps at ss, within the plan's 0.3 ns (DR-16). The pipeline bench at
       200 MHz at tt and ss, and the least periods of the comparison study,
       still hold the finding. Held by ``brief:bench_pipeline`` and
       ``brief:comparison_study``.
   * - DR-10
     - With the paper's strong-keeper ratio of 0.4 and P2's gate near \|Vtp\|
       early in evaluation, the reviewer's hand estimate put X of the MFZ_N
       gate below 0.9 VDD with two off devices at ff and 125 C. The
       schematic-level sweep of the design review did not reproduce it, and
       the fix stands because extraction adds load.
     - high
     - P2 is sized on the worst branch at ff and 125 C, with the gate level
       that P3 really passes. The keeper study settles the ratio on extracted
       netlists, and its delay penalty enters the timing budget.
     - For dp_carry, the keeper study on the extracted cell (Keeper Study for
       dp_carry, Sections 3 and 5). Z falls to 0.52 V to 0.66 V 1 ns into the
       evaluation. P2 at K = 0.395, swept against K = 0.3 to 1.0 on the worst
       branch at ff and 125 C, keeps the mean less three mismatch sigmas at
       0.907 VDD, and costs 8.9 ps at ss against a late input. The hold rows
       of dp_carry pass at every corner (datasheet Section 3.7). The hold rows
       of the other domino outputs stay open with their cells.

2. Findings on the Bench Levels
===============================

Two findings came from the schematic-level sweep that the design review ran on
a footed gate with two off inputs in parallel at ff and 125 C, with the keeper
ratios of the paper. The levels that they set are parameters of the locked
specification rows, which the benches read instead of setting levels of
their own. They are listed in the following table.

.. list-table:: Findings DR-11 and DR-12
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - At an off-input level of 0.30 VDD the weak keeper alone held X above
       0.9 VDD in that sweep, so a cut strong keeper (DR-6) could not fail the
       hold bench.
     - high
     - The off-input level is 0.33 VDD, given as the parameter ``noise`` of
       the locked hold rows.
     - For dp_carry, the hold bench and the DR-6 faults. On the extracted
       cell at ff and 125 C, at 0.33 VDD, both keepers hold 0.942 VDD (CO) and
       0.923 VDD (CO_N), and the weak keeper alone falls to 0.811 VDD and
       0.857 VDD, so the faults are caught (Keeper Study for dp_carry,
       Section 6). At 0.30 VDD the weak keeper alone still held 0.913 VDD on
       CO, as this finding said.
   * - DR-12
     - A glitch of 0.5 VDD peak and 100 ps base barely moved Q in that sweep,
       with or without the strong keeper, so the glitch rows could pass a gate
       with no noise margin.
     - medium
     - The glitch is 0.6 VDD peak and 200 ps base, given as the parameters
       ``glitch_peak`` and ``glitch_base_ps`` of the locked glitch rows.
     - The glitch rows, met by dp_carry at every corner with at most
       0.022 VDD (datasheet Section 3.7). At the rows' level the weak keeper
       alone also gave at most 0.020 VDD, so the rows do not tell the keepers
       apart on dp_carry. The margin is small all the same: at ff both
       keepers give 0.095 VDD at 0.6 VDD and 400 ps and 0.216 VDD at 0.7 VDD
       and 200 ps, where the weak keeper alone gives 0.349 VDD and 0.457 VDD
       (Keeper Study for dp_carry, Section 8). The glitch rows of the other
       outputs stay open with their cells.

3. Findings of the Second Review
================================

A second review of the plan, made by reading the plan and the specification
(issue 7 of the tracker), raised the finding in the following table. Nothing
of it could be simulated here, because the macro is not built. Its fix is stated in the datasheet (Section
1.1, adder8 Timing Views).

.. list-table:: Finding DR-13
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The plan gave the macro Liberty input setup and hold only. A stage
       evaluates wholly inside CLK low, about 2.05 ns at ss by the plan's
       budget, so at 200 MHz with CLK low for 1.75 ns (35 %) 8'hFF + 8'h01
       leaves c4 low at the rising edge. STA reports no violation, and OpenSTA cannot find the
       macro's least period.
     - high
     - The least CLK low time, high time and period are characterised on the
       extracted macro with the longest carry sequences and stated in the
       macro Liberty as min_pulse_width (low and high) and minimum_period. The
       comparison study takes its least period from them.
     - The arcs check of the adder8 configuration, which simulates each pulse
       width and disturbs it 30 % short, and OpenSTA on the macro Liberty.
       Held by ``brief:adder8_clock_pulse_width`` and ``adder8:*``.

4. Findings of the Keeper Study
===============================

The keeper study of dp_carry raised the finding in the following table.

.. list-table:: Finding DR-14
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - In the CO_N gate, NB lies between MFZ_N and the parallel pair and is
       not precharged. An evaluation that discharges XB leaves NB low, and
       when MFZ_N rises alone in the next one XB shares its charge with NB
       before Z has fallen. The least XB is then 0.914 VDD at ss and 125 C,
       a margin of 0.014 VDD to the hold row, whatever the keepers.
     - medium
     - Not fixed in this release. A small precharge device on NB, or MFZ_N
       placed below the parallel pair, would remove the dip.
     - The hold row hold_dp_carry_co_n, which the hold bench meets with this
       margin because it runs the sharing sequence before the state that
       holds CO_N (Keeper Study for dp_carry, Section 9).

5. Findings of the Slice Layout
===============================

Drawing dp_mf raised the finding in the following table.

.. list-table:: Finding DR-15
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - dp_mf has four gates, 47 devices at the least, and four input nets
       that each reach both rails of a pair. With li1 and met1 only, no
       arrangement in one row of 58 sites (26.68 um, the widest slice that
       fits between two ties 28 um apart) left room for the four input nets,
       the clock, the clock inverse and the dynamic nodes at once.
     - medium
     - dp_mf is drawn in two halves of 36 sites or less, each with its own
       inverters of A and B and its own clock inverse (59 devices), and with
       a well and substrate tie between them, so the slice is 73 sites
       (33.58 um) wide, 137.01 um\ :sup:`2`. Its bulk terminals are VPWR and
       VGND, and it has no VPB or VNB pins. The tiler reads the centre of
       every tie drawn inside a slice from the slice model that the build
       writes and counts it in its tie check. A denser dp_mf needs met2
       inside the slice or a second row and is not in this release.
     - The drc check of ``signoff run signoff/datapath.toml``, which places
       dp_mf between taps and finds no error in either deck, the routed check with four dp_mf in the test block, and the floorplan
       tests floorplan-inner-1 to floorplan-inner-9, which take the 33.58 um
       slice with its tie between two ties and refuse it without the tie or
       with the tie 28.07 um from the next.

6. Findings of the Clock Row
============================

Drawing dp_dualrail and dp_clkdrv, and signing them off, raised the
findings in the following table.

.. list-table:: Findings DR-16 to DR-18
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-16
     - The first dp_clkdrv was drawn tapless, so it could be 58 sites wide at
       most, and its p row held only 14 output fingers for CK and 10 for
       CKD, with one pfet finger in I2 driving the 24 fingers of I3. On the
       extracted slice CLK to CK took 616 ps at ss into its column, twice the
       plan's 0.3 ns, and the stage-1 figure came to 2647 ps at ss on the
       complement rails, over the 2.5 ns of half a period before any setup
       (``make summary`` on the Liberty of that drawing, 2026-12-20,
       before the redraw; that Liberty was never committed).
     - high
     - dp_clkdrv is drawn in two halves with a tie between them, as dp_mf is,
       90 sites wide, with I1 of 3/7 fingers, I2 of 4/6 and I3 of 9/18, and
       I5 of 8/12 for CKD. The CLK pin grows to 13.9 fF, which a clock buffer
       outside the macro drives.
     - The stage-1 figure of ``make summary`` and the tests summary-hand-1 to
       summary-hand-3, which now hold the arc from CLK to CK (datasheet
       Sections 6.2 and 8.5), and the row ``clock_order`` of the clock bench
       at every corner (Section 8.6). The pipeline bench on the extracted
       macro is still to confirm it (``brief:bench_pipeline``).
   * - DR-17
     - dp_mf was drawn with ten li1 gaps of 0.17 um between its keeper-gate
       wires and the pads of P4 and of the clock drops at gp. That is the
       PDK minimum, which both DRC decks pass, but not the rule table's
       0.19 um, which the slices are meant to keep everywhere. A spacing run
       in KLayout at the table's values on every slice, made while drawing
       dp_dualrail, found them.
     - medium
     - The dynamic node runs in li1 just below gp under each keeper strip, and
       the P4 and weak-keeper gates are contacted with pads along the wire,
       so that every li1 gap is at least 0.19 um. Width, pins, devices and
       schematic are unchanged, and the hold, glitch and sharing figures and
       the keeper study are the same to the places printed.
     - The same spacing run on every slice as committed (2026-12-20,
       19:05 UTC), which finds no gap under the table on li1, met1, poly,
       diffusion, licon or mcon, and sign-off's
       drc, lvs, lef and abutment checks. The project has no check of its
       own at the table's values, so a new gap under the table would pass
       its tests and sign-off.
   * - DR-18
     - In dp_mf, dp_dualrail and dp_clkdrv every clock edge switches an
       output, yet the characteriser took the clock pin's own energy, which
       already held that switching, away from the clock arcs, and loaded
       every output with the grid load where two outputs rise together. The
       arcs check of sign-off found the arcs of dp_dualrail and dp_clkdrv
       near 0 fJ against 73 fJ to 648 fJ in ngspice, and those of dp_mf
       twice ngspice's figure.
     - medium
     - The clock of such a cell leaves the energy of both its edges to the
       clock arcs, and only the measured output of a delay task takes the
       grid load, the others keeping 1 fF (datasheet Sections 11.1 and
       11.2).
     - The arcs check of ``signoff run signoff/datapath.toml``, which
       simulates the energies of the clock arcs of dp_mf, dp_dualrail and
       dp_clkdrv at every corner, and the tests char-static-11, char-load-1
       and char-invert-2.

7. Findings of the Sizing Study
===============================

Drawing every point of the sizing study (Sizing Study for dp_carry) and
carrying the chosen size into the views raised the findings DR-19 to DR-22
in the following table, and DR-23 was raised on the datasheet's account of
the carry chain. The figures quoted in DR-6, DR-10 to DR-12 and DR-14 are
those of the keeper study's run of 2026-12-20 at 18:47 UTC on dp_carry with
one output finger. Its rerun on the resized slice at 22:37 UTC (Keeper Study
for dp_carry, Section 2) moved the glitch figures of DR-12 by up to 0.11 VDD
and the others by at most 0.01 VDD or 0.4 ps, and left every conclusion as it
was.

.. list-table:: Findings DR-19 to DR-23
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-19
     - A slice whose device sizes change could not be carried through
       ``make views``. The Liberty step extracts every slice with
       ``signoff extract`` against its committed schematic in ``cells/``,
       which still held the old sizes, so it stopped on an LVS mismatch
       before the new schematic was copied in. Changing one keeper length
       in ``cells/dp_carry.tcl`` and running ``make views`` showed it.
     - medium
     - ``make views`` copies the built LEF and schematics first (target
       ``schematics``), then builds the Liberty, copies it, and writes the
       Verilog models from it. The Liberty also depends on the committed
       schematics, so a copied schematic makes it again.
     - The tests flow-views-1, which holds the order of the commands of
       ``make views``, and flow-size-1 to flow-size-3, which change the
       strong keeper's length in a scratch copy and show that the old order
       fails to extract and the new one carries the length into
       ``cells/dp_carry.spice`` and the extracted netlist.
   * - DR-20
     - With the strong keepers of dp_carry drawn at L = 0.5 um, two poly
       licons of dp_carry, and so eight of the routed test block, came out
       with one cut and room for two, which ``make check-cuts`` reports
       (``tech/cuts.py`` on a scratch drawing, 2026-12-20, before the fix). A
       gate contact was always drawn with one cut, though the poly of a long
       gate and its li1 run to a track can hold a second one.
     - medium
     - Once a slice is wired, each gate contact takes a second cut one cut
       pitch away where the poly and li1 already drawn enclose both and the
       new cut keeps the rule table's spacings to diffusion and to every
       other licon (``dp::double_gate_contacts`` in
       ``layout/wiring.tcl``).
     - The tests layout-second-1 to layout-second-11, layout-covers-1,
       layout-covers-2 and layout-magic-5, and the cut count of every point
       of the sizing study.
   * - DR-21
     - At the sweep point of three p fingers and a 0.42 um n row, the strong
       keeper of dp_carry grew to L = 0.38 um beside a weak keeper in
       pfet_01v8_hvt, and Magic's DRC found the standard pfet 0.335 um from
       the hvt gate, under the 0.36 um that hvtp.3 and hvtp.4 need
       together (the sizing study's first drawing of that point, 2026-12-20
       at 21:10 UTC). The strip generator placed gates by their lengths
       alone.
     - medium
     - ``dp::strip`` widens the node between an hvt gate and a standard pfet
       gate until their gates lie hvtp.3 plus hvtp.4 apart.
     - The drc check of every point of the sizing study and of every slice
       as committed.
   * - DR-22
     - ``tech/cuts.py`` gave a poly licon room for a second cut when the cut
       kept licon.14 to diffusion, though licon.9 keeps it further from
       diffusion and tap under the p+ implant. With dp_carry's keepers at
       W = 0.50 um to 0.53 um and L of 0.33 um or more, it reported two gate
       contacts with room where the generator, which knows licon.9, had
       rightly drawn one cut, and ``make check-cuts`` failed. A scratch
       drawing with the second cut forced in failed Magic's DRC on licon.9
       (both on 2026-12-20, before the fix).
     - medium
     - The cut count reads the p+ implant and keeps licon.9 to p+ diffusion
       and p+ tap and licon.14 to every other diffusion and tap when it looks
       for room beside a poly licon. The counts of every committed slice and
       of the test block are unchanged.
     - The tests cuts-implant-1 to cuts-implant-14, which draw a gate contact
       just inside and at each rule beside p+ and n+ diffusion and tap, in
       both orders, and cuts-input-10.
   * - DR-23
     - The datasheet gave the chain's precharge time without its CK edge,
       which is sharper than CKD's (Section 8.5).
     - low
     - Datasheet Section 3.8 names the edge.
     - No test, as the fix is to a document.
