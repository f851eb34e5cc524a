* ===========================================================================
* bench_mf_waves.spice: dp_mf stand-in of set waveforms
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_mf.
* The @...@ fields are filled in by tests/test_benches.tcl.

.subckt dp_mf A B CK MFZ MFZ_N MFY MFY_N VPWR VGND

* waveforms as shares of VDD
Vmfz_share   mfz_share   VGND  @MFZ@
Vmfz_n_share mfz_n_share VGND  @MFZ_N@
Vmfy_share   mfy_share   VGND  @MFY@
Vmfy_n_share mfy_n_share VGND  @MFY_N@
Vxz_share    xz_share    VGND  @XZ@
Vxzn_share   xzn_share   VGND  @XZN@
Vxy_share    xy_share    VGND  @XY@
Vxyn_share   xyn_share   VGND  @XYN@

* scaled to the supply
Bmfz         MFZ         VGND  V = v(mfz_share)*v(VPWR)
Bmfz_n       MFZ_N       VGND  V = v(mfz_n_share)*v(VPWR)
Bmfy         MFY         VGND  V = v(mfy_share)*v(VPWR)
Bmfy_n       MFY_N       VGND  V = v(mfy_n_share)*v(VPWR)
Bxz          xz          VGND  V = v(xz_share)*v(VPWR)
Bxzn         xzn         VGND  V = v(xzn_share)*v(VPWR)
Bxy          xy          VGND  V = v(xy_share)*v(VPWR)
Bxyn         xyn         VGND  V = v(xyn_share)*v(VPWR)

.ends dp_mf
