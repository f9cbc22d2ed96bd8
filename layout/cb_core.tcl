# Common-base core layout

source [file join [file dirname [info script]] draw.tcl]

# read the kit HBT and make the generator devices
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set riso [magic::gencell_makecell sg13g2::rppd w 1.0 l 7.48 bar 0]
set rdrop [magic::gencell_makecell sg13g2::rppd w 1.0 l 1.52 bar 0]
set rtap [magic::gencell_makecell sg13g2::rppd w 1.0 l 7.0 bar 0]
# Draw R1 without its own guard ring, whose pSD sits 0.1 um from the EXTBlock that Magic writes (EXTB.c wants 0.31).
# The rppd rings tie the substrate instead.
set rone [magic::gencell_makecell sg13g2::rsil w 8.0 l 1.58 bar 0 guard 0]
# The dialog would clamp a cap_cmim at 30 um, but gencell_makecell draws 36.5 um as asked.
set cap [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5]

load cb_core

# place the two capacitors side by side along the bottom
set capy 22.3
set cbx 18.85
set cdecx 57.55
place $cap $cbx $capy
place $cap $cdecx $capy

# place the six Q1 units in one row above C_b1
set rowy 49.7
set pitch 6.7
set units {}
for {set index 0} {$index < 6} {incr index} {
    lappend units [expr {3.85 + $index * $pitch}]
}
foreach x $units {
    place npn13G2 $x $rowy
}
set first [lindex $units 0]
set last [lindex $units end]

# place the resistors above C_dec1
set isox 42.55
set isoy [expr {$rowy + 1.41}]
place $riso $isox $isoy
place $rdrop 46.5 44.447
place $rtap 75.16 46.965
place $rone 55.0 52.5

# join the six emitters on a Metal3 strap and take rfin out on the left
foreach x $units {
    rect metal2 [expr {$x - 0.925}] [expr {$rowy - 0.785}] [expr {$x + 0.925}] [expr {$rowy + 0.77}]
    rect via2 [expr {$x - 0.75}] [expr {$rowy - 0.6}] [expr {$x + 0.75}] [expr {$rowy + 0.6}]
}
rect metal3 0.0 [expr {$rowy - 1.5}] [expr {$last + 0.925}] [expr {$rowy + 1.5}]
stack 3 7 0.0 [expr {$rowy - 2.0}] 4.0 [expr {$rowy + 2.0}]
pin rfin metal7 0.0 [expr {$rowy - 2.0}] 4.0 [expr {$rowy + 2.0}]

# join the six collectors and take col out at the top
foreach x $units {
    rect metal1 [expr {$x - 0.5}] [expr {$rowy + 1.01}] [expr {$x + 0.5}] [expr {$rowy + 4.0}]
}
rect metal1 [expr {$first - 0.5}] [expr {$rowy + 4.0}] [expr {$last + 0.5}] [expr {$rowy + 5.0}]
stack 1 7 18.5 [expr {$rowy + 4.0}] 21.5 57.7
pin col metal7 18.5 54.7 21.5 57.7

# join the six bases and reach R_iso1 through Via1
foreach x $units {
    rect metal1 [expr {$x - 0.5}] [expr {$rowy - 4.0}] [expr {$x + 0.5}] [expr {$rowy - 1.26}]
}
tag base metal1 [expr {$first - 0.5}] [expr {$rowy - 5.0}] [expr {$isox + 0.5}] [expr {$rowy - 4.0}]
rect metal2 [expr {$isox - 0.5}] [expr {$rowy - 5.0}] [expr {$isox + 0.5}] [expr {$isoy - 3.795}]
rect via1 [expr {$isox - 0.4}] [expr {$rowy - 4.9}] [expr {$isox + 0.4}] [expr {$rowy - 4.1}]

# join C_b1's top plate to the base bus
stack 1 6 12.0 41.8 26.0 [expr {$rowy - 5.0}]
rect metal6 12.0 39.5 26.0 41.8

# take vb1 from R_iso1 up to the top edge
pin vb1 metal2 [expr {$isox - 0.43}] [expr {$isoy + 3.795}] [expr {$isox + 0.43}] 57.7

# join R1, R_drop, R_tap and C_dec1's top plate on the drop bus
tag drop metal2 45.0 42.5 75.6 44.0
stack 2 6 50.0 41.8 62.0 44.0
rect metal6 50.0 39.5 62.0 41.8
rect metal2 51.07 44.0 58.93 51.655

# take lp1 from R1 up to the top edge
rect metal2 51.07 53.345 58.93 54.7
stack 2 7 51.07 54.7 58.93 57.7
pin lp1 metal7 51.07 54.7 58.93 57.7

# take vcc from R_drop up to the top edge
pin vcc metal2 46.07 45.46 46.93 57.7

# tie R_tap and every guard ring to the ground rail
pin gnd metal1 41.4 56.7 76.4 57.7
rect metal2 74.66 50.525 75.66 57.7
rect metal1 76.14 51.045 76.3 56.7
rect via1 74.76 56.8 75.56 57.6
rect metal1 41.4 55.8 43.7 56.7
rect metal1 45.36 45.935 45.86 56.7

# bring each bottom plate down to a TopMetal2 pin on the bottom edge
foreach {name x} [list gnd_b1 $cbx gnd_dec1 $cdecx] {
    rect metal5 [expr {$x - 4.0}] 0.0 [expr {$x + 4.0}] 4.0
    stack 5 7 [expr {$x - 4.0}] 0.0 [expr {$x + 4.0}] 2.4
    pin $name metal7 [expr {$x - 4.0}] 0.0 [expr {$x + 4.0}] 2.4
}

# write the GDS by name from inside its folder, since a path would become the top cell's name
cd build/gds
gds write cb_core
quit -noprompt
