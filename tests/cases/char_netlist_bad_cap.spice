* dp_pair, extracted by Magic, with a capacitor that has no value
.subckt dp_pair A B CK Y VPWR VGND VPB VNB
X0 x CK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2604 pd=1.46 as=0.3822 ps=2.59 w=0.84 l=0.15
Cw0 A B
.ends dp_pair
