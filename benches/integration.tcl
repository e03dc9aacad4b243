# What the routed block tells of the macro: its supply pins' nets and the grid's vias onto them,
# anything the flow added on an analog net, and nets left without wires. Read by integration.py.
read_db $::env(ODB)
set block [ord::get_db_block]
set macro [$block findInst u_sh]
if {$macro == "NULL"} { error "no instance u_sh" }
set box [$macro getBBox]
puts "macro [[$macro getMaster] getName] [$macro getOrient]"

# SUPPLY PINS: the net of each, and that net's met4 to met5 vias inside the macro's outline,
# where only the macro's own rings carry met4
foreach iterm [$macro getITerms] {
  set kind [[$iterm getMTerm] getSigType]
  if {$kind != "POWER" && $kind != "GROUND"} { continue }
  set pin [[$iterm getMTerm] getName]
  set net [$iterm getNet]
  if {$net == "NULL"} { puts "supply $pin $kind none 0"; continue }
  set vias 0
  foreach wire [$net getSWires] {
    foreach shape [$wire getWires] {
      if {![$shape isVia]} { continue }
      set via [$shape getTechVia]
      if {$via == "NULL"} { set via [$shape getBlockVia] }
      if {[[$via getBottomLayer] getName] != "met4" || [[$via getTopLayer] getName] != "met5"} { continue }
      set x [expr {([$shape xMin] + [$shape xMax]) / 2}]
      set y [expr {([$shape yMin] + [$shape yMax]) / 2}]
      if {$x > [$box xMin] && $x < [$box xMax] && $y > [$box yMin] && $y < [$box yMax]} { incr vias }
    }
  }
  puts "supply $pin $kind [$net getName] $vias"
}

# ANALOG NETS: instances on each besides the macro
foreach name {inp inn outp outn vcm iref} {
  set net [$block findNet $name]
  if {$net == "NULL"} { error "no net $name" }
  set others 0
  foreach iterm [$net getITerms] {
    if {[[$iterm getInst] getName] != "u_sh"} { incr others }
  }
  puts "analog $name $others"
}

# SIGNAL NETS WITHOUT WIRES
set open 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] == "NULL"} { incr open }
}
puts "unrouted $open"
