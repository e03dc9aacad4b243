# Supply side of the rings against the core's right edge, so that the grid's straps reach the
# macro from the left only; the bottom edge between two straps of the grid
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set width [expr {[[[ord::get_db] findMaster spicla_sh] getWidth] / double($micron)}]
set site 0.46
set x [expr {floor(([$core xMax] / double($micron) - $width) / $site) * $site}]
place_macro -macro_name u_sh -location [list $x 46.24] -orientation R0
