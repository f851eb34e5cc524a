.. ---------------------------------------------------------------------------
.. keeper_study.rst: keeper sizing of dp_carry on extracted netlists
.. ---------------------------------------------------------------------------

=========================
Keeper Study for dp_carry
=========================

1. Keeper Circuit
=================

Each rail of dp_carry is a footless domino gate with the differential-controlled
keeper of the keeper paper ("A Low Power Domino with
Differential-Controlled-Keeper", Section III, Fig. 6). The weak keeper P5 is
gated by the output and holds X from the end of precharge. The strong keeper P2 is gated by node Z.
While the output stays low, the switch P3 passes the local inverted clock Y to
Z, so P2 turns on during the evaluation. When X falls, P4 pulls Z to VPWR and
turns P2 off. The devices of the two rails are given in the following table.

.. list-table:: Keeper devices of dp_carry
   :header-rows: 1
   :widths: 14 18 18 14 36

   * - Device
     - CO rail
     - CO_N rail
     - W/L (um)
     - Type
   * - P1 precharge
     - MP_PA
     - MP_PB
     - 0.84/0.15
     - pfet_01v8
   * - P5 weak keeper
     - MP_KWA
     - MP_KWB
     - 0.42/0.75
     - pfet_01v8_hvt
   * - P2 strong keeper
     - MP_KSA
     - MP_KSB
     - 0.42/0.19
     - pfet_01v8
   * - P3 switch
     - MP_SA
     - MP_SB
     - 0.42/0.15
     - pfet_01v8
   * - P4 release
     - MP_DA
     - MP_DB
     - 0.42/0.15
     - pfet_01v8
   * - Evaluation
     - MN_MFZ, MN_CI, MN_MFY
     - MN_MFZN, MN_CIN, MN_MFYN
     - 0.84/0.15
     - nfet_01v8

The keeper ratio is K = (W/L) of the keeper over (W/L) of one evaluation
device (keeper paper, Section IV). The drawn keepers give K = 0.100 for P5 and
K = 0.395 for P2. The paper uses 0.1 and 0.4.

Since the sizing study, each output inverter has two pfet fingers of
0.84/0.15 (MP_OA0 and MP_OA1 on CO, MP_OB0 and MP_OB1 on CO_N) against one
nfet of 0.84/0.15 (MN_OA, MN_OB), where it had one pfet of 0.84/0.15 (Sizing
Study for dp_carry, Section 5). The evaluation devices and the keepers kept
their sizes.

2. Method
=========

Every figure of this study comes from one run of ``make study``
(``benches/keeper_study.tcl``) on 2026-12-20 at 22:37 UTC, 306 ngspice runs in
1084 s, eight at a time on a machine shared with other runs. The run used
dp_carry with two output pfet fingers, and dp_mf as redrawn to the rule
table's li1 spacing (datasheet, Section 4.3) with two output pfet fingers as
well. It replaces the run of 18:47 UTC the same day on the drawing with one
output pfet, and the sections below say where a conclusion moved. The run
extracts dp_carry and dp_mf with ``signoff extract``, as sign-off does, and
makes variants of the extracted netlists by editing the keeper and pull-down
devices. A resized keeper keeps the parasitic capacitance of the drawn one, so
the sweeps away from the drawn size are estimates. A cut strong keeper is the DR-6 fault: P3's drain moves to
a net of its own and P2's gate stays on P4's drain. The hold and glitch
figures are those of the sign-off benches (datasheet Section 3.7), run at each
corner's process and supply. The hold bench runs at 125 C and the glitch bench
at the corner's own temperature. The levels are read from the locked
specification rows: an off-input noise of 0.33 VDD, and a glitch of 0.6 VDD
peak and 200 ps base.

The hold bench steps through the six legal states of the carry inputs, each
for 1 us of evaluation. An input that is on sits at VDD and one that is off at
the noise level. X is the least voltage of the dynamic node of the output that
must stay low, as a share of VDD.

The leakage decks find their operating point by ngspice's spice3 gmin
stepping in 20 steps (``.option gminsteps=20``) in place of the default
dynamic gmin stepping. Dynamic stepping failed at ff and -40 C on this
netlist before true gmin stepping found the point, and the study's log check
rejects that warning. The twelve leakage decks of the run were run again
without the option on 2026-12-20 at 22:46 UTC. Dynamic stepping failed only
in the ff deck at -40 C with the pfet_01v8 weak keeper, and every leakage
figure agreed with that of the run to within 0.01 %.

Two figures that sign-off does not simulate again are checked against a
second simulation by the tests of the study, which passed on 2026-12-20 at
22:47 UTC. The late-input delay of the drawn cell at tt, 101.2 ps, lies
1.7 % from the CI to CO arc of the tt Liberty of 21:41 UTC the same day at
the same slew and load, 103.0 ps (test study-late-1). The level of Z 1 ns
into the evaluation at ss, 0.661 V, lies 0.002 V above the 0.659 V of a
single pfet_01v8 switch passing 0 V into 2 fF (test study-gate-1).

3. Gate Level of the Strong Keeper
==================================

P3 is a PMOS, so Z falls only slowly towards \|Vtp\| and P2 is weak early in
the evaluation (DR-10). The level of Z over a CO-holding evaluation with
inputs at 0 V and 125 C is given in the following table.

.. list-table:: Z after CK is high, drawn keepers, 125 C
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - 100 ps
     - 1 ns
     - 100 ns
     - 1 us
   * - tt
     - 0.873 V
     - 0.599 V
     - 0.327 V
     - 0.317 V
   * - ss
     - 0.971 V
     - 0.661 V
     - 0.358 V
     - 0.291 V
   * - ff
     - 0.769 V
     - 0.521 V
     - 0.341 V
     - 0.341 V

At ss the design review's simulation of one pfet_01v8 switch gave 1.09 V,
0.70 V, 0.38 V and 0.29 V at the same times. The extracted cell agrees within
0.04 V from 1 ns on, and is lower at 100 ps because its Y is driven by the
cell's own inverter.

4. Weak Keeper
==============

The weak keeper alone must hold X against leakage at 125 C with every input at
0 V, at every corner. P5 was swept in length at W = 0.42 um with P2 cut. X at
the end of each 1 us evaluation is given in the following table.

.. list-table:: Weak keeper alone, inputs at 0 V, 125 C
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - W/L (um)
     - K
     - End of evaluation, every corner
     - Least X, CO
     - Least X, CO_N
   * - 0.42/0.5
     - 0.150
     - 1.000
     - 0.993 (tt)
     - 0.912 (ss)
   * - 0.42/0.75
     - 0.100
     - 1.000
     - 0.996 (ss)
     - 0.917 (ss)
   * - 0.42/1.0
     - 0.075
     - 1.000
     - 0.997 (ss)
     - 0.920 (ss)
   * - 0.42/1.5
     - 0.050
     - 1.000
     - 0.998 (ss)
     - 0.926 (ss)

Every length holds X at VDD against leakage. The least X of CO_N is set by
charge sharing, not by leakage (Section 9). The length was then chosen with
P2 in place, from the least X at the noise level and the late-input delay of
Section 7, which are given in the following table.

.. list-table:: Weak keeper with the drawn P2, noise 0.33 VDD, 125 C
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - W/L (um)
     - K
     - Least X, every row and corner
     - Late CI to CO at ss
     - Penalty at ss
   * - 0.42/0.5
     - 0.150
     - 0.918 (CO_N, ss)
     - 151.8 ps
     - 6.8 ps
   * - 0.42/0.75
     - 0.100
     - 0.923 (CO_N, ss)
     - 153.6 ps
     - 8.5 ps
   * - 0.42/1.0
     - 0.075
     - 0.926 (CO_N, ss)
     - 156.9 ps
     - 11.8 ps
   * - 0.42/1.5
     - 0.050
     - 0.933 (CO_N, ss)
     - 166.6 ps
     - 21.6 ps

A longer P5 loads CO with more gate, so it slows the evaluation, while it adds
capacitance to X and so raises the least X a little. The study finds no
length that is better in both. The drawn 0.42/0.75 um (K = 0.100) is kept. A
shorter keeper saves 1.8 ps at ss for 0.0043 VDD less margin, and a longer one
gains 0.0038 VDD for 3.3 ps more.

P5 is drawn in pfet_01v8_hvt. The same size in pfet_01v8 was run beside it,
with the results given in the following table. The leakage is that of the
cell held evaluated with CO high, where P5 of the fallen gate is off across
VPWR and XA.

.. list-table:: P5 in pfet_01v8_hvt and in pfet_01v8, 0.42/0.75 um
   :header-rows: 1
   :widths: 10 14 19 19 19 19

   * - Corner
     - P5
     - Leakage, corner temperature
     - Leakage, 125 C
     - Least X at 0.33 VDD, CO
     - Late CI to CO
   * - tt
     - hvt
     - 1.248 nW
     - 134.126 nW
     - 0.973
     - 101.2 ps
   * - tt
     - standard
     - 1.248 nW
     - 134.125 nW
     - 0.974
     - 102.1 ps
   * - ss
     - hvt
     - 7.335 nW
     - 22.272 nW
     - 0.983
     - 153.6 ps
   * - ss
     - standard
     - 7.335 nW
     - 22.271 nW
     - 0.983
     - 155.5 ps
   * - ff
     - hvt
     - 0.304 nW
     - 892.670 nW
     - 0.942
     - 73.8 ps
   * - ff
     - standard
     - 0.304 nW
     - 892.668 nW
     - 0.944
     - 74.0 ps

The threshold of P5 changes the cell's leakage by at most 0.002 nW, because
a 0.75 um keeper leaks far less than the rest of the cell. The hold margins
differ by at most 0.002 VDD. The hvt keeper fights a late input less and is
1.9 ps faster at ss, so it is kept. The tt leakage with CO high, 1.248 nW,
agrees with the Liberty's 1.2478 nW for the same state (test study-leak-1).
Every leakage figure of the table is 1.37 to 1.44 times that of the drawing
with one output pfet in the run of 18:47 UTC.

5. Strong Keeper
================

P2 is sized on the worst branch at ff and 125 C. In dp_carry this is the CO
gate with CI on and MFZ and MFY off: two off devices in parallel, as in the
MFZ_N gate of dp_mf. P2 was swept with the drawn P5 and the noise level of
0.33 VDD. The least X of each output is given in the following table.

.. list-table:: Strong keeper sweep, noise 0.33 VDD, 125 C
   :header-rows: 1
   :widths: 16 10 12 12 12 12 12 14

   * - W/L (um)
     - K
     - CO tt
     - CO_N tt
     - CO ss
     - CO_N ss
     - CO ff
     - CO_N ff
   * - 0.42/0.25
     - 0.300
     - 0.969
     - 0.924
     - 0.982
     - 0.921
     - 0.931
     - 0.928
   * - 0.42/0.19
     - 0.395
     - 0.973
     - 0.926
     - 0.983
     - 0.923
     - 0.942
     - 0.931
   * - 0.42/0.15
     - 0.500
     - 0.975
     - 0.927
     - 0.984
     - 0.924
     - 0.950
     - 0.934
   * - 0.55/0.15
     - 0.655
     - 0.976
     - 0.928
     - 0.984
     - 0.925
     - 0.959
     - 0.937
   * - 0.84/0.15
     - 1.000
     - 0.977
     - 0.931
     - 0.983
     - 0.926
     - 0.969
     - 0.940

Every size meets the 0.9 VDD row at nominal. The size was chosen against
device mismatch at ff, the corner where the CO gate has the least margin.
Thirty mismatch samples (seeds 1 to 30) of the three smallest sizes gave the
following figures.

.. list-table:: Mismatch at ff, noise 0.33 VDD, 125 C, 30 samples
   :header-rows: 1
   :widths: 16 10 12 12 12 12 12 14

   * - W/L (um)
     - K
     - CO mean
     - CO sigma
     - CO least
     - CO_N mean
     - CO_N sigma
     - CO_N least
   * - 0.42/0.25
     - 0.300
     - 0.927
     - 0.0142
     - 0.887
     - 0.926
     - 0.0048
     - 0.904
   * - 0.42/0.19
     - 0.395
     - 0.939
     - 0.0118
     - 0.906
     - 0.930
     - 0.0029
     - 0.919
   * - 0.42/0.15
     - 0.500
     - 0.948
     - 0.0099
     - 0.920
     - 0.933
     - 0.0023
     - 0.927

The rule is the smallest P2 whose mean less three sigmas stays at or above
0.9 VDD. At K = 0.300 one sample fell to 0.887 VDD and the mean less three
sigmas is 0.884 VDD. At K = 0.395 the mean less three sigmas is 0.904 VDD, so
the drawn 0.42/0.19 um is kept. This is 0.003 VDD less than on the drawing
with one output pfet (0.907 VDD in the run of 18:47 UTC), because the sigma
of CO grew from 0.0094 VDD to 0.0118 VDD while the mean rose by only
0.004 VDD. The reviewer's estimate of a ratio near 1 is not needed on the
extracted cell.

5.1 Worst Branch of dp_mf
-------------------------

The MFZ_N gate of dp_mf has the keepers of dp_carry, and its pull-down is two
devices in parallel, each with its own foot on CK. Their gates are A_N2 and
B_N2, which the slice makes with its own inverters. The hold bench drives only
A and B, so these gates sit at a rail and the bench never loads this branch.
It was measured on a copy of the extracted netlist in which the gates of both
pull-down devices are moved to a node held at 0.33 VDD. A and B are held at
VDD, and CK is high for 1 us at 125 C after one precharge. For the weak keeper
alone, P3 of MFZ_N is cut as in the DR-6 fault. The least XZN is given in the
following table beside the CO gate of dp_carry at the same noise level
(Section 6). The figures are from the run of ``make study`` on 2026-12-20 at
22:37 UTC, on dp_mf with two output pfet fingers.

.. list-table:: Two off devices in parallel, noise 0.33 VDD, 125 C
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - MFZ_N, both
     - MFZ_N, weak alone
     - CO, both
     - CO, weak alone
   * - tt
     - 0.974
     - 0.929
     - 0.973
     - 0.928
   * - ss
     - 0.991
     - 0.981
     - 0.983
     - 0.981
   * - ff
     - 0.944
     - 0.818
     - 0.942
     - 0.809

The drawn P2 (K = 0.395) holds XZN at 0.944 VDD or more at every corner, so
MFZ_N's worst branch meets the 0.9 VDD row, and every figure lies within
0.01 VDD of the CO gate of dp_carry. The weak keeper alone falls to 0.818 VDD
at ff, so P2 is needed on this branch as it is on CO. Note that the hold bench
of sign-off keeps A_N2 and B_N2 at a rail and so can't show a lost P2 in
MFZ_N.

6. Hold Against Noise
=====================

The weak keeper alone must fail the hold row at the fast corner, while both
keepers hold it (DR-11), so that a lost strong keeper can be seen. The least X
of both keepers and of the weak keeper alone, at four noise levels, is given
in the following table. A negative value means that X was discharged and the
gate evaluated falsely.

.. list-table:: X against the off-input level, 125 C
   :header-rows: 1
   :widths: 10 16 10 16 16 16 16

   * - Corner
     - Keepers
     - Output
     - 0 V
     - 0.30 VDD
     - 0.33 VDD
     - 0.36 VDD
   * - tt
     - both
     - CO
     - 0.981
     - 0.980
     - 0.973
     - 0.943
   * - tt
     - both
     - CO_N
     - 0.914
     - 0.925
     - 0.926
     - 0.924
   * - tt
     - weak alone
     - CO
     - 0.996
     - 0.969
     - 0.928
     - 0.842
   * - tt
     - weak alone
     - CO_N
     - 0.919
     - 0.930
     - 0.927
     - 0.886
   * - ss
     - both
     - CO
     - 0.983
     - 0.986
     - 0.983
     - 0.977
   * - ss
     - both
     - CO_N
     - 0.911
     - 0.922
     - 0.923
     - 0.923
   * - ss
     - weak alone
     - CO
     - 0.996
     - 0.992
     - 0.981
     - 0.957
   * - ss
     - weak alone
     - CO_N
     - 0.917
     - 0.928
     - 0.928
     - 0.927
   * - ff
     - both
     - CO
     - 0.982
     - 0.973
     - 0.942
     - 0.887
   * - ff
     - both
     - CO_N
     - 0.925
     - 0.934
     - 0.931
     - 0.912
   * - ff
     - weak alone
     - CO
     - 0.998
     - 0.913
     - 0.809
     - -0.004
   * - ff
     - weak alone
     - CO_N
     - 0.928
     - 0.932
     - 0.856
     - -0.008

At 0.33 VDD and ff both keepers hold 0.942 VDD (CO) and 0.931 VDD (CO_N),
and the weak keeper alone falls to 0.809 VDD and 0.856 VDD. The DR-6 fault is
therefore caught at ff on both rails. At tt and ss the weak keeper alone
still meets the row. At 0.36 VDD the weak keeper alone lets both gates
evaluate at ff, and both keepers fall below the row on CO (0.887 VDD).

7. Delay Penalty
================

The strong keeper fights an input that arrives after Z has fallen. CI (CI_N)
was raised 1 ns after CK, with MFY (MFZ_N) already high, and the delay from
CI to CO was measured at each corner's own temperature, into the CI pin of a
second dp_carry. The penalty is taken against the same cell with P2 removed.
The results are given in the following table.

.. list-table:: Late input, 1 ns after CK
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - CI to CO, no P2
     - CI to CO, drawn
     - Penalty CO
     - Penalty CO_N
   * - tt
     - 96.2 ps
     - 101.2 ps
     - 5.0 ps
     - 4.3 ps
   * - ss
     - 145.0 ps
     - 153.6 ps
     - 8.5 ps
     - 8.0 ps
   * - ff
     - 70.5 ps
     - 73.8 ps
     - 3.3 ps
     - 2.7 ps

At ss the penalty is 8.5 ps a gate, 43 ps over the five gates of a stage,
which the 2.5 ns half period of the 200 MHz comparison clock holds with room.
K = 1.0 would cost 20.6 ps a gate at ss. The topology of the keeper paper
meets the hold rows with this penalty, so the transmission-gate variant of P3
was not built or measured.

8. Glitch Margin
================

The glitch rows put a triangle of 0.6 VDD and 200 ps base on each off input,
100 ps after CK is high. At that level the output of dp_carry rises by at most
0.022 VDD with either keeper set, because X recovers before the output
inverter switches. The level at which the gate first fails was found by
raising the peak and the base. The highest of CO and CO_N, as a share of VDD,
is given in the following table.

.. list-table:: Highest output against glitch peak and base
   :header-rows: 1
   :widths: 8 14 10 10 10 10 10 10 10 10

   * - Corner
     - Keepers
     - 0.6/200
     - 0.6/400
     - 0.7/200
     - 0.7/400
     - 0.8/200
     - 0.8/400
     - 0.9/200
     - 0.9/400
   * - tt
     - both
     - 0.009
     - 0.009
     - 0.009
     - 0.488
     - 0.261
     - 1.000
     - 0.999
     - 1.000
   * - tt
     - weak alone
     - 0.007
     - 0.007
     - 0.007
     - 0.869
     - 0.395
     - 1.000
     - 1.000
     - 1.000
   * - ss
     - both
     - 0.022
     - 0.022
     - 0.022
     - 0.022
     - 0.022
     - 0.529
     - 0.112
     - 1.000
   * - ss
     - weak alone
     - 0.020
     - 0.020
     - 0.020
     - 0.020
     - 0.020
     - 0.824
     - 0.123
     - 1.000
   * - ff
     - both
     - 0.004
     - 0.077
     - 0.178
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - ff
     - weak alone
     - 0.003
     - 0.272
     - 0.352
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000

The fast corner at -40 C is the most sensitive. Both keepers hold the output
at 0.077 VDD for 0.6 VDD and 400 ps, inside the 0.1 VDD row, and the output
passes the row at 0.7 VDD and 200 ps. The strong keeper matters there: the
weak keeper alone gives 0.272 VDD and 0.352 VDD at the same two points. The
drawing with one output pfet gave 0.095 VDD at 0.6 VDD and 400 ps in the run
of 18:47 UTC, so the margin to the row there has grown from 0.005 VDD to
0.023 VDD. Moving the start of the row's glitch from 0 ps to 1 ns after CK
changed the highest output by less than 0.002 VDD at every corner, so the
bench's start of 100 ps does not change a verdict.

9. Charge Sharing at NB
========================

The least X of CO_N sits between 0.91 VDD and 0.94 VDD in every run without
mismatch, with or without noise, unless the noise pulls X down with the weak
keeper alone, and it hardly moves with either keeper. It is set at the start of
the evaluation of state (MFZ, MFY, CI) = (0, 1, 1), which the hold bench runs
after state (0, 1, 0). The earlier evaluation discharges NB through CI_N, and
NB is not precharged, so when MFZ_N rises XB shares its charge with NB before
Z has fallen. With the drawn keepers X recovers to between 0.96 VDD and
1.00 VDD by the end of the evaluation. The margin to the row is 0.023 VDD at
ss, where the drawing with one output pfet left 0.014 VDD in the run of
18:47 UTC. A precharge device on NB, or MFZ_N placed below the parallel pair,
would remove the dip. Neither is in this release of dp_carry. The
charge-sharing row judges the output, which rises to at most 0.022 VDD
(datasheet, Section 3.7), so it does not show this dip.

10. Result
==========

The keeper ratios of dp_carry on SKY130, as drawn and as settled by this
study, are given in the following table beside those of the keeper paper.

.. list-table:: Keeper ratios
   :header-rows: 1
   :widths: 24 20 18 38

   * - Keeper
     - Drawn W/L (um)
     - K
     - Keeper paper
   * - P5 weak
     - 0.42/0.75 hvt
     - 0.100
     - 0.1
   * - P2 strong
     - 0.42/0.19
     - 0.395
     - 0.4

The sizes were drawn before the study from the paper's ratios, and the study
keeps them, so the study changed neither the keepers nor any view of
dp_carry. The output inverters were resized afterwards by the sizing study,
which rescales the keepers with the n row and kept them at these sizes,
because the chosen n row is 0.84 um wide as before (Sizing Study for
dp_carry, Sections 1 and 5). The study was then run again on the resized
cell, and every conclusion above holds on it. dp_mf, dp_sum and dp_dualrail
draw the same keepers against evaluation devices of 0.84/0.15 um, so they
hold the same ratios (Sizing Study for dp_carry, Section 6).
