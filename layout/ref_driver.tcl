namespace eval orcham {}

source [file join [file dirname [info script]] leaf_layout.tcl]

# SIZE AND PINS
# Cell 2.2 um wide and 7.89 um high, origin at the lower-left corner.
#
#   pin     layer   x (um)          y (um)
#   sw3     metal1  0.07 to 0.33    0.62 to 7.27
#   code    metal1  0.47 to 0.73    0.62 to 7.27
#   plate   metal1  1.53 to 1.85    6.79 to 7.11
#   VSS     metal1  0 to 2.2        0 to 0.48
#   VDD     metal1  0 to 2.2        7.41 to 7.89

proc orcham::draw_ref_driver {} {
    set lib orcham::leaf_layout

    # FLOOR PLAN
    set width 2.2
    set height 7.89
    set rail 0.48
    set strip_bottom 0.62
    set strip_top 7.27
    set sw3_x 0.2
    set code_x 0.6

    # One column of devices on their sides. The code and sw3 gate contacts
    # face the strips on the left and the enable_b contacts face the tracks.
    # The wide pull-up stands along the top with its drain under the pad.
    set left_n 0.875          ;# nfet diffusion left edge
    set left_p 0.92           ;# pfet diffusion left edge, pads line up with the nfets
    set pad_left 0.6          ;# gate contacts facing the code strip

    # metal1 tracks, by centre
    set track_left 0.985      ;# VSS, then VDD
    set track_enable_b 1.615
    set track_plate 1.985

    # Neighbouring gates share a diffusion at a 0.78 um pitch with a contact
    # each, because a shared contact would bring the generated gate pad
    # within 0.2 um of the next poly end.
    set g_mn3 1.185
    set g_mn2 1.965
    set g_mn1 2.745
    set nwell_bottom 3.45
    set g_mp1 3.995
    set g_mp2 4.775
    set x_mp3 1.42
    set pull_up_bottom 6.4

    # CELL
    cellname create ref_driver
    load ref_driver

    # DEVICES
    set edge_n [expr {$left_n + 0.42}]
    set edge_p [expr {$left_p + 0.42}]
    ${lib}::lying MN3 nfet_01v8 0.42 0.15 $left_n $g_mn3 right
    ${lib}::lying MN2 nfet_01v8 0.42 0.15 $left_n $g_mn2 left
    ${lib}::lying MN1 nfet_01v8 0.42 0.15 $left_n $g_mn1 left
    ${lib}::lying MP1 pfet_01v8 0.42 0.15 $left_p $g_mp1 left
    ${lib}::lying MP2 pfet_01v8 0.42 0.15 $left_p $g_mp2 left
    ${lib}::standing MP3 pfet_01v8 0.84 0.25 $x_mp3 $pull_up_bottom

    # Each generated diffusion ends 0.29 um past its gate, which leaves
    # 0.05 um to fill between chained devices.
    foreach {layer x1 x2 lower upper} [list \
            ndiff $left_n $edge_n [expr {$g_mn3 + 0.365}] [expr {$g_mn2 - 0.365}] \
            ndiff $left_n $edge_n [expr {$g_mn2 + 0.365}] [expr {$g_mn1 - 0.365}] \
            pdiff $left_p $edge_p [expr {$g_mp1 + 0.365}] [expr {$g_mp2 - 0.365}]] {
        ${lib}::rect $layer $x1 $lower $x2 $upper
    }

    # WELL AND TAPS
    ${lib}::rect nwell 0 $nwell_bottom $width $height
    ${lib}::rect psubdiff 0.2 0.125 2.0 0.385
    ${lib}::rect psubdiffcont 0.32 0.17 1.88 0.34
    ${lib}::rect locali 0.2 0.17 2.0 0.34
    foreach x {0.6 1.6} {
        ${lib}::mcon $x 0.255
    }
    set tap_y [expr {$height - 0.31}]
    ${lib}::rect nsubdiff 0.2 [expr {$tap_y - 0.13}] 0.7 [expr {$tap_y + 0.13}]
    ${lib}::rect nsubdiffcont 0.32 [expr {$tap_y - 0.085}] 0.58 [expr {$tap_y + 0.085}]
    ${lib}::rect locali 0.2 [expr {$tap_y - 0.085}] 0.7 [expr {$tap_y + 0.085}]
    ${lib}::mcon 0.425 $tap_y

    # GATES ON THE STRIPS
    foreach y [list $g_mn2 $g_mp1] {
        ${lib}::mcon $pad_left $y
    }
    foreach y [list $g_mn1 $g_mp2] {
        ${lib}::hwire $y [expr {$sw3_x - 0.085}] $pad_left
        ${lib}::mcon $sw3_x $y
    }

    # VSS AND VDD
    set vss_y [expr {$g_mn3 + 0.22}]
    set vdd_y [expr {$g_mp1 + 0.22}]
    ${lib}::mcon $track_left $vss_y
    ${lib}::mcon $track_left $vdd_y
    ${lib}::track $track_left $rail [expr {$vss_y + 0.145}]
    ${lib}::track $track_left [expr {$vdd_y - 0.145}] [expr {$height - $rail}]

    # ENABLE_B
    # bridge across the well boundary, then both pull-up drains, the
    # pull-down gate and the pull-up gate onto the track
    set enable_b_n_y [expr {$g_mn1 + 0.22}]
    set enable_b_low [expr {$g_mp1 - 0.22}]
    set enable_b_high [expr {$g_mp2 + 0.22}]
    ${lib}::rect locali [expr {$left_n + 0.06}] $enable_b_n_y [expr {$left_n + 0.36}] $enable_b_low
    set gate_pad_y [expr {$pull_up_bottom - 0.32}]
    foreach {y start} [list $g_mn3 [expr {$edge_n + 0.19}] \
            $enable_b_low [expr {$edge_p - 0.1}] \
            $enable_b_high [expr {$edge_p - 0.1}] \
            $gate_pad_y [expr {$x_mp3 + 0.1}]] {
        ${lib}::hwire $y $start [expr {$track_enable_b + 0.085}]
        ${lib}::mcon $track_enable_b $y
    }
    ${lib}::track $track_enable_b [expr {$g_mn3 - 0.145}] [expr {$gate_pad_y + 0.145}]

    # PLATE
    # The pull-down drain leaves below the device, under the enable_b gate
    # contact, to reach the plate track.
    set plate_low [expr {$g_mn3 - 0.22}]
    set plate_hop 0.765
    ${lib}::rect locali [expr {$left_n - 0.02}] [expr {$plate_hop - 0.085}] [expr {$edge_n + 0.02}] $plate_low
    ${lib}::hwire $plate_hop $edge_n [expr {$track_plate + 0.085}]
    ${lib}::mcon $track_plate $plate_hop
    set plate_x [expr {$x_mp3 + 0.27}]
    set plate_y 6.95
    ${lib}::track $track_plate [expr {$plate_hop - 0.145}] [expr {$plate_y + 0.16}]
    ${lib}::rect metal1 $plate_x [expr {$plate_y - 0.16}] [expr {$track_plate + 0.115}] [expr {$plate_y + 0.16}]
    ${lib}::rect mcon [expr {$plate_x - 0.085}] [expr {$plate_y - 0.085}] \
        [expr {$plate_x + 0.085}] [expr {$plate_y + 0.085}]

    # pull-up source into the rail
    set source_x [expr {$x_mp3 - 0.27}]
    ${lib}::vwire $source_x [expr {$pull_up_bottom + 0.5}] [expr {$height - 0.15}]
    ${lib}::mcon $source_x [expr {$height - 0.24}]

    # PINS
    foreach {net x} [list code $code_x sw3 $sw3_x] {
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
            code [dict create x $code_x y0 $strip_bottom y1 $strip_top] \
            sw3 [dict create x $sw3_x y0 $strip_bottom y1 $strip_top] \
            plate [dict create x $plate_x y $plate_y]]]
}
