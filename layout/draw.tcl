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

# An inner net named as in the schematic, so that a bench can probe it
proc net_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}
