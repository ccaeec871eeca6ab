# ----------------------------------------------------------------------
# under_straps.tcl    Axstil instances under the TopMetal1 straps
# ----------------------------------------------------------------------

# The routed block is read from build/block unless a database is given
# in AXSTIL_ODB.
if {[info exists ::env(AXSTIL_ODB)]} {
  set odb $::env(AXSTIL_ODB)
} else {
  set odb [file normalize [file join [file dirname [info script]] ../../build/block/6_final.odb]]
}
if {![file exists $odb]} {
  error "$odb: not found (run make block)"
}
read_db $odb
set block [ord::get_db_block]

# TopMetal1 special wires
set spans {}
foreach net [$block getNets] {
  if {![$net isSpecial]} {
    continue
  }
  foreach swire [$net getSWires] {
    foreach wire [$swire getWires] {
      if {[$wire isVia] || [[$wire getTechLayer] getName] ne "TopMetal1"} {
        continue
      }
      lappend spans [list [$net getName] [$wire xMin] [$wire xMax]]
    }
  }
}
if {[llength $spans] == 0} {
  error "$odb: no TopMetal1 special wire"
}

# Axstil instances over each span
set axstil 0
set under [dict create]
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {![string match axs_* $master]} {
    continue
  }
  incr axstil
  set box [$inst getBBox]
  foreach span $spans {
    lassign $span net low high
    if {[$box xMin] < $high && [$box xMax] > $low} {
      dict lappend under [$inst getName] "$net [ord::dbu_to_microns $low]-[ord::dbu_to_microns $high]"
    }
  }
}
if {$axstil == 0} {
  error "$odb: no Axstil instance"
}

# Report
set masters [dict create]
puts [format "%-16s %-18s %10s %10s  %s" instance master x_um y_um strap]
foreach name [lsort -dictionary [dict keys $under]] {
  set inst [$block findInst $name]
  set master [[$inst getMaster] getName]
  lassign [$inst getLocation] x y
  dict incr masters $master
  puts [format "%-16s %-18s %10.3f %10.3f  %s" $name $master \
    [ord::dbu_to_microns $x] [ord::dbu_to_microns $y] [join [dict get $under $name] ", "]]
}
puts ""
foreach span $spans {
  lassign $span net low high
  puts [format "strap %-4s x %8.3f to %8.3f um" $net [ord::dbu_to_microns $low] [ord::dbu_to_microns $high]]
}
foreach master [lsort [dict keys $masters]] {
  puts [format "under a strap: %-18s %d" $master [dict get $masters $master]]
}
puts "under a strap: [dict size $under] of $axstil Axstil instances"
