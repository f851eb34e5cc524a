* dp_pair, extracted by Magic, with wiring capacitance only
.subckt dp_pair A B CK Y VPWR VGND VPB VNB
Cw0 A B 4.71e-17
Cw1 CK Y 5.6119e-16
.ends dp_pair
