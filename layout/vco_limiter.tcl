# SIZES
set mim_side 7.0              ;# C1, 75 fF
set res_w 0.5                 ;# R1 and R2, rhigh
set res_l 6.6
set header_w 4.0              ;# M5, two fingers
set first_p_w 3.0             ;# M1 as two parallel instances
set first_n_w 3.0             ;# M2
set second_p_w 1.5            ;# M3
set second_n_w 0.75           ;# M4

# FLOORPLAN
# C1 with R2 under it and R1 over it, their gate ends on the left where the
# bottom plate reaches both; the inverters stand right of the plate, so gate
# runs from the plate edge to the first gate in under a micron. Divider_head
# leaves R1 on the right towards the header. The plate's margin overhangs
# the near strip of each resistor's guard ring, never the bodies.
set column_x 4.47             ;# centre of C1 and the resistors
set r2_y 1.0                  ;# R2's ring shares the vss rail
set mim_y 5.49
set r1_y 9.98
set mid_x 10.2                ;# M1's shared drain, its well 0.24 clear of R1's ring
set n_top 3.8
set p_bottom 5.0
set level_gate 4.4            ;# gate contacts in the channel
set level_out 4.1
set level_header 4.55
set pitch 0.255               ;# gate to contact centre at L = 0.13
set vss_rail {0.0 0.5}
set vdd_rail {9.5 9.9}
set right 13.8

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc device {type w l nf x y} {
    global device_cells
    set key [list $type $w $l $nf]
    if {![dict exists $device_cells $key]} {
        dict set device_cells $key [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m 1 guard 0 \
            topc 0 botc 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1]
    }
    place [dict get $device_cells $key] $x $y
}

# Poly bar over the gates from x1 to x2 at y, with a contact at x
proc gate_bar {x1 x2 y x} {
    rect poly [expr {min($x1, $x - 0.15)}] [expr {$y - 0.15}] [expr {max($x2, $x + 0.15)}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# SETUP
drc off
cellname create vco_limiter
load vco_limiter
set device_cells [dict create]

# C1 AND THE DIVIDER
# The rhigh generator puts its end contacts 3.54 um from the centre and its
# guard ring 4.47 um along the body and 0.99 um beside it.
set mim_cell [magic::gencell_makecell sg13g2::cap_cmim w $mim_side l $mim_side nx 1 ny 1 doports 0]
set res_cell [magic::gencell_makecell sg13g2::rhigh w $res_w l $res_l m 1 nx 1 bar 0 guard 1 doports 0]
place $mim_cell $column_x $mim_y
place $res_cell $column_x $r1_y 90
place $res_cell $column_x $r2_y 90
set gate_end [expr {$column_x - 3.54}]
set far_end [expr {$column_x + 3.54}]
set plate_half [expr {$mim_side / 2.0 + 0.6}]

# Gate ends climb to tabs of the bottom plate
foreach y [list $r1_y $r2_y] {
    stack [expr {$gate_end - 0.2}] [expr {$y - 0.2}] [expr {$gate_end + 0.2}] [expr {$y + 0.2}] 2 5
    rect m5 [expr {$gate_end - 0.2}] $y [expr {$gate_end + 0.2}] $mim_y
}

# R2's far end and both rings on vss: the rings run down the left edge to
# R2's, which lies in the vss rail.
rect m1 [expr {$far_end - 0.13}] [expr {$r2_y - 0.89}] [expr {$far_end + 0.13}] $r2_y
rect m2 [expr {$far_end - 0.2}] [expr {$r2_y - 0.2}] [expr {$far_end + 0.2}] [expr {$r2_y + 0.2}]
set ring_left [expr {$column_x - 4.37}]
rect m1 $ring_left $r2_y [expr {$ring_left + 0.16}] $r1_y

# INVERTERS AND HEADER
# M1 is two 3 um instances sharing their drain, M2 sits under the first and
# M4 under M3, so each inverter has one gate line. Every gate contact moves
# under a source, which leaves the channel the other way.
set first_x [expr {$mid_x - $pitch}]
set second_x [expr {$mid_x + 5 * $pitch}]
set header_x [expr {$mid_x + 10 * $pitch}]
set p_centre [expr {$p_bottom + $first_p_w / 2.0}]
device sg13_lv_pmos $first_p_w 0.13 1 $first_x $p_centre
device sg13_lv_pmos $first_p_w 0.13 1 [expr {$mid_x + $pitch}] $p_centre
device sg13_lv_nmos $first_n_w 0.13 1 $first_x [expr {$n_top - $first_n_w / 2.0}]
device sg13_lv_pmos $second_p_w 0.13 1 $second_x [expr {$p_bottom + $second_p_w / 2.0}]
device sg13_lv_nmos $second_n_w 0.13 1 $second_x [expr {$n_top - $second_n_w / 2.0}]
device sg13_lv_pmos $header_w 0.13 2 $header_x [expr {$p_bottom + $header_w / 2.0}]
set gate_contact [expr {$mid_x - 2 * $pitch}]
set mid_contact [expr {$second_x - $pitch}]
set out_x [expr {$second_x + $pitch}]
set en_contact [expr {$header_x + 2 * $pitch}]

# Gate lines
set p_end [expr {$p_bottom - 0.18}]
set n_end [expr {$n_top + 0.18}]
rect poly [expr {$first_x - 0.065}] $n_end [expr {$first_x + 0.065}] $p_end
rect poly [expr {$mid_x + $pitch - 0.065}] $level_gate [expr {$mid_x + $pitch + 0.065}] $p_end
gate_bar [expr {$first_x - 0.065}] [expr {$mid_x + $pitch + 0.065}] $level_gate $gate_contact
rect poly [expr {$second_x - 0.065}] $n_end [expr {$second_x + 0.065}] $p_end
gate_bar [expr {$second_x - 0.065}] [expr {$second_x + 0.065}] $level_gate $mid_contact
foreach x [list [expr {$header_x - $pitch}] [expr {$header_x + $pitch}]] {
    rect poly [expr {$x - 0.065}] $level_header [expr {$x + 0.065}] $p_end
}
gate_bar [expr {$header_x - $pitch - 0.065}] [expr {$header_x + $pitch + 0.065}] $level_header $en_contact

# GATE
set plate_edge [expr {$column_x + $plate_half}]
stack [expr {$plate_edge - 0.4}] [expr {$level_gate - 0.2}] $plate_edge [expr {$level_gate + 0.2}] 2 5
hwire m2 [expr {$plate_edge - 0.4}] $gate_contact $level_gate
via1 $gate_contact $level_gate

# MID, OUT AND EN_B
vwire m1 $mid_x [expr {$n_top - 0.3}] [expr {$p_bottom + 0.3}] 0.16
hwire m1 $mid_x $mid_contact $level_gate 0.16
vwire m1 $out_x [expr {$n_top - 0.3}] [expr {$p_bottom + 0.3}] 0.16
hwire m1 $out_x $right $level_out 0.16
hwire m1 $en_contact $right $level_header 0.16

# DIVIDER HEAD
via1 $header_x [expr {$p_bottom + 2.0}]
vwire m2 $header_x [expr {$p_bottom + 2.0}] $r1_y
hwire m2 $far_end [expr {$header_x + 0.1}] $r1_y

# SUPPLIES
rect m1 0.0 [lindex $vss_rail 0] $right [lindex $vss_rail 1]
rect m1 [expr {$mid_x - 0.97}] [lindex $vdd_rail 0] $right [lindex $vdd_rail 1]
set tap_y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
rect psd [expr {$mid_x - 0.8}] [expr {$tap_y - 0.15}] [expr {$right - 0.1}] [expr {$tap_y + 0.15}]
rect psc [expr {$mid_x - 0.73}] [expr {$tap_y - 0.08}] [expr {$right - 0.17}] [expr {$tap_y + 0.08}]
set tap_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
rect nwell [expr {$mid_x - 0.97}] [expr {$p_bottom - 0.31}] $right [expr {$tap_y + 0.45}]
rect nsd [expr {$mid_x - 0.7}] [expr {$tap_y - 0.15}] [expr {$right - 0.3}] [expr {$tap_y + 0.15}]
rect nsc [expr {$mid_x - 0.63}] [expr {$tap_y - 0.08}] [expr {$right - 0.37}] [expr {$tap_y + 0.08}]
foreach x [list $gate_contact [expr {$mid_x + 2 * $pitch}] $mid_contact [expr {$header_x - 2 * $pitch}] $en_contact] {
    vwire m1 $x [expr {$p_bottom + 0.1}] [lindex $vdd_rail 0] 0.26
}
foreach x [list $gate_contact $mid_contact] {
    vwire m1 $x [lindex $vss_rail 1] [expr {$n_top - 0.3}] 0.26
}

# PORTS
port_label in m6 0.0 [expr {$mim_y - 1.0}] [expr {$column_x - 3.2}] [expr {$mim_y + 1.0}] 1
port_label out m1 [expr {$right - 0.3}] [expr {$level_out - 0.08}] $right [expr {$level_out + 0.08}] 2
port_label en_b m1 [expr {$right - 0.3}] [expr {$level_header - 0.08}] $right [expr {$level_header + 0.08}] 3
port_label vdd m1 [expr {$mid_x - 0.97}] [lindex $vdd_rail 0] $right [lindex $vdd_rail 1] 4
port_label vss m1 0.0 [lindex $vss_rail 0] $right [lindex $vss_rail 1] 5

# INNER NETS
net_label gate m2 [expr {$gate_contact - 0.7}] [expr {$level_gate - 0.1}] [expr {$gate_contact - 0.4}] [expr {$level_gate + 0.1}]
net_label mid m1 [expr {$mid_x - 0.08}] [expr {$level_gate - 0.3}] [expr {$mid_x + 0.08}] [expr {$level_gate + 0.3}]
net_label divider_head m2 [expr {$far_end + 0.5}] [expr {$r1_y - 0.1}] [expr {$far_end + 1.0}] [expr {$r1_y + 0.1}]

# OUTPUT
select top cell
puts "vco_limiter: [box values] um"
gds write vco_limiter_magic.gds
quit -noprompt
