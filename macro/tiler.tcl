# ---------------------------------------------------------------------------
# tiler.tcl: places and routes a floorplan of slices in OpenROAD
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech rules.tcl]
source [file join $root macro floorplan.tcl]

foreach name {FLOORPLAN OUT TECH_LEF TRACKS MODELS} {
    if {![info exists ::env($name)]} {
        puts "tiler: $name is not set"
        exit 1
    }
}
set out $::env(OUT)
file mkdir $out

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set plan [fp::read_plan $::env(FLOORPLAN)]
set design [dict get $plan design]

set slice_lefs {}
foreach path [lsort [glob -directory [file join $root lef] dp_*.lef]] {
    if {[file tail $path] ni {dp12t.lef dp_vias.lef}} {
        lappend slice_lefs $path
    }
}
set masters [fp::read_lef $slice_lefs]
set models {}
foreach path $slice_lefs {
    lappend models [file join $::env(MODELS) [file rootname [file tail $path]].tcl]
}
set masters [fp::add_ties $masters [fp::read_models $models]]
set layout  [fp::place $plan $masters]

# Widest tie gap of each row
set number 0
foreach row [dict get $plan rows] {
    puts "row $number: widest tie gap [fp::check_ties $masters $row "row $number"] um"
    incr number
}
puts "die [dict get $layout width] um by [dict get $layout height] um"

read_lef $::env(TECH_LEF)
read_lef [file join $root lef dp12t.lef]
read_lef [file join $root lef dp_vias.lef]
foreach path $slice_lefs {
    read_lef $path
}
read_verilog [file join $root [dict get $plan netlist]]
link_design $design

# Rows are made here rather than by initialize_floorplan, which would snap
# the core to a multiple of the row height
set block [ord::get_db_block]
set db    [ord::get_db]
set site  NULL
foreach lib [$db getLibs] {
    if {[$lib findSite dp12t] ne "NULL"} {
        set site [$lib findSite dp12t]
    }
}
if {$site eq "NULL"} {
    puts "tiler: no site dp12t in the LEF read"
    exit 1
}
set die   [odb::Rect]
$die init 0 0 [ord::microns_to_dbu [dict get $layout width]] \
    [ord::microns_to_dbu [dict get $layout height]]
$block setDieArea $die

lassign [dict get $layout core] core_x core_y core_right core_top
set site_width  [$site getWidth]
set site_height [$site getHeight]
set columns [expr {([ord::microns_to_dbu $core_right] - [ord::microns_to_dbu $core_x]) / $site_width}]
set number 0
foreach row [dict get $plan rows] {
    set orient [expr {$number % 2 ? "MX" : "R0"}]
    odb::dbRow_create $block ROW_$number $site \
        [ord::microns_to_dbu $core_x] \
        [expr {[ord::microns_to_dbu $core_y] + $number * $site_height}] \
        $orient HORIZONTAL $columns $site_width
    incr number
}
set core [odb::Rect]
$core init [ord::microns_to_dbu $core_x] [ord::microns_to_dbu $core_y] \
    [expr {[ord::microns_to_dbu $core_x] + $columns * $site_width}] \
    [expr {[ord::microns_to_dbu $core_y] + $number * $site_height}]
$block setCoreArea $core
source $::env(TRACKS)

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

set placed {}
foreach placement [dict get $layout placements] {
    lassign $placement name master x y orient
    set instance [$block findInst $name]
    if {$instance eq "NULL"} {
        set instance [odb::dbInst_create $block [$db findMaster $master] $name]
    } elseif {[[$instance getMaster] getName] ne $master} {
        puts "tiler: $name is a [[$instance getMaster] getName] in the netlist, not a $master"
        exit 1
    }
    $instance setOrient [expr {$orient eq "FS" ? "MX" : "R0"}]
    $instance setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
    $instance setPlacementStatus FIRM
    lappend placed $name
}
foreach instance [$block getInsts] {
    if {[$instance getName] ni $placed} {
        puts "tiler: [$instance getName] is in the netlist but not in the floorplan"
        exit 1
    }
}
check_placement -verbose

# ---------------------------------------------------------------------------
# Power grid: met1 rails, met4 straps
# ---------------------------------------------------------------------------

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND

# Cut pitch of the via stack from the table, so that the power vias keep
# the yield spacing too
set cut_pitch [expr {max([dp::rule via.1a] + [dp::rule via.2], \
    [dp::rule via2.1a] + [dp::rule via2.2], [dp::rule via3.1] + [dp::rule via3.2])}]

define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 9.2 -offset 2.3 -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4} -cut_pitch [list $cut_pitch $cut_pitch]
pdngen

# ---------------------------------------------------------------------------
# Block pins and routing
# ---------------------------------------------------------------------------

place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2.0 -min_distance 0.92

# Yield rule: the table's spacings and two-cut via2 on every signal net,
# and two-cut via1 on the nets that the floorplan names
set spacing [list met1 [dp::rule m1.2] met2 [dp::rule m2.2] met3 [dp::rule m3.2]]
set width   [list met1 [dp::rule m1.1] met2 [dp::rule m2.1] met3 [dp::rule m3.1]]
create_ndr -name dp_yield -spacing $spacing -width $width \
    -via {DP_M2M3_2H DP_M2M3_2V}
create_ndr -name dp_twocut -spacing $spacing -width $width \
    -via {DP_M1M2_2H DP_M2M3_2H DP_M2M3_2V}

set patterns [dict get $plan twocut]
set matched  {}
foreach net [$block getNets] {
    if {[$net isSpecial]} {
        continue
    }
    set rule dp_yield
    foreach pattern $patterns {
        if {[string match $pattern [$net getName]]} {
            set rule dp_twocut
            lappend matched $pattern
        }
    }
    assign_ndr -ndr $rule -net [$net getName]
}
foreach pattern $patterns {
    if {$pattern ni $matched} {
        puts "tiler: twocut pattern $pattern matches no signal net"
        exit 1
    }
}

set_routing_layers -signal met2-met3
global_route -verbose
detailed_route -output_drc [file join $out route_drc.rpt] -or_seed 1 -verbose 0

set violations [detailed_route_num_drvs]
if {$violations != 0} {
    puts "tiler: $violations routing violations left"
    exit 1
}

write_db  [file join $out $design.odb]
write_def [file join $out $design.def]
puts "tiled $design"
