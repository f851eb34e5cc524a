Carry ripple of the extracted test block at tt
* ===========================================================================
* testblock_tt.spice: carry ripple of the extracted test block
* ===========================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/testblock/testblock.spice

.option seed=1
.temp 25

* Supplies
Vpwr VPWR 0 1.8
Vgnd VGND 0 0

* Clock at 200 MHz, low for precharge in the first half of each cycle
.param period=5n ramp=50p lag=100p
Vck CK 0 pulse(0 1.8 {period/2} {ramp} {ramp} {period/2-ramp} {period})

* Inputs rise one lag after CK and fall 150 ps before it, so that every
* rail is low throughout precharge. CI rises in cycles 1 and 3, CI_N in 2
* and 4.
.param rise={period/2+lag} width={period/2-lag-150p-2*ramp}
Vprop PROP 0 pulse(0 1.8 {rise} {ramp} {ramp} {width} {period})
Vci   CI   0 pulse(0 1.8 {rise} {ramp} {ramp} {width} {2*period})
Vcin  CI_N 0 pulse(0 1.8 {rise+period} {ramp} {ramp} {width} {2*period})

* Propagate in every bit (MFY and MFZ_N high, MFZ and MFY_N low). The pins
* are in name order, as macro/extract.tcl writes them.
Xblock CI CI_N CK CO CO_N PROP PROP PROP PROP VGND VGND VGND VGND
+      VGND VGND VGND VGND PROP PROP PROP PROP VGND VPWR testblock

* About one slice input of load
Cco  CO   0 2f
Ccon CO_N 0 2f

.tran 2p 22.5n 0 10p

* Levels at the end of each evaluation
.meas tran co_high1  find v(CO)   at={1*period-100p}
.meas tran con_low1  find v(CO_N) at={1*period-100p}
.meas tran co_low2   find v(CO)   at={2*period-100p}
.meas tran con_high2 find v(CO_N) at={2*period-100p}
.meas tran co_high3  find v(CO)   at={3*period-100p}
.meas tran con_low3  find v(CO_N) at={3*period-100p}
.meas tran co_low4   find v(CO)   at={4*period-100p}
.meas tran con_high4 find v(CO_N) at={4*period-100p}

* Ripple delay from the CK edge
.meas tran ck_co   trig v(CK) val=0.9 rise=1 targ v(CO)   val=0.9 rise=1
.meas tran ck_co_n trig v(CK) val=0.9 rise=2 targ v(CO_N) val=0.9 rise=1

* One thread, so that run times compare between machines
.control
set num_threads=1
.endc

.end
