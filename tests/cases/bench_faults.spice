* ===========================================================================
* bench_faults.spice: dp_carry logic stand-in with forced outputs
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_carry.
* The @...@ fields are filled in by tests/test_benches.tcl.

.subckt dp_carry MFZ MFZ_N MFY MFY_N CI CI_N CK CO CO_N VPWR VGND VPB VNB

* carry logic at half the supply, kept until CK falls
Bco_logic   co_logic   VGND V = v(VPWR)*((v(CK) > v(VPWR)/2) && ((v(co_keep) > v(VPWR)/2) || (v(MFZ) > v(VPWR)/2) || ((v(CI) > v(VPWR)/2) && (v(MFY) > v(VPWR)/2))))
Bco_n_logic co_n_logic VGND V = v(VPWR)*((v(CK) > v(VPWR)/2) && ((v(co_n_keep) > v(VPWR)/2) || ((v(MFZ_N) > v(VPWR)/2) && ((v(CI_N) > v(VPWR)/2) || (v(MFY_N) > v(VPWR)/2)))))

* forcing windows, in every instance or in the load alone
Vco_every   co_every   VGND  @CO_EVERY@
Vco_load    co_load    VGND  @CO_LOAD@
Vco_n_every co_n_every VGND  @CO_N_EVERY@
Vco_n_load  co_n_load  VGND  @CO_N_LOAD@

* The load is told apart by its MFY, which is tied high. The carry under
* test has MFY high only in evaluations of states with MFY set, so a fault
* of the load alone is placed in another state.
Bco_force   co_force   VGND  V = v(co_logic) + (@CO_LEVEL@*v(VPWR) - v(co_logic))*(v(co_every) + v(co_load)*(v(MFY) > v(VPWR)/2))
Bco_n_force co_n_force VGND  V = v(co_n_logic) + (@CO_N_LEVEL@*v(VPWR) - v(co_n_logic))*(v(co_n_every) + v(co_n_load)*(v(MFY) > v(VPWR)/2))

* keepers
Rco_keep    co_logic   co_keep    1k
Cco_keep    co_keep    VGND       10f
Rco_n_keep  co_n_logic co_n_keep  1k
Cco_n_keep  co_n_keep  VGND       10f

* output edges
Rco         co_force   CO    1k
Cco         CO         VGND  10f
Rco_n       co_n_force CO_N  1k
Cco_n       CO_N       VGND  10f

* dynamic nodes
Bxa         xa         VGND  V = v(VPWR) - v(CO)
Bxb         xb         VGND  V = v(VPWR) - v(CO_N)

.ends dp_carry
