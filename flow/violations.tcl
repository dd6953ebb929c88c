# Router violations in a routed design
#
# Prints violations = N, the markers that the detailed router left in the
# design's DRC category. Environment: VIOLATIONS_ODB.

read_db $::env(VIOLATIONS_ODB)
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if { $category eq "NULL" } {
  error "the design holds no DRC markers category: the detailed router never ran on it"
}
puts "violations = [$category getMarkerCount]"
