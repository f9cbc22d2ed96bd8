# Common-base core layout

source [file join [file dirname [info script]] draw.tcl]

# read the kit HBT and make the generator devices
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set riso [magic::gencell_makecell sg13g2::rppd w 1.0 l 7.48 bar 0]
set rdrop [magic::gencell_makecell sg13g2::rppd w 1.0 l 1.48 bar 0]
set rtap [magic::gencell_makecell sg13g2::rppd w 1.0 l 7.0 bar 0]
# Draw R1 without its own guard ring, whose pSD sits 0.1 um from the EXTBlock that Magic writes (EXTB.c wants 0.31).
# The rppd rings tie the substrate instead.
set rone [magic::gencell_makecell sg13g2::rsil w 8.0 l 1.58 bar 0 guard 0]
# The dialog would clamp a cap_cmim at 30 um, but gencell_makecell draws 36.5 um as asked.
set cap [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5]
# Contact the header's gates on one side only and move its well ring 1 um further out, to land Via1 for enb there.
# Keep that step at 1 um: further out, the ring gets a ThickGateOx strip of its own, 0.84 um wide (TGO.f wants 0.86).
# The generator's own vias do not fit these 0.26 um strips, so the script draws them.
set header [magic::gencell_makecell sg13g2::sg13_hv_pmos w 20.0 l 0.4 nf 50 guard 1 topc 1 botc 0 conn_gates 1 \
    viasrc 0 viadrn 0 viagate 0 set_y_to_guard 1.0]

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

# join R1, R_tap, C_dec1's top plate and R_drop on the drop bus
tag drop metal2 50.0 42.5 78.205 44.0
stack 2 6 50.0 41.8 62.0 44.0
rect metal6 50.0 39.5 62.0 41.8
rect metal2 51.07 44.0 58.93 51.655

# take lp1 from R1 up to the top edge
rect metal2 51.07 53.345 58.93 54.7
stack 2 7 51.07 54.7 58.93 57.7
pin lp1 metal7 51.07 54.7 58.93 57.7

# tie R_tap and every guard ring to the ground rail
pin gnd metal1 41.4 56.7 79.5 57.7
rect metal2 74.66 50.525 75.66 57.7
rect metal1 76.14 51.045 76.3 56.7
rect via1 74.76 56.8 75.56 57.6
rect metal1 41.4 55.8 43.7 56.7

# bring each bottom plate down to a TopMetal2 pin on the bottom edge
foreach {name x} [list gnd_b1 $cbx gnd_dec1 $cdecx] {
    rect metal5 [expr {$x - 4.0}] 0.0 [expr {$x + 4.0}] 4.0
    stack 5 7 [expr {$x - 4.0}] 0.0 [expr {$x + 4.0}] 2.4
    pin $name metal7 [expr {$x - 4.0}] 0.0 [expr {$x + 4.0}] 2.4
}

# place the header in a column right of R_tap, turned so that its fingers run across, and R_drop above it
# Even strips from the top are the source (vcc), odd strips the drain (feed1).
set headx 89.5
set heady 21.3
place $header $headx $heady 90
set dropx 79.0
set dropy 44.6
place $rdrop $dropx $dropy 90

# land Via1 along every source and drain strip
for {set strip 0} {$strip <= 50} {incr strip} {
    set y [expr {$heady + 19.5 - 0.78 * $strip}]
    rect via1 [expr {$headx - 9.925}] [expr {$y - 0.1}] [expr {$headx + 9.735}] [expr {$y + 0.1}]
    rect metal2 [expr {$headx - 10.025}] [expr {$y - 0.13}] [expr {$headx + 9.785}] [expr {$y + 0.13}]
}

# collect the drains on a Metal3 sheet over the left half and the sources over the right half
for {set strip 0} {$strip <= 50} {incr strip} {
    set y [expr {$heady + 19.5 - 0.78 * $strip}]
    if {$strip % 2 == 0} {
        rect via2 [expr {$headx + 0.6}] [expr {$y - 0.1}] [expr {$headx + 9.635}] [expr {$y + 0.1}]
    } else {
        rect via2 [expr {$headx - 9.925}] [expr {$y - 0.1}] [expr {$headx - 0.6}] [expr {$y + 0.1}]
    }
}
set sheetlow [expr {$heady - 19.63}]
set sheethigh [expr {$heady + 19.63}]
rect metal3 [expr {$headx - 10.025}] $sheetlow [expr {$headx - 0.5}] $sheethigh
rect metal3 [expr {$headx + 0.5}] $sheetlow [expr {$headx + 9.835}] $sheethigh

# join R_drop's lower end to the drop bus
rect metal2 77.0 44.0 78.205 [expr {$dropy + 0.43}]

# bring feed1 from R_drop's upper end down onto the drain sheet
rect metal2 79.795 [expr {$dropy - 0.43}] 81.0 [expr {$dropy + 0.43}]
stack 2 3 81.0 [expr {$dropy - 1.0}] 84.0 [expr {$dropy + 1.0}]
tag feed1 metal3 81.0 [expr {$sheethigh - 0.2}] 84.0 [expr {$dropy - 1.0}]

# tie the well ring to the source sheet and take vcc up to the top edge
stack 1 3 [expr {$headx + 1.0}] [expr {$heady + 19.93}] [expr {$headx + 9.0}] [expr {$heady + 21.2}]
rect metal3 [expr {$headx + 1.0}] $sheethigh [expr {$headx + 9.0}] 57.7
pin vcc metal3 [expr {$headx + 1.0}] 56.7 [expr {$headx + 9.0}] 57.7

# tie R_drop's guard ring to the ground rail
rect metal1 78.5 [expr {$dropy + 1.0}] 79.5 56.7

# take the gate bar out through Via1 and down to enb on the bottom edge
set gatex [expr {$headx + 10.045}]
rect metal1 $gatex [expr {$heady - 19.6}] [expr {$gatex + 0.855}] [expr {$heady - 17.6}]
rect via1 [expr {$gatex + 0.155}] [expr {$heady - 19.45}] [expr {$gatex + 0.7}] [expr {$heady - 17.75}]
rect metal2 $gatex 1.0 [expr {$gatex + 0.855}] [expr {$heady - 17.6}]
pin enb metal2 $gatex 0.0 [expr {$gatex + 0.855}] 1.0

# write the GDS by name from inside its folder, since a path would become the top cell's name
cd build/gds
gds write cb_core

# write the abstract beside it, with everything but the pins hidden
cd ../lef
lef write cb_core -hide
quit -noprompt
