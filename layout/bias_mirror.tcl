# Bias mirror layout

source [file join [file dirname [info script]] draw.tcl]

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

# vcc has no device in this core, so it is only a labelled pad on the top edge
pin vcc metal2 119.0 22.5 120.0 23.5

# write the GDS by name from inside its folder, since a path would become the top cell's name
cd build/gds
gds write bias_mirror

# write the abstract beside it, with everything but the pins hidden
cd ../lef
lef write bias_mirror -hide
quit -noprompt
