* ===========================================================================
* bench_sum_logic.spice: dp_sum logic stand-in with forced outputs
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_sum.
* The @...@ fields are filled in by tests/test_benches.tcl.

.subckt dp_sum MFY MFY_N CI CI_N CK S S_N VPWR VGND VPB VNB

* sum logic at half the supply, kept until CK falls
Bs_logic     s_logic     VGND  V = v(VPWR)*((v(CK) > v(VPWR)/2) && ((v(s_keep) > v(VPWR)/2) || ((v(CI) > v(VPWR)/2) && (v(MFY_N) > v(VPWR)/2)) || ((v(CI_N) > v(VPWR)/2) && (v(MFY) > v(VPWR)/2))))
Bs_n_logic   s_n_logic   VGND  V = v(VPWR)*((v(CK) > v(VPWR)/2) && ((v(s_n_keep) > v(VPWR)/2) || ((v(CI) > v(VPWR)/2) && (v(MFY) > v(VPWR)/2)) || ((v(CI_N) > v(VPWR)/2) && (v(MFY_N) > v(VPWR)/2))))

* keepers
Rs_keep      s_logic     s_keep      1k
Cs_keep      s_keep      VGND        10f
Rs_n_keep    s_n_logic   s_n_keep    1k
Cs_n_keep    s_n_keep    VGND        10f

* output edges
Rs_edge      s_logic     s_edge      1k
Cs_edge      s_edge      VGND        10f
Rs_n_edge    s_n_logic   s_n_edge    1k
Cs_n_edge    s_n_edge    VGND        10f

* forcing windows
Vs_force     s_force     VGND  @S_FORCE@
Vs_n_force   s_n_force   VGND  @S_N_FORCE@

* outputs, each driven by one line
Bs           S           VGND  V = v(s_edge) + (@S_LEVEL@*v(VPWR) - v(s_edge))*v(s_force)
Bs_n         S_N         VGND  V = v(s_n_edge) + (@S_N_LEVEL@*v(VPWR) - v(s_n_edge))*v(s_n_force)

* dynamic nodes
Bxs          xs          VGND  V = v(VPWR) - v(s_edge)
Bxsn         xsn         VGND  V = v(VPWR) - v(s_n_edge)

.ends dp_sum
