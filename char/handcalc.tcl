# ===========================================================================
# handcalc.tcl: dp_carry energy per cycle against C x VDD^2
# ===========================================================================

namespace eval handcalc {
    variable kit_lib "libs.tech/combined/sky130.lib.spice"
    variable eps0    8.8541878128e-12

    # ZA and ZB are pulled low through a p-channel pass device only, so
    # they stop about one body-biased threshold above ground. 0.7 V is the
    # level that a transient of the extracted cell shows at tt (ZB at
    # 0.72 V 2 ns and 0.68 V 4 ns after CK rises); 0.2 V either way moves
    # the total by about 2 %.
    variable keeper_low 0.7

    # Nodes that swing in one cycle: from ground to VDD, or from
    # keeper_low to VDD for ZA and ZB
    variable nodes {
        xa full
        co full
        y  full
        za keeper
        zb keeper
    }

    # Accepted range of hand calculation over Liberty. The hand figure
    # leaves out the short-circuit current of the output inverter, the
    # keeper fight while XA falls and the gate overlap capacitance (about
    # 5 fJ of the cycle from cgso and cgdo), which all add to the
    # Liberty's energy. It counts every coupling capacitor as grounded
    # at its far end, which may go either way. Together these stay well
    # inside 30 %, while a factor of two either way falls outside.
    variable band {0.7 1.4}
}

# ---------------------------------------------------------------------------
# SPICE statements
# ---------------------------------------------------------------------------

# Statements of a SPICE file with continuation lines joined and comments
# removed, each as {line text}
proc handcalc::statements {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {;.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "$path:$number: continuation with nothing to continue"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
        } else {
            lappend result [list $number $line]
        }
    }
    return $result
}

# NAME = VALUE pairs of a statement body, names in lower case
proc handcalc::pairs {text} {
    set starts [regexp -all -indices -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)} $text]
    set result [dict create]
    set count [expr {[llength $starts] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $starts [expr {2 * $index}]] -> end
        lassign [lindex $starts [expr {2 * $index + 1}]] first last
        set next [expr {$index + 1 < $count
            ? [lindex $starts [expr {2 * $index + 2}] 0] - 1 : [string length $text] - 1}]
        set name [string tolower [string range $text $first $last]]
        dict set result $name [string trim [string range $text [expr {$end + 1}] $next]]
    }
    return $result
}

# Number with an optional SPICE scale suffix
proc handcalc::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} \
            $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    expr {double($mantissa) * [dict get $scale [string tolower $suffix]]}
}

# A plain finite number, as opposed to nan, inf or hexadecimal
proc handcalc::is_number {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

# Monte Carlo functions at their nominal value; the corner's switches
# set their spread to zero in any case
proc tcl::mathfunc::gauss {nominal args} {
    return $nominal
}
proc tcl::mathfunc::agauss {nominal args} {
    return $nominal
}

# Value of a SPICE expression, with names looked up in PARAMS (name to
# expression) and, first, in LOCAL (name to number)
proc handcalc::evaluate {text params {local {}} {depth 0}} {
    if {$depth > 20} {
        error "parameter loop at '$text'"
    }
    set tokens [regexp -all -inline -nocase \
        {[0-9]+\.?[0-9]*(?:e[-+]?[0-9]+)?(?:meg|[fpnumkgt])?|\.[0-9]+(?:e[-+]?[0-9]+)?|[A-Za-z_][A-Za-z0-9_]*|\*\*|\S} \
        [string map {\{ " " \} " "} $text]]
    set out ""
    set count [llength $tokens]
    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        set next [lindex $tokens [expr {$index + 1}]]
        if {[regexp {^[0-9.]} $token]} {
            append out [handcalc::spice_number $token]
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            set name [string tolower $token]
            if {$next eq "("} {
                append out $name
            } elseif {[dict exists $local $name]} {
                append out "([dict get $local $name])"
            } elseif {[dict exists $params $name]} {
                append out "([handcalc::evaluate [dict get $params $name] $params $local \
                    [expr {$depth + 1}]])"
            } else {
                error "unknown parameter '$token' in '$text'"
            }
        } elseif {$token eq "**"} {
            append out "**"
        } elseif {[string first $token "+-*/(),"] >= 0} {
            append out $token
        } else {
            error "unparsed '$token' in '$text'"
        }
    }
    if {[catch {expr $out} value]} {
        error "can't evaluate '$text': $value"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Kit models
# ---------------------------------------------------------------------------

# Parameters and FET models of one corner of the kit's combined library.
# Returns a dict with params (name to expression), bases (subcircuit to
# model name) and cards (model name to its bins), from the continuous
# model files, where the 1.8 V FETs and their parameters are; the
# corners/ files that the section also reads hold the discrete RF, SONOS
# and SRAM devices only.
proc handcalc::read_kit {root corner} {
    variable kit_lib
    set library [file join $root $kit_lib]
    set folder [file dirname $library]
    set inside 0
    set found 0
    set params [dict create]
    set includes {}
    foreach statement [handcalc::statements $library] {
        lassign $statement number text
        set words [regexp -all -inline {\S+} $text]
        set word [string tolower [lindex $words 0]]
        if {$word eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $corner} {
            set inside 1
            set found 1
        } elseif {$inside && $word eq ".endl"} {
            set inside 0
        } elseif {$inside && $word eq ".param"} {
            set params [dict merge $params [handcalc::pairs [string range $text 6 end]]]
        } elseif {$inside && $word eq ".include"} {
            lappend includes [string trim [lindex $words 1] {"'}]
        }
    }
    if {!$found} {
        error "$library has no section .lib $corner"
    }

    # Model base of each FET subcircuit, from its M line, and the bin
    # cards of each base
    set bases [dict create]
    set cards [dict create]
    foreach include $includes {
        if {![string match continuous/* $include]} {
            continue
        }
        set path [file join $folder $include]
        set subckt ""
        foreach statement [handcalc::statements $path] {
            lassign $statement number text
            regexp {^(\S+)(?:\s+(\S+))?} $text -> word name
            set word [string tolower $word]
            if {$word eq ".subckt"} {
                set subckt [string tolower $name]
            } elseif {$word eq ".ends"} {
                set subckt ""
            } elseif {$word eq ".param" && $subckt eq ""} {
                set params [dict merge $params [handcalc::pairs [string range $text 6 end]]]
            } elseif {$subckt ne "" && [string match m* $word] && ![dict exists $bases $subckt]} {
                dict set bases $subckt [string tolower [lindex [regexp -all -inline {\S+} $text] 5]]
            } elseif {$word eq ".model" && [regexp {^(\S+)\.[0-9]+$} [string tolower $name] -> base]} {
                regexp {^\S+\s+\S+\s+\S+\s*(.*)$} $text -> body
                dict lappend cards $base [list $name $body]
            }
        }
    }
    if {![dict size $bases]} {
        error "$library: section $corner reads no continuous FET models"
    }
    dict create params $params bases $bases cards $cards library $library
}

# Capacitance parameters of the bin of device TYPE at drawn W and L in
# um, evaluated at the corner: oxide, overlap and junction figures in SI
# units, with the model name
proc handcalc::device_model {kit type width length} {
    set params [dict get $kit params]
    set key [string tolower $type]
    if {![dict exists $kit bases $key]} {
        error "[dict get $kit library]: no subcircuit $type"
    }
    set base [dict get $kit bases $key]
    set cards [expr {[dict exists $kit cards $base] ? [dict get $kit cards $base] : {}}]

    # The models are drawn in um under .option scale=1.0u; bin limits are
    # in metres, lower limit inside and upper outside
    set w [expr {$width * 1e-6}]
    set l [expr {$length * 1e-6}]
    set chosen {}
    foreach card $cards {
        lassign $card name text
        foreach key {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\y$key\\s*=\\s*(\\S+)" $text -> value]} {
                error "model $name has no $key"
            }
            set $key [handcalc::evaluate $value $params]
        }
        if {$l >= $lmin * (1 - 1e-9) && $l < $lmax * (1 - 1e-9)
                && $w >= $wmin * (1 - 1e-9) && $w < $wmax * (1 - 1e-9)} {
            lappend chosen $card
        }
    }
    if {[llength $chosen] != 1} {
        error "$type W=$width L=$length falls in [llength $chosen] bins of $base, not one"
    }
    lassign [lindex $chosen 0] name text
    set values [handcalc::pairs $text]
    set result [dict create model $name]
    foreach key {epsrox toxe cgso cgdo cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs permod} {
        if {![dict exists $values $key]} {
            error "model $name has no $key"
        }
        dict set result $key [handcalc::evaluate [dict get $values $key] $params]
    }
    if {[dict get $result permod] != 1} {
        error "model $name has permod [dict get $result permod]; the sidewall sum takes 1"
    }
    return $result
}

# ---------------------------------------------------------------------------
# Extracted netlist
# ---------------------------------------------------------------------------

# Ports, devices and capacitors of the subcircuit CELL, nodes in lower
# case. Devices are dicts of drain gate source bulk type w l ad pd as ps.
proc handcalc::read_netlist {path cell} {
    if {![file isfile $path]} {
        error "no extracted netlist $path"
    }
    set devices {}
    set capacitors {}
    set open 0
    set closed 0
    foreach statement [handcalc::statements $path] {
        lassign $statement number text
        set words [regexp -all -inline {\S+} $text]
        set word [string tolower [lindex $words 0]]
        if {$word eq ".subckt"} {
            if {[lindex $words 1] ne $cell || $open || $closed} {
                error "$path:$number: unexpected subcircuit [lindex $words 1]"
            }
            set ports [lrange $words 2 end]
            set open 1
        } elseif {$word eq ".ends"} {
            set open 0
            set closed 1
        } elseif {!$open} {
            error "$path:$number: line outside the subcircuit: $text"
        } elseif {[string match x* $word]} {
            set values [handcalc::pairs [join [lrange $words 6 end]]]
            set device [dict create name [lindex $words 0] type [lindex $words 5]]
            foreach key {drain gate source bulk} node [lrange $words 1 4] {
                dict set device $key [string tolower $node]
            }
            foreach key {w l ad pd as ps} {
                if {![dict exists $values $key]} {
                    error "$path:$number: device without $key: $text"
                }
                dict set device $key [handcalc::spice_number [dict get $values $key]]
            }
            if {[llength $words] < 7 || ![string match sky130_fd_pr__* [dict get $device type]]} {
                error "$path:$number: unparsed device: $text"
            }
            lappend devices $device
        } elseif {[string match c* $word]} {
            if {[llength $words] != 4} {
                error "$path:$number: unparsed capacitor: $text"
            }
            lappend capacitors [list [string tolower [lindex $words 1]] \
                [string tolower [lindex $words 2]] [handcalc::spice_number [lindex $words 3]]]
        } else {
            error "$path:$number: unparsed line: $text"
        }
    }
    if {!$closed} {
        error "$path: subcircuit $cell is not closed"
    }
    if {![llength $devices]} {
        error "$path: subcircuit $cell holds no device"
    }
    dict create ports $ports devices $devices capacitors $capacitors
}

# ---------------------------------------------------------------------------
# Node capacitance
# ---------------------------------------------------------------------------

# Mean over reverse bias FROM to TO volts of a junction's capacitance,
# as a fraction of its zero-bias value
proc handcalc::junction_factor {from to pb mj} {
    if {abs($to - $from) < 1e-9} {
        return [expr {pow(1 + $from / $pb, -$mj)}]
    }
    expr {$pb / ((1 - $mj) * ($to - $from))
        * (pow(1 + $to / $pb, 1 - $mj) - pow(1 + $from / $pb, 1 - $mj))}
}

# Capacitance of NODE swinging from LOW to HIGH volts at supply VDD, in
# F: wire, gate and junction parts. Every coupling capacitor counts as
# grounded at its far end. Gate capacitance is Cox W L of the drawn
# device. A drain or source on the node adds its area, STI sidewall and
# gate-edge sidewall, each averaged over the reverse bias of the swing.
proc handcalc::node_capacitance {netlist models node low high vdd} {
    variable eps0
    set wire 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b value
        if {$a eq $node || $b eq $node} {
            set wire [expr {$wire + $value}]
        }
    }
    set gate 0.0
    set junction 0.0
    set found [expr {$wire > 0}]
    foreach device [dict get $netlist devices] {
        set model [dict get $models [handcalc::device_key $device]]
        set w [expr {[dict get $device w] * 1e-6}]
        set l [expr {[dict get $device l] * 1e-6}]
        if {[dict get $device gate] eq $node} {
            set cox [expr {[dict get $model epsrox] * $eps0 / [dict get $model toxe]}]
            set gate [expr {$gate + $cox * $w * $l}]
            set found 1
        }
        # n-channel bulk at ground, p-channel bulk at VDD
        if {[string match *nfet* [dict get $device type]]} {
            set from $low
            set to $high
        } else {
            set from [expr {$vdd - $high}]
            set to [expr {$vdd - $low}]
        }
        foreach side {drain source} area {ad as} perimeter {pd ps} {
            if {[dict get $device $side] ne $node} {
                continue
            }
            set found 1
            set a [expr {[dict get $device $area] * 1e-12}]
            set p [expr {[dict get $device $perimeter] * 1e-6}]
            foreach key {cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs} {
                set $key [dict get $model $key]
            }
            set bottom [expr {$cjs * $a * [handcalc::junction_factor $from $to $pbs $mjs]}]
            set sidewall [expr {$cjsws * max(0.0, $p - $w)
                * [handcalc::junction_factor $from $to $pbsws $mjsws]}]
            set edge [expr {$cjswgs * $w * [handcalc::junction_factor $from $to $pbswgs $mjswgs]}]
            set junction [expr {$junction + $bottom + $sidewall + $edge}]
        }
    }
    if {!$found} {
        error "node $node is on no device and no capacitor"
    }
    dict create wire $wire gate $gate junction $junction \
        total [expr {$wire + $gate + $junction}]
}

proc handcalc::device_key {device} {
    list [dict get $device type] [dict get $device w] [dict get $device l]
}

# Model figures of every device type and size of the netlist
proc handcalc::netlist_models {kit netlist} {
    set models [dict create]
    foreach device [dict get $netlist devices] {
        set key [handcalc::device_key $device]
        if {![dict exists $models $key]} {
            dict set models $key [handcalc::device_model $kit {*}$key]
        }
    }
    return $models
}

# Charge drawn from the supply per cycle, node by node, and the energy in
# pJ: each node is recharged once from VDD over its swing. The load sits
# on CO. Returns {rows energy}, a row being {node low high capacitance}.
proc handcalc::cycle_energy {netlist models vdd load_pf} {
    variable nodes
    variable keeper_low
    set rows {}
    set charge 0.0
    foreach {node swing} $nodes {
        set low [expr {$swing eq "full" ? 0.0 : $keeper_low}]
        set parts [handcalc::node_capacitance $netlist $models $node $low $vdd $vdd]
        if {$node eq "co"} {
            dict set parts load [expr {$load_pf * 1e-12}]
            dict set parts total [expr {[dict get $parts total] + $load_pf * 1e-12}]
        } else {
            dict set parts load 0.0
        }
        lappend rows [list $node $low $vdd $parts]
        set charge [expr {$charge + [dict get $parts total] * ($vdd - $low)}]
    }
    list $rows [expr {$charge * $vdd * 1e12}]
}

# Supply energy in pJ of CK falling with no evaluation: Y rises from
# ground, and Y through the pass devices lifts ZA and ZB from keeper_low.
# CK rising draws nothing from the supply, because Y, ZA and ZB fall to
# ground then.
proc handcalc::clock_fall_energy {rows vdd} {
    set charge 0.0
    foreach row $rows {
        lassign $row node low high parts
        if {$node in {y za zb}} {
            set total [expr {[dict get $parts total] - [dict get $parts load]}]
            set charge [expr {$charge + $total * ($high - $low)}]
        }
    }
    expr {$charge * $vdd * 1e12}
}

# The rising edge of CK must draw less than this share of the falling
# edge's energy, so that CK's edges can't stand exchanged
namespace eval handcalc {
    variable rise_share 0.2
}

proc handcalc::judge_clock_rise {rise fall} {
    variable rise_share
    foreach value [list $rise $fall] {
        if {![handcalc::is_number $value]} {
            error "energy '$value' is not a number"
        }
    }
    if {$fall <= 0} {
        return [list - fail]
    }
    set share [expr {$rise / $fall}]
    list $share [expr {abs($share) < $rise_share ? "pass" : "fail"}]
}

# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

proc handcalc::read_liberty {path} {
    if {![file isfile $path]} {
        error "no Liberty $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    char::parse_liberty $text
}

# Supply voltage of a library, from nom_voltage
proc handcalc::liberty_vdd {library} {
    set vdd [char::attribute $library nom_voltage]
    if {![handcalc::is_number $vdd] || $vdd <= 0} {
        error "Liberty: nom_voltage '$vdd' is not a positive number"
    }
    return $vdd
}

# The internal_power group of PIN of CELL, related to RELATED or, with
# RELATED empty, the pin's own
proc handcalc::power_group {library cell pin related} {
    set group [char::find_group [char::find_group $library cell $cell] pin $pin]
    set found {}
    foreach power [char::children $group internal_power] {
        set attributes [lindex $power 2]
        set name [expr {[dict exists $attributes related_pin] ? [dict get $attributes related_pin] : ""}]
        if {$name eq $related} {
            lappend found $power
        }
    }
    if {[llength $found] != 1} {
        set what [expr {$related eq "" ? "of its own" : "related to $related"}]
        error "Liberty: $cell pin $pin has [llength $found] internal_power groups $what, not one"
    }
    lindex $found 0
}

# One number of the KIND table of an internal_power group, at SLEW and
# LOAD on its grid, or its single value when it is scalar
proc handcalc::table_value {library group kind slew load} {
    set tables [char::children $group $kind]
    if {[llength $tables] != 1} {
        error "Liberty: [lindex $group 0] has [llength $tables] $kind groups, not one"
    }
    char::table_lookup $library [lindex $tables 0] $slew $load
}

# Liberty energy of one cycle in pJ, term by term: CK rises, MFZ rises
# so that CO rises into the load, MFZ falls, CK falls and the gate
# precharges. Returns {terms total}, a term being {name value}.
proc handcalc::liberty_cycle {library cell slew load} {
    set vdd [handcalc::liberty_vdd $library]
    set terms {}
    lappend terms [list "CK pin rise" \
        [handcalc::table_value $library [handcalc::power_group $library $cell CK ""] rise_power $slew $load]]
    lappend terms [list "MFZ pin rise" \
        [handcalc::table_value $library [handcalc::power_group $library $cell MFZ ""] rise_power $slew $load]]
    lappend terms [list "CO arc from MFZ, rise" \
        [handcalc::table_value $library [handcalc::power_group $library $cell CO MFZ] rise_power $slew $load]]
    lappend terms [list "load C x VDD^2" [expr {$load * $vdd * $vdd}]]
    lappend terms [list "MFZ pin fall" \
        [handcalc::table_value $library [handcalc::power_group $library $cell MFZ ""] fall_power $slew $load]]
    lappend terms [list "CK pin fall" \
        [handcalc::table_value $library [handcalc::power_group $library $cell CK ""] fall_power $slew $load]]
    lappend terms [list "CO arc from CK, fall" \
        [handcalc::table_value $library [handcalc::power_group $library $cell CO CK] fall_power $slew $load]]
    set total 0.0
    foreach term $terms {
        set total [expr {$total + [lindex $term 1]}]
    }
    list $terms $total
}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

# Ratio of hand calculation over Liberty and pass or fail against the band
proc handcalc::judge {hand liberty} {
    variable band
    lassign $band low high
    foreach value [list $hand $liberty] {
        if {![handcalc::is_number $value]} {
            error "energy '$value' is not a number"
        }
    }
    if {$liberty <= 0 || $hand <= 0} {
        return [list - fail]
    }
    set ratio [expr {$hand / $liberty}]
    list $ratio [expr {$ratio >= $low && $ratio <= $high ? "pass" : "fail"}]
}

# Both energies of the cycle for CELL: the hand calculation from the
# extracted netlist and the kit models at CORNER, and the Liberty sum.
# Returns a dict with rows, hand, terms, liberty, ratio and verdict.
proc handcalc::run {cell liberty_path netlist_path corner vdd} {
    set slew $char::model_slew
    set load $char::model_load
    set library [handcalc::read_liberty $liberty_path]
    set liberty_vdd [handcalc::liberty_vdd $library]
    if {abs($liberty_vdd - $vdd) > 1e-6} {
        error "Liberty $liberty_path is at $liberty_vdd V, the corner at $vdd V"
    }
    set netlist [handcalc::read_netlist $netlist_path $cell]
    set kit [handcalc::read_kit [file join $::env(PDK_ROOT) $::env(PDK)] $corner]
    set models [handcalc::netlist_models $kit $netlist]
    lassign [handcalc::cycle_energy $netlist $models $vdd $load] rows hand
    lassign [handcalc::liberty_cycle $library $cell $slew $load] terms total
    lassign [handcalc::judge $hand $total] ratio cycle_verdict

    # the clock pin's own edges
    set clock_group [handcalc::power_group $library $cell CK ""]
    set clock_rise [handcalc::table_value $library $clock_group rise_power $slew $load]
    set clock_fall [handcalc::table_value $library $clock_group fall_power $slew $load]
    set clock_hand [handcalc::clock_fall_energy $rows $vdd]
    lassign [handcalc::judge $clock_hand $clock_fall] clock_ratio clock_verdict
    lassign [handcalc::judge_clock_rise $clock_rise $clock_fall] rise_share rise_verdict

    set verdict [expr {"fail" in [list $cycle_verdict $clock_verdict $rise_verdict] ? "fail" : "pass"}]
    dict create rows $rows hand $hand terms $terms liberty $total ratio $ratio \
        cycle_verdict $cycle_verdict clock_fall_liberty $clock_fall clock_fall_hand $clock_hand \
        clock_fall_ratio $clock_ratio clock_fall_verdict $clock_verdict \
        clock_rise_liberty $clock_rise clock_rise_share $rise_share \
        clock_rise_verdict $rise_verdict verdict $verdict models $models
}

# A ratio with three decimals, or as it is when it is no number ("-")
proc handcalc::three_places {value} {
    expr {[handcalc::is_number $value] ? [format %.3f $value] : $value}
}

proc handcalc::report {result} {
    set lines {}
    lappend lines [format "%-6s %7s %7s %9s %9s %9s %9s %9s" \
        node "low V" "high V" "wire fF" "gate fF" "junc fF" "load fF" "total fF"]
    foreach row [dict get $result rows] {
        lassign $row node low high parts
        set values {}
        foreach key {wire gate junction load total} {
            lappend values [expr {[dict get $parts $key] * 1e15}]
        }
        lappend lines [format "%-6s %7.3f %7.3f %9.4f %9.4f %9.4f %9.4f %9.4f" $node $low $high {*}$values]
    }
    lappend lines ""
    lappend lines [format "%-38s %-18s %7s %9s %9s %9s" device bin "Cox" "cj" "cjsw" "cjswg"]
    dict for {key model} [dict get $result models] {
        lassign $key type width length
        lappend lines [format "%-38s %-18s %7.3f %9.3e %9.3e %9.3e" "$type $width/$length" \
            [dict get $model model] \
            [expr {[dict get $model epsrox] * $handcalc::eps0 / [dict get $model toxe] * 1e3}] \
            [dict get $model cjs] [dict get $model cjsws] [dict get $model cjswgs]]
    }
    lappend lines "(Cox in fF/um2, cj in F/m2, cjsw and cjswg in F/m)" ""
    foreach term [dict get $result terms] {
        lassign $term name value
        lappend lines [format "%-24s %10.6f pJ" $name $value]
    }
    lappend lines [format "%-24s %10.6f pJ" "Liberty cycle" [dict get $result liberty]]
    lappend lines [format "%-24s %10.6f pJ" "hand calculation" [dict get $result hand]]
    set ratio [handcalc::three_places [dict get $result ratio]]
    lappend lines [format "%-24s %10s    band %s, %s" "ratio" $ratio \
        [join $handcalc::band " to "] [dict get $result cycle_verdict]]
    lappend lines ""
    lappend lines [format "%-24s %10.6f pJ" "CK pin fall, Liberty" [dict get $result clock_fall_liberty]]
    lappend lines [format "%-24s %10.6f pJ" "CK pin fall, hand" [dict get $result clock_fall_hand]]
    set ratio [handcalc::three_places [dict get $result clock_fall_ratio]]
    lappend lines [format "%-24s %10s    band %s, %s" "ratio" $ratio \
        [join $handcalc::band " to "] [dict get $result clock_fall_verdict]]
    set share [handcalc::three_places [dict get $result clock_rise_share]]
    lappend lines [format "%-24s %10.6f pJ, %s of the fall, below %s: %s" "CK pin rise, Liberty" \
        [dict get $result clock_rise_liberty] $share $handcalc::rise_share \
        [dict get $result clock_rise_verdict]]
    join $lines \n
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc handcalc::main {argv} {
    global root
    set options [dict create -corner tt -liberty lib/datapath_tt.lib \
        -netlist build/extracted/dp_carry.spice -limits signoff/datapath.limits.toml]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option '$key'; options are [dict keys $options]"
        }
        dict set options $key $value
    }
    if {[llength $argv] % 2} {
        error "options come in pairs"
    }
    dict with options {}
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    cd $root
    set corner [char::find_corner ${-limits} ${-corner}]
    set result [handcalc::run dp_carry ${-liberty} ${-netlist} \
        [dict get $corner process] [dict get $corner vdd]]
    puts [handcalc::report $result]
    return [dict get $result verdict]
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {![namespace exists char]} {
    source [file join $root char setup.tcl]
}
if {[info commands char::parse_liberty] eq ""} {
    source [file join $root char liberty.tcl]
}
if {[info script] eq $::argv0} {
    if {[catch {handcalc::main $argv} verdict]} {
        puts stderr "handcalc: $verdict"
        exit 1
    }
    exit [expr {$verdict ne "pass"}]
}
