# Drawing helpers of the layout scripts, in um. Sourced by each script after
# Magic has loaded the kit, so it draws nothing of its own.

proc rule {name} {dict get $sg13g2::ruleset $name}
proc snap {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Metal on every level from low to high (6 is TopMetal1) over one rectangle,
# with the vias between. TopVia1 keeps 0.32 um inside TopMetal1. Lower vias
# stay three cuts wide, since wider arrays need more space between cuts.
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    set xl [expr {min($x1, $x2)}]
    set xh [expr {max($x1, $x2)}]
    set yl [expr {min($y1, $y2)}]
    set yh [expr {max($y1, $y2)}]
    set xc [expr {($xl + $xh) / 2.0}]
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.32 : 0.06}]
        set half [expr {$level == 5 ? ($xh - $xl) / 2.0 - $inset : min(($xh - $xl) / 2.0 - $inset, 0.6)}]
        rect via$level [expr {$xc - $half}] [expr {$yl + $inset}] [expr {$xc + $half}] [expr {$yh - $inset}]
    }
}

proc place {cell x y {orient 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell $orient child 0 0
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Wires by centre line
proc hwire {layer x1 x2 y {w 0.2}} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vwire {layer x y1 y2 {w 0.2}} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

# An inner net named as in the schematic, so that a bench can probe it
proc net_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# MOS ROW GEOMETRY
# A row is one generator device whose fingers share diffusion, inside its own
# guard ring and centred on x = 0. Strips and gates count from the left.
proc finger_pitch {l} {expr {$l + 2 * [rule gate_to_diffcont]}}
proc strip_x {j nf l} {expr {($j - $nf / 2.0) * [finger_pitch $l]}}
proc gate_x {i nf l} {expr {($i - ($nf - 1) / 2.0) * [finger_pitch $l]}}
proc pad_y {w} {expr {$w / 2.0 + [rule gate_to_polycont]}}
proc diff_half {nf l} {expr {$nf * [finger_pitch $l] / 2.0 + [rule contact_size] / 2.0 + [rule diff_surround]}}
proc ring_inner_m1 {nf l} {expr {[diff_half $nf $l] + [rule diff_spacing] + [rule diff_surround]}}
proc ring_outer {nf l} {expr {[diff_half $nf $l] + [rule diff_spacing] + 2 * [rule diff_surround] + [rule contact_size]}}
proc ring_outer_y {w} {expr {[pad_y $w] + 0.52}}
