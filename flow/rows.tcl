set folder build/block
source $folder/template.tcl
source flow/double_height.tcl

proc figure {name value} {
    puts "block $name $value"
}

proc read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# DESIGN
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef template/yo_site.lef
foreach lef [lsort [glob lef/*.lef]] {
    read_lef $lef
}
read_verilog blocks/rows/rows.v
link_design rows

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground

# FLOORPLAN
# Size the core in whole rows and sites, about core_aspect_ratio times as high as wide, for the netlist's cells to fill
# core_utilization percent of it.
set block [ord::get_db_block]
set square [expr {double([$block getDbUnitsPerMicron]) ** 2}]
set cell_area 0.0
foreach instance [$block getInsts] {
    set cell_area [expr {$cell_area + [[$instance getMaster] getArea] / $square}]
}
set core_area [expr {100.0 * $cell_area / $core_utilization}]
set rows [expr {max(1, round(sqrt($core_area * $core_aspect_ratio) / $template_site_height))}]
set sites [expr {max(1, round($core_area / ($rows * $template_site_height * $template_site_width)))}]

# Keep the margins whole sites and rows: initialize_floorplan snaps the core onto that grid from the die's corner.
set margin_x [expr {10 * $template_site_width}]
set margin_y $template_site_height
set core_x [expr {$margin_x + $sites * $template_site_width}]
set core_y [expr {$margin_y + $rows * $template_site_height}]
initialize_floorplan -site $template_site \
    -die_area "0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]" \
    -core_area "$margin_x $margin_y $core_x $core_y"

# Never source the platform's make_tracks.tcl: it swaps the Metal1 and Metal2 pitches.
source template/tracks.tcl

tapcell -distance $template_tap_distance -tapcell_master $template_tap_cell -endcap_master $template_tap_cell
global_connect

# POWER GRID
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width $template_rail_width -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -spacing 2.4 -pitch 19.2 -offset 4.8
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# PLACEMENT
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $place_density
place_double_height
remove_taps_under_double_height $template_tap_cell
detailed_placement
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route
tee -variable routing [list detailed_route -or_seed 42 -output_drc $folder/rows.drc.rpt]

filler_placement yo_fill
global_connect
check_placement -verbose

# FIGURES
set core [expr {[[$block getCoreArea] dx] * [[$block getCoreArea] dy] / $square}]
set die [expr {[[$block getDieArea] dx] * [[$block getDieArea] dy] / $square}]
set logic 0.0
set taps 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set area [expr {[$master getArea] / $square}]
    dict incr cells [$master getName]
    if {[$master getName] eq $template_tap_cell} {
        set taps [expr {$taps + $area}]
    } elseif {[$master getName] ne "yo_fill"} {
        set logic [expr {$logic + $area}]
    }
}
foreach cell [lsort [dict keys $cells]] {
    figure "instances $cell" [dict get $cells $cell]
}
figure "die um2" [format %.1f $die]
figure "core um2" [format %.1f $core]
figure "utilisation" [format %.3f [expr {$logic / $core}]]
figure "utilisation with taps" [format %.3f [expr {($logic + $taps) / $core}]]
figure "wire length um" [lindex [regexp -all -inline {Total wire length = (\S+) um} $routing] end]
set markers [llength [regexp -all -inline -line {^\s*violation type} [read_file $folder/rows.drc.rpt]]]
figure "drc markers" $markers
if {$markers > 0} {
    error "detailed_route left $markers DRC markers; see $folder/rows.drc.rpt"
}

write_db $folder/rows.odb
write_def $folder/rows.def
puts "block finished"
