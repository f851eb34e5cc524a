cellname case_wide portlist {VPWR VGND} portinfo {} functions {} ties {27.610}
