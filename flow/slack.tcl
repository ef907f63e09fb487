# Worst setup and hold slack of the final design at one corner
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_db $results/6_final.odb
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# An unconstrained design reports a slack near 1e39, which is no figure.
proc worst { kind } {
    set slack [sta::worst_slack $kind]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no $kind slack at the $::corner corner: $slack"
    }
    return [format %.3f $slack]
}

set setup [worst -max]
set hold [worst -min]

set out [open $::env(FLOW_FIGURES) w]
puts $out "setup_slack_${corner}_ns = $setup"
puts $out "hold_slack_${corner}_ns = $hold"
close $out
