cellname case_wide portlist {VPWR VGND} portinfo {} functions {} ties {16.610}
