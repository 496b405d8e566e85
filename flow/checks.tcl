# READ
read_db $::env(ODB)
set block [ord::get_db_block]

# ANTENNAS
check_antennas

# UNROUTED NETS
# A signal net with two or more pins and no wire is unrouted.
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts "nets = [llength [$block getNets]]"
puts "unrouted_nets = $unrouted"
