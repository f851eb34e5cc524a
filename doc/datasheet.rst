.. ---------------------------------------------------------------------------
.. datasheet.rst: SKY130 domino datapath library datasheet
.. ---------------------------------------------------------------------------

=====================================
SKY130 Domino Datapath Library
=====================================

1. Library
==========

The library contains dual-rail domino slices for adder datapaths on the
SkyWater SKY130 process, and adder8, an 8-bit adder with two pipeline stages
that is tiled from them as a pitch-matched, bit-sliced macro. Slices are one
or more bit rows high and abut one another in a row. Each is drawn by Tcl
procedures that call the sky130A device generators of Magic, and the same
description writes its schematic and its Verilog model. The LEF abstract is
written from the drawn layout, and the Liberty views are characterised with
ngspice on the netlist that ``signoff extract`` writes. The domino gates use
the differential-controlled keeper of "A Low Power Domino with
Differential-Controlled-Keeper" (Section III, Fig. 6). A dual-rail signal has a
true rail and a complement rail whose name ends in ``_N``. Both rails are low
during precharge, and exactly one of them rises during evaluation. The library
is drawn for yield, so each spacing lies above the PDK minimum by a stated
margin and a contact or via with room for a second cut has two
(Section 2.4).

1.1 adder8 Timing Views
-----------------------

The adder8 macro is not built yet. This section states what its Liberty must
carry when it is.

Both stages of adder8 evaluate while CLK is low and precharge while CLK is
high, so a stage must finish its carry chain within the low phase of CLK and
precharge within the high phase.
Input setup and hold do not bound that phase. A clock of the right period
with a short low phase therefore gives wrong sums while STA reports no
violation, and without a period limit OpenSTA cannot give the least period of
the macro. The macro Liberty must carry the constraints in the following
table, each characterised with ngspice on the extracted macro at tt and ss.

.. list-table:: Timing constraints of the adder8 Liberty
   :header-rows: 1
   :widths: 30 25 45

   * - Constraint
     - Pins
     - Bound
   * - Setup
     - A[3:0], B[3:0]
     - before CLK falls
   * - Hold
     - A[3:0], B[3:0]
     - after CLK rises
   * - Setup and hold
     - A[7:4], B[7:4]
     - around the rising edge of CLK
   * - min_pulse_width, low
     - CLK
     - least CLK low time
   * - min_pulse_width, high
     - CLK
     - least CLK high time
   * - minimum_period
     - CLK
     - least CLK period

A[3:0] and B[3:0] feed domino gates directly, so they must be stable from
their setup time before the falling edge of CLK until their hold time after
the rising edge. The least low time, high time and period are found with the
longest carry sequences on both rails, for example 8'hFF + 8'h01, which
ripples the true carry through all bits of both stages, and 8'hFF + 8'h00,
which does the same on the complement rails. The least period that the
comparison with the synthesised adder reports for adder8 is taken from these
three values.

2. Slice Template
=================

All slices share one template, so that any slice abuts any other in a bit row
and bit rows stack with shared rails. The template is given in the following
table.

.. list-table:: Slice template
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Placement site
     - dp12t, 0.46 um wide and 4.08 um high, SYMMETRY Y (``lef/dp12t.lef``)
   * - Slice width
     - a whole number of sites
   * - Slice height
     - 4.08 um, which is 12 met1 tracks of 0.34 um
   * - Multi-row slice height
     - a whole multiple of 4.08 um, with inner rails alternating as in the
       rows that it covers
   * - Rails
     - met1, 0.48 um wide, centred on the top and bottom edges
   * - Rail order in orientation N
     - VGND at the bottom, VPWR at the top
   * - Row orientation
     - alternating N and FS, so that neighbouring rows share a rail

2.1 Layers and Pins
-------------------

A slice is wired in li1 and met1 only, and the layers above it are left to
the routing between slices. The use of each layer is given in the following
table.

.. list-table:: Layer use
   :header-rows: 1
   :widths: 20 80

   * - Layer
     - Use
   * - li1
     - wiring inside a slice, pins
   * - met1
     - rails, wiring inside a slice, pins
   * - met2
     - vertical nets over the slices (clocks, control and column nets)
   * - met3
     - horizontal row nets between slices
   * - met4
     - power grid

Pins are drawn on li1 or met1 inside the slice outline, where they can be
reached from met2. No inner wire ends on a slice side. The carry between bit
rows crosses the shared rail on met2, so no carry pin is placed on a slice
edge.

2.2 Devices
-----------

Devices are drawn by the sky130A generators of Magic from the models in the
following table.

.. list-table:: Device models
   :header-rows: 1
   :widths: 40 60

   * - Model
     - Use
   * - sky130_fd_pr__nfet_01v8
     - NMOS devices
   * - sky130_fd_pr__pfet_01v8
     - PMOS devices
   * - sky130_fd_pr__pfet_01v8_hvt
     - the weak keepers, which fight a late input less than pfet_01v8 of
       the same size at the same leakage and hold margin

The least device is W = 0.42 um and L = 0.15 um, because no standard-cell
marker (areaid.sc) is drawn.

2.3 Supplies and Taps
---------------------

A slice has the same supply pins as the cells of the PDK, listed in the
following table.

.. list-table:: Supply pins
   :header-rows: 1
   :widths: 20 80

   * - Pin
     - Connection
   * - VPWR
     - supply rail
   * - VGND
     - ground rail
   * - VPB
     - n-well, the body of the PMOS devices
   * - VNB
     - substrate, the body of the NMOS devices

The logic slices are tapless, except dp_mf and dp_clkdrv. The wells and the
substrate are tied by dp_tap, and dp_end, which closes the wells at each row
end, carries ties as well. Ties stand at most 28 um apart in each row, the
top row included, so that no device lies more than 15 um from a tap, as the
latch-up rules LU.2 and LU.3 of the PDK require. dp_mf and dp_clkdrv are
wider than that and carry a tie of their own between their halves, which
the tiler counts (Sections 4.3 and 8.3). Their ties join the wells to the
rails, so they have VPWR and VGND only, like dp_tap and dp_end.

2.4 Yield Rules
---------------

The generators take each spacing from the rule table (``tech/rules.tcl``) and
none from a literal. A spacing is the PDK minimum plus a margin of 10 % of the
PDK minimum, rounded up to the 0.005 um grid. Widths and enclosures keep the
PDK values unless a second cut needs more. The PDK minima are those of the
periphery rules in the SkyWater "SKY130 Process Design Rules", cited by rule
name.

Two cuts are drawn on every licon, mcon, via and via2 where the connected
shapes can hold them under the rule table. Under the table a diffusion
contact needs a device width of 0.61 um for a second cut (licon.1, licon.2 and
licon.5a), so minimum-width devices keep one cut and count as unable to hold
two. The generators place every cut one by one at the table's spacing, because
Magic's own contact arrays use the kit spacing. For each slice and for the routed macro, the
connections with a single cut are counted, together with those among them that
could have held two, and the second count must be zero. The routing between
slices follows the same table, with signal nets under a non-default rule of
the table's spacings and two-cut via2, and any shortfall that the router
leaves is listed as unmet (Section 10).

The rules are listed in the following table, which ``tclsh tech/rules.tcl``
prints and the build writes to ``doc/rules_table.rst``.

.. include:: rules_table.rst

2.5 Inner Tracks
----------------

Inside a logic slice the devices stand in two rows, NMOS above VGND and PMOS
below VPWR, with the n-well edge at 2.04 um. Poly gates run vertically, and
diffusion nodes and gates alternate on columns 0.385 um apart, which is a met1
pad and the table's met1 spacing. li1 runs vertically on these columns and met1
horizontally on the tracks in the following table. The heights are derived
from the rule table by ``dp::track`` in ``layout/template.tcl``.

.. list-table:: met1 tracks inside a logic slice (orientation N)
   :header-rows: 1
   :widths: 15 15 70

   * - Track
     - y (um)
     - Use
   * - n0, n1
     - 0.750, 1.135
     - over the NMOS row
   * - gn
     - 1.535
     - NMOS gate contacts and input pins
   * - mid
     - 2.040
     - long nets between the rows, output pins
   * - gp
     - 2.495
     - PMOS and shared gate contacts
   * - p0, p1
     - 2.945, 3.330
     - over the PMOS row

The NMOS diffusion starts 0.40 um above the bottom edge and the PMOS diffusion
ends 0.40 um below the top edge, for devices up to W = 0.84 um. Diffusion keeps
0.335 um from the side edges, so that the implant that Magic grows around it
keeps half of the implant spacing (nsd.2, psd.2) from a neighbour.

3. dp_carry
===========

dp_carry is the carry slice of the adder. It takes the MF terms of its bit and
the dual-rail carry in, and gives the dual-rail carry out:

* CO = MFZ or (CI and MFY)
* CO_N = MFZ_N and (CI_N or MFY_N)

Each rail is a footless domino gate with the differential-controlled keeper of
Fig. 6 of the keeper paper. P1 precharges the dynamic node X while CK is low,
and an inverter drives the output from X. The weak keeper P5 is gated by the
output. The strong keeper P2 is gated by node Z, which P3 connects to Y, the
inverted clock, while the output is low, and which P4 pulls to VPWR while X is
low. One local inverter makes Y for both rails. The cell is footless, so every
input rail must be low while CK is low, and at most one rail of each pair may
rise while CK is high. MFZ and MFY come from one dp_mf and are never high
together.

3.1 Pins
--------

The pins of dp_carry are listed in the following table. Every signal pin is a
met1 pad that a via1 can land on.

.. list-table:: dp_carry pins
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - MFZ, MFZ_N
     - input
     - A and B of the bit, and its complement, dual-rail
   * - MFY, MFY_N
     - input
     - A xor B of the bit, and its complement, dual-rail
   * - CI, CI_N
     - input
     - carry in, dual-rail
   * - CK
     - input
     - evaluation clock, high during evaluation (CKD in the macro)
   * - CO, CO_N
     - output
     - carry out, dual-rail, both low during precharge
   * - VPWR, VGND
     - inout
     - supply and ground rails
   * - VPB, VNB
     - inout
     - n-well and substrate, tied by dp_tap and dp_end

3.2 Devices
-----------

The devices of dp_carry are listed in the following table. Names ending in A
belong to the CO rail and names ending in B to the CO_N rail. K is the keeper
ratio of Section IV of the keeper paper, (W/L) of the keeper over (W/L) of one
evaluation device (0.84/0.15).

.. list-table:: dp_carry devices
   :header-rows: 1
   :widths: 22 26 10 10 8 24

   * - Device
     - Model
     - W (um)
     - L (um)
     - K
     - Role
   * - MN_MFZ, MN_CI, MN_MFY
     - nfet_01v8
     - 0.84
     - 0.15
     -
     - evaluation, CO rail
   * - MN_MFZN, MN_CIN, MN_MFYN
     - nfet_01v8
     - 0.84
     - 0.15
     -
     - evaluation, CO_N rail
   * - MP_PA, MP_PB
     - pfet_01v8
     - 0.84
     - 0.15
     -
     - precharge (P1)
   * - MP_KWA, MP_KWB
     - pfet_01v8_hvt
     - 0.42
     - 0.75
     - 0.100
     - weak keeper (P5)
   * - MP_KSA, MP_KSB
     - pfet_01v8
     - 0.42
     - 0.19
     - 0.395
     - strong keeper (P2)
   * - MP_SA, MP_SB
     - pfet_01v8
     - 0.42
     - 0.15
     -
     - keeper switch (P3)
   * - MP_DA, MP_DB
     - pfet_01v8
     - 0.42
     - 0.15
     -
     - differential pull-up of Z (P4)
   * - MN_OA, MN_OB
     - nfet_01v8
     - 0.84
     - 0.15
     -
     - output inverters, pull-down
   * - MP_OA0, MP_OA1, MP_OB0, MP_OB1
     - pfet_01v8
     - 0.84
     - 0.15
     -
     - output inverters, two pull-up fingers each
   * - MN_Y, MP_Y
     - nfet_01v8, pfet_01v8
     - 0.42
     - 0.15
     -
     - local clock inverter, makes Y

The keeper sizes follow the keeper study on the extracted netlist (Keeper
Study for dp_carry, Sections 4 and 5), which kept the keeper paper's ratios of
K = 0.1 for the weak keeper, drawn long in pfet_01v8_hvt, and K = 0.4 for the
strong keeper. The ratios in the table are computed from the committed
schematic by the test ``layout-carry-2``.

Each output inverter has two pfet fingers of 0.84/0.15 against one nfet of
0.84/0.15, so it is skewed toward the rising output, which is the evaluation
edge that a carry chain waits for. The sizing study chose this point at the
n row width of 0.84 um, and the evaluation devices and keepers keep their
sizes (Sizing Study for dp_carry, Sections 5 and 6).

3.3 Layout
----------

dp_carry is 36 sites wide, 16.56 um by 4.08 um, 67.56 um\ :sup:`2` as the lvs
check of ``signoff run signoff/datapath.toml`` reports it (figure
``dp_carry.area_um2``). The PMOS row holds five diffusion strips, because a
strip keeps one device width. Each output inverter stands at an outer end of
the PMOS row, where its two pfet fingers share the output node and their
gates are joined in poly over the strip. The nfet of each output inverter
shares its poly with the inner finger, and the clock inverter shares one
poly between the rows. Every diffusion contact of a device of W = 0.84 um
has two cuts. The inner nets XA, XB, ZA, ZB and Y are labelled on li1 in the
top cell, so that benches can probe them.

3.4 Function Check
------------------

The logic check of sign-off drives dp_carry through the vectors given in its
entry of ``signoff/datapath.toml``. In each cycle CK rises with every input
low, one input rail rises at a time, the inputs fall again, and CK falls.
Each input that can switch an output is shown rising last, after every side
input that its arc needs, and in the orders that give the slowest side
states of Section 3.5. The step in which the inputs fall is not compared
with the Verilog model, because the output then holds its evaluated level,
which a combinational model can't state. The inputs fall before CK, as the
late fall of CKD ensures in the macro.

3.5 Timing
----------

Each output rises during evaluation through a timing arc from a data input,
and falls at precharge through the arc from CK. A data input never makes an
output fall, so its arcs carry rise tables only (``combinational_rise``). The
arc from CK rises when CK and the inputs that evaluate the gate rise
together, which is how CI_N of bit 0 is driven from CKD in the macro. The
arc falls when CK falls after the inputs have fallen. Where more than one
state of the side inputs is legal, the slowest is characterised.

The delays at the kit's grid point of 53 ps input slew and 3.4 fF load are
given in the following table, beside the carry arc of the kit's full adder
sky130_fd_sc_hd__fa_1 at the same point of its tt_025C_1v80 Liberty. The
figures were printed by ``make summary`` (``char/summary.tcl``) on 2026-12-20
at 22:10 UTC from the Liberty in ``lib/`` that ``make views`` wrote that
day. Delays are from 50 % to 50 %, slews from 20 % to 80 %.

.. list-table:: dp_carry delays at 53 ps and 3.4 fF (ps)
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Arc
     - tt rise
     - tt fall
     - ss rise
     - ss fall
     - ff rise
     - ff fall
   * - CK to CO
     - 125.2
     - 143.0
     - 183.9
     - 199.5
     - 94.2
     - 112.2
   * - MFZ to CO
     - 98.0
     -
     - 135.8
     -
     - 76.8
     -
   * - CI to CO
     - 119.5
     -
     - 177.1
     -
     - 89.4
     -
   * - MFY to CO
     - 122.3
     -
     - 183.3
     -
     - 90.5
     -
   * - CK to CO_N
     - 126.7
     - 145.0
     - 185.4
     - 201.9
     - 95.5
     - 113.9
   * - MFZ_N to CO_N
     - 119.9
     -
     - 176.5
     -
     - 90.0
     -
   * - CI_N to CO_N
     - 125.6
     -
     - 187.2
     -
     - 93.1
     -
   * - MFY_N to CO_N
     - 125.7
     -
     - 187.2
     -
     - 93.1
     -
   * - sky130_fd_sc_hd__fa_1, CIN to COUT
     - 157.5
     - 361.3
     -
     -
     -
     -

At tt the carry arc of dp_carry (CI to CO, 119.5 ps) is 38.0 ps faster than
the rising carry of fa_1. The falling carry of fa_1 (361.3 ps) has no
counterpart, because the complement rail of dp_carry rises instead, in
125.6 ps. The output slews at the same point are 45 ps to 52 ps at tt.

3.6 Loads and Leakage
---------------------

Pin capacitances are charge over swing at 53 ps input slew. Each data input
is measured rising and falling alone while CK is high, and again with the
side inputs of its first arc high, where its rise switches the output, and
the larger charge of each edge is kept. The figures in the following table
were printed by the same run, ``make summary`` on 2026-12-20 at 22:10 UTC.

.. list-table:: dp_carry input capacitance (fF)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pin
     - tt
     - ss
     - ff
   * - MFZ
     - 1.42
     - 1.38
     - 1.46
   * - MFZ_N
     - 1.45
     - 1.41
     - 1.49
   * - MFY
     - 1.37
     - 1.33
     - 1.41
   * - MFY_N
     - 1.39
     - 1.35
     - 1.43
   * - CI
     - 1.45
     - 1.41
     - 1.49
   * - CI_N
     - 1.38
     - 1.33
     - 1.42
   * - CK
     - 6.65
     - 6.59
     - 6.70

Each output may drive up to 60 fF, the largest load of the grid. The
largest output slew of any table is 424 ps, at ss with 1.5 ns input slew and
60 fF, so every output slew stays within the grid's input slews, as the
characteriser requires. Leakage is given for four static states, each
a DC operating point of the extracted netlist, in the following table from
the same run (``make summary`` on 2026-12-20 at 22:10 UTC). The ss corner is
the leakiest because it is characterised at 100 C.

.. list-table:: dp_carry leakage (nW)
   :header-rows: 1
   :widths: 52 16 16 16

   * - State
     - tt
     - ss
     - ff
   * - precharge, every input low
     - 1.547
     - 8.945
     - 0.345
   * - evaluation, every input low
     - 1.618
     - 9.480
     - 0.373
   * - evaluated, CO high (MFZ, MFY_N, CI_N)
     - 1.248
     - 7.335
     - 0.304
   * - evaluated, CO_N high (MFZ_N, MFY_N, CI)
     - 1.256
     - 7.348
     - 0.314

3.7 Noise Margins
-----------------

The domino benches run on the extracted slices at tt, ss and ff, as
``[[bench]]`` entries of ``signoff/datapath.toml``, and read their levels from
the locked specification rows. ``benches/decks.tcl`` writes the four domino
decks and the clock deck (Section 8.6). Each domino deck holds one part for
each of dp_carry, dp_mf, dp_sum and dp_dualrail, side by side in one
transient, with its own clock and sources (Sections 4.7, 5.7 and 7.6). An output that never rises above 0.9 VDD in a part makes its hold
figure 0 and adds 1 to its glitch and sharing figures, so that a gate that
can't evaluate never passes. The dp_carry part steps through the six legal
states of (MFZ, MFY, CI), because MFZ and MFY come from one dp_mf and are
never high together. The benches are described in the following table.

.. list-table:: Domino benches of dp_carry
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - Stimulus and figure
   * - cascade
     - A driving dp_carry makes CI and CI_N and a loading dp_carry passes CO
       and CO_N on. A vector is wrong when an output of the cell or of the
       load is past 0.9 VDD or 0.1 VDD as the inputs start to fall or as CK
       starts to fall, or above 0.1 VDD at the end of the next precharge.
   * - hold
     - Each state is held for 1 us at 125 C, with the on inputs at VDD and the
       off inputs at ``noise`` times VDD. The figure is the least XA (XB) over
       the evaluations in which CO (CO_N) must stay low.
   * - glitch
     - In each state a triangle of ``glitch_peak`` times VDD and
       ``glitch_base_ps`` base is put on each off input of the gate that must
       stay low, one at a time, 100 ps after CK is high. The figure is the
       highest output.
   * - sharing
     - One evaluation discharges NA (NB), and the next raises only CI
       (MFZ_N) above it. The figure is the highest output in the second
       evaluation.

The results of ``signoff run signoff/datapath.toml`` on the working tree
(2026-12-20, started 21:46 UTC) are given in the following table. Every row
is met at every corner.

.. list-table:: dp_carry specification rows
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - cascade_dp_carry (vectors)
     - at most 0
     - 0
     - 0
     - 0
   * - hold_dp_carry_co (VDD)
     - at least 0.9
     - 0.973
     - 0.983
     - 0.942
   * - hold_dp_carry_co_n (VDD)
     - at least 0.9
     - 0.926
     - 0.923
     - 0.931
   * - glitch_dp_carry_co (VDD)
     - at most 0.1
     - 0.008
     - 0.019
     - 0.004
   * - glitch_dp_carry_co_n (VDD)
     - at most 0.1
     - 0.009
     - 0.022
     - 0.003
   * - sharing_dp_carry_co (VDD)
     - at most 0.1
     - 0.007
     - 0.018
     - 0.001
   * - sharing_dp_carry_co_n (VDD)
     - at most 0.1
     - 0.009
     - 0.022
     - 0.003

The mismatch row hold_mismatch_dp_carry_co ran 30 samples at tt and 125 C.
The least was 0.948 VDD. The least X of CO_N is set by charge sharing at NB at
the start of an evaluation, not by the keepers, and the keepers were sized by
the keeper study, which also gives their delay penalty (Keeper Study for
dp_carry, Sections 5, 7 and 9).

3.8 Carry Chain
---------------

The carry delay per bit is measured by the chain bench (``make chain``,
``benches/chain.tcl``) on eight extracted dp_carry in a ripple with every bit
propagating. Each carry is loaded by the next dp_carry and one extracted
dp_sum, as in the adder, and the figure is the largest bit-to-bit step of the
evaluating rise over bits 1 to 7, the larger of CO and CO_N. Beside it stand
chains of eight sky130_fd_sc_hd__fa_1 and eight sky130_fd_sc_hd__maj3_1,
extracted by ``signoff extract`` from the PDK's own layout, with the carry on
CIN and on C respectively, the other inputs held so that every bit
propagates, and the SUM outputs of fa_1 unloaded. Energy is the chain
supply's energy over one cycle (evaluation and precharge for dp_carry, one
rise and one fall of the carry for the PDK cells) over eight bits. The
precharge time runs from CK falling through 0.5 VDD to the last of the 16
outputs at 0.1 VDD. The bench drives the CK pin of every dp_carry and dp_sum
from an ideal ramp of 30 ps from 20 % to 80 % of VDD. That edge is sharper
than the CKD edge of dp_clkdrv, which clocks these slices in adder8
(Section 8.5), and on CKD the precharge takes longer than the table gives.
The bench has not been run on a CKD edge, so no precharge time is given for
it. The figures of ``make chain`` at tt and ss on the committed views
(2026-12-20, 22:39 UTC) are given in the following table, with delays in ps
and energy in fJ per bit and cycle.

.. list-table:: Carry chains of eight bits
   :header-rows: 1
   :widths: 10 18 16 16 16 24

   * - Corner
     - Chain
     - Rise per bit
     - Fall per bit
     - Energy
     - Precharge
   * - tt
     - dp_carry
     - 132.1
     - (precharge)
     - 93.9
     - 184.8
   * - tt
     - fa_1
     - 194.1
     - 379.4
     - 69.3
     - 
   * - tt
     - maj3_1
     - 163.1
     - 300.3
     - 38.2
     - 
   * - ss
     - dp_carry
     - 205.9
     - (precharge)
     - 75.8
     - 263.8
   * - ss
     - fa_1
     - 325.0
     - 659.5
     - 54.8
     - 
   * - ss
     - maj3_1
     - 276.8
     - 530.0
     - 30.3
     - 

The target of the sizing, a carry delay per bit of at most half of fa_1's
rise in the same chain, is not met. dp_carry takes 132.1 ps at tt against a
target of 97.0 ps, and 205.9 ps at ss against 162.5 ps, so it is 0.68 and
0.63 of fa_1's rise. Against fa_1's slower edge, the carry fall, it takes
0.35 and 0.31. The sizing study drew the widest evaluation device that the
template holds in one strip, and three output fingers gained only another
7 % (Sizing Study for dp_carry, Sections 1 and 5). With one output finger,
as drawn before, the chain took 175.5 ps at tt and 266.2 ps at ss in the
sizing study's run of 2026-12-20 at 22:37 UTC. dp_carry's energy per bit is 1.4 times fa_1's at tt.


4. dp_mf
========

dp_mf is the MF slice of the adder. It takes the operand bits A and B of its
bit, which are static, and gives both rails of the two MF terms that
dp_carry and dp_sum take:

* MFZ = A and B, MFZ_N = A nand B
* MFY = A xor B, MFY_N = A xnor B

Each output is a footed domino gate on CK with the differential-controlled
keeper of dp_carry (Section 3). Every branch of a pull-down has its own foot
next to VGND, so that the nodes above an off input are precharged through
the inputs that are on. The complements A_N and B_N of the pull-downs come
from static inverters inside the slice.

A static complement is safe only because A and B do not move while CK is
high. An input that changed during evaluation would discharge the gate of
its new value after the other rail had already risen, and both rails of a
pair would then be high (DR-3). A and B must therefore be stable from a
setup time before CK rises until a hold time after CK falls. In adder8 they
come from the operand inputs and from flip-flops that change only while CLK
is high, which is while CK is low.

4.1 Pins
--------

The pins of dp_mf are listed in the following table. Every signal pin is a
met1 pad that a via1 can land on.

.. list-table:: dp_mf pins
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - A, B
     - input
     - operand bits, static, stable while CK is high
   * - CK
     - input
     - evaluation clock, high during evaluation
   * - MFZ, MFZ_N
     - output
     - A and B, and its complement, dual-rail, both low during precharge
   * - MFY, MFY_N
     - output
     - A xor B, and its complement, dual-rail, both low during precharge
   * - VPWR, VGND
     - inout
     - supply and ground rails, which also bias the n-well and the substrate

4.2 Devices
-----------

The slice has two halves. The MFY half holds the MFY and MFY_N gates with
the inverters of A and B and a clock inverter, and the MFZ half holds the
MFZ and MFZ_N gates with their own three inverters. Each gate has the
devices of a dp_carry rail, named with the gate's suffix (Y, YN, Z, ZN)
instead of A or B, and the pull-downs given in the following table. The
keepers have the sizes of dp_carry, so K is the same against each
evaluation device of 0.84/0.15.

.. list-table:: dp_mf pull-downs
   :header-rows: 1
   :widths: 14 40 46

   * - Output
     - Branches, top to bottom
     - Devices
   * - MFY
     - A, B_N, foot; A_N, B, foot
     - MN_YA, MN_YBN, MN_FY1; MN_YAN, MN_YB, MN_FY2
   * - MFY_N
     - B_N, A_N, foot; B, A, foot
     - MN_YNBN, MN_YNAN, MN_FYN1; MN_YNB, MN_YNA, MN_FYN2
   * - MFZ
     - A, B, foot
     - MN_ZA, MN_ZB, MN_FZ
   * - MFZ_N
     - A_N, foot; B_N, foot
     - MN_ZNAN, MN_FZN1; MN_ZNBN, MN_FZN2

The other devices are listed in the following table.

.. list-table:: dp_mf inverters
   :header-rows: 1
   :widths: 30 16 18 36

   * - Devices
     - W/L (um)
     - Drives
     - Role
   * - MN_AY, MP_AY, MN_AZ, MP_AZ
     - 0.42/0.15
     - A_N1, A_N2
     - complement of A for each half
   * - MN_BY, MP_BY, MN_BZ, MP_BZ
     - 0.42/0.15
     - B_N1, B_N2
     - complement of B for each half
   * - MN_YY, MP_YY, MN_YZ, MP_YZ
     - 0.84/0.15, 0.42/0.15
     - Y1, Y2
     - clock inverse for the keeper switches of each half
   * - MN_OY, MP_OY0, MP_OY1, and so on for YN, Z and ZN
     - 0.84/0.15
     - MFY, MFY_N, MFZ, MFZ_N
     - output inverters, one nfet and two pfet fingers each, skewed toward
       the rising output as in dp_carry (Section 3.2)

The strong keeper of each gate has K = 0.395 against one evaluation device,
as the keeper study chose it on dp_carry's worst branch, two off devices in
parallel. MFZ_N has that branch itself, and the keeper study measured it
with A_N2 and B_N2 held at the noise level (Keeper Study for dp_carry,
Section 5.1 and Section 4.7 here).

4.3 Layout
----------

dp_mf is 79 sites wide, 36.34 um by 4.08 um, 148.27 um\ :sup:`2` as the lvs
check reports it. The MFY half takes the left 16.8 um and the MFZ half the
right 16.8 um, with a well and substrate tie 0.71 um wide between them.
Each half is laid out as dp_sum is (Section 5.3): the output inverter and the
precharge device of each gate at the outer end, the keepers next to them,
and the inverters of A and B in the middle, where the four input nets meet.
The n row holds one pull-down chain per gate, with the dynamic node in its
middle and a foot at each end. The feet below the precharge devices of
MFY_N and MFZ_N share their poly, and the other feet reach CK through li1
on gn and a short li1 column up to gp. Inside the slice, A runs on gn, B on mid in the MFY half and
on n0 beyond it, and the complements on n0, n1 and gn. The pins of A and B
lie on the middle of the MFY half.

Under each keeper strip the dynamic node runs in li1 just below gp, and the
gates of P4 and of the weak keepers are contacted with pads that lie along
the wire, so that every li1 gap to the keeper-gate wire above is at least
the table's 0.19 um (DR-17). The slice was first drawn with ten li1 gaps of
0.17 um there, the PDK minimum, which both DRC decks pass.

The slice is wider than the 28 um that two ties may stand apart, because no
arrangement in one row of 58 sites or less routed with li1 and met1 only
(DR-15). Its own tie keeps every device within 15 um of a tie once a tie or
end slice stands on each side, and the tiler counts that tie from the slice
model (Section 10.1). Because the tie joins the wells to the rails, the bulk
terminals of the devices are VPWR and VGND, and the slice has no VPB or VNB
pin.

4.4 Function Check
------------------

The logic check of sign-off drives dp_mf through the vectors of its entry in
``signoff/datapath.toml``. A and B move only while CK is low. They walk
through 00, 10, 11 and 01 and back to 00, with one evaluation in each state,
so that each output rises and falls and each arc from CK is shown in every
state of A and B that makes it rise.

4.5 Timing
----------

Every output rises through the arc from CK when CK rises with A and B already
set, and falls through the arc from CK when CK falls. A and B have no arcs,
because a change while CK is high is not allowed (Section 4), and no setup or
hold in the Liberty, because sign-off does not simulate a constraint of a
cell with explicit vectors and no other check of the project would. Where
more than one state of A and B makes an output rise, the slowest is
characterised.

The delays at the kit's grid point of 53 ps input slew and 3.4 fF load are
given in the following table. The figures were printed by ``make summary``
on 2026-12-20 at 22:10 UTC from the Liberty in ``lib/`` that ``make views``
wrote that day.

.. list-table:: dp_mf delays from CK at 53 ps and 3.4 fF (ps)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Output
     - tt rise
     - tt fall
     - ss rise
     - ss fall
     - ff rise
     - ff fall
   * - MFZ
     - 146.4
     - 161.5
     - 228.7
     - 222.6
     - 103.2
     - 128.2
   * - MFZ_N
     - 128.0
     - 170.4
     - 194.7
     - 237.2
     - 92.8
     - 134.1
   * - MFY
     - 164.7
     - 167.8
     - 259.3
     - 232.3
     - 114.3
     - 132.5
   * - MFY_N
     - 158.8
     - 162.9
     - 252.4
     - 225.4
     - 109.6
     - 128.8

MFY and MFY_N are the slowest, because each of their branches holds two
inputs and a foot in series. MFZ_N, two single inputs in parallel above
their feet, is the fastest rising output. The output slews at the same point
are 45 ps to 57 ps at tt.

4.6 Loads and Leakage
---------------------

The pin capacitances printed by the same run (``make summary`` on 2026-12-20
at 22:10 UTC) are given in the following table. A and B each drive their
inverters in both halves and three pull-down devices of 0.84 um. CK drives
four precharge devices, seven feet and the two clock inverses, one in each
half, so it is 3.9 times the CK pin of dp_carry.

.. list-table:: dp_mf input capacitance (fF)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pin
     - tt
     - ss
     - ff
   * - A
     - 10.29
     - 10.22
     - 10.35
   * - B
     - 10.63
     - 10.56
     - 10.67
   * - CK
     - 25.73
     - 25.31
     - 26.08

Leakage is given for four static states in the following table from the
same run (``make summary`` on 2026-12-20 at 22:10 UTC).

.. list-table:: dp_mf leakage (nW)
   :header-rows: 1
   :widths: 52 16 16 16

   * - State
     - tt
     - ss
     - ff
   * - precharge, A and B low
     - 3.136
     - 17.963
     - 0.739
   * - evaluated, A and B low
     - 2.517
     - 14.696
     - 0.634
   * - evaluated, A high, B low
     - 2.568
     - 15.088
     - 0.649
   * - evaluated, A and B high
     - 2.612
     - 15.471
     - 0.656

4.7 Noise Margins
-----------------

The domino benches of Section 3.7 hold a part for dp_mf, which steps through
the four states of A and B. The part is described in the following table.

.. list-table:: Domino benches of dp_mf
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - Stimulus and figure
   * - cascade
     - A and B change 100 ps after CK falls and hold through the next
       evaluation. The load is the fanout of dp_mf in adder8, a dp_carry
       and a dp_sum, on a second clock that rises with CK and falls 400 ps
       after it, as CKD does, so that no footless load precharges while an
       MF input is high. Each state runs with the loads' CI low and then
       high. The errors are counted as for dp_carry, on the outputs of dp_mf
       and of both loads.
   * - hold
     - Each state is held for 1 us at 125 C. A pin that is low sits at
       ``noise`` times VDD and one that is high at (1 - ``noise``) times VDD,
       because A_N and B_N are made inside the slice and only A and B can be
       reached. The figure is the least X of each gate over the evaluations
       in which its output must stay low.
   * - glitch
     - In each state each pin in turn is moved by a triangle of
       ``glitch_peak`` times VDD and ``glitch_base_ps`` base away from its
       level while CK is high. The figure is the highest output that must
       stay low.
   * - sharing
     - One walk of 13 evaluations takes every ordered pair of distinct
       states, with A and B changing only while CK is low. The figure is the
       highest output that must stay low in the evaluation after a change.

The results of ``signoff run signoff/datapath.toml`` on the working tree
(2026-12-20, started 21:46 UTC) are given in the following table. Every row
is met at every corner.

.. list-table:: dp_mf specification rows
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - cascade_dp_mf (vectors)
     - at most 0
     - 0
     - 0
     - 0
   * - hold_dp_mf_mfz (VDD)
     - at least 0.9
     - 0.988
     - 0.996
     - 0.975
   * - hold_dp_mf_mfz_n (VDD)
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000
   * - hold_dp_mf_mfy (VDD)
     - at least 0.9
     - 0.980
     - 0.993
     - 0.956
   * - hold_dp_mf_mfy_n (VDD)
     - at least 0.9
     - 0.987
     - 0.994
     - 0.975
   * - glitch_dp_mf_mfz (VDD)
     - at most 0.1
     - 0.001
     - 0.009
     - 0.002
   * - glitch_dp_mf_mfz_n (VDD)
     - at most 0.1
     - 0.001
     - 0.007
     - 0.000
   * - glitch_dp_mf_mfy (VDD)
     - at most 0.1
     - 0.011
     - 0.016
     - 0.008
   * - glitch_dp_mf_mfy_n (VDD)
     - at most 0.1
     - 0.004
     - 0.010
     - 0.002
   * - sharing_dp_mf_mfz (VDD)
     - at most 0.1
     - 0.000
     - 0.009
     - 0.000
   * - sharing_dp_mf_mfz_n (VDD)
     - at most 0.1
     - 0.001
     - 0.007
     - 0.000
   * - sharing_dp_mf_mfy (VDD)
     - at most 0.1
     - 0.011
     - 0.016
     - 0.008
   * - sharing_dp_mf_mfy_n (VDD)
     - at most 0.1
     - 0.003
     - 0.009
     - 0.002

MFZ_N holds 1.000 VDD because its off devices are driven by A_N2 and B_N2,
which the inverters hold near VGND whatever noise A and B carry. The keeper
study holds those two gates at the noise level instead, the worst branch of
the slice, and finds the least XZN 0.944 VDD at ff with both keepers and
0.818 VDD with the weak keeper alone (Keeper Study for dp_carry, Section
5.1). The hold rows of sign-off therefore can't show a lost strong keeper in
MFZ_N, and the planted faults cut it in dp_carry only.

5. dp_sum
=========

dp_sum is the sum slice of the adder. It takes the MF term MFY of its bit and
the carry in, both dual-rail, and gives the dual-rail sum:

* S = (CI and MFY_N) or (CI_N and MFY), which is CI xor MFY
* S_N = (CI and MFY) or (CI_N and MFY_N)

Each rail is a footless domino gate with the differential-controlled keeper
of dp_carry. Every branch of a pull-down has an MF rail in series, next to
VGND, and CI or CI_N above it, next to X. The MF rails fall at the start of
precharge, so the sum precharges in parallel with the carry chain rather
than after it. In adder8 dp_sum runs on CKD, and every input rail must be
low while its clock is low.

5.1 Pins
--------

The pins of dp_sum are listed in the following table. Every signal pin is a
met1 pad that a via1 can land on.

.. list-table:: dp_sum pins
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - MFY, MFY_N
     - input
     - A xor B of the bit, and its complement, dual-rail, from dp_mf
   * - CI, CI_N
     - input
     - carry in, dual-rail, from the dp_carry of the bit below
   * - CK
     - input
     - evaluation clock, high during evaluation (CKD in the macro)
   * - S, S_N
     - output
     - sum, dual-rail, both low during precharge
   * - VPWR, VGND
     - inout
     - supply and ground rails
   * - VPB, VNB
     - inout
     - n-well and substrate, tied by dp_tap and dp_end

5.2 Devices
-----------

Each rail has the devices of a dp_carry rail, named with A for S and B for
S_N, and its own clock inverter (MN_YA and MP_YA for S, MN_YB and MP_YB for
S_N), so that the clock inverse needs no wire across the slice. The
pull-downs are listed in the following table. Every evaluation device is
0.84/0.15, and the keepers have the sizes and ratios of dp_carry. Each output
inverter has an nfet of 0.84/0.15 and two pfet fingers of 0.84/0.15 (MP_OA0
and MP_OA1 for S, MP_OB0 and MP_OB1 for S_N), skewed toward the rising
output as in dp_carry (Section 3.2).

.. list-table:: dp_sum pull-downs
   :header-rows: 1
   :widths: 14 40 46

   * - Output
     - Branches, top to bottom
     - Devices
   * - S
     - CI, MFY_N; CI_N, MFY
     - MN_CIA, MN_MFYNA; MN_CINA, MN_MFYA
   * - S_N
     - CI, MFY; CI_N, MFY_N
     - MN_CIB, MN_MFYB; MN_CINB, MN_MFYNB

5.3 Layout
----------

dp_sum is 37 sites wide, 17.02 um by 4.08 um, 69.44 um\ :sup:`2` as the lvs
check reports it. The output inverter and precharge device of each rail
stand at the outer ends, the keepers and the clock inverter next to them,
and both pull-downs in one strip of the n row between them, with XS and XSN
each below the keeper node of its rail. CI runs along gn, CI_N along n1 and
MFY along n0. The two MFY_N devices stand on either side of the VGND node in
the middle of the strip and are joined by li1 on gn, with their pin on mid.
The long weak keepers are contacted just under p0, so that the li1 that runs
up from their contact to p1 does not lie along their wide poly, where a
second cut would fit. The two pfet fingers of each output inverter share the
output node, and their gates are joined in poly over the strip.

5.4 Function Check
------------------

The logic check of sign-off drives dp_sum through the vectors of its entry in
``signoff/datapath.toml``. In each cycle CK rises with every input low, one
branch is raised with its two inputs in each order, the inputs fall again,
and CK falls, as for dp_carry (Section 3.4).

5.5 Timing
----------

The arcs of dp_sum are those of dp_carry (Section 3.5): every data input has
a rising arc to each output it can raise, with the other input of its branch
high, and CK has a rising and a falling arc to each output. The delays at
53 ps and 3.4 fF are given in the following table, printed by
``make summary`` on 2026-12-20 at 22:10 UTC.

.. list-table:: dp_sum delays at 53 ps and 3.4 fF (ps)
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Arc
     - tt rise
     - tt fall
     - ss rise
     - ss fall
     - ff rise
     - ff fall
   * - CK to S
     - 126.8
     - 146.9
     - 186.8
     - 204.6
     - 95.2
     - 115.5
   * - CI to S
     - 116.2
     -
     - 171.7
     -
     - 87.0
     -
   * - CI_N to S
     - 117.0
     -
     - 173.0
     -
     - 87.5
     -
   * - MFY to S
     - 119.7
     -
     - 179.1
     -
     - 88.7
     -
   * - MFY_N to S
     - 119.1
     -
     - 178.0
     -
     - 88.2
     -
   * - CK to S_N
     - 126.6
     - 146.7
     - 186.5
     - 204.3
     - 95.1
     - 115.4
   * - CI to S_N
     - 116.8
     -
     - 172.7
     -
     - 87.4
     -
   * - CI_N to S_N
     - 116.4
     -
     - 172.0
     -
     - 87.1
     -
   * - MFY to S_N
     - 119.7
     -
     - 179.1
     -
     - 88.6
     -
   * - MFY_N to S_N
     - 119.1
     -
     - 178.1
     -
     - 88.2
     -

The carry inputs are the fastest, because CI and CI_N sit next to X and
arrive last in adder8. The output slews at the same point are 44 ps to 49 ps
at tt.

5.6 Loads and Leakage
---------------------

The pin capacitances and the leakage printed by the same run (``make
summary`` on 2026-12-20 at 22:10 UTC) are given in the following tables. MFY
is the largest data input, because it runs on n0 the whole length of the
pull-down strip, while the two MFY_N devices stand side by side and are
joined by a short li1.

.. list-table:: dp_sum input capacitance (fF)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pin
     - tt
     - ss
     - ff
   * - MFY
     - 3.85
     - 3.76
     - 3.91
   * - MFY_N
     - 2.71
     - 2.63
     - 2.78
   * - CI
     - 2.82
     - 2.78
     - 2.86
   * - CI_N
     - 3.13
     - 3.09
     - 3.17
   * - CK
     - 8.23
     - 8.13
     - 8.31

.. list-table:: dp_sum leakage (nW)
   :header-rows: 1
   :widths: 52 16 16 16

   * - State
     - tt
     - ss
     - ff
   * - precharge, every input low
     - 1.553
     - 8.952
     - 0.353
   * - evaluation, every input low
     - 1.648
     - 9.676
     - 0.385
   * - evaluated, S high (MFY_N, CI)
     - 1.282
     - 7.540
     - 0.323
   * - evaluated, S_N high (MFY, CI)
     - 1.282
     - 7.540
     - 0.323

The two evaluated states leak the same, because the two rails are drawn as
mirror images.

5.7 Noise Margins
-----------------

The domino benches hold a part for dp_sum, which steps through the four
states of (MFY, CI). A driving dp_carry makes CI and CI_N in the cascade,
and S and S_N each carry 5 fF, the D pin of a flip-flop and a short met3
wire. The hold and glitch benches work as for dp_carry. The sharing bench
runs the pairs of states (MFY, CI) 00 then 11 and 11 then 00 for S, and 10
then 01 and 01 then 10 for S_N: the first evaluation discharges the inner
node of a branch through its MF device, and the second raises only the
carry device above it. The results of the sign-off run of Section 4.7 are
given in the following table. Every row is met at every corner.

.. list-table:: dp_sum specification rows
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - cascade_dp_sum (vectors)
     - at most 0
     - 0
     - 0
     - 0
   * - hold_dp_sum_s (VDD)
     - at least 0.9
     - 0.977
     - 0.991
     - 0.951
   * - hold_dp_sum_s_n (VDD)
     - at least 0.9
     - 0.977
     - 0.990
     - 0.951
   * - glitch_dp_sum_s (VDD)
     - at most 0.1
     - 0.001
     - 0.008
     - 0.002
   * - glitch_dp_sum_s_n (VDD)
     - at most 0.1
     - 0.001
     - 0.008
     - 0.002
   * - sharing_dp_sum_s (VDD)
     - at most 0.1
     - 0.001
     - 0.007
     - 0.001
   * - sharing_dp_sum_s_n (VDD)
     - at most 0.1
     - 0.001
     - 0.008
     - 0.001

The inner node of each branch lies between its carry device and its MF
device and belongs to that branch alone, so X shares its charge with one
small node at most, and both outputs stay below 0.01 VDD at every corner.

6. The Adder Bit
================

One bit of a stage of adder8 is a dp_mf, a dp_carry and a dp_sum in one bit
row, with a dp_tap between each pair (Section 10.1). The figures of this
section were printed by ``make summary`` on 2026-12-20 at 22:10 UTC.

6.1 Area and Devices
--------------------

The size and device count of each slice, as ``make summary`` printed them
on 2026-12-20 at 22:10 UTC, are given in the following table, beside the
kit's full adder sky130_fd_sc_hd__fa_1. The device counts are the transistor
lines of the committed schematics and of the kit's netlist. The
last two columns give the width that each row of devices needs when its
strips stand at the diffusion spacing, with the side clearances and, in
dp_mf, its tie. The p row sets the width of every slice, and the n row of
dp_mf leaves the most room, 7.61 um.

.. list-table:: Area and devices of one bit
   :header-rows: 1
   :widths: 26 12 14 12 12 12 12

   * - Cell
     - Width (um)
     - Area (um\ :sup:`2`)
     - Devices
     - Sites
     - p row (um)
     - n row (um)
   * - dp_mf
     - 36.34
     - 148.27
     - 63
     - 79
     - 34.88
     - 28.73
   * - dp_carry
     - 16.56
     - 67.56
     - 24
     - 36
     - 15.43
     - 9.66
   * - dp_sum
     - 17.02
     - 69.44
     - 28
     - 37
     - 15.61
     - 12.56
   * - one bit
     - 69.92
     - 285.27
     - 115
     - 152
     -
     -
   * - sky130_fd_sc_hd__fa_1
     - 7.36
     - 20.02
     - 28
     - 16 (unithd)
     -
     -

One bit of the domino datapath takes 14.2 times the area and 4.1 times the
devices of fa_1, with the taps between the slices left out. Each gate has
eight devices of output stage, precharge and keeper beside its pull-down,
the slices are drawn to the rule table rather than the kit minimum, and
dp_mf repeats its inverters in each half (DR-15). The speed that this buys
is given in Section 6.2 and, for the carry, in Section 3.5.

6.2 Stage-1 Timing
------------------

Stage 1 of adder8 evaluates while CLK is low, half of the 5 ns period of the
200 MHz comparison clock. The figure below takes CLK to CK of dp_clkdrv, CK
to MFY of dp_mf, four CI to CO arcs of dp_carry in a ripple and CI to S of
dp_sum, which is one arc more than either real path of stage 1 (to c4, or
through c3 to S3). Each delay is read from the committed Liberty with the
output slew of the arc before as its input slew, starting at 53 ps on CLK.
CK drives its whole column, the rise capacitance of eight dp_mf and one
dp_dualrail with the wire of the clock bench (Section 8.5). Every other
load is the rise capacitance of the pins that the output drives in adder8
plus 5 fF of wire, with 5 fF of register on S. The figure was printed by
``make summary`` on 2026-12-20 at 22:10 UTC and is given in the following
table.

.. list-table:: Stage-1 evaluation on the rising rails (ps)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Arc
     - Load (fF, tt)
     - tt
     - ss
   * - dp_clkdrv CLK to CK
     - 253.62
     - 220.8
     - 297.7
   * - dp_mf CK to MFY
     - 10.41
     - 210.5
     - 332.5
   * - dp_carry CI to CO, bit 0
     - 9.46
     - 155.2
     - 236.2
   * - dp_carry CI to CO, bits 1 to 3
     - 9.46
     - 151.4 each
     - 229.8 each
   * - dp_sum CI to S
     - 10.00
     - 149.5
     - 226.6
   * - total
     -
     - 1190.2
     - 1782.6
   * - margin to 2500 ps
     -
     - 1309.8
     - 717.4

The complement rails take 1202.2 ps at tt and 1805.8 ps at ss, 694.2 ps
under 2.5 ns. CK reaches dp_mf with a slew of 147 ps at tt and 190 ps at
ss, so CK to MFY takes 18 ps and 35 ps more than at the grid's 53 ps. With
the plan's 0.15 ns for the setup of the register (Architecture, Section
4.1), stage 1 at ss takes about 1.96 ns on the complement rails, 544 ps
under half a period. It fits at both corners, and the pipeline bench on the
extracted macro is still to confirm it (DR-9).

7. dp_dualrail
==============

dp_dualrail makes the registered carry c4 dual-rail for stage 2 of adder8.
It takes D, a static signal from a flip-flop, and gives Q = D and Q_N = not
D, both low during precharge, as the carry in of bit 4. Each output is a
footed domino gate on CK with the differential-controlled keeper of dp_mf
(Section 4), and the complement D_N of the Q_N pull-down comes from a static
inverter inside the slice. As for A and B of dp_mf, the static complement is
safe only because D does not move while CK is high (DR-3). D changes just
after CLK rises, while CK is low, and holds through the next evaluation.

7.1 Pins
--------

The pins of dp_dualrail are listed in the following table. Every signal pin
is a met1 pad that a via1 can land on.

.. list-table:: dp_dualrail pins
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - static data, stable while CK is high
   * - CK
     - input
     - evaluation clock, high during evaluation
   * - Q, Q_N
     - output
     - D and its complement, dual-rail, both low during precharge
   * - VPWR, VGND
     - inout
     - supply and ground rails
   * - VPB, VNB
     - inout
     - n-well and substrate, tied by the tap slices

7.2 Devices
-----------

Each gate has the devices of a dp_mf gate, named with the suffix Q or QN,
and a pull-down of its data device next to X and its own foot next to VGND,
all 0.84/0.15. The other devices are listed in the following table.

.. list-table:: dp_dualrail pull-downs and inverters
   :header-rows: 1
   :widths: 30 18 16 36

   * - Devices
     - W/L (um)
     - Drives
     - Role
   * - MN_D, MN_FQ
     - 0.84/0.15
     - XQ
     - D, then the foot on CK
   * - MN_DN, MN_FQN
     - 0.84/0.15
     - XQN
     - D_N, then the foot on CK
   * - MN_ID, MP_ID
     - 0.42/0.15
     - D_N
     - complement of D
   * - MN_Y, MP_Y
     - 0.84/0.15, 0.42/0.15
     - Y
     - clock inverse for both keeper switches
   * - MN_OQ, MP_OQ0, MP_OQ1, MN_OQN, MP_OQN0, MP_OQN1
     - 0.84/0.15
     - Q, Q_N
     - output inverters, one nfet and two pfet fingers each, skewed toward
       the rising output as in dp_carry (Section 3.2)

The keepers have the sizes of dp_carry, K = 0.10 for the weak keeper and
0.395 for the strong one against one evaluation device. Each branch has one
off device above its foot, as the single-input gates of dp_mf do, so the
keeper study's worst branch of two off devices in parallel bounds it.

7.3 Layout
----------

dp_dualrail is 34 sites wide, 15.64 um by 4.08 um, 63.81 um\ :sup:`2` as the
lvs check reports it. The output inverter and precharge device of each rail
stand at the outer ends of the p row, where the two pfet fingers of each
inverter share the output node and their gates are joined in poly over the
strip. Between them one strip of 0.42 um devices holds both rails' keepers,
with Y between the two keeper switches, the pfet of the D inverter at its left
end and the pfet of the clock inverter at its right end. Each foot shares its
poly with the precharge device above it. D runs along gn and D_N along p0 and
n1. The gate of each P4 is contacted on mid, with the dynamic node, so that no
li1 pad at gp comes near the keeper-gate wire under the narrow strip. The last
break of the p row is the least diffusion spacing. It was chosen when the
slice was 30 sites wide, where a break on the column grid overran the width by
0.04 um.

7.4 Function Check
------------------

The logic check of sign-off drives dp_dualrail through the vectors of its
entry in ``signoff/datapath.toml``. D moves only while CK is low, and walks
0, 1 and 0, with one evaluation in each state, so that each output rises and
falls.

7.5 Timing, Loads and Leakage
-----------------------------

Q rises through the arc from CK when CK rises with D already high, and Q_N
when D is low. Both fall through the arc from CK when CK falls. D has no arc
and no setup or hold in the Liberty, for the reason given for A and B of
dp_mf (Section 4.5). The figures at 53 ps and 3.4 fF printed by ``make
summary`` on 2026-12-20 at 22:10 UTC are given in the following table.

.. list-table:: dp_dualrail delays from CK at 53 ps and 3.4 fF (ps)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Output
     - tt rise
     - tt fall
     - ss rise
     - ss fall
     - ff rise
     - ff fall
   * - Q
     - 120.6
     - 152.2
     - 180.2
     - 211.2
     - 89.2
     - 120.3
   * - Q_N
     - 125.6
     - 151.4
     - 189.7
     - 210.6
     - 91.8
     - 119.2

Q_N rises about 5 ps after Q at tt, and both are faster than the MF
outputs of dp_mf, whose branches hold two inputs in series above the foot.
The output slews at the same point are 44 ps to 50 ps at tt. The pin
capacitances and the leakage printed by the same run (``make summary`` on
2026-12-20 at 22:10 UTC) are given in the following tables. CK drives two
precharge devices, two feet and the clock inverter, 1.56 times the CK pin of
dp_carry.

.. list-table:: dp_dualrail input capacitance (fF)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pin
     - tt
     - ss
     - ff
   * - D
     - 3.14
     - 3.10
     - 3.17
   * - CK
     - 10.37
     - 10.21
     - 10.50

.. list-table:: dp_dualrail leakage (nW)
   :header-rows: 1
   :widths: 52 16 16 16

   * - State
     - tt
     - ss
     - ff
   * - precharge, D low
     - 1.552
     - 8.957
     - 0.351
   * - evaluated, D low
     - 1.251
     - 7.337
     - 0.308
   * - evaluated, D high
     - 1.274
     - 7.529
     - 0.313

7.6 Noise Margins
-----------------

The domino benches hold a part for dp_dualrail, with D low and high. Its
load in each bench is the fanout of c4 in adder8, the carry in of a
dp_carry and of a dp_sum on a second clock that falls 400 ps after CK. In
the cascade D walks 0, 1 and 0, changing 100 ps after CK falls, and the
errors are counted on Q, Q_N and the outputs of the loading dp_carry. The
hold, glitch and sharing parts work as for dp_mf (Section 4.7): D sits at
``noise`` times VDD when low and (1 - ``noise``) times VDD when high, each
glitch moves D away from its level, and the sharing run takes D from low to
high and from high to low. The results of the sign-off run of Section 4.7
are given in the following table.

.. list-table:: dp_dualrail specification rows
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - cascade_dp_dualrail (vectors)
     - at most 0
     - 0
     - 0
     - 0
   * - hold_dp_dualrail_q (VDD)
     - at least 0.9
     - 0.987
     - 0.996
     - 0.973
   * - hold_dp_dualrail_q_n (VDD)
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000
   * - glitch_dp_dualrail_q (VDD)
     - at most 0.1
     - 0.003
     - 0.011
     - 0.003
   * - glitch_dp_dualrail_q_n (VDD)
     - at most 0.1
     - 0.003
     - 0.004
     - 0.003
   * - sharing_dp_dualrail_q (VDD)
     - at most 0.1
     - 0.003
     - 0.010
     - 0.003
   * - sharing_dp_dualrail_q_n (VDD)
     - at most 0.1
     - 0.003
     - 0.004
     - 0.003

Every row is met at every corner. Q_N holds 1.000 VDD for the reason that
MFZ_N of dp_mf does: its off device is driven by D_N, which the inverter
holds near VGND whatever noise D carries.

8. dp_clkdrv
============

dp_clkdrv makes the two column clocks of adder8 from the block clock CLK.
The domino logic evaluates while CLK is low and precharges while CLK is
high, and the clocks are listed in the following table.

.. list-table:: Column clocks
   :header-rows: 1
   :widths: 12 44 44

   * - Clock
     - Edges
     - Drives in adder8
   * - CK
     - the complement of CLK: rises after CLK falls, falls after CLK rises
     - the footed gates, eight dp_mf and one dp_dualrail
   * - CKD
     - rises with CK, falls one delay chain after CK
     - the footless gates, eight dp_carry and eight dp_sum

CKD holds the footless gates in evaluation until their MF inputs and the
dual-rail carry in have precharged low, so that no footless gate sees a high
input while it precharges (Section 8.6). Every branch of a carry or sum
pull-down holds an MF term, so the carry chain precharges in parallel once
CKD falls. The late fall of CKD also keeps the footless outputs valid past
the rising edge of CLK, which is the hold margin of the registers that
capture them.

8.1 Pins
--------

The pins of dp_clkdrv are listed in the following table. CLK is a met1 pad,
and CK and CKD are met1 straps the length of their drivers.

.. list-table:: dp_clkdrv pins
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - block clock, high during precharge
   * - CK
     - output
     - clock of the footed gates, the complement of CLK
   * - CKD
     - output
     - clock of the footless gates, the complement of CLK with a late fall
   * - VPWR, VGND
     - inout
     - supply and ground rails, which also bias the n-well and the substrate

8.2 Devices
-----------

The driver is static CMOS. CK takes three inversions from CLK (I1, I2 and
I3). CKD takes three as well: I1, the NOR of CB and its delayed copy DB, and
I5. CKD rises as soon as CB rises, through the NOR's parallel nfets, and
falls only after DB has fallen too, so the two-inverter chain from CB to DB
sets the lag of CKD's fall behind CK's. Only the late edge runs through the
NOR's series pfets, so they need not be wide. Every device is 0.84 um wide,
and the groups are given in the following table.

.. list-table:: dp_clkdrv devices
   :header-rows: 1
   :widths: 22 16 16 14 32

   * - Group
     - n fingers
     - p fingers
     - L (um)
     - Nets
   * - I1
     - 3
     - 7
     - 0.15
     - CLK to CB
   * - I2
     - 4
     - 6
     - 0.15
     - CB to C2
   * - I3
     - 9
     - 18
     - 0.15
     - C2 to CK
   * - chain, first inverter
     - 1
     - 1
     - 0.15
     - CB to D1
   * - chain, second inverter
     - 1 (MN_DB)
     - 1
     - 1.05 (n), 0.15 (p)
     - D1 to DB
   * - NOR
     - 2 on CB, 2 on DB
     - two stacks of CB over DB
     - 0.15
     - CB, DB to W
   * - I5
     - 8
     - 12
     - 0.15
     - W to CKD

The late edge of the chain is D1 rising and DB falling, so its long channel
is in MN_DB alone, in the n row, which has room. Its length of 1.05 um sets
the lag, and it was chosen in a sweep on the extracted slice so that the lag
is about 500 ps at tt and stays above 330 ps at ff (Section 8.6). The slice
has 79 devices.

8.3 Layout
----------

dp_clkdrv is 90 sites wide, 41.40 um by 4.08 um, 168.91 um\ :sup:`2` as the
lvs check reports it. Its drivers need more p fingers than a slice between
two ties 28 um apart can hold, so the slice is drawn in two halves with a
well and substrate tie between them, as dp_mf is (DR-15). The left half
holds the delay chain, the NOR and I5, and the right half I1, I2 and I3, with
no device more than about 12.8 um from the inner tie or a slice edge. The
bulk terminals are VPWR and VGND, and the slice has no VPB or VNB pin. CB
crosses the tie on mid. CK and CKD each have met1 straps on n0 and p1 over
their fingers, with the CK pin on p1 and the CKD pin on n0.

8.4 Function Check
------------------

dp_clkdrv has no entry of its own in ``signoff/datapath.toml``. Its logic
check steps CLK through both levels, and CK and CKD must settle to the
complement of CLK.

8.5 Timing and Loads
--------------------

The arcs from CLK to CK and from CLK to CKD are negative unate. They are
characterised on a load grid of their own, six loads from 3.4 fF to 406 fF,
which holds the column loads (Section 11.1). The loads of the columns in
adder8 are the fall capacitances of the pins that each clock drives, from
the committed Liberty, plus the wire of the clock bench, 150 um of met3 to
the top row and 4.08 um of met2 for each of the eight bit rows (36.6 fF at
the sky130hd platform's 0.215 fF/um and 0.136 fF/um). The sum reads the
wire from the bench's own figures, so that the two can't drift apart. The loads and the
resulting edges, at a CLK slew of 48 ps, were printed by ``make summary``
on 2026-12-20 at 22:10 UTC from the Liberty in ``lib/`` and are given in
the following table.

.. list-table:: dp_clkdrv column loads and edges at 48 ps CLK slew (fF, ps)
   :header-rows: 1
   :widths: 12 12 12 16 16 16 16

   * - Corner
     - Clock
     - Load
     - Rise delay
     - Rise slew
     - Fall delay
     - Fall slew
   * - tt
     - CK
     - 252.1
     - 218.3
     - 146.7
     - 222.1
     - 104.6
   * - tt
     - CKD
     - 155.8
     - 239.4
     - 139.6
     - 735.4
     - 134.1
   * - ss
     - CK
     - 248.5
     - 294.9
     - 189.2
     - 319.9
     - 154.7
   * - ss
     - CKD
     - 154.7
     - 329.6
     - 182.4
     - 1079.0
     - 190.4
   * - ff
     - CK
     - 255.3
     - 178.4
     - 125.7
     - 168.9
     - 77.8
   * - ff
     - CKD
     - 156.8
     - 191.9
     - 118.6
     - 543.9
     - 104.5

The CLK pin takes 13.9 fF at tt, so CLK must come from a clock buffer of
its own outside the macro. CK rises 218 ps after CLK falls at tt and 295 ps
at ss, within the 0.3 ns that the plan allows the driver at ss
(Architecture, Section 4.1), and the stage-1 figure of Section 6.2 takes
this arc at its real load.

8.6 Clock Order
---------------

A footless gate that starts to precharge while one of its inputs is still
high fights its own pull-down and may lose its state. The clock bench
(``benches/clock.spice``, written by ``benches/decks.tcl``) shows that this
does not happen at any corner. It holds the extracted dp_clkdrv in the
clock row driving the columns of eight bit rows, each a dp_mf on CK and a
dp_carry and a dp_sum on CKD, with a dp_dualrail on CK that makes the carry
in of row 0 from D high. Each clock runs through an RC ladder of the wire
of Section 8.5, so that the bottom row sees its clock last. A and B take 10,
11, 00 and 01 up the rows, twice, so that every MF rail, both carry rails
and both sum rails rise somewhere, and each sum rail and the last carry
carry 5 fF of register. CLK falls at 1 ns and rises at 3.5 ns, with 80 ps
edges. The bench prints the figures in the following table, each a 50 %
crossing after CLK rises.

.. list-table:: Clock bench figures
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - mf_fall_ps
     - latest fall of a footed output that was high (MF rails and Q)
   * - ckd_fall_ps
     - earliest fall of CKD at a dp_carry
   * - order_ps
     - ckd_fall_ps less mf_fall_ps: how long every footless gate stays in
       evaluation after its inputs have precharged
   * - valid_ps
     - earliest fall of a footless output that was high: how long the
       outputs that the registers capture stay valid after CLK rises

The row ``clock_order`` of ``signoff/datapath.toml`` bounds order_ps at
every corner from below by 150 ps. The 50 % points leave the last MF
nfet still conducting and CKD's precharge pfet already on, because a
footless gate starts to precharge once CKD falls below VDD less the pfet's
threshold and an MF device stops once its gate falls below the nfet's
threshold, each about a quarter of VDD from the 50 % point, which is about
0.42 of a 20 % to 80 % slew. At ss the Liberty gives 73 ps for the fall
slew of MFY into its fanout (4.9 fF, at CK's slew of 155 ps) and 190 ps for
CKD's fall into its column, so the two edges take about 110 ps between
their 50 % points and the thresholds. The other 40 ps are kept for mismatch
between the two clock paths of the driver and for the resistance of the
real columns beyond the bench's ladder.

The results of the sign-off run of Section 4.7, and the other figures that
the bench prints there, are given in the following table.

.. list-table:: Clock bench results (ps)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - mf_fall_ps
     -
     - 426.5
     - 617.7
     - 323.2
   * - ckd_fall_ps
     -
     - 725.7
     - 1065.9
     - 536.8
   * - order_ps (row clock_order)
     - at least 150
     - 299.2
     - 448.2
     - 213.6
   * - valid_ps
     -
     - 904.2
     - 1328.3
     - 669.6

The order is met at every corner, and it is least at ff, 64 ps over the
margin. At tt the latest footed output is MFY of row 3 and the earliest
CKD fall is at row 7, next to the driver. The ladder of the columns moves
each by about 2 ps at most, so the order is set by the driver and the gates,
not by the rows. The footless outputs stay valid for at least 670 ps after CLK
rises, at ff, which is the hold margin that the registers of adder8 will
be set against. In the sign-off run, on the 8-core machine shared with
other runs, the bench at tt took 196 s of ngspice analysis for its 6 ns.

The bench is compared with a sum of Liberty delays at tt by ``make
compare`` (Section 11.6): CLK to CKD's fall at the CKD column load, less CLK
to CK's fall at the CK column load and the slowest footed output's fall
from CK at CK's slew. A CKD rise taken for its fall would make the order
negative, and a factor of two moves it by half.

9. Tap and End Slices
=====================

dp_tap and dp_end tie the n-well to VPWR and the substrate to VGND. Their pins
are VPWR and VGND, on the rails. The n-well tie lies in the n-well half of the
slice and the substrate tie in the other half, and each tie is filled with as
many cuts as fit at the table's spacing. The two slices are compared in the
following table, with the areas reported by the same sign-off run.

.. list-table:: Tap and end slices
   :header-rows: 1
   :widths: 16 12 18 54

   * - Slice
     - Sites
     - Area (um\ :sup:`2`)
     - Use
   * - dp_tap
     - 2
     - 3.75
     - tap column inside a row, at most 28 um from the next
   * - dp_end
     - 3
     - 5.63
     - each row end, with two columns of cuts in each tie

10. Routed Test Block
=====================

The routed test block proves the row slices in a real block, and sign-off's
routed check runs on it. It is a four-bit stage-1 column, one bit a row,
under a clock row: in each bit row a dp_mf makes the MF terms of the bit
from its pins A and B, a dp_carry makes the carry, and a dp_sum makes the
sum, and the carry chain runs from row to row. In the clock row dp_clkdrv
makes CK and CKD from the block pin CLK, and dp_dualrail makes the carry in
of bit 0 dual-rail from the block pin D, as it makes c4 in stage 2 of
adder8. CK drives the dp_mf slices and dp_dualrail, and CKD the footless
slices. The tiler (``macro/tiler.tcl``)
builds it in OpenROAD from the floorplan ``macro/testblock.fp`` and the netlist
``macro/testblock.v``, and ``macro/stream.py`` streams the GDS in KLayout with
each slice's own GDS in place of its LEF abstract. ``make block`` runs both.
The tiler will grow into the tiler of adder8, so the floorplan stays a
description that it reads.

10.1 Floorplan
--------------

A floorplan names the design, its netlist, the die margin around the rows and
the rows from the bottom up, each as its slices from left to right. A slice
written NAME:MASTER is an instance of the netlist, and a bare MASTER is a tap
or end that the tiler adds. Rows alternate N and FS, so that neighbouring rows
share a rail, and each slice lies at a location computed from the drawn widths
in the LEF. The rows of the test block are given in the following table.

.. list-table:: Rows of the test block
   :header-rows: 1
   :widths: 12 12 76

   * - Row
     - Orientation
     - Slices from left to right
   * - 4
     - N
     - dp_end, dp_clkdrv (clkdrv), dp_tap, dp_dualrail (dualrail), dp_end
   * - 3
     - FS
     - dp_end, dp_mf (mf3), dp_tap, dp_carry (carry3), dp_tap, dp_sum (sum3),
       dp_end
   * - 2
     - N
     - dp_end, dp_mf (mf2), dp_tap, dp_carry (carry2), dp_tap, dp_sum (sum2),
       dp_end
   * - 1
     - FS
     - dp_end, dp_mf (mf1), dp_tap, dp_carry (carry1), dp_tap, dp_sum (sum1),
       dp_end
   * - 0
     - N
     - dp_end, dp_mf (mf0), dp_tap, dp_carry (carry0), dp_tap, dp_sum (sum0),
       dp_end

The tiler measures the tie distance of every row before it places anything.
The ties are the slices of class CORE WELLTAP, which are dp_tap and dp_end,
and the ties drawn inside a logic slice, whose centres the build writes into
the slice model ``build/model/NAME.tcl``, at 18.15 um from the left edge of
dp_mf and 15.51 um from the left edge of dp_clkdrv. Neighbouring tie centres may stand at most 28 um apart, and each row
end at most 14 um from the nearest tie centre, so that every device lies
within 15 um of a tie (LU.2, LU.3). A floorplan that breaks either limit is
refused with the row and the gap. On the 0.46 um site grid the widest legal
tap spacing is 27.60 um, and the next, 28.06 um, is refused, as the tests
floorplan-ties-1 and floorplan-ties-2 show. floorplan-inner-1 to
floorplan-inner-9 do the same for a tie inside a slice. In the test block
the gaps of every bit row are 18.84 um, 18.65 um, 17.48 um and 18.17 um,
and the widest, 18.84 um, lies between the dp_end at the row's left end and
the tie of dp_mf, as the tiler prints and the test floorplan-ties-8 finds. In
the clock row the widest gap is 26.35 um, between the tie of dp_clkdrv and
the dp_tap after it. Without the dp_tap between dp_carry and dp_sum the gap
would be 34.73 um, which the test floorplan-ties-9 refuses.

10.2 Power, Pins and Routing
----------------------------

The met1 rails of the slices are the power grid's bottom layer. VPWR and
VGND straps on met4, 1.6 um wide at a 9.2 um pitch, reach the die edge and are
the block's supply pins, and each strap crossing a rail carries a stack of
via, via2 and via3 whose cut pitch keeps the table's spacing of the largest
cut (0.42 um). Signal pins are placed on met2 and met3 at the die edge.

Signal nets are routed on met2 and met3 under non-default rules that carry
the table's spacings (m1.2, m2.2 and m3.2) and the two-cut vias of
``lef/dp_vias.lef``, which ``tech/vias.tcl`` writes from the table. Every net
gets the two-cut via2 definitions. The nets that the floorplan names on its
``twocut`` line also get a two-cut via1 with its cuts along x, which lands on
a met1 pin bar or pad and reaches past a pad where the space allows. In the
test block these are every net but the four mfz nets, which run from MFZ of
each dp_mf to MFZ of its dp_carry. The MFZ pad of dp_carry stands 0.77 um
from its CI pad, and two neighbouring two-cut via1 need 0.815 um (0.66 um
of met1 and the m1.2 spacing of the table), so the carry keeps the two cuts
and MFZ keeps one. A non-default rule holds for a whole net, so the mfz net
has one cut at dp_mf too. A tiler run of 2026-12-20 with every net on two
cuts, not committed, left nine spacing violations, each between a carry-in
and an mfz net at those pads. The router
runs on two threads with a fixed seed, so that every machine routes the block
alike.

10.3 Sign-off of the Block
--------------------------

The routed check of ``signoff run signoff/datapath.toml`` on the working
tree (2026-12-20, started 21:46 UTC) passes on the block. Every slice is used
as now drawn, Magic's full rules and the KLayout deck of the PDK find no
violation, and LVS matches 563 devices. The block holds 33 instances (figure
``routed_instances``) on a die of 78.20 um by 23.12 um, the DIEAREA of the
DEF that ``make block`` writes. The router leaves no
violation, on two threads with its fixed seed, in about 1.5 minutes.

10.4 Single Cuts
----------------

``tech/cuts.py`` counts the connections of each cut layer, and among those
with a single cut the ones that could have held two. A connection is the set
of cuts that join one bottom shape to one top shape. A single cut could have
held two when an array of two cuts at the table's spacing, along x or along y,
fits inside both shapes with their enclosures and keeps the table's spacing
from every other cut and from the gate or diffusion it must avoid. The build
writes ``reports/cuts.csv``, and ``make check-cuts``, which ``make test``
runs, fails when any slice or the block has a single cut with room for two.
The counts of the report that the build of the sign-off run of Section 10.3
wrote (2026-12-20, 21:50 UTC) are given in the following table.

.. list-table:: Single cuts (``reports/cuts.csv``)
   :header-rows: 1
   :widths: 16 12 18 18 18

   * - Design
     - Layer
     - Connections
     - Single
     - Could hold two
   * - dp_carry
     - licon
     - 51
     - 33
     - 0
   * - dp_carry
     - mcon
     - 32
     - 30
     - 0
   * - dp_mf
     - licon
     - 118
     - 81
     - 0
   * - dp_mf
     - mcon
     - 60
     - 58
     - 0
   * - dp_sum
     - licon
     - 55
     - 38
     - 0
   * - dp_sum
     - mcon
     - 33
     - 31
     - 0
   * - dp_dualrail
     - licon
     - 47
     - 31
     - 0
   * - dp_dualrail
     - mcon
     - 31
     - 29
     - 0
   * - dp_clkdrv
     - licon
     - 135
     - 49
     - 0
   * - dp_clkdrv
     - mcon
     - 87
     - 85
     - 0
   * - dp_tap
     - licon, mcon
     - 2, 2
     - 0, 0
     - 0, 0
   * - dp_end
     - licon, mcon
     - 2, 2
     - 0, 0
     - 0, 0
   * - testblock
     - licon
     - 1116
     - 688
     - 0
   * - testblock
     - mcon
     - 600
     - 594
     - 0
   * - testblock
     - via
     - 155
     - 8
     - 0
   * - testblock
     - via2
     - 150
     - 0
     - 0

The licon count of dp_carry agrees with a count from its description, which
the test cuts-slices-1 compares with the counter's output. The 18
diffusion nodes of the 0.84 um devices have two cuts each, and the 14 nodes of
the 0.42 um devices and the 19 gate contacts have one each, which makes 51
connections of which 33 are single. The single mcons of the slices sit on li1
pads one cut wide. The 8 single vias of the block lie on the mfz nets, two
on each, one at the MFZ pad of dp_carry and one at the MFZ bar of dp_mf.
Each counts as unable to hold two, because the router's met2 landing is one
cut wide, although the bar of dp_mf has room for two. They are the
shortfall that the router leaves (Section 10.2), and they stand in
``signoff/pending`` as ``brief:two_cut_via1_inputs`` until the MFZ and CI
pads of dp_carry are respaced. Rails that
run across abutting slices merge their mcons into one connection for each
rail, which is why the block has fewer mcon connections than its slices added
up.

The count is also judged by a planted fault (DR-8). The patch
``tests/faults/one_cut_removed.patch`` removes the upper of the two licon cuts
of net NB at MN_MFYN in dp_carry and leaves the diffusion, li1 and met1 as
drawn. Sign-off lists it as a fault of ``make check-cuts``, which must then
report the remaining cut as having room for two. The test
``tests/test_fault_cut.tcl`` signs off a clean and a patched copy of the
project and compares every verdict of the two reports, which must be equal.
The LEF, schematic and Verilog model of dp_carry must be unchanged, and the
single licon count must rise by one in dp_carry and by four in the block.

10.5 Transient of the Extracted Block
-------------------------------------

One transient of the extracted block is timed, so that the CI budget of the
macro (DR-7) can be set from run counts. ``macro/extract.tcl`` extracts the
block GDS flat in Magic with capacitance only, as the macro will be judged,
and ``benches/testblock_tt.spice`` clocks it at 200 MHz at tt, 1.80 V and
25 C, with the combined models of the PDK and one thread. CLK is high for
the first half of each cycle, and dp_clkdrv in the block makes CK and CKD
from it. D, which dp_dualrail makes into the carry in of bit 0, and A and B
change 1 ns into precharge and hold through the evaluation. The four cycles
add F + 0 + 1 and F + 0 + 0, where every bit propagates and the carry
ripples through all four rows on CO and then on CO_N, 0 + 0 + 1, where
every bit kills, and F + 1 + 0, where bit 0 generates. ``make time-block``
(``benches/time_testblock.tcl``) runs both, fails when any of the 40 output
levels or the four delays is wrong or when the deck's block instance does
not list the netlist's ports, and prints the figures. The run of
2026-12-20 at 22:13 UTC, on the 8-core machine after the sign-off run of
Section 10.3 had finished, on the block that its build had routed, gave the
figures in the following table.

.. list-table:: Timed transient of the test block (tt)
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Devices, extracted capacitors
     - 563, 3423
   * - Simulated time, time step, largest step
     - 22.5 ns, 2 ps, 10 ps
   * - Extraction
     - 1.2 s
   * - ngspice, wall
     - 45.3 s
   * - of which the transient analysis
     - 30.5 s
   * - CLK to CO, four-bit ripple (cycle 1)
     - 1030.4 ps
   * - CLK to CO_N, four-bit ripple (cycle 2)
     - 948.3 ps
   * - CLK to S_N3 (cycle 1), CLK to S3 (cycle 2)
     - 1024.0 ps, 950.3 ps

The delays run from CLK falling, through dp_clkdrv, dp_mf or dp_dualrail,
four carries and the sum, to 0.9 V. Each output drives its block pin only.
The stage-1 figure of Section 6.2 holds one arc more, the sum after the
fourth carry, with wire loads of its own. About 5 s of each ngspice run
loads the models, which every process pays once.


11. Characterisation
====================

The Liberty views ``lib/datapath_tt.lib``, ``lib/datapath_ss.lib`` and
``lib/datapath_ff.lib`` are characterised by ``char/char.tcl``, which
``make liberty`` runs. It first runs ``signoff extract
signoff/datapath.toml``, so that every figure comes from the same extracted
netlist (``build/extracted/``) that sign-off simulates again. It then writes
one ngspice deck for each output of each cell at each corner, holding every
arc to that output over the whole grid, and one deck for the pin
capacitances and leakage. Each deck loads the combined models of the PDK
once and steps through its points with ``alter`` and ``tran`` in a control
block. The decks run with one thread each, a fixed seed and their own run
folder under ``build/char/``, as many at once as the machine has cores. A
measure that fails, an ngspice error, a missing point, an output that does
not reach its rail, or an output slew past the grid's largest input slew
stops the run with no Liberty written.

11.1 Corners and Grid
---------------------

The corners are read from the locked limits file
(``signoff/datapath.limits.toml``), and are listed in the following table
with the operating-condition name that each Liberty carries.

.. list-table:: Characterisation corners
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Operating conditions
   * - tt
     - tt
     - 1.80
     - 25
     - tt_025C_1v80
   * - ss
     - ss
     - 1.60
     - 100
     - ss_100C_1v60
   * - ff
     - ff
     - 1.95
     - -40
     - ff_n40C_1v95

Every table uses the kit's own grid, seven input slews from 10 ps to 1.5 ns
and six loads from 0.5 fF to 60 fF, so that the grid point of Section 3.5 is
one of its points. An input edge is a straight ramp whose 20 % to 80 % time
is the index slew. The inputs that are not the related pin switch with a
50 ps slew, 1 ns apart, and the measured edge follows the last of them by
1 ns. For the precharge arc the inputs fall only once the output has
settled into its load, so that the energy of the rise stays out of the
precharge energy. Only the measured output takes the grid's load, and the
other outputs keep 1 fF, so that an output that rises beside it, as both MF
terms of dp_mf do, adds no second load's charge to the arc's energy.

dp_clkdrv drives whole columns, so its tables use a grid of their own, the
same seven slews and six loads from 3.4 fF to 406 fF (3.4 fF, 8.8 fF, 23 fF,
60 fF, 156 fF and 406 fF), under the templates ``clock_delay_grid`` and
``clock_energy_grid``. Its arcs are negative unate: an output rises as CLK
falls and falls as CLK rises, and the transient runs 1 ns longer than for
the other slices, so that CKD's late fall lies inside it.

11.2 Energy and Leakage
-----------------------

Energies are taken from the supplies (VPWR and VPB) over the edge, less the
current that flowed just before it, and less the load's C times VDD squared
where the output rises. An input pin carries the energy of its own edges
with every other input low and CK high, which switch no output. MFZ is the
exception, because its rise alone makes CO rise, so that energy stays in the
arc to CO and MFZ's rise energy is zero. In dp_mf, dp_dualrail and
dp_clkdrv every edge of the clock switches an output, so the clock pin
carries no energy and the arcs from it carry all that its edges draw, as
sign-off's arcs check simulates them. Each arc carries the energy of its
event less the related pin's own energy for that edge. Small negative pin
energies at some inputs are charge that the input's coupling returns to the
supply. Leakage is the supply current of a DC operating point with the
inputs at their levels, times VDD. The characteriser checks that each
output sits at the rail that its function gives in that state, because a
dynamic node could settle on the wrong side.

11.3 Sign-off Settings
----------------------

The entry of dp_carry in ``signoff/datapath.toml`` carries three settings
for its dynamic logic, each given in the following table with its reason.

.. list-table:: Sign-off settings of dp_carry
   :header-rows: 1
   :widths: 16 34 50

   * - Setting
     - Value
     - Reason
   * - ``precharge``
     - ``!CK``
     - The inputs may only rise while CK is high. An input that falls in
       evaluation leaves the output high, which no combinational function
       states.
   * - ``legal``
     - no pair with both rails high, and never MFZ with MFY
     - Both rails of a pair are never high together, and MFZ and MFY come
       from one dp_mf (A and B, A xor B). Without it, states that the macro
       never makes would stand as side states of the arcs.
   * - ``vectors``
     - one input rising at a time, in the orders of the arcs
     - A footless gate must see every input low while CK is low (DR-3), and
       each arc must be simulated with its side inputs already high, as
       the characteriser measures it.

Sign-off simulates again the data arcs, the pin capacitances, three of the
four leakage states and the energies of the input pins but MFZ. It does not
simulate the arcs from CK, whose sequences its vectors can't show, nor the
energies of MFZ, CK and the output arcs. Section 11.6 compares those figures
with a hand calculation or a second simulation.

dp_sum has the same three settings for the same reasons, with ``legal``
barring only a pair with both rails high, because MFY and CI come from
different slices. dp_mf has two, given in the following table.

.. list-table:: Sign-off settings of dp_mf
   :header-rows: 1
   :widths: 16 34 50

   * - Setting
     - Value
     - Reason
   * - ``precharge``
     - ``!CK``
     - A and B must not move while CK is high. A move while CK is high
       would discharge the gate of the new value after the other rail had
       risen, and both rails of a pair would be high (DR-3).
   * - ``vectors``
     - A and B move only while CK is low, through 00, 10, 11, 01 and 00
     - Each output rises and falls, and each arc from CK is shown in every
       state of A and B that makes it rise, so that sign-off simulates the
       slowest one, as the characteriser measures it.

dp_mf has no ``legal`` setting, because every state of A and B is legal.
Sign-off simulates again its arcs from CK, whose vectors show them, with
their energies, its pin capacitances and its leakage.

dp_dualrail has the two settings of dp_mf for the same reasons, with D
walking 0, 1 and 0 while CK is low. dp_clkdrv is static and has no entry:
its logic check steps CLK through both levels, and sign-off simulates again
both arcs, their energies, the CLK pin capacitance and both leakage states.
The clock order, which no Liberty figure states, is the row
``clock_order`` of the clock bench (Section 8.6).

11.4 Verilog Delays
-------------------

The Verilog model of each slice is written by ``char/verilog.tcl`` from the
slice description and the committed tt Liberty. Each arc gets one delay in
its ``specify`` block, the table value at 53 ps and 3.4 fF rounded to 1 ps.
An arc that only rises gets one value for both edges. The model is read from
the committed Liberty rather than the one just built, so that it is the same
on every machine, and sign-off's rebuilt check holds the committed Liberty
within 1 % of the rebuilt one.

11.5 Run Time
-------------

``make views`` ran the 51 ngspice decks of dp_carry, dp_sum, dp_mf,
dp_dualrail and dp_clkdrv at three corners in 713.6 s on 8 jobs on
2026-12-20, finishing at 21:41 UTC, on the 8-core machine of Section 10.5
shared with other runs, against 271.1 s for the 33 decks of the first three
slices in the CI run of commit 1256cc7. Most of it is the 5 ps step limit of the
tables with loads up to 8.8 fF, and the decks of dp_mf are the longest,
with four outputs and the largest netlist. CI prints the time of its own run
after the step minutes, and the whole build step includes it.

11.6 Comparisons
----------------

Each kind of figure in the Liberty that sign-off does not simulate again is
compared at the grid point of 53 ps and 3.4 fF at tt with a hand calculation
or a second simulation. ``make compare`` (``char/compare.tcl`` with
``char/handcalc.tcl``) runs the comparisons and fails on any figure outside
its band. The tests of ``tests/test_compare.tcl``, which ``make test`` runs,
make the same run and print its table. The run of 2026-12-20 at 22:40 UTC
on the Liberty in ``lib/`` gave the figures in the following table.

.. list-table:: Liberty figures against a second method (tt)
   :header-rows: 1
   :widths: 36 14 14 12 24

   * - Figure
     - Liberty
     - Comparison
     - Ratio
     - Band
   * - Energy of one cycle (pJ)
     - 0.0842
     - 0.0722
     - 0.858
     - 0.7 to 1.4
   * - CK pin fall energy (pJ)
     - 0.0187
     - 0.0148
     - 0.792
     - 0.7 to 1.4
   * - CK pin rise energy, share of its fall
     - -0.0019
     -
     - -0.104
     - below 0.2
   * - Leakage, CO high (nW)
     - 1.2478
     - 1.2478
     - 1.000
     - 10 %
   * - CK rise to CO, delay (ps)
     - 125.2
     - 125.3
     - 1.000
     - 5 % or 2 ps
   * - CK fall to CO, delay (ps)
     - 143.0
     - 143.0
     - 1.000
     - 5 % or 2 ps
   * - CK rise to CO_N, delay (ps)
     - 126.7
     - 126.6
     - 0.999
     - 5 % or 2 ps
   * - CK fall to CO_N, delay (ps)
     - 145.0
     - 145.0
     - 1.000
     - 5 % or 2 ps

The cycle is CK rising, MFZ rising so that CO rises into the load, MFZ
falling and CK falling. Its Liberty energy is the sum of the pin and arc
energies of those edges and the load's C times VDD squared. The hand
calculation charges each node that swings once from VDD over its swing:
XA, CO with the load, Y, and ZA and ZB, which the pass devices pull down to
about 0.7 V only. Each node's capacitance is the extracted wire
capacitance, the gate capacitance (Cox times W times L from the oxide
thickness of the kit's models) and the junction capacitance of the drains
and sources on it, from the kit's junction parameters for that device bin,
averaged over the swing. The hand figure leaves out short-circuit current,
the keeper's fight while XA falls and the gate overlap capacitance, which
all add to the simulated energy, so it reads low. CK falling alone charges
Y and lifts ZA and ZB, while CK rising draws nothing from the supply, so the
rising edge must stay below a fifth of the falling one and the two edges
can't stand exchanged. The leakage state with CO high, which sign-off does
not simulate again, is compared with a plain ``.op`` deck. The arcs from CK
are compared with a plain transient deck of their own, with both side states
of each arc, and the output slews are compared the same way (within 0.5 %).
Exchanging cell_rise and cell_fall, or the two transitions, of the arcs from
CK fails the comparison (tests real-clock-2 and real-clock-3).

The comparisons run on dp_carry only. dp_mf and dp_sum carry the same kinds
of figure, made by the same decks and procedures, so each kind is compared
once. The arcs from CK of dp_mf, which CK takes with A and B set before it
rises, are a task kind of their own, and sign-off's arcs check simulates
them again at every corner. The stage-1 figure of Section 6.2 is compared
with a reading of the committed Liberty by hand in the tests
summary-hand-1 to summary-hand-3, which also fail on the falling table of
the clock arc or on twice or half the total.

The clock bench's figures (Section 8.6) are not Liberty figures, and sign-off
judges only the order. ``make compare`` runs the bench at tt on the
extracted slices with a deck of its own and sets its three times beside a
sum of Liberty delays (``char::clock_order``): CLK to CK's fall at the CK
column load plus the slowest footed output's fall from CK at CK's slew, CLK
to CKD's fall at the CKD column load, and their difference. The band is
15 %, because the sum lumps each column without its resistance and reads
the footed outputs at CK's slew at the driver. The same run of 2026-12-20
at 22:40 UTC gave the figures in the following table.

.. list-table:: Clock bench against the Liberty sum (tt, ps)
   :header-rows: 1
   :widths: 40 15 15 12 18

   * - Figure
     - Liberty sum
     - Bench
     - Ratio
     - Band
   * - CLK rise to the last footed fall
     - 415.4
     - 426.5
     - 1.027
     - 15 %
   * - CLK rise to the first CKD fall
     - 735.4
     - 725.7
     - 0.987
     - 15 %
   * - clock order
     - 319.9
     - 299.2
     - 0.935
     - 15 %

CKD's rise taken for its fall makes the Liberty order negative, and the
comparison fails (test real-order-2). Twice or half the order lies outside
the band.

``make compare`` also runs the carry chain bench of ``benches/chain.tcl`` at
tt, eight extracted dp_carry in a ripple with each carry loaded by the next
dp_carry and a dp_sum, and sets the largest step per bit of each rail beside
the Liberty's arc from CI (CI_N), read at the chain's own CI slew and at the
rise capacitance of the dp_carry and dp_sum pins on the carry net. The band
is 15 %, as for the clock order, because the chain's edges are not ramps and
its loads are gates rather than fixed capacitors. The chain's precharge time
is set beside the Liberty's CK fall arc at the chain's CK slew (Section 3.8)
and the fall capacitance of the carry net, plus 40/60 of the arc's fall
transition for the way from 0.5 VDD to 0.1 VDD on a linear ramp, the larger
of CO and CO_N. Its energy per bit and cycle is set beside the sum of the
Liberty energies that one bit spends in a cycle: CK's own rise and fall
energy, the carry pin's and the side inputs' own energies, the evaluating
arc and the CK fall arc, and the load's C·VDD², which the Liberty energies
leave out. The band of the energy is 10 %, which fails if the load's charge
or CK's own energy is left out or counted twice. ``make compare`` on
2026-12-20 at 22:40 UTC gave the figures in the following table.

.. list-table:: Carry chain against the Liberty (tt)
   :header-rows: 1
   :widths: 40 15 15 12 18

   * - Figure
     - Liberty
     - Chain
     - Ratio
     - Band
   * - CI rise to CO, per bit (ps)
     - 123.9
     - 126.0
     - 1.017
     - 15 %
   * - CI_N rise to CO_N, per bit (ps)
     - 131.7
     - 132.1
     - 1.003
     - 15 %
   * - Precharge, CK fall to CO_N at 0.1 VDD (ps)
     - 171.2
     - 184.8
     - 1.079
     - 15 %
   * - Energy per bit and cycle (fJ)
     - 92.79
     - 93.93
     - 1.012
     - 10 %
