Four-bit addition in the extracted test block at tt
* ===========================================================================
* testblock_tt.spice: four-bit addition in the extracted test block
* ===========================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/testblock/testblock.spice

.option seed=1
.temp 25

* Supplies
Vpwr VPWR 0 1.8
Vgnd VGND 0 0

* Clock at 200 MHz, high for precharge in the first half of each cycle.
* dp_clkdrv in the block makes CK and CKD from it.
.param period=5n ramp=50p
Vclk CLK 0 pulse(1.8 0 {period/2} {ramp} {ramp} {period/2-ramp} {period})

* Operands and the carry in change 1 ns into precharge, while CLK is
* high. D, which dp_dualrail makes into the carry in of bit 0, is high in
* cycles 1 and 3.
*   cycle 1  F + 0 + 1  every bit propagates, CO rises
*   cycle 2  F + 0 + 0  every bit propagates, CO_N rises
*   cycle 3  0 + 0 + 1  every bit kills, S = 1
*   cycle 4  F + 1 + 0  bit 0 generates, CO rises
.param change=1n
Va0 A0 0 pwl(0 1.8 {2*period+change} 1.8 {2*period+change+ramp} 0
+                  {3*period+change} 0 {3*period+change+ramp} 1.8)
Va1 A1 A0 0
Va2 A2 A0 0
Va3 A3 A0 0
Vb0 B0 0 pwl(0 0 {3*period+change} 0 {3*period+change+ramp} 1.8)
Vb1 B1 0 0
Vb2 B2 0 0
Vb3 B3 0 0
Vd D 0 pwl(0 1.8 {period+change} 1.8 {period+change+ramp} 0
+                {2*period+change} 0 {2*period+change+ramp} 1.8
+                {3*period+change} 1.8 {3*period+change+ramp} 0)

* The pins are in name order, as macro/extract.tcl writes them.
Xblock A0 A1 A2 A3 B0 B1 B2 B3 CLK CO CO_N D
+      S0 S1 S2 S3 S_N0 S_N1 S_N2 S_N3 VGND VPWR testblock

* About one slice input of load
Cco  CO   0 2f
Ccon CO_N 0 2f
Cs0  S0   0 2f
Cs1  S1   0 2f
Cs2  S2   0 2f
Cs3  S3   0 2f
Csn0 S_N0 0 2f
Csn1 S_N1 0 2f
Csn2 S_N2 0 2f
Csn3 S_N3 0 2f

.tran 2p 22.5n 0 10p

* Levels at the end of each evaluation
.meas tran co_high1   find v(CO)   at={1*period-100p}
.meas tran con_low1   find v(CO_N) at={1*period-100p}
.meas tran s0_low1    find v(S0)   at={1*period-100p}
.meas tran s1_low1    find v(S1)   at={1*period-100p}
.meas tran s2_low1    find v(S2)   at={1*period-100p}
.meas tran s3_low1    find v(S3)   at={1*period-100p}
.meas tran sn0_high1  find v(S_N0) at={1*period-100p}
.meas tran sn1_high1  find v(S_N1) at={1*period-100p}
.meas tran sn2_high1  find v(S_N2) at={1*period-100p}
.meas tran sn3_high1  find v(S_N3) at={1*period-100p}

.meas tran co_low2    find v(CO)   at={2*period-100p}
.meas tran con_high2  find v(CO_N) at={2*period-100p}
.meas tran s0_high2   find v(S0)   at={2*period-100p}
.meas tran s1_high2   find v(S1)   at={2*period-100p}
.meas tran s2_high2   find v(S2)   at={2*period-100p}
.meas tran s3_high2   find v(S3)   at={2*period-100p}
.meas tran sn0_low2   find v(S_N0) at={2*period-100p}
.meas tran sn1_low2   find v(S_N1) at={2*period-100p}
.meas tran sn2_low2   find v(S_N2) at={2*period-100p}
.meas tran sn3_low2   find v(S_N3) at={2*period-100p}

.meas tran co_low3    find v(CO)   at={3*period-100p}
.meas tran con_high3  find v(CO_N) at={3*period-100p}
.meas tran s0_high3   find v(S0)   at={3*period-100p}
.meas tran s1_low3    find v(S1)   at={3*period-100p}
.meas tran s2_low3    find v(S2)   at={3*period-100p}
.meas tran s3_low3    find v(S3)   at={3*period-100p}
.meas tran sn0_low3   find v(S_N0) at={3*period-100p}
.meas tran sn1_high3  find v(S_N1) at={3*period-100p}
.meas tran sn2_high3  find v(S_N2) at={3*period-100p}
.meas tran sn3_high3  find v(S_N3) at={3*period-100p}

.meas tran co_high4   find v(CO)   at={4*period-100p}
.meas tran con_low4   find v(CO_N) at={4*period-100p}
.meas tran s0_low4    find v(S0)   at={4*period-100p}
.meas tran s1_low4    find v(S1)   at={4*period-100p}
.meas tran s2_low4    find v(S2)   at={4*period-100p}
.meas tran s3_low4    find v(S3)   at={4*period-100p}
.meas tran sn0_high4  find v(S_N0) at={4*period-100p}
.meas tran sn1_high4  find v(S_N1) at={4*period-100p}
.meas tran sn2_high4  find v(S_N2) at={4*period-100p}
.meas tran sn3_high4  find v(S_N3) at={4*period-100p}

* Ripple delays from the CLK edge, through the clock driver
.meas tran clk_co   trig v(CLK) val=0.9 fall=1 targ v(CO)   val=0.9 rise=1
.meas tran clk_co_n trig v(CLK) val=0.9 fall=2 targ v(CO_N) val=0.9 rise=1
.meas tran clk_sn3  trig v(CLK) val=0.9 fall=1 targ v(S_N3) val=0.9 rise=1
.meas tran clk_s3   trig v(CLK) val=0.9 fall=2 targ v(S3)   val=0.9 rise=1

* One thread, so that run times compare between machines
.control
set num_threads=1
.endc

.end
