namespace eval orcham {
    # width of each plate driver and the x of its output pad, for the pin plan,
    # and the least gap between two drivers, which keeps the vias of their
    # input lines apart
    variable driver_width {d 3.0 r 2.2}
    variable driver_pad {d 0.79 r 1.69}
    variable driver_gap 0.1
}

# CAPACITOR ARRAY
# cap_array cell
# | width    | height    | area        |
# |----------|-----------|-------------|
# | 41.86 um | 47.765 um | 1999.4 um2  |
# The origin is the lower left corner of the cell.
#
# PINS
# | pin              | layer  | edge   | x (um)                   | y (um)           |
# |------------------|--------|--------|--------------------------|------------------|
# | fg               | metal4 | right  | 39.86 to 41.86           | 30.065 to 32.065 |
# | VSS              | metal4 | left   | 0 to 1.405               | 30.56 to 31.57   |
# | bd[*], br[*], bo | metal3 | bottom | centre +/- 0.165 (below) | 0 to 0.8         |
#
# | centre | pin    | centre | pin    | centre | pin    | centre | pin    |
# |--------|--------|--------|--------|--------|--------|--------|--------|
# |   7.84 | bd[10] |   8.56 | br[8]  |   9.28 | bd[13] |  10.00 | br[3]  |
# |  10.72 | br[0]  |  11.44 | bd[15] |  12.16 | bd[2]  |  12.88 | br[12] |
# |  13.60 | bd[0]  |  14.32 | br[4]  |  15.04 | bd[6]  |  15.76 | br[10] |
# |  16.48 | br[13] |  17.20 | bd[9]  |  17.92 | bd[3]  |  18.64 | br[9]  |
# |  19.36 | bd[5]  |  20.08 | bo     |  20.80 | br[5]  |  21.52 | bd[7]  |
# |  22.24 | bd[12] |  22.96 | br[1]  |  23.68 | br[14] |  24.40 | bd[14] |
# |  25.12 | br[6]  |  25.84 | bd[11] |  26.56 | bd[4]  |  27.28 | br[11] |
# |  28.00 | br[7]  |  28.72 | bd[1]  |  30.04 | br[2]  |  31.11 | bd[8]  |
#
# SITE MAP
# Rows top first, columns left to right. The two sub-units of each unit are
# point-symmetric about bo, and data and reference units alternate as a
# checkerboard. A ring of dummy sub-units, both plates on VSS, surrounds
# the array at the same pitch (4.5 um across, 3.0 um up).
#
#   row 8 | bd[10] br[3]  bd[6]  br[5]  bd[11] br[2]  bd[8]
#   row 7 | br[8]  bd[13] br[12] bd[3]  br[14] bd[1]  br[7]
#   row 6 | bd[2]  br[0]  bd[0]  br[9]  bd[14] br[11] bd[4]
#   row 5 | br[10] bd[15] br[4]  bd[5]  br[6]  bd[12] br[1]
#   row 4 | bd[9]  br[13] bd[7]  bo     bd[7]  br[13] bd[9]
#   row 3 | br[1]  bd[12] br[6]  bd[5]  br[4]  bd[15] br[10]
#   row 2 | bd[4]  br[11] bd[14] br[9]  bd[0]  br[0]  bd[2]
#   row 1 | br[7]  bd[1]  br[14] bd[3]  br[12] bd[13] br[8]
#   row 0 | bd[8]  br[2]  bd[11] br[5]  bd[6]  br[3]  bd[10]

proc orcham::draw_cap_array {} {
    # SITE MAP
    set site_map {
        {d10 r3  d6  r5  d11 r2  d8 }
        {r8  d13 r12 d3  r14 d1  r7 }
        {d2  r0  d0  r9  d14 r11 d4 }
        {r10 d15 r4  d5  r6  d12 r1 }
        {d9  r13 d7  o   d7  r13 d9 }
        {r1  d12 r6  d5  r4  d15 r10}
        {d4  r11 d14 r9  d0  r0  d2 }
        {r7  d1  r14 d3  r12 d13 r8 }
        {d8  r2  d11 r5  d6  r3  d10}
    }

    # GRID
    set columns 7
    set rows 9
    set pitch_x 4.5
    set pitch_y 3.0

    # Sub-unit as drawn by the generator, relative to its lower left corner:
    # metal3 plate 3.26 x 1.8, capm 0.2 to 1.6 on both axes, top plate metal4
    # 0.395 to 1.405, bottom plate via3 and metal4 stub at x 2.76 to 3.24.
    set unit_w 3.26
    set unit_h 1.8

    # Bottom plate lines run on metal2 under the plates, one slot a row.
    # A via2 must keep 0.1 um from capm and off the stub's via3, so it lands
    # on slot 5, 6 or 7 and jogs to its row's slot, clear of the lines from
    # higher rows. Even and odd rows hold opposite kinds in every column, so
    # they keep to the two ends of the slot range, and only three neighbouring
    # pairs of lines swing against each other, all of them short.
    set slot_x0 0.16
    set slot_pitch 0.36
    set row_slot {5 4 3 6 2 7 1 8 0}
    set row_via  {5 5 5 6 5 7 5 7 5}

    # fg line in the gap left of each array column, and one more right of
    # the last, so that every plate sees fg on both sides
    set fg_x0 -0.77
    set fg_x1 -0.47

    set pin_pitch 0.72
    variable driver_width
    variable driver_pad
    variable driver_gap
    # the first driver keeps inside the core's left edge, 1 um left of the array
    set pin_left [expr {-1.0 + max([dict get $driver_pad d], [dict get $driver_pad r])}]
    set fan_base 1.3
    set fan_pitch 0.46
    set track_pitch 0.66
    set track_clear 1.2

    # LOCAL HELPERS
    set rect {{layer x0 y0 x1 y1} {
        box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
        paint $layer
    }}
    set via2 {{rect x y} {
        apply $rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        apply $rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        apply $rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }}
    set via1 {{rect x y} {
        apply $rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        apply $rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        apply $rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }}
    set pin {{name layer x0 y0 x1 y1} {
        box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
        label $name c $layer
        port make
    }}

    # UNITS AND NETS
    set sites {}
    set r $rows
    foreach row_text $site_map {
        incr r -1
        set c 0
        foreach token $row_text {
            switch -glob $token {
                d* {set net "bd\[[string range $token 1 end]\]"}
                r* {set net "br\[[string range $token 1 end]\]"}
                o  {set net bo}
            }
            dict lappend sites $net [list $c $r]
            incr c
        }
    }
    dict for {net places} $sites {
        set count [expr {$net eq "bo" ? 1 : 2}]
        if {[llength $places] != $count} {
            error "cap_array: $net has [llength $places] sub-units"
        }
        if {$count == 2} {
            lassign $places first second
            if {[lindex $first 0] + [lindex $second 0] != $columns - 1
                    || [lindex $first 1] + [lindex $second 1] != $rows - 1} {
                error "cap_array: $net is not point-symmetric"
            }
        }
    }

    # LINE PLAN
    # The two sub-units of a net meet on a channel track. The upper one has
    # the longer line in the array, so the branch to the pin leaves from the
    # upper line itself, or from a drop in a column gap (where the channel
    # has room) if that brings the two path lengths closer.
    set line_x {}
    set upper {}
    set joins {}
    set spans {}
    dict for {net places} $sites {
        set ordered [lsort -command {apply {{a b} {
            expr {[lindex $a 1] != [lindex $b 1]
                  ? [lindex $a 1] - [lindex $b 1] : [lindex $a 0] - [lindex $b 0]}
        }}} $places]
        foreach place $ordered {
            lassign $place c r
            dict set line_x $net,$c,$r [expr {($c + 1) * $pitch_x + $slot_x0 + [lindex $row_slot $r] * $slot_pitch}]
        }
        dict set upper $net [lindex $ordered end]
        if {[llength $ordered] == 2} {
            lassign $ordered lower higher
            set x_upper [dict get $line_x $net,[join $higher ,]]
            set x_lower [dict get $line_x $net,[join $lower ,]]
            set rise [expr {([lindex $higher 1] - [lindex $lower 1]) * $pitch_y}]
            set skew [expr {abs($rise - abs($x_upper - $x_lower))}]
            lappend spans [list $net $x_upper $x_lower $rise $skew]
        }
    }

    set drop_free {}
    for {set k 0} {$k <= $columns} {incr k} {
        foreach offset {3.39 3.75 4.11} {
            lappend drop_free [expr {$k * $pitch_x + $offset}]
        }
    }
    set tap_x {}
    foreach span [lsort -real -decreasing -index 4 $spans] {
        lassign $span net x_upper x_lower rise skew
        set best ""
        foreach x $drop_free {
            if {$x < min($x_upper, $x_lower) || $x > max($x_upper, $x_lower)} continue
            set mismatch [expr {abs($rise + abs($x - $x_upper) - abs($x - $x_lower))}]
            if {$mismatch < $skew - 0.5} {
                set skew $mismatch
                set best $x
            }
        }
        if {$best ne ""} {
            dict set tap_x $net $best
            set drop_free [lsearch -all -inline -not -exact $drop_free $best]
        }
        lappend joins [list $net $x_upper $x_lower $best]
    }

    set through {}
    dict for {net place} $upper {
        if {[dict exists $tap_x $net]} {
            lappend through [list [dict get $tap_x $net] $net]
        } else {
            lappend through [list [dict get $line_x $net,[join $place ,]] $net]
        }
    }

    # FAN-OUT PLAN
    # Pins keep the order of the lines and move as little as possible, in
    # the least-squares sense (pool adjacent violators). The plate drivers
    # sit below the pins in two rows, every other pin in the lower row, so a
    # pin also keeps clear of the driver before it in its own row.
    set order [lsort -real -index 0 $through]
    set offsets {}
    set row_end {-1e9 -1e9}
    set previous -1e9
    set i 0
    foreach item $order {
        set kind [expr {[string match bd* [lindex $item 1]] ? "d" : "r"}]
        set row [expr {$i % 2}]
        set offset [expr {max(0.0, $previous + $pin_pitch,
            [lindex $row_end $row] + [dict get $driver_pad $kind])}]
        lappend offsets $offset
        lset row_end $row [expr {$offset - [dict get $driver_pad $kind] + [dict get $driver_width $kind] + $driver_gap}]
        set previous $offset
        incr i
    }
    set blocks {}
    set i 0
    foreach item $order {
        lappend blocks [list [expr {[lindex $item 0] - [lindex $offsets $i]}] 1]
        incr i
        while {[llength $blocks] > 1} {
            lassign [lindex $blocks end-1] sum_a count_a
            lassign [lindex $blocks end] sum_b count_b
            if {$sum_a / $count_a <= $sum_b / $count_b} break
            set blocks [lreplace $blocks end-1 end \
                [list [expr {$sum_a + $sum_b}] [expr {$count_a + $count_b}]]]
        }
    }
    set fan {}
    set i 0
    foreach block $blocks {
        lassign $block sum count
        for {set k 0} {$k < $count} {incr k} {
            lassign [lindex $order $i] x net
            set target [expr {round((max($sum / $count, $pin_left) + [lindex $offsets $i]) * 100) / 100.0}]
            lappend fan [list $x $target $net]
            incr i
        }
    }

    # Jogs run on metal 1, so they cross the metal 2 lines freely. A line that
    # comes down to its jog next to another net's drop to a pin must jog above
    # that drop's own jog, and jogs that overlap take different levels.
    set lines [llength $fan]
    set depth [lrepeat $lines -1]
    set above {}
    for {set i 0} {$i < $lines} {incr i} {
        set below_i {}
        lassign [lindex $fan $i] x_i target_i
        if {abs($x_i - $target_i) >= 0.005} {
            for {set j 0} {$j < $lines} {incr j} {
                lassign [lindex $fan $j] x_j target_j
                if {$j != $i && abs($x_j - $target_j) >= 0.005 && abs($x_i - $target_j) < 0.34} {
                    lappend below_i $j
                }
            }
        }
        lappend above $below_i
    }
    set waiting {}
    for {set i 0} {$i < $lines} {incr i} {
        lassign [lindex $fan $i] x_i target_i
        if {abs($x_i - $target_i) >= 0.005} {lappend waiting $i}
    }
    while {[llength $waiting] > 0} {
        set ready ""
        foreach i $waiting {
            set free 1
            foreach j [lindex $above $i] {
                if {[lindex $depth $j] < 0} {set free 0}
            }
            if {$free} {set ready $i; break}
        }
        if {$ready eq ""} {error "cap_array: no order for the pin fan-out"}
        set i $ready
        set waiting [lsearch -all -inline -not -exact $waiting $i]
        lassign [lindex $fan $i] x_i target_i
        set low_i [expr {min($x_i, $target_i)}]
        set high_i [expr {max($x_i, $target_i)}]
        set level 0
        foreach j [lindex $above $i] {
            set level [expr {max($level, [lindex $depth $j] + 1)}]
        }
        while 1 {
            set clash 0
            for {set j 0} {$j < $lines} {incr j} {
                if {[lindex $depth $j] != $level} continue
                lassign [lindex $fan $j] x_j target_j
                if {min($x_j, $target_j) < $high_i + 0.46 && max($x_j, $target_j) > $low_i - 0.46} {set clash 1}
            }
            if {!$clash} break
            incr level
        }
        lset depth $i $level
    }
    set depth [lmap level $depth {expr {max($level, 0)}}]
    set fan_top [expr {$fan_base + [tcl::mathfunc::max {*}$depth] * $fan_pitch}]
    set bend_y {}
    foreach item $fan level $depth {
        lassign $item x target net
        dict set bend_y $net [expr {abs($target - $x) > 0.005 ? $fan_base + $level * $fan_pitch : 0.5}]
    }

    # TRACK PLAN
    # Each level carries one metal3 and one metal1 track. Two nets share a
    # level only where their via pads are apart, because the pads sit on
    # the same metal2 row.
    set levels {}
    set waiting $joins
    while {[llength $waiting] > 0} {
        set first [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set partner ""
        for {set k 0} {$k < [llength $waiting]} {incr k} {
            set candidate [lindex $waiting $k]
            set apart 1
            foreach a [lrange $first 1 3] {
                foreach b [lrange $candidate 1 3] {
                    if {$a eq "" || $b eq ""} continue
                    if {abs($a - $b) < 0.6} {set apart 0}
                }
            }
            if {$apart} {
                set partner $candidate
                set waiting [lreplace $waiting $k $k]
                break
            }
        }
        lappend levels [list $first $partner]
    }
    # metal3 keeps 1.34 um from every capm it does not surround
    set track_base [expr {$fan_top + 0.8}]
    set track_top [expr {$track_base + ([llength $levels] - 1) * $track_pitch}]
    set array_y0 [expr {$track_top + 0.165 + $track_clear}]

    # CELL
    cellname create cap_array
    load cap_array

    # SUB-UNITS
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w 1.4
    dict set params l 1.4
    dict set params wmin 1.0
    dict set params lmin 1.0
    for {set j 0} {$j < $rows + 2} {incr j} {
        for {set i 0} {$i < $columns + 2} {incr i} {
            set x [expr {$i * $pitch_x}]
            set y [expr {$array_y0 + $j * $pitch_y}]
            set edge [expr {$i == 0 || $j == 0 || $i == $columns + 1 || $j == $rows + 1}]
            set name [expr {$edge ? "dummy_${i}_${j}" : "unit_[expr {$i - 1}]_[expr {$j - 1}]"}]
            box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
        }
    }

    # DUMMY RING
    # Top plate to stub inside each dummy. The side columns join stub to
    # stub on metal4, open between the two right dummies where fg leaves.
    # The top and bottom rows join on metal3, under the fg lines.
    set last_i [expr {$columns + 1}]
    set last_j [expr {$rows + 1}]
    set mid_row [expr {($rows + 1) / 2}]
    for {set j 0} {$j <= $last_j} {incr j} {
        for {set i 0} {$i <= $last_i} {incr i} {
            if {$i != 0 && $j != 0 && $i != $last_i && $j != $last_j} continue
            set x [expr {$i * $pitch_x}]
            set y [expr {$array_y0 + $j * $pitch_y}]
            apply $rect m4 [expr {$x + 1.3}] [expr {$y + 0.6}] [expr {$x + 2.86}] [expr {$y + 1.2}]
            if {($j == 0 || $j == $last_j) && $i < $last_i} {
                apply $rect m3 [expr {$x + $unit_w - 0.1}] [expr {$y + 0.5}] \
                    [expr {$x + $pitch_x + 0.1}] [expr {$y + 1.3}]
            }
            if {($i == 0 || $i == $last_i) && $j < $last_j
                    && !($i == $last_i && $j == $mid_row)} {
                apply $rect m4 [expr {$x + 2.76}] [expr {$y + 1.7}] \
                    [expr {$x + 3.24}] [expr {$y + $pitch_y + 0.1}]
            }
        }
    }

    # BOTTOM PLATE LINES
    set track_y {}
    set track_layer {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        set y [expr {$track_base + $k * $track_pitch}]
        lassign [lindex $levels $k] on_m3 on_m1
        dict set track_y [lindex $on_m3 0] $y
        dict set track_layer [lindex $on_m3 0] m3
        if {$on_m1 ne ""} {
            dict set track_y [lindex $on_m1 0] $y
            dict set track_layer [lindex $on_m1 0] m1
        }
    }
    dict for {net places} $sites {
        foreach place $places {
            lassign $place c r
            set x [dict get $line_x $net,$c,$r]
            set via_x [expr {($c + 1) * $pitch_x + $slot_x0 + [lindex $row_via $r] * $slot_pitch}]
            set via_y [expr {$array_y0 + ($r + 1) * $pitch_y + $unit_h / 2}]
            if {$place eq [dict get $upper $net] && ![dict exists $tap_x $net]} {
                set end_y [expr {[dict get $bend_y $net] - 0.07}]
            } else {
                set end_y [dict get $track_y $net]
            }
            apply $rect m2 [expr {$x - 0.07}] $end_y [expr {$x + 0.07}] [expr {$via_y + 0.1}]
            if {$via_x != $x} {
                apply $rect m2 [expr {min($via_x, $x - 0.07)}] [expr {$via_y - 0.1}] \
                    [expr {max($via_x, $x + 0.07)}] [expr {$via_y + 0.1}]
            }
            apply $via2 $rect $via_x $via_y
        }
    }

    # CHANNEL TRACKS
    foreach join $joins {
        lassign $join net x_upper x_lower x_tap
        set y [dict get $track_y $net]
        set left [expr {min($x_upper, $x_lower)}]
        set right [expr {max($x_upper, $x_lower)}]
        set taps [list $x_upper $x_lower]
        if {$x_tap ne ""} {
            lappend taps $x_tap
            set bend [dict get $bend_y $net]
            apply $rect m2 [expr {$x_tap - 0.07}] [expr {$bend - 0.07}] [expr {$x_tap + 0.07}] $y
        }
        # Lines on neighbouring slots are too close for a via each, so the
        # nearer one joins its neighbour on metal 2 and shares its via.
        set vias {}
        foreach x [lsort -real $taps] {
            if {[llength $vias] > 0 && $x - [lindex $vias end] < 0.6} {
                apply $rect m2 [expr {[lindex $vias end] - 0.07}] [expr {$y - 0.1}] [expr {$x + 0.07}] [expr {$y + 0.1}]
            } else {
                lappend vias $x
            }
        }
        # a short track still keeps the minimum metal 3 area
        set reach [expr {max(0.17, (0.75 - ($right - $left)) / 2.0)}]
        if {[dict get $track_layer $net] eq "m3"} {
            apply $rect m3 [expr {$left - $reach}] [expr {$y - 0.165}] [expr {$right + $reach}] [expr {$y + 0.165}]
            foreach x $vias {apply $via2 $rect $x $y}
        } else {
            apply $rect m1 [expr {$left - 0.16}] [expr {$y - 0.13}] [expr {$right + 0.16}] [expr {$y + 0.13}]
            foreach x $vias {apply $via1 $rect $x $y}
        }
    }

    # FAN-OUT AND PINS
    foreach item $fan {
        lassign $item x target net
        set bend [dict get $bend_y $net]
        if {abs($target - $x) > 0.005} {
            apply $rect m1 [expr {min($x, $target) - 0.07}] [expr {$bend - 0.07}] \
                [expr {max($x, $target) + 0.07}] [expr {$bend + 0.07}]
            apply $via1 $rect $x $bend
            apply $via1 $rect $target $bend
            apply $rect m2 [expr {$target - 0.07}] 0.5 [expr {$target + 0.07}] [expr {$bend + 0.07}]
        }
        apply $rect m3 [expr {$target - 0.165}] 0 [expr {$target + 0.165}] 0.8
        apply $via2 $rect $target 0.5
        apply $pin $net m3 [expr {$target - 0.165}] 0 [expr {$target + 0.165}] 0.8
    }

    # FG
    # fg runs in the column gaps, which carry no bottom plate line, with a
    # finger to each top plate. The lines join above the ring, so no fg
    # passes along a plate edge of the outer rows.
    set ring_top [expr {$array_y0 + ($rows + 1) * $pitch_y + $unit_h}]
    set bar_y0 [expr {$ring_top + 0.3}]
    set bar_y1 [expr {$ring_top + 0.8}]
    for {set g 1} {$g <= $columns + 1} {incr g} {
        set x [expr {$g * $pitch_x}]
        apply $rect m4 [expr {$x + $fg_x0}] [expr {$array_y0 + $pitch_y}] [expr {$x + $fg_x1}] $bar_y1
    }
    apply $rect m4 [expr {$pitch_x + $fg_x0}] $bar_y0 [expr {($columns + 1) * $pitch_x + $fg_x1}] $bar_y1
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set x [expr {($c + 1) * $pitch_x}]
            set y [expr {$array_y0 + ($r + 1) * $pitch_y + $unit_h / 2}]
            apply $rect m4 [expr {$x + $fg_x0}] [expr {$y - 0.15}] [expr {$x + 0.55}] [expr {$y + 0.15}]
        }
    }

    # fg leaves between the two right dummies above the middle row
    set mid_y [expr {$array_y0 + $mid_row * $pitch_y + $unit_h / 2}]
    set exit_y0 [expr {$mid_y + $unit_h / 2 + 0.35}]
    set exit_y1 [expr {$mid_y + $unit_h / 2 + 0.85}]
    set exit_x [expr {($columns + 1) * $pitch_x + $unit_w + 0.6}]
    apply $rect m4 [expr {($columns + 1) * $pitch_x + $fg_x0}] $exit_y0 [expr {$exit_x + 0.5}] $exit_y1
    apply $rect m4 $exit_x [expr {$mid_y - 1.0}] [expr {$exit_x + 2.0}] [expr {$mid_y + 1.0}]
    apply $rect m4 $exit_x $mid_y [expr {$exit_x + 0.5}] $exit_y1
    apply $pin fg m4 $exit_x [expr {$mid_y - 1.0}] [expr {$exit_x + 2.0}] [expr {$mid_y + 1.0}]

    # VSS
    set y [expr {$array_y0 + $mid_row * $pitch_y}]
    apply $rect m4 0 [expr {$y + 0.395}] 1.405 [expr {$y + 1.405}]
    apply $pin VSS m4 0 [expr {$y + 0.395}] 1.405 [expr {$y + 1.405}]

    # GEOMETRY FOR THE CORE
    set pins {}
    foreach item $fan {
        lappend pins [lindex $item 1] [lindex $item 2]
    }
    select clear
    return [dict create height $bar_y1 \
        fg [list $exit_x [expr {$mid_y - 1.0}] [expr {$exit_x + 2.0}] [expr {$mid_y + 1.0}]] \
        vss [list 0 [expr {$y + 0.395}] 1.405 [expr {$y + 1.405}]] \
        pins $pins]
}

# AUTO-ZEROED INVERTER
namespace eval orcham::inverter_layout {

    # GEOMETRY HELPERS

    proc um {value} {
        return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }

    proc rect {layer x1 y1 x2 y2} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    proc pin {name layer x1 y1 x2 y2 use} {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
        port $name use $use
    }

    proc via1 {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # Half width of the generated gate contact pad on metal 1
    proc pad_half {length} {
        return [expr {max(0.085, $length / 2.0 - 0.08) + 0.06}]
    }

    # Offset of the source and drain columns from the device centre. The
    # columns clear the gate pad by exactly the metal 1 spacing.
    proc column_offset {length {spread 0.0}} {
        return [expr {[pad_half $length] + 0.27 + $spread}]
    }

    proc half_extent {length {spread 0.0}} {
        return [expr {[column_offset $length $spread] + 0.13}]
    }

    proc lookup {table name} {
        return [expr {[dict exists $table $name] ? [dict get $table $name] : 0.0}]
    }

    # DEVICE PLACEMENT

    # The generators centre the poly, not the diffusion, so a one-sided gate
    # contact shifts the diffusion. The offsets below were read from the
    # generated cells and hold for every W and L used here.
    proc place {name model width length x diffusion_bottom gate_side} {
        set params [sky130::sky130_fd_pr__${model}_defaults]
        dict set params w $width
        dict set params l $length
        dict set params nf 1
        dict set params guard 0
        dict set params topc [expr {$gate_side eq "top"}]
        dict set params botc [expr {$gate_side eq "bottom"}]
        if {[string match nfet* $model]} {
            set shift [expr {$gate_side eq "top" ? -0.155 : 0.155}]
        } else {
            set shift [expr {$gate_side eq "top" ? -0.18 : 0.18}]
        }

        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${model} $name {*}$params
        set definition [instance list celldef $name]
        select cell $name
        delete
        set y [expr {$diffusion_bottom + $width / 2.0 - $shift}]
        set instance [getcell $definition child 0 0 parent [um $x] [um $y]]
        select cell $instance
        identify $name
        select clear
    }
}

# SIZE AND PINS
# Cell 50.54 um wide and 14.905 um high (753.3 um2), origin at the lower-left
# corner. Coordinates in um. The width follows the device table, and the
# procedure returns it for the core.
#
#   pin      layer   edge              x             y
#   fgr      metal3  left              0 to 0.55     3.93 to 4.43
#   fg       metal3  left              0 to 0.55     6.69 to 7.19
#   inv_out  metal2  right             50.14 to end  4.97 to 5.23
#   sw3      metal2  right             50.14 to end  5.43 to 5.69
#   inv_ref  metal2  right             50.14 to end  6.81 to 7.07
#   sw1      metal2  right             50.14 to end  7.27 to 7.53
#   sw2      metal2  right             50.14 to end  7.73 to 7.99
#   VDD      metal2  right             49.84 to end  11.12 to 14.705
#   VSS      metal2  bottom and right  0.2 to end    0 to 0.63

proc orcham::draw_az_inverter {} {
    set lib orcham::inverter_layout

    # DEVICE SLOTS
    # Slots come in pairs, NMOS then the PMOS above it, centred on one x, so
    # that a complementary pair shares its gate column. The source and drain
    # order is chosen so that no NMOS column meets a PMOS column of another
    # net at the reset NAND. Fields are name, model, W, L, left, gate, right.
    set slots {
        {Mdummy            nfet_01v8     0.69 0.5  fgr            dummy_on    fgr}
        {}
        {Mreset            nfet_01v8     1.26 0.5  fgr            reset       inv_out}
        {}
        {Mdummy_inv_n      nfet_01v8     0.42 0.15 dummy_on       reset       VSS}
        {Mdummy_inv_p      pfet_01v8     0.42 0.15 dummy_on       reset       VDD}
        {Mend_n_left       nfet_01v8_lvt 0.42 3.75 VSS            VSS         VSS}
        {Mend_p_left       pfet_01v8_lvt 0.6  2.25 VDD            VDD         VDD}
        {Mmain_n           nfet_01v8_lvt 0.42 3.75 inv_out        fg          main_bottom}
        {Mmain_p           pfet_01v8_lvt 0.6  2.25 inv_out        fg          main_top}
        {Mreplica_n        nfet_01v8_lvt 0.42 3.75 inv_ref        inv_ref     replica_bottom}
        {Mreplica_p        pfet_01v8_lvt 0.6  2.25 inv_ref        inv_ref     replica_top}
        {Mend_n_right      nfet_01v8_lvt 0.42 3.75 VSS            VSS         VSS}
        {Mend_p_right      pfet_01v8_lvt 0.6  2.25 VDD            VDD         VDD}
        {Mmain_foot        nfet_01v8     1.0  0.15 main_bottom    power       VSS}
        {Mmain_head        pfet_01v8     1.0  0.15 main_top       power_b     main_supply}
        {}
        {Mmain_equalize_head pfet_01v8   1.0  0.15 main_supply    equalize    VDD}
        {Mreplica_foot     nfet_01v8     1.0  0.15 replica_bottom replica_on  VSS}
        {Mreplica_head     pfet_01v8     1.0  0.15 replica_top    replica_on_b VDD}
        {Mequalize_n       nfet_01v8_lvt 0.42 0.15 inv_out        equalize    inv_ref}
        {Mequalize_p       pfet_01v8_lvt 0.42 0.5  inv_out        equalize_b  inv_ref}
        {}
        {Mpark             pfet_01v8     0.42 0.15 inv_out        power       VDD}
        {Msw2_n            nfet_01v8     0.42 0.15 sw2_b          sw2         VSS}
        {Msw2_p            pfet_01v8     0.42 0.15 sw2_b          sw2         VDD}
        {Mreset_nand_n2    nfet_01v8     0.42 0.15 reset_stack    sw2_b       VSS}
        {Mreset_nand_p2    pfet_01v8     0.42 0.15 VDD            sw2_b       reset_b}
        {Mreset_nand_n1    nfet_01v8     0.42 0.15 reset_b        sw1         reset_stack}
        {Mreset_nand_p1    pfet_01v8     0.42 0.15 reset_b        sw1         VDD}
        {Mreset_inv_n      nfet_01v8     1.0  0.15 reset          reset_b     VSS}
        {Mreset_inv_p      pfet_01v8     0.42 0.15 reset          reset_b     VDD}
        {Mpower_nor_n1     nfet_01v8     0.42 0.15 power_b        sw1         VSS}
        {Mpower_nor_p1     pfet_01v8     0.42 0.15 VDD            sw1         power_stack}
        {Mpower_nor_n2     nfet_01v8     0.42 0.15 VSS            sw3         power_b}
        {Mpower_nor_p2     pfet_01v8     0.42 0.15 power_stack    sw3         power_b}
        {Mpower_inv_n      nfet_01v8     0.42 0.15 power          power_b     VSS}
        {Mpower_inv_p      pfet_01v8     0.42 0.15 power          power_b     VDD}
        {Mequalize_nand_n1 nfet_01v8     0.42 0.15 equalize_b     sw1         equalize_stack}
        {Mequalize_nand_p1 pfet_01v8     0.42 0.15 equalize_b     sw1         VDD}
        {Mequalize_nand_n2 nfet_01v8     0.42 0.15 equalize_stack sw3         VSS}
        {Mequalize_nand_p2 pfet_01v8     0.42 0.15 VDD            sw3         equalize_b}
        {Mequalize_inv_n   nfet_01v8     0.42 0.15 equalize       equalize_b  VSS}
        {Mequalize_inv_p   pfet_01v8     0.42 0.15 equalize       equalize_b  VDD}
        {Mreplica_nor_n1   nfet_01v8     0.42 0.15 replica_on_b   sw1         VSS}
        {Mreplica_nor_p1   pfet_01v8     0.42 0.15 VDD            sw1         replica_stack}
        {Mreplica_nor_n2   nfet_01v8     0.42 0.15 VSS            equalize    replica_on_b}
        {Mreplica_nor_p2   pfet_01v8     0.42 0.15 replica_stack  equalize    replica_on_b}
        {Mreplica_inv_n    nfet_01v8     0.42 0.15 replica_on     replica_on_b VSS}
        {Mreplica_inv_p    pfet_01v8     0.42 0.15 replica_on     replica_on_b VDD}
    }
    # Source and drain columns of the reset pair sit further out from the
    # gate column, to keep reset and dummy_on off fgr. Every 0.1 fF from
    # dummy_on to fg moves the injection by about 0.6 mV at ff_hot. The
    # equalize NMOS takes the columns of its long PMOS, which carry the same nets.
    set spread {Mdummy 1.0 Mreset 0.15 Mequalize_n 0.085}

    set left_pins {fg fgr}
    set right_pins {inv_out inv_ref sw1 sw2 sw3}

    # FLOOR PLAN CONSTANTS
    set well_margin 0.2        ;# n-well beyond the n-tap ring
    set ring 0.5               ;# tap ring width
    set ring_bottom 0.13       ;# p+ implant of the ring stays inside the cell
    set ring_clearance 0.3     ;# ring to nearest device column or poly
    set device_gap 0.2         ;# between neighbouring device columns
    set pitch 0.46             ;# metal 2 track pitch

    # X PLACEMENT
    set nmos_row {}
    set pmos_row {}
    set cursor [expr {$well_margin + $ring + $ring_clearance}]
    foreach {nmos pmos} $slots {
        set extent 0.0
        foreach device [list $nmos $pmos] {
            if {[llength $device] > 0} {
                lassign $device name model width length
                set extent [expr {max($extent, [${lib}::half_extent $length [${lib}::lookup $spread $name]])}]
            }
        }
        foreach device [list $nmos $pmos] row {nmos_row pmos_row} {
            if {[llength $device] > 0} {
                set centre([lindex $device 0]) [expr {$cursor + $extent}]
                lappend $row {*}$device
            }
        }
        set cursor [expr {$cursor + 2 * $extent + $device_gap}]
    }
    set row_end [expr {$cursor - $device_gap}]

    set ring_left $well_margin
    set ring_right [expr {$row_end + $ring_clearance + $ring}]
    set cell_width [expr {$ring_right + $well_margin}]

    # COLUMNS
    # Every signal terminal gets a metal 1 column into the channel.
    set columns {}
    foreach row {nmos pmos} {
        set rail [expr {$row eq "nmos" ? "VSS" : "VDD"}]
        foreach {name model width length left gate right} [set ${row}_row] {
            if {$left eq $rail && $gate eq $rail && $right eq $rail} {
                continue
            }
            set offset [${lib}::column_offset $length [${lib}::lookup $spread $name]]
            foreach net [list $left $gate $right] x [list \
                    [expr {$centre($name) - $offset}] $centre($name) \
                    [expr {$centre($name) + $offset}]] terminal {source gate drain} {
                if {$net ne $rail} {
                    lappend columns [list $row $name $terminal $net $x]
                }
            }
        }
    }

    # Net spans on metal 2
    set spans [dict create]
    foreach column $columns {
        lassign $column row name terminal net x
        set low [expr {$x - 0.16}]
        set high [expr {$x + 0.16}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] old_low old_high
            set low [expr {min($low, $old_low)}]
            set high [expr {max($high, $old_high)}]
        }
        dict set spans $net [list $low $high]
    }
    foreach net $left_pins {
        dict set spans $net [list 0.0 [lindex [dict get $spans $net] 1]]
    }
    foreach net $right_pins {
        dict set spans $net [list [lindex [dict get $spans $net] 0] $cell_width]
    }
    # TRACKS
    # Metal 2 level of each net in the channel, counted up from the NMOS row.
    # Where an NMOS column meets a PMOS column of another net at one x, the
    # NMOS net sits lower. fgr and reset take the lowest level, and fg runs
    # above the tracks of the reset switch and its dummy, so only the PMOS
    # gate column of the dummy's inverter (reset) crosses fg. Level 1 carries
    # a VSS shield between reset and inv_out along the whole reset track,
    # because the falling edge of reset would otherwise kick inv_out while the
    # switch is still closing. The dummy's inverter sits beside the switch, so
    # dummy_on is a short stub on level 4, below the fg shield and clear of
    # inv_out. Up to the main inverter, level 5 carries a VSS shield under fg,
    # and levels 4 and 7 stay empty there apart from that stub.
    set levels {
        fgr 0  reset 0  power_stack 0  equalize_stack 0  replica_stack 0
        inv_out 2
        sw3 3
        main_bottom 4  equalize 4  dummy_on 4
        main_top 5  equalize_b 5  main_supply 5
        fg 6  inv_ref 6
        replica_bottom 7  sw2_b 7  sw1 7
        replica_top 8  sw2 8
        power 9
        power_b 10
        reset_stack 11
        reset_b 12
        replica_on 13
        replica_on_b 14
    }
    set floating_end [lindex [dict get $spans fg] 1]
    set reset_end [lindex [dict get $spans reset] 1]
    set reset_shield_level 1
    set shield_level 5
    set level_count [expr {[tcl::mathfunc::max {*}[dict values $levels]] + 1}]

    # Y PLACEMENT
    set nmos_max_width 0.0
    foreach {name model width length left gate right} $nmos_row {
        set nmos_max_width [expr {max($nmos_max_width, $width)}]
    }
    set pmos_max_width 0.0
    foreach {name model width length left gate right} $pmos_row {
        set pmos_max_width [expr {max($pmos_max_width, $width)}]
    }
    set nmos_bottom [expr {$ring_bottom + $ring + 0.44 + $ring_clearance + 0.01}]
    set nmos_ring_top [expr {$nmos_bottom + $nmos_max_width + 0.44 + $ring_clearance}]
    set first_track [expr {$nmos_ring_top + $ring + 0.3}]
    set pmos_ring_bottom [expr {$first_track + ($level_count - 1) * $pitch + 0.3 + $well_margin}]
    set pmos_bottom [expr {$pmos_ring_bottom + $ring + 0.485 + $ring_clearance + 0.015}]
    set pmos_ring_top [expr {$pmos_bottom + $pmos_max_width + 0.485 + $ring_clearance}]
    set cell_height [expr {$pmos_ring_top + $ring + $well_margin}]

    # CELL
    load az_inverter

    # DEVICES
    foreach row {nmos pmos} {
        set rail [expr {$row eq "nmos" ? "VSS" : "VDD"}]
        set bottom [set ${row}_bottom]
        foreach {name model width length left gate right} [set ${row}_row] {
            set dummy [expr {$left eq $rail && $gate eq $rail && $right eq $rail}]
            if {$row eq "nmos"} {
                set side [expr {$dummy ? "bottom" : "top"}]
            } else {
                set side [expr {$dummy ? "top" : "bottom"}]
            }
            ${lib}::place $name $model $width $length $centre($name) $bottom $side
            set channel_length($name) $length
            set top_of_diffusion($name) [expr {$bottom + $width}]
        }
    }

    # GUARD RINGS
    # p+ ring on VSS around the NMOS row, n+ ring on VDD around the PMOS row.
    # The edges facing the channel carry no metal 1, so the columns cross them.
    foreach {row tap contact low high open} [list \
            nmos psubdiff psubdiffcont $ring_bottom $nmos_ring_top top \
            pmos nsubdiff nsubdiffcont $pmos_ring_bottom $pmos_ring_top bottom] {
        set edges [list \
            bottom [list $ring_left $low $ring_right [expr {$low + $ring}]] \
            top    [list $ring_left $high $ring_right [expr {$high + $ring}]] \
            left   [list $ring_left $low [expr {$ring_left + $ring}] [expr {$high + $ring}]] \
            right  [list [expr {$ring_right - $ring}] $low $ring_right [expr {$high + $ring}]]]
        foreach {edge shape} $edges {
            lassign $shape x1 y1 x2 y2
            ${lib}::rect $tap $x1 $y1 $x2 $y2
            ${lib}::rect locali $x1 $y1 $x2 $y2
            set inset [expr {($ring - 0.17) / 2.0}]
            ${lib}::rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                [expr {$x2 - $inset}] [expr {$y2 - $inset}]
            if {$edge ne $open} {
                ${lib}::rect viali [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                    [expr {$x2 - $inset}] [expr {$y2 - $inset}]
                ${lib}::rect metal1 $x1 $y1 $x2 $y2
            }
        }
    }
    ${lib}::rect nwell 0.0 [expr {$pmos_ring_bottom - $well_margin}] $cell_width $cell_height

    # RAIL CONNECTIONS
    set vss_rail [expr {$ring_bottom + $ring / 2.0}]
    set vdd_rail [expr {$pmos_ring_top + $ring / 2.0}]
    foreach row {nmos pmos} {
        set rail [expr {$row eq "nmos" ? "VSS" : "VDD"}]
        set bottom [set ${row}_bottom]
        foreach {name model width length left gate right} [set ${row}_row] {
            set offset [${lib}::column_offset $length [${lib}::lookup $spread $name]]
            set top [expr {$bottom + $width}]
            if {$left eq $rail && $gate eq $rail && $right eq $rail} {
                set extent [${lib}::half_extent $length [${lib}::lookup $spread $name]]
                if {$row eq "nmos"} {
                    ${lib}::rect metal1 [expr {$centre($name) - $extent}] $vss_rail \
                        [expr {$centre($name) + $extent}] $top
                } else {
                    ${lib}::rect metal1 [expr {$centre($name) - $extent}] $bottom \
                        [expr {$centre($name) + $extent}] $vdd_rail
                }
                continue
            }
            foreach net [list $left $right] x [list [expr {$centre($name) - $offset}] \
                    [expr {$centre($name) + $offset}]] {
                if {$net ne $rail} continue
                set strip [expr {$centre($name) + ($x > $centre($name) ? 1 : -1) * ($length / 2.0 + 0.145)}]
                ${lib}::rect metal1 [expr {min($strip, $x)}] $bottom [expr {max($strip, $x)}] $top
                if {$row eq "nmos"} {
                    ${lib}::rect metal1 [expr {$x - 0.13}] $vss_rail [expr {$x + 0.13}] $top
                } else {
                    ${lib}::rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $vdd_rail
                }
            }
        }
    }

    # SIGNAL COLUMNS AND TRACKS
    foreach column $columns {
        lassign $column row name terminal net x
        if {$terminal ne "gate"} {
            set bottom [set ${row}_bottom]
            set strip [expr {$centre($name) + ($x > $centre($name) ? 1 : -1) * ($channel_length($name) / 2.0 + 0.145)}]
            ${lib}::rect metal1 [expr {min($strip, $x)}] $bottom [expr {max($strip, $x)}] $top_of_diffusion($name)
        }
        set track [expr {$first_track + [dict get $levels $net] * $pitch}]
        if {$row eq "nmos"} {
            set start [expr {$terminal eq "gate" ? $top_of_diffusion($name) + 0.16 : $nmos_bottom}]
            ${lib}::rect metal1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] [expr {$track + 0.16}]
        } else {
            set end [expr {$terminal eq "gate" ? $pmos_bottom - 0.205 : $top_of_diffusion($name)}]
            ${lib}::rect metal1 [expr {$x - 0.13}] [expr {$track - 0.16}] [expr {$x + 0.13}] $end
        }
        ${lib}::via1 $x $track
    }
    dict for {net span} $spans {
        lassign $span low high
        set track [expr {$first_track + [dict get $levels $net] * $pitch}]
        ${lib}::rect metal2 $low [expr {$track - 0.13}] $high [expr {$track + 0.13}]
    }

    # fg and reset shields, fed from the left side of the NMOS ring
    set shield [expr {$first_track + $shield_level * $pitch}]
    set reset_shield [expr {$first_track + $reset_shield_level * $pitch}]
    set x [expr {$ring_left + $ring / 2.0}]
    ${lib}::rect metal1 [expr {$x - 0.13}] $nmos_ring_top [expr {$x + 0.13}] [expr {$shield + 0.16}]
    ${lib}::via1 $x $shield
    ${lib}::rect metal2 $ring_left [expr {$shield - 0.13}] $floating_end [expr {$shield + 0.13}]
    ${lib}::via1 $x $reset_shield
    ${lib}::rect metal2 $ring_left [expr {$reset_shield - 0.13}] $reset_end [expr {$reset_shield + 0.13}]

    # PINS
    foreach net $left_pins {
        set track [expr {$first_track + [dict get $levels $net] * $pitch}]
        ${lib}::rect metal2 0.0 [expr {$track - 0.14}] 0.42 [expr {$track + 0.14}]
        ${lib}::rect via2 0.05 [expr {$track - 0.14}] 0.33 [expr {$track + 0.14}]
        ${lib}::pin $net metal3 0.0 [expr {$track - 0.25}] 0.55 [expr {$track + 0.25}] signal
    }
    foreach net $right_pins {
        set track [expr {$first_track + [dict get $levels $net] * $pitch}]
        ${lib}::pin $net metal2 [expr {$cell_width - 0.4}] [expr {$track - 0.13}] \
            $cell_width [expr {$track + 0.13}] signal
    }

    # VSS along the bottom edge, VDD up the right edge of the PMOS ring
    for {set x [expr {$ring_left + 0.4}]} {$x < $ring_right - 0.4} {set x [expr {$x + 1.0}]} {
        ${lib}::via1 $x $vss_rail
    }
    ${lib}::pin VSS metal2 $ring_left 0.0 $cell_width [expr {$ring_bottom + $ring}] ground
    set x [expr {$ring_right - $ring / 2.0}]
    for {set y [expr {$pmos_ring_bottom + 0.4}]} {$y < $pmos_ring_top + $ring - 0.4} {set y [expr {$y + 1.0}]} {
        ${lib}::via1 $x $y
    }
    ${lib}::pin VDD metal2 [expr {$ring_right - $ring}] $pmos_ring_bottom $cell_width \
        [expr {$pmos_ring_top + $ring}] power

    select clear
    box values 0 0 0 0
    return $cell_width
}

# CORE
# The inverter block sits right of the array, with its fg pin level with the
# array's fg strap. fg leaves the array on metal 4 and drops through via 3 onto
# a metal 3 bar that joins the inverter's fg and fgr pins, so the two are one
# net here. The array's VSS pin, on its left edge, reaches the inverter's VSS
# over the top of the array on metal 4 and down the gap on metal 3, which
# passes under the fg strap instead of crossing it.

namespace eval orcham::core_layout {
    proc rect {layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }

    proc pin {name layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make
    }

    proc place {cell x y} {
        box values 0 0 0 0
        set instance [getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
        select clear
        return $instance
    }
}

proc orcham::draw_core {array inverter_width} {
    set lib orcham::core_layout

    # BLOCK PLACEMENT
    set array_width 41.86
    set array_height [dict get $array height]
    set array_fg [dict get $array fg]
    set array_vss [dict get $array vss]
    set gap 3.56        ;# the VSS riser and fg's drop to the inverter
    set inverter_x [expr {$array_width + $gap}]
    set inverter_y [expr {([lindex $array_fg 1] + [lindex $array_fg 3]) / 2.0 - 6.94}]    ;# fg pin centre on the strap centre
    set inverter_height 14.905

    load orcham_core
    ${lib}::place cap_array 0 0
    ${lib}::place az_inverter $inverter_x $inverter_y

    # FG AND FGR
    lassign $array_fg x1 y1 x2 y2
    ${lib}::rect metal4 $x2 $y1 [expr {$inverter_x + 0.55}] $y2
    set fgr_bottom [expr {$inverter_y + 3.93}]
    set fg_top [expr {$inverter_y + 7.19}]
    ${lib}::rect metal3 $inverter_x $fgr_bottom [expr {$inverter_x + 0.55}] $fg_top
    foreach y [list [expr {$y1 + 0.35}] [expr {$y1 + 0.9}]] {
        ${lib}::rect via3 [expr {$inverter_x + 0.115}] [expr {$y - 0.16}] [expr {$inverter_x + 0.435}] [expr {$y + 0.16}]
    }

    # VSS
    lassign $array_vss x1 y1 x2 y2
    set left -1.0
    set top [expr {$array_height + 0.6}]
    set drop [expr {$array_width + 0.71}]
    ${lib}::rect metal4 $left $y1 $x2 $y2
    ${lib}::rect metal4 $left $y1 [expr {$left + 1.0}] [expr {$top + 1.0}]
    ${lib}::rect metal4 $left $top [expr {$drop + 1.0}] [expr {$top + 1.0}]
    ${lib}::rect metal3 $drop $inverter_y [expr {$drop + 1.0}] [expr {$top + 1.0}]
    ${lib}::rect via3 [expr {$drop + 0.3}] [expr {$top + 0.3}] [expr {$drop + 0.7}] [expr {$top + 0.7}]
    ${lib}::rect metal2 $drop $inverter_y [expr {$inverter_x + 1.0}] [expr {$inverter_y + 0.63}]
    ${lib}::rect via2 [expr {$drop + 0.3}] [expr {$inverter_y + 0.17}] [expr {$drop + 0.7}] [expr {$inverter_y + 0.46}]

    # PORTS
    lassign $array_fg x1 y1 x2 y2
    ${lib}::pin fg metal4 $x2 $y1 $inverter_x $y2
    ${lib}::pin VSS metal2 $drop $inverter_y [expr {$drop + 1.0}] [expr {$inverter_y + 0.63}]
    set right [expr {$inverter_x + $inverter_width}]
    foreach {net y1 y2} {inv_out 4.97 5.23 sw3 5.43 5.69 inv_ref 6.81 7.07 sw1 7.27 7.53 sw2 7.73 7.99 VDD 11.12 14.705} {
        ${lib}::pin $net metal2 [expr {$right - 0.4}] [expr {$inverter_y + $y1}] $right [expr {$inverter_y + $y2}]
    }
    foreach {centre net} [dict get $array pins] {
        ${lib}::pin $net metal3 [expr {$centre - 0.165}] 0 [expr {$centre + 0.165}] 0.8
    }

    # GEOMETRY FOR THE ROW TILE
    set edge {}
    foreach {net y1 y2} {inv_out 4.97 5.23 sw3 5.43 5.69 inv_ref 6.81 7.07 sw1 7.27 7.53 sw2 7.73 7.99} {
        dict set edge $net [expr {$inverter_y + ($y1 + $y2) / 2.0}]
    }
    select clear
    return [dict create left $left right $right top [expr {$top + 1.0}] \
        inverter_x $inverter_x inverter_y $inverter_y edge $edge \
        vdd [list [expr {$right - 0.7}] [expr {$inverter_y + 11.12}] $right [expr {$inverter_y + 14.705}]] \
        pins [dict get $array pins]]
}

# MAIN
# The row tile's script sources this file for its procedures alone.
if {![info exists orcham::library_only]} {
    orcham::draw_core [orcham::draw_cap_array] [orcham::draw_az_inverter]
    load orcham_core
    gds write build/layout/orcham_core.gds
    quit -noprompt
}
