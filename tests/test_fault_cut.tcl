# ---------------------------------------------------------------------------
# test_fault_cut.tcl: one licon cut removed changes no sign-off verdict
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
package require json

set root    [file dirname [file dirname [file normalize [info script]]]]
set patch   [file join $root tests faults one_cut_removed.patch]
set scratch [exec mktemp -d]
set clean   [file join $scratch clean]
set planted [file join $scratch planted]
set report  [file join build signoff datapath report.json]
set counts  [file join build reports cuts.csv]
set jobs    -j[exec nproc]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------------------
# Scratch copies
# ---------------------------------------------------------------------------

proc copy_repository {to} {
    global root
    file mkdir $to
    foreach name [glob -nocomplain -tails -directory $root * .*] {
        if {$name ni {. .. .git build}} {
            file copy [file join $root $name] [file join $to $name]
        }
    }
}

# exit status and output of a command run from the root of a copy; -1 when
# it could not be started
proc run {dir args} {
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc last_lines {text {count 15}} {
    join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n
}

# The faults check plants each listed fault in a copy of the project it
# judges. In the planted copy this patch is already applied and can't be
# planted again, so its entry is dropped from both copies alike.
proc drop_own_fault {dir} {
    set path [file join $dir signoff datapath.toml]
    set tables {}
    set table {}
    foreach line [split [slurp $path] \n] {
        if {[string match {\[*} $line]} {
            lappend tables $table
            set table {}
        }
        lappend table $line
    }
    lappend tables $table

    set kept {}
    foreach table $tables {
        if {[string trim [lindex $table 0]] eq {[[fault]]}
                && [string match *one_cut_removed* [join $table \n]]} {
            continue
        }
        lappend kept {*}$table
    }
    spit $path [join $kept \n]
}

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

proc read_report {path} {
    if {![file exists $path]} {
        error "no report at $path"
    }
    if {[catch {json::json2dict [slurp $path]} result]} {
        error "report can't be read: $result"
    }
    return $result
}

# sign-off in a copy; the report as a dict
proc sign_off {dir} {
    global report
    lassign [run $dir signoff run signoff/datapath.toml] status output
    if {![file exists [file join $dir $report]]} {
        error "sign-off exited with $status and wrote no report:\n[last_lines $output]"
    }
    return [read_report [file join $dir $report]]
}

# every verdict in a report as a sorted list of {KEY VERDICT}
proc verdicts {result} {
    foreach key {verdict not_run checks} {
        if {![dict exists $result $key]} {
            error "report has no $key"
        }
    }
    set verdict [dict get $result verdict]
    if {$verdict ni {PASS OPEN FAIL}} {
        error "report has the verdict '$verdict'"
    }
    set checks [dict get $result checks]
    if {[dict size $checks] == 0} {
        error "report has no checks"
    }

    set entries [list [list verdict $verdict] [list not_run [lsort [dict get $result not_run]]]]
    dict for {name check} $checks {
        lappend entries [list check:$name [dict get $check status]]
        foreach item [dict get $check items] {
            lappend entries [list item:$name/[dict get $item name] [dict get $item status]]
        }
    }
    return [lsort $entries]
}

# entries of one list that the other lacks, in both directions
proc differences {first second} {
    set result {}
    foreach entry $first {
        if {$entry ni $second} {lappend result "clean: $entry"}
    }
    foreach entry $second {
        if {$entry ni $first} {lappend result "planted: $entry"}
    }
    return $result
}

# cut counts as a dict DESIGN/LAYER -> {connections single could_hold_two}
proc read_counts {path} {
    if {![file exists $path]} {
        error "no cut counts at $path"
    }
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {$line ne "" && ![string match #* $line]} {
            lappend lines $line
        }
    }
    if {[lindex $lines 0] ne "design,layer,connections,single,could_hold_two"} {
        error "cut counts have the header '[lindex $lines 0]'"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]+),([^,]+),(\d+),(\d+),(\d+)$} $line -> design layer connections single room]} {
            error "cut counts: unparsed line '$line'"
        }
        dict set result $design/$layer [list $connections $single $room]
    }
    if {![dict exists $result dp_carry/licon]} {
        error "cut counts have no licon row for dp_carry"
    }
    return $result
}

# dp_carry instances of each design: one in dp_carry, and those that the
# floorplans under macro/ place
proc carry_instances {dir} {
    set result [dict create dp_carry 1]
    foreach path [glob -nocomplain -directory [file join $dir macro] *.fp] {
        set text [slurp $path]
        if {![regexp -line {^design\s+(\S+)} $text -> design]} {
            error "[file tail $path] names no design"
        }
        dict set result $design [regexp -all -line {\S:dp_carry(?:\s|$)} $text]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

set case [file join $scratch case]

test fault-cut-read-1 {a report that is not JSON is refused} -body {
    set text {{"verdict": "OPEN", "not_run": [], "checks": {"drc": {"status": "pass", "items": []}}}}
    spit $case [string range $text 0 end-2]
    read_report $case
} -returnCodes error -match glob -result {report can't be read*}

test fault-cut-read-2 {a missing report is refused} -body {
    read_report [file join $scratch nothing.json]
} -returnCodes error -match glob -result {no report at *}

test fault-cut-read-3 {a report with no checks is refused} -body {
    verdicts [json::json2dict {{"verdict": "OPEN", "not_run": [], "checks": {}}}]
} -returnCodes error -result {report has no checks}

test fault-cut-read-4 {a report with no verdict is refused} -body {
    verdicts [json::json2dict {{"not_run": [], "checks": {"drc": {"status": "pass", "items": []}}}}]
} -returnCodes error -result {report has no verdict}

test fault-cut-read-5 {a report of a configuration that can't be read is refused} -body {
    verdicts [json::json2dict {{"verdict": "ERROR", "not_run": [], "checks": {"drc": {"status": "pass", "items": []}}}}]
} -returnCodes error -result {report has the verdict 'ERROR'}

test fault-cut-read-6 {an item with no status is refused} -body {
    verdicts [json::json2dict {{"verdict": "OPEN", "not_run": [],
        "checks": {"drc": {"status": "pass", "items": [{"name": "dp_carry"}]}}}}]
} -returnCodes error -match glob -result {key "status" not known*}

test fault-cut-read-7 {one item's verdict differs, in both orders} -body {
    set pass [verdicts [json::json2dict {{"verdict": "OPEN", "not_run": [],
        "checks": {"drc": {"status": "pass", "items": [{"name": "dp_carry", "status": "pass"}]}}}}]]
    set fail [verdicts [json::json2dict {{"verdict": "OPEN", "not_run": [],
        "checks": {"drc": {"status": "pass", "items": [{"name": "dp_carry", "status": "fail"}]}}}}]]
    list [differences $pass $fail] [differences $fail $pass]
} -result {{{clean: item:drc/dp_carry pass} {planted: item:drc/dp_carry fail}} {{clean: item:drc/dp_carry fail} {planted: item:drc/dp_carry pass}}}

test fault-cut-read-8 {an item missing from one report is a difference} -body {
    set one [verdicts [json::json2dict {{"verdict": "OPEN", "not_run": [],
        "checks": {"drc": {"status": "pass", "items": [{"name": "dp_carry", "status": "pass"}]}}}}]]
    set none [verdicts [json::json2dict {{"verdict": "OPEN", "not_run": [],
        "checks": {"drc": {"status": "pass", "items": []}}}}]]
    differences $one $none
} -result {{clean: item:drc/dp_carry pass}}

test fault-cut-read-9 {cut counts with an unparsed line are refused} -body {
    spit $case "design,layer,connections,single,could_hold_two\ndp_carry,licon,49,33,zero\n"
    read_counts $case
} -returnCodes error -result {cut counts: unparsed line 'dp_carry,licon,49,33,zero'}

test fault-cut-read-10 {cut counts with no dp_carry licon row are refused} -body {
    spit $case "design,layer,connections,single,could_hold_two\ndp_tap,licon,2,0,0\n"
    read_counts $case
} -returnCodes error -result {cut counts have no licon row for dp_carry}

test fault-cut-read-11 {cut counts under another header are refused} -body {
    spit $case "design,layer,single\ndp_carry,licon,33\n"
    read_counts $case
} -returnCodes error -result {cut counts have the header 'design,layer,single'}

test fault-cut-read-12 {dp_carry instances are counted from a floorplan} -body {
    file mkdir [file join $scratch plan macro]
    spit [file join $scratch plan macro block.fp] \
        "design  block\nrow dp_end c0:dp_carry dp_tap dp_end\nrow dp_end c1:dp_carry dp_tap dp_end\n"
    carry_instances [file join $scratch plan]
} -result {dp_carry 1 block 2}

test fault-cut-read-13 {a floorplan that names no design is refused} -body {
    spit [file join $scratch plan macro block.fp] "row dp_end c0:dp_carry\n"
    carry_instances [file join $scratch plan]
} -returnCodes error -result {block.fp names no design}

test fault-cut-read-14 {only the entry of this fault is dropped from the configuration} -body {
    file mkdir [file join $scratch plan signoff]
    spit [file join $scratch plan signoff datapath.toml] [join {
        {[library]}
        {cells = ["dp_carry"]}
        {}
        {[[fault]]}
        {name = "one_cut_removed"}
        {patch = "tests/faults/one_cut_removed.patch"}
        {}
        {[[fault]]}
        {name = "other"}
        {}
    } \n]
    drop_own_fault [file join $scratch plan]
    slurp [file join $scratch plan signoff datapath.toml]
} -result {[library]
cells = ["dp_carry"]

[[fault]]
name = "other"
}

# ---------------------------------------------------------------------------
# Patch
# ---------------------------------------------------------------------------

test fault-cut-1 {the patch says first that it is a deliberate test bug} {
    regexp -nocase {deliberate test bug} [lindex [split [slurp $patch] \n] 0]
} 1

# ---------------------------------------------------------------------------
# Clean copy
# ---------------------------------------------------------------------------

test fault-cut-2 {the clean copy builds} -body {
    copy_repository $clean
    drop_own_fault $clean
    lassign [run $clean make $jobs] status output
    if {$status} {
        error "make exited with $status:\n[last_lines $output]"
    }
} -result {}

test fault-cut-3 {the clean copy signs off with a readable report} -body {
    set clean_verdicts [verdicts [sign_off $clean]]
    expr {[llength $clean_verdicts] > 2}
} -result 1

test fault-cut-4 {the clean copy has no single cut with room for two} -body {
    lassign [run $clean make check-cuts] status output
    set clean_counts [read_counts [file join $clean $counts]]
    list $status [lindex [dict get $clean_counts dp_carry/licon] 2]
} -result {0 0}

# ---------------------------------------------------------------------------
# Planted copy
# ---------------------------------------------------------------------------

test fault-cut-5 {the patch applies and the planted copy builds} -body {
    copy_repository $planted
    drop_own_fault $planted
    lassign [run $planted patch -p1 -i $patch] status output
    if {$status} {
        error "patch exited with $status:\n$output"
    }
    lassign [run $planted make $jobs] status output
    if {$status} {
        error "make exited with $status:\n[last_lines $output]"
    }
} -result {}

test fault-cut-6 {the built abstract, schematic and model of dp_carry are unchanged} -body {
    lmap path {build/lef/dp_carry.lef build/schematic/dp_carry.spice build/verilog/dp_carry.v} {
        expr {[slurp [file join $clean $path]] eq [slurp [file join $planted $path]]}
    }
} -result {1 1 1}

test fault-cut-7 {the planted copy signs off with a readable report} -body {
    set planted_verdicts [verdicts [sign_off $planted]]
    expr {[llength $planted_verdicts] > 2}
} -result 1

test fault-cut-8 {every verdict of sign-off equals the clean run's} -body {
    differences $clean_verdicts $planted_verdicts
} -result {}

test fault-cut-9 {make check-cuts fails on the planted copy} -body {
    lassign [run $planted make check-cuts] status output
    list [expr {$status > 0}] [regexp {dp_carry: licon at 11\.54\d* 0\.64\d* } $output]
} -result {1 1}

test fault-cut-10 {each dp_carry gains one single licon with room for two, nothing else moves} -body {
    set planted_counts [read_counts [file join $planted $counts]]
    set expected $clean_counts
    dict for {design instances} [carry_instances $planted] {
        if {![dict exists $expected $design/licon]} {
            error "cut counts have no licon row for $design"
        }
        dict update expected $design/licon row {
            lassign $row connections single room
            set row [list $connections [incr single $instances] [incr room $instances]]
        }
    }
    set moved {}
    foreach key [lsort -unique [concat [dict keys $expected] [dict keys $planted_counts]]] {
        foreach {name table} [list want $expected got $planted_counts] {
            set $name [expr {[dict exists $table $key] ? [dict get $table $key] : "none"}]
        }
        if {$want ne $got} {
            lappend moved "$key: expected $want, planted $got"
        }
    }
    set moved
} -result {}

file delete -force $scratch
cleanupTests
