* ===========================================================================
* bench_no_xa.spice: dp_carry stand-in without the node xa
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_carry.

.subckt dp_carry MFZ MFZ_N MFY MFY_N CI CI_N CK CO CO_N VPWR VGND VPB VNB
Bco         CO         VGND  V = 0
Bco_n       CO_N       VGND  V = 0
Bxb         xb         VGND  V = v(VPWR)
.ends dp_carry
