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
set cout [magic::gencell_makecell sg13g2::cap_cmim w 5.5 l 5.5]
set cb3 [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5]
set cdec2 [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5]
set cdamp [magic::gencell_makecell sg13g2::cap_cmim w 63.2 l 63.2]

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

# join R2, R_b3 and C_dec2 on the vcc rail
pin vcc metal3 44.0 57.0 121.0 60.0
rect metal2 111.0 47.845 113.0 60.0
rect via2 111.1 57.1 112.9 59.9
rect metal2 45.5 50.0 46.5 60.0
rect via2 45.6 57.1 46.4 59.9
rect metal6 85.0 57.0 89.0 65.0
stack 3 6 85.0 57.0 89.0 60.0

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
rect metal1 -3.52 0.0 -2.52 42.0
rect metal1 -3.52 0.0 45.0 1.0
rect metal1 46.5 0.0 47.5 2.7
rect metal1 119.5 0.0 120.5 111.0
rect metal1 44.0 55.0 120.5 56.0
rect metal1 45.5 50.8 46.5 56.0
rect metal1 111.5 48.7 112.5 56.0
rect metal1 99.5 110.0 120.5 111.0

# write the GDS by name from inside its folder, since a path would become the top cell's name
cd build/gds
gds write cascode_core
quit -noprompt
