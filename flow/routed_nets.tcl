# Unrouted signal nets of the final design

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# Count nets with two or more pins and no wire
set signal 0
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins < 2} {
    continue
  }
  incr signal
  if {[$net getWire] eq "NULL"} {
    incr unrouted
    puts "unrouted net [$net getName]"
  }
}
puts "signal nets $signal"
puts "unrouted nets $unrouted"
