# HOIST-stim core layout, drawn by Magic in batch mode with the SKY130 device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# Magic would load the cells of an earlier run and draw over them
foreach old [glob -nocomplain -directory $out *.mag] {
    file delete $old
}
snap internal
drc off

# sizes, read at every run
proc read_sizes {path} {
    set sizes [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set sizes [string tolower $name] $value
        }
    }
    close $file
    return $sizes
}
set sizes [read_sizes [file join $root spice hoist_sizes.spice]]

# A generated device is grown by half its size either side of its origin, so a size is
# drawn in whole 0.01 um steps (two manufacturing grid steps), and LVS allows 1%.
proc drawn {name} {
    global sizes
    if {![dict exists $sizes $name]} {
        error "spice/hoist_sizes.spice sets no $name"
    }
    set value [dict get $sizes $name]
    set rounded [expr {round($value * 100.0) / 100.0}]
    if {abs($rounded / $value - 1.0) > 0.0099} {
        error "$name = $value cannot be drawn within 1% on the 0.01 um steps of the generator"
    }
    return $rounded
}

set l1 [drawn m1_l];      set w1 [drawn md_w]
set l2 [drawn m2_l];      set w2 [drawn mdc_w]
set ls [drawn share_l];   set ws [drawn share_w]
set lsc [drawn share_c_l]; set wsc [drawn share_c_w]
set wn [drawn sw_n_w];    set wp [drawn sw_p_w];    set wu [drawn pu_w]
set lsw 0.5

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

# vertical metal1 strip, from y1 to y2, over which a via1 strip lands on metal2
proc via1_strip {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

proc via2_block {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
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

device unit_m1 pfet_g5v0d10v5 [list w $w1 l $l1 nf 1 guard 0 topc 0 botc 1]
device unit_m2 pfet_g5v0d10v5 [list w $w2 l $l2 nf 1 guard 0 topc 1 botc 0]
device share_m1 pfet_g5v0d10v5 [list w $ws l $ls nf 1 guard 0 topc 0 botc 1]
device share_m2 pfet_g5v0d10v5 [list w $wsc l $lsc nf 1 guard 0 topc 1 botc 0]
device switch_n nfet_g5v0d10v5 [list w $wn l $lsw nf 1 guard 1 topc 1 botc 0]
device switch_p pfet_g5v0d10v5 [list w $wp l $lsw nf 1 guard 1 topc 1 botc 0]
device pull_up pfet_g5v0d10v5 [list w $wu l $lsw nf 1 guard 1 topc 1 botc 0]

foreach cell {unit_m1 unit_m2 share_m1 share_m2} {
    set diffusion($cell) [extent $cell mvpdiff]
}
foreach cell {switch_p pull_up} {
    set diffusion($cell) [extent $cell mvpdiff]
    set well($cell) [extent $cell nwell]
}
set diffusion(switch_n) [extent switch_n mvndiff]
foreach cell {switch_n switch_p pull_up} {
    set ring($cell) [extent $cell locali]
}

load hoist_core
box values 0 0 0 0

# Column table: -1 is a dummy, 7 is an MD finger, 0 to 6 the units. MD's three fingers
# take the centre, each unit's five positions sum to zero about it, and their squares
# agree within 5%. Thirty-five fingers and MD cannot fill a row that is symmetric about
# MD, so three inner dummies (-6, 2 and 4, summing to zero) take the spare columns.
set span 21
set columns [dict create]
for {set position -$span} {$position <= $span} {incr position} {
    dict set columns $position -1
}
foreach position {-1 0 1} {
    dict set columns $position 7
}
foreach {unit positions} {
    0 {-20 -9 5 11 13}
    1 {-17 -7 -3 7 20}
    2 {-19 -4 -2 6 19}
    3 {-16 -14 3 10 17}
    4 {-15 -10 -5 12 18}
    5 {-12 -11 -8 15 16}
    6 {-18 -13 8 9 14}
} {
    if {[tcl::mathop::+ {*}$positions] != 0} {
        error "unit $unit is off the centre column"
    }
    foreach position $positions {
        if {[dict get $columns $position] != -1} {
            error "column $position is given twice"
        }
        dict set columns $position $unit
    }
}
set pitch [expr {round(($l1 + 1.4) * 100.0) / 100.0}]

# main row levels, M1 origin at y = 0
set d1b [lindex $diffusion(unit_m1) 1]
set d1t [lindex $diffusion(unit_m1) 3]
set m2_dx [expr {($l2 - $l1) / 2.0}]
set gap 1.6
set m2_y [expr {$d1t + $gap - [lindex $diffusion(unit_m2) 1]}]
set d2b [expr {$m2_y + [lindex $diffusion(unit_m2) 1]}]
set d2t [expr {$m2_y + [lindex $diffusion(unit_m2) 3]}]
set stub1 [expr {$d1b - 0.32}]
set stub2 [expr {$d2t + 0.32}]
set left_edge [expr {-$span * $pitch - $pitch / 2.0}]
set right_edge [expr {$span * $pitch + $pitch / 2.0}]

# gate lines above M2: g0 to g6, then vbcd
set bank {}
for {set k 0} {$k < 8} {incr k} {
    lappend bank [expr {$stub2 + 0.8 + $k * 0.8}]
}

# main row
dict for {position unit} $columns {
    set xc [expr {$position * $pitch}]
    set x2 [expr {$xc + $m2_dx}]
    set drain1 [expr {$xc - $l1 / 2.0 - 0.145}]
    set source1 [expr {$xc + $l1 / 2.0 + 0.145}]
    set drain2 [expr {$x2 + $l2 / 2.0 + 0.145}]
    box values [i $xc] 0 [i $xc] 0
    getcell unit_m1 child 0 0 parent [i $xc] 0
    getcell unit_m2 child 0 0 parent [i $x2] [i $m2_y]

    # X node, M1 drain to M2 source
    rect metal1 [expr {$drain1 - 0.115}] [expr {$d1t - 0.2}] [expr {$drain1 + 0.115}] [expr {$d2b + 0.2}]

    # M1 source on the VDDA strap
    via1_strip $source1 [expr {$d1b + 0.3}] [expr {$d1t - 0.3}]

    if {$unit == -1} {
        # dummy: every terminal on VDDA
        via1_strip $drain1 [expr {$d1b + 0.3}] [expr {$d1t - 0.3}]
        rect metal1 [expr {$drain1 - 0.115}] [expr {$stub1 - 0.115}] [expr {$source1 + 0.115}] [expr {$d1b + 0.3}]
        rect metal1 [expr {$x2 - $l2 / 2.0 - 0.26}] [expr {$d2t - 0.3}] [expr {$x2 + $l2 / 2.0 + 0.26}] [expr {$stub2 + 0.115}]
        continue
    }

    # M1 gate on vbp
    rect metal1 [expr {$xc - 0.3}] [expr {$stub1 - 0.16}] [expr {$xc + 0.3}] [expr {$stub1 + 0.16}]
    via1 $xc $stub1

    if {$unit == 7} {
        # MD: cascode drain down to its own gate, cascode gate on vbcd
        rect metal1 [expr {$drain2 - 0.115}] [expr {$stub1 - 0.115}] [expr {$drain2 + 0.115}] [expr {$d2b + 0.3}]
        set line [lindex $bank 7]
    } else {
        via1_strip $drain2 [expr {$d2b + 0.3}] [expr {$d2t - 0.3}]
        set line [lindex $bank $unit]
    }
    rect metal1 [expr {$x2 - 0.13}] [expr {$stub2 - 0.115}] [expr {$x2 + 0.13}] $line
    via1 $x2 $line
}

# vbp line under M1, VDDA strap over M1, iarr strap over M2, gate lines
set vbp_line [list $left_edge [expr {$stub1 - 0.3}] $right_edge [expr {$stub1 + 0.3}]]
rect metal2 {*}$vbp_line
rect metal2 $left_edge [expr {$d1b + 0.3}] $right_edge [expr {$d1t - 0.3}]
rect metal2 $left_edge [expr {$d2b + 0.3}] $right_edge [expr {$d2t - 0.3}]
foreach line $bank {
    rect metal2 $left_edge [expr {$line - 0.2}] $right_edge [expr {$line + 0.2}]
}

# pre-bias band: segment 0 in the centre column, 1 at +-1, 2 at +-2 and +-3, dummies at +-4
set share_pitch [expr {max($pitch, round(($ls + 1.4) * 100.0) / 100.0)}]
set shares {-4 -1 -3 2 -2 2 -1 1 0 0 1 1 2 2 3 2 4 -1}
set vbp2 [expr {[lindex $bank end] + 1.0}]
set ds1b_rel [lindex $diffusion(share_m1) 1]
set share_y [expr {$vbp2 + 0.32 - $ds1b_rel}]
set ds1b [expr {$share_y + $ds1b_rel}]
set ds1t [expr {$share_y + [lindex $diffusion(share_m1) 3]}]
set sc_dx [expr {($lsc - $ls) / 2.0}]
set sc_y [expr {$ds1t + 1.2 - [lindex $diffusion(share_m2) 1]}]
set ds2b [expr {$sc_y + [lindex $diffusion(share_m2) 1]}]
set ds2t [expr {$sc_y + [lindex $diffusion(share_m2) 3]}]
set stub3 [expr {$ds2t + 0.32}]
set gr_lines {}
for {set j 0} {$j < 3} {incr j} {
    lappend gr_lines [expr {$stub3 + 0.8 + $j * 0.8}]
}
set band_left [expr {-5 * $share_pitch}]
set band_right [expr {5 * $share_pitch}]
set vdda2 [expr {($ds1b + $ds1t) / 2.0}]
foreach {position segment} $shares {
    set xc [expr {$position * $share_pitch}]
    set x2 [expr {$xc + $sc_dx}]
    set drain1 [expr {$xc - $ls / 2.0 - 0.145}]
    set source1 [expr {$xc + $ls / 2.0 + 0.145}]
    set drain2 [expr {$x2 + $lsc / 2.0 + 0.145}]
    getcell share_m1 child 0 0 parent [i $xc] [i $share_y]
    getcell share_m2 child 0 0 parent [i $x2] [i $sc_y]
    rect metal1 [expr {$drain1 - 0.115}] [expr {$ds1t - 0.1}] [expr {$drain1 + 0.115}] [expr {$ds2b + 0.1}]
    via1 $source1 $vdda2
    if {$segment == -1} {
        via1 $drain1 $vdda2
        rect metal1 [expr {$drain1 - 0.115}] [expr {$vbp2 - 0.115}] [expr {$source1 + 0.115}] $vdda2
        rect metal1 [expr {$x2 - $lsc / 2.0 - 0.26}] [expr {$ds2t - 0.1}] [expr {$x2 + $lsc / 2.0 + 0.26}] [expr {$stub3 + 0.115}]
        continue
    }
    rect metal1 [expr {$xc - 0.3}] [expr {$vbp2 - 0.16}] [expr {$xc + 0.3}] [expr {$vbp2 + 0.16}]
    via1 $xc $vbp2
    rect metal1 [expr {$drain2 - 0.115}] [expr {$vbp2 - 0.115}] [expr {$drain2 + 0.115}] [expr {$ds2b + 0.1}]
    set line [lindex $gr_lines $segment]
    rect metal1 [expr {$x2 - 0.13}] [expr {$stub3 - 0.115}] [expr {$x2 + 0.13}] $line
    via1 $x2 $line
}
rect metal2 $band_left [expr {$vbp2 - 0.17}] $band_right [expr {$vbp2 + 0.17}]
rect metal2 $band_left [expr {$vdda2 - 0.2}] $band_right [expr {$vdda2 + 0.2}]
foreach line $gr_lines {
    rect metal2 $band_left [expr {$line - 0.2}] $band_right [expr {$line + 0.2}]
}

# vbp reaches the band's gate line through metal3 at the band's left end
set link [expr {$band_left + 0.5}]
rect metal3 [expr {$link - 0.2}] [lindex $vbp_line 1] [expr {$link + 0.2}] [expr {$vbp2 + 0.2}]
via2 $link $stub1
via2 $link $vbp2

# n-well and its tap ring around both PMOS rows
set well_bottom [expr {$stub1 - 1.6}]
set well_top [expr {[lindex $gr_lines end] + 1.0}]
set ring_x [expr {$right_edge + 1.0}]
load well_ring
box values 0 0 0 0
sky130::guard_ring [expr {2 * $ring_x}] [expr {$well_top - $well_bottom}] [dict merge $sky130::ruleset {
    plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_type nwell guard_sub_surround 0.33
    diff_surround 0.06 glc 1 grc 1 gtc 1 gbc 1 full_metal 1 rlcov 100 tbcov 100 viagl 0 viagr 0 viagt 0 viagb 0}]
save well_ring
load hoist_core
getcell well_ring child 0 0 parent 0 [i [expr {($well_top + $well_bottom) / 2.0}]]
rect nwell [expr {-$ring_x}] $well_bottom $ring_x $well_top

# A tap strip between M1 and M2, joined to the ring at both ends, keeps every
# diffusion within the 15 um of LU.3.
set strip [expr {$d1t + $gap / 2.0}]
rect mvnsd [expr {-$ring_x - 0.145}] [expr {$strip - 0.17}] [expr {$ring_x + 0.145}] [expr {$strip + 0.17}]
rect mvnsc [expr {-$ring_x + 0.5}] [expr {$strip - 0.085}] [expr {$ring_x - 0.5}] [expr {$strip + 0.085}]
rect locali [expr {-$ring_x}] [expr {$strip - 0.085}] $ring_x [expr {$strip + 0.085}]

# switch row: per unit and segment, pull-up, PMOS and NMOS of the gate switch
set lowest [expr {min([lindex $ring(switch_n) 1], [lindex $ring(switch_p) 1], [lindex $ring(pull_up) 1]) - 0.1}]
set row_y [expr {$well_top + 4.6 - $lowest}]
set ring_bottom [expr {$row_y + $lowest}]
set ring_top [expr {$row_y + max([lindex $ring(switch_n) 3], [lindex $ring(switch_p) 3], [lindex $ring(pull_up) 3]) + 0.1}]
set y_gate [expr {$ring_bottom - 0.7}]
set y_vbc [expr {$ring_bottom - 1.5}]
set y_vdd [expr {$ring_bottom - 2.3}]
set y_vss [expr {$ring_bottom - 3.1}]
set y_on [expr {$ring_top + 0.7}]
set y_onb [expr {$ring_top + 1.5}]
set group_pitch 13.2
set groups {u0 u1 u2 s0 s1 s2 u3 u4 u5 u6}
set group_left [expr {-($group_pitch * [llength $groups]) / 2.0 + 2.0}]
set drops {}
set index 0
foreach group $groups {
    set x0 [expr {$group_left + $index * $group_pitch}]
    incr index
    set kind [string index $group 0]
    set number [string index $group 1]
    set places [list pull_up $x0 switch_p [expr {$x0 + 3.2}] switch_n [expr {$x0 + 8.2}]]
    foreach {cell x} $places {
        getcell $cell child 0 0 parent [i $x] [i $row_y]
        set bottom [expr {$row_y + [lindex $diffusion($cell) 1]}]
        set top [expr {$row_y + [lindex $diffusion($cell) 3]}]
        set drain [expr {$x - $lsw / 2.0 - 0.145}]
        set source [expr {$x + $lsw / 2.0 + 0.145}]
        set gate_stub [expr {$top + 0.32}]
        set ring_right [expr {$x + ([lindex $ring($cell) 2] - 0.085)}]

        # drain to the group's gate net
        rect metal1 [expr {$drain - 0.115}] [expr {$y_gate - 0.16}] [expr {$drain + 0.115}] [expr {$bottom + 0.2}]
        via1 $drain $y_gate

        # source to vbc, or VDDA for the pull-up
        set to [expr {$cell eq "pull_up" ? $y_vdd : $y_vbc}]
        rect metal1 [expr {$source - 0.115}] [expr {$to - 0.16}] [expr {$source + 0.115}] [expr {$bottom + 0.2}]
        via1 $source $to

        # ring tap on its right side, down to VDDA or VSS
        set to [expr {$cell eq "switch_n" ? $y_vss : $y_vdd}]
        set ring_low [expr {$row_y + [lindex $ring($cell) 1]}]
        set ring_high [expr {$row_y + [lindex $ring($cell) 3]}]
        rect viali [expr {$ring_right - 0.085}] [expr {$ring_low + 0.5}] [expr {$ring_right + 0.085}] [expr {$ring_high - 0.5}]
        rect metal1 [expr {$ring_right - 0.115}] [expr {$to - 0.16}] [expr {$ring_right + 0.115}] [expr {$ring_high - 0.44}]
        via1 $ring_right $to

        # gate up to its control line
        set to [expr {$cell eq "switch_p" ? $y_onb : $y_on}]
        rect metal1 [expr {$x - 0.13}] [expr {$gate_stub - 0.115}] [expr {$x + 0.13}] $to
        via1 $x $to
        set gate($cell) $x
        set drain_of($cell) $drain
    }
    # nwell over both PMOS of the group
    rect nwell [expr {$x0 + [lindex $well(pull_up) 0]}] [expr {$row_y + [lindex $well(switch_p) 1]}] \
        [expr {$x0 + 3.2 + [lindex $well(switch_p) 2]}] [expr {$row_y + [lindex $well(switch_p) 3]}]

    # local gate net and its drop to the gate line below
    rect metal2 [expr {$drain_of(pull_up) - 0.2}] [expr {$y_gate - 0.2}] [expr {$drain_of(switch_n) + 0.2}] [expr {$y_gate + 0.2}]
    set drop [expr {$drain_of(pull_up) + 1.0}]
    set target [expr {$kind eq "u" ? [lindex $bank $number] : [lindex $gr_lines $number]}]
    via2 $drop $y_gate
    rect metal3 [expr {$drop - 0.2}] [expr {$target - 0.2}] [expr {$drop + 0.2}] [expr {$y_gate + 0.2}]
    via2 $drop $target
    lappend drops $drop

    # controls
    rect metal2 [expr {$gate(pull_up) - 0.2}] [expr {$y_on - 0.2}] [expr {$gate(switch_n) + 0.2}] [expr {$y_on + 0.2}]
    rect metal2 [expr {$gate(switch_p) - 0.3}] [expr {$y_onb - 0.2}] [expr {$gate(switch_p) + 0.3}] [expr {$y_onb + 0.2}]
    set on_piece($group) [list [expr {$gate(pull_up) - 0.2}] [expr {$y_on - 0.2}] [expr {$gate(switch_n) + 0.2}] [expr {$y_on + 0.2}]]
    set onb_piece($group) [list [expr {$gate(switch_p) - 0.3}] [expr {$y_onb - 0.2}] [expr {$gate(switch_p) + 0.3}] [expr {$y_onb + 0.2}]]
}
set row_left [expr {$group_left - 2.0}]
set row_right [expr {$group_left + [llength $groups] * $group_pitch - 2.0}]
foreach y [list $y_vbc $y_vdd $y_vss] {
    rect metal2 $row_left [expr {$y - 0.2}] $row_right [expr {$y + 0.2}]
}

# VDDA trunk up the centre column: it feeds the main strap at MD's source, the band,
# the tap ring and the switch row
set trunk_bottom [expr {$well_bottom - 3.0}]
rect metal3 -1.5 $trunk_bottom 1.5 [expr {$y_vdd + 0.2}]
via2_block -1.5 [expr {$d1b + 0.5}] 1.5 [expr {$d1t - 0.5}]
via2_block -1.5 [expr {$vdda2 - 0.2}] 1.5 [expr {$vdda2 + 0.2}]
via2_block -1.5 [expr {$y_vdd - 0.2}] 1.5 [expr {$y_vdd + 0.2}]
foreach y [list $well_bottom $well_top] {
    rect viali -1.3 [expr {$y - 0.085}] -0.3 [expr {$y + 0.085}]
    rect metal1 -1.5 [expr {$y - 0.16}] 1.5 [expr {$y + 0.16}]
    rect via1 0.3 [expr {$y - 0.13}] 1.3 [expr {$y + 0.13}]
    rect metal2 -1.5 [expr {$y - 0.2}] 1.5 [expr {$y + 0.2}]
    rect via2 -1.36 [expr {$y - 0.14}] -0.3 [expr {$y + 0.14}]
}

# ports, in the order of the schematic
label_port vdda metal3 -1.5 $trunk_bottom 1.5 [expr {$trunk_bottom + 1.0}]
label_port vss metal2 $row_left [expr {$y_vss - 0.2}] [expr {$row_left + 1.0}] [expr {$y_vss + 0.2}]
label_port vbp metal2 $left_edge [lindex $vbp_line 1] [expr {$left_edge + 1.0}] [lindex $vbp_line 3]
label_port vbc metal2 $row_left [expr {$y_vbc - 0.2}] [expr {$row_left + 1.0}] [expr {$y_vbc + 0.2}]
label_port vbcd metal2 $left_edge [expr {[lindex $bank 7] - 0.2}] [expr {$left_edge + 1.0}] [expr {[lindex $bank 7] + 0.2}]
foreach unit {0 1 2 3 4 5 6} {
    label_port on_h$unit metal2 {*}$on_piece(u$unit)
}
foreach unit {0 1 2 3 4 5 6} {
    label_port on_hb$unit metal2 {*}$onb_piece(u$unit)
}
foreach segment {0 1 2} {
    label_port pre_h$segment metal2 {*}$on_piece(s$segment)
}
foreach segment {0 1 2} {
    label_port pre_hb$segment metal2 {*}$onb_piece(s$segment)
}
label_port iarr metal2 [expr {$right_edge - 1.0}] [expr {$d2b + 0.3}] $right_edge [expr {$d2t - 0.3}]

save hoist_core
gds write hoist_core.gds
quit -noprompt
