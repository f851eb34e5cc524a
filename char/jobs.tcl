# ===========================================================================
# jobs.tcl: runs ngspice decks, a fixed number at a time
# ===========================================================================

namespace eval char {
    variable running 0
    variable queue   {}
    variable status  [dict create]
}

# Cores of the machine, the count of runs at once
proc char::core_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "can't count the cores: $count"
    }
    return $count
}

# Runs every deck of TASKS, a dict of name to {folder deck}, with at most
# JOBS ngspice processes at once. Each runs in its own folder, where all
# that it prints goes to deck.log. Returns a dict of name to exit status.
proc char::run_decks {tasks jobs} {
    variable running
    variable queue
    variable status
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "job count '$jobs' is not a positive integer"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set running 0
    set queue {}
    set status [dict create]
    dict for {name task} $tasks {
        lassign $task folder deck
        file mkdir $folder
        set out [open [file join $folder deck.sp] w]
        puts $out $deck
        close $out
        set out [open [file join $folder .spiceinit] w]
        puts $out "set ng_nomodcheck"
        puts $out "set num_threads=1"
        close $out
        lappend queue $name $folder
    }
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue name folder]
            char::start_deck $name $folder
        }
        vwait char::running
    }
    return $status
}

proc char::start_deck {name folder} {
    variable running
    set here [pwd]
    cd $folder
    set pipe [open "|ngspice -b deck.sp 2>@1" r]
    set log [open deck.log w]
    cd $here
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list char::deck_output $name $pipe $log]
    incr running
}

proc char::deck_output {name pipe log} {
    variable running
    variable status
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    set code [catch {close $pipe} message options]
    if {$code} {
        set detail [dict get $options -errorcode]
        set code [expr {[lindex $detail 0] eq "CHILDSTATUS" ? [lindex $detail 2] : 1}]
    }
    dict set status $name $code
    incr running -1
}

# Fails on any line of an ngspice log that tells of an error, a failed
# measure, a fatal stop or a step that became too small
proc char::check_log {text where} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|\yfailed!?\s*$|^\s*fatal|\ytimestep too small} $line]} {
            error "$where: ngspice: [string trim $line]"
        }
    }
}

# Result lines "KEY TAG ..." of a finished deck's log, split into words
# after the tag. A log with an ngspice error, a failed measure or no such
# line fails.
proc char::log_lines {folder key tag} {
    set path [file join $folder deck.log]
    if {![file isfile $path]} {
        error "$folder: ngspice wrote no log"
    }
    set in [open $path]
    set text [read $in]
    close $in
    char::check_log $text $folder
    set rows {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $key && [lindex $line 1] eq $tag} {
            lappend rows [lrange $line 2 end]
        }
    }
    if {![llength $rows]} {
        error "$folder: no '$key $tag' line in the log"
    }
    return $rows
}
