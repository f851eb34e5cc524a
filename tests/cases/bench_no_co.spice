* ===========================================================================
* bench_no_co.spice: dp_carry stand-in that never drives CO
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_carry.

.subckt dp_carry MFZ MFZ_N MFY MFY_N CI CI_N CK CO CO_N VPWR VGND VPB VNB
Bco_n       CO_N       VGND  V = 0
Bxa         xa         VGND  V = v(VPWR)
Bxb         xb         VGND  V = v(VPWR)
.ends dp_carry
