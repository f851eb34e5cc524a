# ===========================================================================
# extract.tcl: flat C-only extraction of a block GDS
# ===========================================================================

proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

foreach name {GDS TOP OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set gds $::env(GDS)
set top $::env(TOP)
set out $::env(OUT)
set work [file rootname $out].work

file delete -force $out $work
if {![file isfile $gds]} {
    fail "$gds can't be read"
}
file mkdir $work

# Block and its ports
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    fail "$gds holds no cell $top"
}
load $top
box 0 0 0 0
select top cell
port makeall

# Flat copy under the block's own name. Slice labels keep the instance
# name in front, so that inner nets of two slices never merge.
cellname rename $top ${top}_hier
load ${top}_hier
flatten $top
load $top
box 0 0 0 0
select top cell

# Ports are renumbered in name order, so that the instance line of a
# deck does not depend on the order of the labels in the GDS. The first
# pass moves every index out of the way, because two ports must not share
# one midway.
set ports {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend ports [port $index name]
}
if {$ports eq {}} {
    fail "$top has no pin labels"
}
set ports [lsort -unique $ports]
set number 0
foreach name $ports {
    port $name index [incr number 1000]
}
set number 0
foreach name $ports {
    port $name index [incr number]
}

# Capacitance to substrate and coupling, no resistance
extract path $work
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all

ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge none
ext2spice cthresh 0
ext2spice -p $work -o $out.part $top

# A netlist without devices means the layers were not recognised
set devices 0
if {[file isfile $out.part]} {
    set in [open $out.part]
    foreach line [split [read $in] \n] {
        if {[regexp {^[XM]} $line]} {
            incr devices
        }
    }
    close $in
}
if {$devices == 0} {
    file delete -force $out.part
    fail "no devices extracted from $gds"
}
file rename -force $out.part $out
puts "extracted $top: $devices devices, [llength $ports] ports"
exit 0
