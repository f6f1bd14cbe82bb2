namespace eval orcham {}

namespace eval orcham::latch_layout {

    # GEOMETRY HELPERS

    proc um {value} {
        return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }

    proc rect {layer x1 y1 x2 y2} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    proc pin {name x1 y1 x2 y2 use} {
        rect metal2 $x1 $y1 $x2 $y2
        label $name c metal2
        port make
        port $name use $use
    }

    proc via1 {x y} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2 {x y} {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    # Vias with their long side along a bar, for bars at less than the track pitch
    proc flat_via1 {x y} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc flat_via2 {x y} {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    proc via3 {x y} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }

    proc mcon {x y} {
        rect locali [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # Half width of the generated gate contact pad on metal 1
    proc pad_half {length} {
        return [expr {max(0.085, $length / 2.0 - 0.08) + 0.06}]
    }

    # Source and drain columns clear the gate pad by the metal 1 spacing
    proc column_offset {length} {
        return [expr {[pad_half $length] + 0.27}]
    }

    proc half_extent {length} {
        return [expr {[column_offset $length] + 0.13}]
    }

    # DEVICE PLACEMENT

    # The generators centre the poly, not the diffusion, so a one-sided gate
    # contact shifts the diffusion by the offsets below.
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

    # Capacitor with its origin at x y. For a side s the generator draws the
    # metal 3 plate s/2 + 0.93 either side of the origin, the MiM layer from
    # -s/2 - 0.73 to s/2 - 0.73 and the bottom plate via beyond it on the
    # right. Orientation h mirrors all of it about the origin.
    proc capacitor {name side x y {orientation 0}} {
        set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set params w $side
        dict set params l $side
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
        set definition [instance list celldef $name]
        select cell $name
        delete
        set instance [getcell $definition $orientation child 0 0 parent [um $x] [um $y]]
        select cell $instance
        identify $name
        select clear
    }

    proc track_y {channel_y stripe level pitch} {
        return [expr {[dict get $channel_y $stripe] + $level * $pitch}]
    }

    # TRACK ASSIGNMENT
    # Constrained left-edge packing. Each level holds one metal 2 and one
    # local interconnect track. below is a list of pairs {low high}: where a
    # column of the lower row meets a column of another net from the upper
    # row, the lower row's net must sit on a lower level. Nets of the last two
    # lists keep to one layer.
    proc assign_levels {spans below metal2_only {locali_only {}}} {
        set nets [lsort -command {apply {{a b} {
            upvar 1 spans spans
            set d [expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}]
            expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}
        }}} [dict keys $spans]]
        set placed {}
        set level 0
        while {[llength $nets] > 0} {
            foreach layer {metal2 locali} {
                set right -1e9
                set waiting {}
                foreach net $nets {
                    lassign [dict get $spans $net] low high
                    set ready [expr {$low > $right + 0.5}]
                    if {$layer eq "locali" && [lsearch -exact $metal2_only $net] >= 0} {
                        set ready 0
                    }
                    if {$layer eq "metal2" && [lsearch -exact $locali_only $net] >= 0} {
                        set ready 0
                    }
                    foreach pair $below {
                        lassign $pair lower upper
                        if {$upper eq $net && ![dict exists $placed $lower]} {set ready 0}
                        if {$upper eq $net && [dict exists $placed $lower]
                                && [lindex [dict get $placed $lower] 0] >= $level} {set ready 0}
                    }
                    if {$ready} {
                        dict set placed $net [list $level $layer]
                        set right $high
                    } else {
                        lappend waiting $net
                    }
                }
                set nets $waiting
            }
            incr level
            if {$level > 40} {error "sa_latch: cyclic column constraints among $nets"}
        }
        return $placed
    }
}

namespace eval orcham::latch_layout {

    # MIRROR
    # Nets swap with their twin under the mirror about the cell axis.
    variable twin_nets {hold_p hold_n side_a side_b out_a out_b inp inn reset_b set_b
        match match_b reset_stack set_stack}

    proc twin {net} {
        variable twin_nets
        set index [lsearch -exact $twin_nets $net]
        if {$index < 0} {return $net}
        return [lindex $twin_nets [expr {$index ^ 1}]]
    }

    proc twin_segment {segment} {
        if {[regexp {^(.*)@([LR])$} $segment -> net side]} {
            return "[twin $net]@[expr {$side eq "L" ? "R" : "L"}]"
        }
        return [twin $segment]
    }

    # Device entries {name twin model W L left gate right} of the left half,
    # listed from the outside in, become both halves with their centres. The
    # gap between the innermost devices is centred on the axis.
    proc mirror_row {entries centre axis gap} {
        set placed {}
        set cursor [expr {$centre eq "" ? -$gap / 2.0 : -[half_extent [lindex $centre 4]] - $gap}]
        if {$centre ne ""} {
            lassign $centre name twin_name model width length left gate right
            lappend placed [list $name $model $width $length $left $gate $right $axis 0.0]
        }
        foreach entry [lreverse $entries] {
            if {[llength $entry] == 0} continue
            lassign $entry name twin_name model width length left gate right
            set extent [half_extent $length]
            set u [expr {$cursor - $extent}]
            set offset [expr {[string match MIN* $name] ? 0.65 : 0.0}]
            lappend placed [list $name $model $width $length $left $gate $right \
                [expr {$axis + $u}] $offset]
            lappend placed [list $twin_name $model $width $length [twin $right] [twin $gate] \
                [twin $left] [expr {$axis - $u}] [expr {-$offset}]]
            set cursor [expr {$u - $extent - $gap}]
        }
        return $placed
    }

    # Slots of the left half pair a lower and an upper device on one centre.
    proc mirror_slots {slots axis gap} {
        set lower {}
        set upper {}
        set cursor [expr {-$gap / 2.0}]
        foreach slot [lreverse $slots] {
            set extent 0.0
            foreach device $slot {
                if {[llength $device] > 0} {
                    set extent [expr {max($extent, [half_extent [lindex $device 4]])}]
                }
            }
            set u [expr {$cursor - $extent}]
            foreach device $slot row {lower upper} {
                if {[llength $device] == 0} continue
                lassign $device name twin_name model width length left gate right
                lappend $row [list $name $model $width $length $left $gate $right [expr {$axis + $u}] 0.0]
                lappend $row [list $twin_name $model $width $length [twin $right] [twin $gate] \
                    [twin $left] [expr {$axis - $u}] 0.0]
            }
            set cursor [expr {$u - $extent - $gap}]
        }
        return [list $lower $upper]
    }

    proc overlap {a b gap} {
        lassign $a a1 a2
        lassign $b b1 b2
        return [expr {$a1 < $b2 + $gap && $b1 < $a2 + $gap}]
    }
}

# STRONGARM LATCH
# Three stripes, each two device rows around one routing channel, from the
# bottom: the clock and power-off logic, the input pair, and the StrongARM
# with its isolation gates, buffers and SR latch. The input pair and the
# StrongARM are mirror images about the cell axis, with hold_p, side_a and
# out_a on the left and their twins on the right. The four MIM capacitors sit
# over the logic with their bottom plates on VSS.
#
# Every net that the input pair spreads over both halves (hold and side nodes)
# has one line a side. The two lines of a net meet on a metal 2 bar in the
# strip between the pair and the StrongARM, where the bars lie over a VDD
# plate, and only the bars cross. out_a and out_b change levels at the axis,
# one over metal 3 and the other over metal 4. Coordinates are in um with the
# origin at the lower-left corner.

proc orcham::draw_sa_latch {} {
    set lib orcham::latch_layout

    # FLOOR PLAN CONSTANTS
    set cell_width 24.0
    set axis 12.0
    set rail 0.42              ;# tap strip height
    set rail_gap 0.3           ;# tap strip to diffusion
    set dummy_gap 0.74         ;# tap strip to diffusion where a gate pad faces the strip
    set pad_reach 0.435        ;# gate pad beyond the diffusion
    set track_clear 0.3        ;# gate pad to the via of a track
    set pitch 0.46             ;# channel level pitch
    set device_gap 0.2
    set left_edge 0.9          ;# VSS spine and well margin on the left
    set pin_strip 1.2
    set twist_reach 0.8        ;# out_a and out_b change levels this far from the axis

    # DEVICES
    # Fields are name, model, W, L, left, gate, right. A device with all three
    # terminals on the rail is a dummy. Wide devices are split into parallel
    # fingers, which LVS merges.
    set logic {
        {{MCLKN    nfet_01v8 0.5  0.15 VSS         clk        clk_b}
         {MCLKP    pfet_01v8 1    0.15 VDD         clk        clk_b}}
        {{MLATEN   nfet_01v8 0.5  1    clk_late    clk_b      VSS}
         {MLATEP   pfet_01v8 1    1    clk_late    clk_b      VDD}}
        {{MFIREN2  nfet_01v8 1    0.15 VSS         clk_late   fire_stack}
         {MFIREP2  pfet_01v8 1    0.15 VDD         clk_late   fire_b}}
        {{MFIREN1  nfet_01v8 1    0.15 fire_stack  clk        fire_b}
         {MFIREP1  pfet_01v8 1    0.15 fire_b      clk        VDD}}
        {{MTRKN1   nfet_01v8 0.5  1    VSS         clk        track}
         {MTRKP1   pfet_01v8 1    0.15 VDD         clk        track_stack}}
        {{MTRKN2   nfet_01v8 0.5  1    track       clk_late   VSS}
         {MTRKP2   pfet_01v8 1    0.15 track_stack clk_late   track}}
        {{MTRKBN   nfet_01v8 0.5  0.15 VSS         track      track_b}
         {MTRKBP   pfet_01v8 1    0.5  VDD         track      track_b}}
        {{MOFFN    nfet_01v8 0.42 0.15 VSS         track_b    isolated_b}
         {MOFFP    pfet_01v8 0.42 0.15 VDD         track_b    isolated_b}}
        {{MCOREN2  nfet_01v8 0.84 0.15 VSS         isolated_b core_stack}
         {MCOREP2  pfet_01v8 0.42 1    VDD         isolated_b sw3_core_b}}
        {{MCOREN1  nfet_01v8 0.84 0.15 core_stack  sw3        sw3_core_b}
         {MCOREP1  pfet_01v8 0.42 0.15 sw3_core_b  sw3        VDD}}
        {{MCOREN   nfet_01v8 0.42 0.15 VSS         sw3_core_b sw3_core}
         {MCOREP   pfet_01v8 0.84 0.5  VDD         sw3_core_b sw3_core}}
    }

    # Left halves below carry the twin's name second. The input pair is common
    # centroid over two rows with a dummy at each end, and the upper row sits
    # half a finger off the lower one around a dummy on the axis, so that no
    # column of one row meets a column of the other.
    set pair_lower {
        {MTAIL_1 MTAIL_2 pfet_01v8     1   0.5  VDD    fire_b tail}
        {DUMMY_1 DUMMY_2 pfet_01v8_lvt 0.9 1.75 VDD    VDD    VDD}
        {MINP_1  MINN_4  pfet_01v8_lvt 0.9 1.75 tail   hold_p side_a}
        {MINN_1  MINP_4  pfet_01v8_lvt 0.9 1.75 side_b hold_n tail}
    }
    set pair_upper {
        {MTAIL_3 MTAIL_4 pfet_01v8     1   0.5  VDD    fire_b tail}
        {DUMMY_3 DUMMY_4 pfet_01v8_lvt 0.9 1.75 VDD    VDD    VDD}
        {MINN_2  MINP_3  pfet_01v8_lvt 0.9 1.75 side_b hold_n tail}
        {MINP_2  MINN_3  pfet_01v8_lvt 0.9 1.75 tail   hold_p side_a}
    }
    set pair_centre {DUMMY_5 DUMMY_5 pfet_01v8_lvt 0.9 1.75 VDD VDD VDD}
    # The isolation gates sit between rail terminals on both rows, so that inp
    # and hold_p have no switching neighbour.
    set strongarm {
        {{MRESP1   MSETP1   pfet_01v8     0.84 0.5  VDD         reset_b match_b}
         {MRESN1   MSETN1   nfet_01v8     0.84 0.15 match_b     reset_b reset_stack}}
        {{MRESP2   MSETP2   pfet_01v8     0.84 0.5  match_b     match   VDD}
         {MRESN2   MSETN2   nfet_01v8     0.84 0.15 reset_stack match   VSS}}
        {{MISOPP   MISONP   pfet_01v8_lvt 0.42 0.35 inp         track_b hold_p}
         {MISOPN   MISONN   nfet_01v8_lvt 0.42 0.15 inp         track   hold_p}}
        {{MBUFPA   MBUFPB   pfet_01v8     1.5  0.15 VDD         out_a   reset_b}
         {MBUFNA   MBUFNB   nfet_01v8     0.42 0.15 VSS         out_a   reset_b}}
        {{}
         {MRSTSA   MRSTSB   nfet_01v8     0.42 0.15 VSS         fire_b  side_a}}
        {{MLATPA_1 MLATPB_1 pfet_01v8     1.33 0.5  side_a      out_b   out_a}
         {MRSTOA   MRSTOB   nfet_01v8     0.42 0.15 VSS         fire_b  out_a}}
        {{MLATPA_2 MLATPB_2 pfet_01v8     1.33 0.5  out_a       out_b   side_a}
         {MLATNA_1 MLATNB_1 nfet_01v8     1    0.15 out_a       out_b   VSS}}
        {{MLATPA_3 MLATPB_3 pfet_01v8     1.33 0.5  side_a      out_b   out_a}
         {MLATNA_2 MLATNB_2 nfet_01v8     1    0.15 VSS         out_b   out_a}}
    }

    # X PLACEMENT
    set rows {}
    set cursor $left_edge
    foreach slot $logic {
        set extent 0.0
        foreach device $slot {
            set extent [expr {max($extent, [${lib}::half_extent [lindex $device 3]])}]
        }
        foreach device $slot row {lower upper} {
            lassign $device name model width length left gate right
            dict lappend rows 0,$row [list $name $model $width $length $left $gate $right \
                [expr {$cursor + $extent}] 0.0]
        }
        set cursor [expr {$cursor + 2 * $extent + $device_gap}]
    }
    dict set rows 1,lower [${lib}::mirror_row $pair_lower "" $axis $device_gap]
    dict set rows 1,upper [${lib}::mirror_row $pair_upper $pair_centre $axis $device_gap]
    lassign [${lib}::mirror_slots $strongarm $axis $device_gap] lower upper
    dict set rows 2,lower $lower
    dict set rows 2,upper $upper
    set row_types {0,lower n 0,upper p 1,lower p 1,upper p 2,lower p 2,upper n}

    set devices {}
    dict for {key entries} $rows {
        lassign [split $key ,] stripe row
        set type [dict get $row_types $key]
        set rail_net [expr {$type eq "n" ? "VSS" : "VDD"}]
        foreach entry $entries {
            lassign $entry name model width length left gate right x offset
            dict set devices $name [dict create stripe $stripe row $row model $model \
                width $width length $length left $left gate $gate right $right x $x \
                gate_offset $offset type $type \
                dummy [expr {$left eq $rail_net && $gate eq $rail_net && $right eq $rail_net}]]
        }
    }

    # COLUMNS
    # Facing terminals of neighbouring devices on one net are joined on metal 1
    # beside the diffusion and need one column between them. Left of the axis
    # the left device keeps it, right of the axis the right one, and a joint
    # across the axis gets its column on the axis.
    set uses {}
    dict for {name device} $devices {
        if {[dict get $device dummy]} continue
        foreach terminal {left gate right} {
            dict incr uses [dict get $device $terminal]
        }
    }
    set columns {}
    set bridges {}
    foreach key [lsort [dict keys $rows]] {
        set names {}
        foreach entry [dict get $rows $key] {lappend names [lindex $entry 0]}
        set names [lsort -command {apply {{a b} {
            upvar 1 devices devices
            expr {[dict get $devices $a x] < [dict get $devices $b x] ? -1 : 1}
        }}} $names]
        set previous ""
        foreach name $names {
            set device [dict get $devices $name]
            set stripe [dict get $device stripe]
            set rail_net [expr {[dict get $device type] eq "n" ? "VSS" : "VDD"}]
            set skip_left 0
            set drop_right 0
            set axis_column 0
            if {$previous ne ""} {
                set before [dict get $devices $previous]
                set net [dict get $before right]
                if {$net eq [dict get $device left] && $net ne $rail_net
                        && ![dict get $device dummy]} {
                    lappend bridges [list $previous $name $net]
                    set mirrored [expr {$stripe > 0}]
                    set left_x [dict get $before x]
                    set right_x [dict get $device x]
                    if {$mirrored && $left_x < $axis && $right_x > $axis} {
                        set skip_left 1
                        set drop_right 1
                        set axis_column [expr {[dict get $uses $net] > 2}]
                    } elseif {$mirrored && $left_x > $axis} {
                        set drop_right 1
                        set skip_left [expr {[dict get $uses $net] == 2}]
                    } else {
                        set skip_left 1
                        set drop_right [expr {[dict get $uses $net] == 2}]
                    }
                    if {$drop_right} {
                        set columns [lrange $columns 0 end-1]
                    }
                    if {$axis_column} {
                        lappend columns [dict create stripe $stripe row [dict get $device row] \
                            device $name terminal joint net $net x $axis]
                    }
                }
            }
            if {![dict get $device dummy]} {
                set offset [${lib}::column_offset [dict get $device length]]
                set x0 [dict get $device x]
                foreach terminal {left gate right} x [list [expr {$x0 - $offset}] \
                        [expr {$x0 + [dict get $device gate_offset]}] [expr {$x0 + $offset}]] {
                    set net [dict get $device $terminal]
                    if {$net eq $rail_net} continue
                    if {$terminal eq "left" && $skip_left} continue
                    lappend columns [dict create stripe $stripe row [dict get $device row] \
                        device $name terminal $terminal net $net x $x]
                }
            }
            set previous $name
        }
    }

    # SEGMENTS
    # In the mirrored stripes a net has one track per half, except the nets
    # that must cross the axis in the channel.
    set spanning {tail match match_b}
    set column_list {}
    foreach column $columns {
        set net [dict get $column net]
        if {[dict get $column stripe] == 0 || $net in $spanning} {
            dict set column segment $net
        } else {
            dict set column segment "$net@[expr {[dict get $column x] < $axis ? "L" : "R"}]"
        }
        lappend column_list $column
    }
    set columns $column_list

    # METAL 3 LINES
    # Left half as {net u attachments}, where an attachment is a stripe and a
    # segment. Each gets its twin on the right. inp runs between the track and
    # track_b lines, whose opposite swings cancel on it.
    set left_lines {
        {inp    -8.05 {2 inp@L}}
        {track  -7.4  {2 track@L 0 track}}
        {track_b -8.7 {2 track_b@L 0 track_b}}
        {fire_b -6.75 {2 fire_b@L 1 fire_b@L 0 fire_b}}
        {hold_p -2.9  {2 hold_p@L 1 hold_p@L}}
        {side_a -1.85 {2 side_a@L 1 side_a@L}}
        {hold_n -0.62 {1 hold_n@L}}
        {side_b -4.31 {1 side_b@L}}
    }
    set lines {}
    foreach entry $left_lines {
        lassign $entry net u attachments
        set mirrored {}
        foreach {stripe segment} $attachments {
            lappend mirrored $stripe [${lib}::twin_segment $segment]
        }
        lappend lines [dict create net $net x [expr {$axis + $u}] attach $attachments]
        lappend lines [dict create net [${lib}::twin $net] x [expr {$axis - $u}] attach $mirrored]
    }
    set line_limit [expr {$cell_width - 1.0 - 0.165 - 0.05}]
    set right_pins {clk sw3 sw3_core}
    set k 0
    foreach net $right_pins {
        lappend lines [dict create net $net x [expr {$line_limit - $k * 0.65}] attach [list 0 $net] pin 1]
        incr k
    }
    set match_x $line_limit
    set match_b_x [expr {$line_limit - 0.65}]

    # TRACKS
    set spans {}
    foreach column $columns {
        set key "[dict get $column stripe],[dict get $column segment]"
        set x [dict get $column x]
        set span [list [expr {$x - 0.16}] [expr {$x + 0.16}]]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            set span [list [expr {min($low, $x - 0.16)}] [expr {max($high, $x + 0.16)}]]
        }
        dict set spans $key $span
    }
    set metal2_only {}
    foreach line $lines {
        foreach {stripe segment} [dict get $line attach] {
            set key "$stripe,$segment"
            set x [dict get $line x]
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $x - 0.14)}] [expr {max($high, $x + 0.14)}]]
            if {$stripe == 0 && ![dict exists $line pin]} {lappend metal2_only $segment}
        }
    }
    foreach {segment x} [list out_a@L [expr {$axis - $twist_reach}] out_b@L [expr {$axis - $twist_reach}] \
            out_a@R [expr {$axis + $twist_reach}] out_b@R [expr {$axis + $twist_reach}]] {
        lassign [dict get $spans 2,$segment] low high
        dict set spans 2,$segment [list [expr {min($low, $x - 0.14)}] [expr {max($high, $x + 0.14)}]]
    }
    foreach {segment x} [list match $match_x match_b $match_b_x] {
        lassign [dict get $spans 2,$segment] low high
        dict set spans 2,$segment [list $low [expr {max($high, $x + 0.14)}]]
    }

    # Levels of the mirrored channels, left half and spanning nets. out_a and
    # out_b swap levels 2 and 4 at the axis.
    set fixed_levels {
        1 {side_b@L {0 metal2} fire_b@L {1 metal2} hold_n@L {1 metal2} tail {1 locali}
           hold_p@L {2 metal2} side_a@L {3 metal2}}
        2 {inp@L {0 metal2} hold_p@L {0 metal2} track_b@L {1 metal2} side_a@L {1 metal2}
           reset_b@L {1 locali} track@L {2 metal2} out_b@L {2 metal2} fire_b@L {3 metal2}
           match {3 locali} out_a@L {4 metal2} match_b {4 locali}}
    }
    set levels {}
    set level_count {}
    foreach stripe {0 1 2} {
        set stripe_spans {}
        dict for {key span} $spans {
            lassign [split $key ,] s segment
            if {$s == $stripe} {dict set stripe_spans $segment $span}
        }
        set below {}
        foreach a $columns {
            if {[dict get $a stripe] != $stripe || [dict get $a row] ne "lower"} continue
            foreach b $columns {
                if {[dict get $b stripe] != $stripe || [dict get $b row] ne "upper"} continue
                if {[dict get $a segment] eq [dict get $b segment]} continue
                if {abs([dict get $a x] - [dict get $b x]) < 0.40} {
                    lappend below [list [dict get $a segment] [dict get $b segment]]
                }
            }
        }
        set below [lsort -unique $below]
        if {[dict exists $fixed_levels $stripe]} {
            set placed {}
            dict for {segment place} [dict get $fixed_levels $stripe] {
                dict set placed $segment $place
                if {[string match *@L $segment]} {
                    dict set placed [${lib}::twin_segment $segment] $place
                }
            }
            if {[lsort [dict keys $placed]] ne [lsort [dict keys $stripe_spans]]} {
                error "sa_latch: channel $stripe levels [lsort [dict keys $placed]] for [lsort [dict keys $stripe_spans]]"
            }
            foreach pair $below {
                lassign $pair lower upper
                if {[lindex [dict get $placed $lower] 0] >= [lindex [dict get $placed $upper] 0]} {
                    error "sa_latch: channel $stripe needs $lower below $upper"
                }
            }
            foreach a [dict keys $placed] {
                foreach b [dict keys $placed] {
                    if {[string compare $a $b] >= 0} continue
                    if {[dict get $placed $a] ne [dict get $placed $b]} continue
                    if {[${lib}::overlap [dict get $stripe_spans $a] [dict get $stripe_spans $b] 0.14]} {
                        error "sa_latch: channel $stripe tracks $a and $b overlap"
                    }
                }
            }
        } else {
            # the pin nets reach their lines through a via stack past the last
            # device, where no metal 2 track runs
            set placed [${lib}::assign_levels $stripe_spans $below [lsort -unique $metal2_only] $right_pins]
        }
        set count 0
        dict for {segment place} $placed {
            set count [expr {max($count, [lindex $place 0] + 1)}]
        }
        dict set levels $stripe [dict create spans $stripe_spans placed $placed]
        dict set level_count $stripe $count
    }

    # CAPACITORS
    # Each hold capacitor and the side capacitor above it sit on their own
    # half, as mirror images, with the bottom plate vias on the outer side.
    set hold_y [expr {0.13 + 2.2}]
    set side_y [expr {$hold_y + 3.84}]
    set hold_u 3.15
    set side_u 2.15
    set capacitors [list \
        CHOLDN 4 [expr {$axis + $hold_u}] $hold_y 0 \
        CHOLDP 4 [expr {$axis - $hold_u}] $hold_y h \
        CSIDEB 2 [expr {$axis + $side_u}] $side_y 0 \
        CSIDEA 2 [expr {$axis - $side_u}] $side_y h]
    set plate_reach [expr {$hold_u + 2.93}]
    # metal 3 other than the plates stays 1.34 um from the MiM layer
    set line_floor [expr {$side_y + 1.0 + 1.34 + 0.2}]

    # Y PLACEMENT
    # Rows are aligned at their channel side. The logic's p row and the
    # pair's lower row share a strip. Between the pair and the StrongARM the
    # strip lies under a VDD plate that carries the crossing bars.
    set max_width {}
    set has_dummy {}
    dict for {name device} $devices {
        set key "[dict get $device stripe],[dict get $device row]"
        set width [dict get $device width]
        if {![dict exists $max_width $key] || [dict get $max_width $key] < $width} {
            dict set max_width $key $width
        }
        if {[dict get $device dummy]} {dict set has_dummy $key 1}
    }
    set bar_order {hold_p hold_n VDD side_a side_b VDD}
    set bar_pitch 0.42
    set bar_margin 0.2
    set rail_y {}
    set edge {}
    set channel_y {}
    set y 0.13
    lappend rail_y [list VSS $y]
    set y [expr {$y + $rail}]
    foreach stripe {0 1 2} {
        set key "$stripe,lower"
        set bottom [expr {$y + ([dict exists $has_dummy $key] ? $dummy_gap : $rail_gap)}]
        set channel_side [expr {$bottom + [dict get $max_width $key]}]
        dict set edge $key $channel_side
        set first [expr {$channel_side + $pad_reach + $track_clear}]
        dict set channel_y $stripe $first
        set last [expr {$first + ([dict get $level_count $stripe] - 1) * $pitch}]
        set key "$stripe,upper"
        set channel_side [expr {$last + $track_clear + $pad_reach}]
        dict set edge $key $channel_side
        set top [expr {$channel_side + [dict get $max_width $key]}]
        if {$stripe == 1} {
            set plate_bottom [expr {$top + $bar_margin}]
            set bar_y {}
            set shield_y {}
            set k 0
            foreach net $bar_order {
                set y [expr {$plate_bottom + 0.2 + $k * $bar_pitch}]
                if {$net eq "VDD"} {lappend shield_y $y} else {dict set bar_y $net $y}
                incr k
            }
            set plate_top [expr {$plate_bottom + 0.4 + ($k - 1) * $bar_pitch}]
            set y [expr {($plate_bottom + $plate_top - $rail) / 2.0}]
            lappend rail_y [list VDD $y]
            set y [expr {$plate_top + $bar_margin - $rail_gap}]
            continue
        }
        set y [expr {$top + ([dict exists $has_dummy $key] ? $dummy_gap : $rail_gap)}]
        if {$stripe == 0} {
            # lines end 1.34 um above the side capacitors, and the pair
            # channel stays half a micron above that
            set pair_channel [expr {$y + $rail + $dummy_gap + [dict get $max_width 1,lower] + $pad_reach + $track_clear}]
            set y [expr {$y + max(0.0, $line_floor + 0.5 - $pair_channel)}]
        }
        set net [expr {[dict get $row_types $key] eq "n" ? "VSS" : "VDD"}]
        lappend rail_y [list $net $y]
        set y [expr {$y + $rail}]
    }
    set cell_height [expr {[lindex [lindex $rail_y end] 1] + $rail + 0.13}]
    if {[dict get $channel_y 1] < $line_floor + 0.5} {
        error "sa_latch: pair channel at [dict get $channel_y 1] is too close to the capacitors"
    }

    # PIN PADS
    # Right-edge pads sit beside the rows, clear of every channel, and the
    # top pads drop on metal 2 for 1 um before their metal 3 line starts.
    set pad_left [expr {$cell_width - $pin_strip}]
    set vss_pad [list 0.0 1.0]
    set vdd_rail [lindex [lindex $rail_y 1] 1]
    set vdd_pad [list [expr {$vdd_rail + $rail / 2.0 - 0.5}] [expr {$vdd_rail + $rail / 2.0 + 0.5}]]
    set pad_y [dict create \
        clk      [expr {[dict get $channel_y 0] - 0.185 - 0.15 - 0.25}] \
        sw3      [expr {[lindex $vdd_pad 0] - 0.6 - 0.25}] \
        sw3_core [expr {[lindex $vdd_pad 1] + 0.6 + 0.25}] \
        match    [expr {[dict get $edge 1,upper] + 0.5}] \
        match_b  [expr {[dict get $edge 2,lower] - 0.5}]]
    set pads [list $vss_pad $vdd_pad]
    dict for {net y} $pad_y {
        lappend pads [list [expr {$y - 0.25}] [expr {$y + 0.25}]]
    }
    foreach a $pads {
        foreach b $pads {
            if {$a eq $b} continue
            if {[lindex $a 1] + 0.6 > [lindex $b 0] && [lindex $b 1] + 0.6 > [lindex $a 0]} {
                error "sa_latch: right-edge pads $a and $b are too close"
            }
        }
    }
    set drop_y [expr {$cell_height - 0.4 - 1.0 - 0.165 - 0.05}]

    # LINE POINTS
    # Every line gets the tracks it attaches to, and its pad, bar or the top
    # of its capacitor strap.
    set drawn_lines {}
    foreach line $lines {
        set net [dict get $line net]
        set points {}
        set stacks {}
        foreach {stripe segment} [dict get $line attach] {
            lassign [dict get [dict get $levels $stripe] placed $segment] level layer
            set y [${lib}::track_y $channel_y $stripe $level $pitch]
            lappend points $y
            if {$layer eq "locali"} {lappend stacks $y}
        }
        set strap ""
        if {[dict exists $pad_y $net]} {lappend points [dict get $pad_y $net]}
        if {$net in {inp inn}} {lappend points $drop_y}
        set vias $points
        set bar_vias {}
        if {[dict exists $bar_y $net]} {
            lappend points [dict get $bar_y $net]
            lappend bar_vias [dict get $bar_y $net]
            if {[llength [dict get $line attach]] > 2} {
                set strap $line_floor
                lappend points $strap
            }
        }
        dict set line points $points
        dict set line vias $vias
        dict set line strap $strap
        dict set line stacks $stacks
        dict set line bar_vias $bar_vias
        lappend drawn_lines $line
    }

    # CELL
    cellname create sa_latch
    load sa_latch

    # DEVICES
    set diffusion {}
    dict for {name device} $devices {
        set key "[dict get $device stripe],[dict get $device row]"
        set width [dict get $device width]
        if {[dict get $device row] eq "lower"} {
            set bottom [expr {[dict get $edge $key] - $width}]
            set side [expr {[dict get $device dummy] ? "bottom" : "top"}]
        } else {
            set bottom [dict get $edge $key]
            set side [expr {[dict get $device dummy] ? "top" : "bottom"}]
        }
        ${lib}::place $name [dict get $device model] $width [dict get $device length] \
            [dict get $device x] $bottom $side
        dict set diffusion $name [list $bottom [expr {$bottom + $width}]]
    }

    # TAP STRIPS
    foreach entry $rail_y {
        lassign $entry net y
        if {$net eq "VSS"} {
            set tap psubdiff
            set contact psubdiffcont
            set x1 0.13
        } else {
            set tap nsubdiff
            set contact nsubdiffcont
            set x1 0.6
        }
        set x2 [expr {$net eq "VSS" ? $cell_width - 0.13 : $cell_width - 0.2}]
        set y2 [expr {$y + $rail}]
        ${lib}::rect $tap $x1 $y $x2 $y2
        ${lib}::rect locali $x1 $y $x2 $y2
        set inset [expr {($rail - 0.17) / 2.0}]
        ${lib}::rect $contact [expr {$x1 + $inset}] [expr {$y + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        ${lib}::rect viali [expr {$x1 + $inset}] [expr {$y + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        ${lib}::rect metal1 $x1 $y $cell_width $y2
    }
    set bottom_rail [lindex [lindex $rail_y 0] 1]
    set top_rail [lindex [lindex $rail_y end] 1]
    set upper_vdd [lindex [lindex $rail_y 2] 1]
    ${lib}::rect metal1 0.0 $bottom_rail 0.4 [expr {$top_rail + $rail}]
    ${lib}::rect metal1 [expr {$cell_width - 0.4}] $vdd_rail $cell_width [expr {$upper_vdd + $rail}]
    ${lib}::rect metal1 0.6 $plate_bottom $cell_width $plate_top
    ${lib}::rect nwell 0.0 [expr {[dict get $edge 0,upper] - 0.6}] $cell_width [expr {[dict get $edge 2,lower] + 0.6}]

    # RAIL CONNECTIONS
    dict for {name device} $devices {
        set row [dict get $device row]
        set rail_net [expr {[dict get $device type] eq "n" ? "VSS" : "VDD"}]
        lassign [dict get $diffusion $name] bottom top
        set length [dict get $device length]
        set x0 [dict get $device x]
        set offset [${lib}::column_offset $length]
        set index [expr {2 * [dict get $device stripe] + ($row eq "upper")}]
        set rail_centre [expr {[lindex [lindex $rail_y [expr {($index + 1) / 2}]] 1] + $rail / 2.0}]
        if {[dict get $device dummy]} {
            set extent [${lib}::half_extent $length]
            if {$row eq "lower"} {
                ${lib}::rect metal1 [expr {$x0 - $extent}] $rail_centre [expr {$x0 + $extent}] $top
            } else {
                ${lib}::rect metal1 [expr {$x0 - $extent}] $bottom [expr {$x0 + $extent}] $rail_centre
            }
            continue
        }
        foreach terminal {left right} sign {-1 1} {
            if {[dict get $device $terminal] ne $rail_net} continue
            set x [expr {$x0 + $sign * $offset}]
            set strip [expr {$x0 + $sign * ($length / 2.0 + 0.145)}]
            ${lib}::rect metal1 [expr {min($strip, $x)}] $bottom [expr {max($strip, $x)}] $top
            if {$row eq "lower"} {
                ${lib}::rect metal1 [expr {$x - 0.13}] $rail_centre [expr {$x + 0.13}] $top
            } else {
                ${lib}::rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $rail_centre
            }
        }
    }

    # BRIDGES
    foreach bridge $bridges {
        lassign $bridge left_name right_name net
        set left [dict get $devices $left_name]
        set right [dict get $devices $right_name]
        set x1 [expr {[dict get $left x] + [dict get $left length] / 2.0 + 0.145}]
        set x2 [expr {[dict get $right x] - [dict get $right length] / 2.0 - 0.145}]
        lassign [dict get $diffusion $left_name] b1 t1
        lassign [dict get $diffusion $right_name] b2 t2
        ${lib}::rect metal1 $x1 [expr {max($b1, $b2)}] $x2 [expr {min($t1, $t2)}]
    }

    # COLUMNS AND TRACKS
    foreach column $columns {
        set stripe [dict get $column stripe]
        set name [dict get $column device]
        set device [dict get $devices $name]
        set x [dict get $column x]
        lassign [dict get $diffusion $name] bottom top
        lassign [dict get [dict get $levels $stripe] placed [dict get $column segment]] level layer
        set y [${lib}::track_y $channel_y $stripe $level $pitch]
        set length [dict get $device length]
        set lower [expr {[dict get $column row] eq "lower"}]
        switch [dict get $column terminal] {
            gate {
                set start [expr {$lower ? $top + 0.16 : $bottom - 0.16}]
            }
            joint {
                set start [expr {$lower ? $top : $bottom}]
            }
            default {
                set strip [expr {[dict get $device x] + ($x > [dict get $device x] ? 1 : -1) * ($length / 2.0 + 0.145)}]
                ${lib}::rect metal1 [expr {min($strip, $x)}] $bottom [expr {max($strip, $x)}] $top
                set start [expr {$lower ? $bottom : $top}]
            }
        }
        ${lib}::rect metal1 [expr {$x - 0.13}] [expr {min($start, $y - 0.16)}] [expr {$x + 0.13}] [expr {max($start, $y + 0.16)}]
        if {$layer eq "metal2"} {
            ${lib}::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        } else {
            ${lib}::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    dict for {stripe level_info} $levels {
        dict for {segment place} [dict get $level_info placed] {
            lassign $place level layer
            lassign [dict get [dict get $level_info spans] $segment] low high
            set y [${lib}::track_y $channel_y $stripe $level $pitch]
            ${lib}::rect $layer $low [expr {$y - 0.13}] $high [expr {$y + 0.13}]
        }
    }

    # SR LATCH OUTPUTS
    # match and match_b run on local interconnect and reach their pin lines
    # on metal 2 from their last column.
    set outputs [list match [expr {$axis + 9.96}] $match_x match_b [expr {$axis + 9.0}] $match_b_x]
    foreach {net column_x line_x} $outputs {
        set found 0
        foreach column $columns {
            if {[dict get $column net] eq $net && abs([dict get $column x] - $column_x) < 0.01} {set found 1}
        }
        if {!$found} {error "sa_latch: no $net column at $column_x"}
        lassign [dict get [dict get $levels 2] placed $net] level layer
        set y [${lib}::track_y $channel_y 2 $level $pitch]
        ${lib}::flat_via1 $column_x $y
        ${lib}::rect metal2 [expr {min($column_x, $line_x) - 0.14}] [expr {$y - 0.13}] \
            [expr {max($column_x, $line_x) + 0.14}] [expr {$y + 0.13}]
        if {abs($column_x - $line_x) < 0.6} {
            ${lib}::rect metal2 [expr {min($column_x, $line_x)}] [expr {$y - 0.16}] \
                [expr {max($column_x, $line_x)}] [expr {$y + 0.16}]
        }
        ${lib}::rect metal2 [expr {$line_x - 0.185}] [expr {$y - 0.14}] [expr {$line_x + 0.185}] [expr {$y + 0.14}]
        ${lib}::rect metal3 [expr {$line_x - 0.165}] [expr {$y - 0.165}] [expr {$line_x + 0.165}] [expr {$y + 0.165}]
        ${lib}::rect via2 [expr {$line_x - 0.14}] [expr {$y - 0.14}] [expr {$line_x + 0.14}] [expr {$y + 0.14}]
        lappend drawn_lines [dict create net $net x $line_x points [list $y [dict get $pad_y $net]] \
            vias [list [dict get $pad_y $net]] strap "" stacks {} bar_vias {}]
    }

    # OUTPUT TWIST
    # out_a climbs from level 4 to level 2 on metal 3 and out_b falls from
    # level 2 to level 4 on metal 4, crossing over the axis.
    set low_y [${lib}::track_y $channel_y 2 2 $pitch]
    set high_y [${lib}::track_y $channel_y 2 4 $pitch]
    set left_x [expr {$axis - $twist_reach}]
    set right_x [expr {$axis + $twist_reach}]
    ${lib}::via2 $left_x $high_y
    ${lib}::via2 $right_x $low_y
    ${lib}::rect metal3 [expr {$left_x - 0.165}] [expr {$high_y - 0.165}] [expr {$axis + 0.165}] [expr {$high_y + 0.165}]
    ${lib}::rect metal3 [expr {$axis - 0.165}] [expr {$low_y - 0.165}] [expr {$axis + 0.165}] [expr {$high_y + 0.165}]
    ${lib}::rect metal3 [expr {$axis - 0.165}] [expr {$low_y - 0.165}] [expr {$right_x + 0.165}] [expr {$low_y + 0.165}]
    foreach {x y} [list $left_x $low_y $right_x $high_y] {
        ${lib}::via2 $x $y
        ${lib}::via3 $x $y
        ${lib}::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    }
    ${lib}::rect metal4 [expr {$left_x - 0.2}] [expr {$low_y - 0.2}] [expr {$axis + 0.2}] [expr {$low_y + 0.2}]
    ${lib}::rect metal4 [expr {$axis - 0.2}] [expr {$low_y - 0.2}] [expr {$axis + 0.2}] [expr {$high_y + 0.2}]
    ${lib}::rect metal4 [expr {$axis - 0.2}] [expr {$high_y - 0.2}] [expr {$right_x + 0.2}] [expr {$high_y + 0.2}]

    # CROSSING BARS
    # The two lines of each hold and side net meet on a bar. VDD bars part
    # the hold bars from the side bars and close the stack, so that side_a and
    # side_b each have one VDD neighbour.
    set bar_x {}
    foreach line $drawn_lines {
        set net [dict get $line net]
        if {[dict exists $bar_y $net]} {
            dict lappend bar_x $net [dict get $line x]
        }
    }
    dict for {net xs} $bar_x {
        set y [dict get $bar_y $net]
        ${lib}::rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.14}] [expr {$y - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.14}] [expr {$y + 0.13}]
    }
    set reach [expr {[tcl::mathfunc::max {*}[dict get $bar_x side_a]] + 0.3 - $axis}]
    foreach y $shield_y {
        ${lib}::rect metal2 [expr {$axis - $reach}] [expr {$y - 0.13}] [expr {$axis + $reach}] [expr {$y + 0.13}]
        foreach u {-3.6 0.0 3.6} {
            ${lib}::flat_via1 [expr {$axis + $u}] $y
        }
    }

    # METAL 3 LINES
    foreach line $drawn_lines {
        set x [dict get $line x]
        set ys [dict get $line points]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        ${lib}::rect metal3 [expr {$x - 0.165}] [expr {$low - 0.165}] [expr {$x + 0.165}] [expr {$high + 0.165}]
        foreach y [dict get $line vias] {
            ${lib}::via2 $x $y
        }
        foreach y [dict get $line bar_vias] {
            ${lib}::flat_via2 $x $y
        }
        foreach y [dict get $line stacks] {
            ${lib}::mcon $x $y
            ${lib}::via1 $x $y
        }
        if {[dict get $line strap] ne ""} {
            ${lib}::via3 $x [dict get $line strap]
        }
    }

    # CAPACITORS
    foreach {name side x y orientation} $capacitors {
        ${lib}::capacitor $name $side $x $y $orientation
    }
    # top plate straps from the line ends
    foreach line $drawn_lines {
        set net [dict get $line net]
        if {[dict get $line strap] eq ""} continue
        set y [dict get {hold_p 0 hold_n 0 side_a 1 side_b 1} $net]
        set y [expr {$y ? $side_y : $hold_y}]
        set x [dict get $line x]
        ${lib}::rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [dict get $line strap]
    }
    # the plates join, and reach the bottom strip outside the MiM layers
    ${lib}::rect metal3 [expr {$axis - $plate_reach}] [expr {$hold_y - 2.2}] \
        [expr {$axis + $plate_reach}] [expr {$side_y + 1.2}]
    foreach sign {-1 1} {
        set via_x [expr {$axis + $sign * ($hold_u + 1.75)}]
        ${lib}::via2 $via_x [expr {$bottom_rail + $rail / 2.0}]
        ${lib}::rect metal2 [expr {$via_x - 0.6}] [expr {$bottom_rail + 0.05}] [expr {$via_x + 0.6}] [expr {$bottom_rail + $rail - 0.05}]
        set hole [expr {$via_x + $sign * 0.33}]
        ${lib}::rect via1 [expr {$hole - 0.13}] [expr {$bottom_rail + 0.08}] [expr {$hole + 0.13}] [expr {$bottom_rail + 0.34}]
    }

    # PINS
    set centres {}
    foreach line $drawn_lines {
        set net [dict get $line net]
        set x [dict get $line x]
        if {$net in {inp inn}} {
            ${lib}::rect metal2 [expr {$x - 0.14}] [expr {$drop_y - 0.185}] [expr {$x + 0.14}] $cell_height
            ${lib}::pin $net [expr {$x - 0.2}] [expr {$cell_height - 0.4}] [expr {$x + 0.2}] $cell_height signal
            dict set centres $net [list $x [expr {$cell_height - 0.2}]]
        } elseif {[dict exists $pad_y $net]} {
            set y [dict get $pad_y $net]
            ${lib}::pin $net [expr {$x - 0.2}] [expr {$y - 0.25}] $cell_width [expr {$y + 0.25}] signal
            dict set centres $net [list [expr {($cell_width + $x - 0.2) / 2.0}] $y]
        }
    }
    foreach {net span y} [list VSS $vss_pad $bottom_rail VDD $vdd_pad $vdd_rail] {
        lassign $span y1 y2
        for {set x [expr {$pad_left + 0.3}]} {$x < $cell_width - 0.2} {set x [expr {$x + 0.5}]} {
            ${lib}::rect via1 [expr {$x - 0.13}] [expr {$y + 0.08}] [expr {$x + 0.13}] [expr {$y + 0.34}]
        }
        ${lib}::pin $net $pad_left $y1 $cell_width $y2 [expr {$net eq "VSS" ? "ground" : "power"}]
        dict set centres $net [list [expr {$cell_width - $pin_strip / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    set pins {}
    dict for {net centre} $centres {
        lassign $centre x y
        dict set pins $net [dict create x [expr {round($x * 1e4) / 1e4}] y [expr {round($y * 1e4) / 1e4}]]
    }

    select clear
    box values 0 0 0 0
    return [dict create width [expr {round($cell_width * 1e4) / 1e4}] \
        height [expr {round($cell_height * 1e4) / 1e4}] pins $pins]
}
