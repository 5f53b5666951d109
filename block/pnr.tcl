# SETTINGS
proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "pnr.tcl: environment variable $name is not set"
    }
    return $::env($name)
}

set kit     [need EK_KIT]
set lefs    [need EK_LEF]
set liberty [need EK_LIBERTY]
set tap     [need EK_TAP]
set top     [need EK_TOP]
set netlist [need EK_NETLIST]
set sdc     [need EK_SDC]
set out     [need EK_OUT]
set seed    42
set iters   20
file mkdir $out

proc step {name} {
    puts "pnr: $name"
    flush stdout
}

# LIBRARY
step "read views"
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $lefs/ek_site.lef
foreach cell_lef [lsort [glob $lefs/ek_*.lef]] {
    if {[file tail $cell_lef] ne "ek_site.lef"} {
        read_lef $cell_lef
    }
}
read_liberty $liberty
read_verilog $netlist
link_design $top
read_sdc $sdc

# FLOORPLAN
# A square core at the given utilisation, a whole number of sites wide and of rows
# high. Its corner lies 21 sites and 2 rows from the die's origin, on the site grid in
# x and the Metal1 grid in y, so that lef/ek_tracks.tcl puts the vertical tracks on
# the pins.
step "floorplan"
set utilisation 0.35
set site ""
foreach lib [[ord::get_db] getLibs] {
    set found [$lib findSite ek_site]
    if {$found ne "NULL"} {
        set site $found
    }
}
if {$site eq ""} {
    error "pnr.tcl: no LEF defines the site ek_site"
}
set site_w [ord::dbu_to_microns [$site getWidth]]
set row_h [ord::dbu_to_microns [$site getHeight]]
set cell_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * $row_h}]
}
set side [expr {sqrt($cell_area / $utilisation)}]
set sites [expr {int(ceil($side / $site_w)) + 2}]  ;# and the two row-end taps
set rows [expr {int(ceil($side / $row_h))}]
set margin_x [expr {21 * $site_w}]
set margin_y [expr {2 * $row_h}]
set core_x [expr {$margin_x + $sites * $site_w}]
set core_y [expr {$margin_y + $rows * $row_h}]
initialize_floorplan -site ek_site \
    -die_area [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]] \
    -core_area [list $margin_x $margin_y $core_x $core_y]
source lef/ek_tracks.tcl

# Rows end in a tap on both sides.
place_endcaps -left_edge $tap -right_edge $tap -prefix TAP_END_

# SUPPLY
# Metal1 rails along the rows, a Metal4 and Metal5 grid over them, and the Metal5
# straps as the block's supply pins.
step "power grid"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal5}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -pitch 14.40 -offset 4.80
add_pdn_stripe -grid core -layer Metal5 -width 1.20 -pitch 11.76 -offset 2.94
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# PINS
# Signals route from Metal2 up, because the supply straps of every cell cut Metal1.
step "pins"
set_routing_layers -signal Metal2-Metal5 -clock Metal2-Metal5
place_pins -hor_layers Metal3 -ver_layers Metal2

# PLACEMENT
# A placement by hand calls place_at with the row counted from the bottom and the
# site from the row's left end.
proc place_at {name row site orientation} {
    set rows [lsort -command {apply {{a b} {
        expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
    }}} [[ord::get_db_block] getRows]]
    if {$row >= [llength $rows]} {
        error "pnr.tcl: $name: no row $row, the floorplan has [llength $rows]"
    }
    set row_origin [[lindex $rows $row] getOrigin]
    set x [expr {[ord::dbu_to_microns [lindex $row_origin 0]] + $site * $::site_w}]
    set y [ord::dbu_to_microns [lindex $row_origin 1]]
    place_inst -name $name -location [list $x $y] -orientation $orientation -status FIRM
}

if {[info exists ::env(EK_PLACE)] && $::env(EK_PLACE) ne ""} {
    step "placement from $::env(EK_PLACE)"
    source $::env(EK_PLACE)
} else {
    step "global placement"
    global_placement -skip_io
    step "detailed placement"
    detailed_placement
}
# Every gap is filled with the tap until fill cells exist.
filler_placement $tap
check_placement -verbose

# ROUTING
# A block of strip cells has no signal net, and the routers stop on an empty design.
set signal_nets 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {SIGNAL CLOCK}} {
        incr signal_nets
    }
}
set violations 0
if {$signal_nets == 0} {
    step "no signal net to route"
} else {
    step "global routing"
    global_route -congestion_iterations 50
    step "detailed routing, $iters iterations, seed $seed"
    detailed_route -droute_end_iter $iters -or_seed $seed \
        -output_drc $out/route_drc.rpt -verbose 0
    set violations [detailed_route_num_drvs]
}

# FIGURES
# One "key value" line each, read by src/emberkeep/flow/block.py for the report.
step "figures"
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set figures [open $out/figures.txt w]
puts $figures "die_um [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
puts $figures "core_um [ord::dbu_to_microns [$core dx]] [ord::dbu_to_microns [$core dy]]"
puts $figures "rows [llength [$block getRows]]"
set masters [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr masters [$master getName]
}
dict for {name count} $masters {
    set master [[ord::get_db] findMaster $name]
    puts $figures "cell $name $count [ord::dbu_to_microns [$master getWidth]] [ord::dbu_to_microns [$master getHeight]]"
}
puts $figures "signal_nets $signal_nets"
puts $figures "route_violations $violations"
close $figures
report_wire_length -net * -detailed_route -file $out/wire_length.txt

step "write"
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
puts "pnr: done"
