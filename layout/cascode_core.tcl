# Cascode core layout

source [file join [file dirname [info script]] draw.tcl]

# read the kit HBT and make the generator devices
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set riso2 [magic::gencell_makecell sg13g2::rppd w 1.0 l 1.76 bar 0]
set rb3 [magic::gencell_makecell sg13g2::rppd w 1.0 l 3.6 bar 0]
set rdamp [magic::gencell_makecell sg13g2::rppd w 20.0 l 0.5 bar 0]
set rstop [magic::gencell_makecell sg13g2::rppd w 20.0 l 1.42 bar 0]
# The rsil generator puts its guard ring's pSD 0.2 um from the EXTBlock that it writes, where EXTB.c needs 0.31 um.
# Widen the ring's clearance from 0.48 to 0.6 um on every side.
set r2 [magic::gencell_makecell sg13g2::rsil w 4.0 l 1.58 bar 0 res_diff_spacing 0.6 end_spacing 0.6]
set cc [magic::gencell_makecell sg13g2::cap_cmim w 15.0 l 15.0]
set cout [magic::gencell_makecell sg13g2::cap_cmim w 6.1 l 6.1]
set cb3 [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5]
set cdec2 [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5]
set cdamp [magic::gencell_makecell sg13g2::cap_cmim w 63.2 l 63.2]
# Draw the 11 hold bars and a dummy at each end as one array, so that they share a guard ring and neighbours.
set hold [magic::gencell_makecell sg13g2::rppd w 0.5 l 58.0 nx 13 bar 0]
set mb3 [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10.0 l 0.4 nf 2 guard 1]
set mht [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1.0 l 0.4 guard 1]
set mhb [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1.0 l 0.45 guard 1]
set rvb [magic::gencell_makecell sg13g2::rppd w 1.0 l 3.6 bar 0]
set cvb [magic::gencell_makecell sg13g2::cap_cmim w 52.0 l 52.0]
set mbl [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 4.0 guard 1]

load cascode_core

# place the two HBT rows, Q2 below Q3
set pitch 7.2
set units {}
for {set index 0} {$index < 8} {incr index} {
    lappend units [expr {51.0 + $index * $pitch}]
}
set row2 14.0
set row3 27.0
foreach x $units {
    place npn13G2 $x $row2
    place npn13G2 $x $row3
}

# place the resistors and capacitors
place $cc 30.0 12.0
place $riso2 47.0 4.5
place $cb3 23.85 42.0
place $rstop -14.0 42.0
place $rb3 46.0 48.0
place $cout 112.0 30.0
place $r2 112.0 47.0
place $cdamp 34.2 96.2
place $cdec2 89.0 82.85
place $rdamp 89.0 110.0

# join the Q2 bases and tie them to Cc and R_iso2
foreach x $units {
    rect metal1 [expr {$x - 0.5}] 9.5 [expr {$x + 0.5}] 12.74
}
tag base2 metal1 41.0 9.0 101.9 10.0
stack 1 5 41.0 8.0 44.0 11.0
rect metal5 37.0 8.0 44.0 11.0
rect metal2 43.0 9.0 47.5 11.0
rect metal2 46.5 5.4 47.5 11.0
pin vb2 metal2 46.5 0.0 47.5 3.6

# bring Cc's top plate down to the bottom edge
rect metal6 26.0 0.0 34.0 5.0
stack 6 7 26.0 0.0 34.0 3.0
pin ls2 metal7 26.0 0.0 34.0 3.0

# join the Q2 emitters on the e2 strap
foreach x $units {
    rect metal2 [expr {$x - 0.925}] [expr {$row2 - 0.785}] [expr {$x + 0.925}] [expr {$row2 + 0.77}]
    rect via2 [expr {$x - 0.75}] [expr {$row2 - 0.6}] [expr {$x + 0.75}] [expr {$row2 + 0.6}]
}
rect metal3 49.5 12.8 103.0 15.2
rect metal3 60.0 0.0 95.0 12.8
stack 3 7 60.0 0.0 95.0 4.0
pin e2 metal7 60.0 0.0 95.0 4.0

# join each Q2 collector straight up to the Q3 emitter above it
# A narrow Metal2 link joins the units, because a wide mid strap over the rows adds 20 fF to ground,
# which with Q3's base return makes the output resistance negative above 65 GHz.
foreach x $units {
    rect metal1 [expr {$x - 0.5}] 15.01 [expr {$x + 0.5}] 17.5
    stack 1 2 [expr {$x - 0.5}] 16.5 [expr {$x + 0.5}] 17.5
    rect metal2 [expr {$x - 0.4}] 16.5 [expr {$x + 0.4}] [expr {$row3 - 0.5}]
    rect metal2 [expr {$x - 0.925}] [expr {$row3 - 0.785}] [expr {$x + 0.925}] [expr {$row3 + 0.77}]
}
tag mid metal2 [expr {[lindex $units 0] - 0.4}] 16.5 [expr {[lindex $units end] + 0.4}] 17.3

# join the Q3 bases and tie them to C_b3 and R_b3
foreach x $units {
    rect metal1 [expr {$x - 0.5}] 22.5 [expr {$x + 0.5}] 25.74
}
tag base3 metal1 44.0 22.0 101.9 23.0
stack 1 6 44.0 21.0 47.0 24.0
rect metal6 40.0 21.0 47.0 26.0
rect metal2 45.5 21.0 46.5 46.1

# run C_b3's bottom plate through R_stop to the left edge
rect metal5 -20.0 43.5 5.5 46.0
mark cb3 metal5 0.0 43.5 5.0 46.0
rect metal2 -20.0 42.765 -8.0 46.0
stack 2 5 -20.0 44.0 -8.0 46.0
rect metal2 -24.5 36.0 -8.0 41.235
stack 2 7 -24.5 36.0 -21.0 39.5
pin gnd_b3 metal7 -24.5 36.0 -21.0 39.5

# join the Q3 collectors, take them to Cout and the right edge
foreach x $units {
    rect metal1 [expr {$x - 0.5}] 28.01 [expr {$x + 0.5}] 31.5
}
stack 1 2 49.5 31.0 98.6 32.5
foreach level {1 2} {
    rect metal$level 98.6 31.0 99.0 32.5
}
stack 1 7 99.0 31.0 103.0 34.0
rect metal6 102.0 31.0 110.0 33.0
rect metal7 99.0 31.0 103.0 40.0
rect metal7 99.0 36.0 117.5 40.0
pin col3 metal7 117.5 36.0 121.0 40.0

# take Cout's bottom plate to the right edge
rect metal5 115.0 28.0 121.0 32.0
stack 5 7 117.5 28.0 121.0 32.0
pin rfout metal7 117.5 28.0 121.0 32.0

# bring R2's lower end to the right edge
rect metal2 110.07 45.0 121.0 46.155
stack 2 7 117.5 43.5 121.0 47.5
pin lp2 metal7 117.5 43.5 121.0 47.5

# join R2, the R_b3 header and C_dec2 on the vcc rail
pin vcc metal3 44.0 57.0 121.0 60.0
rect metal2 111.0 47.845 113.0 60.0
rect via2 111.1 57.1 112.9 59.9
rect metal6 85.0 57.0 89.0 65.0
stack 3 6 85.0 57.0 89.0 60.0

# place the R_b3 header beside R_b3
set headx 51.5
set heady 45.5
place $mb3 $headx $heady

# join its two drains to R_b3 on a Metal3 bar
rect metal2 45.5 49.855 46.5 50.5
rect via2 45.6 49.95 46.4 50.4
foreach dx {-0.78 0.78} {
    rect via2 [expr {$headx + $dx - 0.1}] 49.5 [expr {$headx + $dx + 0.1}] 49.9
}
tag feed3 metal3 45.5 49.4 [expr {$headx + 1.4}] 50.5

# take its source and well ring up to the vcc rail on Metal3
rect via2 [expr {$headx - 0.1}] 41.0 [expr {$headx + 0.1}] 41.4
rect metal3 [expr {$headx - 0.2}] 40.9 54.8 41.5
rect metal1 [expr {$headx + 1.21}] 44.0 54.8 44.8
stack 1 3 54.0 44.0 54.8 44.8
rect metal3 54.0 40.9 54.8 57.0

# join its two gates at both ends and take enb up to the gap above C_b3
rect metal2 [expr {$headx - 0.52}] 40.135 [expr {$headx + 0.52}] 40.425
rect metal2 [expr {$headx - 0.52}] 50.575 [expr {$headx + 0.52}] 50.865
rect metal2 [expr {$headx - 0.2}] 50.575 [expr {$headx + 0.2}] 62.8

# join the bottom plates of C_dec2 and C_damp, take them to the right edge
rect metal5 66.0 70.0 70.5 90.0
rect metal5 107.5 70.0 121.0 74.0
stack 5 7 117.5 70.0 121.0 74.0
pin gnd_dec2 metal7 117.5 70.0 121.0 74.0

# tie R_damp between C_dec2's top plate and C_damp's top plate
rect metal6 85.0 100.0 89.0 106.0
stack 2 6 85.0 103.0 89.0 106.0
rect metal2 85.0 105.0 89.0 109.695
rect metal2 70.0 110.305 80.0 110.675
stack 2 6 70.0 110.3 74.0 114.3
tag damp metal6 64.0 110.3 74.0 114.3

# tie every guard ring to ground, which also taps the substrate
pin gnd metal1 45.0 0.0 121.0 1.0
rect metal1 -3.52 0.0 -2.52 47.2
rect metal1 -9.3 46.73 -2.52 47.2
rect metal1 -3.52 0.0 45.0 1.0
rect metal1 46.5 0.0 47.5 2.7
rect metal1 119.5 0.0 120.5 111.0
rect metal1 44.0 55.0 120.5 56.0
rect metal1 45.5 50.8 46.5 56.0
rect metal1 111.5 48.7 112.5 56.0
rect metal1 99.5 110.0 120.5 111.0

# place the hold array left of C_b3 and C_damp, above R_stop
# Bar 1 is second from the right and bar 11 second from the left, so hold1 meets the vcc switch at the foot
# and the base3 tap between bars 3 and 4 lands on the head's right half, by the riser to C_b3.
set holdx -15.91
set holdy 76.8
set bars {}
for {set index 0} {$index < 13} {incr index} {
    lappend bars [expr {$holdx + ($index - 6) * 0.98}]
}
set top [expr {$holdy + 29.24}]
set bottom [expr {$holdy - 29.24}]
place $hold $holdx $holdy

# tie both ends of each dummy to the guard ring
# Their Metal2 pads are grown out over the ring, since alone they are under the Metal2 minimum area (M2.d).
set first [lindex $bars 0]
set last [lindex $bars end]
foreach {y out} [list $top 0.4 $bottom -0.4] {
    rect metal1 [expr {$holdx - 6.77}] [expr {$y - 0.145}] [expr {$first + 0.23}] [expr {$y + 0.145}]
    rect metal1 [expr {$last - 0.23}] [expr {$y - 0.145}] [expr {$holdx + 6.77}] [expr {$y + 0.145}]
    foreach x [list $first $last] {
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.185}] [expr {$x + 0.18}] [expr {$y + $out}]
    }
}

# chain the bars end to end on Metal2
foreach {left right name} {10 11 hold2 6 7 hold5 4 5 hold7 2 3 hold9} {
    tag $name metal2 [expr {[lindex $bars $left] - 0.18}] [expr {$top - 0.185}] \
        [expr {[lindex $bars $right] + 0.18}] [expr {$top + 0.185}]
}
foreach {left right name} {9 10 hold3 7 8 hold4 5 6 hold6 3 4 hold8 1 2 hold10} {
    tag $name metal2 [expr {[lindex $bars $left] - 0.18}] [expr {$bottom - 0.185}] \
        [expr {[lindex $bars $right] + 0.18}] [expr {$bottom + 0.185}]
}

# tap base3 between bars 3 and 4 and run it down the right of the array on Metal3 to C_b3's top plate
set tap [expr {([lindex $bars 8] + [lindex $bars 9]) / 2.0}]
rect metal2 [expr {[lindex $bars 8] - 0.18}] [expr {$top - 0.185}] [expr {[lindex $bars 9] + 0.18}] [expr {$top + 0.185}]
rect via2 [expr {$tap - 0.25}] [expr {$top - 0.15}] [expr {$tap + 0.25}] [expr {$top + 0.15}]
rect metal3 [expr {$tap - 0.35}] [expr {$top - 0.25}] -7.9 [expr {$top + 0.25}]
rect metal3 -8.4 47.3 -7.9 [expr {$top + 0.25}]
rect metal3 -8.4 47.3 4.0 47.8
stack 3 6 1.0 46.6 4.0 49.6
rect metal6 1.0 46.6 7.0 49.6

# place C_vb in the corner above C_dec2 and R_damp
# The 52 um plate does not fit over the array below the top edge, so vbtop crosses to it above C_damp,
# 10 um or more clear of that plate, which keeps the slow wire off the supply bypass.
set cvbx 93.8
set cvby 143.0
place $cvb $cvbx $cvby

# drop C_vb's bottom plate to vcc at R_damp's lower end on Metal5
rect metal5 85.0 103.0 89.0 [expr {$cvby - 25.8}]

# place the hold switches, the vcc one right of the array's foot and the ground one over its head
set lowx -3.0
set lowy 51.5
set highx -18.5
set highy 111.0
place $mht $lowx $lowy
place $mhb $highx $highy

# join the lower switch's source to its well ring and bring vcc down to it
rect metal1 [expr {$lowx + 0.26}] [expr {$lowy - 0.2}] [expr {$lowx + 0.98}] [expr {$lowy + 0.2}]
rect metal1 [expr {$lowx + 0.82}] [expr {$lowy - 0.4}] -0.6 [expr {$lowy + 0.4}]
stack 1 3 -1.4 [expr {$lowy - 0.4}] -0.6 [expr {$lowy + 0.4}]
rect metal3 -1.4 [expr {$lowy - 0.4}] -0.6 62.0
rect metal3 -1.4 61.2 45.0 62.0
rect metal3 44.0 57.0 45.0 62.0

# feed hold1 from the lower switch's drain
tag hold1 metal2 [expr {[lindex $bars 11] - 0.2}] 46.3 [expr {[lindex $bars 11] + 0.2}] [expr {$bottom + 0.185}]
rect metal2 [expr {[lindex $bars 11] - 0.2}] 46.3 -7.0 46.7
rect metal2 -7.4 46.3 -7.0 [expr {$lowy + 0.15}]
rect metal2 -7.4 [expr {$lowy - 0.15}] [expr {$lowx - 0.29}] [expr {$lowy + 0.15}]

# tie the upper switch's source and ring down to the array's guard ring
rect metal1 [expr {$highx + 0.265}] [expr {$highy - 0.2}] [expr {$highx + 1.005}] [expr {$highy + 0.2}]
rect metal1 [expr {$highx - 0.5}] [expr {$holdy + 29.91}] [expr {$highx + 0.5}] [expr {$highy - 1.01}]

# take hold11 from bar 11 up to the upper switch's drain
set far [lindex $bars 1]
tag hold11 metal2 [expr {$far - 0.2}] [expr {$top - 0.185}] [expr {$far + 0.2}] [expr {$highy + 0.15}]
rect metal2 [expr {$far - 0.2}] [expr {$highy - 0.15}] [expr {$highx - 0.315}] [expr {$highy + 0.15}]

# grow the switches' unused gate pads to the Metal2 minimum area
rect metal2 [expr {$lowx - 0.13}] [expr {$lowy - 1.3}] [expr {$lowx + 0.13}] [expr {$lowy - 0.575}]
rect metal2 [expr {$highx - 0.115}] [expr {$highy - 1.4}] [expr {$highx + 0.115}] [expr {$highy - 0.575}]

# run en and enb down from the top edge to the gates
# enb turns right through the gap between C_b3 and C_damp to the R_b3 header.
pin en metal2 -6.0 169.5 -5.5 170.5
rect metal2 -6.0 52.8 -5.5 170.5
rect metal2 -6.0 52.8 [expr {$lowx + 0.13}] 53.2
rect metal2 [expr {$lowx - 0.13}] [expr {$lowy + 0.575}] [expr {$lowx + 0.13}] 53.2
pin enb metal2 -3.5 169.5 -3.0 170.5
rect metal2 -3.5 62.3 -3.0 170.5
rect metal2 -3.5 62.3 [expr {$headx + 0.2}] 62.8

# bridge enb over the en line on Metal3 to the upper switch's gate
set bridge [expr {$highy + 1.5}]
rect via2 -3.4 [expr {$bridge - 0.15}] -3.1 [expr {$bridge + 0.15}]
rect metal3 [expr {$highx - 0.25}] [expr {$bridge - 0.25}] -3.0 [expr {$bridge + 0.25}]
rect via2 [expr {$highx - 0.15}] [expr {$bridge - 0.15}] [expr {$highx + 0.15}] [expr {$bridge + 0.15}]
rect metal2 [expr {$highx - 0.25}] [expr {$highy + 0.9}] [expr {$highx + 0.25}] [expr {$bridge + 0.25}]
rect metal2 [expr {$highx - 0.115}] [expr {$highy + 0.575}] [expr {$highx + 0.115}] [expr {$highy + 1.0}]

# place R_vb on the base3 tap, above the array's head
# Everything past R_vb is cut off from base3 at RF, so only the 3 um link below it loads Q3's base.
set rvbx $tap
set rvby 111.0
place $rvb $rvbx $rvby

# join R_vb's lower end to the tap on Metal2
rect metal2 [expr {$rvbx - 0.5}] [expr {$top - 0.185}] [expr {$rvbx + 0.5}] [expr {$rvby - 1.855}]

# take R_vb's upper end up to C_vb's top plate on TopMetal1
rect metal2 [expr {$rvbx - 0.5}] [expr {$rvby + 1.855}] [expr {$rvbx + 0.5}] [expr {$rvby + 3.0}]
stack 2 6 [expr {$rvbx - 1.5}] [expr {$rvby + 2.5}] [expr {$rvbx + 1.5}] [expr {$rvby + 5.5}]
tag vbtop metal6 [expr {$rvbx - 1.5}] [expr {$rvby + 2.5}] [expr {$rvbx + 1.5}] 142.0
rect metal6 [expr {$rvbx - 1.5}] 139.0 [expr {$cvbx - 25.0}] 142.0

# tie R_vb's ring to the array's guard ring
rect metal1 [expr {$rvbx - 0.5}] [expr {$holdy + 29.91}] [expr {$rvbx + 0.5}] [expr {$rvby - 2.71}]

# place the bleeder beside the left end of the mid link, clear of the HBT rows
set blx 44.0
set bly 16.9
place $mbl $blx $bly

# join its drain to the mid link and its source to its ring
# The drain runs on the generator's narrow pad height, so that it adds little to mid.
rect metal2 [expr {$blx + 2.09}] [expr {$bly - 0.145}] [expr {[lindex $units 0] - 0.4}] [expr {$bly + 0.145}]
rect metal1 [expr {$blx - 2.78}] [expr {$bly - 0.105}] [expr {$blx - 2.04}] [expr {$bly + 0.105}]

# grow its drain's Metal1 and its unused source pad to the minimum areas
rect metal1 [expr {$blx + 2.12}] [expr {$bly - 0.3}] [expr {$blx + 2.44}] [expr {$bly + 0.3}]
rect metal2 [expr {$blx - 2.75}] [expr {$bly - 0.145}] [expr {$blx - 2.09}] [expr {$bly + 0.145}]

# tie its ring down to the ground rail, left of the Q2 base strap
rect metal1 39.9 [expr {$bly - 0.3}] [expr {$blx - 2.62}] [expr {$bly + 0.3}]
rect metal1 39.9 0.0 40.5 [expr {$bly + 0.3}]

# branch en over the vcc switch on Metal4 and run it down between C_b3 and Cc to the bleeder's gate
stack 2 4 -6.1 55.6 -5.4 56.4
rect metal4 -6.1 55.6 0.6 56.4
stack 2 4 -0.1 55.6 0.6 56.4
rect metal2 0.0 21.2 0.5 56.4
rect metal2 0.0 21.2 42.7 21.7
rect metal2 42.2 [expr {$bly + 0.225}] 42.7 21.7

# write the GDS by name from inside its folder, since a path would become the top cell's name
cd build/gds
gds write cascode_core

# write the abstract beside it, with every shape that is not a pin hidden under obstructions
cd ../lef
lef write cascode_core -hide
quit -noprompt
