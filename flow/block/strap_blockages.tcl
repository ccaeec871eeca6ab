# ----------------------------------------------------------------------
# strap_blockages.tcl    Keep cells clear of the TopMetal1 via stacks
# ----------------------------------------------------------------------

set block  [ord::get_db_block]
set core   [$block getCoreArea]
set margin [ord::microns_to_dbu 0.48]

# Straps over the core
foreach net [$block getNets] {
  if {![$net isSpecial]} {
    continue
  }
  foreach swire [$net getSWires] {
    foreach wire [$swire getWires] {
      if {[$wire isVia] || [[$wire getTechLayer] getName] ne "TopMetal1"} {
        continue
      }
      if {[$wire xMin] < [$core xMin] || [$wire xMax] > [$core xMax]} {
        continue
      }
      odb::dbBlockage_create $block \
        [expr {[$wire xMin] - $margin}] [$core yMin] \
        [expr {[$wire xMax] + $margin}] [$core yMax]
    }
  }
}
