* ===========================================================================
* bench_mf_logic.spice: dp_mf logic stand-in with forced outputs
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_mf.
* The @...@ fields are filled in by tests/test_benches.tcl.

.subckt dp_mf A B CK MFZ MFZ_N MFY MFY_N VPWR VGND

* MF logic at half the supply while CK is high
Bmfz_logic   mfz_logic   VGND  V = v(VPWR)*((v(CK) > v(VPWR)/2) && (v(A) > v(VPWR)/2) && (v(B) > v(VPWR)/2))
Bmfz_n_logic mfz_n_logic VGND  V = v(VPWR)*((v(CK) > v(VPWR)/2) && ((v(A) < v(VPWR)/2) || (v(B) < v(VPWR)/2)))
Bmfy_logic   mfy_logic   VGND  V = v(VPWR)*((v(CK) > v(VPWR)/2) && (((v(A) > v(VPWR)/2) && (v(B) < v(VPWR)/2)) || ((v(A) < v(VPWR)/2) && (v(B) > v(VPWR)/2))))
Bmfy_n_logic mfy_n_logic VGND  V = v(VPWR)*((v(CK) > v(VPWR)/2) && (((v(A) > v(VPWR)/2) && (v(B) > v(VPWR)/2)) || ((v(A) < v(VPWR)/2) && (v(B) < v(VPWR)/2))))

* output edges
Rmfz_edge    mfz_logic   mfz_edge    1k
Cmfz_edge    mfz_edge    VGND        10f
Rmfz_n_edge  mfz_n_logic mfz_n_edge  1k
Cmfz_n_edge  mfz_n_edge  VGND        10f
Rmfy_edge    mfy_logic   mfy_edge    1k
Cmfy_edge    mfy_edge    VGND        10f
Rmfy_n_edge  mfy_n_logic mfy_n_edge  1k
Cmfy_n_edge  mfy_n_edge  VGND        10f

* forcing windows
Vmfz_force   mfz_force   VGND  @MFZ_FORCE@
Vmfz_n_force mfz_n_force VGND  @MFZ_N_FORCE@
Vmfy_force   mfy_force   VGND  @MFY_FORCE@
Vmfy_n_force mfy_n_force VGND  @MFY_N_FORCE@

* outputs, each driven by one line
Bmfz         MFZ         VGND  V = v(mfz_edge) + (@MFZ_LEVEL@*v(VPWR) - v(mfz_edge))*v(mfz_force)
Bmfz_n       MFZ_N       VGND  V = v(mfz_n_edge) + (@MFZ_N_LEVEL@*v(VPWR) - v(mfz_n_edge))*v(mfz_n_force)
Bmfy         MFY         VGND  V = v(mfy_edge) + (@MFY_LEVEL@*v(VPWR) - v(mfy_edge))*v(mfy_force)
Bmfy_n       MFY_N       VGND  V = v(mfy_n_edge) + (@MFY_N_LEVEL@*v(VPWR) - v(mfy_n_edge))*v(mfy_n_force)

* dynamic nodes
Bxz          xz          VGND  V = v(VPWR) - v(mfz_edge)
Bxzn         xzn         VGND  V = v(VPWR) - v(mfz_n_edge)
Bxy          xy          VGND  V = v(VPWR) - v(mfy_edge)
Bxyn         xyn         VGND  V = v(VPWR) - v(mfy_n_edge)

.ends dp_mf
