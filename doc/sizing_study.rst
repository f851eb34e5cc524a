.. ---------------------------------------------------------------------------
.. sizing_study.rst: output inverter and evaluation sizing of dp_carry
.. ---------------------------------------------------------------------------

=========================
Sizing Study for dp_carry
=========================

1. Design Space
===============

Each rail of dp_carry evaluates by discharging X through a stack of two
evaluation devices, and its output inverter then raises CO. In a carry chain
this edge, X falling and CO rising, is the whole delay of a bit, so the output
inverter is skewed toward it and the pull-down is sized for the load that CO
drives. The study sweeps two sizes, listed in the following table.

.. list-table:: Swept sizes
   :header-rows: 1
   :widths: 22 30 48

   * - Size
     - Values
     - Devices
   * - p fingers
     - 1, 2, 3 (0.84, 1.68, 2.52 um)
     - output inverter pfets of 0.84/0.15 (MP_OA, or MP_OA0 to MP_OA2 with
       more than one finger, and MP_OB likewise)
   * - n row width
     - 0.42, 0.63, 0.84 um
     - evaluation devices and the output inverter nfets MN_OA and MN_OB

The slice template holds a diffusion strip at most 0.84 um wide, and every
device of a strip has one width, so the output inverter nfet shares the width
of the evaluation devices in the n strip, and no evaluation device is wider
than 0.84 um. A wider pull-down would need fingers in the n row, which the
sweep does not draw.

At each point the keepers are rescaled to the keeper study's ratios against
one evaluation device of the n row width, weak K = 0.10 in pfet_01v8_hvt and
strong K = 0.395, with W = 0.42 um and L on the device generator's 0.01 um
step (``dp::keeper_size`` in ``layout/netlist.tcl``). The precharge devices, the
keeper switches and the local clock inverter keep their sizes.

2. Method
=========

Every point is drawn from ``cells/dp_carry.tcl`` by Magic, with the sizes given
through the environment variable DP_SIZES, checked by the sign-off groups drc,
lvs, lef, abutment and original, extracted by ``signoff extract``, and counted
by ``tech/cuts.py``. No netlist is edited, so the diffusion and wiring
parasitics of each point are those of its own layout. ``benches/sizing_study.tcl``
runs the whole sweep (``make sizing``) and writes ``reports/sizing_study.txt``.

The figures of each point are taken at tt, ss and ff from the following
benches.

.. list-table:: Figures of each point
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Bench
   * - Carry delay per bit
     - the chain bench (``benches/chain.tcl``): eight dp_carry in a ripple with
       every bit propagating, each carry loaded by the next dp_carry and a
       dp_sum, the largest bit-to-bit step of the evaluating rise, the larger
       of CO and CO_N
   * - Energy per bit
     - the same chain, the chain supply's energy over one cycle (evaluation
       and precharge), over eight bits
   * - Precharge time
     - the same chain, from CK falling to the last of its 16 outputs at
       0.1 VDD
   * - Hold
     - the hold bench of the locked rows (125 C, off inputs at ``noise`` times
       VDD), the least X of CO and CO_N
   * - Glitch
     - the glitch bench of the locked rows (``glitch_peak``, ``glitch_base_ps``),
       the higher output of CO and CO_N
   * - Sharing
     - the charge-sharing bench of the locked rows, the higher output
   * - Weak keeper alone
     - the hold bench at ff with the keeper switch cut in the netlist, as in
       the keeper study, to show that the fault of DR-6 still fails
   * - Area
     - the width of the drawn slice times 4.08 um

3. Selection Rule
=================

The rule was fixed before the sweep ran. A point is eligible when its drawing
passes the five sign-off groups, it has no single cut with room for two, and
at every corner its hold stays 0.02 VDD above the row's 0.9 VDD and its glitch
and sharing stay 0.02 VDD under the rows' 0.1 VDD. Of the eligible points, the
one with the least product of carry delay per bit and energy per bit at ss is
drawn, and a tie goes to the smaller area. The slow corner is used because it
sets the stage budget of 2.5 ns.

4. Results
==========

The figures of every point from ``make sizing`` on 2026-12-20 at 22:37 UTC
(117 ngspice runs in 854 s on eight jobs, on the machine shared with other
runs) are given in the following table. Delays are in ps, energy in fJ per bit and
cycle, and the keeper figures in VDD.

.. list-table:: Sweep of dp_carry
   :header-rows: 1
   :widths: 11 9 7 10 9 10 10 9 9 8

   * - Point
     - Area (um2)
     - Corner
     - Delay
     - Energy
     - Precharge
     - Hold
     - Glitch
     - Sharing
     - Alone
   * - p1_n0.42
     - 67.6
     - tt
     - 253.4
     - 90.42
     - 232.4
     - 0.968
     - 0.034
     - 0.034
     - -
   * - p1_n0.42
     - 67.6
     - ss
     - 420.2
     - 72.75
     - 362.7
     - 0.977
     - 0.059
     - 0.059
     - -
   * - p1_n0.42
     - 67.6
     - ff
     - 179.3
     - 104.96
     - 169.9
     - 0.914
     - 0.017
     - 0.017
     - 0.658
   * - p1_n0.63
     - 61.9
     - tt
     - 200.4
     - 88.67
     - 185.2
     - 0.940
     - 0.017
     - 0.017
     - -
   * - p1_n0.63
     - 61.9
     - ss
     - 308.2
     - 71.25
     - 268.0
     - 0.943
     - 0.035
     - 0.035
     - -
   * - p1_n0.63
     - 61.9
     - ff
     - 145.2
     - 102.63
     - 139.6
     - 0.927
     - 0.006
     - 0.006
     - 0.758
   * - p1_n0.84
     - 60.1
     - tt
     - 175.5
     - 90.21
     - 170.9
     - 0.917
     - 0.009
     - 0.009
     - -
   * - p1_n0.84
     - 60.1
     - ss
     - 266.2
     - 72.71
     - 244.6
     - 0.914
     - 0.022
     - 0.022
     - -
   * - p1_n0.84
     - 60.1
     - ff
     - 129.7
     - 104.35
     - 131.8
     - 0.923
     - 0.004
     - 0.003
     - 0.811
   * - p2_n0.42
     - 73.2
     - tt
     - 208.7
     - 94.61
     - 249.8
     - 0.971
     - 0.033
     - 0.033
     - -
   * - p2_n0.42
     - 73.2
     - ss
     - 357.3
     - 76.20
     - 388.0
     - 0.980
     - 0.058
     - 0.058
     - -
   * - p2_n0.42
     - 73.2
     - ff
     - 142.7
     - 109.51
     - 183.5
     - 0.915
     - 0.017
     - 0.017
     - -0.003
   * - p2_n0.63
     - 69.4
     - tt
     - 157.4
     - 92.66
     - 200.1
     - 0.946
     - 0.017
     - 0.017
     - -
   * - p2_n0.63
     - 69.4
     - ss
     - 248.5
     - 74.55
     - 288.9
     - 0.949
     - 0.035
     - 0.035
     - -
   * - p2_n0.63
     - 69.4
     - ff
     - 110.1
     - 107.01
     - 151.4
     - 0.928
     - 0.006
     - 0.006
     - 0.753
   * - p2_n0.84
     - 67.6
     - tt
     - 132.1
     - 93.93
     - 184.8
     - 0.926
     - 0.009
     - 0.009
     - -
   * - p2_n0.84
     - 67.6
     - ss
     - 205.9
     - 75.77
     - 263.8
     - 0.923
     - 0.022
     - 0.022
     - -
   * - p2_n0.84
     - 67.6
     - ff
     - 94.8
     - 108.37
     - 142.7
     - 0.931
     - 0.004
     - 0.003
     - 0.809
   * - p3_n0.42
     - 78.8
     - tt
     - 202.0
     - 101.17
     - 272.7
     - 0.974
     - 0.033
     - 0.033
     - -
   * - p3_n0.42
     - 78.8
     - ss
     - 350.3
     - 81.55
     - 423.2
     - 0.982
     - 0.055
     - 0.055
     - -
   * - p3_n0.42
     - 78.8
     - ff
     - 136.0
     - 117.03
     - 200.5
     - 0.915
     - 0.017
     - 0.017
     - -0.002
   * - p3_n0.63
     - 75.1
     - tt
     - 149.2
     - 99.17
     - 219.3
     - 0.951
     - 0.017
     - 0.017
     - -
   * - p3_n0.63
     - 75.1
     - ss
     - 238.3
     - 79.84
     - 316.8
     - 0.953
     - 0.034
     - 0.034
     - -
   * - p3_n0.63
     - 75.1
     - ff
     - 102.7
     - 114.38
     - 166.1
     - 0.928
     - 0.006
     - 0.006
     - 0.746
   * - p3_n0.84
     - 73.2
     - tt
     - 122.6
     - 100.35
     - 202.0
     - 0.933
     - 0.009
     - 0.009
     - -
   * - p3_n0.84
     - 73.2
     - ss
     - 193.4
     - 81.02
     - 288.6
     - 0.930
     - 0.022
     - 0.022
     - -
   * - p3_n0.84
     - 73.2
     - ff
     - 86.6
     - 115.69
     - 156.2
     - 0.937
     - 0.003
     - 0.003
     - 0.808

The verdicts under the rule are given in the following table.

.. list-table:: Verdicts
   :header-rows: 1
   :widths: 14 12 22 52

   * - Point
     - Verdict
     - Delay x energy at ss
     - Reason
   * - p1_n0.42
     - fail
     - 30569.1
     - hold 0.914 at ff
   * - p1_n0.63
     - pass
     - 21959.7
     - 
   * - p1_n0.84
     - fail
     - 19354.1
     - hold 0.917 at tt
   * - p2_n0.42
     - fail
     - 27227.5
     - hold 0.915 at ff
   * - p2_n0.63
     - pass
     - 18525.0
     - 
   * - p2_n0.84
     - pass
     - 15602.0
     - 
   * - p3_n0.42
     - fail
     - 28566.8
     - hold 0.915 at ff
   * - p3_n0.63
     - pass
     - 19026.3
     - 
   * - p3_n0.84
     - pass
     - 15669.1
     - 

5. Choice
=========

The rule picks two p fingers and the 0.84 um n row (p2_n0.84). Against the
drawing it replaces (p1_n0.84), the carry delay per bit falls by 25 % at tt
and by 23 % at ss, for 4 % more energy per bit and 12 % more area. Three p
fingers gain another 7 % of delay at tt for 7 % more energy and 8 % more area,
and their delay-energy product at ss is 0.4 % higher. Every point with the
0.42 um n row misses the hold margin at ff, where the least X falls to
0.914 VDD to 0.915 VDD. The drawing it replaces missed the hold margin at tt
by 0.003 VDD.

The n row width is the stronger of the two sizes, and the widest that the
template draws in one strip was chosen. The weak keeper alone still falls to
0.809 VDD at ff at the chosen point, so the planted fault of DR-6 still
fails the hold rows.

6. Other Slices
===============

The output inverters of dp_mf, dp_sum and dp_dualrail take the same sizes
by the same rule: two p fingers of 0.84 um against an nfet of 0.84 um, with
the evaluation devices and the clocked feet at 0.84 um, so that their keepers
keep their sizes. Each of the three slices was drawn at all nine points of
the sweep by ``sizing::draw`` on 2026-12-20 between 21:10 and 21:35 UTC, and
every point passed the five sign-off groups with no single cut that had room
for two, so a later choice can be drawn by changing the defaults of
``p_fingers`` and ``n_w`` in the slice description. Only dp_carry
was simulated at every point, because only the carry chain sets the delay
per bit. The three slices are signed off at the chosen size by
``signoff run signoff/datapath.toml`` with every locked row, and their
figures are given in the datasheet.
