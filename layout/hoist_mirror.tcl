# HOIST-stim input mirror layout, drawn by Magic in batch mode with the SKY130 device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout hoist_mirror]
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

set ln [drawn mn_l];   set wn [drawn mn_f]
set l1 [drawn m1_l];   set w1 [drawn md_w]
set l2 [drawn m2_l];   set w2 [drawn mb2_w]
set kick_side [drawn cq_side]
set decouple_side [drawn cbp_side]
if {[drawn cbc_side] != $decouple_side} {
    error "cbc_side differs from cbp_side: the decoupling row is drawn from one square"
}

proc square_count {name} {
    global sizes
    if {![dict exists $sizes $name]} {
        error "spice/hoist_sizes.spice sets no $name"
    }
    set value [dict get $sizes $name]
    if {$value < 1 || $value != round($value)} {
        error "$name = $value is not a whole number of squares"
    }
    return [expr {int(round($value))}]
}
set vbp_squares [square_count cbp_mf]
set vbc_squares [square_count cbc_mf]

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
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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

device mirror_n nfet_g5v0d10v5 [list w $wn l $ln nf 1 guard 0 topc 1 botc 0]
device mirror_p1 pfet_g5v0d10v5 [list w $w1 l $l1 nf 1 guard 1 topc 0 botc 1]
device mirror_p2 pfet_g5v0d10v5 [list w $w2 l $l2 nf 1 guard 1 topc 0 botc 1]
device mirror_cap_decouple cap_mim_m3_1 [list w $decouple_side l $decouple_side]
device mirror_cap_vbcd cap_mim_m3_1 [list w 20 l 20]
device mirror_cap_kick cap_mim_m3_1 [list w $kick_side l $kick_side]

set diffusion(mirror_n) [extent mirror_n mvndiff]
set contact(mirror_n) [extent mirror_n polycont]
foreach cell {mirror_p1 mirror_p2} {
    set diffusion($cell) [extent $cell mvpdiff]
    set contact($cell) [extent $cell polycont]
    set well($cell) [extent $cell nwell]
    set ring($cell) [extent $cell locali]
}
foreach cell {mirror_cap_decouple mirror_cap_vbcd mirror_cap_kick} {
    set plate($cell) [extent $cell metal3]
    set top_plate($cell) [extent $cell mimcapcontact]
}

load hoist_mirror
box values 0 0 0 0

# NMOS bank plan, top row first: i input diode, p MD's sink (vbp), c vbc sink, d vbcd sink,
# g guard bias (ibg), - dummy. Every net is point-symmetric about the centre finger, which
# ibg takes as the only single finger. The input diode and MD's sink fill the forty places
# nearest the centre with nearly equal second moments, the vbc and vbcd sinks the ring
# around them, and two places in each outer row are spare.
set plan {
    {- - d c p i p i p p p c d - -}
    {- c d p p p p p p p p i d c -}
    {- d c p i p i g i p i p c d -}
    {- c d i p p p p p p p p d c -}
    {- - d c p p p i p i p c d - -}
}
set counts [dict create i 10 p 30 c 10 d 10 g 1]
set columns [llength [lindex $plan 0]]
set rows [llength $plan]
set half_columns [expr {($columns - 1) / 2}]
set half_rows [expr {($rows - 1) / 2}]
foreach net [dict keys $counts] {
    set found 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set here [lindex $plan $row $column]
            set opposite [lindex $plan [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
            if {$here eq $net} {
                incr found
                if {$opposite ne $net} {
                    error "bank plan: row $row column $column has no partner across the centre"
                }
            }
        }
    }
    if {$found != [dict get $counts $net]} {
        error "bank plan: $found fingers of $net, the schematic has [dict get $counts $net]"
    }
}

# bank geometry, taken from the finger as drawn: drain and source contacts at the ends of
# its diffusion, the gate contact above it
set diff_left [lindex $diffusion(mirror_n) 0]
set diff_bottom [lindex $diffusion(mirror_n) 1]
set diff_right [lindex $diffusion(mirror_n) 2]
set diff_top [lindex $diffusion(mirror_n) 3]
set gate_y [expr {([lindex $contact(mirror_n) 1] + [lindex $contact(mirror_n) 3]) / 2.0}]
set drain_x [expr {$diff_left + 0.145}]
set source_x [expr {$diff_right - 0.145}]

# Neighbouring diffusions are kept 0.82 um apart, so the source strip of one finger
# clears the drain strip of the next by 0.79 um of metal1.
set pitch [expr {round(($diff_right - $diff_left + 0.82) * 100.0) / 100.0}]

# drain lines under each row, nearest first; the gate line runs over the row
set slots {i p c d g}
proc line_y {y0 slot} {
    global slots diff_bottom
    return [expr {$y0 + $diff_bottom - 0.63 - 0.8 * [lsearch $slots $slot]}]
}

# A row's lowest drain line sits 0.45 um or more above the gate line of the row below.
set reach [expr {$gate_y + 0.2 - ([line_y 0 [lindex $slots end]] - 0.2)}]
set row_pitch [expr {ceil(($reach + 0.45) * 10.0 - 1e-6) / 10.0}]
set row_y {}
for {set row 0} {$row < $rows} {incr row} {
    lappend row_y [expr {$row * $row_pitch}]
}
set bottom_y [lindex $row_y 0]
set top_y [lindex $row_y end]
set bank_edge [expr {$half_columns * $pitch + $diff_right}]
set bank_left [expr {-$bank_edge - 0.5}]
set bank_right [expr {$bank_edge + 0.5}]

# p-tap ring around the bank, with a tap strip between rows, so every diffusion is
# within the 15 um of LU.3
set ring_x [expr {$bank_edge + 0.9}]
set ring_bottom [expr {[line_y $bottom_y g] - 1.0}]
set ring_top [expr {$top_y + $diff_top + 1.2}]
load mirror_ring
box values 0 0 0 0
sky130::guard_ring [expr {2 * $ring_x}] [expr {$ring_top - $ring_bottom}] [dict merge $sky130::ruleset {
    plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub guard_sub_surround 0
    diff_surround 0.06 glc 1 grc 1 gtc 1 gbc 1 full_metal 1 rlcov 100 tbcov 100 viagl 0 viagr 0 viagt 0 viagb 0}]
save mirror_ring
set ring_outer [lindex [extent mirror_ring pwell] 2]

# side columns joining the rows: metal3, outside the tap ring
set side [expr {ceil(($ring_outer + 1.6) * 10.0 - 1e-6) / 10.0}]
set join_x [dict create i [expr {-$side}] gate [expr {-$side - 1.2}] g [expr {-$side - 2.4}] \
    p [expr {-$side - 3.6}] c $side d [expr {$side + 1.2}]]

load hoist_mirror
box values 0 0 0 0
getcell mirror_ring child 0 0 parent 0 [i [expr {($ring_top + $ring_bottom) / 2.0}]]

# rows, in the order of the plan
for {set row 0} {$row < $rows} {incr row} {
    set y0 [lindex $row_y [expr {$rows - 1 - $row}]]
    set used {}
    for {set column 0} {$column < $columns} {incr column} {
        set net [lindex $plan $row $column]
        set xc [expr {($column - $half_columns) * $pitch}]
        set drain [expr {$xc + $drain_x}]
        set source [expr {$xc + $source_x}]
        getcell mirror_n child 0 0 parent [i $xc] [i $y0]
        via1_strip $source [expr {$y0 + $diff_bottom + 0.3}] [expr {$y0 + $diff_top - 0.3}]

        if {$net eq "-"} {
            # dummy: every terminal on vss
            via1_strip $drain [expr {$y0 + $diff_bottom + 0.3}] [expr {$y0 + $diff_top - 0.3}]
            rect metal1 [expr {$drain - 0.115}] [expr {$y0 + $diff_top - 0.3}] [expr {$source + 0.115}] [expr {$y0 + $gate_y + 0.115}]
            continue
        }

        # gate on the iref gate line
        rect metal1 [expr {$xc - 0.3}] [expr {$y0 + $gate_y - 0.16}] [expr {$xc + 0.3}] [expr {$y0 + $gate_y + 0.16}]
        via1 $xc [expr {$y0 + $gate_y}]

        # drain down to its own line
        set line [line_y $y0 $net]
        rect metal1 [expr {$drain - 0.115}] $line [expr {$drain + 0.115}] [expr {$y0 + $diff_bottom + 0.2}]
        via1 $drain $line
        if {[lsearch $used $net] < 0} {
            lappend used $net
        }
    }

    # vss strap over the diffusion, gate line over the gate contacts
    rect metal2 $bank_left [expr {$y0 + $diff_bottom + 0.3}] $bank_right [expr {$y0 + $diff_top - 0.3}]
    set gate_x [dict get $join_x gate]
    rect metal2 [expr {$gate_x - 0.3}] [expr {$y0 + $gate_y - 0.2}] $bank_right [expr {$y0 + $gate_y + 0.2}]
    via2 $gate_x [expr {$y0 + $gate_y}]

    # drain lines, each run out to its own side column
    foreach net $used {
        set line [line_y $y0 $net]
        set x [dict get $join_x $net]
        if {$x < 0} {
            rect metal2 [expr {$x - 0.3}] [expr {$line - 0.2}] $bank_right [expr {$line + 0.2}]
        } else {
            rect metal2 $bank_left [expr {$line - 0.2}] [expr {$x + 0.3}] [expr {$line + 0.2}]
        }
        via2 $x $line
    }
}

# tap strips between the rows
foreach y0 [lrange $row_y 0 end-1] {
    set strip [expr {$y0 + $diff_top + 1.2}]
    rect mvpsd [expr {-$ring_x - 0.145}] [expr {$strip - 0.17}] [expr {$ring_x + 0.145}] [expr {$strip + 0.17}]
    rect mvpsc [expr {-$ring_x + 0.5}] [expr {$strip - 0.085}] [expr {$ring_x - 0.5}] [expr {$strip + 0.085}]
    rect locali [expr {-$ring_x}] [expr {$strip - 0.085}] $ring_x [expr {$strip + 0.085}]
}

# vss return: a metal3 column over every finger column lands on every row's strap, and
# all columns hang from one wide bus, so no finger sees more than a few microvolts
set bus_top [expr {$ring_bottom + 0.3}]
set bus_bottom [expr {$ring_bottom - 2.7}]
set grid_edge [expr {$half_columns * $pitch + 1.0}]
rect metal3 [expr {-$grid_edge}] $bus_bottom $grid_edge $bus_top
for {set column 0} {$column < $columns} {incr column} {
    set xc [expr {($column - $half_columns) * $pitch}]
    rect metal3 [expr {$xc - 1.0}] $bus_top [expr {$xc + 1.0}] [expr {$top_y + $diff_top - 0.3}]
    foreach y0 $row_y {
        via2_block [expr {$xc - 1.0}] [expr {$y0 + $diff_bottom + 0.3}] [expr {$xc + 1.0}] [expr {$y0 + $diff_top - 0.3}]
    }
    rect viali [expr {$xc - 1.0}] [expr {$ring_bottom - 0.085}] [expr {$xc + 1.0}] [expr {$ring_bottom + 0.085}]
    rect metal1 [expr {$xc - 1.2}] [expr {$ring_bottom - 0.16}] [expr {$xc + 1.2}] [expr {$ring_bottom + 0.16}]
    rect via1 [expr {$xc - 1.0}] [expr {$ring_bottom - 0.13}] [expr {$xc + 1.0}] [expr {$ring_bottom + 0.13}]
    via2_block [expr {$xc - 1.0}] [expr {$ring_bottom - 0.2}] [expr {$xc + 1.0}] [expr {$ring_bottom + 0.2}]
}

# side columns; the input diode's drains and gates meet at one point, the iref port
foreach net {i gate g} {
    set x [dict get $join_x $net]
    set low [expr {$net eq "gate" ? $bottom_y + $gate_y : [line_y $bottom_y $net]}]
    set high [expr {$net eq "gate" ? $top_y + $gate_y : [line_y $top_y $net]}]
    if {$net eq "g"} {
        set centre [lindex $row_y $half_rows]
        set low [expr {[line_y $centre g] - 1.0}]
        set high [expr {[line_y $centre g] + 1.0}]
    }
    rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
}
set kelvin_y [lindex $row_y $half_rows]
set iref_x [dict get $join_x i]
set gate_x [dict get $join_x gate]
rect metal3 [expr {$gate_x - 0.3}] [expr {$kelvin_y - 0.3}] [expr {$iref_x + 0.3}] [expr {$kelvin_y + 0.3}]

# channel over the bank, metal3 lines: vbp, vbc, vbcd, the replica nodes, vdda
set channel [dict create]
set y [expr {$ring_top + 1.35}]
foreach net {vbp vbc vbcd xb xbd vdda} {
    dict set channel $net $y
    set y [expr {$y + 1.0}]
}
foreach {net key} {vbp p vbc c vbcd d} {
    set x [dict get $join_x $key]
    rect metal3 [expr {$x - 0.3}] [line_y $bottom_y $key] [expr {$x + 0.3}] [expr {[dict get $channel $net] + 0.2}]
}

# PMOS replicas in one n-well, M1 copies in common centroid, the M2 copies between them
set replica_base [expr {[dict get $channel vdda] + 1.6}]
set order {Xb1a mirror_p1 Xd1a mirror_p1 Xb2 mirror_p2 Xd2 mirror_p2 Xd1b mirror_p1 Xb1b mirror_p1}
set net_of [dict create Xb1a xb Xb1b xb Xb2 xb Xd1a xbd Xd1b xbd Xd2 xbd]
set diode_of [dict create Xb2 vbc Xd2 vbcd]
set x -95.0
set replica_left $x
set well_top $replica_base
foreach {name cell} $order {
    set half [expr {[lindex $well($cell) 2]}]
    set xc [expr {$x + $half}]
    set x [expr {$x + 2 * $half}]
    set yc [expr {$replica_base - [lindex $well($cell) 1]}]
    set well_top [expr {max($well_top, $yc + [lindex $well($cell) 3])}]
    getcell $cell child 0 0 parent [i $xc] [i $yc]
    set length [expr {$cell eq "mirror_p1" ? $l1 : $l2}]
    set bottom [expr {$yc + [lindex $diffusion($cell) 1]}]
    set top [expr {$yc + [lindex $diffusion($cell) 3]}]
    set gate [expr {$yc + ([lindex $contact($cell) 1] + [lindex $contact($cell) 3]) / 2.0}]
    set drain [expr {$xc - $length / 2.0 - 0.145}]
    set source [expr {$xc + $length / 2.0 + 0.145}]
    set ring_right [expr {$xc + [lindex $ring($cell) 2] - 0.085}]
    set ring_low [expr {$yc + [lindex $ring($cell) 1]}]
    set ring_high [expr {$yc + [lindex $ring($cell) 3]}]
    set node [dict get $net_of $name]

    # source and drain on metal2 strips, down to the channel
    via1_strip $drain [expr {$bottom + 0.3}] [expr {$top - 0.3}]
    via1_strip $source [expr {$bottom + 0.3}] [expr {$top - 0.3}]
    rect metal1 [expr {$xc - 0.3}] [expr {$gate - 0.16}] [expr {$xc + 0.3}] [expr {$gate + 0.16}]
    via1 $xc $gate
    rect viali [expr {$ring_right - 0.085}] [expr {$ring_low + 0.5}] [expr {$ring_right + 0.085}] [expr {$ring_high - 0.5}]
    rect metal1 [expr {$ring_right - 0.115}] [expr {$ring_low + 0.44}] [expr {$ring_right + 0.115}] [expr {$ring_high - 0.44}]
    if {$cell eq "mirror_p1"} {
        # M1 copy: source and ring on vdda, drain on the node, gate on vbp
        rect metal1 $source [expr {$top - 1.3}] $ring_right [expr {$top - 0.98}]
        set links [list $source vdda $drain $node $xc vbp]
    } else {
        # M2 copy: drain and gate on its own bias, source on the node, ring on vdda
        set diode [dict get $diode_of $name]
        via1 $ring_right [expr {$ring_low + 0.9}]
        set links [list $drain $diode $xc $diode $source $node $ring_right vdda]
    }
    foreach {stub net} $links {
        set line [dict get $channel $net]
        set start [expr {$stub == $xc ? $gate : ($stub == $ring_right ? $ring_low + 0.9 : $top - 0.3)}]
        rect metal2 [expr {$stub - 0.16}] $line [expr {$stub + 0.16}] $start
        via2 $stub $line
    }
}
set replica_right $x
rect nwell $replica_left $replica_base $replica_right $well_top

# replica lines
foreach net {xb xbd} {
    set y [dict get $channel $net]
    rect metal3 [expr {$replica_left + 1.0}] [expr {$y - 0.2}] [expr {$replica_right - 1.0}] [expr {$y + 0.2}]
}

# vbcd decoupling: its bottom plate carries vdda from the channel to the decoupling row
set cap_base [expr {[dict get $channel vdda] + 1.8}]
set vbcd_x -56.0
set vbcd_y [expr {$cap_base - [lindex $plate(mirror_cap_vbcd) 1]}]
getcell mirror_cap_vbcd child 0 0 parent [i $vbcd_x] [i $vbcd_y]
set tab_left [expr {$vbcd_x + [lindex $plate(mirror_cap_vbcd) 0]}]
set tab_right [expr {$vbcd_x + [lindex $plate(mirror_cap_vbcd) 2]}]
set decouple_y [expr {max($well_top, $vbcd_y + [lindex $plate(mirror_cap_vbcd) 3]) + 2.0 - [lindex $plate(mirror_cap_decouple) 1]}]
set row_bottom [expr {$decouple_y + [lindex $plate(mirror_cap_decouple) 1]}]
rect metal3 $tab_left [expr {[dict get $channel vdda] - 0.2}] $tab_right $cap_base
rect metal3 $tab_left [expr {$vbcd_y + [lindex $plate(mirror_cap_vbcd) 3]}] $tab_right $row_bottom
set y [dict get $channel vdda]
rect metal3 [expr {$replica_left + 1.0}] [expr {$y - 0.2}] $tab_right [expr {$y + 0.2}]
set finger [expr {$vbcd_x + ([lindex $top_plate(mirror_cap_vbcd) 0] + [lindex $top_plate(mirror_cap_vbcd) 2]) / 2.0}]
rect metal4 [expr {$finger - 0.5}] [expr {[dict get $channel vbcd] - 0.25}] [expr {$finger + 0.5}] $vbcd_y
via3 $finger [dict get $channel vbcd]

# decoupling row: the vbp squares, then the vbc squares, over one vdda bottom plate. The
# row is centred over the bank, or moved left until it covers the vbcd tab.
set squares [expr {$vbp_squares + $vbc_squares}]
set decouple_pitch [expr {round(([lindex $plate(mirror_cap_decouple) 2] - [lindex $plate(mirror_cap_decouple) 0] + 1.2) * 10.0) / 10.0}]
set first_x [expr {-($squares - 1) / 2.0 * $decouple_pitch}]
set first_x [expr {min($first_x, $tab_left - [lindex $plate(mirror_cap_decouple) 0])}]
set decouple_x {}
set decouple_net {}
for {set k 0} {$k < $squares} {incr k} {
    set x [expr {$first_x + $k * $decouple_pitch}]
    lappend decouple_x $x
    lappend decouple_net [expr {$k < $vbp_squares ? "vbp" : "vbc"}]
    getcell mirror_cap_decouple child 0 0 parent [i $x] [i $decouple_y]
}
set row_left [expr {[lindex $decouple_x 0] + [lindex $plate(mirror_cap_decouple) 0]}]
set row_right [expr {[lindex $decouple_x end] + [lindex $plate(mirror_cap_decouple) 2]}]
set row_top [expr {$decouple_y + [lindex $plate(mirror_cap_decouple) 3]}]
rect metal3 $row_left $row_bottom $row_right $row_top

# vbc kick cancellation: a row of squares per pre_h segment under the first vbc square,
# plates run out to the right
set top_mid [expr {([lindex $top_plate(mirror_cap_decouple) 0] + [lindex $top_plate(mirror_cap_decouple) 2]) / 2.0}]
set kick_top_mid [expr {([lindex $top_plate(mirror_cap_kick) 0] + [lindex $top_plate(mirror_cap_kick) 2]) / 2.0}]
set kick_pitch [expr {ceil(([lindex $plate(mirror_cap_kick) 2] - [lindex $plate(mirror_cap_kick) 0] + 0.3) * 10.0 - 1e-6) / 10.0}]
set kick_rows {2 4 1 2 0 1}
set kick_columns [tcl::mathfunc::max {*}[dict values $kick_rows]]
set kick_square [lindex $decouple_x $vbp_squares]
set kick_first [expr {$kick_square + $top_mid - ($kick_columns - 1) / 2.0 * $kick_pitch}]
set kick_left [expr {$kick_first - $kick_top_mid}]
if {($kick_columns - 1) * $kick_pitch + 3.0 > [lindex $top_plate(mirror_cap_decouple) 2] - [lindex $top_plate(mirror_cap_decouple) 0]} {
    error "the kick columns do not fit under one vbc square"
}
set kick_height [expr {[lindex $plate(mirror_cap_kick) 3] - [lindex $plate(mirror_cap_kick) 1]}]
set kick_y $cap_base
set edge_right [expr {[dict get $join_x d] + 0.3}]
set plate_left [expr {$kick_left + [lindex $plate(mirror_cap_kick) 0]}]
if {$plate_left < $tab_right + 2.0} {
    error "kick rows reach the vbcd capacitor"
}
foreach {segment count} $kick_rows {
    set yc [expr {$kick_y - [lindex $plate(mirror_cap_kick) 1]}]
    for {set j 0} {$j < $count} {incr j} {
        getcell mirror_cap_kick child 0 0 parent [i [expr {$kick_left + $j * $kick_pitch}]] [i $yc]
    }
    rect metal3 $plate_left $kick_y $edge_right [expr {$kick_y + $kick_height}]
    set kick_plate($segment) [list [expr {$edge_right - 1.0}] $kick_y $edge_right [expr {$kick_y + $kick_height}]]
    set kick_y [expr {$kick_y + $kick_height + 1.6}]
}
if {$kick_y > $row_bottom} {
    error "kick rows reach the decoupling row"
}

# top plates: the kick columns run up into the first vbc square, so that square needs no
# finger of its own. Every other square takes a metal4 finger down to its channel line at
# the middle of its top plate, or beside the vbcd capacitor where the middle is over it.
proc finger_x {low high centre keepout} {
    lassign $keepout left right
    if {$centre <= $left || $centre >= $right} {
        return $centre
    }
    set best {}
    foreach x [list [expr {floor($left * 10.0) / 10.0}] [expr {ceil($right * 10.0) / 10.0}]] {
        if {$x >= $low && $x <= $high && ($best eq "" || abs($x - $centre) < abs($best - $centre))} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "no room for a finger between $low and $high clear of the vbcd capacitor"
    }
    return $best
}
set keepout [list [expr {$tab_left - 1.0}] [expr {$tab_right + 1.0}]]
set fingers {}
for {set k 0} {$k < $squares} {incr k} {
    if {$k == $vbp_squares} {
        continue
    }
    set x [lindex $decouple_x $k]
    set low [expr {$x + [lindex $top_plate(mirror_cap_decouple) 0] + 1.0}]
    set high [expr {$x + [lindex $top_plate(mirror_cap_decouple) 2] - 1.0}]
    set centre [expr {round(($x + $top_mid) * 10.0) / 10.0}]
    lappend fingers [finger_x $low $high $centre $keepout] [lindex $decouple_net $k]
}
for {set j 0} {$j < $kick_columns} {incr j} {
    lappend fingers [expr {$kick_first + $j * $kick_pitch}] vbc
}
set vbp_end [dict get $join_x p]
foreach {x net} $fingers {
    rect metal4 [expr {$x - 0.5}] [expr {[dict get $channel $net] - 0.25}] [expr {$x + 0.5}] $decouple_y
    via3 $x [dict get $channel $net]
    if {$net eq "vbp"} {
        set vbp_end [expr {max($vbp_end, $x + 0.5)}]
    }
}

# long channel lines
set y [dict get $channel vbp]
set x [dict get $join_x p]
rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] $vbp_end [expr {$y + 0.2}]
foreach {net key} {vbc c vbcd d} {
    set y [dict get $channel $net]
    rect metal3 [expr {$replica_left + 1.0}] [expr {$y - 0.2}] [expr {[dict get $join_x $key] + 0.3}] [expr {$y + 0.2}]
}

# ports, in the order of the schematic
label_port vdda metal3 $row_left $row_bottom [expr {$row_left + 1.0}] $row_top
label_port vss metal3 -1.0 $bus_bottom 1.0 $bus_top
label_port iref metal3 [expr {$gate_x - 0.3}] [expr {$kelvin_y - 0.3}] [expr {$iref_x + 0.3}] [expr {$kelvin_y + 0.3}]
foreach {port key} {vbp p vbc c vbcd d} {
    set x [dict get $join_x $key]
    set y [line_y $bottom_y $key]
    label_port $port metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 1.0}]
}
set x [dict get $join_x g]
set y [line_y [lindex $row_y $half_rows] g]
label_port ibg metal3 [expr {$x - 0.3}] [expr {$y - 1.0}] [expr {$x + 0.3}] [expr {$y + 1.0}]
foreach segment {0 1 2} {
    label_port pre_h$segment metal3 {*}$kick_plate($segment)
}

save hoist_mirror
gds write [file join .. hoist_mirror.gds]
quit -noprompt
