* ===========================================================================
* study_keepers.spice: keeper devices of dp_carry for netlist variants
* ===========================================================================
* A made-up test input, device lines taken from the extracted dp_carry.

.subckt dp_carry MFZ MFZ_N MFY MFY_N CI CI_N CK CO CO_N VPWR VGND VPB VNB
X0 VPWR zb xb VPB sky130_fd_pr__pfet_01v8 ad=0.0924 pd=0.86 as=0.1827 ps=1.71 w=0.42 l=0.19
X1 xa za VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1827 pd=1.71 as=0.0924 ps=0.86 w=0.42 l=0.19
X3 xa CK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3822 pd=2.59 as=0.2604 ps=1.46 w=0.84 l=0.15
X4 xb CO_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1239 pd=1.43 as=0.0924 ps=0.86 w=0.42 l=0.75
X5 VPWR xb zb VPB sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.04 as=0.1302 ps=1.04 w=0.42 l=0.15
X9 za xa VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.04 as=0.1911 ps=1.75 w=0.42 l=0.15
X14 y CO za VPB sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.04 as=0.1302 ps=1.04 w=0.42 l=0.15
X17 VPWR xa CO VPB sky130_fd_pr__pfet_01v8 ad=0.2604 pd=1.46 as=0.3822 ps=2.59 w=0.84 l=0.15
X18 VPWR CO xa VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0924 pd=0.86 as=0.1239 ps=1.43 w=0.42 l=0.75
X19 zb CO_N y VPB sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.04 as=0.1302 ps=1.04 w=0.42 l=0.15
X21 VGND MFZ xa VNB sky130_fd_pr__nfet_01v8 ad=0.3822 pd=2.59 as=0.2604 ps=1.46 w=0.84 l=0.15
Cw114 xa za 3.1511e-16
.ends dp_carry
