* ===========================================================================
* bench_clkdrv.spice: dp_clkdrv stand-in with set clock edges
* ===========================================================================
* A made-up stand-in for the clock bench tests, not a netlist of
* dp_clkdrv. It ignores CLK and gives CK and CKD the waveforms of the
* @...@ fields, which tests/test_benches.tcl fills in.

.subckt dp_clkdrv CLK CK CKD VPWR VGND

* waveforms as shares of VDD
Vck_share    ck_share    VGND  @CK@
Vckd_share   ckd_share   VGND  @CKD@

* scaled to the supply
Bck          CK          VGND  V = v(ck_share)*v(VPWR)
Bckd         CKD         VGND  V = v(ckd_share)*v(VPWR)

.ends dp_clkdrv
