# HOIST-stim level shifter layout, drawn by Magic in batch mode with the SKY130 device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build layout hoist_ls]
file mkdir $work
cd $work

# Magic would load the cells of an earlier run and draw over them
foreach old [glob -nocomplain -directory $work *.mag] {
    file delete $old
}
snap internal
drc off

# geometry helpers, in um on the internal 0.005 um grid
proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal1 up to metal4, the metal3 pad grown to its minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
}

# local interconnect pad with its contact up to metal1
proc li_pad {x y} {
    rect locali [expr {$x - 0.125}] [expr {$y - 0.125}] [expr {$x + 0.125}] [expr {$y + 0.125}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal1 rail down to metal2 and metal3, the two cuts side by side
proc rail_stack {x y} {
    via1 [expr {$x - 0.3}] $y
    rect metal2 [expr {$x - 0.46}] [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    via2 [expr {$x + 0.3}] $y
}

# tap diffusion (mvnsd or mvpsd) from x1 to x2 with its rail; returns the rail
proc tap {layer x1 x2 y} {
    set cut [string map {sd sc} $layer]
    rect $layer $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect $cut [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    set rail [list $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]]
    rect metal1 {*}$rail
    return $rail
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
    return [lmap value $found {expr {$value / 200.0}}]
}

proc device {cell kind params} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    save $cell
}

# Device cells, one finger each. The gate contacts face the routing channel between
# the rows, in local interconnect only. The input PMOS has no gate contact: its gate
# is the poly of the input NMOS, carried straight down.
set plain {guard 0 viagate 0 nf 1}
device ls_pin pfet_g5v0d10v5 [dict merge $plain {w 4 l 0.5 topc 0 botc 0}]
device ls_pout pfet_g5v0d10v5 [dict merge $plain {w 2.5 l 0.5 topc 0 botc 1}]
device ls_pforce pfet_g5v0d10v5 [dict merge $plain {w 2 l 0.5 topc 0 botc 1}]
device ls_pup pfet_g5v0d10v5 [dict merge $plain {w 1 l 0.5 topc 0 botc 1}]
device ls_pload pfet_g5v0d10v5 [dict merge $plain {w 1 l 2 topc 0 botc 1}]
device ls_nin nfet_g5v0d10v5 [dict merge $plain {w 2 l 0.5 topc 1 botc 0}]
device ls_nsmall nfet_g5v0d10v5 [dict merge $plain {w 1 l 0.5 topc 1 botc 0}]
device ls_nwide nfet_g5v0d10v5 [dict merge $plain {w 8 l 0.5 topc 1 botc 0}]
device ls_cap cap_mim_m3_1 {w 3 l 3}

foreach cell {ls_pin ls_pout ls_pforce ls_pup ls_pload} {
    set diffusion($cell) [extent $cell mvpdiff]
}
foreach cell {ls_nin ls_nsmall ls_nwide} {
    set diffusion($cell) [extent $cell mvndiff]
}

# reach of the n-well below the PMOS diffusion, at least the 0.33 um of an HV well
set well_reach 0.33
foreach cell {ls_pout ls_pforce ls_pup ls_pload} {
    set device_well [extent $cell nwell]
    set well_reach [expr {max($well_reach, [lindex $diffusion($cell) 1] - [lindex $device_well 1])}]
}

# each row's deepest diffusion and the reach of its gate contacts from the diffusion edge
set p_height 0.0
set p_reach 0.0
set n_height 0.0
set n_reach 0.0
foreach cell {ls_pout ls_pforce ls_pup ls_pload ls_nin ls_nsmall ls_nwide} {
    lassign $diffusion($cell) x1 y1 x2 y2
    set contact($cell) [extent $cell pc]
    set contact_y [expr {([lindex $contact($cell) 1] + [lindex $contact($cell) 3]) / 2.0}]
    if {[string match ls_p* $cell]} {
        set p_height [expr {max($p_height, $y2 - $y1)}]
        set p_reach [expr {max($p_reach, $y1 - $contact_y)}]
    } else {
        set n_height [expr {max($n_height, $y2 - $y1)}]
        set n_reach [expr {max($n_reach, $contact_y - $y2)}]
    }
}
set plate [extent ls_cap metal3]
set capm [extent ls_cap mimcap]
foreach cell {ls_pin ls_nin} {
    set poly($cell) [extent $cell poly]
}

# Placement: row, cell, centre x, length, net of the left and right diffusion column,
# gate net and the column under which the gate reaches the channel. The latch and
# its output stages are mirrored about x = 0.
set devices {
    outp      p ls_pout   -5.45  0.5 {out vdda}     x      1
    forceup   p ls_pup    -3.87  0.5 {x vdda}       forceb 1
    loadx     p ls_pload  -1.54  2.0 {vdda x}       y      0
    loady     p ls_pload   1.54  2.0 {y vdda}       x      1
    forcep    p ls_pforce  3.87  0.5 {vdda forceb}  force  0
    outbp     p ls_pout    5.45  0.5 {vdda outb}    y      0
    invn      n ls_nin    -5.53  0.5 {inb vss}      in     1
    outn      n ls_nsmall -3.95  0.5 {vss out}      x      0
    enable    n ls_nwide  -2.37  0.5 {vss enable}   forceb 0
    pulldownx n ls_nwide  -0.79  0.5 {enable x}     in     0
    pulldownb n ls_nwide   0.79  0.5 {y vss}        inb    1
    forcedown n ls_nin     2.37  0.5 {y vss}        force  1
    outbn     n ls_nsmall  3.95  0.5 {outb vss}     y      1
    forcen    n ls_nsmall  5.53  0.5 {vss forceb}   force  0
}

# Channel tracks in metal2, from the PMOS row down, two nets on a track where their
# spans do not overlap. NMOS lines rise to them in metal1 and PMOS lines drop in
# metal3, so the two never meet whatever the order.
set tracks {forceb x {out y} {in outb} {inb force}}

# rows: PMOS diffusion bottoms at y = 0, PMOS gate pads and drops, tracks, NMOS gate
# pads, NMOS diffusion tops
set pitch 0.45
set p_pad [expr {-$p_reach - 0.43}]
set track_top [expr {$p_pad - 0.5}]
set track_y [dict create]
set index 0
foreach entry $tracks {
    foreach net $entry {
        dict set track_y $net [expr {$track_top - $index * $pitch}]
    }
    incr index
}
set track_bottom [expr {$track_top - ($index - 1) * $pitch}]
set n_pad [expr {$track_bottom - 0.5}]
set n_top [expr {$n_pad - 0.43 - $n_reach}]

# tap rows 0.4 um clear of the diffusion
set n_tap_y [expr {$p_height + 0.4 + 0.17}]
set p_tap_y [expr {$n_top - $n_height - 0.4 - 0.17}]

load hoist_ls
box values 0 0 0 0
set stops [dict create]
proc stop {net x} {
    global stops
    dict lappend stops $net $x
}

# PMOS line from metal1 at the pad row down to its track in metal3
proc drop {net x} {
    global p_pad track_y
    set track [dict get $track_y $net]
    via1 $x $p_pad
    via2 $x $p_pad
    rect metal3 [expr {$x - 0.2}] $track [expr {$x + 0.2}] $p_pad
    via2 $x $track
    stop $net $x
}

foreach {name row cell xc l nets gate pad} $devices {
    lassign $diffusion($cell) x1 y1 x2 y2
    if {$row eq "p"} {
        set y [expr {0.0 - $y1}]
    } else {
        set y [expr {$n_top - $y2}]
    }
    getcell $cell child 0 0 parent [i $xc] [i $y]
    set bottom [expr {$y + $y1}]
    set top [expr {$y + $y2}]
    set edges [list [expr {$xc + $x1}] [expr {$xc + $x2}]]
    lappend reach($row) {*}$edges
    set place($name) [list $xc $y $bottom $top]
    set half [expr {($l + 0.29) / 2.0}]
    set columns [list [expr {$xc - $half}] [expr {$xc + $half}]]
    set column($name) $columns
    set pad_x [lindex $columns $pad]
    set contact_y [expr {$y + ([lindex $contact($cell) 1] + [lindex $contact($cell) 3]) / 2.0}]

    # gate contact out in local interconnect to a pad under the source column
    set to [expr {$row eq "p" ? $p_pad : $n_pad}]
    rect locali [expr {min($xc, $pad_x) - 0.085}] [expr {$contact_y - 0.085}] [expr {max($xc, $pad_x) + 0.085}] [expr {$contact_y + 0.085}]
    rect locali [expr {$pad_x - 0.085}] $contact_y [expr {$pad_x + 0.085}] $to
    li_pad $pad_x $to
    if {$row eq "p"} {
        drop $gate $pad_x
    } else {
        set track [dict get $track_y $gate]
        rect metal1 [expr {$pad_x - 0.13}] [expr {$to - 0.16}] [expr {$pad_x + 0.13}] [expr {$track + 0.16}]
        via1 $pad_x $track
        stop $gate $pad_x
    }

    # diffusion columns: supplies to their rail, the enable node to its strap, the rest to the channel
    foreach net $nets x $columns {
        if {$net in {vdda vss}} {
            if {$row eq "p"} {
                rect metal1 [expr {$x - 0.115}] [expr {$top - 0.2}] [expr {$x + 0.115}] $n_tap_y
            } else {
                dict set sources $name [list $x $bottom]
            }
        } elseif {$net eq "enable"} {
            via1 $x [expr {($bottom + $top) / 2.0}]
            lappend strap $x
        } elseif {$row eq "p"} {
            rect metal1 [expr {$x - 0.13}] [expr {$p_pad - 0.13}] [expr {$x + 0.13}] [expr {$bottom + 0.2}]
            drop $net $x
        } else {
            set track [dict get $track_y $net]
            rect metal1 [expr {$x - 0.13}] [expr {$top - 0.2}] [expr {$x + 0.13}] [expr {$track + 0.13}]
            via1 $x $track
            stop $net $x
        }
    }
}

# series node of pulldownx and enable, halfway down the row
lassign $place(enable) xc y bottom top
set strap_y [expr {($bottom + $top) / 2.0}]
rect metal2 [expr {[tcl::mathfunc::min {*}$strap] - 0.16}] [expr {$strap_y - 0.13}] \
    [expr {[tcl::mathfunc::max {*}$strap] + 0.16}] [expr {$strap_y + 0.13}]

# Input PMOS in its own vddd well under invn, drain column over drain column and the
# gate poly continued from invn. Its tap sits below it, 0.76 um clear of the VSS tap.
lassign $place(invn) xc y bottom top
lassign $diffusion(ls_pin) x1 y1 x2 y2
set in_top [expr {$bottom - 0.34 - 0.33}]
set in_y [expr {$in_top - $y2}]
set in_bottom [expr {$in_y + $y1}]
getcell ls_pin child 0 0 parent [i $xc] [i $in_y]
rect poly [expr {$xc - 0.25}] [expr {$in_y + [lindex $poly(ls_pin) 3]}] [expr {$xc + 0.25}] [expr {$y + [lindex $poly(ls_nin) 1]}]
set vddd_tap_y [expr {$in_bottom - 0.3 - 0.17}]
if {$vddd_tap_y - 0.17 - 0.76 < $p_tap_y + 0.17} {
    error "the vddd tap is closer than 0.76 um to the VSS tap (diff/tap.20)"
}
lassign $column(invn) drain_x source_x
rect metal1 [expr {$drain_x - 0.13}] [expr {$in_top - 0.2}] [expr {$drain_x + 0.13}] [expr {$bottom + 0.2}]
rect metal1 [expr {$source_x - 0.115}] $vddd_tap_y [expr {$source_x + 0.115}] [expr {$in_bottom + 0.2}]
set tap_left [expr {$xc + $x1}]
set tap_right [expr {$xc + $x2}]
rect nwell [expr {$tap_left - 0.33}] [expr {$vddd_tap_y - 0.17 - 0.33}] [expr {$tap_right + 0.33}] [expr {$in_top + 0.33}]
set rail_span(vddd) [tap mvnsd $tap_left $tap_right $vddd_tap_y]

# invn's source is cut off from the VSS rail by the input PMOS, so it joins outn's source
rect metal1 $source_x [expr {$bottom + 0.1}] [lindex $column(outn) 0] [expr {$bottom + 0.36}]
dict unset sources invn

# Power-up capacitors over the NMOS row, mirrored: x to VDDA on the left, y to VSS on
# the right. Each top plate drops onto its pull-down drain column through a stack kept
# 1.2 um clear of both bottom plates (capm.2b).
set cap_x [expr {[lindex $plate 2] + 0.6}]
set plate_top [expr {$n_top - 2.2}]
set cap_y [expr {$plate_top - [lindex $plate 3]}]
getcell ls_cap h child 0 0 parent [i -$cap_x] [i $cap_y]
getcell ls_cap child 0 0 parent [i $cap_x] [i $cap_y]
set tie_y [expr {$n_top - 0.6}]
set plate_inside [expr {$cap_x + [lindex $capm 0] + 1.0}]
foreach {side x} [list -1 [lindex $column(pulldownx) 1] 1 [lindex $column(pulldownb) 0]] {
    stack $x $tie_y
    rect metal4 [expr {$side * $plate_inside}] [expr {$cap_y + 1.0}] [expr {$x - $side * 0.2}] [expr {$tie_y + 0.2}]
}

# x's bottom plate climbs to the VDDA rail in metal4 from the plate's own contact strip,
# y's runs down to the VSS rail in metal3
set strip_x [expr {-$cap_x - ([lindex $plate 2] - 0.2)}]
rect metal4 [expr {$strip_x - 0.2}] $cap_y [expr {$strip_x + 0.2}] $n_tap_y
stack $strip_x $n_tap_y
rect metal3 [expr {$cap_x - 0.5}] $p_tap_y [expr {$cap_x + 0.5}] $cap_y
rail_stack $cap_x $p_tap_y

# tracks, each from its first to its last stop
dict for {net xs} $stops {
    set y [dict get $track_y $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
}

# VDDA well over the PMOS row with its tap and rail on top
set left [expr {[tcl::mathfunc::min {*}$reach(p)] - 0.33}]
set right [expr {[tcl::mathfunc::max {*}$reach(p)] + 0.33}]
rect nwell $left -$well_reach $right [expr {$n_tap_y + 0.17 + 0.33}]
set rail_span(vdda) [tap mvnsd [expr {$left + 0.33}] [expr {$right - 0.33}] $n_tap_y]

# VSS tap and rail under the whole block, with the NMOS sources
set block_left [expr {min($left, [tcl::mathfunc::min {*}$reach(n)] - 0.1)}]
set block_right [expr {max($right, [tcl::mathfunc::max {*}$reach(n)] + 0.1)}]
set rail_span(vss) [tap mvpsd $block_left $block_right $p_tap_y]
foreach source [dict values $sources] {
    lassign $source x bottom
    rect metal1 [expr {$x - 0.115}] $p_tap_y [expr {$x + 0.115}] [expr {$bottom + 0.2}]
}

# ports, in the order of the schematic
foreach net {vdda vddd vss} {
    lassign $rail_span($net) x1 y1 x2 y2
    label_port $net metal1 $x1 $y1 [expr {$x1 + 0.5}] $y2
}
foreach net {in force out outb} {
    set y [dict get $track_y $net]
    set x [expr {[tcl::mathfunc::min {*}[dict get $stops $net]] - 0.2}]
    label_port $net metal2 $x [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
}

save hoist_ls
gds write [file join $root build layout hoist_ls.gds]
quit -noprompt
