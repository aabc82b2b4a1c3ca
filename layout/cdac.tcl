# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac.tcl
# writes build/layout/cdac.gds, and the placement map that doc/cdac_layout.py reads

units internal
snap internal
set out build/layout
file mkdir $out

# every length below is in um, painted in internal units of 5 nm
proc nm5 {value} { return [expr {int(round($value * 200))}] }

proc place_box {x1 y1 x2 y2} {
    box values [nm5 $x1] [nm5 $y1] [nm5 $x2] [nm5 $y2]
}

proc rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    erase $layer
}

# the kit's via procedures read the box in internal units
proc via {kind x y width height} {
    place_box [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    sky130::${kind}_draw
}
proc via1 {x y} { via via1 $x $y 0.26 0.26 }
proc via2 {x y} { via via2 $x $y 0.28 0.28 }
proc via3 {x y} { via via3 $x $y 0.32 0.32 }
proc mcon {x y} { via mcon $x $y 0.17 0.17 }

proc put {cell x y} {
    getcell $cell child 0 0 parent [nm5 $x] [nm5 $y]
}

proc tag {name layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit cells
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5.5 l 5.5]
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15]

# trims keep the unit's pitch and contact side, and shrink the plate only; their sizes and the way
# each treats Magic's contact coupling inside a unit are given beside them in the schematic
set trim_size(cyetrim) 5.4
set trim_size(cofftrim) 4.35
foreach trim {cyetrim cofftrim} {
    set trim_cell($trim) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $trim_size($trim) l $trim_size($trim)]
}

# node switch
# a copy of the generator's nfet whose node-side drain is 0.265 um long instead of 0.29, the least
# that licon.11, licon.5 and poly.7 allow, because this one junction sets the droop of its node
load $nfet
flatten node_switch
load node_switch
foreach layer {ndiffc viali ndiff locali metal1} {
    cut $layer 0.075 -0.24 0.37 0.24
}
rect ndiff 0.075 -0.21 0.34 0.21
rect ndiffc 0.13 -0.15 0.3 0.15
rect locali 0.13 -0.23 0.3 0.23
rect viali 0.13 -0.15 0.3 0.15
rect metal1 0.1 -0.21 0.33 0.21

load cdac
box values 0 0 0 0

# grid
# 8.56 um across, as in the kit's own arrays; 11.2 um up, so that a 2.8 um shield strip between
# rows keeps 1.45 um from every plate (capm.11)
set pitch_x 8.56
set pitch_y 11.2
set columns 16
set gap [expr {$pitch_y / 2.0}]

# rows from the bottom: a dummy row, CZ, the X side, the Y side, a dummy row
set row_of_region(z) {1 2 3 4 5 6 7 8}
set row_of_region(x) {9 10 11 12 13}
set row_of_region(y) {14 15 16 17}
set top_row 18
set dummy_rows [list 0 $top_row]

proc column_x {column} { global pitch_x; return [expr {$column * $pitch_x}] }
proc row_y {row} { global pitch_y; return [expr {$row * $pitch_y}] }

# bottom-plate tracks on metal2 under each row
# the X rows carry twelve tracks at the closest pitch that keeps a via's metal2 clear of the next
# track; drvs sits near the middle, where the smaller Coff trim plate still reaches it
set tracks(x) {b9 b8 b7 b6 b5 drvs drvr t2 t1 t0 tn vss}
set tracks(y) {x b4 b3 b2 b1 b0 vss}
set tracks(z) {vss}
set tracks(dummy) {vss}
set track_pitch(x) 0.5
set track_pitch(y) 0.6
set track_pitch(z) 0.6
set track_pitch(dummy) 0.6

proc track_y {row region net} {
    global tracks track_pitch
    set index [lsearch -exact $tracks($region) $net]
    set count [llength $tracks($region)]
    return [expr {[row_y $row] + ($index - ($count - 1) / 2.0) * $track_pitch($region)}]
}

# half height of the metal1 shield under a row's tracks
proc shield_half {region} {
    global tracks track_pitch
    return [expr {max(2.6, ([llength $tracks($region)] - 1) / 2.0 * $track_pitch($region) + 0.35)}]
}

# common-centroid assignment
# slots pair up through the centre of their region, so a group made of pairs has its centroid
# exactly there; pairs go out from the centre and are shared among the groups in proportion
# to their size
proc centroid {rows columns pair_groups singles fixed} {
    set row_count [llength $rows]
    set centre_row [expr {($row_count - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set pairs {}
    for {set r 0} {$r < $row_count} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mirror_r [expr {$row_count - 1 - $r}]
            set mirror_c [expr {$columns - 1 - $c}]
            if {$r * $columns + $c > $mirror_r * $columns + $mirror_c} continue
            set distance [expr {hypot(($r - $centre_row) * 1.3, $c - $centre_column)}]
            lappend pairs [list $distance $r $c $mirror_r $mirror_c]
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    array set slot {}
    foreach {r c group} $fixed { set slot($r,$c) $group }

    # pairs broken by a fixed slot give single slots, filled first
    set open_singles {}
    set whole {}
    foreach pair $pairs {
        lassign $pair distance r c mirror_r mirror_c
        set a [info exists slot($r,$c)]
        set b [info exists slot($mirror_r,$mirror_c)]
        if {$a && !$b} {
            lappend open_singles [list $mirror_r $mirror_c]
        } elseif {$b && !$a} {
            lappend open_singles [list $r $c]
        } elseif {!$a && !$b} {
            lappend whole $pair
        }
    }

    # singles: listed by the caller as {group ...} for the innermost whole pairs and the broken pairs
    lassign $singles inner broken outer
    foreach position $open_singles group $broken {
        set slot([lindex $position 0],[lindex $position 1]) $group
    }
    foreach {first second} $inner {
        lassign [lindex $whole 0] distance r c mirror_r mirror_c
        set whole [lrange $whole 1 end]
        set slot($r,$c) $first
        set slot($mirror_r,$mirror_c) $second
    }
    foreach {first second} $outer {
        lassign [lindex $whole end] distance r c mirror_r mirror_c
        set whole [lrange $whole 0 end-1]
        set slot($r,$c) $first
        set slot($mirror_r,$mirror_c) $second
    }

    set total 0
    foreach {group count} $pair_groups { incr total $count; set given($group) 0 }
    set k 0
    foreach pair $whole {
        incr k
        set best ""
        foreach {group count} $pair_groups {
            set lag [expr {double($count) * $k / $total - $given($group)}]
            if {$given($group) < $count && ($best eq "" || $lag > $best_lag + 1e-9)} {
                set best $group
                set best_lag $lag
            }
        }
        incr given($best)
        lassign $pair distance r c mirror_r mirror_c
        set slot($r,$c) $best
        set slot($mirror_r,$mirror_c) $best
    }
    set result {}
    for {set r 0} {$r < $row_count} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lappend result [lindex $rows $r] $c $slot($r,$c)
        }
    }
    return $result
}

# group: top plate, bottom plate
set plates(b9) {x b9}
set plates(b8) {x b8}
set plates(b7) {x b7}
set plates(b6) {x b6}
set plates(b5) {x b5}
set plates(cr) {x drvr}
set plates(coff) {x drvs}
set plates(cofftrim) {x drvs}
set plates(b4) {y b4}
set plates(b3) {y b3}
set plates(b2) {y b2}
set plates(b1) {y b1}
set plates(b0) {y b0}
set plates(cterm) {y vss}
set plates(ca) {y x}
set plates(cye) {y vss}
set plates(cyetrim) {y vss}
set plates(t2) {x t2}
set plates(t1) {x t1}
set plates(t0) {x t0}
set plates(tn) {x tn}
set plates(cz) {z vss}
set plates(dummy) {vss vss}

# X side: 69 units and eleven dummies in 80 slots; the single units pair up with each other
# next to the centre, and the dummies take the corners
set placement [centroid $row_of_region(x) $columns \
    {b9 8 b8 4 b7 2 b6 1 cr 12 coff 2 t2 2 t1 1} \
    {{b5 cr t0 tn} {} {dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy cofftrim dummy}} {}]

# Y side: 62 units and two dummies; the bridge sits at the X end of the lowest Y row, so its bottom plate route to the
# X spine never runs under a Y plate, and a Cye unit beside it keeps every switched bottom plate off x
lappend placement {*}[centroid $row_of_region(y) $columns \
    {b4 8 b3 4 b2 2 b1 1 cye 12} \
    {{b0 cterm} {cye cye cyetrim} {dummy dummy}} {0 0 ca 0 1 ca 0 2 cye}]

foreach row $row_of_region(z) {
    for {set c 0} {$c < $columns} {incr c} { lappend placement $row $c cz }
}
foreach row $dummy_rows {
    for {set c -1} {$c <= $columns} {incr c} { lappend placement $row $c dummy }
}
foreach region {z x y} {
    foreach row $row_of_region($region) {
        lappend placement $row -1 dummy $row $columns dummy
    }
}

proc region_of {row} {
    global row_of_region
    foreach region {z x y} {
        if {[lsearch $row_of_region($region) $row] >= 0} { return $region }
    }
    return dummy
}

# units
# X and Z plates reach the channel below their row, Y plates the channel above, so no gap holds
# both an X and a Y route
set stub_side(x) -1
set stub_side(z) -1
set stub_side(y) 1
set channel_half 0.2
set left_end [expr {[column_x -1] - 4.0}]
set right_end [expr {[column_x $columns] + 3.5}]

foreach {row column group} $placement {
    set cx [column_x $column]
    set cy [row_y $row]
    set region [region_of $row]
    lassign $plates($group) top bottom
    if {[info exists trim_cell($group)]} {
        set cell $trim_cell($group)
        set size $trim_size($group)
    } else {
        set cell $unit
        set size 5.5
    }
    put $cell $cx $cy

    # bottom plate down to its track, clear of the capm edge (capm.8)
    set via_x [expr {$cx + $size / 2.0 - 0.31}]
    via2 $via_x [track_y $row $region $bottom]
    lappend track_start($row,$bottom) [expr {$via_x - 0.3}]

    if {$group eq "dummy"} {
        # top plate tied to the bottom plate's own contact strip
        rect metal4 [expr {$cx + 1.7}] [expr {$cy - 0.5}] [expr {$cx + 3.3}] [expr {$cy + 0.5}]
    } else {
        set side $stub_side($region)
        set reach [expr {$cy + $side * ($gap - $channel_half)}]
        rect metal4 [expr {$cx - 1.2}] [expr {min($cy, $reach)}] [expr {$cx - 0.2}] [expr {max($cy, $reach)}]
        lappend channel_end($row) $cx
    }
}

# spines and their shield, left of the array
set spine_left -16.0
set spine_right -15.0
set shield_left -17.5
set shield_right -13.5

# tracks, and the grounded metal1 shield under them
set bus_left 141.5
set bus_pitch 1.8
set buses {vss drvr drvs t2 t1 t0 tn b9 b8 b7 b6 b5 b4 b3 b2 b1 b0}
foreach net $buses { set bus_x($net) [expr {$bus_left + [lsearch $buses $net] * $bus_pitch}] }
set bus_right [expr {$bus_x(b0) + 1.0}]

for {set row 0} {$row <= $top_row} {incr row} {
    set region [region_of $row]
    set cy [row_y $row]
    set half [shield_half $region]
    rect metal1 $shield_left [expr {$cy - $half}] [expr {$bus_left - 0.7}] [expr {$cy + $half}]
    foreach net $tracks($region) {
        if {$net eq "x"} {
            if {$row != [lindex $row_of_region(y) 0]} continue
            set ty [track_y $row $region x]
            rect metal2 -16.2 [expr {$ty - 0.15}] [expr {[column_x 1] + 2.6}] [expr {$ty + 0.15}]
            set bridge_track_y $ty
            continue
        }
        # a track starts at its first plate, so that it passes as few gaps between plates as it can
        if {![info exists track_start($row,$net)]} continue
        set start [lindex [lsort -real $track_start($row,$net)] 0]
        set ty [track_y $row $region $net]
        rect metal2 $start [expr {$ty - 0.15}] [expr {$bus_x($net) + 1.0}] [expr {$ty + 0.15}]
        via2 [expr {$bus_x($net) + 0.5}] $ty
        lappend bus_rows($net) $ty
        if {$net eq "vss"} {
            foreach column {-1 8 16} {
                via1 [expr {[column_x $column] - 2.0}] $ty
            }
        }
    }
}
rect metal1 [expr {$bus_left - 0.7}] [expr {[row_y 0] - 2.6}] $bus_right [expr {[row_y $top_row] + 2.6}]

# bottom-plate buses on metal3, beside the array away from every top-plate route
foreach net $buses {
    set ys [lsort -real $bus_rows($net)]
    rect metal3 $bus_x($net) [expr {[lindex $ys 0] - 0.5}] [expr {$bus_x($net) + 1.0}] [expr {[lindex $ys end] + 0.5}]
    tag $net metal3 $bus_x($net) [expr {[lindex $ys 0] - 0.5}] [expr {$bus_x($net) + 1.0}] [expr {[lindex $ys 0] + 0.5}]
}

# grounded metal3 shield in every gap between rows and under the spines
for {set row 0} {$row < $top_row} {incr row} {
    set gy [expr {[row_y $row] + $gap}]
    rect metal3 $shield_left [expr {$gy - 1.4}] [expr {$bus_x(vss) + 1.0}] [expr {$gy + 1.4}]
}
rect metal3 $shield_left [expr {[row_y 0] + $gap - 1.4}] $shield_right [expr {[row_y [expr {$top_row - 1}]] + $gap + 1.4}]

# grounded metal4 strip between the X and the Y rows
set guard_y [expr {[row_y [lindex $row_of_region(x) end]] + $gap}]
rect metal4 -13.0 [expr {$guard_y - 0.5}] $right_end [expr {$guard_y + 0.5}]
foreach column {0 5 10 15} {
    via3 [expr {[column_x $column] + 4.28}] $guard_y
}

# top-plate channels and spines on metal4
foreach region {z x y} {
    set side $stub_side($region)
    set spine_low ""
    set spine_high ""
    foreach row $row_of_region($region) {
        set gy [expr {[row_y $row] + $side * $gap}]
        set last [lindex [lsort -real $channel_end($row)] end]
        rect metal4 $spine_left [expr {$gy - $channel_half}] [expr {$last - 0.2}] [expr {$gy + $channel_half}]
        if {$spine_low eq "" || $gy < $spine_low} { set spine_low $gy }
        if {$spine_high eq "" || $gy > $spine_high} { set spine_high $gy }
    }
    set spine($region) [list [expr {$spine_low - $channel_half}] [expr {$spine_high + $channel_half}]]
}

# the X spine reaches up to the bridge's bottom-plate track through a hole in the shield
lset spine(x) 1 [expr {$bridge_track_y + 0.5}]
cut metal3 -16.8 [expr {$bridge_track_y - 0.9}] -14.2 [expr {$bridge_track_y + 0.9}]
rect metal3 -16.3 [expr {$bridge_track_y - 0.4}] -14.7 [expr {$bridge_track_y + 0.4}]
via2 -16.06 $bridge_track_y
via3 -15.46 $bridge_track_y

foreach region {z x y} {
    lassign $spine($region) low high
    rect metal4 $spine_left $low $spine_right $high
    tag $region metal4 $spine_left $low $spine_right [expr {$low + 1.0}]
}

# T-switches
# M3, M2 and M1 side by side with shared guard-ring sides; M1's outer diffusion is the node
set control_x(vcm) -31.0
set control_x(sample) -29.0
set control_x(sampleb) -27.0
set switch_row(z) 4
set switch_row(x) 11
set switch_row(y) 16
set xs -23.0

foreach region {z x y} {
    set ys [row_y $switch_row($region)]
    put $nfet $xs $ys
    put $nfet [expr {$xs + 1.58}] $ys
    put node_switch [expr {$xs + 3.16}] $ys

    # the unused lower gate contacts are grown to the metal1 area rule (met1.6)
    foreach offset {0 1.58 3.16} {
        rect metal1 [expr {$xs + $offset - 0.145}] [expr {$ys - 0.72}] [expr {$xs + $offset + 0.145}] [expr {$ys - 0.37}]
    }

    # vcm: M3 right and M2 left, down to metal2
    rect metal1 [expr {$xs + 0.105}] [expr {$ys - 0.21}] [expr {$xs + 1.475}] [expr {$ys + 0.21}]
    rect metal1 [expr {$xs + 0.5}] [expr {$ys - 1.9}] [expr {$xs + 1.08}] [expr {$ys - 0.21}]
    via1 [expr {$xs + 0.78}] [expr {$ys - 1.77}]
    rect metal2 [expr {$control_x(vcm)}] [expr {$ys - 1.95}] [expr {$xs + 0.96}] [expr {$ys - 1.59}]
    via2 [expr {$control_x(vcm) + 0.5}] [expr {$ys - 1.77}]

    # mid: M2 right and M1 left, over to M3 left on metal2
    rect metal1 [expr {$xs + 1.685}] [expr {$ys - 0.21}] [expr {$xs + 3.055}] [expr {$ys + 0.21}]
    rect metal1 [expr {$xs - 0.6}] [expr {$ys - 0.21}] [expr {$xs - 0.105}] [expr {$ys + 0.21}]
    via1 [expr {$xs - 0.42}] $ys
    via1 [expr {$xs + 2.33}] $ys
    rect metal2 [expr {$xs - 0.55}] [expr {$ys - 0.18}] [expr {$xs + 2.46}] [expr {$ys + 0.18}]

    # sample on the gates of M2 and M1
    rect metal1 [expr {$xs + 1.435}] [expr {$ys + 0.37}] [expr {$xs + 3.305}] [expr {$ys + 0.6}]
    rect metal1 [expr {$xs + 2.2}] [expr {$ys + 0.37}] [expr {$xs + 2.5}] [expr {$ys + 1.9}]
    via1 [expr {$xs + 2.35}] [expr {$ys + 1.73}]
    rect metal2 $control_x(sample) [expr {$ys + 1.55}] [expr {$xs + 2.48}] [expr {$ys + 1.91}]
    via2 [expr {$control_x(sample) + 0.5}] [expr {$ys + 1.73}]

    # sampleb on the gate of M3
    rect metal1 [expr {$xs - 0.145}] [expr {$ys + 0.37}] [expr {$xs + 0.145}] [expr {$ys + 2.61}]
    via1 $xs [expr {$ys + 2.43}]
    rect metal2 $control_x(sampleb) [expr {$ys + 2.25}] [expr {$xs + 0.13}] [expr {$ys + 2.61}]
    via2 [expr {$control_x(sampleb) + 0.5}] [expr {$ys + 2.43}]

    # guard rings to the shield under the spines
    mcon [expr {$xs - 0.665}] [expr {$ys - 0.995}]
    rect metal1 [expr {$xs - 0.81}] [expr {$ys - 2.6}] [expr {$xs - 0.52}] [expr {$ys - 0.88}]
    via1 [expr {$xs - 0.665}] [expr {$ys - 2.47}]
    rect metal2 [expr {$xs - 0.8}] [expr {$ys - 2.65}] -15.0 [expr {$ys - 2.29}]
    via2 -15.3 [expr {$ys - 2.47}]

    # node: M1 right, up to metal4 and across to the spine
    rect metal1 [expr {$xs + 3.265}] [expr {$ys - 0.21}] [expr {$xs + 4.21}] [expr {$ys + 0.21}]
    via1 [expr {$xs + 4.03}] $ys
    via2 [expr {$xs + 3.99}] $ys
    rect metal3 [expr {$xs + 3.75}] [expr {$ys - 0.3}] [expr {$xs + 4.77}] [expr {$ys + 0.3}]
    via3 [expr {$xs + 4.51}] $ys
    rect metal4 [expr {$xs + 4.3}] [expr {$ys - 0.5}] $spine_right [expr {$ys + 0.5}]
}

# control lines
set low [expr {[row_y $switch_row(z)] - 2.5}]
set high [expr {[row_y $switch_row(y)] + 3.0}]
foreach net {vcm sample sampleb} {
    rect metal3 $control_x($net) $low [expr {$control_x($net) + 1.0}] $high
    tag $net metal3 $control_x($net) $low [expr {$control_x($net) + 1.0}] [expr {$low + 1.0}]
}

# placement map for the layout plot
set map [open $out/cdac_placement.txt w]
foreach {row column group} $placement {
    puts $map [format "%s %.2f %.2f" $group [column_x $column] [row_y $row]]
}
close $map

select top cell
gds write $out/cdac.gds
quit -noprompt
