# ROWS AND LEVELS
# N devices hang from one top edge and P devices stand on one bottom edge,
# so every gate contact in the channel sits at one of two levels.
set n_top 1.0
set p_bottom 2.86
set level_n 1.3               ;# N gate contacts and the x track
set track_qb 1.72             ;# Metal2 tracks, 0.42 apart
set track_y 2.14
set level_p 2.56              ;# P gate contacts and the clk track
set level_bottom -0.3         ;# M5's gate contact under the N row
set clk_bar -0.51             ;# poly joining M6 and M8
set vss_rail {-1.27 -0.87}
set vdd_rail {4.78 5.18}
set left -0.46                ;# well edge 0.31 beyond the first P strip
set right 6.8

# COLUMNS
# Gate centres of the single devices. Diffusions stand 0.21 apart, and a
# contact centre sits 0.19 beyond each gate edge.
set m4_x 1.785
set m12_x 2.915               ;# over stack2
set m7_x 4.045
set m14_x 5.065
set m10_x 6.085               ;# M11 under it
set m13_x 0.51                ;# under stack1
set m3_x 1.59

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc column {x side {l 0.13}} {expr {$x + $side * ($l / 2.0 + 0.19)}}

# One generator device of one finger, centred on x and y, with its gate
# contacts left off: they are drawn where the channel has room.
proc device {type w l x y} {
    global device_cells
    set key [list $type $w $l]
    if {![dict exists $device_cells $key]} {
        dict set device_cells $key [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 guard 0 \
            topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1]
    }
    place [dict get $device_cells $key] $x $y
}

# Series devices in one diffusion strip. The kit's generator contacts every
# strip, so stacked pairs are painted here: items alternate a contact (full,
# min or none) and a gate length. Returns the centre of every item.
proc series {kind x0 y0 w items} {
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set centres {}
    set x $x0
    set previous ""
    foreach item $items {
        if {[string is double $item]} {
            set left_edge [expr {$previous eq "none" ? $x + 0.18 : $x + 0.19}]
            set x [expr {$left_edge + $item}]
            lappend centres [expr {$left_edge + $item / 2.0}]
            lappend gates [list $left_edge $x]
        } elseif {$item eq "none"} {
            lappend centres [expr {$x + 0.09}]
        } else {
            if {$previous ne ""} {
                set x [expr {$x + 0.19}]
            }
            lappend centres $x
            lappend contacts [list $item $x]
        }
        set previous $item
    }
    rect $diffusion [expr {$x0 - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y0 + $w}]
    set middle [expr {$y0 + $w / 2.0}]
    foreach entry $contacts {
        lassign $entry size cx
        if {$size eq "full"} {
            rect $contact [expr {$cx - 0.08}] [expr {$y0 + 0.07}] [expr {$cx + 0.08}] [expr {$y0 + $w - 0.07}]
            rect m1 [expr {$cx - 0.13}] [expr {$y0 + 0.07}] [expr {$cx + 0.13}] [expr {$y0 + $w - 0.07}]
        } else {
            rect $contact [expr {$cx - 0.08}] [expr {$middle - 0.08}] [expr {$cx + 0.08}] [expr {$middle + 0.08}]
            rect m1 [expr {$cx - 0.13}] [expr {$middle - 0.18}] [expr {$cx + 0.13}] [expr {$middle + 0.18}]
        }
    }
    foreach gate $gates {
        lassign $gate x1 x2
        rect poly $x1 [expr {$y0 - 0.18}] $x2 [expr {$y0 + $w + 0.18}]
    }
    return $centres
}

# A poly contact at x, y, reached from the gate at gate_x whose poly ends
# at gate_end, with a Metal1 pad of minimum area.
proc gate_contact {gate_x l gate_end x y} {
    set half [expr {$l / 2.0}]
    rect poly [expr {$gate_x - $half}] $gate_end [expr {$gate_x + $half}] $y
    rect poly [expr {min($gate_x - $half, $x - 0.15)}] [expr {$y - 0.15}] [expr {max($gate_x + $half, $x + 0.15)}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Vias with pads long along the wire, h or v
proc via {level x y {along h}} {
    set below [expr {$level == 1 ? "m1" : "m2"}]
    set above [expr {$level == 1 ? "m2" : "m3"}]
    lassign [expr {$along eq "h" ? {0.15 0.105 0.15 0.1} : {0.105 0.15 0.1 0.15}}] dx dy ux uy
    rect $below [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect $above [expr {$x - $ux}] [expr {$y - $uy}] [expr {$x + $ux}] [expr {$y + $uy}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A via stack's Metal2 of minimum area
proc pad2 {x y} {rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}

# SETUP
drc off
cellname create tspc_div2
load tspc_div2
set device_cells [dict create]

# P ROW
# M2 and M1 share stack1, whose single contact only reaches the gate of M13
# below it. M2's clk contact sits under the x contact, which leaves by Metal3.
lassign [series p 0.0 $p_bottom 1.0 {full 0.13 min 0.13 full}] x_p clk_a stack1 qb_a vdd_a
set p_centre [expr {$p_bottom + 0.5}]
device sg13_lv_pmos 1.0 0.13 $m4_x $p_centre
device sg13_lv_pmos 1.0 0.35 $m12_x $p_centre
device sg13_lv_pmos 1.5 0.13 $m7_x [expr {$p_bottom + 0.75}]
device sg13_lv_pmos 0.3 0.13 $m14_x [expr {$p_bottom + 0.15}]
device sg13_lv_pmos 1.0 0.13 $m10_x $p_centre

# N ROW
# M5 and M6, then M9 and M8, in one strip that shares their vss contact.
# Stack3 gets no contact at all.
device sg13_lv_nmos 1.0 0.25 $m13_x [expr {$n_top - 0.5}]
device sg13_lv_nmos 0.5 0.13 $m3_x [expr {$n_top - 0.25}]
lassign [series n 2.405 [expr {$n_top - 1.0}] 1.0 {full 0.13 min 0.13 full 0.13 none 0.13 full}] \
    y_n x_gate stack2 clk_6 vss_n y_gate stack3 clk_8 qb_n
device sg13_lv_nmos 0.5 0.13 $m10_x [expr {$n_top - 0.25}]

# GATES
# Each contact moves under the device's own source, which leaves the
# channel the other way.
set p_end [expr {$p_bottom - 0.18}]
set n_end [expr {$n_top + 0.18}]
set clk_contact [column $m4_x -1]
set y_contact [expr {$y_gate + 0.07}]      ;# over M9's gate line
set en_contact [column $m14_x 1]
set qb_contact [column $m10_x -1]
gate_contact $clk_a 0.13 $p_end $x_p $level_p
gate_contact $qb_a 0.13 $p_end $vdd_a $level_p
gate_contact $m4_x 0.13 $p_end $clk_contact $level_p
gate_contact $m12_x 0.35 $p_end $m12_x $level_p
gate_contact $m7_x 0.13 $p_end $y_contact $level_p
gate_contact $m14_x 0.13 $p_end $en_contact $level_p
gate_contact $m13_x 0.25 $n_end $m13_x $level_n
gate_contact $m3_x 0.13 $n_end [column $m3_x 1] $level_n
gate_contact $x_gate 0.13 -0.18 $y_n $level_bottom

# M9 takes y straight up to M7's contact
rect poly [expr {$y_gate - 0.065}] $n_end [expr {$y_gate + 0.065}] $level_p

# M10 and M11 share one gate line
rect poly [expr {$m10_x - 0.065}] $n_end [expr {$m10_x + 0.065}] $p_end
gate_contact $m10_x 0.13 $track_qb $qb_contact $track_qb

# The clk gates of M6 and M8 join under the strip, clear of M9's gate end
foreach x [list $clk_6 $clk_8] {
    rect poly [expr {$x - 0.065}] [expr {$clk_bar - 0.15}] [expr {$x + 0.065}] -0.18
}
rect poly [expr {$clk_6 - 0.065}] [expr {$clk_bar - 0.15}] [expr {$clk_8 + 0.15}] [expr {$clk_bar + 0.15}]
rect pc [expr {$clk_8 - 0.08}] [expr {$clk_bar - 0.08}] [expr {$clk_8 + 0.08}] [expr {$clk_bar + 0.08}]
rect m1 [expr {$clk_8 - 0.13}] [expr {$clk_bar - 0.18}] [expr {$clk_8 + 0.13}] [expr {$clk_bar + 0.18}]

# STACKED NODES
vwire m1 $stack1 $level_n [expr {$p_bottom + 0.4}] 0.16
vwire m1 $stack2 [expr {$n_top - 0.6}] $level_p 0.16

# X
# Across the cell on Metal3, clear of the qb track. On Metal2 beside it, qb's
# falling edge pulled x 0.29 V below ground at ss and -40 C with 1.26 V.
set x_top [expr {$p_bottom + 0.5}]
set x_n [column $m3_x -1]
pad2 $x_p $x_top
via 1 $x_p $x_top v
via 2 $x_p $x_top v
vwire m3 $x_p $level_n $x_top
hwire m3 [expr {$x_p - 0.1}] [expr {$y_n + 0.1}] $level_n
via 1 $x_n $level_n
via 2 $x_n $level_n
hwire m2 [expr {$x_n - 0.35}] [expr {$x_n + 0.35}] $level_n 0.21
vwire m1 $x_n [expr {$n_top - 0.3}] $level_n 0.16
vwire m3 $y_n $level_bottom $level_n
pad2 $y_n $level_bottom
via 1 $y_n $level_bottom
via 2 $y_n $level_bottom

# QB
# One wire joins M7's drain over M8's, 0.055 apart
set qb_drains [expr {$qb_n + 0.035}]
set m14_qb [column $m14_x -1]
vwire m1 $vdd_a $track_qb $level_p 0.16
vwire m1 [column $m3_x 1] $level_n $track_qb 0.26
vwire m1 $qb_drains [expr {$n_top - 0.3}] [expr {$p_bottom + 0.4}] 0.16
hwire m1 [column $m7_x 1] $m14_qb [expr {$p_bottom + 0.15}] 0.16
hwire m2 $vdd_a $right $track_qb
foreach x [list $vdd_a [column $m3_x 1] $qb_drains $qb_contact] {via 1 $x $track_qb}

# Y
set y_p [column $m4_x 1]
vwire m1 $y_p $track_y [expr {$p_bottom + 0.4}] 0.16
hwire m1 [expr {$y_p - 0.08}] $y_n $track_y 0.21
vwire m1 $y_n [expr {$n_top - 0.3}] $track_y 0.16
vwire m1 $y_contact $track_y $level_p 0.26
hwire m2 $y_n $y_contact $track_y
foreach x [list $y_n $y_contact] {via 1 $x $track_y}

# CLK
hwire m1 $left $x_p $level_p 0.16
hwire m2 $x_p [expr {$clk_8 + 0.1}] $level_p
foreach x [list $x_p $clk_contact] {via 1 $x $level_p}
via 2 $clk_8 $level_p
vwire m3 $clk_8 $clk_bar $level_p
pad2 $clk_8 $clk_bar
via 1 $clk_8 $clk_bar
via 2 $clk_8 $clk_bar

# Q AND EN
set q_x [column $m10_x 1]
vwire m1 $q_x [expr {$n_top - 0.3}] [expr {$p_bottom + 0.4}] 0.16
hwire m1 $q_x $right $level_n 0.16
via 1 $en_contact $level_p
hwire m2 $en_contact $right $level_p

# SUPPLIES
# Sources run straight out to the rails, with the substrate and well taps
# under them.
rect m1 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]
rect m1 $left [lindex $vdd_rail 0] $right [lindex $vdd_rail 1]
set tap_y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
rect psd [expr {$left + 0.1}] [expr {$tap_y - 0.15}] [expr {$right - 0.1}] [expr {$tap_y + 0.15}]
rect psc [expr {$left + 0.17}] [expr {$tap_y - 0.08}] [expr {$right - 0.17}] [expr {$tap_y + 0.08}]
set tap_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
rect nwell $left [expr {$p_bottom - 0.31}] $right [expr {$tap_y + 0.45}]
rect nsd [expr {$left + 0.3}] [expr {$tap_y - 0.15}] [expr {$right - 0.3}] [expr {$tap_y + 0.15}]
rect nsc [expr {$left + 0.37}] [expr {$tap_y - 0.08}] [expr {$right - 0.37}] [expr {$tap_y + 0.08}]
foreach x [list $vdd_a $clk_contact [column $m12_x -1 0.35] [column $m12_x 1 0.35] \
    [column $m7_x -1] $en_contact $qb_contact] {
    vwire m1 $x [expr {$p_bottom + 0.1}] [lindex $vdd_rail 0] 0.26
}
foreach x [list [column $m13_x -1 0.25] [column $m13_x 1 0.25] [column $m3_x 1] $vss_n $qb_contact] {
    vwire m1 $x [lindex $vss_rail 1] [expr {$n_top - 0.3}] 0.26
}

# PORTS
port_label clk m1 $left [expr {$level_p - 0.08}] [expr {$left + 0.3}] [expr {$level_p + 0.08}] 1
port_label q m1 [expr {$right - 0.3}] [expr {$level_n - 0.08}] $right [expr {$level_n + 0.08}] 2
port_label qb m2 [expr {$right - 0.3}] [expr {$track_qb - 0.1}] $right [expr {$track_qb + 0.1}] 3
port_label en m2 [expr {$right - 0.3}] [expr {$level_p - 0.1}] $right [expr {$level_p + 0.1}] 4
port_label vdd m1 $left [lindex $vdd_rail 0] $right [lindex $vdd_rail 1] 5
port_label vss m1 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1] 6

# INNER NETS
net_label x m3 [expr {$x_n - 0.5}] [expr {$level_n - 0.1}] [expr {$x_n - 0.3}] [expr {$level_n + 0.1}]
net_label y m2 [expr {$stack2 - 0.3}] [expr {$track_y - 0.1}] [expr {$stack2 + 0.1}] [expr {$track_y + 0.1}]
net_label stack1 m1 [expr {$stack1 - 0.08}] 1.8 [expr {$stack1 + 0.08}] 2.2
net_label stack2 m1 [expr {$stack2 - 0.08}] 1.8 [expr {$stack2 + 0.08}] 2.2
net_label stack3 ndiff [expr {$stack3 - 0.04}] 0.3 [expr {$stack3 + 0.04}] 0.7

# OUTPUT
select top cell
puts "tspc_div2: [box values] um"
gds write tspc_div2_magic.gds
quit -noprompt
