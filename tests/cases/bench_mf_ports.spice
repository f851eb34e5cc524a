* ===========================================================================
* bench_mf_ports.spice: dp_mf stand-in without its VGND port
* ===========================================================================
* A made-up stand-in for the bench tests, not a netlist of dp_mf.

.subckt dp_mf A B CK MFZ MFZ_N MFY MFY_N VPWR
Bmfz         MFZ         VGND  V = 0
Bmfz_n       MFZ_N       VGND  V = 0
Bmfy         MFY         VGND  V = 0
Bmfy_n       MFY_N       VGND  V = 0
Bxz          xz          VGND  V = v(VPWR)
Bxzn         xzn         VGND  V = v(VPWR)
Bxy          xy          VGND  V = v(VPWR)
Bxyn         xyn         VGND  V = v(VPWR)
.ends dp_mf
