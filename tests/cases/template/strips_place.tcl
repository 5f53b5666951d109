# Sourced by block/pnr.tcl in place of the placers. Rows 0, 2 and 4 are N and rows 1
# and 3 FS. A cell in an N row is N (R0) or FN (MY) and in an FS row FS (MX) or S (R180).
# Site 0 holds the row-end tap, and ek_strip_1 fills every gap.

# ONE-SITE GAPS, THE SECOND IN A FLIPPED ROW
place_at s0 0 2 R0
place_at s1 0 [expr {2 + 16 + 1}] MY
place_at s2 1 2 MX
place_at s3 1 [expr {2 + 2 + 1}] R180

# ABUTTED
place_at s4 2 2 R0
place_at s5 2 [expr {2 + 16}] MY

# INNER RESERVED COLUMNS IN A FLIPPED ROW, THEN A ONE-SITE GAP
place_at s6 3 2 MX
place_at s7 3 [expr {2 + 48 + 1}] R180

# THE LONGEST MIDDLE STRIPS, ABUTTED AT THEIR RIGHT EDGES
place_at s8 4 2 R0
place_at s9 4 [expr {2 + 25}] MY
