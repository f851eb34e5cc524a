# ===========================================================================
# slice.tcl: loads the drawing procedures of the dp12t slices
# ===========================================================================

# One file for each concern: the template and its tracks, the devices and
# diffusion strips, the wiring, and the pins and labels.
set dir [file dirname [file normalize [info script]]]
foreach part {template strips wiring pins} {
    source [file join $dir $part.tcl]
}
unset dir part
