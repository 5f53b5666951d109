# Sourced by block/pnr.tcl in place of the placers. Rows 0 and 2 are N and row 1
# FS. A cell in an N row is N (R0) or FN (MY) and in an FS row FS (MX) or S (R180).
# Site 0 holds the row-end tap, and ek_strip_1 fills every gap.
set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
if {[llength $rows] < 3} {
    error "strips_place.tcl: the floorplan has [llength $rows] rows, not 3"
}
set site_w 0.48

proc put {name row site orientation} {
    set origin [[lindex $::rows $row] getOrigin]
    set x [expr {[ord::dbu_to_microns [lindex $origin 0]] + $site * $::site_w}]
    set y [ord::dbu_to_microns [lindex $origin 1]]
    place_inst -name $name -location [list $x $y] -orientation $orientation -status FIRM
}

# ONE-SITE GAPS, THE SECOND IN A FLIPPED ROW
put s0 0 2 R0
put s1 0 [expr {2 + 16 + 1}] MY
put s2 1 2 MX
put s3 1 [expr {2 + 2 + 1}] R180

# ABUTTED
put s4 2 2 R0
put s5 2 [expr {2 + 16}] MY
