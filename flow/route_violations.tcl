# Detailed-route DRC violations left in the final design
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb

# The router stores its last DRC markers under the category DRC. Without it the
# count is unknown, never zero.
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "6_final.odb holds no DRC markers from the detailed router"
}

set out [open $::env(FLOW_FIGURES) w]
puts $out "route_violations = [$category getMarkerCount]"
close $out
