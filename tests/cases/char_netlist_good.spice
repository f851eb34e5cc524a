* dp_pair, extracted by Magic
.subckt dp_pair A B CK Y VPWR VGND VPB VNB
X0 x CK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2604 pd=1.46 as=0.3822 ps=2.59 w=0.84 l=0.15
X1 x A n VNB sky130_fd_pr__nfet_01v8 ad=0.2604 pd=1.46 as=0.2604 ps=1.46 w=0.84 l=0.15
X2 x B n VNB sky130_fd_pr__nfet_01v8 ad=0.2604 pd=1.46 as=0.2604 ps=1.46 w=0.84 l=0.15
X3 n CK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2604 pd=1.46 as=0.2604 ps=1.46 w=0.84 l=0.15
X4 Y x VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3822 pd=2.59 as=0.2604 ps=1.46 w=0.84 l=0.15
X5 Y x VGND VNB sky130_fd_pr__nfet_01v8 ad=0.3822 pd=2.59 as=0.2604 ps=1.46 w=0.84 l=0.15
X6 VPWR Y x VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0924 pd=0.86 as=0.1239 ps=1.43 w=0.42 l=0.75
Cw0 A B 4.71e-17
Cw1 CK Y 5.6119e-16
Cw2 CK x 2.2312e-16
Cw3 Y VGND 2.0042e-16
Cw4 x n 1.32e-18
.ends dp_pair
