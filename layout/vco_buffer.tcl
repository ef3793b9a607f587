# SIZES
# Every count and size of the drawn buffer, as in the schematic.
set finger_w 6.0              ;# pair, diode and cascode fingers
set l 0.13
set pair_units {a b a b d a b a b}    ;# two fingers each, d the mirror diode
set cascode_units {a b a b}            ;# one two-finger device each
set mim 14.0
set gate_res_l 3.0
set feed_res_l 4.0
set res_w 0.5
set header_finger_w 4.0       ;# two fingers
set pulldown_w 1.0
set inverter_p_w 1.0
set inverter_n_w 2.0

# WIRING
# Each half carries 1.3 mA at tt, so its bands and drops get about 1 um of
# width per mA.
set band_h 1.3                ;# Metal2 bands across the pair row
set cascode_band_h 1.4
set gate_band {3.1 3.34}      ;# Metal3 over the gate pad vias only, from the row's centre line
set drop_w 1.2                ;# x_p and x_n up to the cascodes, Metal4
set drop_x 3.6
set vss_w 1.6                 ;# vss down from the pair row, Metal4
set vss_x 1.55
set out_w 2.4                 ;# lo_p and lo_n, TopMetal1
set out_x 3.2
set tank_w 3.0                ;# tp and tn, TopMetal1
set track_w 0.4               ;# control tracks, Metal3

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# One generator cell for each set of parameters, made on first use. Strip
# and gate vias are drawn here, not by the generator.
proc mos_cell {device w nf connected} {
    global mos_cells l
    set key [list $device $w $nf $connected]
    if {![dict exists $mos_cells $key]} {
        dict set mos_cells $key [magic::gencell_makecell sg13g2::$device w $w l $l nf $nf m 1 guard 1 \
            conn_gates $connected gate_ring 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 \
            doports 0 full_metal 1]
    }
    dict get $mos_cells $key
}

proc res_cell {length} {
    global res_w
    magic::gencell_makecell sg13g2::rhigh w $res_w l $length m 1 nx 1 bar 0 guard 1 doports 0
}

# Via from a Metal1 strip up to a Metal2 band, the strip 0.26 um wide and
# ending at low and high
proc strip_via {x y0 y1 {low -1e9} {high 1e9}} {
    rect via1 [expr {$x - 0.1}] [expr {max($y0 + 0.05, $low)}] [expr {$x + 0.1}] [expr {min($y1 - 0.05, $high)}]
}

# Gate pads of one finger pair joined in Metal1, which gives them the
# minimum area. With a via, the pair climbs to the Metal3 band over it.
proc pair_pad {x y half via} {
    rect m1 [expr {$x - $half}] [expr {$y - 0.105}] [expr {$x + $half}] [expr {$y + 0.105}]
    if {$via} {
        rect m2 [expr {$x - $half + 0.045}] [expr {$y - 0.15}] [expr {$x + $half - 0.045}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.305}] [expr {$y - 0.1}] [expr {$x + 0.305}] [expr {$y + 0.1}]
        rect via2 [expr {$x - 0.305}] [expr {$y - 0.1}] [expr {$x + 0.305}] [expr {$y + 0.1}]
    }
}

# Metal2 band to Metal4 through a Metal3 pad, vias three cuts wide at most
proc band_drop {x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set half [expr {min(($x2 - $x1) / 2.0 - 0.06, 0.6)}]
    foreach via {via2 via3} {
        rect $via [expr {$xc - $half}] [expr {$y1 + 0.06}] [expr {$xc + $half}] [expr {$y2 - 0.06}]
    }
}

# Band to TopMetal1. Metal3 stays 0.1 inside the band, clear of the Metal3
# next to it, and the upper vias get their own height, since TopVia1 needs
# 1.26 um of it for one cut.
proc riser {x1 x2 band height top start} {
    lassign $band y1 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set half [expr {min(($x2 - $x1) / 2.0 - 0.06, 0.6)}]
    set y3 [expr {$y2 - 0.1}]
    rect m3 $x1 $y1 $x2 $y3
    foreach via {via2 via3} {
        rect $via [expr {$xc - $half}] [expr {$y1 + 0.06}] [expr {$xc + $half}] [expr {$y3 - 0.06}]
    }
    stack $x1 $y1 $x2 [expr {$y1 + $height}] 4 6
    rect m6 $x1 $start $x2 $top
}

# Gate pads of the devices on their side, lengthened to the minimum area
proc side_pad {x y via} {
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.29}] [expr {$x + 0.105}] [expr {$y + 0.29}]
    if {$via} {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Metal2 from a via1 at (x, y) to a Metal3 track, via2 on the track
proc to_track {x y track} {
    lassign $track t0 t1
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {min($y - 0.15, $t0)}] [expr {$x + 0.1}] [expr {max($y + 0.15, $t1)}]
    rect via2 [expr {$x - 0.1}] [expr {$t0 + 0.1}] [expr {$x + 0.1}] [expr {$t1 - 0.1}]
}

# SETUP
drc off
cellname create vco_buffer
load vco_buffer
set mos_cells [dict create]

set pitch [finger_pitch $l]
set pad [pad_y $finger_w]
set ring_y [ring_outer_y $finger_w]
set pair_nf [expr {2 * [llength $pair_units] + 2}]
set pair_half [ring_outer $pair_nf $l]
set cascode_half [ring_outer 2 $l]
set cascode_pitch [expr {2 * $cascode_half - 0.3}]   ;# neighbouring guard rings share a side
set cascode_count [llength $cascode_units]

# FLOORPLAN
# The pair row sits on the axis with the cascode row on top of it. The
# coupling MIMs stand either side of the rows, C2 (tp) on the left and C1
# (tn) on the right, so the p half of the pair and its output are on the
# right. The bias network lies below the rows. tp and tn come in at the
# bottom edge, the core's side, and lo_p and lo_n leave at the top edge.
set pair_y 0.0
set cascode_y [expr {$pair_y + 2 * $ring_y + 0.32}]   ;# guard rings 0.32 apart
set rows_bottom [expr {$pair_y - $ring_y}]
set rows_top [expr {$cascode_y + $ring_y}]
set plate [expr {$mim + 1.2}]
set plate_in [expr {$pair_half + 0.2}]
set plate_via [expr {$plate_in + 0.45}]   ;# gate vias in the plate's 0.6 um margin, clear of the MIM
set mim_x [expr {$plate_in + $plate / 2.0}]
set mim_y [expr {($rows_bottom + $rows_top) / 2.0}]
set top [expr {$mim_y + $plate / 2.0}]

# PAIR ROW
# Units a (gate_p, x_p) and b (gate_n, x_n) alternate and mirror onto each
# other about the axis, with the diode unit d on the axis. Sources share
# strips. a gates climb from their lower pads to the gate_p band below the
# channel, b gates from their upper pads to the gate_n band above it. Each
# gate band lies next to the x band of the other half, which is in phase
# with it.
place [mos_cell sg13_lv_nmos $finger_w $pair_nf 0] 0 $pair_y
set band_edge [expr {1.5 * $band_h + 0.25}]   ;# three bands 0.25 apart, as M2.e asks beside wide lines
set x_n_band [list [expr {$pair_y - $band_edge}] [expr {$pair_y - $band_edge + $band_h}]]
set vss_band [list [expr {$pair_y - $band_h / 2.0}] [expr {$pair_y + $band_h / 2.0}]]
set x_p_band [list [expr {$pair_y + $band_edge - $band_h}] [expr {$pair_y + $band_edge}]]
set band_end [expr {[strip_x $pair_nf $pair_nf $l] + 0.2}]

set unit 0
foreach letter $pair_units {
    set g0 [gate_x [expr {2 * $unit + 1}] $pair_nf $l]
    set g1 [gate_x [expr {2 * $unit + 2}] $pair_nf $l]
    set drain [strip_x [expr {2 * $unit + 2}] $pair_nf $l]
    set half [expr {($g1 - $g0) / 2.0 + 0.145}]
    pair_pad $drain [expr {$pair_y - $pad}] $half [expr {$letter eq "a"}]
    pair_pad $drain [expr {$pair_y + $pad}] $half [expr {$letter eq "b"}]
    switch $letter {
        a {strip_via $drain {*}$x_p_band}
        b {strip_via $drain {*}$x_n_band}
        d {
            # Diode: drain strip joined to its gate pads at both ends, so
            # that both gate bands pass over the same bias metal, and bias
            # taken down in Metal4 through a gap in the vss band.
            foreach side {-1 1} {
                rect m1 [expr {$drain - 0.13}] [expr {$pair_y + $side * $pad}] [expr {$drain + 0.13}] [expr {$pair_y + $side * ($finger_w / 2.0 - 0.2)}]
            }
            rect m2 [expr {$drain - 0.1}] [lindex $vss_band 0] [expr {$drain + 0.1}] [lindex $vss_band 1]
            strip_via $drain {*}$vss_band
            rect via2 [expr {$drain - 0.1}] [expr {[lindex $vss_band 0] + 0.05}] [expr {$drain + 0.1}] [expr {[lindex $vss_band 1] - 0.05}]
            rect m3 [expr {$drain - 0.3}] [lindex $vss_band 0] [expr {$drain + 0.3}] [lindex $vss_band 1]
            rect via3 [expr {$drain - 0.2}] [expr {[lindex $vss_band 0] + 0.06}] [expr {$drain + 0.2}] [expr {[lindex $vss_band 1] - 0.06}]
            set diode_x $drain
        }
    }
    incr unit
}
for {set j 0} {$j <= $pair_nf} {incr j} {
    if {$j % 2 || $j == 0 || $j == $pair_nf} {
        strip_via [strip_x $j $pair_nf $l] {*}$vss_band
    }
}

# Dummy gates and end strips tie to the guard ring in Metal1
set inner [ring_inner_m1 $pair_nf $l]
foreach side {-1 1} {
    set strip [expr {$side * abs([strip_x 0 $pair_nf $l])}]
    rect m1 [expr {$side * ($inner + 0.1)}] [expr {$pair_y - 0.4}] $strip [expr {$pair_y + 0.4}]
    set gate [expr {$side * abs([gate_x 0 $pair_nf $l])}]
    foreach vertical {-1 1} {
        rect m1 [expr {$gate - 0.13}] [expr {$pair_y + $vertical * ($pad - 0.08)}] \
            [expr {$gate + 0.13}] [expr {$pair_y + $vertical * ($pad + 0.35)}]
    }
}

# Bands. The vss band opens 0.35 either side of the diode's drain.
rect m2 [expr {-$band_end}] [lindex $x_n_band 0] $band_end [lindex $x_n_band 1]
rect m2 [expr {-$band_end}] [lindex $x_p_band 0] $band_end [lindex $x_p_band 1]
rect m2 [expr {-$band_end}] [lindex $vss_band 0] [expr {$diode_x - 0.35}] [lindex $vss_band 1]
rect m2 [expr {$diode_x + 0.35}] [lindex $vss_band 0] $band_end [lindex $vss_band 1]
lassign $gate_band near far
set gate_p_low [expr {$pair_y - $far}]
set gate_p_high [expr {$pair_y - $near}]
set gate_n_low [expr {$pair_y + $near}]
set gate_n_high [expr {$pair_y + $far}]
rect m3 [expr {-$band_end}] $gate_p_low $plate_via $gate_p_high
rect m3 [expr {-$plate_via}] $gate_n_low $band_end $gate_n_high

# CASCODE ROW
# One two-finger device per unit, each in its own guard ring, a and b
# alternating like the pair's units. lo is the middle strip, so the output
# sees one drain strip per device. The bands are stacked so that nets in
# phase face each other where they can (the pair's gate_n under x_p, x_n
# under lo_n), which keeps Miller coupling out of those gaps.
set cascode_bands {}
set band_top 2.86             ;# 0.21 under the Metal2 of the gate pads
set strip_end [expr {$finger_w / 2.0 - 0.12}]
foreach net {lo_p lo_n x_n x_p} {
    dict set cascode_bands $net [list [expr {$cascode_y + $band_top - $cascode_band_h}] [expr {$cascode_y + $band_top}]]
    set band_top [expr {$band_top - $cascode_band_h - 0.3}]
}
set vdd_band [list [expr {$cascode_y + 3.0}] [expr {$cascode_y + 3.6}]]

set cascode_cell [mos_cell sg13_lv_nmos $finger_w 2 1]
set unit 0
foreach letter $cascode_units {
    set x [expr {($unit - ($cascode_count - 1) / 2.0) * $cascode_pitch}]
    place $cascode_cell $x $cascode_y
    set half [expr {$pitch / 2.0 + 0.145}]
    pair_pad $x [expr {$cascode_y + $pad}] $half 1
    set side [expr {$letter eq "a" ? "p" : "n"}]
    set ends [list [expr {$cascode_y - $strip_end}] [expr {$cascode_y + $strip_end}]]
    strip_via $x {*}[dict get $cascode_bands lo_$side] {*}$ends
    foreach dx [list [expr {-$pitch}] $pitch] {
        strip_via [expr {$x + $dx}] {*}[dict get $cascode_bands x_$side] {*}$ends
    }
    incr unit
}
set cascode_end [expr {$drop_x + $drop_w / 2.0}]
dict for {net band} $cascode_bands {
    rect m2 [expr {-$cascode_end}] [lindex $band 0] $cascode_end [lindex $band 1]
}
rect m3 [expr {-$cascode_end}] [lindex $vdd_band 0] $cascode_end [lindex $vdd_band 1]

# PAIR TO CASCODES
# Both drops run the same span, so the halves carry the same Metal4, and
# each lands only on its own bands.
set drop_low [lindex $x_n_band 0]
set drop_high [lindex [dict get $cascode_bands x_n] 1]
foreach {net side} {x_n -1 x_p 1} {
    set x0 [expr {$side * $drop_x - $drop_w / 2.0}]
    set x1 [expr {$side * $drop_x + $drop_w / 2.0}]
    rect m4 $x0 $drop_low $x1 $drop_high
    set band [expr {$net eq "x_p" ? $x_p_band : $x_n_band}]
    band_drop $x0 [lindex $band 0] $x1 [lindex $band 1]
    band_drop $x0 [lindex [dict get $cascode_bands $net] 0] $x1 [lindex [dict get $cascode_bands $net] 1]
}

# Cascode rings tie to the pair's ring between the rows
foreach x [list [expr {-$cascode_end + 0.6}] 0.0 [expr {$cascode_end - 0.6}]] {
    rect m1 [expr {$x - 0.3}] [expr {$pair_y + $ring_y - 0.23}] [expr {$x + 0.3}] [expr {$cascode_y - $ring_y + 0.23}]
}

# OUTPUTS
# lo_n and lo_p climb to TopMetal1 from their bands and leave by the top
# edge. Both lines start at the lower band, so they are the same length.
set out_start [lindex [dict get $cascode_bands lo_n] 0]
foreach {net side} {lo_n -1 lo_p 1} {
    set x [expr {$side * $out_x}]
    riser [expr {$x - $out_w / 2.0}] [expr {$x + $out_w / 2.0}] [dict get $cascode_bands $net] 1.8 $top $out_start
}

# SUPPLIES FROM THE ROWS
# vdd comes down the axis in Metal5 from the cascode gates to the bias
# network. vss leaves the pair's source band in two Metal4 drops, and bias
# leaves the diode in Metal4 between them.
stack -0.5 [lindex $vdd_band 0] 0.5 [lindex $vdd_band 1] 3 5
foreach side {-1 1} {
    set x [expr {$side * $vss_x}]
    band_drop [expr {$x - $vss_w / 2.0}] [lindex $vss_band 0] [expr {$x + $vss_w / 2.0}] [lindex $vss_band 1]
}

# COUPLING MIMS
# Top plates on the tank nodes, bottom plates on the gates. Each gate band
# climbs to its bottom plate in the margin that the plate keeps around the
# MIM, on the edge next to the pair.
set mim_cell [magic::gencell_makecell sg13g2::cap_cmim w $mim l $mim nx 1 ny 1 doports 0]
foreach {side y} [list 1 [expr {$pair_y - $pad}] -1 [expr {$pair_y + $pad}]] {
    place $mim_cell [expr {$side * $mim_x}] $mim_y
    stack [expr {$side * $plate_in}] [expr {$y - 0.4}] [expr {$side * $plate_via}] [expr {$y + 0.4}] 3 5
}

# BIAS NETWORK
# One band under the rows: the gate feeds R2 and R1 under their MIMs, the
# inverter (M8, M9) and the pull-down M7 left of the axis, the header M6 and
# the mirror feed R3 right of it. The small devices lie on their side, so
# that gate and strip leave for their tracks at different x. The en_b track
# runs nearest the pair's gate_p band, so that bias sees no more of one gate
# than of the other.
set header_well [expr {[ring_outer 2 $l] + 0.31}]
set band_y [expr {$rows_bottom - 0.56 - $header_well}]   ;# 0.56 between the header's well and the pair's ring
set en_b_track [list [expr {$rows_bottom - 0.7}] [expr {$rows_bottom - 0.7 + $track_w}]]
set bias_track [list [expr {$rows_bottom - 1.35}] [expr {$rows_bottom - 1.35 + $track_w}]]
set vss_strap [list [expr {$band_y + 0.3}] [expr {$band_y + 0.9}]]
set bottom [expr {$band_y - $header_well - 0.07}]

# The rhigh generator's ring reaches 1.14 um beyond the body and 0.71 um
# beside it, and the end contacts sit 0.24 um beyond the body.
set gate_res_x 18.5           ;# gate end under the tank line, which couples it only to its own top plate
set feed_res_x [expr {$gate_res_x - $gate_res_l / 2.0 - 1.14 - 0.3 - $feed_res_l / 2.0 - 1.14}]   ;# rings 0.3 apart

# On their side, a device's ring reaches ring_outer_y along x.
set header_x [expr {$vss_x + $vss_w / 2.0 + 0.2 + [ring_outer_y $header_finger_w] + 0.31}]
set pulldown_x [expr {-($vss_x + $vss_w / 2.0 + 0.5 + [ring_outer_y $pulldown_w])}]
set inverter_n_x [expr {$pulldown_x - [ring_outer_y $pulldown_w] - [ring_outer_y $inverter_n_w] + 0.3}]   ;# rings share a side
set inverter_p_x [expr {$inverter_n_x - [ring_outer_y $inverter_n_w] - 0.6 - 0.31 - [ring_outer_y $inverter_p_w]}]   ;# well 0.6 from the ring

place [mos_cell sg13_lv_nmos $pulldown_w 1 0] $pulldown_x $band_y 90
place [mos_cell sg13_lv_nmos $inverter_n_w 1 0] $inverter_n_x $band_y 90
place [mos_cell sg13_lv_pmos $inverter_p_w 1 0] $inverter_p_x $band_y 90
place [mos_cell sg13_lv_pmos $header_finger_w 2 1] $header_x $band_y 90
place [res_cell $feed_res_l] $feed_res_x $band_y 90
foreach side {-1 1} {
    place [res_cell $gate_res_l] [expr {$side * $gate_res_x}] $band_y 90
}

set pulldown_pad [pad_y $pulldown_w]
set inverter_n_pad [pad_y $inverter_n_w]
set inverter_p_pad [pad_y $inverter_p_w]
set header_pad [pad_y $header_finger_w]
set strip_y [expr {$band_y + $pitch / 2.0}]
set source_y [expr {$band_y - $pitch / 2.0}]

# Pull-down: gate en_b, drain bias, source and ring to the left vss drop
side_pad [expr {$pulldown_x - $pulldown_pad}] $band_y 1
side_pad [expr {$pulldown_x + $pulldown_pad}] $band_y 0
to_track [expr {$pulldown_x - $pulldown_pad}] $band_y $en_b_track
to_track $pulldown_x $strip_y $bias_track
stack [expr {$pulldown_x + [ring_outer_y $pulldown_w] - 0.23}] [expr {$band_y - 0.3}] [expr {-$vss_x}] [expr {$band_y + 0.3}] 1 4
rect m4 [expr {$pulldown_x + [ring_outer_y $pulldown_w] - 0.23}] [expr {$band_y - 0.3}] [expr {-$vss_x}] [lindex $vss_strap 1]

# Inverter: gates joined in Metal2 across the two rings, drains to en_b
set en_left [expr {$inverter_p_x + $inverter_p_pad}]
set en_right [expr {$inverter_n_x - $inverter_n_pad}]
side_pad $en_right $band_y 1
side_pad [expr {$inverter_n_x + $inverter_n_pad}] $band_y 0
to_track [expr {$inverter_n_x + 0.5}] $strip_y $en_b_track
side_pad [expr {$inverter_p_x - $inverter_p_pad}] $band_y 0
side_pad $en_left $band_y 1
to_track $inverter_p_x $strip_y $en_b_track
rect m2 [expr {$en_left - 0.1}] [expr {$band_y - 0.15}] [expr {$en_right + 0.1}] [expr {$band_y + 0.15}]
set p_ring [ring_outer_y $inverter_p_w]
stack [expr {$inverter_p_x - $p_ring - 0.36}] [expr {$band_y - 0.6}] [expr {$inverter_p_x - $p_ring + 0.23}] $band_y 1 5

# Sources tie to their rings
foreach {x w} [list $pulldown_x $pulldown_w $inverter_n_x $inverter_n_w $inverter_p_x $inverter_p_w] {
    set reach [expr {$w / 2.0 - 0.1}]
    rect m1 [expr {$x - $reach}] [expr {$band_y - [ring_inner_m1 1 $l] - 0.05}] [expr {$x + $reach}] $source_y
}

# Header: gate en_b, drain bias_head to the feed, sources and ring on vdd
set gate [expr {$header_x - $header_pad}]
rect m1 [expr {$gate - 0.105}] [expr {$band_y - 0.3}] [expr {$gate + 0.105}] [expr {$band_y + 0.3}]
to_track $gate $band_y $en_b_track
set reach [expr {$header_finger_w / 2.0 - 0.2}]
rect via1 [expr {$header_x + 0.2}] [expr {$band_y - 0.1}] [expr {$header_x + $reach}] [expr {$band_y + 0.1}]
set feed_left [expr {$feed_res_x - $feed_res_l / 2.0 - 0.24}]
set feed_right [expr {$feed_res_x + $feed_res_l / 2.0 + 0.24}]
rect m2 [expr {$header_x + 0.1}] [expr {$band_y - 0.15}] [expr {$feed_left + 0.3}] [expr {$band_y + 0.15}]
foreach vertical {-1 1} {
    rect m1 [expr {$header_x - 0.4}] [expr {$band_y + $vertical * $pitch}] \
        [expr {$header_x + 0.4}] [expr {$band_y + $vertical * ([ring_inner_m1 2 $l] + 0.05)}]
}
set header_tie [expr {$band_y - [ring_outer 2 $l] + 0.05}]
stack [expr {$header_x - 0.3}] [expr {$header_tie - 0.3}] [expr {$header_x + 0.3}] [expr {$header_tie + 0.25}] 1 5
rect m5 [expr {$header_x - 0.3}] [expr {$header_tie - 0.3}] [expr {$header_x + 0.3}] $band_y
rect m5 [expr {$inverter_p_x - $p_ring - 0.36}] [expr {$band_y - 0.6}] [expr {$header_x + 0.3}] $band_y

# Feeds: R3 from bias_head to bias, R1 and R2 from bias to the gate plates
set gate_res_head [expr {$gate_res_l / 2.0 + 0.24}]
to_track $feed_right $band_y $bias_track
foreach side {-1 1} {
    set inner [expr {$side * ($gate_res_x - $gate_res_head)}]
    set outer [expr {$side * ($gate_res_x + $gate_res_head)}]
    to_track $inner $band_y $bias_track
    stack [expr {$outer - 0.3}] [expr {$band_y - 0.3}] [expr {$outer + 0.3}] [expr {$band_y + 0.3}] 2 5
    rect m5 [expr {$outer - 0.3}] [expr {$band_y - 0.3}] [expr {$outer + 0.3}] [expr {$mim_y - $plate / 2.0 + 0.5}]
}

# Tracks, and the bias drop from the diode
rect m3 [expr {-$gate_res_x + $gate_res_head - 0.3}] [lindex $bias_track 0] [expr {$gate_res_x - $gate_res_head + 0.3}] [lindex $bias_track 1]
rect m3 [expr {$inverter_p_x - 0.3}] [lindex $en_b_track 0] [expr {$header_x - $header_pad + 0.3}] [lindex $en_b_track 1]
rect m4 [expr {$diode_x - 0.3}] [lindex $bias_track 0] [expr {$diode_x + 0.3}] [lindex $vss_band 1]
rect via3 [expr {$diode_x - 0.2}] [expr {[lindex $bias_track 0] + 0.06}] [expr {$diode_x + 0.2}] [expr {[lindex $bias_track 1] - 0.06}]

# vss: the drops down to the bottom edge, a strap each side out to the
# resistor rings, which climb to it from their lower sides
foreach side {-1 1} {
    set x [expr {$side * $vss_x}]
    rect m4 [expr {$x - $vss_w / 2.0}] $bottom [expr {$x + $vss_w / 2.0}] [lindex $vss_band 1]
    rect m4 [expr {$side * ($vss_x - $vss_w / 2.0)}] [lindex $vss_strap 0] [expr {$side * ($gate_res_x + 0.4)}] [lindex $vss_strap 1]
}
set ring_tie [expr {$band_y - $res_w / 2.0 - 0.71}]
foreach x [list [expr {-$gate_res_x}] $feed_res_x $gate_res_x] {
    stack [expr {$x - 0.4}] [expr {$ring_tie - 0.25}] [expr {$x + 0.4}] [expr {$ring_tie + 0.2}] 1 4
    rect m4 [expr {$x - 0.4}] [expr {$ring_tie - 0.25}] [expr {$x + 0.4}] [lindex $vss_strap 1]
}
rect m4 [expr {-$vss_x - $vss_w / 2.0}] $bottom [expr {$vss_x + $vss_w / 2.0}] [expr {$bottom + 0.8}]

# vdd down the axis to the bottom edge
rect m5 -0.5 $bottom 0.5 [lindex $vdd_band 1]

# TANK LINES
# TopMetal1 from the bottom edge to the outer half of each top plate
set tank_x [expr {$mim_x + $mim / 2.0 - 0.2 - $tank_w / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $tank_x}]
    rect m6 [expr {$x - $tank_w / 2.0}] $bottom [expr {$x + $tank_w / 2.0}] [expr {$mim_y - $mim / 2.0 + 1.0}]
}

# PORTS
set en_x [expr {($en_left + $en_right) / 2.0}]
rect m2 [expr {$en_x - 0.3}] $bottom [expr {$en_x + 0.3}] [expr {$band_y + 0.15}]
port_label tp m6 [expr {-$tank_x - $tank_w / 2.0}] $bottom [expr {-$tank_x + $tank_w / 2.0}] [expr {$bottom + 1.0}] 1
port_label tn m6 [expr {$tank_x - $tank_w / 2.0}] $bottom [expr {$tank_x + $tank_w / 2.0}] [expr {$bottom + 1.0}] 2
port_label lo_p m6 [expr {$out_x - $out_w / 2.0}] [expr {$top - 1.0}] [expr {$out_x + $out_w / 2.0}] $top 3
port_label lo_n m6 [expr {-$out_x - $out_w / 2.0}] [expr {$top - 1.0}] [expr {-$out_x + $out_w / 2.0}] $top 4
port_label en m2 [expr {$en_x - 0.3}] $bottom [expr {$en_x + 0.3}] [expr {$bottom + 0.6}] 5
port_label vdd m5 -0.5 $bottom 0.5 [expr {$bottom + 0.6}] 6
port_label vss m4 -1.5 $bottom 1.5 [expr {$bottom + 0.8}] 7

# INNER NETS
net_label gate_p m3 [expr {$pair_half - 0.6}] $gate_p_low $pair_half $gate_p_high
net_label gate_n m3 [expr {-$pair_half}] $gate_n_low [expr {-$pair_half + 0.6}] $gate_n_high
net_label x_p m4 [expr {$drop_x - 0.5}] [expr {$pair_y + 2.5}] [expr {$drop_x + 0.5}] [expr {$pair_y + 3.5}]
net_label x_n m4 [expr {-$drop_x - 0.5}] [expr {$pair_y + 2.5}] [expr {-$drop_x + 0.5}] [expr {$pair_y + 3.5}]
net_label bias m4 [expr {$diode_x - 0.3}] [expr {$rows_bottom - 0.1}] [expr {$diode_x + 0.3}] [expr {$rows_bottom + 0.5}]
net_label bias_head m2 [expr {$feed_left - 0.8}] [expr {$band_y - 0.15}] [expr {$feed_left - 0.2}] [expr {$band_y + 0.15}]
net_label en_b m3 [expr {$header_x - $header_pad - 1.0}] [lindex $en_b_track 0] [expr {$header_x - $header_pad - 0.4}] [lindex $en_b_track 1]

# OUTPUT
select top cell
puts "vco_buffer: [box values] um"
gds write vco_buffer_magic.gds
quit -noprompt
