* ===========================================================================
* bench_sum_waves.spice: dp_sum stand-in of set waveforms
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_sum.
* The @...@ fields are filled in by tests/test_benches.tcl.

.subckt dp_sum MFY MFY_N CI CI_N CK S S_N VPWR VGND VPB VNB

* waveforms as shares of VDD
Vs_share     s_share     VGND  @S@
Vs_n_share   s_n_share   VGND  @S_N@
Vxs_share    xs_share    VGND  @XS@
Vxsn_share   xsn_share   VGND  @XSN@

* scaled to the supply
Bs           S           VGND  V = v(s_share)*v(VPWR)
Bs_n         S_N         VGND  V = v(s_n_share)*v(VPWR)
Bxs          xs          VGND  V = v(xs_share)*v(VPWR)
Bxsn         xsn         VGND  V = v(xsn_share)*v(VPWR)

.ends dp_sum
