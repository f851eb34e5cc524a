cellname case_slice portlist {A CK Y VPWR VGND} portinfo {} functions {Y {CK & A}} ties {} width 5.520 rows {p 3.150 n 4.280}
