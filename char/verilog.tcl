# ===========================================================================
# verilog.tcl: writes a slice's Verilog model with Liberty delays
# ===========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]
source [file join $root char setup.tcl]
source [file join $root char liberty.tcl]

# {input output rise fall} of every timing arc of CELL in the Liberty
# text, in ns with three decimals at the model point; fall is "" for an
# arc that only rises
proc char::model_delays {text cell} {
    variable model_slew
    variable model_load
    set library [char::parse_liberty $text]
    set group [char::find_group $library cell $cell]
    set delays {}
    foreach pin [char::children $group pin] {
        set output [lindex $pin 1 0]
        foreach timing [char::children $pin timing] {
            set related [char::attribute $timing related_pin]
            set rise [char::table_point $library $cell $output $related cell_rise \
                $model_slew $model_load]
            set fall ""
            if {[llength [char::children $timing cell_fall]]} {
                set fall [format %.3f [char::table_point $library $cell $output $related \
                    cell_fall $model_slew $model_load]]
            }
            lappend delays [list $related $output [format %.3f $rise] $fall]
        }
    }
    lsort -index 0 [lsort -index 1 $delays]
}

proc char::write_model {cell model liberty out} {
    dp::read_model $model
    if {$dp::cellname ne $cell} {
        error "$model describes $dp::cellname, not $cell"
    }
    if {![file isfile $liberty]} {
        error "no Liberty $liberty"
    }
    set in [open $liberty]
    set text [read $in]
    close $in
    set library [char::parse_liberty $text]
    if {[catch {char::find_group $library cell $cell}]} {
        error "$liberty has no cell $cell"
    }
    set delays [char::model_delays $text $cell]
    dp::write_verilog $out $delays $liberty
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh char/verilog.tcl CELL MODEL LIBERTY OUT"
        exit 2
    }
    if {[catch {char::write_model {*}$argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
