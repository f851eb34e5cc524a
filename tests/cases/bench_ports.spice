* ===========================================================================
* bench_ports.spice: dp_carry stand-in without its VNB port
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_carry.

.subckt dp_carry MFZ MFZ_N MFY MFY_N CI CI_N CK CO CO_N VPWR VGND VPB
Bco         CO         VGND  V = 0
Bco_n       CO_N       VGND  V = 0
Bxa         xa         VGND  V = v(VPWR)
Bxb         xb         VGND  V = v(VPWR)
.ends dp_carry
