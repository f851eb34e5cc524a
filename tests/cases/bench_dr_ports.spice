* ===========================================================================
* bench_dr_ports.spice: dp_dualrail stand-in without its VNB port
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_dualrail.

.subckt dp_dualrail D CK Q Q_N VPWR VGND VPB
Bq           Q           VGND  V = 0
Bq_n         Q_N         VGND  V = 0
Bxq          xq          VGND  V = v(VPWR)
Bxqn         xqn         VGND  V = v(VPWR)
.ends dp_dualrail
