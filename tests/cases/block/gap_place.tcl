# Sourced by block/pnr.tcl in place of the placers. Rows 0 and 2 are N and row 1
# FS. A cell in an N row is N (R0) or FN (MY) and in an FS row FS (MX) or S (R180),
# so that its rails meet the row's. Site 0 holds the row-end tap, and ek_tap_1 fills
# every gap.
set inv_sites 5

# ONE-SITE GAPS, THE SECOND IN A FLIPPED ROW
place_at u0 0 2 R0
place_at u1 0 [expr {2 + $inv_sites + 1}] MY
place_at u2 1 2 MX
place_at u3 1 [expr {2 + $inv_sites + 1}] R180

# DOMINO GATES, A ONE-SITE GAP AFTER AN INVERTER IN EACH KIND OF ROW
place_at d0 0 [expr {2 + 2 * $inv_sites + 2}] MY
place_at d1 1 [expr {2 + 2 * $inv_sites + 2}] MX

# ABUTTED
place_at u4 2 2 R0
place_at u5 2 [expr {2 + $inv_sites}] MY
