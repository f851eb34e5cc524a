# ---------------------------------------------------------------------------
# testblock.fp: floorplan of the routed test block
# ---------------------------------------------------------------------------

# Rows from the bottom (bit 0) up, slices from left to right. NAME:MASTER is
# an instance of the netlist, a bare MASTER a tap or end that the tiler adds.

design  testblock
netlist macro/testblock.v
margin  1.84 1.36

# Nets routed with two-cut via1. The MFZ input pad of dp_carry stands
# 0.77 um from its CI pad, closer than two neighbouring two-cut via1 allow
# (0.815 um). With both on two cuts the router leaves a met1 and met2
# spacing violation between them in every row, so the carry keeps the two
# cuts and the mfz nets keep the single via1. A non-default rule holds for
# a whole net, so that includes the mfz end at dp_mf.
twocut  CLK D ck ckd c0 c0_n A* B* CO CO_N c1 c1_n c2 c2_n c3 c3_n S* mfy* mfz_n*

row dp_end mf0:dp_mf dp_tap carry0:dp_carry dp_tap sum0:dp_sum dp_end
row dp_end mf1:dp_mf dp_tap carry1:dp_carry dp_tap sum1:dp_sum dp_end
row dp_end mf2:dp_mf dp_tap carry2:dp_carry dp_tap sum2:dp_sum dp_end
row dp_end mf3:dp_mf dp_tap carry3:dp_carry dp_tap sum3:dp_sum dp_end
row dp_end clkdrv:dp_clkdrv dp_tap dualrail:dp_dualrail dp_end
