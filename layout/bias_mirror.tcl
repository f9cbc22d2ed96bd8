# Bias mirror layout

source [file join [file dirname [info script]] draw.tcl]

# land one via of a level at a point
proc cut {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# read the kit HBT and make the generator devices
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set rb1 [magic::gencell_makecell sg13g2::rppd w 1.0 l 34.75 bar 0]
set rb2 [magic::gencell_makecell sg13g2::rppd w 1.0 l 23.52 bar 0]
# RE1's length follows Le's DC resistance; its terminals sit 0.055 um beyond the body on either side of y = 6.0.
set re1_length 2.43
set re1 [magic::gencell_makecell sg13g2::rppd w 20.0 l $re1_length bar 0]
set re1_top [expr {6.0 + $re1_length / 2.0 + 0.055}]
set re1_bottom [expr {6.0 - $re1_length / 2.0 - 0.055}]
set re2 [magic::gencell_makecell sg13g2::rppd w 40.0 l 0.5 bar 0]
set rs [magic::gencell_makecell sg13g2::rppd w 1.0 l 3.62 bar 0]
set cb [magic::gencell_makecell sg13g2::cap_cmim w 57.73 l 57.73]
# Split MCB into two halves of four fingers, so that MCA's one finger sits between them on the same centroid.
set pairhalf [magic::gencell_makecell sg13g2::sg13_hv_nmos w 3.0 l 2.0 nf 4 guard 1]
set pairone [magic::gencell_makecell sg13g2::sg13_hv_nmos w 3.0 l 2.0 nf 1 guard 1]
set mirror [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4.0 l 2.0 nf 1 guard 1]
set reset [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1.0 l 0.45 guard 1]
set latch [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.3 l 4.0 guard 1]
set pullup [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4.0 l 0.4 nf 2 guard 1]
set pulldown [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4.0 l 0.45 guard 1]
# Draw RT as one bar and RD as two in series, in one array that shares a guard ring.
set flagbars [magic::gencell_makecell sg13g2::rppd w 0.5 l 40.0 nx 3 bar 0]

load bias_mirror

# place the capacitors, two under each reference, top edges at y = 0
place $cb 29.665 -29.665
place $cb 29.665 -92.0
place $cb 92.395 -29.665
place $cb 92.395 -92.0

# join each pair's top plates and bottom plates across the gap between them
rect metal6 20.0 -63.5 40.0 -58.0
rect metal5 45.0 -63.0 50.0 -58.7
rect metal6 82.73 -63.5 102.73 -58.0
rect metal5 107.73 -63.0 112.73 -58.7

# place the HBT row: D QR1a QR1b QR2a QR2b D
# Each reference keeps its two units together, so its collector and base straps stay short
# and never cross the other reference. The end dummies give all four units the same neighbours.
set row 17.0
set dummies {45.0 81.0}
set q1 {52.2 59.4}
set q2a 66.6
set q2b 73.8
foreach x [concat $dummies $q1 $q2a $q2b] {
    place npn13G2 $x $row
}

# place the base resistors along the row, turned to lie flat
place $rb1 20.955 $row 90
place $rb2 104.0 $row 90

# place the emitter and filter resistors between the row and the capacitors
# RE1, RE2a and RE2b sit side by side in the emitters' order, so no emitter route crosses another.
place $re1 16.7 6.0
place $re2 49.6 6.0
place $re2 92.5 6.0
place $rs 3.34 6.0
place $rs 116.0 6.0

# run the ground bus along the capacitors' top edges
rect metal1 0.0 1.0 122.06 2.0

# tie the capacitors' bottom plates to the bus
foreach x {30.0 92.73} {
    stack 1 5 $x 0.5 [expr {$x + 2.5}] 2.5
    rect metal5 $x -0.5 [expr {$x + 2.5}] 2.5
}

# join collectors and bases of each reference on Metal1 buses
foreach x [concat $q1 $q2a $q2b] {
    rect metal1 [expr {$x - 0.5}] [expr {$row + 1.01}] [expr {$x + 0.5}] [expr {$row + 5.0}]
    rect metal1 [expr {$x - 0.5}] [expr {$row - 5.0}] [expr {$x + 0.5}] [expr {$row - 1.26}]
}
rect metal1 51.275 [expr {$row + 4.0}] 60.325 [expr {$row + 5.0}]
rect metal1 51.275 [expr {$row - 5.0}] 60.325 [expr {$row - 4.0}]
rect metal1 65.675 [expr {$row + 4.0}] 74.725 [expr {$row + 5.0}]
rect metal1 65.675 [expr {$row - 5.0}] 74.725 [expr {$row - 4.0}]
mark b1 metal1 56.5 [expr {$row - 5.0}] 58.5 [expr {$row - 4.0}]
mark b2 metal1 66.0 [expr {$row - 5.0}] 68.0 [expr {$row - 4.0}]

# land a Via2 on every emitter
foreach x [concat $q1 $q2a $q2b] {
    rect metal2 [expr {$x - 0.925}] [expr {$row - 0.785}] [expr {$x + 0.925}] [expr {$row + 0.77}]
    rect via2 [expr {$x - 0.75}] [expr {$row - 0.6}] [expr {$x + 0.75}] [expr {$row + 0.6}]
}

# cover each emitter resistor's top terminal with a Metal2 and Metal3 bar
# Fed at one end, a bare 40 um terminal would add about 2 ohm to the 5.0 ohm of RE2a or RE2b.
foreach {x half top} [list 16.7 9.93 $re1_top 49.6 19.93 6.305 92.5 19.93 6.305] {
    stack 2 3 [expr {$x - $half}] $top [expr {$x + $half}] [expr {$top + 2.0}]
}

# join the Q1 emitters and run them over to RE1
rect metal3 51.275 [expr {$row - 1.2}] 60.325 [expr {$row + 1.2}]
rect metal3 52.0 13.27 56.0 [expr {$row - 1.2}]
rect metal3 6.77 [expr {$re1_top + 2.0}] 56.0 13.27
mark e1 metal3 51.5 [expr {$row - 1.0}] 53.0 [expr {$row + 1.0}]

# drop the QR2a emitter to RE2a
rect metal3 63.825 8.305 67.525 [expr {$row + 1.2}]
mark e2a metal3 64.5 10.0 66.5 12.0

# drop the QR2b emitter to RE2b
rect metal3 72.875 8.305 76.575 [expr {$row + 1.2}]
mark e2b metal3 73.5 10.0 75.5 12.0

# take the emitter resistors' lower terminals and guard rings to ground
# The Metal2 sheets span whole terminals, for the same reason as the bars above.
foreach {x half bottom ring} [list 16.7 9.93 $re1_bottom 8.0 49.6 19.93 5.695 35.0 92.5 19.93 5.695 75.0] {
    rect metal2 [expr {$x - $half}] 1.0 [expr {$x + $half}] $bottom
    rect metal1 $ring 1.5 [expr {$ring + 1.0}] [expr {$bottom - 0.8}]
}

# join the sheets to the bus
# The rows stop short of the capacitor ties, whose own Via1 already joins the bus there.
foreach {left right} {6.77 26.63 33.0 69.53 72.57 92.23 95.73 112.43} {
    stack 1 2 $left 1.0 $right 2.0
}

# tie each dummy's base and emitter to a ground spine beside it, and its collector up to the ip bus above
foreach {x spine} {45.0 40.5 81.0 84.5} {
    set left [expr {min($x - 0.5, $spine)}]
    set right [expr {max($x + 0.5, $spine + 1.0)}]
    rect metal1 [expr {$x - 0.5}] [expr {$row + 1.01}] [expr {$x + 0.5}] [expr {$row + 5.0}]
    stack 1 2 [expr {$x - 0.5}] [expr {$row + 4.0}] [expr {$x + 0.5}] [expr {$row + 5.0}]
    rect metal1 [expr {$x - 0.5}] [expr {$row - 4.5}] [expr {$x + 0.5}] [expr {$row - 1.26}]
    rect metal1 $left [expr {$row - 4.5}] $right [expr {$row - 3.9}]
    rect metal2 [expr {min($x, $spine)}] [expr {$row - 0.5}] [expr {max($x, $spine + 1.0)}] [expr {$row + 0.5}]
    stack 1 2 $spine [expr {$row - 0.5}] [expr {$spine + 1.0}] [expr {$row + 0.5}]
}

# run the left spine from the bus to the top edge
# RE2a lies under it, so it jogs down the gap between RE1 and RE2a.
# The right spine ends on RE2b's guard ring, which is tied to the bus below it.
rect metal1 40.5 10.5 41.5 23.5
rect metal1 27.75 10.5 41.5 11.5
rect metal1 27.75 1.0 28.55 11.5
rect metal1 84.5 7.2 85.5 [expr {$row + 4.5}]
pin gnd metal1 40.5 22.5 41.5 23.5

# tie the base resistors' guard rings to the spines
rect metal1 39.2 [expr {$row - 0.5}] 40.6 [expr {$row + 0.5}]
rect metal1 85.4 [expr {$row - 0.5}] 91.3 [expr {$row + 0.5}]

# tie the filter resistors' guard rings to the bus
rect metal1 2.2 1.0 2.8 3.3
rect metal1 114.86 1.0 115.4 3.3

# bring RB1 back to the Q1 base bus
rect metal2 38.07 [expr {$row - 5.0}] 39.07 [expr {$row + 0.43}]
rect metal2 38.07 [expr {$row - 5.0}] 55.0 [expr {$row - 4.0}]
stack 1 2 52.0 [expr {$row - 5.0}] 55.0 [expr {$row - 4.0}]

# bring RB2 back to the Q2 base bus
rect metal2 91.5 [expr {$row - 5.0}] 92.5 [expr {$row + 0.43}]
rect metal2 70.5 [expr {$row - 5.0}] 92.5 [expr {$row - 4.0}]
stack 1 2 70.5 [expr {$row - 5.0}] 73.5 [expr {$row - 4.0}]

# join ip1: Q1 collectors, RB1 and RS1
rect metal2 2.84 [expr {$row + 4.0}] 60.0 [expr {$row + 5.0}]
stack 1 2 53.0 [expr {$row + 4.0}] 58.0 [expr {$row + 5.0}]
rect metal2 2.84 7.865 3.84 23.5
pin ip1 metal2 2.84 22.5 3.84 23.5

# join ip2: Q2 collectors, RB2 and RS2
rect metal2 66.0 [expr {$row + 4.0}] 116.5 [expr {$row + 5.0}]
stack 1 2 67.0 [expr {$row + 4.0}] 73.5 [expr {$row + 5.0}]
rect metal2 115.5 7.865 116.5 23.5
pin ip2 metal2 115.5 22.5 116.5 23.5

# take each filter resistor's lower end up to its capacitor's top plate
foreach {x plate} {3.34 0 116.0 1} {
    rect metal2 [expr {$x - 0.5}] 0.6 [expr {$x + 0.5}] 4.135
    stack 2 6 [expr {$x - 1.0}] 0.6 [expr {$x + 1.0}] 2.6
    rect metal6 [expr {$x - 1.0}] -3.0 [expr {$x + 1.0}] 2.6
}

# bring the filtered bases out at the side edges on TopMetal1
pin vb1 metal6 0.0 -42.425 3.0 -40.425
pin vb2 metal6 119.06 -42.425 122.06 -40.425

# label vcc on the top edge, where the ready flag's supply comes in
pin vcc metal2 119.0 22.5 120.0 23.5

# place the ready flag under CB1a: comparator row, PMOS row, then RT and RD
# The capacitor leaves every layer below Metal5 free, so the flag takes no area of its own.
set nrow -4.0
set prow -12.0
set pairx 18.97
set halves [list [expr {$pairx - 6.97}] [expr {$pairx + 6.97}]]
set resetx 34.2
set outx 38.0
set resx 26.0
set resy -18.5
set west [expr {$resx - 20.24}]
set east [expr {$resx + 20.24}]

# place the comparator pair, MCB's halves either side of MCA, with their guard rings overlapping
foreach x $halves {
    place $pairhalf $x $nrow
}
place $pairone $pairx $nrow

# join the tail strips above the middle of the row and MCB's drains below it
set tails [list [expr {$pairx - 1.19}]]
set loads {}
set gates {}
foreach x $halves {
    foreach offset {-4.76 0.0 4.76} { lappend tails [expr {$x + $offset}] }
    foreach offset {-2.38 2.38} { lappend loads [expr {$x + $offset}] }
    foreach offset {-3.57 -1.19 1.19 3.57} { lappend gates [expr {$x + $offset}] }
}
foreach x $tails { cut 2 $x [expr {$nrow + 0.9}] }
foreach x $loads { cut 2 $x [expr {$nrow - 0.9}] }
tag tail metal3 4.3 [expr {$nrow + 0.65}] [expr {[lindex $tails end] + 0.25}] [expr {$nrow + 1.15}]
tag load metal3 [expr {[lindex $loads 0] - 0.25}] [expr {$nrow - 1.15}] [expr {[lindex $loads end] + 0.25}] \
    [expr {$nrow - 0.65}]

# bring vb1 down from RS1's lower end to MCB's lower gate contacts
rect metal2 2.84 [expr {$nrow - 2.4}] 3.84 0.6
stack 2 3 2.84 [expr {$nrow - 2.4}] 3.84 [expr {$nrow - 1.57}]
rect metal3 2.84 [expr {$nrow - 1.87}] [expr {[lindex $gates end] + 0.3}] [expr {$nrow - 1.57}]
foreach x $gates { cut 2 $x [expr {$nrow - 1.72}] }

# take ip1 from its spine to MCA's upper gate contact on Metal4
stack 2 4 2.84 9.6 3.84 10.6
rect metal4 2.84 9.6 [expr {$pairx + 0.3}] 10.6
rect metal4 [expr {$pairx - 0.3}] [expr {$nrow + 1.5}] [expr {$pairx + 0.3}] 10.6
stack 3 4 [expr {$pairx - 0.3}] [expr {$nrow + 1.5}] [expr {$pairx + 0.3}] [expr {$nrow + 1.94}]
cut 2 $pairx [expr {$nrow + 1.72}]

# tie the comparator's ring up to the ground bus
foreach x {9.0 28.0} {
    rect metal1 $x [expr {$nrow + 2.01}] [expr {$x + 1.0}] 1.5
}

# place MRA and MON right of the pair, and tie MRA's source and both rings to a ground spine
place $reset $resetx $nrow
place $pulldown $outx $nrow
rect metal1 [expr {$resetx + 0.4}] [expr {$nrow - 0.15}] [expr {$resetx + 0.9}] [expr {$nrow + 0.15}]
rect metal1 [expr {$resetx + 0.9}] [expr {$nrow + 0.5}] [expr {$outx - 0.9}] [expr {$nrow + 0.9}]
rect metal1 [expr {$outx + 0.9}] [expr {$nrow + 1.5}] 42.5 [expr {$nrow + 1.9}]
rect metal1 41.5 [expr {$resy + 1.75}] 42.5 1.5

# grow the gate pads of MRA and MON to the minimum area (M2.d)
foreach {x reach pad} [list $resetx 1.5 0.575 $outx 3.0 2.075] {
    rect metal2 [expr {$x - 0.115}] [expr {$nrow + $pad}] [expr {$x + 0.115}] [expr {$nrow + $reach}]
    rect metal2 [expr {$x - 0.115}] [expr {$nrow - $reach}] [expr {$x + 0.115}] [expr {$nrow - $pad}]
}

# take enb from the top edge down to MRA's gate on Metal4
cut 2 $resetx [expr {$nrow + 1.2}]
stack 3 4 [expr {$resetx - 0.3}] [expr {$nrow + 0.9}] [expr {$resetx + 0.3}] [expr {$nrow + 1.5}]
rect metal4 [expr {$resetx - 0.3}] [expr {$nrow + 0.9}] [expr {$resetx + 0.3}] 23.5
pin enb metal4 [expr {$resetx - 0.3}] 22.5 [expr {$resetx + 0.3}] 23.5

# join MRA's drain to MON's lower gate on Metal3
cut 2 [expr {$resetx - 0.415}] $nrow
rect metal3 [expr {$resetx - 0.665}] [expr {$nrow - 0.25}] 36.25 [expr {$nrow + 0.25}]
rect metal3 35.75 [expr {$nrow - 2.85}] 36.25 [expr {$nrow + 0.25}]
rect metal3 35.75 [expr {$nrow - 2.85}] [expr {$outx + 0.25}] [expr {$nrow - 2.35}]
cut 2 $outx [expr {$nrow - 2.6}]

# place the PMOS row in one well: the mirror under MCA with its drains facing, then MOP and MK
set mirrorx [list [expr {$pairx - 1.7}] [expr {$pairx + 1.7}]]
foreach x $mirrorx {
    place $mirror $x $prow
}
set pullupx [expr {$pairx + 4.69}]
set latchx [expr {$pairx + 10.63}]
place $pullup $pullupx $prow
place $latch $latchx $prow
rect nwell [expr {$pairx - 4.17}] [expr {$prow - 3.36}] [expr {$latchx + 3.47}] [expr {$prow + 3.36}]
set left [lindex $mirrorx 0]
set right [lindex $mirrorx 1]

# tie the outer sources to the ring
rect metal1 [expr {$left - 1.7}] [expr {$prow - 0.2}] [expr {$left - 1.2}] [expr {$prow + 0.2}]
rect metal1 [expr {$right + 1.2}] [expr {$prow - 0.2}] [expr {$right + 1.7}] [expr {$prow + 0.2}]
rect metal1 [expr {$latchx + 2.3}] [expr {$prow - 0.105}] [expr {$latchx + 2.7}] [expr {$prow + 0.105}]

# grow MK's drain on Metal1 (M1.d), clear of its gate pad and ring
rect metal1 [expr {$latchx - 2.43}] [expr {$prow - 0.2}] [expr {$latchx - 2.16}] [expr {$prow + 0.2}]

# grow MK's strips and MOP's gate pads to the minimum area (M2.d)
foreach side {-1 1} {
    set inner [expr {$latchx + $side * 2.09}]
    set outer [expr {$latchx + $side * 2.75}]
    rect metal2 [expr {min($inner, $outer)}] [expr {$prow - 0.145}] [expr {max($inner, $outer)}] [expr {$prow + 0.145}]
    foreach x [list [expr {$pullupx - 0.39}] [expr {$pullupx + 0.39}]] {
        set inner [expr {$prow + $side * 2.075}]
        set outer [expr {$prow + $side * 2.92}]
        rect metal2 [expr {$x - 0.13}] [expr {min($inner, $outer)}] [expr {$x + 0.13}] [expr {max($inner, $outer)}]
    }
}

# run vcc over the sources on Metal3
set vccline [expr {$prow + 1.2}]
foreach x [list [expr {$left - 1.19}] [expr {$right + 1.19}] $pullupx] {
    cut 2 $x $vccline
}
rect metal3 [expr {$left - 1.44}] [expr {$vccline - 0.25}] [expr {$latchx + 2.7}] [expr {$vccline + 0.25}]
cut 2 [expr {$latchx + 2.19}] $prow
rect metal3 [expr {$latchx + 1.94}] [expr {$prow - 0.25}] [expr {$latchx + 2.44}] $vccline

# join MLB's drain and both mirror gates, and take load up to MCB's drains on Metal4
set loadx [expr {$left + 1.19}]
foreach x $mirrorx {
    cut 2 $x [expr {$prow + 2.22}]
}
rect metal3 [expr {$left - 0.94}] [expr {$prow + 2.07}] [expr {$right + 0.94}] [expr {$prow + 2.37}]
cut 3 $loadx [expr {$prow + 2.22}]
cut 2 $loadx $prow
stack 3 4 [expr {$loadx - 0.3}] [expr {$prow - 0.25}] [expr {$loadx + 0.3}] [expr {$prow + 0.25}]
rect metal4 [expr {$loadx - 0.3}] [expr {$prow - 0.25}] [expr {$loadx + 0.3}] [expr {$nrow - 0.6}]
cut 3 $loadx [expr {$nrow - 0.9}]

# join the drains of MLA and MK on ready
set latchdrain [expr {$latchx - 2.19}]
cut 2 [expr {$right - 1.19}] $prow
cut 2 $latchdrain $prow
tag ready metal3 [expr {$right - 1.44}] [expr {$prow - 0.25}] [expr {$latchdrain + 0.25}] [expr {$prow + 0.25}]

# lift MOP's upper gate pads onto ready
foreach x [list [expr {$pullupx - 0.39}] [expr {$pullupx + 0.39}]] {
    cut 2 $x [expr {$prow + 2.5}]
}
rect metal3 [expr {$pullupx - 0.62}] [expr {$prow + 2.3}] [expr {$pullupx + 0.62}] [expr {$prow + 2.7}]
stack 3 4 [expr {$pullupx - 0.3}] [expr {$prow + 2.3}] [expr {$pullupx + 0.3}] [expr {$prow + 2.7}]
rect metal4 [expr {$pullupx - 0.3}] [expr {$prow - 0.25}] [expr {$pullupx + 0.3}] [expr {$prow + 2.7}]
stack 3 4 [expr {$pullupx - 0.3}] [expr {$prow - 0.25}] [expr {$pullupx + 0.3}] [expr {$prow + 0.25}]

# take ready up to MCA's drain, and across between the rows to MRA and MON
set readyx [expr {$pairx + 1.19}]
cut 2 $readyx $nrow
rect metal3 [expr {$readyx - 0.25}] [expr {$nrow - 0.25}] [expr {$readyx + 0.25}] [expr {$nrow + 0.25}]
cut 3 $readyx $nrow
cut 3 $readyx $prow
rect metal4 [expr {$readyx - 0.3}] [expr {$prow - 0.3}] [expr {$readyx + 0.3}] [expr {$nrow + 0.3}]
rect metal4 [expr {$readyx - 0.3}] -7.9 36.3 -7.3
rect metal4 35.7 -7.9 36.3 [expr {$nrow - 2.3}]
cut 3 36.0 [expr {$nrow - 2.6}]

# collect enb1 from MOP's drains, MK's lower gate pad and MON's drain, and take it out at the left edge
set enbline [expr {$prow - 1.2}]
foreach x [list [expr {$pullupx - 0.78}] [expr {$pullupx + 0.78}]] {
    cut 2 $x $enbline
}
cut 2 $latchx [expr {$prow - 0.37}]
rect metal3 [expr {$latchx - 0.25}] [expr {$enbline - 0.25}] [expr {$latchx + 0.25}] [expr {$prow - 0.22}]
set drain [expr {$outx - 0.415}]
rect metal3 0.0 [expr {$enbline - 0.25}] [expr {$drain + 0.3}] [expr {$enbline + 0.25}]
cut 3 $drain $enbline
cut 2 $drain [expr {$nrow + 1.0}]
stack 3 4 [expr {$drain - 0.3}] [expr {$nrow + 0.7}] [expr {$drain + 0.3}] [expr {$nrow + 1.3}]
rect metal4 [expr {$drain - 0.3}] [expr {$enbline - 0.3}] [expr {$drain + 0.3}] [expr {$nrow + 1.3}]
pin enb1 metal3 0.0 [expr {$enbline - 0.5}] 1.0 [expr {$enbline + 0.5}]

# bring vcc from its pin down the right edge and under both capacitors to the PMOS row
stack 2 4 119.0 22.5 120.0 23.5
rect metal4 119.0 -16.4 120.0 23.5
rect metal4 [expr {$latchx + 2.1}] -16.4 120.0 -15.4
rect metal4 [expr {$latchx + 2.1}] -16.4 [expr {$latchx + 2.7}] [expr {$vccline + 0.25}]
cut 3 [expr {$latchx + 2.4}] $vccline

# place RT and RD below the PMOS row: RT is the upper bar, RD the other two in series
place $flagbars $resx $resy 90
set upper [expr {$resy + 0.98}]
set lower [expr {$resy - 0.98}]

# take tail down the left side to RT's west end
stack 2 3 4.3 [expr {$nrow + 0.65}] 4.9 [expr {$nrow + 1.15}]
rect metal2 4.3 [expr {$upper - 0.185}] 4.9 [expr {$nrow + 1.15}]
rect metal2 4.3 [expr {$upper - 0.185}] [expr {$west + 0.185}] [expr {$upper + 0.185}]

# join RD's bars at their west ends
rect metal2 [expr {$west - 0.185}] [expr {$lower - 0.185}] [expr {$west + 0.185}] [expr {$resy + 0.185}]

# tie the east ends of RT and RD's lower bar to the guard ring, which the spine grounds
# Their unused Metal2 pads grow away from the middle bar to the minimum area (M2.d).
foreach {y side} [list $upper 1 $lower -1] {
    rect metal1 [expr {$east - 0.145}] [expr {$y - 0.145}] [expr {$resx + 20.95}] [expr {$y + 0.145}]
    set outer [expr {$y + $side * 0.4}]
    set inner [expr {$y - $side * 0.185}]
    rect metal2 [expr {$east - 0.185}] [expr {min($inner, $outer)}] [expr {$east + 0.185}] [expr {max($inner, $outer)}]
}

# take slow from MON's source down to RD's east end
cut 2 [expr {$outx + 0.415}] [expr {$nrow - 1.0}]
rect metal3 [expr {$outx + 0.165}] [expr {$nrow - 1.25}] 40.6 [expr {$nrow - 0.75}]
stack 2 3 40.0 [expr {$nrow - 1.25}] 40.6 [expr {$nrow - 0.75}]
rect metal2 40.0 [expr {$resy - 0.185}] 40.6 [expr {$nrow - 0.75}]
tag slow metal2 40.0 [expr {$resy - 0.185}] [expr {$east + 0.185}] [expr {$resy + 0.185}]

# write the GDS by name from inside its folder, since a path would become the top cell's name
cd build/gds
gds write bias_mirror

# write the abstract beside it, with everything but the pins hidden
cd ../lef
lef write bias_mirror -hide
quit -noprompt
