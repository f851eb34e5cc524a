# ===========================================================================
# build.tcl: draws one slice in Magic and writes its views
# ===========================================================================

set cell $::env(CELL)

source tech/rules.tcl
source layout/netlist.tcl
source layout/slice.tcl

dp::reset_netlist $cell
if {[catch {source cells/$cell.tcl} message]} {
    puts "error: $::errorInfo"
    quit -noprompt
}

# layout
file mkdir build/mag build/gds build/lef build/schematic build/model
load $cell
select top cell
gds write build/gds/$cell.gds

# abstract, with the generated-file banner in front
lef write build/mag/$cell.lef
set in [open build/mag/$cell.lef]
set body [read $in]
close $in
set out [open build/lef/$cell.lef w]
puts $out [dp::banner # "$cell.lef: abstract written by Magic's lef write"]
puts -nonewline $out $body
close $out
file delete build/mag/$cell.lef
save build/mag/$cell

# schematic from the device list; ports and functions for the Verilog
# model, which waits for the Liberty delays
dp::write_spice build/schematic/$cell.spice
dp::write_model build/model/$cell.tcl

puts "built $cell"
quit -noprompt
