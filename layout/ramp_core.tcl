# device sizes in um, as in the schematics: w and l, and the load resistor's segment count
set size(mirror)      {1 8}
set size(cascode)     {0.5 1}
set size(bias_unit)   {2 2}
set size(pair)        {2 1}
set size(pair_load)   {5 4}
set size(stage)       {2 2}
set size(sink)        {0.15 10}
set size(wide_sink)   {1.2 10}
set size(degeneration) {0.15 20}
set size(follower)    {0.5 2}
set size(shunt)       {1 1}
set size(tail_switch) {2 0.5}
set size(join)        {4 0.13}
set size(output_p)    {1 0.3}
set size(medium_p)    {0.3 0.5}
set size(small_p)     {0.15 0.5}
set size(park_p)      {0.15 0.13}
set size(wide_n)      {0.3 0.13}
set size(small_n)     {0.15 0.13}
set size(reset)       {1.5 0.45}
set size(ramp_cap)    25.31
set size(load_res)    {0.5 35 16}

set output build/layout/ramp_core.gds
if {[info exists env(RAMP_CORE_GDS)]} {set output $env(RAMP_CORE_GDS)}

# grid and routing pitch
set pitch 0.5
set bus_pitch 0.5
set device_gap 0.7

proc q {value} {return [format %.3f [expr {round($value * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry} return
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via {layer x y {half 0.1}} {
    set x [q $x]
    set y [q $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    set x [q $x]
    set y [q $y]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    via via1 $x $y
}

proc place {cell x y} {
    global dry
    if {$dry} return
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0
}

# kit devices, one cell for each size, with the pins found from the generator's labels
proc device_cell {model w l} {
    global cells
    set key "$model $w $l"
    if {[info exists cells($key)]} {return $cells($key)}
    set name [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 m 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0]
    load $name
    set cell [dict create name $name]
    foreach pin {D S G} {
        findlabel $pin
        lassign [box values] x y
        dict set cell $pin [list $x $y]
    }
    set contact [expr {max($w - 0.14, 0.16)}]
    lassign [dict get $cell S] sx sy
    dict set cell pad_bottom [expr {$sy - $contact / 2.0}]
    dict set cell half [expr {abs($sx) + 0.15}]
    dict set cell gate_top [expr {[lindex [dict get $cell G] 1] + 0.08}]
    select top cell
    erase labels
    load ramp_core
    set cells($key) $cell
    return $cell
}

# a terminal is wired by a metal2 stub into the channel below (down) or above (up) its row.
# sources and drains go down, gates up.
set pin_direction down

proc terminal {net direction x y} {
    global terminals row_name
    lappend terminals [list $row_name $direction $net [q $x] [q $y]]
}

proc reach {y} {
    global row_height row_base
    set row_height [expr {max($row_height, $y - $row_base)}]
}

# one device with the lower left corner of its diffusion at (x, base); returns its right edge.
# pins on the row's rail are strapped to it in metal1, a dummy's gate to its source. a
# thick-oxide device stands higher, because its oxide must clear the tap strip by 0.27 um, and
# the nmos oxide reaches further below its diffusion.
proc device {model w l drain gate source x base {rail vdd} {drain_direction ""} {gate_direction up}} {
    global pin_direction
    set cell [device_cell $model $w $l]
    set half [dict get $cell half]
    set lift [expr {$model eq "sg13_hv_nmos" ? 0.45 : [string match *hv* $model] ? 0.35 : 0.0}]
    set origin_x [q [expr {$x + $half}]]
    set origin_y [q [expr {$base + $lift - [dict get $cell pad_bottom] + 0.07}]]
    place [dict get $cell name] $origin_x $origin_y
    set pad_bottom [expr {$origin_y + [dict get $cell pad_bottom]}]
    foreach pin {D S} net [list $drain $source] {
        set px [expr {$origin_x + [lindex [dict get $cell $pin] 0]}]
        if {$net eq $rail} {
            rect m1 [expr {$px - 0.13}] [expr {$base - 0.5}] [expr {$px + 0.13}] [expr {$pad_bottom + 0.05}]
        } else {
            rect m1 [expr {$px - 0.13}] [expr {$pad_bottom - 0.3}] [expr {$px + 0.13}] [expr {$pad_bottom + 0.05}]
            via1 $px [expr {$pad_bottom - 0.15}]
            set direction $pin_direction
            if {$pin eq "D" && $drain_direction ne ""} {set direction $drain_direction}
            terminal $net $direction $px [expr {$pad_bottom - 0.15}]
        }
    }
    set gx [expr {$origin_x + [lindex [dict get $cell G] 0]}]
    set gate_top [expr {$origin_y + [dict get $cell gate_top]}]
    if {$gate eq $rail} {
        set sx [expr {$origin_x + [lindex [dict get $cell S] 0]}]
        rect m1 $gx [expr {$gate_top - 0.16}] [expr {$sx + 0.13}] $gate_top
        rect m1 [expr {$sx - 0.13}] $pad_bottom [expr {$sx + 0.13}] $gate_top
        reach $gate_top
    } else {
        rect m1 [expr {$gx - 0.13}] [expr {$gate_top - 0.05}] [expr {$gx + 0.13}] [expr {$gate_top + 0.3}]
        via1 $gx [expr {$gate_top + 0.15}]
        terminal $gate $gate_direction $gx [expr {$gate_top + 0.15}]
        reach [expr {$gate_top + 0.3}]
    }
    return [expr {$x + 2 * $half}]
}

# a row of devices from a list of {model size drain gate source}, dummies as {dummy model size}
proc devices {list x base rail} {
    global size device_gap
    set last ""
    foreach spec $list {
        if {[lindex $spec 0] eq "dummy"} {
            lassign $spec - model kind
            set nets [list $rail $rail $rail]
        } else {
            lassign $spec model kind drain gate source
            set nets [list $drain $gate $source]
        }
        if {$last ne "" && [string match *hv* $last] != [string match *hv* $model]} {
            set x [expr {$x + 1.2}]
        }
        set last $model
        lassign $size($kind) w l
        set x [expr {[device $model $w $l {*}$nets $x $base $rail] + $device_gap}]
    }
    return $x
}

# tap strip: ntap in the well, ptap in the substrate
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set diffusion nsd; set contact nsc} else {set diffusion psd; set contact psc}
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# channels
# a track is a metal3 line for one net, and every stub of that net lands on it with via2.
# the ramp, the held level, the reference pin, the follower's output and the comparator's
# slow nodes get a free track on each side, and the ramp runs on metal4, to keep their
# capacitance and coupling low. the ramp's bus is the innermost, so no other track crosses it,
# and the comparator's follow.
set terminals {}
set tracks {}
set quiet {ramp hold fold iref stage1 mirror stage2}
set metal4_nets {ramp}

proc channel_nets {row direction} {
    global terminals
    set nets {}
    foreach t $terminals {
        lassign $t name dir net
        if {$name eq $row && $dir eq $direction && $net ni $nets} {lappend nets $net}
    }
    return $nets
}

proc channel_height {row direction} {
    global pitch quiet
    set count 0
    foreach net [channel_nets $row $direction] {incr count [expr {$net in $quiet ? 3 : 1}]}
    return [expr {0.5 + $pitch * $count}]
}

proc channel {row direction y} {
    global tracks pitch quiet
    set y [expr {$y + 0.3}]
    foreach net [channel_nets $row $direction] {
        if {$net in $quiet} {set y [expr {$y + $pitch}]}
        lappend tracks [list $row $direction $net [q $y]]
        set y [expr {$y + $pitch}]
        if {$net in $quiet} {set y [expr {$y + $pitch}]}
    }
}

# rows
# a row is drawn twice: a dry pass finds the nets of its lower channel, then the real pass
# puts it above that channel. each row stands on a tap strip that is its rail.
set rails {}
set row_top 0.0
set dry 0

proc row {name kind body} {
    global dry row_name row_base row_height row_top terminals rails
    set row_name $name
    set before $terminals
    set dry 1
    set row_base 0.0
    set row_height 0.0
    {*}$body 0.0
    set base [expr {$row_top + [channel_height $name down] + 1.0}]
    set terminals $before
    set dry 0
    set row_base $base
    set row_height 0.0
    lassign [{*}$body $base] left right
    global row_right
    set row_right($name) $right
    channel $name down $row_top
    set rail_top [expr {$base - 0.45}]
    set rail [list $left [expr {$rail_top - 0.35}] $right $rail_top]
    tap $kind {*}$rail
    lappend rails [list $name $kind {*}$rail]
    set top [expr {$base + $row_height}]
    set row_top [expr {$top + [channel_height $name up]}]
    channel $name up $top
    return $rail
}

# mirror array
# reference 100 units (R), main leg 84 (M), trim legs T0 to T4, the bias line's 50 units (B)
# and dummies (D), common-centroid about the middle of row 6, with a ring of dummies. rows 5
# and 7 are equal and each is symmetric, row 6 is symmetric, the other rows hold one leg each.
proc array_pattern {row} {
    set middle {T0 T1 T2 T3 T2 T3 T4 T3 T4 T3 T4}
    set mixed  {T4 R B T4 R D R T4 B R D}
    switch $row {
        0 - 12 {return [lrepeat 21 B]}
        1 - 3 - 9 - 11 {return [lrepeat 21 R]}
        2 - 4 - 8 - 10 {return [lrepeat 21 M]}
        5 - 7 {set half $mixed}
        6 {set half $middle}
    }
    return [concat [lreverse [lrange $half 1 end]] $half]
}

proc unit {kind x base} {
    global size
    lassign $size(mirror) w l
    switch -glob $kind {
        D {device sg13_lv_pmos $w $l vdd vdd vdd $x $base}
        B {device sg13_lv_pmos $w $l vbn vbp vdd $x $base}
        R {device sg13_lv_pmos $w $l refx vbp vdd $x $base}
        M {device sg13_lv_pmos $w $l mainx vbp vdd $x $base}
        T* {device sg13_lv_pmos $w $l x[string index $kind 1] vbp vdd $x $base}
    }
}

# thick-oxide cascodes, grouped by leg in dense rows at the foot of the array inside its ring.
# a cascode in every unit would spread the ramp over 1.5 mm of wire and 0.18 pF, so the ramp's
# 115 cascodes share two rows next to the comparator and the capacitor. only the ramp and the
# reference pin rise into the channel above, every other pin falls into the one below.
proc cascode_row {groups base} {
    global device_gap size
    set x 1.2
    foreach {count drain gate source} $groups {
        set rise [expr {$drain in {ramp iref} ? "up" : "down"}]
        for {set i 0} {$i < $count} {incr i} {
            set x [device sg13_hv_pmos {*}$size(cascode) $drain $gate $source $x $base vdd $rise down]
            set x [expr {$x + $device_gap}]
        }
    }
    return [list 0.0 $x]
}

proc trim_cascodes {side} {
    set groups {}
    for {set bit 0} {$bit < 5} {incr bit} {
        if {$side eq "ramp"} {
            lappend groups [expr {1 << $bit}] ramp ramp$bit x$bit
        } else {
            lappend groups [expr {1 << $bit}] vss dump$bit x$bit
        }
    }
    return $groups
}

# the units sit 0.72 um apart, 23 to a row with the dummy columns
set array_left 0.0

proc array_pitch {} {
    global size
    return [expr {2 * [dict get [device_cell sg13_lv_pmos {*}$size(mirror)] half] + 0.72}]
}

proc array_row {kinds base} {
    global array_left array_right
    set cell_pitch [array_pitch]
    set x [expr {$array_left + 1.2}]
    foreach kind $kinds {
        unit $kind $x $base
        set x [expr {$x + $cell_pitch}]
    }
    return [list $array_left $array_right]
}

# bias and comparator units: the second stage's load and the bias diode first, next to the
# comparator, then the two tail halves interleaved
proc units_row {base} {
    set plus {sg13_lv_pmos bias_unit tailp vbc vdd}
    set minus {sg13_lv_pmos bias_unit tailm vbc vdd}
    set load {sg13_lv_pmos bias_unit stage2 vbc vdd}
    set list [list {dummy sg13_lv_pmos bias_unit} $load $load {sg13_lv_pmos bias_unit vbc vbc vdd}]
    lappend list $load $load $load
    for {set i 0} {$i < 5} {incr i} {lappend list $plus $minus $minus $plus}
    lappend list {dummy sg13_lv_pmos bias_unit}
    set right [devices $list 0.0 $base vdd]
    global capacitor_right
    reference_block [expr {max($right, $capacitor_right) + 4.0}] [expr {$base + 2.0}]
    return [list 0.0 $right]
}

# comparator input pair: a cross-coupled quad over two rows, with dummies
proc pair_row_a {base} {
    set list {
        {dummy sg13_lv_pmos pair}
        {sg13_lv_pmos pair mirror ramp sourcep}
        {sg13_lv_pmos pair stage1 hold sourcem}
        {dummy sg13_lv_pmos pair}
        {sg13_lv_pmos tail_switch sourcep pd tailp}
        {sg13_lv_pmos join sourcep ramp_reset sourcem}
        {sg13_lv_pmos tail_switch sourcem pd tailm}
        {sg13_lv_pmos medium_p tailp pdb vdd}
        {sg13_lv_pmos medium_p tailm pdb vdd}
        {sg13_lv_pmos medium_p pdb pd vdd}
        {sg13_lv_pmos medium_p stage2 pdb vdd}
        {sg13_lv_pmos output_p cmp stage2 vdd}
    }
    set right [devices $list 0.0 $base vdd]
    global row_right capacitor_right
    set x [expr {max($right, $row_right(pair_b)) + 4.0}]
    set capacitor_right [capacitor_block $x [expr {$base + 2.0}]]
    return [list 0.0 $right]
}

proc pair_row_b {base} {
    set list {
        {dummy sg13_lv_pmos pair}
        {sg13_lv_pmos pair stage1 hold sourcem}
        {sg13_lv_pmos pair mirror ramp sourcep}
        {dummy sg13_lv_pmos pair}
        {sg13_lv_pmos small_p pdn_source pd vdd}
        {sg13_lv_pmos park_p vbp pdn_source vdd}
        {sg13_lv_pmos shunt vbp fold vdd}
        {sg13_lv_pmos small_p pdn_bias pd vdd}
        {sg13_lv_pmos small_p vbc pdn_bias vdd}
        {sg13_lv_pmos small_p cptop pd vdd}
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend list [list sg13_lv_pmos small_p bitn$bit trim$bit vdd]
        lappend list [list sg13_lv_pmos small_p ramp$bit trim$bit vdd]
        lappend list [list sg13_lv_pmos small_p dump$bit bitn$bit vdd]
    }
    return [list 0.0 [devices $list 0.0 $base vdd]]
}

# every nmos device in one row: the comparator's first to keep its nodes short, then the
# power-down switches, parking devices, trim steering, the long sinks and the cascode line's
# follower
proc nmos_row {base} {
    set list {
        {sg13_lv_nmos small_n mirror pd vss}
        {sg13_lv_nmos small_n stage1 pd vss}
        {sg13_lv_nmos small_n stage1 ramp_reset vss}
        {sg13_lv_nmos pair_load mirror mirror vss}
        {sg13_lv_nmos pair_load stage1 mirror vss}
        {sg13_lv_nmos stage drain2 stage1 vss}
        {sg13_lv_nmos wide_n stage2 pdb drain2}
        {sg13_lv_nmos wide_n cmp stage2 vss}
        {sg13_lv_nmos small_n sourcep pd vss}
        {sg13_lv_nmos small_n sourcem pd vss}
        {sg13_lv_nmos small_n pdb pd vss}
        {sg13_lv_nmos small_n pdn_source pd vss}
        {sg13_lv_nmos small_n loadb pdn_source vss}
        {sg13_lv_nmos small_n pdn_bias pd vss}
        {sg13_lv_nmos small_n vbn pd vss}
        {sg13_lv_nmos small_n vbc pdn_bias bcs}
        {sg13_lv_nmos small_n bcs pd vss}
        {sg13_lv_nmos small_n cptop pd vss}
        {sg13_lv_nmos small_n vcp pd vss}
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend list [list sg13_lv_nmos small_n bitn$bit trim$bit vss]
        lappend list [list sg13_lv_nmos wide_n ramp$bit trim$bit vcp]
        lappend list [list sg13_lv_nmos wide_n dump$bit bitn$bit vcp]
    }
    lappend list {sg13_lv_nmos sink vbn vbn vss}
    lappend list {*}[lrepeat 9 {sg13_lv_nmos sink bcs vbn vss}]
    lappend list {sg13_lv_nmos wide_sink vcp vbn cpsource}
    lappend list {sg13_hv_nmos degeneration cpsource pdn_bias vss}
    lappend list {sg13_hv_nmos cascode cptop vbp vcp}
    return [list -0.5 [devices $list 0.0 $base vss]]
}

# two blocks hang below a row, right of the narrower rows under it, and every pin of a block
# rises into that row's upper channel. the ramp capacitor and its reset switch hang from the
# upper pair row. the follower, its load resistor and its own well hang from the units row,
# whose upper channel carries only bias lines, because the reset edge coupled into the
# follower's output pushes the mirror's gate line up by about 30 mV at every ramp release.
proc resistor_cell {w l} {
    global cells
    if {[info exists cells(rhigh)]} {return $cells(rhigh)}
    set name [magic::gencell_makecell sg13g2::rhigh w $w l $l nx 1 m 1 guard 0 bar 0 vias 0]
    load $name
    findlabel R1
    lassign [box values] x y
    set cell [dict create name $name head $y]
    select top cell
    erase labels
    load ramp_core
    set cells(rhigh) $cell
    return $cell
}

proc stack {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via4 $x $y
}

proc ptap_pin {x y} {
    tap p $x $y [expr {$x + 0.4}] [expr {$y + 0.5}]
    via1 [expr {$x + 0.2}] [expr {$y + 0.25}]
    terminal vss up [expr {$x + 0.2}] [expr {$y + 0.25}]
}

proc capacitor_block {x top} {
    global size pin_direction
    set pin_direction up

    # ramp capacitor, both plates taken out at its top edge
    set side $size(ramp_cap)
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    if {!$::dry} {
        load $cap
        select top cell
        erase labels
        load ramp_core
    }
    set plate [expr {$side / 2.0 + 0.6}]
    set cx [q [expr {$x + $plate}]]
    set cy [q [expr {$top - 3.0 - $plate}]]
    place $cap $cx $cy
    set pin_y [expr {$top - 1.3}]
    rect m6 [expr {$cx - 1.0}] [expr {$cy + $plate - 2.0}] [expr {$cx + 1.0}] [expr {$top - 0.5}]
    rect m5 [expr {$cx - 0.45}] [expr {$pin_y - 0.45}] [expr {$cx + 0.45}] [expr {$pin_y + 0.45}]
    via via5 $cx $pin_y 0.31
    stack $cx $pin_y
    terminal ramp up $cx $pin_y
    set bx [expr {$cx + 8.0}]
    rect m5 [expr {$bx - 1.0}] [expr {$cy + $plate - 0.1}] [expr {$bx + 1.0}] [expr {$pin_y + 0.45}]
    stack $bx $pin_y
    terminal vss up $bx $pin_y

    # reset switch beside the top plate's pin
    lassign $size(reset) w l
    set sx [expr {$x + 2 * $plate + 1.5}]
    set base [expr {$top - 4.0}]
    set right [device sg13_hv_nmos $w $l ramp ramp_reset vss $sx $base none]
    ptap_pin [expr {$right + 0.8}] $base
    set pin_direction down
    return [expr {$right + 1.2}]
}

proc reference_block {x top} {
    global size pin_direction
    set pin_direction up

    # load resistor, its two ends at the top
    lassign $size(load_res) w l segments
    set resistor [resistor_cell $w $l]
    set rx0 [expr {$x + 2.0}]
    set oy [q [expr {$top - 1.0 - [dict get $resistor head]}]]
    set high [expr {$oy + [dict get $resistor head]}]
    set low [expr {$oy - [dict get $resistor head]}]
    for {set i 0} {$i < $segments} {incr i} {
        set rx [expr {$rx0 + $i * 1.0}]
        place [dict get $resistor name] $rx $oy
        if {$i > 0} {
            set y [expr {$i % 2 ? $low : $high}]
            rect m1 [expr {$rx - 1.23}] [expr {$y - 0.145}] [expr {$rx + 0.23}] [expr {$y + 0.145}]
        }
    }
    ptap_pin $x [expr {$low - 1.0}]
    foreach i [list 0 [expr {$segments - 1}]] net {fold loadb} {
        set rx [expr {$rx0 + $i * 1.0}]
        rect m1 [expr {$rx - 0.13}] $high [expr {$rx + 0.13}] [expr {$high + 0.45}]
        via1 $rx [expr {$high + 0.3}]
        terminal $net up $rx [expr {$high + 0.3}]
    }

    # follower, its well tied to its source
    lassign $size(follower) w l
    set fx [expr {$rx0 + $segments * 1.0 + 2.0}]
    set base [expr {$top - 4.0}]
    set right [device sg13_lv_pmos $w $l fold iref vbp $fx $base none]
    rect nwell [expr {$fx - 0.6}] [expr {$base - 0.9}] [expr {$right + 1.4}] [expr {$base + 1.8}]
    tap n [expr {$right + 0.6}] $base [expr {$right + 1.0}] [expr {$base + 0.5}]
    rect m1 [expr {$right - 0.3}] [expr {$base + 0.07}] [expr {$right + 1.0}] [expr {$base + 0.43}]
    set pin_direction down
}

# a failure must not leave an old layout behind
file delete -force $output

# floorplan, from the bottom: nmos row, pmos rows with the capacitor and reference blocks,
# cascodes, mirror array
if {[catch {
    drc off
    snap internal
    load ramp_core

    row nmos p nmos_row
    set pmos_rails [list [row pair_b n pair_row_b] [row pair_a n pair_row_a] [row units n units_row]]
    set array_right [expr {$array_left + 1.2 + 23 * [array_pitch] + 0.13}]
    set array_bottom [lindex [row cascodes_main n [list cascode_row {84 ramp vcp mainx}]] 1]
    row cascodes_trim n [list cascode_row [concat [trim_cascodes ramp] [trim_cascodes dump]]]
    row cascodes_reference_a n [list cascode_row {50 iref vcp refx}]
    row cascodes_reference_b n [list cascode_row {50 iref vcp refx}]
    row array_-1 n [list array_row [lrepeat 23 D]]
    for {set r 0} {$r <= 12} {incr r} {
        row array_$r n [list array_row [list D {*}[array_pattern $r] D]]
    }
    row array_13 n [list array_row [lrepeat 23 D]]

    # n-tap ring of the array, and the well over every pmos row, each as wide as its row
    set ring_top [expr {$row_top + 0.2}]
    tap n $array_left $ring_top $array_right [expr {$ring_top + 0.35}]
    tap n $array_left $array_bottom [expr {$array_left + 0.35}] [expr {$ring_top + 0.35}]
    tap n [expr {$array_right - 0.35}] $array_bottom $array_right [expr {$ring_top + 0.35}]
    set row_top [expr {$ring_top + 0.35}]
    rect nwell [expr {$array_left - 0.4}] [expr {$array_bottom - 0.3}] [expr {$array_right + 0.4}] [expr {$ring_top + 0.65}]
    set tops [lmap rail [lrange $pmos_rails 1 end] {expr {[lindex $rail 1] - 0.3}}]
    foreach rail $pmos_rails well_top [concat $tops [expr {$array_bottom - 0.3}]] {
        lassign $rail left bottom right
        rect nwell [expr {$array_left - 0.4}] [expr {$bottom - 0.3}] [expr {$right + 0.6}] $well_top
    }

    # buses
    # a net whose tracks lie in more than one channel, a port and the ramp get a metal2 bus on the
    # left, and their tracks run to it.
    set ports {iref hold cmp ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss}
    set channels_of [dict create]
    foreach track $tracks {
        lassign $track row direction net
        dict lappend channels_of $net "$row $direction"
    }
    set bus_nets {ramp}
    set comparator {stage1 mirror drain2 stage2 sourcep sourcem tailp tailm}
    foreach net [concat $comparator $ports [dict keys $channels_of]] {
        if {$net in $bus_nets || ($net ni $ports && ![dict exists $channels_of $net])} continue
        if {$net in $ports || [llength [lsort -unique [dict get $channels_of $net]]] > 1} {
            lappend bus_nets $net
        }
    }
    set slot 1
    foreach net $bus_nets {
        set bus_x($net) [expr {-2.0 - $slot * $bus_pitch}]
        set bus_ys($net) {}
        incr slot [expr {$net in $quiet ? 2 : 1}]
    }
    set ring_left [expr {-2.0 - ($slot + 3) * $bus_pitch}]

    # tracks and stubs
    foreach track $tracks {
        lassign $track row direction net y
        set xs {}
        foreach t $terminals {
            lassign $t trow tdirection tnet x ty
            if {$trow ne $row || $tdirection ne $direction || $tnet ne $net} continue
            lappend xs $x
            rect m2 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.15}]
            via via2 $x $y
            if {$net in $metal4_nets} {
                rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                via via3 $x $y
            }
        }
        set xs [lsort -real $xs]
        set x1 [lindex $xs 0]
        if {[info exists bus_x($net)]} {
            set x1 $bus_x($net)
            if {$net ni $metal4_nets} {via via2 $x1 $y}
            lappend bus_ys($net) $y
        }
        set layer [expr {$net in $metal4_nets ? "m4" : "m3"}]
        rect $layer [expr {$x1 - 0.15}] [expr {$y - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.1}]
    }

    # rails to their buses, the substrate rails on to the p-tap ring
    foreach rail $rails {
        lassign $rail name kind x1 y1 x2 y2
        set net [expr {$kind eq "n" ? "vdd" : "vss"}]
        set y [expr {($y1 + $y2) / 2.0}]
        set end [expr {$net eq "vss" ? $ring_left : $bus_x($net) - 0.15}]
        rect m1 $end $y1 $x1 $y2
        via1 $bus_x($net) $y
        lappend bus_ys($net) $y
    }

    foreach net $bus_nets {
        set ys [lsort -real $bus_ys($net)]
        set x $bus_x($net)
        set layer [expr {$net in $metal4_nets ? "m4" : "m2"}]
        rect $layer [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.8}]
        set top($net) [expr {[lindex $ys end] + 0.5}]
    }

    # p-tap ring around the core
    select top cell
    lassign [box values] x1 y1 x2 y2
    set x1 $ring_left
    set y1 [expr {$y1 - 1.5}]
    set x2 [expr {$x2 + 1.5}]
    set y2 [expr {$y2 + 1.5}]
    tap p $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap p [expr {$x2 - 0.5}] $y1 $x2 $y2
    tap p $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap p $x1 [expr {$y2 - 0.5}] $x2 $y2

    # port labels on the buses, and the ramp named for probing
    foreach net [concat $ports ramp] {
        set x $bus_x($net)
        set y $top($net)
        box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
        label $net c [expr {$net in $metal4_nets ? "metal4" : "metal2"}]
        if {$net in $ports} {
            select area labels
            port make
            select clear
        }
    }
} message]} {
    puts stderr "ramp_core: $message"
    exit 1
}

file mkdir [file dirname $output]
gds write $output
quit -noprompt
