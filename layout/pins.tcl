# ===========================================================================
# pins.tcl: ports, pins and net labels of a slice
# ===========================================================================

# ---------------------------------------------------------------------------
# Ports and labels
# ---------------------------------------------------------------------------

proc dp::label_port {name layer x1 y1 x2 y2 direction use} {
    dp::area $x1 $y1 $x2 $y2
    dp::magic label $name FreeSans 0.1um 0 0 0 c $layer
    dp::magic select clear
    dp::area $x1 $y1 $x2 $y2
    dp::magic select area labels
    set index [lsearch -exact $dp::portlist $name]
    if {$index < 0} {error "label $name is not a port of the cell"}
    dp::magic port make [expr {$index + 1}]
    dp::magic port class $direction
    dp::magic port use $use
    dp::magic select clear
}

# a plain label that names an inner net in the top cell
proc dp::label_net {name layer x y} {
    dp::area $x $y $x $y
    dp::magic label $name FreeSans 0.1um 0 0 0 c $layer
}

# name the net of node K on its li1 stub, clear of cuts
proc dp::label_node {name strip index} {
    variable strips
    set node [lindex [dict get $strips $strip nodes] $index]
    if {[dict get $node net] ne $name} {
        error "label $name on node $strip/$index of net [dict get $node net]"
    }
    lassign [dict get $node li] x1 y1 x2 y2
    if {[dict get $strips $strip row] eq "n"} {
        set y [expr {$y1 + [dp::rule li.5] / 2.0}]
    } else {
        set y [expr {$y2 - [dp::rule li.5] / 2.0}]
    }
    dp::label_net $name locali [dict get $node x] $y
}

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

# gate K as an input pin: contact, mcon and a met1 pad a via1 can land on
proc dp::gate_pin {strip index y name} {
    set x [dp::gate_contact $strip $index $y]
    dp::cut mcon $x $y [dp::rule ct.1]
    dp::pin $name $x $y
    return $x
}

# pin: a met1 pad a via1 can land on, at x, y, already wired
proc dp::pin {name x y} {
    lassign [dp::pin_pad] pw ph
    set info [dict get $dp::portinfo $name]
    dp::draw metal1 [expr {$x - $pw / 2.0}] [expr {$y - $ph / 2.0}] \
        [expr {$x + $pw / 2.0}] [expr {$y + $ph / 2.0}]
    dp::label_port $name metal1 [expr {$x - $pw / 2.0}] [expr {$y - $ph / 2.0}] \
        [expr {$x + $pw / 2.0}] [expr {$y + $ph / 2.0}] \
        [dict get $info direction] [dict get $info use]
}
