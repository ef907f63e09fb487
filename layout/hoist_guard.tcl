# HOIST-stim guard layout, drawn by Magic in batch mode with the SKY130 device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout hoist_guard]
file mkdir $out
cd $out

# Magic would load the cells of an earlier run and draw over them
foreach old [glob -nocomplain -directory $out *.mag] {
    file delete $old
}
snap internal
drc off

# devices of the schematic by instance name: kind, width and length
proc read_devices {path} {
    set devices [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {![regexp {^X(\w+)\s.*sky130_fd_pr__(\w+)\s+W=([0-9.]+)\s+L=([0-9.]+)} $line -> name model w l]} {
            continue
        }
        set kind [lindex [split $model _] 0]
        dict set devices $name [dict create kind $kind w $w l $l]
    }
    close $file
    return $devices
}
set devices [read_devices [file join $root spice hoist_guard.spice]]

proc size {name key} {
    global devices
    if {![dict exists $devices $name $key]} {
        error "spice/hoist_guard.spice has no X$name"
    }
    return [dict get $devices $name $key]
}

# geometry helpers, in um on the internal 0.005 um grid
proc i {um} { return [expr {int(round($um * 200.0))}] }
proc u {internal} { return [expr {$internal / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# local interconnect of a tap ring up to metal1
proc tap_contact {x y1 y2} {
    rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    label $name center $layer
    port make
}

# bounding box of one layer of a cell, in um
proc extent {cell layer} {
    load $cell
    box values -400000 -400000 400000 400000
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return [lmap value $found {u $value}]
}

# device cells, each drawn at its own origin
proc device {cell kind params} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    save $cell
}

# logic row: instance, left and right diffusion net, gate net
set row {
    clkp clkb vdda clk_h
    forcep force vdda forceb
    forcebp forceb vdda sharp
    sharppa sharp vdda sensea
    sharppb sharp vdda senseb
    gap {} {} {}
    clkn clkb vss clk_h
    reseta holda vss clk_h
    resetb holdb vss clkb
    hystswa vss hysta force
    hysta hysta sensea holda
    sensea sensea vss holda
    senseb vss senseb holdb
    hystb senseb hystb holdb
    hystswb hystb vss force
    sharpna sharp mid sensea
    sharpnb mid vss senseb
    forcebn forceb vss sharp
    forcen force vss forceb
}

# mirror row: dummy, six diode units with the four branches between them, dummy
set mirror {dummy diode0 leaka diode1 loada diode2 diode3 loadb diode4 leakb diode5 dummy}
set branch_net {diode0 ibg diode1 ibg diode2 ibg diode3 ibg diode4 ibg diode5 ibg
    leaka holda leakb holdb loada sensea loadb senseb}

# Mirror units have no ring of their own, so that they sit side by side in one well.
# Every other device has its own tap ring, one cell for each size.
foreach {name net} $branch_net {
    if {[size $name w] != [size diode0 w] || [size $name l] != [size diode0 l]} {
        error "X$name differs from the mirror unit"
    }
}
device unit pfet_g5v0d10v5 [list w [size diode0 w] l [size diode0 l] nf 1 guard 0 topc 1 botc 0]
set cell_of [dict create]
foreach {name left right gate} $row {
    if {$name eq "gap"} {
        continue
    }
    set kind [size $name kind]
    set cell [string map {. p} "${kind}_w[size $name w]_l[size $name l]"]
    if {[lsearch -exact [dict values $cell_of] $cell] < 0} {
        device $cell ${kind}_g5v0d10v5 [list w [size $name w] l [size $name l] nf 1 guard 1 topc 1 botc 0]
        set type [expr {$kind eq "pfet" ? "mvpdiff" : "mvndiff"}]
        set diffusion($cell) [extent $cell $type]
        set ring($cell) [extent $cell locali]
        if {$kind eq "pfet"} {
            set well($cell) [extent $cell nwell]
        }
        set gate_pad($cell) [lindex [extent $cell metal1] 3]
    }
    dict set cell_of $name $cell
}
if {[size holdb w] != [size holda w] || [size holdb l] != [size holda l]} {
    error "the hold capacitors differ"
}
device hold cap_mim_m3_1 [list w [size holda w] l [size holda l]]
set diffusion(unit) [extent unit mvpdiff]
set gate_pad(unit) [lindex [extent unit metal1] 3]
set plate [extent hold metal3]
set top_plate [extent hold metal4]

# track levels, metal2, 0.8 um apart
set pitch_track 0.8
set lower_nets {mid hysta hystb sharp forceb force clkb holda holdb sensea senseb vdda vss}
set middle_nets {forceb sharp force clkb clk_h senseb sensea holdb holda ibg}
set k 0
foreach net $lower_nets {
    dict set lower $net [expr {-2.0 - $k * $pitch_track}]
    incr k
}

load hoist_guard
box values 0 0 0 0

# logic row, every diffusion starting at y = 0
set x 0.0
set ring_gap 0.8
set first 1
set attach_lower [dict create]
set attach_middle [dict create]
set gate_drops {}
set pmos_left {}
set pmos_bottom 0.0
set pmos_top 0.0
foreach {name left right gate} $row {
    if {$name eq "gap"} {
        set x [expr {$x + 3.0}]
        continue
    }
    set cell [dict get $cell_of $name]
    set pmos [expr {[size $name kind] eq "pfet"}]
    set half [expr {[lindex $ring($cell) 2] + 0.06}]
    if {!$first} {
        set x [expr {$x + $half}]
    }
    set first 0
    set y0 [expr {-[lindex $diffusion($cell) 1]}]
    getcell $cell child 0 0 parent [i $x] [i $y0]
    set drain [expr {$x + [lindex $diffusion($cell) 0] + 0.145}]
    set source [expr {$x + [lindex $diffusion($cell) 2] - 0.145}]

    # diffusion terminals down to their tracks
    foreach {column net} [list $drain $left $source $right] {
        set level [dict get $lower $net]
        rect metal1 [expr {$column - 0.115}] [expr {$level - 0.16}] [expr {$column + 0.115}] 0.2
        via1 $column $level
        dict lappend attach_lower $net $column
    }

    # tap ring on its right side, down to vdda or vss
    set ring_x [expr {$x + [lindex $ring($cell) 2] - 0.085}]
    set ring_low [expr {$y0 + [lindex $ring($cell) 1]}]
    set ring_high [expr {$y0 + [lindex $ring($cell) 3]}]
    set supply [expr {$pmos ? "vdda" : "vss"}]
    set level [dict get $lower $supply]
    tap_contact $ring_x [expr {$ring_low + 0.5}] [expr {$ring_high - 0.5}]
    rect metal1 [expr {$ring_x - 0.115}] [expr {$level - 0.16}] [expr {$ring_x + 0.115}] [expr {$ring_high - 0.44}]
    via1 $ring_x $level
    dict lappend attach_lower $supply $ring_x

    # gate pad, its strip goes up once the middle levels are known
    lappend gate_drops [list $x [expr {$y0 + $gate_pad($cell) - 0.2}] $gate]

    if {$pmos} {
        if {$pmos_left eq ""} {
            set pmos_left [expr {$x + [lindex $well($cell) 0]}]
        }
        set pmos_right [expr {$x + [lindex $well($cell) 2]}]
        set pmos_bottom [expr {min($pmos_bottom, $y0 + [lindex $well($cell) 1])}]
        set pmos_top [expr {max($pmos_top, $y0 + [lindex $well($cell) 3])}]
    }
    set x [expr {$x + $half + $ring_gap}]
}
set row_right $x

# one n-well over the PMOS rings
rect nwell $pmos_left $pmos_bottom $pmos_right $pmos_top

# middle levels above the row
set middle_base [expr {$pmos_top + 1.2}]
set k 0
foreach net $middle_nets {
    dict set middle $net [expr {$middle_base + $k * $pitch_track}]
    incr k
}
foreach drop $gate_drops {
    lassign $drop column from net
    set level [dict get $middle $net]
    rect metal1 [expr {$column - 0.13}] $from [expr {$column + 0.13}] $level
    via1 $column $level
    dict lappend attach_middle $net $column
}

# mirror row above the middle levels
set unit_pitch [expr {round(([size diode0 l] + 1.4) * 100.0) / 100.0}]
set units [llength $mirror]
set mirror_centre [expr {$row_right / 2.0}]
set mirror_left [expr {$mirror_centre - $unit_pitch * $units / 2.0}]
set mirror_right [expr {$mirror_centre + $unit_pitch * $units / 2.0}]
set unit_bottom [expr {[dict get $middle ibg] + 2.6}]
set y0 [expr {$unit_bottom - [lindex $diffusion(unit) 1]}]
set unit_top [expr {$y0 + [lindex $diffusion(unit) 3]}]
set bar [expr {$y0 + $gate_pad(unit) - 0.115}]
set length [size diode0 l]
set mirror_drops {}
set k 0
foreach unit $mirror {
    set xc [expr {$mirror_left + ($k + 0.5) * $unit_pitch}]
    incr k
    getcell unit child 0 0 parent [i $xc] [i $y0]
    set drain [expr {$xc - $length / 2.0 - 0.145}]
    set source [expr {$xc + $length / 2.0 + 0.145}]
    rect metal1 [expr {$source - 0.115}] [expr {$unit_bottom + 0.3}] [expr {$source + 0.115}] [expr {$unit_top - 0.3}]
    rect via1 [expr {$source - 0.13}] [expr {$unit_bottom + 0.35}] [expr {$source + 0.13}] [expr {$unit_top - 0.35}]
    if {$unit eq "dummy"} {
        # every terminal on vdda
        rect via1 [expr {$drain - 0.13}] [expr {$unit_bottom + 0.35}] [expr {$drain + 0.13}] [expr {$unit_top - 0.35}]
        rect metal1 [expr {$drain - 0.13}] [expr {$unit_top - 0.6}] [expr {$source + 0.13}] [expr {$bar + 0.115}]
        continue
    }
    set net [dict get $branch_net $unit]
    set level [dict get $middle $net]
    rect metal1 [expr {$drain - 0.115}] [expr {$level - 0.16}] [expr {$drain + 0.115}] [expr {$unit_bottom + 0.2}]
    via1 $drain $level
    dict lappend attach_middle $net $drain
    lappend mirror_drops [list $drain $level]
    rect metal1 [expr {$xc - 0.3}] [expr {$bar - 0.16}] [expr {$xc + 0.3}] [expr {$bar + 0.16}]
    via1 $xc $bar
}

# A mirror drain coming down and a gate strip going up must not share a column.
foreach drop $mirror_drops {
    lassign $drop column level
    foreach gate_drop $gate_drops {
        lassign $gate_drop gate_column from net
        if {abs($column - $gate_column) < 0.6 && [dict get $middle $net] > $level - 0.5} {
            error "mirror drain at x = $column meets the gate strip at x = $gate_column"
        }
    }
}

# well and tap ring of the mirror
set ring_left [expr {$mirror_left - 1.2}]
set ring_right [expr {$mirror_right + 1.2}]
set ring_bottom [expr {$unit_bottom - 1.0}]
set ring_upper [expr {$bar + 1.0}]
load mirror_ring
box values 0 0 0 0
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_upper - $ring_bottom}] [dict merge $sky130::ruleset {
    plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_type nwell guard_sub_surround 0.33
    diff_surround 0.06 glc 1 grc 1 gtc 1 gbc 1 full_metal 1 rlcov 100 tbcov 100 viagl 0 viagr 0 viagt 0 viagb 0}]
save mirror_ring
load hoist_guard
getcell mirror_ring child 0 0 parent [i [expr {($ring_left + $ring_right) / 2.0}]] [i [expr {($ring_upper + $ring_bottom) / 2.0}]]
rect nwell $ring_left $ring_bottom $ring_right $ring_upper

# vdda strap over the sources, ibg line over the gate bars
set strap [list [expr {$unit_bottom + 0.3}] [expr {$unit_top - 0.3}]]
set trunk_left [expr {min(-3.0, $ring_left - 2.5)}]
set trunk_right [expr {$trunk_left + 1.2}]
set ibg_link [expr {$trunk_right + 1.0}]
rect metal2 $trunk_left [lindex $strap 0] $mirror_right [lindex $strap 1]
rect metal2 [expr {$ibg_link - 0.2}] [expr {$bar - 0.2}] [expr {$mirror_right - $unit_pitch}] [expr {$bar + 0.2}]

# caps side by side above the mirror, bottom plates merged on vdda
set plate_half_width [lindex $plate 2]
set cap_y [expr {$ring_upper + 4.0 - [lindex $plate 1]}]
set cap_bottom [expr {$cap_y + [lindex $plate 1]}]
set cap_top [expr {$cap_y + [lindex $plate 3]}]
foreach net {holda holdb} side {-1 1} {
    set cx [expr {$mirror_centre + $side * $plate_half_width}]
    getcell hold child 0 0 parent [i $cx] [i $cap_y]

    # Top plate down to a metal3 island under the bottom plate, then to its track. The
    # island keeps 1.34 um from the MIM (capm.11).
    set tab [expr {$cx + ([lindex $top_plate 0] + [lindex $top_plate 2]) / 2.0 - 4.0 * $side}]
    set island [expr {$cap_bottom - 2.0}]
    rect metal4 [expr {$tab - 0.3}] $island [expr {$tab + 0.3}] [expr {$cap_y + [lindex $top_plate 1] + 0.5}]
    via3 $tab $island
    set level [dict get $middle $net]
    rect metal3 [expr {$tab - 0.2}] $level [expr {$tab + 0.2}] $island
    via2 $tab $level
    dict lappend attach_middle $net $tab
}
set cap_left [expr {$mirror_centre - 2.0 * $plate_half_width}]

# vdda trunk on the left, from the lower vdda track to the bottom plates
set vdda_level [dict get $lower vdda]
rect metal3 $trunk_left [expr {$vdda_level - 0.6}] $trunk_right $cap_top
rect metal3 $trunk_left [expr {$cap_bottom + 1.0}] $cap_left [expr {$cap_bottom + 3.0}]
foreach y [list $vdda_level [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]] {
    rect via2 [expr {$trunk_left + 0.2}] [expr {$y - 0.14}] [expr {$trunk_right - 0.2}] [expr {$y + 0.14}]
    rect metal2 $trunk_left [expr {$y - 0.2}] $trunk_right [expr {$y + 0.2}]
}
dict lappend attach_lower vdda $trunk_left

# the mirror ring's left side drops onto the vdda strap
set ring_mid [expr {($ring_bottom + $ring_upper) / 2.0}]
tap_contact $ring_left [expr {$ring_bottom + 0.5}] [expr {$ring_upper - 0.5}]
rect metal1 [expr {$ring_left - 0.8}] [expr {$ring_mid - 0.16}] $ring_left [expr {$ring_mid + 0.16}]
via1 [expr {$ring_left - 0.8}] $ring_mid

# ibg from the diode drains up to the gate line
via2 $ibg_link [dict get $middle ibg]
via2 $ibg_link $bar
rect metal3 [expr {$ibg_link - 0.2}] [dict get $middle ibg] [expr {$ibg_link + 0.2}] $bar
dict lappend attach_middle ibg $ibg_link

# nets on both sides of the row meet on metal3 past its right end
set link $row_right
foreach net {clkb holda holdb force sensea senseb sharp forceb} {
    set link [expr {$link + 0.8}]
    set low [dict get $lower $net]
    set high [dict get $middle $net]
    via2 $link $low
    via2 $link $high
    rect metal3 [expr {$link - 0.2}] $low [expr {$link + 0.2}] $high
    dict lappend attach_lower $net $link
    dict lappend attach_middle $net $link
}

# ports reach the left end
set port_end [expr {$trunk_left - 1.0}]
foreach net {vss force} {
    dict lappend attach_lower $net $port_end
}
dict lappend attach_middle clk_h $port_end

# tracks, each from its first to its last attachment
foreach {levels attached} [list $lower $attach_lower $middle $attach_middle] {
    dict for {net columns} $attached {
        set level [dict get $levels $net]
        set columns [lsort -real $columns]
        rect metal2 [expr {[lindex $columns 0] - 0.2}] [expr {$level - 0.2}] [expr {[lindex $columns end] + 0.2}] [expr {$level + 0.2}]
    }
}

# ports, in the order of the schematic
label_port vdda metal3 $trunk_left [expr {$vdda_level - 0.6}] $trunk_right [expr {$vdda_level + 0.4}]
set level [dict get $lower vss]
label_port vss metal2 [expr {$port_end - 0.2}] [expr {$level - 0.2}] [expr {$port_end + 0.8}] [expr {$level + 0.2}]
label_port ibg metal2 [expr {$ibg_link + 0.3}] [expr {$bar - 0.2}] [expr {$ibg_link + 1.3}] [expr {$bar + 0.2}]
set level [dict get $middle clk_h]
label_port clk_h metal2 [expr {$port_end - 0.2}] [expr {$level - 0.2}] [expr {$port_end + 0.8}] [expr {$level + 0.2}]
set level [dict get $lower force]
label_port force metal2 [expr {$port_end - 0.2}] [expr {$level - 0.2}] [expr {$port_end + 0.8}] [expr {$level + 0.2}]

save hoist_guard
gds write [file join $root build layout hoist_guard.gds]
quit -noprompt
