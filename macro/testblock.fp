# ---------------------------------------------------------------------------
# testblock.fp: floorplan of the routed test block
# ---------------------------------------------------------------------------

# Rows from the bottom (bit 0) up, slices from left to right. NAME:MASTER is
# an instance of the netlist, a bare MASTER a tap or end that the tiler adds.

design  testblock
netlist macro/testblock.v
margin  1.84 1.36

# Nets routed with two-cut via1. The MF input pads of dp_carry stand 0.77 um
# apart, closer than two neighbouring two-cut vias allow, so those nets keep
# the single via1.
twocut  CK CI CI_N CO CO_N c1 c1_n c2 c2_n c3 c3_n

row dp_end carry0:dp_carry dp_tap dp_end
row dp_end carry1:dp_carry dp_tap dp_end
row dp_end carry2:dp_carry dp_tap dp_end
row dp_end carry3:dp_carry dp_tap dp_end
