* ===========================================================================
* bench_sum_ports.spice: dp_sum stand-in without its VNB port
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_sum.

.subckt dp_sum MFY MFY_N CI CI_N CK S S_N VPWR VGND VPB
Bs           S           VGND  V = 0
Bs_n         S_N         VGND  V = 0
Bxs          xs          VGND  V = v(VPWR)
Bxsn         xsn         VGND  V = v(VPWR)
.ends dp_sum
