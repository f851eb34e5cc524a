* dp_pair, extracted by Magic, cut off before its end
.subckt dp_pair A B CK Y VPWR VGND VPB VNB
X0 x CK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2604 pd=1.46 as=0.3822 ps=2.59 w=0.84 l=0.15
X1 x A n VNB sky130_fd_pr__nfet_01v8 ad=0.2604 pd=1.46 as=0.2604 ps=1.46 w=0.84 l=0.15
Cw0 A B 4.71e-17
