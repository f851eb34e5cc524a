* ===========================================================================
* study_mf_branch.spice: MFZ_N gate of dp_mf for the worst-branch edit
* ===========================================================================
* A made-up test input, device lines taken from the extracted dp_mf.

.subckt dp_mf A B CK MFZ MFZ_N MFY MFY_N VPWR VGND
X2 VPWR CK xzn VPWR sky130_fd_pr__pfet_01v8 ad=0.2604 pd=1.46 as=0.3822 ps=2.59 w=0.84 l=0.15
X3 VPWR A a_n2 VPWR sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.04 as=0.1911 ps=1.75 w=0.42 l=0.15
X10 b_n2 B VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1911 pd=1.75 as=0.1302 ps=1.04 w=0.42 l=0.15
X11 MFZ_N xzn VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.3822 pd=2.59 as=0.2604 ps=1.46 w=0.84 l=0.15
X12 xzn zzn VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.0924 pd=0.86 as=0.126 ps=1.02 w=0.42 l=0.19
X14 nzn2 b_n2 xzn VGND sky130_fd_pr__nfet_01v8 ad=0.2604 pd=1.46 as=0.2604 ps=1.46 w=0.84 l=0.15
X15 VGND CK nzn2 VGND sky130_fd_pr__nfet_01v8 ad=0.2604 pd=1.46 as=0.2604 ps=1.46 w=0.84 l=0.15
X22 zzn MFZ_N y2 VPWR sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.04 as=0.1911 ps=1.75 w=0.42 l=0.15
X24 VGND A a_n2 VGND sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.04 as=0.1911 ps=1.75 w=0.42 l=0.15
X27 VPWR MFZ_N xzn VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1239 pd=1.43 as=0.0924 ps=0.86 w=0.42 l=0.75
X31 VPWR xzn zzn VPWR sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.02 as=0.1302 ps=1.04 w=0.42 l=0.15
X32 nzn1 CK VGND VGND sky130_fd_pr__nfet_01v8 ad=0.2604 pd=1.46 as=0.3822 ps=2.59 w=0.84 l=0.15
X33 xzn a_n2 nzn1 VGND sky130_fd_pr__nfet_01v8 ad=0.2604 pd=1.46 as=0.2604 ps=1.46 w=0.84 l=0.15
X37 ny3 a_n1 xy VGND sky130_fd_pr__nfet_01v8 ad=0.2604 pd=1.46 as=0.2604 ps=1.46 w=0.84 l=0.15
X40 b_n2 B VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1911 pd=1.75 as=0.1302 ps=1.04 w=0.42 l=0.15
X42 MFZ_N xzn VGND VGND sky130_fd_pr__nfet_01v8 ad=0.3822 pd=2.59 as=0.2604 ps=1.46 w=0.84 l=0.15
X50 xyn b_n1 nyn2 VGND sky130_fd_pr__nfet_01v8 ad=0.2604 pd=1.46 as=0.2604 ps=1.46 w=0.84 l=0.15
Cw8 A a_n2 1.5244e-16
Cw60 CK xzn 5.3461e-16
.ends dp_mf
