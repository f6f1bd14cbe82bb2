namespace eval orcham {}

source [file join [file dirname [info script]] leaf_layout.tcl]

# SIZE AND PINS
# Cell 3.0 um wide and 8.74 um high, origin at the lower-left corner.
#
#   pin     layer   x (um)          y (um)
#   live    metal1  0.07 to 0.33    0.62 to 8.12
#   stored  metal1  0.47 to 0.73    0.62 to 8.12
#   sw3     metal1  2.67 to 2.93    0.62 to 8.12
#   plate   metal1  2.05 to 2.37    7.64 to 7.96
#   VSS     metal1  0 to 3.0        0 to 0.48
#   VDD     metal1  0 to 3.0        8.26 to 8.74

proc orcham::draw_xor_driver {} {
    set lib orcham::leaf_layout

    # FLOOR PLAN
    set width 3.0
    set height 8.74
    set rail 0.48
    set strip_bottom 0.62
    set strip_top 8.12
    set live_x 0.2
    set stored_x 0.6
    set sw3_x 2.8

    # The left column holds the input inverters and the transmission gates.
    # Their stored and live gate contacts face the strips and the stored_b
    # contacts face the tracks. The right column holds the NAND pull-down,
    # and the NAND pull-up stands along the top under the output pad.
    set left_n 0.875          ;# nfet diffusion left edge
    set left_p 0.92           ;# pfet diffusion left edge, pads line up with the nfets
    set right_n 2.525         ;# nfet diffusion right edge
    set pad_left 0.6          ;# gate contacts facing the stored strip
    set pad_right 2.8         ;# gate contacts facing the sw3 strip

    # metal1 tracks, by centre
    set track_left 0.985      ;# VSS, then live_b, then VDD
    set track_diff 1.615
    set track_stored_b 1.985
    set track_plate 2.415

    # Neighbouring gates share a diffusion at a 0.78 um pitch, each with its
    # own contact, because the generated gate pad would sit 0.2 um from the
    # next poly end at the 0.44 um pitch of a shared contact. The two
    # 0.25 um pfets share their contact exactly at 0.54 um.
    set g_mn1 0.85
    set g_mn2 1.63
    set g_mn4 2.41
    set g_mn3 3.19
    set nwell_bottom 3.895
    set g_mp3 4.44
    set g_mp4 5.22
    set g_mp2 6.05
    set g_mp1 6.59
    set g_mn6 1.36
    set g_mn5 2.14
    set x_mp6 1.67
    set x_mp5 2.45
    set pull_up_bottom 7.59     ;# keeps the generated n-well inside the top edge

    # CELL
    cellname create xor_driver
    load xor_driver

    # DEVICES
    set right_left_n [expr {$right_n - 0.42}]
    set edge_n [expr {$left_n + 0.42}]
    set edge_p [expr {$left_p + 0.42}]
    ${lib}::lying MN1 nfet_01v8 0.42 0.15 $left_n $g_mn1 left
    ${lib}::lying MN2 nfet_01v8 0.42 0.15 $left_n $g_mn2 left
    ${lib}::lying MN4 nfet_01v8 0.42 0.15 $left_n $g_mn4 left
    ${lib}::lying MN3 nfet_01v8 0.42 0.15 $left_n $g_mn3 right
    ${lib}::lying MP3 pfet_01v8 0.42 0.15 $left_p $g_mp3 left
    ${lib}::lying MP4 pfet_01v8 0.42 0.15 $left_p $g_mp4 right
    ${lib}::lying MP2 pfet_01v8 0.42 0.25 $left_p $g_mp2 left
    ${lib}::lying MP1 pfet_01v8 0.42 0.25 $left_p $g_mp1 left
    ${lib}::lying MN6 nfet_01v8 0.42 0.15 $right_left_n $g_mn6 left
    ${lib}::lying MN5 nfet_01v8 0.42 0.15 $right_left_n $g_mn5 right
    ${lib}::standing MP6 pfet_01v8 0.84 0.15 $x_mp6 $pull_up_bottom
    ${lib}::standing MP5 pfet_01v8 0.84 0.15 $x_mp5 $pull_up_bottom

    # Each generated diffusion ends 0.29 um (0.34 um at L = 0.25) past its
    # gate, which leaves 0.05 um to fill between chained devices.
    foreach {layer x1 x2 lower upper} [list \
            ndiff $left_n $edge_n [expr {$g_mn1 + 0.365}] [expr {$g_mn2 - 0.365}] \
            ndiff $left_n $edge_n [expr {$g_mn2 + 0.365}] [expr {$g_mn4 - 0.365}] \
            ndiff $left_n $edge_n [expr {$g_mn4 + 0.365}] [expr {$g_mn3 - 0.365}] \
            pdiff $left_p $edge_p [expr {$g_mp3 + 0.365}] [expr {$g_mp4 - 0.365}] \
            pdiff $left_p $edge_p [expr {$g_mp4 + 0.365}] [expr {$g_mp2 - 0.415}] \
            ndiff $right_left_n $right_n [expr {$g_mn6 + 0.365}] [expr {$g_mn5 - 0.365}]] {
        ${lib}::rect $layer $x1 $lower $x2 $upper
    }
    ${lib}::rect pdiff [expr {$x_mp6 + 0.365}] $pull_up_bottom [expr {$x_mp5 - 0.365}] \
        [expr {$pull_up_bottom + 0.84}]

    # WELL AND TAPS
    # The p-tap stays clear of the left column, which starts just above the
    # rail.
    ${lib}::rect nwell 0 $nwell_bottom $width $height
    ${lib}::rect psubdiff 1.6 0.125 2.8 0.385
    ${lib}::rect psubdiffcont 1.72 0.17 2.68 0.34
    ${lib}::rect locali 1.6 0.17 2.8 0.34
    foreach x {2.0 2.5} {
        ${lib}::mcon $x 0.255
    }
    ${lib}::rect nsubdiff 0.2 8.3 1.0 8.56
    ${lib}::rect nsubdiffcont 0.32 8.345 0.88 8.515
    ${lib}::rect locali 0.2 8.3 1.0 8.56
    ${lib}::mcon 0.6 8.43

    # GATES ON THE STRIPS
    foreach y [list $g_mn1 $g_mn4 $g_mp3 $g_mp1] {
        ${lib}::mcon $pad_left $y
    }
    foreach y [list $g_mn2 $g_mp2] {
        ${lib}::hwire $y [expr {$live_x - 0.085}] $pad_left
        ${lib}::mcon $live_x $y
    }
    ${lib}::mcon $pad_right $g_mn5

    # LEFT COLUMN
    # VSS, live_b and VDD straight down onto the left track
    set vss_y [expr {$g_mn1 + 0.22}]
    set live_b_n_y [expr {$g_mn2 + 0.22}]
    set live_b_p_y [expr {$g_mp2 - 0.27}]
    set vdd_y [expr {$g_mp2 + 0.27}]
    foreach y [list $vss_y $live_b_n_y $live_b_p_y $vdd_y] {
        ${lib}::mcon $track_left $y
    }
    ${lib}::track $track_left $rail [expr {$vss_y + 0.145}]
    ${lib}::track $track_left [expr {$live_b_n_y - 0.145}] [expr {$live_b_p_y + 0.145}]
    ${lib}::track $track_left [expr {$vdd_y - 0.145}] [expr {$height - $rail}]

    # live: bridge across the well boundary and out to its strip
    set live_n_y [expr {$g_mn3 + 0.22}]
    set live_p_y [expr {$g_mp3 - 0.22}]
    ${lib}::rect locali [expr {$left_n + 0.06}] $live_n_y [expr {$left_n + 0.36}] $live_p_y
    ${lib}::hwire $live_n_y [expr {$live_x - 0.085}] [expr {$left_n + 0.1}]
    ${lib}::mcon $live_x $live_n_y

    # diff contacts out to the diff track
    foreach {y edge} [list [expr {$g_mn4 + 0.22}] $edge_n [expr {$g_mp3 + 0.22}] $edge_p] {
        ${lib}::hwire $y [expr {$edge - 0.1}] [expr {$track_diff + 0.085}]
        ${lib}::mcon $track_diff $y
    }

    # stored_b contacts and stored_b gates out to their track
    set stored_b_low [expr {$g_mn1 - 0.22}]
    set stored_b_high [expr {$g_mp1 + 0.27}]
    ${lib}::hwire $stored_b_low [expr {$edge_n - 0.1}] [expr {$track_stored_b + 0.085}]
    ${lib}::vwire $track_stored_b $stored_b_low 0.865
    ${lib}::mcon $track_stored_b 0.78
    foreach {y start} [list $g_mn3 [expr {$edge_n + 0.19}] \
            $g_mp4 [expr {$edge_p + 0.235}] \
            $stored_b_high [expr {$edge_p - 0.1}]] {
        ${lib}::hwire $y $start [expr {$track_stored_b + 0.085}]
        ${lib}::mcon $track_stored_b $y
    }
    ${lib}::track $track_stored_b 0.635 [expr {$stored_b_high + 0.145}]

    # NAND PULL-DOWN
    set vss_r_y [expr {$g_mn6 - 0.22}]
    ${lib}::vwire $track_plate 0.17 $vss_r_y
    ${lib}::hwire $g_mn6 [expr {$track_diff - 0.085}] [expr {$right_left_n - 0.19}]
    ${lib}::mcon $track_diff $g_mn6

    # NAND PULL-UP
    # gate contacts 0.235 to 0.405 um below the diffusion
    set gate_contact_y [expr {$pull_up_bottom - 0.32}]
    ${lib}::mcon $track_diff $gate_contact_y
    ${lib}::track $track_diff [expr {$g_mn6 - 0.145}] [expr {$gate_contact_y + 0.145}]
    ${lib}::hwire $gate_contact_y [expr {$x_mp5 + 0.1}] [expr {$sw3_x + 0.085}]
    ${lib}::mcon $sw3_x $gate_contact_y
    foreach x [list [expr {$x_mp6 - 0.22}] [expr {$x_mp5 + 0.22}]] {
        ${lib}::vwire $x [expr {$pull_up_bottom + 0.5}] 8.5
        ${lib}::mcon $x 8.43
    }

    # plate from the pull-down up to the pad on the pull-up drain
    set plate_n_y [expr {$g_mn5 + 0.22}]
    ${lib}::mcon $track_plate $plate_n_y
    set plate_x 2.21
    set plate_y 7.8
    ${lib}::track $track_plate [expr {$plate_n_y - 0.145}] [expr {$plate_y + 0.16}]
    ${lib}::rect mcon [expr {$x_mp5 - 0.305}] [expr {$plate_y - 0.085}] \
        [expr {$x_mp5 - 0.135}] [expr {$plate_y + 0.085}]

    # PINS
    foreach {net x} [list stored $stored_x live $live_x sw3 $sw3_x] {
        ${lib}::pin $net [expr {$x - 0.13}] $strip_bottom [expr {$x + 0.13}] $strip_top signal
    }
    ${lib}::pin plate [expr {$plate_x - 0.16}] [expr {$plate_y - 0.16}] \
        [expr {$plate_x + 0.16}] [expr {$plate_y + 0.16}] signal
    ${lib}::pin VDD 0 [expr {$height - $rail}] $width $height power
    ${lib}::pin VSS 0 0 $width $rail ground

    select clear
    box values 0 0 0 0
    return [dict create width $width height $height nwell_bottom $nwell_bottom \
        pins [dict create \
            stored [dict create x $stored_x y0 $strip_bottom y1 $strip_top] \
            live [dict create x $live_x y0 $strip_bottom y1 $strip_top] \
            sw3 [dict create x $sw3_x y0 $strip_bottom y1 $strip_top] \
            plate [dict create x $plate_x y $plate_y]]]
}
