read_db $::env(RESULTS_DIR)/6_final.odb

# antennas
check_antennas

# cells and their area, fill left out
set block [ord::get_db_block]
set cells 0
set area 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
puts "layout cells = $cells"
puts "layout area_um2 = [format %.4f [expr {$area / double($micron * $micron)}]]"
