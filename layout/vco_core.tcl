# SIZES
# Every count and size of the drawn core, as in the schematics.
set pair_units 96             ;# 10/0.5 units of two fingers, each side
set pair_finger_w 5.0
set pair_l 0.5
set pair_rows 4
set var_units 90              ;# 5/0.5 single fingers, each side
set var_finger_w 5.0
set var_l 0.5
set var_rows 2
set bank_bits {1 2 4}         ;# unit cells of bit0, bit1 and bit2
set bank_mim 12.4             ;# each side of a unit cell
set fixed_mim 6.0             ;# each side, one on each tank node
set switch_finger_w 5.0
set switch_l 0.6
set switch_fingers 11         ;# odd, so a copy mirrors onto itself with sw_p and sw_n swapped
set switch_copies 4
set bias_res_w 0.5
set bias_res_l 12.0
set bypass_mim 82.0

# WIRING
set row_pitch 6.8             ;# guard rings of adjacent rows 0.32 apart
set bus_w 2.0                 ;# tank buses, TopMetal1
set strap_w 2.0
set line_w 0.5                ;# control lines, Metal4
set line_pitch 1.0
set lines {gate0 bias0 gate1 vss bias1 gate2 bias2}
set vtune_x 12.0              ;# tuning feeds to the bypass top plate
set copy_gap 0.6
set unit_gap 0.6              ;# Metal5 space between bank bottom plates
set block_gap 3.0

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Halves a and b alternate along each row, and each row starts with the
# half that is behind so far, so both end equal and share a centroid.
proc interleave {units rows} {
    set total [expr {2 * $units}]
    set placed {a 0 b 0}
    set pattern {}
    for {set row 0} {$row < $rows} {incr row} {
        set count [expr {$total / $rows + ($row < $total % $rows ? 1 : 0)}]
        set first [expr {[dict get $placed a] <= [dict get $placed b] ? "a" : "b"}]
        set second [expr {$first eq "a" ? "b" : "a"}]
        set letters {}
        for {set i 0} {$i < $count} {incr i} {
            set letter [expr {$i % 2 ? $second : $first}]
            lappend letters $letter
            dict incr placed $letter
        }
        lappend pattern $letters
    }
    return $pattern
}

# Bank units in slots from the top, each bit spread evenly over the slots.
proc bank_order {bits} {
    set total [tcl::mathop::+ {*}$bits]
    set slots [lrepeat $total -1]
    set order [lsort -integer -decreasing -index 1 [lmap bit [lsearch -all $bits *] {list $bit [lindex $bits $bit]}]]
    foreach entry $order {
        lassign $entry bit count
        for {set k 0} {$k < $count} {incr k} {
            set want [expr {($k + 0.5) * $total / $count - 0.5}]
            set best -1
            for {set slot 0} {$slot < $total} {incr slot} {
                if {[lindex $slots $slot] < 0 && ($best < 0 || abs($slot - $want) < abs($best - $want))} {
                    set best $slot
                }
            }
            lset slots $best $bit
        }
    }
    return $slots
}

# One generator cell for each set of parameters, made on first use.
proc mos_row {device w l nf source_vias drain_vias gate_vias connected} {
    global row_cells
    set key [list $device $w $l $nf $source_vias $drain_vias $gate_vias $connected]
    if {![dict exists $row_cells $key]} {
        dict set row_cells $key [magic::gencell_makecell sg13g2::$device w $w l $l nf $nf m 1 guard 1 \
            conn_gates $connected gate_ring 0 topc 1 botc 1 viasrc $source_vias \
            viadrn $drain_vias viagate $gate_vias doports 0 full_metal 1]
    }
    dict get $row_cells $key
}

# Bands of a row, from its centre line: the half height of the middle band
# on Metal2, then the inner and outer edges of the tank bands on Metal3,
# which cover the gate pads and the drain vias next to them.
proc bands {w} {
    list [expr {0.09 * $w}] [expr {$w / 2.0 - 0.95}] [expr {[pad_y $w] + 0.28}]
}

# Gate pads are widened in Metal1 to its minimum area. Only where the gate
# belongs to the band above the pad do Metal2 and vias climb to it.
proc gate_pad {x y w l side via} {
    set half [expr {max(($l - 0.04) / 2.0, 0.29)}]
    set centre [pad_y $w]
    set reach [expr {$via ? 0.105 : 0.08}]
    rect m1 [expr {$x - $half}] [expr {$y + $side * ($centre - $reach)}] [expr {$x + $half}] [expr {$y + $side * ($centre + $reach)}]
    if {$via} {
        rect m2 [expr {$x - 0.14}] [expr {$y + $side * ($centre - 0.145)}] [expr {$x + 0.14}] [expr {$y + $side * ($centre + 0.38)}]
        rect via1 [expr {$x - 0.1}] [expr {$y + $side * ($centre - 0.1)}] [expr {$x + 0.1}] [expr {$y + $side * ($centre + 0.1)}]
        rect via2 [expr {$x - 0.1}] [expr {$y + $side * ($centre - 0.02)}] [expr {$x + 0.1}] [expr {$y + $side * ($centre + 0.18)}]
    }
}

# A source or drain strip reaches its band through Metal2 only where the
# via is, which keeps the strips' coupling to each other low.
proc strip_via {x y0 y1 {up 1}} {
    lassign [lsort -real [list $y0 $y1]] y0 y1
    rect m2 [expr {$x - 0.1}] [expr {$y0 - 0.05}] [expr {$x + 0.1}] [expr {$y1 + 0.05}]
    rect via1 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    if {$up} {
        rect via2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    }
}

# Dummy gates and end strips tie to the guard ring in Metal1.
proc tie_row_ends {y w nf l} {
    set inner [ring_inner_m1 $nf $l]
    set pad [pad_y $w]
    foreach side {-1 1} {
        set strip [expr {$side * abs([strip_x 0 $nf $l])}]
        rect m1 [expr {$side * ($inner + 0.1)}] [expr {$y - 0.4}] $strip [expr {$y + 0.4}]
        set gate [expr {$side * abs([gate_x 0 $nf $l])}]
        foreach vertical {-1 1} {
            rect m1 [expr {$gate - 0.215}] [expr {$y + $vertical * $pad}] \
                [expr {$gate + 0.215}] [expr {$y + $vertical * ($pad + 0.35)}]
        }
    }
}

# SETUP
drc off
cellname create vco_core
load vco_core
set row_cells [dict create]

set pair_pattern [interleave $pair_units $pair_rows]
set var_pattern [interleave $var_units $var_rows]
set bank_slots [bank_order $bank_bits]

# FLOORPLAN
# The tank buses run down both sides, tp on the left and tn on the right,
# as far out as the widest block needs.
set pair_nf 0
foreach letters $pair_pattern {set pair_nf [expr {max($pair_nf, 2 * [llength $letters] + 2)}]}
set var_nf 0
foreach letters $var_pattern {set var_nf [expr {max($var_nf, [llength $letters] + 2)}]}
set pair_half [ring_outer $pair_nf $pair_l]
set var_half [ring_outer $var_nf $var_l]
set switch_half [ring_outer $switch_fingers $switch_l]
set switch_pitch [expr {2 * $switch_half + $copy_gap}]
set bank_switch_half [expr {$switch_copies * $switch_pitch / 2.0 - $copy_gap / 2.0}]
set mim_plate [expr {$bank_mim + 1.2}]

set cs_strap_x [expr {$pair_half + 1.0 + $strap_w / 2.0}]
set bus_x [expr {max($cs_strap_x + $strap_w + 1.0, \
    $bank_switch_half + 3.0 + $mim_plate + 0.6 + $bus_w / 2.0, \
    $var_half + 2.0 + $bus_w / 2.0)}]
set bus_in [expr {$bus_x - $bus_w / 2.0}]
set bus_out [expr {$bus_x + $bus_w / 2.0}]
set line_half [expr {([llength $lines] - 1) * $line_pitch / 2.0 + $line_w / 2.0}]
proc line_x {name} {
    global lines line_pitch
    expr {([lsearch $lines $name] - ([llength $lines] - 1) / 2.0) * $line_pitch}
}

# CROSS-COUPLED PAIR
# Unit a has its drain on tp and its gates on tn, unit b the reverse. The
# tn band lies above the channel in even rows and below it in odd rows, so
# facing bands of neighbouring rows are one net and merge.
lassign [bands $pair_finger_w] middle inner outer
set h [expr {$pair_finger_w / 2.0}]
set pair_top 0.0
set tank_x [dict create tp [list [expr {-$bus_out}] $pair_half] tn [list [expr {-$pair_half}] $bus_out]]

set row 0
foreach letters $pair_pattern {
    set y [expr {$pair_top - $row * $row_pitch}]
    set flip [expr {$row % 2 ? -1 : 1}]
    set nf [expr {2 * [llength $letters] + 2}]
    place [mos_row sg13_hv_pmos $pair_finger_w $pair_l $nf 0 0 0 0] 0 $y

    for {set i 0} {$i < $nf} {incr i} {
        set x [gate_x $i $nf $pair_l]
        set letter [expr {$i == 0 || $i == $nf - 1 ? "" : [lindex $letters [expr {($i - 1) / 2}]]}]
        set side [expr {$letter eq "a" ? $flip : ($letter eq "b" ? -$flip : 0)}]
        gate_pad $x $y $pair_finger_w $pair_l 1 [expr {$side == 1}]
        gate_pad $x $y $pair_finger_w $pair_l -1 [expr {$side == -1}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set x [strip_x $j $nf $pair_l]
        if {$j % 2 || $j == 0 || $j == $nf} {
            strip_via $x [expr {$y + 0.1 - $middle}] [expr {$y + $middle - 0.1}] 0
        } else {
            set side [expr {[lindex $letters [expr {$j / 2 - 1}]] eq "a" ? -$flip : $flip}]
            strip_via $x [expr {$y + $side * ($h - 0.9)}] [expr {$y + $side * ($h - 0.2)}]
        }
    }
    tie_row_ends $y $pair_finger_w $nf $pair_l

    foreach {net side} [list tn $flip tp [expr {-$flip}]] {
        lassign [dict get $tank_x $net] x0 x1
        set far [expr {$row == 0 && $side == 1 || $row == $pair_rows - 1 && $side == -1 ? $outer : $row_pitch / 2.0}]
        rect m3 $x0 [expr {$y + $side * $inner}] $x1 [expr {$y + $side * $far}]
        set strap [expr {$net eq "tp" ? -$bus_x : $bus_x}]
        rect via3 [expr {$strap - $bus_w / 2.0 + 0.06}] [expr {$y + $side * ($inner + 0.06)}] \
            [expr {$strap + $bus_w / 2.0 - 0.06}] [expr {$y + $side * ($far - 0.06)}]
    }
    rect m2 [expr {-$cs_strap_x - $strap_w / 2.0}] [expr {$y - $middle}] [expr {$cs_strap_x + $strap_w / 2.0}] [expr {$y + $middle}]
    foreach side {-1 1} {
        stack [expr {$side * ($cs_strap_x - $strap_w / 2.0)}] [expr {$y - $middle}] \
            [expr {$side * ($cs_strap_x + $strap_w / 2.0)}] [expr {$y + $middle}] 2 4
    }
    incr row
}
set pair_bottom [expr {$pair_top - ($row - 1) * $row_pitch}]

# Straps across the rows: cs inside, the tank straps under the buses. The
# cs straps meet in a bar above the rows, where the cs port is.
set strap_top [expr {$pair_top + $outer}]
set strap_bottom [expr {$pair_bottom - $outer}]
set bar_bottom [expr {$strap_top + 1.0}]
set bar_top [expr {$bar_bottom + 2.0}]
foreach side {-1 1} {
    rect m4 [expr {$side * ($cs_strap_x - $strap_w / 2.0)}] $strap_bottom \
        [expr {$side * ($cs_strap_x + $strap_w / 2.0)}] $bar_top
    stack [expr {$side * $bus_in}] $strap_bottom [expr {$side * $bus_out}] $strap_top 4 6
}
rect m4 [expr {-$cs_strap_x - $strap_w / 2.0}] $bar_bottom [expr {$cs_strap_x + $strap_w / 2.0}] $bar_top

# BAND BANK
# One row of switch copies with sw_p on the lower band and sw_n on the
# upper, swapped in every other unit. The bias resistors lie below the
# switches, their outer ends jumping up to the switch nodes, their inner
# ends joined by the bias line across the control lines.
# Strip vias stop short of the ends, or the generator's gate bars come
# within 0.15 um of the strips on Metal2.
set switch_cell [mos_row sg13_hv_nmos $switch_finger_w $switch_l $switch_fingers 90 90 100 1]
set res_cell [magic::gencell_makecell sg13g2::rhigh w $bias_res_w l $bias_res_l m 1 nx 1 bar 0 guard 1 doports 0]
set mim_cell [magic::gencell_makecell sg13g2::cap_cmim w $bank_mim l $bank_mim nx 1 ny 1 doports 0]

# The rhigh generator puts its end contacts 0.24 um beyond the body and its
# guard ring 0.71 um beside it and 1.14 um beyond it.
set res_contact [expr {$bias_res_l / 2.0 + 0.24}]
set res_ring_half [expr {$bias_res_w / 2.0 + 0.71}]
set res_ring_len [expr {$bias_res_l / 2.0 + 1.14}]
set res_x [expr {$line_half + 1.5 + $res_contact}]

set sh [expr {$switch_finger_w / 2.0}]
set switch_ring_y [ring_outer_y $switch_finger_w]
set gate_line [pad_y $switch_finger_w]
set res_y [expr {-($switch_ring_y + 0.6 + $res_ring_half)}]  ;# thick oxide 0.27 clear of the resistor ring
set stub_y [expr {$res_y - 1.35}]
set unit_low [expr {$stub_y - 0.35}]
set unit_mid [expr {($switch_ring_y + $unit_low) / 2.0}]
set unit_pitch [expr {max($mim_plate, $switch_ring_y - $unit_low) + $unit_gap}]
set mim_x [expr {$bus_in - 0.6 - $mim_plate / 2.0}]
set plate_inner [expr {$mim_x - $mim_plate / 2.0}]
set bar_half [expr {($switch_fingers - 1) / 2.0 * [finger_pitch $switch_l] + $switch_l / 2.0 + 0.19}]
set copies_half [expr {($switch_copies - 1) / 2.0 * $switch_pitch + $bar_half}]

set bank_top [expr {$strap_bottom - $block_gap - ($unit_mid + $mim_plate / 2.0)}]
set slot 0
set units_drawn {0 0 1 0 2 0}
foreach bit $bank_slots {
    set y [expr {$bank_top - $slot * $unit_pitch}]
    set count [dict get $units_drawn $bit]
    dict incr units_drawn $bit
    set unit [expr {[lindex $bank_bits $bit] == 1 ? "xbit$bit" : "xbit$bit[string index abcd $count]"}]
    set flip [expr {$slot % 2 ? -1 : 1}]

    # Switch copies and their ties
    for {set copy 0} {$copy < $switch_copies} {incr copy} {
        set x [expr {($copy - ($switch_copies - 1) / 2.0) * $switch_pitch}]
        place $switch_cell $x $y
        for {set j 0} {$j <= $switch_fingers} {incr j} {
            set side [expr {$j % 2 ? $flip : -$flip}]
            set strip [expr {$x + [strip_x $j $switch_fingers $switch_l]}]
            rect via2 [expr {$strip - 0.1}] [expr {$y + $side * 0.4}] [expr {$strip + 0.1}] [expr {$y + $side * ($sh - 0.35)}]
        }
        foreach vertical {-1 1} {
            set g0 [expr {$x + [gate_x 0 $switch_fingers $switch_l] - 0.1}]
            set g1 [expr {$x - [gate_x 0 $switch_fingers $switch_l] + 0.1}]
            rect via2 $g0 [expr {$y + $vertical * ($gate_line - 0.1)}] $g1 [expr {$y + $vertical * ($gate_line + 0.1)}]
        }
        if {$copy > 0} {
            rect m1 [expr {$x - $switch_pitch + $switch_half - 0.2}] [expr {$y - 0.3}] [expr {$x - $switch_half + 0.2}] [expr {$y + 0.3}]
        }
    }

    # Bands and gate lines
    set low [expr {-$sh + 0.2}]
    set high -0.25
    set p_low [expr {$flip > 0 ? $low : -$high}]
    set p_high [expr {$flip > 0 ? $high : -$low}]
    rect m3 [expr {1.0 - $plate_inner}] [expr {$y + $p_low}] $copies_half [expr {$y + $p_high}]
    rect m3 [expr {-$copies_half}] [expr {$y - $p_high}] [expr {$plate_inner - 1.0}] [expr {$y - $p_low}]
    foreach vertical {-1 1} {
        rect m3 [expr {-$copies_half}] [expr {$y + $vertical * ($gate_line - 0.15)}] \
            $copies_half [expr {$y + $vertical * ($gate_line + 0.15)}]
        set x [line_x gate$bit]
        rect via3 [expr {$x - $line_w / 2.0 + 0.02}] [expr {$y + $vertical * ($gate_line - 0.1)}] \
            [expr {$x + $line_w / 2.0 - 0.02}] [expr {$y + $vertical * ($gate_line + 0.1)}]
    }

    # Bias resistors, sw_p on the left
    foreach side {-1 1} {
        set x [expr {$side * $res_x}]
        place $res_cell $x [expr {$y + $res_y}] 90
        rect m1 [expr {$x - 0.5}] [expr {$y - $switch_ring_y + 0.2}] [expr {$x + 0.5}] [expr {$y + $res_y + $res_ring_half - 0.2}]

        foreach end {-1 1} {
            set contact [expr {$x + $end * $res_contact}]
            rect m2 [expr {$contact - 0.3}] [expr {$y + $res_y - 0.185}] [expr {$contact + 0.3}] [expr {$y + $res_y + 0.185}]
        }
        set outer_x [expr {$x + $side * $res_contact}]
        set band [expr {$y + $side * $flip * ($sh - 0.2 + 0.25) / 2.0}]
        rect via2 [expr {$outer_x - 0.1}] [expr {$y + $res_y - 0.1}] [expr {$outer_x + 0.1}] [expr {$y + $res_y + 0.1}]
        rect m3 [expr {$outer_x - 0.3}] [expr {$y + $res_y - 0.3}] [expr {$outer_x + 0.3}] [expr {$y + $res_y + 0.3}]
        rect m4 [expr {$outer_x - 0.3}] [expr {$y + $res_y - 0.3}] [expr {$outer_x + 0.3}] [expr {$band + 0.3}]
        rect via3 [expr {$outer_x - 0.24}] [expr {$y + $res_y - 0.24}] [expr {$outer_x + 0.24}] [expr {$y + $res_y + 0.24}]
        rect via3 [expr {$outer_x - 0.24}] [expr {$band - 0.24}] [expr {$outer_x + 0.24}] [expr {$band + 0.24}]

        set inner_x [expr {$x - $side * $res_contact}]
        rect via2 [expr {$inner_x - 0.1}] [expr {$y + $res_y - 0.1}] [expr {$inner_x + 0.1}] [expr {$y + $res_y + 0.1}]

        set ring_end [expr {$side * ($res_x - $res_ring_len + 0.07)}]
        rect m1 $ring_end [expr {$y + $res_y - $res_ring_half + 0.2}] [expr {$ring_end + $side * 0.7}] [expr {$y + $stub_y - 0.3}]
        stack [expr {$ring_end + $side * 0.05}] [expr {$y + $stub_y - 0.3}] [expr {$ring_end + $side * 0.65}] [expr {$y + $stub_y + 0.3}] 1 3
    }
    rect m3 [expr {-$res_x + $res_contact - 0.3}] [expr {$y + $res_y - 0.25}] [expr {$res_x - $res_contact + 0.3}] [expr {$y + $res_y + 0.25}]
    rect m3 [expr {-$res_x + $res_ring_len - 0.7}] [expr {$y + $stub_y - 0.3}] [expr {$res_x - $res_ring_len + 0.7}] [expr {$y + $stub_y + 0.3}]
    foreach {name level} [list bias$bit $res_y vss $stub_y] {
        set x [line_x $name]
        rect via3 [expr {$x - $line_w / 2.0 + 0.02}] [expr {$y + $level - 0.2}] [expr {$x + $line_w / 2.0 - 0.02}] [expr {$y + $level + 0.2}]
    }

    # Unit MIMs: top plates join the buses, bottom plates take the switch
    # nodes up from a tab on their inner side.
    foreach side {-1 1} {
        set x [expr {$side * $mim_x}]
        set ym [expr {$y + $unit_mid}]
        place $mim_cell $x $ym
        rect m6 [expr {$side * $bus_in}] [expr {$ym - $bank_mim / 2.0 + 0.2}] \
            [expr {$side * ($mim_x + $bank_mim / 2.0 - 0.3)}] [expr {$ym + $bank_mim / 2.0 - 0.2}]
        set upper [expr {$side * $flip > 0}]
        set band_low [expr {$y + ($upper ? 0.25 : 0.2 - $sh)}]
        set band_high [expr {$y + ($upper ? $sh - 0.2 : -0.25)}]
        set edge [expr {$side * $plate_inner}]
        rect m5 [expr {$edge + $side * 0.5}] $band_low [expr {$edge - $side * 2.0}] $band_high

        # Named as in vco_core.spice, so that a bench can start the node settled
        label ${unit}_sw_[expr {$side < 0 ? "p" : "n"}] c m5
        stack [expr {$edge - $side * 0.6}] $band_low [expr {$edge - $side * 1.95}] $band_high 3 5
    }
    incr slot
}
set bank_bottom [expr {$bank_top - ($slot - 1) * $unit_pitch + $unit_mid - $mim_plate / 2.0}]

# FIXED MIM
# One on each tank node, against the buses like a bank unit's pair. The
# bottom plates join across the axis in Metal5, so the differential current
# passes between them, and only the common mode goes down the vss line.
set fixed_cell [magic::gencell_makecell sg13g2::cap_cmim w $fixed_mim l $fixed_mim nx 1 ny 1 doports 0]
set fixed_plate [expr {$fixed_mim + 1.2}]
set fixed_x [expr {$bus_in - 0.6 - $fixed_plate / 2.0}]
set fixed_top [expr {$bank_bottom - $block_gap}]
set fixed_bottom [expr {$fixed_top - $fixed_plate}]
set fixed_y [expr {($fixed_top + $fixed_bottom) / 2.0}]
foreach side {-1 1} {
    place $fixed_cell [expr {$side * $fixed_x}] $fixed_y
    rect m6 [expr {$side * $bus_in}] [expr {$fixed_y - $fixed_mim / 2.0 + 0.2}] \
        [expr {$side * ($fixed_x + $fixed_mim / 2.0 - 0.3)}] [expr {$fixed_y + $fixed_mim / 2.0 - 0.2}]
}
rect m5 [expr {-$fixed_x}] $fixed_bottom $fixed_x $fixed_top
set x [line_x vss]
rect via4 [expr {$x - $line_w / 2.0 + 0.02}] [expr {$fixed_bottom + 1.0}] [expr {$x + $line_w / 2.0 - 0.02}] [expr {$fixed_top - 1.0}]

# VARACTORS
# Gate a is on tp and gate b on tn. Source, drain and well are vtune. The
# tank bands only cover the gate pads. Rows mirror the other way round from
# the pair's, so the outer bands are tp here and tn there, and the two nets
# see the same substrate around them.
lassign [bands $var_finger_w] middle inner outer
set inner [expr {[pad_y $var_finger_w] - 0.55}]
set var_top [expr {$fixed_bottom - $block_gap - $outer}]
set tank_x [dict create tp [list [expr {-$bus_out}] $var_half] tn [list [expr {-$var_half}] $bus_out]]
set row 0
foreach letters $var_pattern {
    set y [expr {$var_top - $row * $row_pitch}]
    set flip [expr {$row % 2 ? 1 : -1}]
    set nf [expr {[llength $letters] + 2}]
    place [mos_row sg13_hv_pmos $var_finger_w $var_l $nf 0 0 0 0] 0 $y
    for {set i 0} {$i < $nf} {incr i} {
        set x [gate_x $i $nf $var_l]
        set letter [expr {$i == 0 || $i == $nf - 1 ? "" : [lindex $letters [expr {$i - 1}]]}]
        set side [expr {$letter eq "b" ? $flip : ($letter eq "a" ? -$flip : 0)}]
        gate_pad $x $y $var_finger_w $var_l 1 [expr {$side == 1}]
        gate_pad $x $y $var_finger_w $var_l -1 [expr {$side == -1}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        strip_via [strip_x $j $nf $var_l] [expr {$y + 0.1 - $middle}] [expr {$y + $middle - 0.1}] 0
    }
    tie_row_ends $y $var_finger_w $nf $var_l

    foreach {net side} [list tn $flip tp [expr {-$flip}]] {
        lassign [dict get $tank_x $net] x0 x1
        set far [expr {$row == 0 && $side == 1 || $row == $var_rows - 1 && $side == -1 ? $outer : $row_pitch / 2.0}]
        rect m3 $x0 [expr {$y + $side * $inner}] $x1 [expr {$y + $side * $far}]
        set strap [expr {$net eq "tp" ? -$bus_x : $bus_x}]
        set centre [expr {$y + $side * ($inner + $far) / 2.0}]
        set reach [expr {max(($far - $inner) / 2.0, 0.8)}]
        stack [expr {$strap - $bus_w / 2.0}] [expr {$centre - $reach}] [expr {$strap + $bus_w / 2.0}] [expr {$centre + $reach}] 3 6
    }
    rect m2 [expr {-$var_half}] [expr {$y - $middle}] $var_half [expr {$y + $middle}]
    foreach side {-1 1} {
        set x [expr {$side * $vtune_x}]
        stack [expr {$x - 1.0}] [expr {$y - $middle}] [expr {$x + 1.0}] [expr {$y + $middle}] 2 4
    }
    incr row
}
set var_bottom [expr {$var_top - ($row - 1) * $row_pitch - $outer}]

# Tank buses from the cs bar down to the last varactor row
foreach side {-1 1} {
    rect m6 [expr {$side * $bus_in}] $var_bottom [expr {$side * $bus_out}] $bar_top
}

# VTUNE BYPASS
# Below the varactors. Two tuning feeds come down in Metal4 and climb to
# tabs of the top plate beyond the bottom plate's edge.
# The kit allows 5625 um2 a MIM, so the bypass is cut into equal pieces side
# by side, their bottom plates joined in Metal5 and top plates in TopMetal1.
set pieces [expr {int(ceil($bypass_mim * $bypass_mim / 5625.0))}]
set piece_w [expr {$bypass_mim / $pieces}]
set piece_pitch [expr {$piece_w + 1.2 + 0.6}]
set bypass_cell [magic::gencell_makecell sg13g2::cap_cmim w $piece_w l $bypass_mim nx 1 ny 1 doports 0]
set plate_top [expr {$var_bottom - $block_gap - 2.0}]
set bypass_y [expr {$plate_top - $bypass_mim / 2.0 - 0.6}]
set plate_bottom [expr {$bypass_y - $bypass_mim / 2.0 - 0.6}]
for {set piece 0} {$piece < $pieces} {incr piece} {
    set x [expr {($piece - ($pieces - 1) / 2.0) * $piece_pitch}]
    place $bypass_cell $x $bypass_y
    if {$piece > 0} {
        rect m5 [expr {$x - $piece_pitch / 2.0 - 0.5}] $plate_bottom [expr {$x - $piece_pitch / 2.0 + 0.5}] $plate_top
        rect m6 [expr {$x - $piece_pitch / 2.0 - 1.2}] [expr {$bypass_y - $bypass_mim / 2.0 + 0.2}] \
            [expr {$x - $piece_pitch / 2.0 + 1.2}] [expr {$bypass_y + $bypass_mim / 2.0 - 0.2}]
    }
}
foreach side {-1 1} {
    set x [expr {$side * $vtune_x}]
    rect m4 [expr {$x - 1.0}] [expr {$plate_top + 0.6}] [expr {$x + 1.0}] [expr {$var_top + $middle}]
    stack [expr {$x - 1.0}] [expr {$plate_top + 0.6}] [expr {$x + 1.0}] [expr {$plate_top + 2.0}] 4 6
    rect m6 [expr {$x - 1.0}] [expr {$bypass_y + $bypass_mim / 2.0 - 1.0}] [expr {$x + 1.0}] [expr {$plate_top + 2.0}]
}

# CONTROL LINES
# Down the tank axis from the first bank unit to the bottom edge, vss
# dropping onto the bypass bottom plate on its way.
set lines_top [expr {$bank_top + $gate_line + 0.15}]
set lines_bottom [expr {$plate_bottom - 2.0}]
foreach name $lines {
    set x [line_x $name]
    rect m4 [expr {$x - $line_w / 2.0}] $lines_bottom [expr {$x + $line_w / 2.0}] $lines_top
}
set x [line_x vss]
rect via4 [expr {$x - $line_w / 2.0 + 0.02}] [expr {$plate_bottom + 1.0}] [expr {$x + $line_w / 2.0 - 0.02}] [expr {$plate_top - 1.0}]

# PORTS
port_label tp m6 [expr {-$bus_out}] [expr {$bar_top - 1.0}] [expr {-$bus_in}] $bar_top 1
port_label tn m6 $bus_in [expr {$bar_top - 1.0}] $bus_out $bar_top 2
port_label cs m4 -1.0 $bar_bottom 1.0 $bar_top 3
port_label vtune m6 [expr {-$vtune_x - 1.0}] [expr {$plate_top - 0.5}] [expr {-$vtune_x + 1.0}] $plate_top 4
set index 5
foreach name {gate0 gate1 gate2 bias0 bias1 bias2 vss} {
    set x [line_x $name]
    port_label $name m4 [expr {$x - $line_w / 2.0}] $lines_bottom [expr {$x + $line_w / 2.0}] [expr {$lines_bottom + 1.0}] $index
    incr index
}

# OUTPUT
select top cell
puts "vco_core: [box values] um"
gds write vco_core_magic.gds
quit -noprompt
