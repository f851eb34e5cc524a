* ---------------------------------------------------------------------------
* summary_slices.spice: made-up subcircuits for tests/test_summary.tcl
* ---------------------------------------------------------------------------

.subckt case_slice_wide A Y VPWR VGND
XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends case_slice_wide

.subckt case_slice A CK Y VPWR VGND
* precharge and evaluation
XMP_P X CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN_A X A
+ N1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN_F N1 CK VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

XMP_K X Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
XMN_O Y X VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP_O Y X VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends case_slice

.subckt case_empty VPWR VGND
.ends case_empty
