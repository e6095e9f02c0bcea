# buffer_core, drawn with the kit's device generators and wired by straight runs
load buffer_core -silent
box 0 0 0 0

# Helpers

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# one straight piece of a net, square ends half a width past its end points
proc run {net layer x1 y1 x2 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    if {$x1 != $x2 && $y1 != $y2} {
        error "run $net from ($x1, $y1) to ($x2, $y2) is not straight"
    }
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# stacked vias from metal low to metal high, cut area size by size
proc via {low high x y {size 0.3} {height ""}} {
    if {$height eq ""} {set height $size}
    set dx [expr {$size / 2.0}]
    set dy [expr {$height / 2.0}]
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level [expr {$x - $dx - 0.05}] [expr {$y - $dy - 0.05}] \
            [expr {$x + $dx + 0.05}] [expr {$y + $dy + 0.05}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

# a tap of diffusion type with its contacts and metal1, tied up to metal2 if asked
proc tap_strip {diffusion contact x1 y1 x2 y2 {tie 0}} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    if {$tie} {
        rect via1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }
}

proc label_net {net layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
}

# Devices

# Places a generated device with its outline's lower left corner at (x, y), and
# notes where its terminals are: diffusion centres, gate contact row, resistor heads.
proc place {name device x y args} {
    box size 0 0
    box position [snap $x]um [snap $y]um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    move to [snap $x]um [snap $y]um
    select cell $name
    set outline [box values]
    set ::box_of($name) $outline
    set cell [instance list celldef $name]
    load $cell
    select top cell
    set inner [box values]
    set dx [expr {[lindex $outline 0] - [lindex $inner 0]}]
    set dy [expr {[lindex $outline 1] - [lindex $inner 1]}]
    set found {}
    set index [port first]
    while {$index >= 0} {
        set text [port $index name]
        findlabel $text
        set at [box values]
        dict set found $text [list [expr {[lindex $at 0] + $dx}] [expr {[lindex $at 1] + $dy}]]
        set index [port $index next]
    }
    load buffer_core
    set ::terminals_of($name) $found
    if {[dict exists $found D0] || [dict exists $found D]} {
        set nf [dict get $args nf]
        set first [dict get $found [expr {[dict exists $found D0] ? "D0" : "D"}]]
        set second [dict get $found [expr {[dict exists $found S1] ? "S1" : "S"}]]
        set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
        set ::diffusions_of($name) {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend ::diffusions_of($name) [snap [expr {[lindex $first 0] + $k * $pitch}]]
        }
        set ::gates_of($name) {}
        for {set k 0} {$k < $nf} {incr k} {
            lappend ::gates_of($name) [snap [expr {[lindex $first 0] + ($k + 0.5) * $pitch}]]
        }
        set ::center_of($name) [snap [lindex $first 1]]
        set gate [dict get $found [expr {[dict exists $found G] ? "G" : "G0"}]]
        set ::gate_y_of($name) [snap [lindex $gate 1]]
    }
    return $outline
}

proc diffusion {name k} {return [lindex $::diffusions_of($name) $k]}
proc gate {name k} {return [lindex $::gates_of($name) $k]}
proc head {name pin} {return [dict get $::terminals_of($name) $pin]}

# Right-hand floorplan: the hold capacitors' column, Rz, Cc, then the out spine
set column_left 64.0
set rz_x [expr {$column_left + 29.5}]
set cc_x [expr {$rz_x + 6.5}]
set out_spine [expr {$cc_x + 63.0}]

# PMOS sources

# Every PMOS source is a multiple of the 4u/3u finger on pbias. One row would
# be over 450 um long beside a core of about 130 um, so the array is folded
# into four rows of the same pitch, each ended by dummies. The big devices are
# spread over all rows and the diode sits in the second row. The charge
# references stand under the up_gate spine, because every femtofarad of wire
# on up_gate slows the pull-up loop on a ramp into 680 pF.
# Each piece lists its fingers and its drain net. The dummies' drain is vdd,
# which shorts them, gate included.
set unit {w 4 l 3 guard 0 viagate 0 conn_gates 1 topc 0 botc 1}
set array_left 8.0
set array_rows {
    120.5 {{tail_a 8 tail} {charge_reference_a 5 up_gate} {m9_a 19 out}}
    109.5 {{m9_b 19 out} {tail_b 7 tail} {diode 5 iref}}
    98.5  {{m9_c 19 out} {tail_c 8 tail} {discharge_reference 5 reference}}
    87.5  {{tail_d 7 tail} {charge_reference_b 4 up_gate} {m9_d 18 out} {rest_source 3 rest}}
}
set track_slot {out 3.2 tail 4.3 up_gate 5.4 iref 5.4 reference 5.4 rest 6.5}
set spine_x {pbias 13.84 tail 30.0 up_gate 50.0 reference 53.0 rest 61.59}
set gap 1.84
set array_right 0

set row_number 0
foreach {middle pieces} $array_rows {
    incr row_number
    set bus [expr {$middle - 3.25}]
    set x $array_left
    set row {}
    foreach piece [list {dummy_left 1 vdd} {*}$pieces {dummy_right 1 vdd}] {
        lassign $piece kind fingers drain
        set name [expr {[string match dummy* $kind] ? "${kind}_$row_number" : $kind}]
        set outline [place $name sg13_hv_pmos $x [expr {$middle - 2.62}] {*}$unit nf $fingers]
        set x [expr {[lindex $outline 2] + $gap}]
        lappend row $name $drain
        # drains up to their track, sources down to the vdd bus
        for {set k 0} {$k <= $fingers} {incr k} {
            set at [diffusion $name $k]
            if {$k % 2 == 0 && $drain ne "vdd"} {
                set track [expr {$middle + [dict get $track_slot $drain]}]
                run $drain metal2 $at $middle $at $track 0.3
                via 2 3 $at $track
                dict lappend drains($middle) $drain $at
            } else {
                run vdd metal2 $at $middle $at $bus 0.3
            }
        }
    }
    set array_right [expr {max($array_right, $x - $gap)}]

    # gate rows: pbias bridged from piece to piece, the diode on its own
    set previous ""
    foreach {name drain} $row {
        set gate_y $gate_y_of($name)
        if {$drain eq "vdd"} {
            run vdd metal1 [gate $name 0] $gate_y [gate $name 0] $bus 0.3
            set previous ""
            continue
        }
        set net [expr {$drain eq "iref" ? "iref" : "pbias"}]
        if {$previous ne "" && [lindex $previous 1] eq $net} {
            run $net metal1 [lindex $previous 0] $gate_y [diffusion $name 0] $gate_y 0.16
        }
        set previous [list [lindex $diffusions_of($name) end] $net]
    }

    # pbias enters each row at its left end
    set first [lindex $row 2]
    set gate_y $gate_y_of($first)
    set pbias_x [dict get $spine_x pbias]
    run pbias metal1 $pbias_x $gate_y [diffusion $first 0] $gate_y 0.16
    via 1 4 $pbias_x $gate_y

    # tap and vdd bus
    tap_strip hvnsd hvnsc [expr {$array_left - 7.0}] [expr {$bus - 0.3}] [expr {$x - $gap}] [expr {$bus + 0.3}] 1
    run vdd metal2 0 $bus [expr {$x - $gap}] $bus 1.0
}

# drain tracks, each from the spine or its first drain to its last drain
foreach {middle pieces} $array_rows {
    foreach {net places} $drains($middle) {
        set y [expr {$middle + [dict get $track_slot $net]}]
        set from [tcl::mathfunc::min {*}$places]
        set to [tcl::mathfunc::max {*}$places]
        if {[dict exists $spine_x $net]} {
            set from [expr {min($from, [dict get $spine_x $net])}]
            set to [expr {max($to, [dict get $spine_x $net])}]
        }
        if {$net eq "out"} {set to $out_spine}
        if {$net eq "iref"} {set from 3.5}
        run $net metal3 $from $y $to $y
    }
}

# one well under the whole array and the bias resistor
set array_bottom [expr {[lindex $array_rows end-1] - 4.35}]
set array_top [expr {[lindex $array_rows 0] + 2.62}]
rect nwell [expr {$array_left - 7.8}] $array_bottom [expr {$array_right + 0.8}] $array_top

# diode gate to its own drain track, up through the gap before the last dummy
set diode_gate_x [expr {[lindex $diffusions_of(diode) end] + 1.69}]
set iref_y [expr {$center_of(diode) + [dict get $track_slot iref]}]
run iref metal1 [lindex $diffusions_of(diode) end] $gate_y_of(diode) $diode_gate_x $gate_y_of(diode) 0.16
via 1 2 $diode_gate_x $gate_y_of(diode)
run iref metal2 $diode_gate_x $gate_y_of(diode) $diode_gate_x $iref_y 0.3
via 2 3 $diode_gate_x $iref_y
run iref metal3 [diffusion diode 0] $iref_y $diode_gate_x $iref_y

# bias resistor from iref to pbias, over the array's well
place bias_resistor rppd 3.0 96.2 w 1 l 8 bar 0 guard 0
lassign [head bias_resistor R1] iref_x resistor_top
lassign [head bias_resistor R2] pbias_x resistor_bottom
via 2 3 $iref_x $resistor_top
run iref metal3 $iref_x $resistor_top $iref_x $iref_y
via 2 4 $pbias_x $resistor_bottom
run pbias metal4 $pbias_x $resistor_bottom [dict get $spine_x pbias] $resistor_bottom

# array spines
set pbias_spine [dict get $spine_x pbias]
set top_middle [lindex $array_rows 0]
set bottom_middle [lindex $array_rows end-1]
run pbias metal4 $pbias_spine $gate_y_of(m9_d) $pbias_spine $gate_y_of(m9_a)
foreach {middle pieces} $array_rows {
    via 3 4 $out_spine [expr {$middle + [dict get $track_slot out]}]
    via 3 4 [dict get $spine_x tail] [expr {$middle + [dict get $track_slot tail]}]
}
foreach name {charge_reference_a charge_reference_b} {
    via 3 4 [dict get $spine_x up_gate] [expr {$center_of($name) + [dict get $track_slot up_gate]}]
}
via 3 4 [dict get $spine_x reference] [expr {$center_of(discharge_reference) + [dict get $track_slot reference]}]
via 3 4 [dict get $spine_x rest] [expr {$center_of(rest_source) + [dict get $track_slot rest]}]
run vdd metal2 0.5 [expr {$top_middle - 3.25}] 0.5 [expr {$bottom_middle - 3.25}] 1.0

# NMOS mirror

# The load mirror's diode and load fingers (3u/10u) share the row with the two
# comparator copies, in the order diode, charge copy, load, load, discharge
# copy, diode. Each piece lists its finger width and the nets of its
# diffusions. The charge copy is 3.28u wide, on the same bottom edge so that
# its gate row lines up with the others.
set mirror_y 76.0
set mirror_unit {l 10 guard 0 viagate 0 conn_gates 1 topc 0 botc 1}
set mirror_pieces {
    mirror_dummy_left 1 3 {vss vss}
    mirror_diode 1 3 {mirror vss}
    charge_copy 1 3.28 {vss charge_copy}
    load 2 3 {stage1 vss stage1}
    discharge_copy_diode 2 3 {down_gate vss mirror}
    mirror_dummy_right 1 3 {vss vss}
}
set mirror_slot {mirror 2.5 stage1 3.6 charge_copy 4.7 down_gate 5.8}
set spine_x [dict merge $spine_x {mirror 39.0 stage1 41.0 charge_copy 44.0 down_gate 46.0 vss 57.0}]
set mirror_bus [expr {$mirror_y - 2.85}]
set x 10.0
set mirror_drains {}
foreach {name fingers width nets} $mirror_pieces {
    set outline [place $name sg13_hv_nmos $x [expr {$mirror_y - 1.87}] {*}$mirror_unit w $width nf $fingers]
    set x [expr {[lindex $outline 2] + 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set at [diffusion $name $k]
        set net [lindex $nets $k]
        if {$net eq "vss"} {
            run vss metal2 $at $mirror_y $at $mirror_bus 0.3
        } else {
            set track [expr {$mirror_y + [dict get $mirror_slot $net]}]
            run $net metal2 $at $mirror_y $at $track 0.3
            via 2 3 $at $track
            dict lappend mirror_drains $net $at
        }
    }
}
set mirror_right [expr {$x - 2.0}]

# gates on mirror, bridged across the four pieces; dummies to their tap
foreach {left right} {mirror_diode charge_copy charge_copy load load discharge_copy_diode} {
    run mirror metal1 [lindex $diffusions_of($left) end] $gate_y_of($left) [diffusion $right 0] $gate_y_of($left) 0.16
}
foreach name {mirror_dummy_left mirror_dummy_right} {
    run vss metal1 [gate $name 0] $gate_y_of($name) [gate $name 0] $mirror_bus 0.3
}
set diode_x [expr {([diffusion mirror_diode 1] + [diffusion charge_copy 0]) / 2.0}]
set mirror_track [expr {$mirror_y + [dict get $mirror_slot mirror]}]
via 1 3 $diode_x $gate_y_of(load)
run mirror metal3 $diode_x $gate_y_of(load) $diode_x $mirror_track
dict lappend mirror_drains mirror $diode_x

foreach {net places} $mirror_drains {
    set y [expr {$mirror_y + [dict get $mirror_slot $net]}]
    lappend places [dict get $spine_x $net]
    run $net metal3 [tcl::mathfunc::min {*}$places] $y [tcl::mathfunc::max {*}$places] $y
    via 3 4 [dict get $spine_x $net] $y
}

# substrate tap and vss bus
tap_strip hvpsd hvpsc 9.0 [expr {$mirror_bus - 0.3}] [expr {$mirror_right + 1.0}] [expr {$mirror_bus + 0.3}] 1
run vss metal2 9.0 $mirror_bus [expr {$mirror_right + 1.0}] $mirror_bus 1.0

# Input pair

# Common-centroid quad: the upper row holds Minp then Minn, the lower row
# Minn then Minp, each side of eight 10u/1u fingers on shared tail sources,
# with a dummy finger (gate, source and drain on tail) at each end.
set pair_left 10.0
set upper_y 60.1
set lower_y 47.66
set pair_unit {w 10 l 1 nf 18 guard 0 viagate 0 conn_gates 0 topc 1 botc 1}
set upper_nets {tail tail stage1 tail stage1 tail stage1 tail stage1 tail mirror tail mirror tail mirror tail mirror tail tail}
set lower_nets {tail tail mirror tail mirror tail mirror tail mirror tail stage1 tail stage1 tail stage1 tail stage1 tail tail}
set pair_slot {mirror 6.3 stage1 7.4 tail 8.5}
place pair_upper sg13_hv_pmos $pair_left [expr {$upper_y - 5.62}] {*}$pair_unit
place pair_lower sg13_hv_pmos $pair_left [expr {$lower_y - 5.62}] {*}$pair_unit

foreach {name middle side nets} [list pair_upper $upper_y 1 $upper_nets pair_lower $lower_y -1 $lower_nets] {
    set pair_tracks {}
    for {set k 0} {$k <= 18} {incr k} {
        set at [diffusion $name $k]
        set net [lindex $nets $k]
        set track [expr {$middle + $side * [dict get $pair_slot $net]}]
        run $net metal2 $at $middle $at $track 0.3
        via 2 3 $at $track
        dict lappend pair_tracks $net $at
    }
    foreach {net places} $pair_tracks {
        set y [expr {$middle + $side * [dict get $pair_slot $net]}]
        lappend places [dict get $spine_x $net]
        run $net metal3 [tcl::mathfunc::min {*}$places] $y [tcl::mathfunc::max {*}$places] $y
        via 3 4 [dict get $spine_x $net] $y
    }
    # dummy gates tied to the outer tail diffusions
    set pad [expr {$middle + $side * 5.22}]
    set strip [expr {$middle + $side * 4.4}]
    rect metal1 [expr {[diffusion $name 0] - 0.13}] $strip [expr {[gate $name 0] + 0.3}] [expr {$pad + $side * 0.13}]
    rect metal1 [expr {[diffusion $name 18] + 0.13}] $strip [expr {[gate $name 17] - 0.3}] [expr {$pad + $side * 0.13}]
}

# gate bars: inp on the outer edges, inn in the middle channel
set upper_top [expr {$upper_y + 5.22}]
set upper_bottom [expr {$upper_y - 5.22}]
set lower_top [expr {$lower_y + 5.22}]
set lower_bottom [expr {$lower_y - 5.22}]
set channel [expr {($upper_y + $lower_y) / 2.0}]
set inp_x 3.0
set inn_x 5.5

# A bar on the pads' centre line would come within 0.18 um of the contact
# strips below them, so each bar and its via sit on the pads' outer half.
proc bar {net name first last pad side} {
    set y [expr {$pad + $side * 0.015}]
    run $net metal1 [gate $name $first] $y [gate $name $last] $y 0.23
}
bar inp pair_upper 1 8 $upper_top 1
bar inn pair_upper 9 16 $upper_bottom -1
bar inn pair_lower 1 8 $lower_top 1
bar inp pair_lower 9 16 $lower_bottom -1
set upper_top [expr {$upper_top + 0.15}]
set upper_bottom [expr {$upper_bottom - 0.15}]
set lower_top [expr {$lower_top + 0.15}]
set lower_bottom [expr {$lower_bottom - 0.15}]

foreach {x y end} [list [gate pair_upper 1] $upper_top [expr {$upper_y + 9.6}] \
                        [gate pair_lower 16] $lower_bottom [expr {$lower_y - 9.6}]] {
    via 1 2 $x $y
    run inp metal2 $x $y $x $end 0.3
    via 2 3 $x $end
    run inp metal3 $x $end $inp_x $end
    via 3 4 $inp_x $end
}
run inp metal4 $inp_x [expr {$lower_y - 9.6}] $inp_x [expr {$upper_y + 9.6}]

via 1 2 [gate pair_upper 9] $upper_bottom
run inn metal2 [gate pair_upper 9] $upper_bottom [gate pair_upper 9] $channel 0.3
via 1 2 [gate pair_lower 8] $lower_top
run inn metal2 [gate pair_lower 8] $lower_top [gate pair_lower 8] $channel 0.3
run inn metal2 [gate pair_upper 9] $channel $inn_x $channel 0.3
via 2 4 $inn_x $channel

# well and taps of the pair
set pair_right [lindex $box_of(pair_upper) 2]
foreach y [list [expr {$upper_y + 10.6}] [expr {$lower_y - 10.6}]] {
    tap_strip hvnsd hvnsc [expr {$pair_left - 0.5}] [expr {$y - 0.3}] [expr {$pair_right + 0.5}] [expr {$y + 0.3}] 1
    run vdd metal2 0.5 $y [expr {$pair_right + 0.5}] $y 0.6
}
rect nwell [expr {$pair_left - 1.3}] [expr {$lower_y - 11.7}] [expr {$pair_right + 1.3}] [expr {$upper_y + 11.7}]
run vdd metal2 0.5 [expr {$bottom_middle - 3.25}] 0.5 [expr {$lower_y - 10.6}] 1.0

# spines from the array and the mirror row down to the pair
run tail metal4 [dict get $spine_x tail] [expr {$top_middle + [dict get $track_slot tail]}] [dict get $spine_x tail] [expr {$lower_y - 8.5}]
run mirror metal4 [dict get $spine_x mirror] [expr {$mirror_y + 2.5}] [dict get $spine_x mirror] [expr {$lower_y - 6.3}]

# Output stage, drivers and lock-outs

# The drivers take up to 3 mA, so out is 3 um of metal3 and each driver's
# source line 2.5 um. A driver's straps are as wide as its finger pitch allows:
# 0.5 um in the pull-up and 1 um in the pull-down, whose single finger carries
# its whole current. The source line ends on the bottom head of the driver's
# degeneration rppd, and the aux supply pin sits on its top head.
set out_y 2.5
set supply_y 6.5
set line_y {stage1 33.0 down_gate 31.0 up_gate 16.0 charge_copy 27.0 reference 25.0 vss 23.0}
run out metal3 5.0 $out_y $out_spine $out_y 3.0

# a strap from a diffusion down to a bus; wider straps lean away from the gate
proc down_to {net name k y {width 0.3} {lean 0.0}} {
    set at [expr {[diffusion $name $k] + $lean}]
    run $net metal2 $at $::center_of($name) $at $y $width
    via 2 3 $at $y $width 1.6
}

proc up_to_line {net x from} {
    set y [dict get $::line_y $net]
    run $net metal2 $x $from $x $y 0.3
    via 2 3 $x $y
    dict lappend ::line_ends $net $x
}

# A ring from the generator would sit too close to the gate contacts for a
# via, so each device gets a tap strip of its own on its left instead.
proc tap {name diffusion contact y1 y2} {
    set x [expr {[lindex $::box_of($name) 0] - 1.3}]
    tap_strip $diffusion $contact [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    return $x
}

# a PMOS of its own well: the device's well widened over its tap
proc own_well {name tap_x y1 y2} {
    lassign $::box_of($name) left bottom right top
    rect nwell [expr {$tap_x - 1.0}] [expr {min($bottom, $y1 - 0.8)}] $right [expr {max($top, $y2 + 0.8)}]
}

# degeneration rppd with a row of vias on each head, top head returned
proc degeneration {name x length supply} {
    place $name rppd $x 5.5 w 4 l $length bar 0 guard 0
    foreach pin {R2 R1} {
        lassign [head $name $pin] head_x head_y
        via 2 3 $head_x $head_y 3.6 0.2
    }
    run $supply metal3 [expr {$head_x - 1.5}] $head_y [expr {$head_x + 1.5}] $head_y 1.0
    return [list $head_x $head_y]
}

set line_ends {}
set device_unit {guard 0 viagate 0 conn_gates 1}

place m10 sg13_hv_nmos 5.0 9.0 w 10 l 0.5 nf 16 {*}$device_unit topc 1 botc 0
for {set k 0} {$k <= 16} {incr k} {
    if {$k % 2 == 0} {down_to out m10 $k $out_y 0.4} else {down_to vss_sink m10 $k $supply_y 0.4}
}
run vss_sink metal3 [diffusion m10 1] $supply_y [diffusion m10 15] $supply_y 2.5
via 1 2 [gate m10 8] [expr {$gate_y_of(m10) + 0.15}]
up_to_line stage1 [gate m10 8] [expr {$gate_y_of(m10) + 0.15}]
set tap_x [tap m10 hvpsd hvpsc 9.0 [expr {$gate_y_of(m10) + 0.3}]]
via 1 2 $tap_x [expr {$gate_y_of(m10)}]
up_to_line vss $tap_x $gate_y_of(m10)

place pull_down sg13_hv_nmos 21.6 9.0 w 2 l 0.45 nf 1 {*}$device_unit topc 1 botc 0
down_to out pull_down 0 $out_y 1.0 -0.35
down_to down_degenerated pull_down 1 $supply_y 1.0 0.35
lassign [degeneration pull_down_resistor 24.0 15 vss_aux] vss_aux_x vss_aux_y
run down_degenerated metal3 [diffusion pull_down 0] $supply_y $vss_aux_x $supply_y 2.5
via 1 2 [gate pull_down 0] [expr {$gate_y_of(pull_down) + 0.15}]
up_to_line down_gate [gate pull_down 0] [expr {$gate_y_of(pull_down) + 0.15}]
set tap_x [tap pull_down hvpsd hvpsc 9.0 [expr {$gate_y_of(pull_down) + 0.3}]]
via 1 2 $tap_x $gate_y_of(pull_down)
up_to_line vss $tap_x $gate_y_of(pull_down)

lassign [degeneration pull_up_resistor 29.5 7.5 vdd_aux] vdd_aux_x vdd_aux_y
place pull_up sg13_hv_pmos 37.0 9.0 w 4.5 l 0.45 nf 4 {*}$device_unit topc 1 botc 0
foreach k {0 2 4} {down_to out pull_up $k $out_y 0.5}
foreach k {1 3} {down_to up_degenerated pull_up $k $supply_y 0.5}
run up_degenerated metal3 $vdd_aux_x $supply_y [diffusion pull_up 3] $supply_y 2.5
set tap_x [tap pull_up hvnsd hvnsc 9.6 [expr {$vdd_aux_y + 0.3}]]
own_well pull_up $tap_x 9.6 [expr {$vdd_aux_y + 0.3}]
via 1 3 $tap_x $vdd_aux_y
run vdd_aux metal3 $vdd_aux_x $vdd_aux_y $tap_x $vdd_aux_y 1.0
set pull_up_gate [gate pull_up 1]
via 1 2 $pull_up_gate [expr {$gate_y_of(pull_up) + 0.15}]
run up_gate metal2 $pull_up_gate [expr {$gate_y_of(pull_up) + 0.15}] $pull_up_gate [dict get $line_y up_gate] 0.3
via 2 3 $pull_up_gate [dict get $line_y up_gate]
dict lappend line_ends up_gate $pull_up_gate

# a lock-out's gate down to the low line, then across to its net's spine
proc gate_to_spine {net name} {
    set x [gate $name 0]
    set gate_low [expr {$::gate_y_of($name) - 0.15}]
    set spine [dict get $::spine_x $net]
    via 1 2 $x $gate_low
    run $net metal2 $x $gate_low $x $::low_y 0.3
    via 2 3 $x $::low_y
    run $net metal3 $x $::low_y $spine $::low_y
    via 3 4 $spine $::low_y
}

# charge lock-out in a well of its own on up_gate, gate from below
set low_y 5.0
place charge_lock sg13_hv_pmos 46.5 9.0 w 4 l 0.5 nf 1 {*}$device_unit topc 0 botc 1
up_to_line charge_copy [diffusion charge_lock 0] $center_of(charge_lock)
up_to_line up_gate [diffusion charge_lock 1] $center_of(charge_lock)
set tap_top [lindex $box_of(charge_lock) 3]
set tap_x [tap charge_lock hvnsd hvnsc 9.6 $tap_top]
own_well charge_lock $tap_x 9.6 $tap_top
via 1 2 $tap_x [expr {$tap_top - 0.4}]
up_to_line up_gate $tap_x [expr {$tap_top - 0.4}]
gate_to_spine down_gate charge_lock

# discharge lock-out
place discharge_lock sg13_hv_nmos 54.5 9.0 w 2 l 0.5 nf 1 {*}$device_unit topc 0 botc 1
set tap_top [lindex $box_of(discharge_lock) 3]
set tap_x [tap discharge_lock hvpsd hvpsc 9.0 $tap_top]
via 1 2 $tap_x [expr {$tap_top - 0.4}]
up_to_line vss $tap_x [expr {$tap_top - 0.4}]
up_to_line reference [diffusion discharge_lock 0] $center_of(discharge_lock)
up_to_line down_gate [diffusion discharge_lock 1] $center_of(discharge_lock)
gate_to_spine up_gate discharge_lock

# Miller network: Rz in two segments, Cc as four units

# a via stack from metal low up to TopMetal1, with TopVia1's larger pads
proc top_via {low x y} {
    via $low 5 $x $y
    rect metal5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
}

place rz_1 rppd $rz_x 8.0 w 0.5 l 50 bar 0 guard 0
place rz_2 rppd [expr {$rz_x + 2.0}] 8.0 w 0.5 l 50 bar 0 guard 0
lassign [head rz_1 R1] x1 y1
lassign [head rz_2 R1] x2 y2
run rz_middle metal1 $x1 $y1 $x2 $y2 0.3
run rz_middle metal2 $x1 $y1 $x2 $y2 0.3
lassign [head rz_1 R2] stage1_x stage1_y
via 2 4 $stage1_x $stage1_y
run stage1 metal4 $stage1_x $stage1_y $stage1_x [dict get $line_y stage1]
via 3 4 $stage1_x [dict get $line_y stage1]
dict lappend line_ends stage1 $stage1_x
lassign [head rz_2 R2] miller_x miller_y
top_via 2 $miller_x $miller_y

# Cc bottom plates on out, top plates on miller
lassign [place cc cap_cmim $cc_x 5.0 w 29 l 29 nx 2 ny 2] cc_left cc_bottom cc_right cc_top
set plate_y [expr {$cc_bottom + 15.4}]
run miller metal6 $miller_x $miller_y $miller_x $plate_y 2.0
run miller metal6 $miller_x $plate_y [expr {$cc_left + 45.9}] $plate_y 2.0
rect metal5 [expr {$cc_left + 30.0}] [expr {$cc_bottom + 1.0}] [expr {$cc_left + 31.2}] [expr {$cc_top - 1.0}]
rect metal5 [expr {$cc_right - 1.0}] [expr {$cc_bottom + 2.0}] [expr {$out_spine + 1.0}] [expr {$cc_bottom + 6.0}]
via 4 5 $out_spine [expr {$cc_bottom + 4.0}] 1.0 3.0
run out metal4 $out_spine [expr {$top_middle + [dict get $track_slot out]}] $out_spine $out_y 1.0
via 3 4 $out_spine $out_y 1.0 2.0

# Miller hold

# The hold fills the space between the pair and the capacitor column. Its PMOS
# row hangs under the mirror row in one well, tied to vdd along its top edge:
# the current limit with the gate diode below it, the two enables as one
# four-finger device (fall_hold on the left two fingers, rise_hold on the
# right two), the hold pair as rest, miller, miller, rest on two shared tail
# diffusions, and the two hold diodes. The rise sense sits in a well of its own
# on rise_hold at the row's left end. The NMOS row above the vss bus holds the
# fall sense under the down_gate spine, Mhold_diode and Mhold_sink as one
# four-finger device (vss side vss miller vss) and Mrest under the rest spine.
# The hold's own nets run on metal3 tracks between the rows.
set hold_top 70.0
set hold_vdd 70.7
set hold_bus 37.0
set hold_tracks {fall_hold 56.2 limit 55.1 tail 54.0 side 52.9 miller 51.8 rise_hold 50.7}
set hold_ends {}
set hold_unit {guard 0 viagate 0 topc 1 botc 0}

proc to_track {net x from} {
    set y [dict get $::hold_tracks $net]
    run $net metal2 $x $from $x $y 0.3
    via 2 3 $x $y
    dict lappend ::hold_ends $net $x
}

proc to_vdd {name k} {
    set x [diffusion $name $k]
    run vdd metal2 $x $::center_of($name) $x $::hold_vdd 0.3
}

proc to_vss {name k} {
    set x [diffusion $name $k]
    run vss metal2 $x $::center_of($name) $x $::hold_bus 0.3
}

# a diode: the diffusion's metal1 joined to the gate contacts above it
proc diode_join {name k} {
    set x [diffusion $name $k]
    set y $::gate_y_of($name)
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.08}]
}

place rise_sense sg13_hv_pmos 40.8 59.0 w 2 l 0.45 nf 1 conn_gates 1 {*}$hold_unit
place gate_diode sg13_hv_pmos 47.5 56.8 w 0.5 l 10 nf 1 conn_gates 1 {*}$hold_unit
place limit sg13_hv_pmos 49.8 [expr {$hold_top - 11.24}] w 10 l 1 nf 8 guard 0 viagate 0 topc 0 botc 1 conn_gates 1
place enables sg13_hv_pmos 63.9 59.76 w 8 l 0.45 nf 4 conn_gates 0 {*}$hold_unit
place hold_pair sg13_hv_pmos 70.3 [expr {$hold_top - 11.24}] w 10 l 1 nf 4 conn_gates 0 guard 0 viagate 0 topc 1 botc 1
place rise_diode sg13_hv_pmos 78.9 [expr {$hold_top - 3.24}] w 2 l 0.45 nf 1 conn_gates 1 {*}$hold_unit
place fall_diode sg13_hv_pmos 81.6 [expr {$hold_top - 3.24}] w 2 l 0.45 nf 1 conn_gates 1 {*}$hold_unit
place fall_sense sg13_hv_nmos 43.66 38.0 w 1 l 4 nf 1 conn_gates 1 {*}$hold_unit
place hold_sink sg13_hv_nmos 49.5 38.0 w 8 l 2 nf 4 conn_gates 1 {*}$hold_unit
place rest sg13_hv_nmos 61.0 38.0 w 7 l 0.5 nf 1 conn_gates 1 {*}$hold_unit

# rise sense: vss on the left, its source and well tap on rise_hold
to_vss rise_sense 0
to_track rise_hold [diffusion rise_sense 1] $center_of(rise_sense)
lassign $box_of(rise_sense) left bottom right top
set tap_x [expr {$right + 1.0}]
tap_strip hvnsd hvnsc [expr {$tap_x - 0.3}] [expr {$bottom + 0.3}] [expr {$tap_x + 0.3}] [expr {$top - 0.3}]
rect metal1 [diffusion rise_sense 1] [expr {$center_of(rise_sense) - 0.15}] $tap_x [expr {$center_of(rise_sense) + 0.15}]
rect nwell $left [expr {$bottom - 0.4}] [expr {$tap_x + 1.0}] [expr {$top + 0.4}]
set sense_gate_y [expr {$gate_y_of(rise_sense) + 0.15}]
via 1 3 [gate rise_sense 0] $sense_gate_y
run up_gate metal3 [gate rise_sense 0] $sense_gate_y [dict get $spine_x up_gate] $sense_gate_y
via 3 4 [dict get $spine_x up_gate] $sense_gate_y

# gate diode under the up_gate spine, its source up to vdd; the joined drain
# keeps a pad of metal2 to meet the minimum area
to_vdd gate_diode 0
diode_join gate_diode 1
rect metal2 [expr {[diffusion gate_diode 1] - 0.15}] [expr {$center_of(gate_diode) - 0.3}] [expr {[diffusion gate_diode 1] + 0.15}] [expr {$center_of(gate_diode) + 0.3}]
via 1 4 [dict get $spine_x up_gate] [expr {$gate_y_of(gate_diode) + 0.15}]

# current limit: sources up to vdd, drains down, gates entered from pbias at the left
for {set k 0} {$k <= 8} {incr k} {
    if {$k % 2 == 0} {to_vdd limit $k} else {to_track limit [diffusion limit $k] $center_of(limit)}
}
set pbias_x 47.2
run pbias metal1 $pbias_x $gate_y_of(limit) [diffusion limit 0] $gate_y_of(limit) 0.16
via 1 4 $pbias_x $gate_y_of(limit)

# enables: fall_hold on gates 0 and 1, rise_hold on gates 2 and 3, each pair
# joined on its pads' outer half and led out sideways on metal3
foreach {net k} {tail 0 limit 1 tail 2 limit 3 tail 4} {
    to_track $net [diffusion enables $k] $center_of(enables)
}
set pad_y [expr {$gate_y_of(enables) + 0.015}]
set lead_y [expr {$gate_y_of(enables) + 0.15}]
run fall_hold metal1 [gate enables 0] $pad_y [gate enables 1] $pad_y 0.23
run rise_hold metal1 [gate enables 2] $pad_y [gate enables 3] $pad_y 0.23
foreach {net k x} [list fall_hold 0 [expr {[lindex $box_of(enables) 0] - 0.75}] rise_hold 3 [expr {[lindex $box_of(enables) 2] + 0.4}]] {
    via 1 3 [gate enables $k] $lead_y
    run $net metal3 [gate enables $k] $lead_y $x $lead_y 0.3
    via 2 3 $x $lead_y
    to_track $net $x $lead_y
}

# hold pair: rest gates joined on metal3 over the top pads, miller gates to
# their shared drain on the bottom pads
foreach {net k} {side 0 tail 1 miller 2 tail 3 side 4} {
    to_track $net [diffusion hold_pair $k] $center_of(hold_pair)
}
set bottom_pad [expr {$center_of(hold_pair) - 5.22}]
rect metal1 [expr {[gate hold_pair 1] - 0.15}] [expr {$bottom_pad - 0.08}] [expr {[gate hold_pair 2] + 0.15}] [expr {$bottom_pad + 0.5}]
set rest_y [expr {$center_of(hold_pair) + 5.37}]
via 1 3 [gate hold_pair 0] $rest_y
via 1 3 [gate hold_pair 3] $rest_y
run rest metal3 [gate hold_pair 3] $rest_y [dict get $spine_x rest] $rest_y 0.3
via 3 4 [dict get $spine_x rest] $rest_y

# hold diodes
foreach {name net} {rise_diode rise_hold fall_diode fall_hold} {
    diode_join $name 0
    to_track $net [diffusion $name 0] $center_of($name)
    to_vdd $name 1
}

# well and vdd tap along the top, on the pair's top vdd run
set well_left 47.2
set well_right [expr {[lindex $box_of(fall_diode) 2] + 0.6}]
rect nwell $well_left [lindex $box_of(gate_diode) 1] $well_right [expr {$hold_vdd + 1.1}]
tap_strip hvnsd hvnsc [expr {$well_left + 0.8}] [expr {$hold_vdd - 0.3}] [expr {$well_right - 0.7}] [expr {$hold_vdd + 0.3}] 1
run vdd metal2 [expr {$pair_right + 0.5}] $hold_vdd [expr {$well_right - 0.7}] $hold_vdd 0.6

# fall sense under the down_gate spine
to_track fall_hold [diffusion fall_sense 0] $center_of(fall_sense)
to_vss fall_sense 1
via 1 4 [gate fall_sense 0] [expr {$gate_y_of(fall_sense) + 0.15}]

# Mhold_diode and Mhold_sink, Mrest
foreach k {0 2 4} {to_vss hold_sink $k}
to_track side [diffusion hold_sink 1] $center_of(hold_sink)
to_track miller [diffusion hold_sink 3] $center_of(hold_sink)
diode_join hold_sink 1
diode_join rest 0
to_vss rest 1
via 1 4 [gate rest 0] [expr {$gate_y_of(rest) + 0.15}]
run rest metal4 [dict get $spine_x rest] [expr {$center_of(rest_source) + [dict get $track_slot rest]}] [dict get $spine_x rest] [expr {$gate_y_of(rest) + 0.15}]

# substrate tap and vss bus
set bus_left [expr {[diffusion rise_sense 0] - 0.6}]
set bus_right [expr {[lindex $box_of(rest) 2] + 0.8}]
tap_strip hvpsd hvpsc $bus_left [expr {$hold_bus - 0.3}] $bus_right [expr {$hold_bus + 0.3}] 1
run vss metal2 $bus_left $hold_bus $bus_right $hold_bus 1.0

# pbias down from the array's bottom gate row, entered at the nearest gate
set nearest [gate charge_reference_b 0]
foreach x [concat $gates_of(tail_d) $gates_of(charge_reference_b)] {
    if {abs($x - $pbias_x) < abs($nearest - $pbias_x)} {set nearest $x}
}
set array_gate_y $gate_y_of(charge_reference_b)
run pbias metal4 $pbias_x $gate_y_of(limit) $pbias_x $array_gate_y 0.3
via 3 4 $pbias_x $array_gate_y
run pbias metal3 $pbias_x $array_gate_y $nearest $array_gate_y 0.4
via 1 3 $nearest $array_gate_y

# Hold capacitors: Crise under Cfall, bottom plates on vdd, top plates led out on TopMetal1
lassign [place rise_cap cap_cmim $column_left 5.0 w 26 l 26] rise_left rise_bottom rise_right rise_top
lassign [place fall_cap cap_cmim $column_left [expr {$rise_top + 2.2}] w 18 l 18] fall_left fall_bottom fall_right fall_top
rect metal5 [expr {$rise_left + 1.0}] [expr {$rise_top - 0.5}] [expr {$rise_left + 6.0}] [expr {$fall_bottom + 0.5}]
set plate_vdd_x [expr {$fall_left + 2.0}]
via 2 5 $plate_vdd_x $hold_vdd
run vdd metal5 $plate_vdd_x $hold_vdd $plate_vdd_x [expr {$fall_top - 0.5}] 1.0

set fall_plate_x [expr {($fall_left + $fall_right) / 2.0}]
set fall_plate_y [dict get $hold_tracks fall_hold]
top_via 3 $fall_plate_x $fall_plate_y
run fall_hold metal6 $fall_plate_x $fall_plate_y $fall_plate_x [expr {$fall_top - 3.0}] 2.0
dict lappend hold_ends fall_hold $fall_plate_x

set rise_plate_x [expr {$rise_right - 3.7}]
set rise_plate_y [dict get $hold_tracks rise_hold]
top_via 3 $rise_plate_x $rise_plate_y
run rise_hold metal6 $rise_plate_x $rise_plate_y $rise_plate_x [expr {$rise_top - 3.0}] 2.0
dict lappend hold_ends rise_hold $rise_plate_x

# miller up from Rz's head to its track
run miller metal4 $miller_x $miller_y $miller_x [dict get $hold_tracks miller]
via 3 4 $miller_x [dict get $hold_tracks miller]
dict lappend hold_ends miller $miller_x

# the hold's tracks
foreach {net places} $hold_ends {
    set y [dict get $hold_tracks $net]
    run $net metal3 [tcl::mathfunc::min {*}$places] $y [tcl::mathfunc::max {*}$places] $y
}

# lines of the comparators, and their spines
foreach {net places} $line_ends {
    set y [dict get $line_y $net]
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        lappend places $x
        via 3 4 $x $y
    }
    run $net metal3 [tcl::mathfunc::min {*}$places] $y [tcl::mathfunc::max {*}$places] $y
}
run stage1 metal4 [dict get $spine_x stage1] [expr {$mirror_y + 3.6}] [dict get $spine_x stage1] [dict get $line_y stage1]
run charge_copy metal4 [dict get $spine_x charge_copy] [expr {$mirror_y + 4.7}] [dict get $spine_x charge_copy] [dict get $line_y charge_copy]
run down_gate metal4 [dict get $spine_x down_gate] [expr {$mirror_y + 5.8}] [dict get $spine_x down_gate] $low_y
run up_gate metal4 [dict get $spine_x up_gate] [expr {$center_of(charge_reference_a) + [dict get $track_slot up_gate]}] [dict get $spine_x up_gate] $low_y
run reference metal4 [dict get $spine_x reference] [expr {$center_of(discharge_reference) + [dict get $track_slot reference]}] [dict get $spine_x reference] [dict get $line_y reference]

# vss spine from the mirror row's bus past the hold's bus to the line
set vss_x [dict get $spine_x vss]
run vss metal4 $vss_x $mirror_bus $vss_x [dict get $line_y vss] 1.0
via 2 4 $vss_x $mirror_bus
via 2 4 $vss_x $hold_bus

# Labels: ports, then the inner nets that the benches probe

label_net inp metal4 $inp_x $channel
label_net inn metal4 $inn_x $channel
label_net out metal3 [expr {$out_spine - 2.0}] $out_y
label_net iref metal3 $iref_x $iref_y
label_net vdd metal2 0.5 100.0
label_net vss metal4 $vss_x 50.0
label_net vdd_aux metal3 $vdd_aux_x $vdd_aux_y
label_net vss_aux metal3 $vss_aux_x $vss_aux_y
label_net vss_sink metal3 [diffusion m10 8] $supply_y
label_net stage1 metal4 [dict get $spine_x stage1] 50.0
label_net mirror metal4 [dict get $spine_x mirror] 50.0
label_net pbias metal4 $pbias_spine 100.0
label_net up_gate metal4 [dict get $spine_x up_gate] 50.0
label_net down_gate metal4 [dict get $spine_x down_gate] 50.0
label_net miller metal6 $miller_x [expr {$miller_y + 3.0}]
label_net xpair_tail metal4 [dict get $spine_x tail] 50.0
label_net xcharge_degenerated metal3 [diffusion pull_up 1] $supply_y
label_net xdischarge_degenerated metal3 [diffusion pull_down 1] $supply_y
label_net xcharge_side metal3 [diffusion hold_pair 0] [dict get $hold_tracks side]
label_net xcharge_tail metal3 [diffusion hold_pair 1] [dict get $hold_tracks tail]
label_net xcharge_rest metal4 [dict get $spine_x rest] 80.0
label_net xcharge_limit metal3 [diffusion limit 1] [dict get $hold_tracks limit]
label_net xcharge_rise_hold metal3 [diffusion rise_diode 0] [dict get $hold_tracks rise_hold]
label_net xcharge_fall_hold metal3 [diffusion fall_diode 0] [dict get $hold_tracks fall_hold]
