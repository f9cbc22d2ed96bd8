# Drawing procedures for the core scripts

# paint one rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint a metal rectangle and label its net
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# label a net where its metal is already painted
proc mark {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# paint a metal rectangle and label it as a port
proc pin {name layer x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make
}

# stack vias from metal $low up to metal $high over one rectangle
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        # Magic puts the cuts only 5 nm inside a painted Via1 to Via4 and 0.1 um inside TopVia1.
        # Inset them so that the end caps (V*.c1) and TopMetal1's 0.42 um around TopVia1 (TV1.d) hold.
        set inset [expr {$level == 5 ? 0.35 : ($level == 6 ? 0.0 : 0.1)}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# place a cell with its origin at x y, optionally turned
proc place {cell x y {turn 0}} {
    getcell $cell $turn child 0 0 parent $x $y
}
