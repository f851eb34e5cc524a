* ===========================================================================
* bench_dr_logic.spice: dp_dualrail logic stand-in with forced outputs
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_dualrail.
* The @...@ fields are filled in by tests/test_benches.tcl.

.subckt dp_dualrail D CK Q Q_N VPWR VGND VPB VNB

* rail logic at half the supply while CK is high
Bq_logic     q_logic     VGND  V = v(VPWR)*((v(CK) > v(VPWR)/2) && (v(D) > v(VPWR)/2))
Bq_n_logic   q_n_logic   VGND  V = v(VPWR)*((v(CK) > v(VPWR)/2) && (v(D) < v(VPWR)/2))

* output edges
Rq_edge      q_logic     q_edge      1k
Cq_edge      q_edge      VGND        10f
Rq_n_edge    q_n_logic   q_n_edge    1k
Cq_n_edge    q_n_edge    VGND        10f

* forcing windows
Vq_force     q_force     VGND  @Q_FORCE@
Vq_n_force   q_n_force   VGND  @Q_N_FORCE@

* outputs, each driven by one line
Bq           Q           VGND  V = v(q_edge) + (@Q_LEVEL@*v(VPWR) - v(q_edge))*v(q_force)
Bq_n         Q_N         VGND  V = v(q_n_edge) + (@Q_N_LEVEL@*v(VPWR) - v(q_n_edge))*v(q_n_force)

* dynamic nodes
Bxq          xq          VGND  V = v(VPWR) - v(q_edge)
Bxqn         xqn         VGND  V = v(VPWR) - v(q_n_edge)

.ends dp_dualrail
