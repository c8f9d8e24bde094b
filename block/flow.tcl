# shift_block place and route
# Run from the project's root: openroad -exit block/flow.tcl

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set out [setting BLOCK_OUT build/block]
set threads [setting THREADS [exec nproc]]
set tap_cell [setting TAP_CELL gr_tap]
set end_cell [setting END_CELL gr_end]
set fill_cell [setting FILL_CELL gr_fill]
set diode_cell [setting DIODE_CELL gr_antenna]
set kit $::env(PDK_ROOT)/ihp-sg13g2
file mkdir $out
set_thread_count $threads

# Read the technology and the cells
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/gatespacing_site.lef
foreach cell [lsort -unique [list gr_inv_x1 gr_inv_x4 gr_buf_x2 gr_nand2_x1 gr_nor2_x1 ls_rsc_x1 ls_rsc_x4 ls_bm_x1 \
        $diode_cell $tap_cell $end_cell {*}$fill_cell]] {
    read_lef lef/$cell.lef
}
read_liberty lib/gatespacing_typ_1p20V_27C.lib

# Read the netlist
read_verilog block/shift_block.v
link_design shift_block

# Lay out four rows
# The core starts on a whole site in x and on a whole row in y, so that the cells' pins and their
# VDDL tracks fall on the routing tracks below.
initialize_floorplan -site gsSite -die_area {0 0 62.40 41.16} -core_area {4.80 7.56 57.60 37.80}

# Make tracks over the pins in x and over the Metal1 and Metal3 tracks in y
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# Place end caps and taps
# The slices tie their own wells inside their rings, so the taps are sparse and only keep the
# library's tap in the block.
tapcell -distance 40 -tapcell_master $tap_cell -endcap_master $end_cell

# Connect the supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
global_connect

# Build the power grid
# VDDL runs on Metal3 along the middle of every row, where each slice keeps its VDDL track free, and
# Metal4 and Metal5 straps join the rows to the block's pins on Metal5.
set_voltage_domain -name Core -power VDD -ground VSS -secondary_power VDDL
define_pdn_grid -name grid -voltage_domains Core -pins Metal5
add_pdn_stripe -grid grid -layer Metal1 -width 0.60 -followpins
add_pdn_stripe -grid grid -layer Metal3 -width 0.40 -pitch 7.56 -offset 3.78 -nets VDDL
add_pdn_stripe -grid grid -layer Metal4 -width 1.20 -pitch 24.00 -offset 4.00 -spacing 1.20 -nets {VDD VSS VDDL}
add_pdn_stripe -grid grid -layer Metal5 -width 1.20 -pitch 15.12 -offset 1.00 -spacing 1.20 -nets {VDD VSS VDDL} -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal3 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
# Keep every stripe whole. Trimming would cut each VDDL stripe back to its outermost strap and
# leave the ends of the rows without VDDL.
pdngen -skip_trim

# Place the signal pins
set_io_pin_constraint -pin_names {a[*]} -region left:*
set_io_pin_constraint -pin_names {y[*] any23 all45} -region right:*
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -corner_avoidance 4

# Place the cells
global_placement -density 0.75
detailed_placement
optimize_mirroring
check_placement -verbose

# Fill the gaps of the rows
if {$fill_cell ne ""} {
    filler_placement $fill_cell
    check_placement -verbose
}

# Route
set_routing_layers -signal Metal2-Metal4
global_route -verbose

# Repair antennas on the global route with the library's diode, then route
# OpenROAD judges by the tech LEF's antenna rules, which differ from the kit's KLayout deck, so the
# KLayout decks that make block runs afterwards are the judge.
repair_antennas $diode_cell -iterations 3
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 30 -verbose 1
check_antennas -report_file $out/antenna.rpt -verbose

# Stop on any violation that the router left
if {[file size $out/route_drc.rpt] > 0} {
    error "flow: detailed routing left violations, listed in $out/route_drc.rpt"
}

# Report the size, the cells and the utilisation
set block [ord::get_db_block]
set core [$block getCoreArea]
set die [$block getDieArea]
set micron [$block getDefUnits]
set physical [lsort -unique [list $tap_cell $end_cell {*}$fill_cell]]
array set count {logic 0 physical 0}
array set area {logic 0.0 physical 0.0}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set kind [expr {[lsearch -exact $physical [$master getName]] >= 0 ? "physical" : "logic"}]
    incr count($kind)
    set area($kind) [expr {$area($kind) + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts [format "flow: die %.2f x %.2f um, core %.2f x %.2f um in %d rows" \
    [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}] \
    [expr {double([$core dx]) / $micron}] [expr {double([$core dy]) / $micron}] [llength [$block getRows]]]
puts [format "flow: %d instances, %d logic cells and %d taps, end caps and fillers" \
    [expr {$count(logic) + $count(physical)}] $count(logic) $count(physical)]
puts [format "flow: logic cells cover %.1f%% of the core (%.1f um2)" [expr {100 * $area(logic) / $core_area}] $area(logic)]
set diodes 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $diode_cell} {
        incr diodes
    }
}
puts [format "flow: %d %s in the block, including those that repair_antennas added" $diodes $diode_cell]

# Write the database, the DEF, the netlist and the parasitics
write_db $out/shift_block.odb
write_def $out/shift_block.def
write_verilog -remove_cells $physical $out/shift_block.v
estimate_parasitics -global_routing -spef_file $out/shift_block.spef
puts "flow: wrote $out/shift_block.odb, .def, .v and .spef"
