# HOIST-stim output switch layout, drawn by Magic in batch mode with the SKY130 device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build layout hoist_outsw]
file mkdir $work
cd $work

# Magic would load the cells of an earlier run and draw over them
foreach old [glob -nocomplain -directory $work *.mag] {
    file delete $old
}
snap internal
drc off

# widths as the schematic gives them, a parameter resolved from the sizes file
proc read_params {path} {
    set values [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    close $file
    return $values
}

proc read_widths {path sizes} {
    set widths [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp -nocase {^\s*(X\w+)\s.*\sW=\{?([\w.]+)\}?} $line -> name value]} {
            if {![string is double -strict $value]} {
                set value [dict get $sizes [string tolower $value]]
            }
            dict set widths $name $value
        }
    }
    close $file
    return $widths
}

set sizes [read_params [file join $root spice hoist_sizes.spice]]
set widths [read_widths [file join $root spice hoist_outsw.spice] $sizes]

# The wide devices are folded into equal fingers of at most 20 um. The NMOS is held to
# 10 um: as two 15 um fingers it had a single iout column, and the extracted drop at
# 0 V out read 45 mV at fast against 30 mV with three fingers. Every device is centred
# on the middle of the row, so the two straps, split there, reach all of them.
set finger_max {Xclamp 20.0 Xsh 20.0 Xon 10.0 Xop 20.0}
proc fingers {name} {
    global widths finger_max
    return [expr {int(ceil([dict get $widths $name] / [dict get $finger_max $name] - 1e-6))}]
}
proc finger {name} {
    global widths
    set width [expr {[dict get $widths $name] / [fingers $name]}]
    if {abs($width * 200.0 - round($width * 200.0)) > 1e-6} {
        error "$name: a finger of $width um is off the 5 nm grid"
    }
    return $width
}

# geometry helpers, in um on the internal 0.005 um grid
proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# tap diffusion (mvnsd or mvpsd) with its contacts and metal1 along the long side;
# returns the metal1
proc tap {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set cut [string map {sd sc} $layer]
    if {$x2 - $x1 >= $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        set inner [list [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]]
        set li [list [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]]
        set metal [list $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set inner [list [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]]
        set li [list [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]]
        set metal [list [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2]
    }
    rect $cut {*}$inner
    rect locali {*}$li
    rect viali {*}$inner
    rect metal1 {*}$metal
    return $metal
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

set l 0.5
set gate_up [list guard 0 topc 1 botc 0 l $l]
device osw_clamp nfet_g5v0d10v5 [dict merge $gate_up [list w [dict get $widths Xclamp] nf 1]]
device osw_short nfet_g5v0d10v5 [dict merge $gate_up [list w [finger Xsh] nf [fingers Xsh]]]
device osw_n nfet_g5v0d10v5 [dict merge $gate_up [list w [finger Xon] nf [fingers Xon]]]
device osw_p pfet_g5v0d10v5 [dict merge $gate_up [list w [finger Xop] nf [fingers Xop]]]
foreach {cell name} {osw_kick Xkick osw_kickb Xkickb} {
    set side [dict get $widths $name]
    device $cell cap_mim_m3_1 [list w $side l $side]
}

foreach cell {osw_clamp osw_short osw_n} {
    set diffusion($cell) [extent $cell mvndiff]
}
set diffusion(osw_p) [extent osw_p mvpdiff]
set device_well [extent osw_p nwell]
foreach cell [array names diffusion] {
    set contact($cell) [extent $cell pc]
}
foreach cell {osw_kick osw_kickb} {
    set kick_plate($cell) [extent $cell metal3]
    set kick_top_plate($cell) [extent $cell mimcapcontact]
}

# Row, left to right: cell, device, the device whose diffusion top it is level with,
# nets of the even and odd diffusion columns from the left, gate net. The clamp shares
# its gate line with the short, so it takes the short's top.
set devices {
    osw_clamp Xclamp Xsh {vss iarr}  shtn_hb
    osw_short Xsh    Xsh {vss iout}  shtn_hb
    osw_n     Xon    Xon {iarr iout} oen_h
    osw_p     Xop    Xop {iarr iout} oen_hb
}
set gap 0.5
set row_top 0.0
foreach name {Xclamp Xsh Xon Xop} {
    set row_top [expr {max($row_top, [finger $name])}]
}
set middle [expr {$row_top / 2.0}]

# iarr strap over the upper half of the row, iout over the lower half
set iarr_strap [list [expr {$middle + 0.25}] [expr {$row_top - 0.15}]]
set iout_strap [list 0.15 [expr {$middle - 0.25}]]

load hoist_outsw
box values 0 0 0 0

set x 0.0
set rail_columns {}
foreach {cell name level pair gate} $devices {
    lassign $diffusion($cell) x1 y1 x2 y2
    # substrate tap column, then the n-well
    if {$cell eq "osw_p"} {
        set p_column [expr {$x - $gap + 0.4}]
        set x [expr {$p_column + 0.34 + 0.8}]
        set well_left [expr {$x - 0.33}]
    }
    set nf [fingers $name]
    set xc [expr {$x - $x1}]
    set y [expr {$middle + [finger $level] / 2.0 - $y2}]
    getcell $cell child 0 0 parent [i $xc] [i $y]
    set bottom [expr {$y + $y1}]
    set top [expr {$y + $y2}]
    set x [expr {$xc + $x2 + $gap}]
    set pitch [expr {$l + 0.29}]
    set nets {}
    for {set column 0} {$column <= $nf} {incr column} {
        lappend nets [lindex $pair [expr {$column % 2}]]
    }

    # gate contacts joined in metal1
    set contact_y [expr {$y + ([lindex $contact($cell) 1] + [lindex $contact($cell) 3]) / 2.0}]
    set first [expr {$xc - ($nf - 1) / 2.0 * $pitch - 0.23}]
    set last [expr {$xc + ($nf - 1) / 2.0 * $pitch + 0.23}]
    if {[info exists bar($gate)]} {
        set first [lindex $bar($gate) 0]
    }
    set bar($gate) [list $first [expr {$contact_y - 0.115}] $last [expr {$contact_y + 0.115}]]

    # diffusion columns: via1 strips up to their strap, sources down to the VSS rail
    set column 0
    foreach net $nets {
        set cx [expr {$xc + ($column - $nf / 2.0) * $pitch}]
        incr column
        if {$net eq "vss"} {
            lappend rail_columns [list $cx $bottom]
            continue
        }
        lassign [set ${net}_strap] strap_bottom strap_top
        set low [expr {max($strap_bottom, $bottom) + 0.1}]
        set high [expr {min($strap_top, $top) - 0.1}]
        rect metal1 [expr {$cx - 0.16}] $low [expr {$cx + 0.16}] $high
        rect via1 [expr {$cx - 0.13}] [expr {$low + 0.03}] [expr {$cx + 0.13}] [expr {$high - 0.03}]
    }
    set span($cell) [list [expr {$xc + $x1}] [expr {$xc + $x2}]]
}
set row_right [expr {$x - $gap}]
set n_column [expr {$row_right + 0.4}]
set well_right [expr {$n_column + 0.34 + 0.33}]
foreach gate [array names bar] {
    rect metal1 {*}$bar($gate)
}

# straps, whole width of the row
set row_left [lindex $span(osw_clamp) 0]
foreach net {iarr iout} {
    lassign [set ${net}_strap] strap_bottom strap_top
    rect metal2 $row_left $strap_bottom $row_right $strap_top
}

# Taps. The tall row leaves diffusion more than the 15 um from the tap rows that
# latch-up allows (LU.2, LU.3), so a substrate tap column stands between the NMOS and
# the n-well, and an n-tap column runs down the right side of the well.
set bar_top [lindex $bar(oen_hb) 3]
set n_tap_y [expr {$bar_top + 0.6}]
set well_bottom [expr {-max(0.33, [lindex $diffusion(osw_p) 1] - [lindex $device_well 1])}]
set well_top [expr {$n_tap_y + 0.17 + 0.33}]
rect nwell $well_left $well_bottom $well_right $well_top
set vdda_rail [tap mvnsd [expr {$well_left + 0.33}] [expr {$n_tap_y - 0.17}] [expr {$well_right - 0.33}] [expr {$n_tap_y + 0.17}]]
tap mvnsd $n_column 0 [expr {$n_column + 0.34}] [expr {$n_tap_y + 0.17}]

# substrate tap and VSS rail under the row, 0.76 um clear of the PMOS diffusion (diff/tap.20)
set p_tap_y -0.98
set block_left [expr {$row_left - 0.2}]
set block_right $well_right
set vss_rail [tap mvpsd $block_left [expr {$p_tap_y - 0.17}] $block_right [expr {$p_tap_y + 0.17}]]
tap mvpsd $p_column [expr {$p_tap_y - 0.17}] [expr {$p_column + 0.34}] $row_top
foreach column $rail_columns {
    lassign $column cx bottom
    rect metal1 [expr {$cx - 0.115}] $p_tap_y [expr {$cx + 0.115}] [expr {$bottom + 0.2}]
}

# shtn_h has no device in this block and is carried only as a labelled pad
set spare_x [lindex $span(osw_clamp) 0]
set spare [list $spare_x [expr {$bar_top + 0.4}] [expr {$spare_x + 0.6}] [expr {$bar_top + 0.8}]]
rect metal2 {*}$spare

# Kick capacitors side by side over the upper half of the row, Xkick (iout) on the left and
# Xkickb (iarr) on the right. We abut their bottom plates into one metal3 plate, joined to
# oen_h above the iarr strap, because two separate plates would need 1.2 um between them
# (capm.2b). The plate ends level with the row, so the oen_h via2 stays clear of the MIMs
# (capm.8).
set kick_pair {osw_kick iout osw_kickb iarr}
set plate_width 0.0
foreach {cell net} $kick_pair {
    set plate_width [expr {$plate_width + [lindex $kick_plate($cell) 2] - [lindex $kick_plate($cell) 0]}]
}
set plate_top [expr {[lindex $iarr_strap 1] + 0.15}]
set x [expr {($block_left + $block_right - $plate_width) / 2.0}]
foreach {cell net} $kick_pair {
    lassign $kick_plate($cell) x1 y1 x2 y2
    set kick_x [expr {$x - $x1}]
    set kick_y [expr {$plate_top - $y2}]
    getcell $cell child 0 0 parent [i $kick_x] [i $kick_y]
    set x [expr {$kick_x + $x2}]

    # Top plate down to its own strap. The metal3 island keeps 1.34 um from the MIM (capm.11).
    lassign $kick_top_plate($cell) top_x1 top_y1 top_x2
    set finger_x [expr {$kick_x + ($top_x1 + $top_x2) / 2.0}]
    set island_y [expr {$kick_y + $y1 - 2.0}]
    if {$net eq "iout"} {
        set island_y [expr {min($island_y, [lindex $iout_strap 1] - 1.0)}]
    }
    rect metal4 [expr {$finger_x - 0.3}] [expr {$island_y - 0.25}] [expr {$finger_x + 0.3}] [expr {$kick_y + $top_y1 + 0.5}]
    rect metal3 [expr {$finger_x - 0.25}] [expr {$island_y - 0.25}] [expr {$finger_x + 0.25}] [expr {$island_y + 0.25}]
    rect via3 [expr {$finger_x - 0.16}] [expr {$island_y - 0.16}] [expr {$finger_x + 0.16}] [expr {$island_y + 0.16}]
    rect via2 [expr {$finger_x - 0.14}] [expr {$island_y - 0.14}] [expr {$finger_x + 0.14}] [expr {$island_y + 0.14}]
}

# oen_h riser from the gate bar, its pad 0.3 um above the wide iarr strap (met2.3b)
set riser_x [expr {([lindex $bar(oen_h) 0] + [lindex $bar(oen_h) 2]) / 2.0}]
set riser_y [expr {[lindex $iarr_strap 1] + 0.6}]
rect metal1 [expr {$riser_x - 0.16}] [lindex $bar(oen_h) 1] [expr {$riser_x + 0.16}] [expr {$riser_y + 0.3}]
rect via1 [expr {$riser_x - 0.13}] [expr {$riser_y - 0.13}] [expr {$riser_x + 0.13}] [expr {$riser_y + 0.13}]
rect metal2 [expr {$riser_x - 0.3}] [expr {$riser_y - 0.3}] [expr {$riser_x + 0.3}] [expr {$riser_y + 0.3}]
rect via2 [expr {$riser_x - 0.14}] [expr {$riser_y - 0.14}] [expr {$riser_x + 0.14}] [expr {$riser_y + 0.14}]
rect metal3 [expr {$riser_x - 0.3}] [expr {$plate_top - 0.5}] [expr {$riser_x + 0.3}] [expr {$riser_y + 0.3}]

# ports, in the order of the schematic
label_port vdda metal1 {*}$vdda_rail
label_port vss metal1 {*}$vss_rail
lassign $iarr_strap strap_bottom strap_top
label_port iarr metal2 $row_left $strap_bottom [expr {$row_left + 0.5}] $strap_top
lassign $iout_strap strap_bottom strap_top
label_port iout metal2 [expr {$row_right - 0.5}] $strap_bottom $row_right $strap_top
label_port oen_h metal1 {*}$bar(oen_h)
label_port oen_hb metal1 {*}$bar(oen_hb)
label_port shtn_h metal2 {*}$spare
label_port shtn_hb metal1 {*}$bar(shtn_hb)

save hoist_outsw
gds write [file join $root build layout hoist_outsw.gds]
quit -noprompt
