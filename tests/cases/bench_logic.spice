* ===========================================================================
* bench_logic.spice: dp_carry logic stand-in for the cascade bench
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_carry.

.subckt dp_carry MFZ MFZ_N MFY MFY_N CI CI_N CK CO CO_N VPWR VGND VPB VNB

* carry logic at half the supply, kept until CK falls
Bco_logic   co_logic   VGND V = v(VPWR)*((v(CK) > v(VPWR)/2) && ((v(co_keep) > v(VPWR)/2) || (v(MFZ) > v(VPWR)/2) || ((v(CI) > v(VPWR)/2) && (v(MFY) > v(VPWR)/2))))
Bco_n_logic co_n_logic VGND V = v(VPWR)*((v(CK) > v(VPWR)/2) && ((v(co_n_keep) > v(VPWR)/2) || ((v(MFZ_N) > v(VPWR)/2) && ((v(CI_N) > v(VPWR)/2) || (v(MFY_N) > v(VPWR)/2)))))

* keepers
Rco_keep    co_logic   co_keep    1k
Cco_keep    co_keep    VGND       10f
Rco_n_keep  co_n_logic co_n_keep  1k
Cco_n_keep  co_n_keep  VGND       10f

* output edges
Rco         co_logic   CO    1k
Cco         CO         VGND  10f
Rco_n       co_n_logic CO_N  1k
Cco_n       CO_N       VGND  10f

* dynamic nodes
Bxa         xa         VGND  V = v(VPWR) - v(CO)
Bxb         xb         VGND  V = v(VPWR) - v(CO_N)

.ends dp_carry
