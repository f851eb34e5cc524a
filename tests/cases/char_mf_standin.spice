* ===========================================================================
* char_mf_standin.spice: schematic-level stand-in of dp_mf
* ===========================================================================
* A made-up stand-in for the characteriser's tests, not a netlist of dp_mf:
* four footed domino gates on CK with the keepers of dp_carry, A_N and B_N
* from static inverters, and a few wiring capacitors.
.subckt dp_mf A B CK MFZ MFZ_N MFY MFY_N VPWR VGND
X0 A_N A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 A_N A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 B_N B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 B_N B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 Y CK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 Y CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X10 XZ CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X11 XZ A NZ VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X12 NZ B FZ VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X13 FZ CK VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X14 XZ MFZ VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
X15 XZ ZZ VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.19
X16 ZZ MFZ Y VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X17 ZZ XZ VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X18 MFZ XZ VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X19 MFZ XZ VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X20 XZN CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X21 XZN A_N FZN VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X22 XZN B_N FZN VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X23 FZN CK VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X24 XZN MFZ_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
X25 XZN ZZN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.19
X26 ZZN MFZ_N Y VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X27 ZZN XZN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X28 MFZ_N XZN VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X29 MFZ_N XZN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X30 XY CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X31 XY A NY1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X32 NY1 B_N FY VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X33 XY A_N NY2 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X34 NY2 B FY VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X35 FY CK VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X36 XY MFY VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
X37 XY ZY VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.19
X38 ZY MFY Y VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X39 ZY XY VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X40 MFY XY VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X41 MFY XY VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X50 XYN CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X51 XYN A NYN1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X52 NYN1 B FYN VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X53 XYN A_N NYN2 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X54 NYN2 B_N FYN VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X55 FYN CK VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X56 XYN MFY_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
X57 XYN ZYN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.19
X58 ZYN MFY_N Y VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X59 ZYN XYN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X60 MFY_N XYN VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X61 MFY_N XYN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cw0 XZ VGND 1e-15
Cw1 XZN VGND 1e-15
Cw2 XY VGND 1.5e-15
Cw3 XYN VGND 1.5e-15
Cw4 A_N VGND 1e-15
Cw5 B_N VGND 1e-15
Cw6 CK VGND 2e-15
.ends dp_mf
