* ===========================================================================
* bench_dr_waves.spice: dp_dualrail stand-in of set waveforms
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_dualrail.
* The @...@ fields are filled in by tests/test_benches.tcl.

.subckt dp_dualrail D CK Q Q_N VPWR VGND VPB VNB

* waveforms as shares of VDD
Vq_share     q_share     VGND  @Q@
Vq_n_share   q_n_share   VGND  @Q_N@
Vxq_share    xq_share    VGND  @XQ@
Vxqn_share   xqn_share   VGND  @XQN@

* scaled to the supply
Bq           Q           VGND  V = v(q_share)*v(VPWR)
Bq_n         Q_N         VGND  V = v(q_n_share)*v(VPWR)
Bxq          xq          VGND  V = v(xq_share)*v(VPWR)
Bxqn         xqn         VGND  V = v(xqn_share)*v(VPWR)

.ends dp_dualrail
