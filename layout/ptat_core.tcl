# PTAT core layout

source [file join [file dirname [info script]] draw.tcl]

# tap the substrate along a strip
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

# tap an n-well along a strip
proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}
proc hvntap {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    rect hvnsc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

# land one Via2 on a strip
proc via2at {x y} { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# size the power-down switches as in the schematic: total width, length, fingers (MK for all four clamps)
# Each switch is drawn from these values. Keep R_RAMP's bar count odd,
# so that its hdr and ramp ends sit at opposite ends of the bars.
array set switch {
    MH  {pmos 400.0 0.4 20}
    MHP {pmos 4.0 0.4 1}
    MEP {pmos 8.0 0.4 2}
    MCP {pmos 0.3 4.0 1}
    MHN {nmos 10.0 0.45 2}
    MEN {nmos 4.0 0.45 1}
    MCN {nmos 2.0 0.45 1}
    MK  {nmos 1.0 0.45 1}
}
set ramp_length 80.0
set ramp_bars 5
set ramp_cap 18.2

# find a switch's strips and finger width
proc strips {x name} {
    lassign $::switch($name) type width length fingers
    set pitch [expr {$length + 0.38}]
    set list {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend list [expr {$x + ($index - $fingers / 2.0) * $pitch}]
    }
    return $list
}
# A device with gate contacts on one side only has its body 95 nm off its origin, away from them.
set shift 0.095
proc finger {name} {
    lassign $::switch($name) type width length fingers
    expr {$width / $fingers}
}

# read the kit HBT and make the generator devices
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set unit [magic::gencell_makecell sg13g2::sg13_lv_pmos w 4.5 l 1.5 nf 2 topc 1 botc 0]
set wide [magic::gencell_makecell sg13g2::sg13_lv_pmos w 4.68 l 1.5 nf 2 topc 1 botc 0]
set msd [magic::gencell_makecell sg13g2::sg13_lv_pmos w 3.0 l 1.5 nf 1 topc 1 botc 0]
set rp [magic::gencell_makecell sg13g2::rppd w 1.0 l 8.35 bar 0]
set ch [magic::gencell_makecell sg13g2::cap_cmim w 31.6 l 31.6]
set cn [magic::gencell_makecell sg13g2::cap_cmim w 18.2 l 18.2]
set rsu [magic::gencell_makecell sg13g2::rppd w 0.5 l 39.0 nx 10 bar 0]
set ms1 [magic::gencell_makecell sg13g2::sg13_lv_nmos w 6.0 l 0.5 nf 1 topc 1 botc 0]
set msr [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.0 l 4.0 nf 1 topc 1 botc 0]
set msn [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.0 l 4.0 nf 1 topc 1 botc 0]
set rramp [magic::gencell_makecell sg13g2::rppd w 0.5 l [expr {$ramp_length / $ramp_bars}] nx $ramp_bars bar 0]
set cramp [magic::gencell_makecell sg13g2::cap_cmim w $ramp_cap l $ramp_cap]

# The header and the band switches take their gates from below, the drivers in the header's well from above.
foreach name [array names switch] {
    lassign $switch($name) type width length fingers
    set contacts [expr {$type eq "pmos" && $name ne "MH" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell($name) [magic::gencell_makecell sg13g2::sg13_hv_$type w [expr {$width / $fingers}] \
        l $length nf $fingers {*}$contacts]
}

load ptat_core

# set the floorplan: array, mirror above it, switch band on top
set jogy 77.5
set bandy 101.0
set edge 139.5
set tallest [expr {max([finger MK], [finger MCN], [finger MEN], [finger MHN])}]
set tapy [expr {$bandy + $tallest + 1.0}]
set coretop [expr {$tapy + 2.0}]

# place the Delta-Vbe array, 11 by 10 with its dummy ring
# QA takes two quads of the inner 9 by 8, so both devices share one centroid in x and y.
set pitchx 6.7
set pitchy 7.11
set arrayx 6.0
set arrayy 6.0
set columns 11
set rows 10
set qa {2,2 8,2 2,7 8,7 4,4 6,4 4,5 6,5}
proc unitx {column} { expr {$::arrayx + $column * $::pitchx} }
proc unity {row} { expr {$::arrayy + $row * $::pitchy} }
proc kind {column row} {
    if {$column == 0 || $row == 0 || $column == $::columns - 1 || $row == $::rows - 1} {
        return dummy
    }
    expr {"$column,$row" in $::qa ? "qa" : "qb"}
}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place npn13G2 [unitx $column] [unity $row]
    }
}
set left [unitx 0]
set right [unitx [expr {$columns - 1}]]
set bottom [unity 0]
set top [unity [expr {$rows - 1}]]
set inner1 [expr {[unitx 1] - 1.0}]
set inner2 [expr {[unitx [expr {$columns - 2}]] + 1.0}]

# ring the array with a substrate tap
ptap [expr {$left - 5.0}] [expr {$bottom - 5.0}] [expr {$right + 5.0}] [expr {$bottom - 4.0}]
ptap [expr {$left - 5.0}] [expr {$top + 4.2}] [expr {$right + 5.0}] [expr {$top + 5.2}]
ptap [expr {$left - 5.0}] [expr {$bottom - 4.0}] [expr {$left - 4.0}] [expr {$top + 4.2}]
ptap [expr {$right + 4.0}] [expr {$bottom - 4.0}] [expr {$right + 5.0}] [expr {$top + 4.2}]

# land a Via2 on every emitter
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [unitx $column]
        set y [unity $row]
        rect metal2 [expr {$x - 0.925}] [expr {$y - 0.785}] [expr {$x + 0.925}] [expr {$y + 0.77}]
        rect via2 [expr {$x - 0.75}] [expr {$y - 0.6}] [expr {$x + 0.75}] [expr {$y + 0.6}]
        rect metal3 [expr {$x - 0.925}] [expr {$y - 0.785}] [expr {$x + 0.925}] [expr {$y + 0.77}]
    }
}

# wire each unit into its channels
# A channel holds, from the bottom, the pg collector bus (Metal2), the eb emitter bus (Metal3)
# and the base bus (Metal1) of the row above it.
for {set row 0} {$row < $rows} {incr row} {
    set y [unity $row]
    for {set column 0} {$column < $columns} {incr column} {
        set x [unitx $column]
        set type [kind $column $row]
        if {$type eq "qa"} {
            rect metal1 [expr {$x - 0.5}] [expr {$y + 1.01}] [expr {$x + 0.5}] [expr {$y + 4.4}]
            stack 3 4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        } else {
            rect metal1 [expr {$x - 0.5}] [expr {$y + 1.01}] [expr {$x + 0.5}] [expr {$y + 1.55}]
            stack 1 2 [expr {$x - 0.5}] [expr {$y + 1.55}] [expr {$x + 0.5}] [expr {$y + 2.45}]
        }
        rect metal1 [expr {$x - 0.5}] [expr {$y - 2.81}] [expr {$x + 0.5}] [expr {$y - 1.02}]
        if {$type eq "qb"} {
            rect metal3 [expr {$x - 0.5}] [expr {$y - 4.11}] [expr {$x + 0.5}] $y
        } elseif {$type eq "dummy" && $row > 0 && $row < $rows - 1} {
            stack 3 4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        }
    }

    # run the pg bus above the row
    rect metal2 [expr {$left - 0.925}] [expr {$y + 1.55}] [expr {$right + 0.925}] [expr {$y + 2.45}]

    # run the base and eb buses below the row, ground under the dummy rows
    if {$row == 0 || $row == $rows - 1} {
        rect metal1 [expr {$left - 5.0}] [expr {$y - 2.81}] [expr {$right + 5.0}] [expr {$y - 2.01}]
        rect metal3 [expr {$left - 0.925}] [expr {$y - 0.785}] [expr {$right + 0.925}] [expr {$y + 0.77}]
    } else {
        rect metal1 $inner1 [expr {$y - 2.81}] $inner2 [expr {$y - 2.01}]
        rect metal3 $inner1 [expr {$y - 4.11}] $inner2 [expr {$y - 3.31}]
        rect metal1 [expr {$left - 5.0}] [expr {$y - 2.81}] [expr {$left + 0.5}] [expr {$y - 2.01}]
        rect metal1 [expr {$right - 0.5}] [expr {$y - 2.81}] [expr {$right + 5.0}] [expr {$y - 2.01}]
    }
}

# run ground trunks over the QA and dummy columns
foreach column {0 2 4 6 8 10} {
    set x [unitx $column]
    rect metal4 [expr {$x - 0.6}] [expr {$bottom - 5.0}] [expr {$x + 0.6}] [expr {$top + 5.2}]
    stack 1 4 [expr {$x - 0.6}] [expr {$bottom - 5.0}] [expr {$x + 0.6}] [expr {$bottom - 4.0}]
    stack 1 4 [expr {$x - 0.6}] [expr {$top + 4.2}] [expr {$x + 0.6}] [expr {$top + 5.2}]
    foreach y [list $bottom $top] {
        stack 3 4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
}

# join the buses on trunks between columns
proc gapx {gap} { expr {[unitx $gap] + $::pitchx / 2.0} }
foreach gap {0 9} {
    set x [gapx $gap]
    rect metal4 [expr {$x - 0.6}] [expr {$bottom + 1.55}] [expr {$x + 0.6}] $jogy
    for {set row 0} {$row < $rows} {incr row} {
        set y [unity $row]
        stack 2 4 [expr {$x - 0.6}] [expr {$y + 1.55}] [expr {$x + 0.6}] [expr {$y + 2.45}]
    }
}
foreach gap {2 7} {
    set x [gapx $gap]
    rect metal4 [expr {$x - 0.6}] [expr {[unity 1] - 2.81}] [expr {$x + 0.6}] $jogy
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [unity $row]
        stack 1 4 [expr {$x - 0.6}] [expr {$y - 2.81}] [expr {$x + 0.6}] [expr {$y - 2.01}]
    }
}
foreach gap {4 5} {
    set x [gapx $gap]
    rect metal4 [expr {$x - 0.6}] [expr {[unity 1] - 4.11}] [expr {$x + 0.6}] [expr {[unity 8] - 3.31}]
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [unity $row]
        stack 3 4 [expr {$x - 0.6}] [expr {$y - 4.11}] [expr {$x + 0.6}] [expr {$y - 3.31}]
    }
}

# label the array's nets
mark nb metal1 [gapx 3] [expr {[unity 1] - 2.81}] [expr {[gapx 3] + 1.0}] [expr {[unity 1] - 2.01}]
mark eb metal3 [gapx 3] [expr {[unity 1] - 4.11}] [expr {[gapx 3] + 1.0}] [expr {[unity 1] - 3.31}]
mark pg metal2 [gapx 3] [expr {[unity 0] + 1.55}] [expr {[gapx 3] + 1.0}] [expr {[unity 0] + 2.45}]

# place the PMOS mirror, three rows of two-finger units
# MB sits at the centre. MO1 takes the three columns at slots 4, 8 and 12, so its centroid is MB's;
# MO2 fills the rest, and MA sits beside MB.
set slot 4.6
set mirrorx 5.5
set mirrory 81.3
set rowpitch 6.0
set pattern {
    {D 2 2 2 1 2 2 2 1 2 2 2 1 2 2 2 D}
    {D D 2 2 1 2 2 A B 2 2 2 1 2 2 D D}
    {D 2 2 2 1 2 2 2 1 2 2 2 1 2 2 2 D}
}
array set feeds {D vsw 1 ip1 2 ip2 A nb B pg}
array set track {pg 1.7 nb 0.85 ip1 0.0 ip2 -0.85 vsw -1.7}
proc slotx {index} { expr {$::mirrorx + $index * $::slot} }
proc rowy {row} { expr {$::mirrory + $row * $::rowpitch} }
proc tracky {row net} { expr {[rowy $row] + $::track($net)} }
set last [expr {[llength [lindex $pattern 0]] - 1}]
for {set row 0} {$row < 3} {incr row} {
    set y [rowy $row]
    set index 0
    foreach type [lindex $pattern $row] {
        set x [slotx $index]
        incr index

        # MO1's wider unit drops 0.09 um, so its gate contacts line up with the others
        if {$type eq "1"} {
            place $wide $x [expr {$y - 0.09}]
        } else {
            place $unit $x $y
        }

        # drop sources and drain onto their tracks
        via2at [expr {$x - 1.88}] [tracky $row vsw]
        via2at [expr {$x + 1.88}] [tracky $row vsw]
        via2at $x [tracky $row $feeds($type)]

        # tie dummy gates to sources, lift the others onto pg
        if {$type eq "D"} {
            rect metal1 [expr {$x - 2.03}] [expr {$y + 1.9}] [expr {$x - 1.5}] [expr {$y + 2.48}]
            rect metal1 [expr {$x + 1.5}] [expr {$y + 1.9}] [expr {$x + 2.03}] [expr {$y + 2.48}]
        } else {
            foreach side {-1 1} {
                set gate [expr {$x + $side * 0.95}]
                via2at $gate [expr {$y + 2.375}]
                rect metal3 [expr {$gate - 0.25}] [expr {$y + 1.45}] [expr {$gate + 0.25}] [expr {$y + 2.57}]
            }
        }
    }

    # run the row's tracks, nb only where MA is
    foreach net {pg ip1 ip2 vsw} {
        set ty [tracky $row $net]
        rect metal3 [expr {[slotx 0] - 2.2}] [expr {$ty - 0.25}] [expr {[slotx $last] + 2.2}] [expr {$ty + 0.25}]
    }
}
set ty [tracky 1 nb]
rect metal3 [expr {[slotx 0] - 2.2}] [expr {$ty - 0.25}] [expr {[slotx $last] + 2.2}] [expr {$ty + 0.25}]

# place M_SD past the right end of the middle row
# It sits 0.3 um low, so that its source strip reaches the vsw track.
set x [slotx [expr {$last + 1}]]
set y [expr {[rowy 1] - 0.3}]
place $msd $x $y
via2at [expr {$x - 0.94}] [tracky 1 vsw]
via2at [expr {$x + 0.94}] [rowy 1]
via2at $x [expr {$y + 1.625}]
rect metal3 [expr {$x - 0.35}] [expr {$y + 1.4}] [expr {$x + 0.35}] [tracky 1 pg]
foreach net {pg vsw} {
    set ty [tracky 1 $net]
    rect metal3 [slotx $last] [expr {$ty - 0.25}] [expr {$x + 1.4}] [expr {$ty + 0.25}]
}
tag sd metal3 [expr {$x + 0.74}] [expr {[rowy 1] - 0.25}] [expr {$x + 4.0}] [expr {[rowy 1] + 0.25}]
set mirrorright [expr {$x + 1.09}]

# put the mirror in one tapped well
set ringleft [expr {[slotx 0] - 4.23}]
set ringright [expr {$mirrorright + 2.2}]
set ringbottom [expr {[rowy 0] - 4.725}]
set ringtop [expr {[rowy 2] + 4.355}]
rect nwell [expr {$ringleft - 0.5}] [expr {$ringbottom - 0.5}] [expr {$ringright + 0.5}] [expr {$ringtop + 0.5}]
ntap $ringleft $ringbottom $ringright [expr {$ringbottom + 1.0}]
ntap $ringleft [expr {$ringtop - 1.0}] $ringright $ringtop
ntap $ringleft $ringbottom [expr {$ringleft + 1.0}] $ringtop
ntap [expr {$ringright - 1.0}] $ringbottom $ringright $ringtop

# feed the sources from vsw straps and a Metal5 sheet
# Each track then carries at most two units' current, so no unit's source sits more than 0.1 mV off.
set sheetbottom [expr {$ringbottom + 1.5}]
set sheettop [expr {$ringtop - 1.5}]
rect metal5 [expr {$ringleft + 1.5}] $sheetbottom [expr {$ringright - 1.5}] $sheettop
for {set index 0} {$index < $last} {incr index} {
    set x [expr {[slotx $index] + $slot / 2.0}]
    rect metal4 [expr {$x - 0.5}] [expr {[tracky 0 vsw] - 0.25}] [expr {$x + 0.5}] $ringtop
    stack 1 4 [expr {$x - 0.5}] [expr {$ringtop - 1.0}] [expr {$x + 0.5}] $ringtop
    for {set row 0} {$row < 3} {incr row} {
        set ty [tracky $row vsw]
        stack 3 5 [expr {$x - 0.5}] [expr {$ty - 0.25}] [expr {$x + 0.5}] [expr {$ty + 0.25}]
    }
}
set vswclamp [expr {[slotx 10] + $slot / 2.0}]
set clampy [expr {$bandy + [finger MK] / 2.0}]
rect metal4 [expr {$vswclamp - 0.5}] $ringtop [expr {$vswclamp + 0.5}] [expr {$clampy + 0.4}]
mark vsw metal5 [expr {$ringleft + 1.5}] $sheetbottom [expr {$ringleft + 3.5}] [expr {$sheetbottom + 2.0}]

# carry pg and nb up into the mirror
foreach {net gap index} {pg 0 1 pg 9 14 nb 2 4 nb 7 11} {
    set x [slotx $index]
    set from [gapx $gap]
    rect metal4 [expr {min($from - 0.6, $x - 0.5)}] [expr {$jogy - 0.6}] [expr {max($from + 0.6, $x + 0.5)}] [expr {$jogy + 0.6}]
    set reached [expr {$net eq "pg" ? {0 1 2} : {1}}]
    rect metal4 [expr {$x - 0.5}] [expr {$jogy - 0.6}] [expr {$x + 0.5}] [expr {[tracky [lindex $reached end] $net] + 0.25}]
    foreach row $reached {
        set ty [tracky $row $net]
        stack 3 4 [expr {$x - 0.5}] [expr {$ty - 0.25}] [expr {$x + 0.5}] [expr {$ty + 0.25}]
    }
}

# take ip1 and ip2 to the top edge, nb to its clamp
foreach {net index} {ip1 6 ip2 12 nb 9} {
    set x [slotx $index]
    set lowest [expr {$net eq "nb" ? 1 : 0}]
    set end [expr {$net eq "nb" ? $clampy + 0.4 : $coretop}]
    rect metal4 [expr {$x - 0.5}] [expr {[tracky $lowest $net] - 0.25}] [expr {$x + 0.5}] $end
    for {set row $lowest} {$row < 3} {incr row} {
        if {$net ne "nb" || $row == 1} {
            set ty [tracky $row $net]
            stack 3 4 [expr {$x - 0.5}] [expr {$ty - 0.25}] [expr {$x + 0.5}] [expr {$ty + 0.25}]
        }
    }
}
pin ip1 metal4 [expr {[slotx 6] - 0.5}] [expr {$coretop - 1.0}] [expr {[slotx 6] + 0.5}] $coretop
pin ip2 metal4 [expr {[slotx 12] - 0.5}] [expr {$coretop - 1.0}] [expr {[slotx 12] + 0.5}] $coretop

# place R_P on the lowest eb bus
place $rp 81.5 9.0
rect metal3 $inner2 [expr {[unity 1] - 4.11}] 82.0 [expr {[unity 1] - 3.31}]
rect metal3 81.0 [expr {[unity 1] - 4.11}] 82.0 13.7
rect via2 81.4 13.315 81.6 13.515

# tie R_P's lower end and ring to ground
rect metal2 81.07 0.0 81.93 4.77
stack 1 2 80.5 0.0 82.5 1.0
rect metal1 [expr {$right + 5.0}] 6.0 80.5 7.0

# run the bottom ground bus
rect metal1 [expr {$right + 4.0}] 0.0 $edge 1.0

# place C_N and C_H right of the array
place $cn 99.5 16.5
place $ch 101.4 50.0

# take nb to C_N's top plate
stack 4 6 [expr {[gapx 7] - 0.75}] 15.0 [expr {[gapx 7] + 0.75}] 17.0
rect metal6 [expr {[gapx 7] - 0.75}] 15.0 91.5 17.0

# tie C_N's bottom plate to ground
stack 4 5 [expr {[unitx 10] - 0.6}] 8.0 [expr {[unitx 10] + 0.6}] 10.0
rect metal5 [expr {[unitx 10] - 0.6}] 8.0 90.5 10.0

# take pg to C_H's bottom plate
stack 4 5 [expr {[gapx 9] - 0.6}] 40.0 [expr {[gapx 9] + 0.6}] 42.0
rect metal5 [expr {[gapx 9] - 0.6}] 40.0 85.5 42.0

# place C_RAMP and join the top plates
place $cramp 128.2 63.8
rect metal6 117.0 56.0 119.5 64.0

# join the top plates to the vsw sheet
rect metal6 96.0 65.0 104.0 81.0
stack 5 6 96.0 78.6 104.0 81.0

# place R_SU, ten bars in series
set rsux 124.0
set rsuy 23.5
set bars {}
for {set index 0} {$index < 10} {incr index} {
    lappend bars [expr {$rsux + ($index - 4.5) * 0.98}]
}
place $rsu $rsux $rsuy
foreach {index y} [list 0 [expr {$rsuy - 19.74}] 1 [expr {$rsuy + 19.74}]] {
    for {set bar $index} {$bar < 9} {incr bar 2} {
        rect metal2 [expr {[lindex $bars $bar] - 0.18}] [expr {$y - 0.185}] [expr {[lindex $bars [expr {$bar + 1}]] + 0.18}] [expr {$y + 0.185}]
    }
}
rect metal1 120.0 0.5 121.0 3.2

# feed R_SU from vsw
rect metal6 117.0 38.0 121.0 40.0
stack 2 6 119.0 38.0 121.0 40.0
rect metal2 [expr {[lindex $bars 0] - 0.18}] 40.0 [expr {[lindex $bars 0] + 0.18}] [expr {$rsuy + 19.925}]

# run su to the start-up devices
tag su metal2 [expr {[lindex $bars 9] - 0.18}] 43.0 133.05 [expr {$rsuy + 19.925}]

# place Q_SU as a diode on su
set qx 134.3
set qy 46.5
place npn13G2 $qx $qy
rect metal1 131.5 [expr {$qy + 1.01}] [expr {$qx + 0.925}] [expr {$qy + 1.8}]
rect metal1 131.5 43.0 132.2 [expr {$qy + 1.8}]
rect metal1 131.5 [expr {$qy - 1.6}] [expr {$qx + 0.975}] [expr {$qy - 1.02}]
stack 1 2 131.5 43.0 132.2 43.6
rect metal2 [expr {$qx + 0.925}] [expr {$qy - 0.6}] $edge [expr {$qy + 0.4}]
stack 1 2 [expr {$edge - 1.0}] [expr {$qy - 0.6}] $edge [expr {$qy + 0.4}]

# place M_S1: drain to pg, gate to su
set m1x 132.0
set m1y 37.0
place $ms1 $m1x [expr {$m1y + $shift}]
rect metal5 117.0 35.0 128.0 37.0
stack 2 5 127.0 35.0 128.0 37.0
rect metal2 127.0 35.5 [expr {$m1x - 0.34}] 36.5
rect metal2 [expr {$m1x - 0.14}] [expr {$m1y + 3.075}] [expr {$m1x + 0.14}] 43.425
rect metal2 [expr {$m1x + 0.34}] 34.1 $edge 34.7
stack 1 2 [expr {$edge - 1.0}] 34.1 $edge 34.7

# place M_SR and M_SN, sources to ground
set srx 135.0
set sry 22.0
set snx 135.0
set sny 27.0
place $msr $srx [expr {$sry + $shift}]
place $msn $snx [expr {$sny + $shift}]
foreach {y half} [list $sry 0.47 $sny 0.97] {
    rect metal2 137.09 [expr {$y - $half}] $edge [expr {$y + $half}]
    stack 1 2 [expr {$edge - 1.0}] [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
}

# tie M_SR as a diode on sd
rect metal2 [expr {$srx - 2.29}] $sry [expr {$srx - 1.7}] [expr {$sry + 0.8}]
rect metal2 [expr {$srx - 0.5}] [expr {$sry + 0.575}] [expr {$srx - 0.1}] [expr {$sny + 1.365}]
via2at [expr {$srx - 2.1}] [expr {$sry + 0.45}]

# lift M_SN's drain to su
via2at [expr {$snx - 2.19}] $sny
rect metal3 [expr {$snx - 2.45}] [expr {$sny - 0.25}] [expr {$snx - 1.95}] 43.425
via2at [expr {$snx - 2.2}] 43.2

# route sd from M_SD to M_SR
rect metal3 87.2 72.25 87.7 [expr {[rowy 1] + 0.25}]
rect metal3 87.2 72.25 130.5 72.75
rect metal3 130.0 [expr {$sry + 0.2}] 130.5 72.75
rect metal3 130.0 [expr {$sry + 0.2}] [expr {$srx - 1.9}] [expr {$sry + 0.7}]

# tap ground up the right edge
ptap [expr {$edge - 1.0}] 0.0 $edge [expr {$coretop - 1.0}]

# place the header, drains below and sources above
set headerx 99.5
set headery 87.0
place $cell(MH) $headerx [expr {$headery - $shift}]
set strips [strips $headerx MH]
set half [expr {[finger MH] / 2.0}]
set first [lindex $strips 0]
set final [lindex $strips end]
rect metal3 $first [expr {$headery - $half + 0.5}] $final [expr {$headery - 1.0}]
rect metal3 $first [expr {$headery + 1.0}] $final [expr {$headery + $half - 0.5}]
set index 0
foreach x $strips {
    if {$index % 2} {
        rect via2 [expr {$x - 0.1}] [expr {$headery - $half + 0.8}] [expr {$x + 0.1}] [expr {$headery - 1.3}]
    } else {
        rect via2 [expr {$x - 0.1}] [expr {$headery + 1.3}] [expr {$x + 0.1}] [expr {$headery + $half - 0.8}]
    }
    incr index
}

# join drains to vsw, sources to the vcc pin
stack 3 5 $first [expr {$headery - $half + 0.5}] $final [expr {$headery - 1.0}]
rect metal5 [expr {$ringright - 2.0}] $sheetbottom $final [expr {$headery - 1.0}]
stack 3 4 97.0 [expr {$headery + 1.5}] 102.0 [expr {$headery + $half - 0.5}]
pin vcc metal4 97.0 [expr {$headery + 1.5}] 102.0 $coretop

# join the header's gates onto hdr
set hdry [expr {$headery - $half - 2.5}]
set pads [expr {$headery - $half - 0.22}]
rect metal1 [expr {$first - 1.5}] [expr {$pads - 0.105}] [expr {$final - 0.175}] [expr {$pads + 0.105}]
rect metal2 [expr {$first + 0.26}] [expr {$pads - 0.145}] [expr {$final - 0.26}] [expr {$pads + 0.145}]
rect metal1 [expr {$first - 1.5}] [expr {$hdry - 0.5}] [expr {$first - 0.5}] [expr {$pads + 0.105}]
stack 1 4 [expr {$first - 1.5}] [expr {$hdry - 0.5}] [expr {$first - 0.5}] [expr {$hdry + 0.5}]

# put the header and drivers in one vcc well
set clampx 113.5
set enablex 119.5
set headerupx 124.5
rect nwell [expr {$first - 0.77}] [expr {$headery - $half - 0.62}] [expr {$headerupx + 1.5}] [expr {$headery + $half + 0.62}]
set tapx [expr {$final + 1.6}]
hvntap $tapx [expr {$headery - $half + 1.0}] [expr {$tapx + 1.0}] [expr {$headery + $half - 1.0}]
set vccbus [expr {$headery + 2.25}]
rect metal3 $final [expr {$headery + 1.0}] [expr {$headerupx + 1.0}] [expr {$headery + 3.5}]
stack 1 3 $tapx [expr {$headery + 1.2}] [expr {$tapx + 1.0}] [expr {$headery + 3.3}]

# place the driver PMOS
set drivery 93.5
set enbus 98.85
set clampbus 99.85
foreach {name x} [list MCP $clampx MEP $enablex MHP $headerupx] {
    place $cell($name) $x [expr {$drivery + $shift}]
    set pad [expr {$drivery + [finger $name] / 2.0 + 0.075}]
    set gates [lrange [strips $x $name] 0 end-1]
    set gate0 [expr {[lindex $gates 0] + ([lindex $switch($name) 2] + 0.38) / 2.0}]
    set gate1 [expr {$gate0 + ([llength $gates] - 1) * ([lindex $switch($name) 2] + 0.38)}]
    rect metal2 [expr {$gate0 - 0.13}] $pad [expr {$gate1 + 0.13}] [expr {$pad + 0.29}]
    rect metal2 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$enbus + 0.25}]
    via2at $x $enbus
    set index 0
    foreach strip [strips $x $name] {
        rect metal1 [expr {$strip - 0.15}] [expr {$drivery - [finger $name] / 2.0 - 0.4}] [expr {$strip + 0.15}] $drivery
        if {$index % 2 == 0} {
            rect metal2 [expr {$strip - 0.1}] [expr {$vccbus - 0.5}] [expr {$strip + 0.1}] $drivery
            via2at $strip $vccbus
        }
        incr index
    }
}
rect metal3 [expr {$clampx - 0.5}] [expr {$enbus - 0.25}] [expr {$headerupx + 0.5}] [expr {$enbus + 0.25}]

# lift MCP's drain to the clamp bus
set drain [lindex [strips $clampx MCP] 1]
rect metal2 [expr {$drain - 0.1}] [expr {$drivery - 1.0}] [expr {$drain + 0.1}] $drivery
via2at $drain [expr {$drivery - 0.75}]
stack 3 4 [expr {$drain - 0.5}] [expr {$drivery - 1.0}] [expr {$drain + 0.5}] [expr {$drivery - 0.5}]
rect metal4 [expr {$drain - 0.5}] [expr {$drivery - 1.0}] [expr {$drain + 0.5}] [expr {$clampbus + 0.25}]
stack 3 4 [expr {$drain - 0.5}] [expr {$clampbus - 0.25}] [expr {$drain + 0.5}] [expr {$clampbus + 0.25}]
set clampend [expr {$drain + 0.5}]

# take MEP's drain to the enb pin
set enbx 121.6
via2at $enablex $drivery
rect metal3 [expr {$enablex - 0.25}] [expr {$drivery - 0.25}] [expr {$enbx + 0.5}] [expr {$drivery + 0.25}]
stack 3 4 [expr {$enbx - 0.5}] [expr {$drivery - 0.25}] [expr {$enbx + 0.5}] [expr {$drivery + 0.25}]
pin enb metal4 [expr {$enbx - 0.5}] [expr {$drivery - 0.25}] [expr {$enbx + 0.5}] $coretop

# drop MHP's drain onto hdr
set drain [lindex [strips $headerupx MHP] 1]
via2at $drain $drivery
stack 3 4 [expr {$drain - 0.5}] [expr {$drivery - 0.25}] [expr {$drain + 0.5}] [expr {$drivery + 0.25}]
rect metal4 [expr {$drain - 0.5}] [expr {$hdry - 0.5}] [expr {$drain + 0.5}] $drivery

# take en to the top edge
set enx 117.3
stack 3 4 [expr {$enx - 0.5}] [expr {$enbus - 0.25}] [expr {$enx + 0.5}] [expr {$enbus + 0.25}]
pin en metal4 [expr {$enx - 0.5}] [expr {$enbus - 0.25}] [expr {$enx + 0.5}] $coretop

# run the thick-oxide NMOS band: gates to a bus below, sources to the tap above
ptap 30.0 $tapy $edge [expr {$tapy + 1.0}]
proc bandswitch {name x bus} {
    set y [expr {$::bandy + [finger $name] / 2.0}]
    place $::cell($name) $x [expr {$y - $::shift}]
    set strips [strips $x $name]
    set pitch [expr {[lindex $::switch($name) 2] + 0.38}]
    set gate [expr {[lindex $strips 0] + $pitch / 2.0}]
    set index 0
    foreach strip $strips {
        if {$index % 2 == 0} {
            rect metal2 [expr {$strip - 0.1}] $y [expr {$strip + 0.1}] [expr {$::tapy + 0.9}]
            stack 1 2 [expr {$strip - 0.3}] [expr {$::tapy + 0.1}] [expr {$strip + 0.3}] [expr {$::tapy + 0.9}]
        } else {
            via2at $strip $y
            set drain $strip
        }
        incr index
    }
    for {set other [expr {$gate + $pitch}]} {$other < [lindex $strips end]} {set other [expr {$other + $pitch}]} {
        rect metal2 [expr {$other - 0.115}] [expr {$::bandy - 0.75}] [expr {$other + 0.115}] [expr {$::bandy - 0.075}]
    }
    rect metal1 [expr {$gate - 0.215}] [expr {$::bandy - 0.325}] [expr {[lindex $strips end] - $pitch / 2.0 + 0.215}] [expr {$::bandy - 0.115}]
    rect metal2 [expr {$gate - 0.115}] [expr {$bus - 0.25}] [expr {$gate + 0.115}] [expr {$::bandy - 0.075}]
    rect metal2 [expr {min($gate, $x) - 0.13}] [expr {$bus - 0.25}] [expr {max($gate, $x) + 0.13}] [expr {$bus + 0.25}]
    via2at $gate $bus
    return [list $drain $y]
}

# place the clamps on ip1, nb, vsw and ip2
set hdrbus $enbus
set offset [expr {([lindex $switch(MK) 2] + 0.38) / 2.0}]
foreach {target bus} [list [slotx 6] $clampbus [slotx 9] $clampbus $vswclamp $hdrbus [slotx 12] $clampbus] {
    lassign [bandswitch MK [expr {$target - $offset}] $bus] x y
    stack 3 4 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 0.4}]
}

# bring hdr up to MKV's gate
rect metal4 [expr {$first - 1.5}] $hdry [expr {$first - 0.5}] [expr {$hdrbus + 0.25}]
stack 3 4 [expr {$first - 1.5}] [expr {$hdrbus - 0.25}] [expr {$first - 0.5}] [expr {$hdrbus + 0.25}]
rect metal3 [expr {$vswclamp - $offset - 0.5}] [expr {$hdrbus - 0.25}] [expr {$first - 0.5}] [expr {$hdrbus + 0.25}]
tag clamp metal3 [expr {[slotx 6] - $offset - 0.5}] [expr {$clampbus - 0.25}] $clampend [expr {$clampbus + 0.25}]

# place the driver NMOS
lassign [bandswitch MCN $clampx $enbus] x y
rect metal3 [expr {$x - 0.25}] [expr {$clampbus - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
lassign [bandswitch MEN $enablex $enbus] x y
rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$enbx + 0.5}] [expr {$y + 0.25}]
stack 3 4 [expr {$enbx - 0.5}] [expr {$y - 0.25}] [expr {$enbx + 0.5}] [expr {$y + 0.25}]
lassign [bandswitch MHN $headerupx $enbus] rampx rampy

# place R_RAMP, hdr below and ramp above
set rrx 131.5
set rry 88.0
set length [expr {$ramp_length / $ramp_bars}]
set rampbars {}
for {set index 0} {$index < $ramp_bars} {incr index} {
    lappend rampbars [expr {$rrx + ($index - ($ramp_bars - 1) / 2.0) * 0.98}]
}
place $rramp $rrx $rry
set ends [list [expr {$rry + $length / 2.0 + 0.24}] [expr {$rry - $length / 2.0 - 0.24}]]
for {set bar 0} {$bar < $ramp_bars - 1} {incr bar} {
    set y [lindex $ends [expr {$bar % 2}]]
    rect metal2 [expr {[lindex $rampbars $bar] - 0.18}] [expr {$y - 0.185}] [expr {[lindex $rampbars [expr {$bar + 1}]] + 0.18}] [expr {$y + 0.185}]
}
rect metal1 [expr {$rrx + 2.3}] [expr {$rry - 0.5}] $edge [expr {$rry + 0.5}]

# feed ramp from MHN
set bar [lindex $rampbars end]
set y [lindex $ends [expr {$ramp_bars % 2 ? 0 : 1}]]
rect metal2 [expr {$bar - 0.18}] [expr {$y - 0.3}] [expr {$bar + 0.18}] [expr {$y + 0.3}]
tag ramp metal3 [expr {$rampx - 0.25}] [expr {$rampy - 0.25}] [expr {$bar + 0.25}] [expr {$rampy + 0.25}]
rect metal3 [expr {$bar - 0.25}] [expr {$y - 0.25}] [expr {$bar + 0.25}] [expr {$rampy + 0.25}]
via2at $bar $y

# run hdr to R_RAMP and C_RAMP
set bar [lindex $rampbars 0]
set y [lindex $ends 1]
tag hdr metal4 [expr {$first - 1.5}] [expr {$hdry - 0.5}] [expr {$bar + 0.5}] [expr {$hdry + 0.5}]
rect metal2 [expr {$bar - 0.18}] [expr {$hdry - 0.5}] [expr {$bar + 0.18}] [expr {$y + 0.185}]
stack 2 4 [expr {$bar - 0.5}] [expr {$hdry - 0.5}] [expr {$bar + 0.5}] [expr {$hdry + 0.5}]
rect metal5 120.0 [expr {$hdry - 0.5}] 124.0 73.5
stack 4 5 120.0 [expr {$hdry - 0.5}] 124.0 [expr {$hdry + 0.5}]

# bring ground to the top edge
stack 1 4 [expr {$edge - 2.5}] $tapy [expr {$edge - 1.0}] [expr {$tapy + 1.0}]
pin gnd metal4 [expr {$edge - 2.5}] $tapy [expr {$edge - 1.0}] $coretop

# write the GDS by name from inside its folder, since a path would become the top cell's name
cd build/gds
gds write ptat_core

# write the abstract beside it, with everything but the pins hidden
cd ../lef
lef write ptat_core -hide
quit -noprompt
