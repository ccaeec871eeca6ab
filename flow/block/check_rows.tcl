# ----------------------------------------------------------------------
# check_rows.tcl    Stop unless double-height rows start on R0 rows
# ----------------------------------------------------------------------

set block [[[ord::get_db] getChip] getBlock]

# R0 CoreSite rows
set r0_rows {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "CoreSite" && [$row getOrient] eq "R0"} {
    lappend r0_rows [lindex [$row getOrigin] 1]
  }
}

# DoubleHeightSite rows
set double_rows 0
foreach row [$block getRows] {
  if {[[$row getSite] getName] ne "DoubleHeightSite"} {
    continue
  }
  incr double_rows
  set y [lindex [$row getOrigin] 1]
  if {$y ni $r0_rows} {
    error "row [$row getName] of DoubleHeightSite starts at y = [ord::dbu_to_microns $y] um,\
      where no R0 CoreSite row starts, so its outer rails are not VSS"
  }
}
if {$double_rows == 0} {
  error "the floorplan has no DoubleHeightSite row, so the full adders cannot be placed"
}
