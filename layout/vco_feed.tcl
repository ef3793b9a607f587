# SIZES
# Every count and size of the drawn feed, as in the schematic.
set finger_w 10.0
set finger_l 0.13
set header_fingers 112
set header_rows 7
set assist_fingers 40
set assist_rows 2
set feed_res_w 54.0
set feed_res_l 6.0
set bypass_mim 115.0
set bypass_grid 2             ;# pieces a side, 57.5 um square each
set timer_res_w 0.5
set timer_res_l 28.0
set timer_mim 26.0

# WIRING
set band_gap 1.6              ;# a band's end to the other net's spine
set wide_space 0.6            ;# Metal3 to Metal5 beside a strap wider than 5 um
set riser_w 0.6               ;# en_b and assist_g risers, Metal2

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# ROW GEOMETRY
# A row is one generator device, gates joined along the top and bottom
# bars, in its own n-tap ring. Strips count from the left, and the even
# ones carry the row's outer net (vdd in the header, head in the assist).
proc ring_width {} {expr {[rule contact_size] + 2 * [rule diff_surround]}}
proc ring_half_x {nf} {ring_outer $nf $::finger_l}
proc ring_half_y {} {ring_outer_y $::finger_w}

# Rings of neighbouring rows overlap on their shared side.
proc row_pitch {} {expr {2 * [ring_half_y] - [ring_width]}}

# One generator cell for each finger count, made on first use.
proc pmos_row {nf} {
    global row_cells finger_w finger_l
    if {![dict exists $row_cells $nf]} {
        dict set row_cells $nf [magic::gencell_makecell sg13g2::sg13_lv_pmos w $finger_w l $finger_l nf $nf m 1 \
            guard 1 conn_gates 1 gate_ring 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1]
    }
    dict get $row_cells $nf
}

# One row with its Metal2 bands: even strips drop into the band on the
# flip side, odd strips into the other. Gate bars are widened for Via1 and
# carried on Metal2 from gate_x0 to gate_x1.
proc draw_row {x y nf flip gate_x0 gate_x1} {
    place [pmos_row $nf] $x $y
    set h [expr {$::finger_w / 2.0}]
    set x0 [expr {$x + [strip_x 0 $nf $::finger_l]}]
    set x1 [expr {$x + [strip_x $nf $nf $::finger_l]}]
    for {set j 0} {$j <= $nf} {incr j} {
        set side [expr {$j % 2 ? -$flip : $flip}]
        set sx [expr {$x + [strip_x $j $nf $::finger_l]}]
        rect via1 [expr {$sx - 0.1}] [expr {$y + $side * 0.45}] [expr {$sx + 0.1}] [expr {$y + $side * ($h - 0.35)}]
    }
    foreach side {-1 1} {
        rect m2 [expr {$x0 - 0.13}] [expr {$y + $side * 0.2}] [expr {$x1 + 0.13}] [expr {$y + $side * ($h - 0.2)}]
        set bar [expr {$y + $side * [pad_y $::finger_w]}]
        rect m1 $x0 [expr {$bar - 0.105}] $x1 [expr {$bar + 0.105}]
        for {set j 1} {$j < $nf} {incr j 2} {
            set sx [expr {$x + [strip_x $j $nf $::finger_l]}]
            rect via1 [expr {$sx - 0.1}] [expr {$bar - 0.1}] [expr {$sx + 0.1}] [expr {$bar + 0.1}]
        }
        rect m2 $gate_x0 [expr {$bar - 0.145}] $gate_x1 [expr {$bar + 0.145}]
    }
}

# Metal3 to Metal5 band over one half of a row, reaching the row boundary,
# with vias down to the Metal2 band from via_x0 to via_x1.
proc draw_band {y side x0 x1 via_x0 via_x1} {
    set reach [expr {[row_pitch] / 2.0}]
    set y0 [expr {$y + $side * 0.2}]
    set y1 [expr {$y + $side * $reach}]
    foreach layer {m3 m4 m5} {rect $layer $x0 $y0 $x1 $y1}
    set centre [expr {$y + $side * ($::finger_w / 2.0 - 1.2)}]
    foreach via {via2 via3 via4} {
        rect $via $via_x0 [expr {$centre - 0.6}] $via_x1 [expr {$centre + 0.6}]
    }
}

# Ends of a header row tie to its ring in Metal1.
proc tie_row_ends {x y nf} {
    set inner [expr {[ring_half_x $nf] - 0.23}]
    foreach side {-1 1} {
        rect m1 [expr {$x + $side * ($inner + 0.1)}] [expr {$y - 0.4}] [expr {$x + [strip_x [expr {$side > 0 ? $nf : 0}] $nf $::finger_l]}] [expr {$y + 0.4}]
    }
}

# SETUP
drc off
cellname create vco_feed
load vco_feed
set row_cells [dict create]

# FLOORPLAN
# The bypass sets the height and fills the right. On its left, the header
# stands at the left edge under the vdd spine, the assist and rppd share a
# column between the head and feed spines, and the feed spine runs into the
# bypass top plates. The timer corner takes the bottom left.
set piece [expr {$bypass_mim / $bypass_grid}]
set plate [expr {$piece + 1.2}]
set block_h [expr {$bypass_grid * $plate}]
set header_nf [expr {$header_fingers / $header_rows}]
set assist_nf [expr {$assist_fingers / $assist_rows}]
set top_y [expr {$block_h - [ring_half_y] - 0.31}]
set header_x [expr {1.0 + [ring_half_x $header_nf] + 0.31}]
set assist_x [expr {$header_x + [ring_half_x $header_nf] + [ring_half_x $assist_nf] - [ring_width]}]
set h_x0 [expr {$header_x + [strip_x 0 $header_nf $::finger_l]}]
set h_x1 [expr {$header_x + [strip_x $header_nf $header_nf $::finger_l]}]
set a_x0 [expr {$assist_x + [strip_x 0 $assist_nf $::finger_l]}]
set a_x1 [expr {$assist_x + [strip_x $assist_nf $assist_nf $::finger_l]}]
set vdd_right [expr {$h_x0 + $band_gap - $wide_space}]
set head_left [expr {$h_x1 - $band_gap + $wide_space}]
set head_right [expr {$a_x0 + $band_gap - $wide_space}]
set feed_left [expr {$a_x1 - $band_gap + $wide_space}]
set vdd_sheet [expr {$head_left - 1.64}]   ;# TopMetal1 space to the head spine
set rhigh_x 1.3               ;# the generator's cell reaches 1.27 um beside the body
set timer_plate [expr {$timer_mim + 1.2}]
set timer_left [expr {$rhigh_x + 1.0}]
set left_w [expr {$timer_left + $timer_plate + 0.05}]   ;# timer top plate 1.65 from the bypass sheet
set block_w [expr {$left_w + $bypass_grid * $plate}]
set feed_right [expr {$left_w - 0.6}]
set en_b_x 0.2
set assist_g_x [expr {$assist_x + [ring_half_x $assist_nf] + 0.6}]

# HEADER
# Seven rows of 16 fingers. The vdd bands reach left into the vdd spine and
# the head bands right into the head spine, so every finger is a short hop
# from both.
for {set row 0} {$row < $header_rows} {incr row} {
    set y [expr {$top_y - $row * [row_pitch]}]
    set flip [expr {$row % 2 ? -1 : 1}]
    draw_row $header_x $y $header_nf $flip $en_b_x [expr {$h_x1 + 0.13}]
    tie_row_ends $header_x $y $header_nf
    draw_band $y $flip 0 [expr {$h_x1 - $band_gap}] [expr {$h_x0 + 0.5}] [expr {$h_x1 - $band_gap - 0.3}]
    rect via5 [expr {$vdd_right + 0.5}] [expr {$y + $flip * 0.52}] [expr {$vdd_sheet - 0.32}] [expr {$y + $flip * ([row_pitch] / 2.0 - 0.3)}]
    draw_band $y [expr {-$flip}] [expr {$h_x0 + $band_gap}] $head_right [expr {$h_x0 + $band_gap + 0.3}] [expr {$h_x1 - 0.5}]
}
set header_bottom [expr {$top_y - ($header_rows - 1) * [row_pitch] - [row_pitch] / 2.0}]
set header_top [expr {$top_y + [row_pitch] / 2.0}]
rect m2 $en_b_x $header_bottom [expr {$en_b_x + $riser_w}] [expr {$top_y + [pad_y $::finger_w] + 0.145}]

# ASSIST
# Level with the top header rows, sharing the header's right ring as its left.
for {set row 0} {$row < $assist_rows} {incr row} {
    set y [expr {$top_y - $row * [row_pitch]}]
    set flip [expr {$row % 2 ? -1 : 1}]
    draw_row $assist_x $y $assist_nf $flip [expr {$a_x0 - 0.13}] [expr {$assist_g_x + $riser_w}]
    draw_band $y $flip $head_left [expr {$a_x1 - $band_gap}] [expr {$a_x0 + 0.5}] [expr {$a_x1 - $band_gap - 0.3}]
    draw_band $y [expr {-$flip}] [expr {$a_x0 + $band_gap}] $feed_right [expr {$a_x0 + $band_gap + 0.3}] [expr {$a_x1 - 0.5}]
}
set assist_bottom [expr {$top_y - ($assist_rows - 1) * [row_pitch] - [ring_half_y] - 0.31}]

# FEED RESISTOR
# Turned upright under the assist, head contact on the left. Its terminals
# climb to Metal5 bands that meet the head and feed spines.
set res_cell [magic::gencell_makecell sg13g2::rppd w $feed_res_w l $feed_res_l m 1 nx 1 bar 0 guard 1 doports 0]
set res_half_y [expr {$feed_res_w / 2.0 + 0.74}]
set res_y [expr {$assist_bottom - 0.6 - $res_half_y}]
set res_x $assist_x
place $res_cell $res_x $res_y 90
set contact [expr {$feed_res_l / 2.0 + 0.24}]
set reach [expr {$feed_res_w / 2.0 - 0.2}]
foreach {side x0 x1} [list -1 $head_left [expr {$res_x - $contact + 0.185}] 1 [expr {$res_x + $contact - 0.185}] $feed_right] {
    set tx [expr {$res_x + $side * $contact}]
    rect via2 [expr {$tx - 0.1}] [expr {$res_y - $reach}] [expr {$tx + 0.1}] [expr {$res_y + $reach}]
    foreach layer {m3 m4 m5} {rect $layer $x0 [expr {$res_y - $reach - 0.05}] $x1 [expr {$res_y + $reach + 0.05}]}
}
set spine_bottom [expr {$res_y - $reach - 0.05}]

# SPINES
# The vdd spine's TopMetal1 spreads over the whole header, where it drops
# onto every vdd band.
stack 0 $header_bottom $vdd_right $header_top 3 6
rect m6 0 $header_bottom $vdd_sheet $header_top
stack $head_left $spine_bottom $head_right $header_top 3 6
stack $feed_left $spine_bottom $feed_right $header_top 3 6

# BYPASS
# The kit allows 5625 um2 a MIM, so the 20 pF is four 57.5 um squares with
# abutting bottom plates. One sheet of TopMetal1 covers the top plates, since
# the pieces' own plates come 1.6 um apart, under TopMetal1's 1.64.
set bypass_cell [magic::gencell_makecell sg13g2::cap_cmim w $piece l $piece nx 1 ny 1 doports 0]
for {set i 0} {$i < $bypass_grid} {incr i} {
    for {set k 0} {$k < $bypass_grid} {incr k} {
        place $bypass_cell [expr {$left_w + ($i + 0.5) * $plate}] [expr {($k + 0.5) * $plate}]
    }
}
rect m6 [expr {$left_w + 0.8}] 0.8 [expr {$left_w + $bypass_grid * $plate - 0.8}] [expr {$block_h - 0.8}]
rect m6 $feed_left $spine_bottom [expr {$left_w + 0.8}] [expr {$block_h - 0.8}]
rect m5 $left_w 0 [expr {$left_w + $bypass_grid * $plate}] $block_h

# TIMER CORNER
# The timer MIM fills the corner under the header, its rhigh stands on the
# left edge, and the four small devices sit above it in two rows: NMOS on
# a p-tap rail, PMOS under an n-tap rail, gates joined between the rows.
place [magic::gencell_makecell sg13g2::cap_cmim w $timer_mim l $timer_mim nx 1 ny 1 doports 0] \
    [expr {$timer_left + $timer_plate / 2.0}] [expr {$timer_plate / 2.0}]
rect m5 [expr {$timer_left + $timer_plate}] 0 $left_w $timer_plate

set rhigh_y [expr {$timer_res_l / 2.0 + 1.45}]
place [magic::gencell_makecell sg13g2::rhigh w $timer_res_w l $timer_res_l m 1 nx 1 bar 0 guard 1 doports 0] $rhigh_x $rhigh_y
set en_y [expr {$rhigh_y - $timer_res_l / 2.0 - 0.24}]
set timer_top [expr {$rhigh_y + $timer_res_l / 2.0 + 0.24}]

set gap_y [expr {$timer_plate + 4.4}]   ;# between the rows, where the n-well edge runs
set ptap_y [expr {$gap_y - 3.0}]
set ntap_y [expr {$gap_y + 5.05}]
set timer_track [expr {$timer_plate + 0.8}]
set column 1.6
set logic_x 4.0

# Columns: inverter en to en_b, re-arm NMOS, inverter timer to armed,
# inverter armed to assist_g. Each entry: column, NMOS width, PMOS width.
set columns {0 2 4 1 2 0 2 1 2 3 2 4}
set small_cells [dict create]
proc small_cell {device w top} {
    global small_cells
    set key [list $device $w]
    if {![dict exists $small_cells $key]} {
        dict set small_cells $key [magic::gencell_makecell sg13g2::$device w $w l $::finger_l nf 1 m 1 guard 0 \
            topc $top botc [expr {1 - $top}] viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1]
    }
    dict get $small_cells $key
}

foreach {index wn wp} $columns {
    set x [expr {$logic_x + $index * $column}]
    # NMOS below the gap, its source strip down to the p-tap rail
    set bottom [expr {$gap_y - 0.5 - $wn}]
    place [small_cell sg13_lv_nmos $wn 1] $x [expr {$bottom + $wn / 2.0 + 0.095}]
    rect m1 [expr {$x - 0.385}] [expr {$ptap_y - 0.2}] [expr {$x - 0.125}] [expr {$bottom + 0.3}]
    rect via1 [expr {$x + 0.155}] [expr {$bottom + 0.17}] [expr {$x + 0.355}] [expr {$gap_y - 0.67}]
    set low [expr {$bottom + 0.12}]
    set high [expr {$gap_y + 0.145}]
    rect m1 [expr {$x - 0.13}] [expr {$gap_y - 0.36}] [expr {$x + 0.13}] [expr {$gap_y + 0.13}]
    if {$wp > 0} {
        # PMOS above the gap, its source strip up to the n-tap rail
        set top [expr {$gap_y + 0.5 + $wp}]
        place [small_cell sg13_lv_pmos $wp 0] $x [expr {$top - $wp / 2.0 - 0.095}]
        rect m1 [expr {$x - 0.385}] [expr {$top - 0.3}] [expr {$x - 0.125}] [expr {$ntap_y + 0.2}]
        rect via1 [expr {$x + 0.155}] [expr {$gap_y + 0.67}] [expr {$x + 0.355}] [expr {$top - 0.17}]
        rect m1 [expr {$x - 0.13}] [expr {$gap_y - 0.13}] [expr {$x + 0.13}] [expr {$gap_y + 0.36}]
        set high [expr {$top - 0.12}]
    }
    # Gate: Via1 left of the joined pads, drain line on the right
    rect m1 [expr {$x - 0.5}] [expr {$gap_y - 0.13}] [expr {$x + 0.13}] [expr {$gap_y + 0.13}]
    rect via1 [expr {$x - 0.45}] [expr {$gap_y - 0.1}] [expr {$x - 0.25}] [expr {$gap_y + 0.1}]
    rect m2 [expr {$x - 0.49}] [expr {$gap_y - 0.26}] [expr {$x - 0.21}] [expr {$gap_y + 0.26}]
    rect m2 [expr {$x + 0.155}] $low [expr {$x + 0.355}] $high
    # Each stage's drain drives the next column's gate across the gap
    if {$index > 0} {
        rect m2 [expr {$x - $column + 0.155}] [expr {$gap_y - 0.145}] [expr {$x - 0.21}] [expr {$gap_y + 0.145}]
    }
}
set logic_right [expr {$logic_x + 3 * $column}]

# Tap rails and the n-well over the PMOS row
set rail_x0 [expr {$logic_x - 1.0}]
set rail_x1 [expr {$logic_right + 1.0}]
rect psd $rail_x0 [expr {$ptap_y - 0.15}] $rail_x1 [expr {$ptap_y + 0.15}]
rect psc [expr {$rail_x0 + 0.07}] [expr {$ptap_y - 0.08}] [expr {$rail_x1 - 0.07}] [expr {$ptap_y + 0.08}]
rect nwell [expr {$rail_x0 - 0.4}] $gap_y [expr {$rail_x1 + 0.4}] [expr {$ntap_y + 0.46}]
rect nsd $rail_x0 [expr {$ntap_y - 0.15}] $rail_x1 [expr {$ntap_y + 0.15}]
rect nsc [expr {$rail_x0 + 0.07}] [expr {$ntap_y - 0.08}] [expr {$rail_x1 - 0.07}] [expr {$ntap_y + 0.08}]
set vss_x [expr {$res_x + 0.8}]
set vdd_x [expr {$rhigh_x + 0.4}]
rect m1 [expr {$rhigh_x + 0.8}] [expr {$ptap_y - 0.2}] [expr {$vss_x + 2.0}] [expr {$ptap_y + 0.2}]
rect m1 $vdd_x [expr {$ntap_y - 0.2}] $rail_x1 [expr {$ntap_y + 0.2}]

# Along the bottom edge, a p-tap strip that the rhigh ring stands on
set strip_x0 [expr {$rhigh_x + 0.7}]
set strip_y [expr {$rhigh_y - $timer_res_l / 2.0 - 0.99}]
rect psd $strip_x0 [expr {$strip_y - 0.15}] [expr {$block_w - 0.3}] [expr {$strip_y + 0.15}]
rect psc [expr {$strip_x0 + 0.07}] [expr {$strip_y - 0.08}] [expr {$block_w - 0.37}] [expr {$strip_y + 0.08}]
rect m1 $strip_x0 [expr {$strip_y - 0.2}] [expr {$block_w - 0.3}] [expr {$strip_y + 0.2}]

# vss: p-tap rail to the timer plate, and the rppd ring down to the rail
stack $vss_x [expr {$ptap_y - 0.25}] [expr {$vss_x + 2.0}] [expr {$ptap_y + 0.25}] 1 5
rect m5 $vss_x [expr {$timer_plate - 0.5}] [expr {$vss_x + 2.0}] [expr {$ptap_y + 0.25}]
rect m1 [expr {$vss_x + 0.1}] $ptap_y [expr {$vss_x + 0.7}] [expr {$res_y - $res_half_y + 0.2}]

# vdd: from the vdd spine down to the n-tap rail
rect m4 $vdd_x $ntap_y [expr {$vdd_x + 1.0}] [expr {$header_bottom + 1.0}]
stack $vdd_x [expr {$ntap_y - 0.25}] [expr {$vdd_x + 1.0}] [expr {$ntap_y + 0.25}] 1 4

# en: port on the left edge at the rhigh's lower contact, and up to the
# first inverter in Metal4 over the rhigh
rect m4 [expr {$rhigh_x - 0.2}] [expr {$en_y - 0.26}] [expr {$rhigh_x + 0.2}] [expr {$gap_y + 0.26}]
foreach y [list $en_y $gap_y] {
    rect m3 [expr {$rhigh_x - 0.2}] [expr {$y - 0.26}] [expr {$rhigh_x + 0.2}] [expr {$y + 0.26}]
    rect via2 [expr {$rhigh_x - 0.1}] [expr {$y - 0.1}] [expr {$rhigh_x + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$rhigh_x - 0.1}] [expr {$y - 0.1}] [expr {$rhigh_x + 0.1}] [expr {$y + 0.1}]
}
rect m2 [expr {$rhigh_x - 0.14}] [expr {$gap_y - 0.26}] [expr {$logic_x - 0.21}] [expr {$gap_y + 0.26}]

# timer: rhigh's upper contact, the re-arm drain and the MIM's top plate
# on a Metal3 track under the p-tap rail. The top plate climbs to it
# through a tab beyond the bottom plate.
set rearm_x [expr {$logic_x + $column}]
rect m2 [expr {$rhigh_x - 0.14}] [expr {$timer_track - 0.2}] [expr {$rhigh_x + 0.14}] $timer_top
rect via2 [expr {$rhigh_x - 0.1}] [expr {$timer_track - 0.1}] [expr {$rhigh_x + 0.1}] [expr {$timer_track + 0.1}]
rect m3 [expr {$rhigh_x - 0.2}] [expr {$timer_track - 0.2}] [expr {$rearm_x + 0.355}] [expr {$timer_track + 0.2}]
rect m2 [expr {$rearm_x + 0.155}] [expr {$timer_track - 0.2}] [expr {$rearm_x + 0.355}] [expr {$gap_y - 2.2}]
rect via2 [expr {$rearm_x + 0.155}] [expr {$timer_track - 0.1}] [expr {$rearm_x + 0.355}] [expr {$timer_track + 0.1}]
set tab_x [expr {$timer_left + 1.1}]
stack $tab_x [expr {$timer_plate + 0.25}] [expr {$tab_x + 1.7}] [expr {$timer_plate + 1.75}] 3 6
rect m6 $tab_x [expr {$timer_plate - 1.2}] [expr {$tab_x + 1.7}] [expr {$timer_plate + 1.75}]

# en_b and assist_g leave the logic in Metal3 for their risers
set riser_y [expr {$gap_y + 3.0}]
foreach {x0 x1 drain} [list $en_b_x [expr {$en_b_x + $riser_w}] $logic_x \
        $assist_g_x [expr {$assist_g_x + $riser_w}] $logic_right] {
    set drain [expr {$drain + 0.255}]
    rect via2 [expr {$drain - 0.1}] [expr {$riser_y - 0.1}] [expr {$drain + 0.1}] [expr {$riser_y + 0.1}]
    rect via2 [expr {($x0 + $x1) / 2.0 - 0.1}] [expr {$riser_y - 0.1}] [expr {($x0 + $x1) / 2.0 + 0.1}] [expr {$riser_y + 0.1}]
    rect m3 [expr {min($x0, $drain - 0.1)}] [expr {$riser_y - 0.2}] [expr {max($x1, $drain + 0.1)}] [expr {$riser_y + 0.2}]
    rect m2 $x0 [expr {$riser_y - 0.2}] $x1 $header_bottom
}
rect m2 $assist_g_x $header_bottom [expr {$assist_g_x + $riser_w}] [expr {$top_y + [pad_y $::finger_w] + 0.145}]

# PORTS
port_label vdd m6 0 $header_bottom 1.0 $header_top 1
port_label en m2 0 [expr {$en_y - 0.15}] $rhigh_x [expr {$en_y + 0.15}] 2
rect m6 $feed_left $header_top $feed_right $block_h
port_label feed m6 $feed_left [expr {$block_h - 1.0}] $feed_right $block_h 3
port_label vss m5 $left_w 0 $block_w 1.0 4

# INNER NETS
net_label en_b m2 $en_b_x [expr {$riser_y + 1.0}] [expr {$en_b_x + $riser_w}] [expr {$riser_y + 2.0}]
net_label head m3 $head_left [expr {$spine_bottom + 1.0}] $head_right [expr {$spine_bottom + 2.0}]
net_label timer m3 [expr {$rhigh_x + 0.3}] [expr {$timer_track - 0.2}] [expr {$rhigh_x + 1.3}] [expr {$timer_track + 0.2}]
set armed_x [expr {$logic_x + 2 * $column + 0.155}]
net_label armed m2 $armed_x [expr {$gap_y + 0.7}] [expr {$armed_x + 0.2}] [expr {$gap_y + 1.5}]
net_label assist_g m2 $assist_g_x [expr {$riser_y + 1.0}] [expr {$assist_g_x + $riser_w}] [expr {$riser_y + 2.0}]

# OUTPUT
select top cell
puts "vco_feed: [box values] um"
gds write vco_feed_magic.gds
quit -noprompt
