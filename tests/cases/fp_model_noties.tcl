cellname case_wide portlist {VPWR VGND} portinfo {} functions {}
