* compare_netlist.spice: one n-channel device and one wire capacitor
* on node a, for tests/test_compare.tcl
.subckt dp_carry a b VGND VNB
X0 b a VGND VNB sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=1
X1 a b VGND VNB sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0 ps=0 w=1 l=1
Cw0 a VGND 1e-15
.ends dp_carry
