* ===========================================================================
* bench_waves.spice: dp_carry stand-in of set waveforms
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_carry.
* The @...@ fields are filled in by tests/test_benches.tcl.

.subckt dp_carry MFZ MFZ_N MFY MFY_N CI CI_N CK CO CO_N VPWR VGND VPB VNB

* waveforms as shares of VDD
Vco_share   co_share   VGND  @CO@
Vco_n_share co_n_share VGND  @CO_N@
Vxa_share   xa_share   VGND  @XA@
Vxb_share   xb_share   VGND  @XB@

* scaled to the supply
Bco         CO         VGND  V = v(co_share)*v(VPWR)
Bco_n       CO_N       VGND  V = v(co_n_share)*v(VPWR)
Bxa         xa         VGND  V = v(xa_share)*v(VPWR)
Bxb         xb         VGND  V = v(xb_share)*v(VPWR)

.ends dp_carry
