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
# Contact the header's gates on one side only and move its well ring 1 um further out, to land Via1 for enb1 there.
# Keep that step at 1 um: further out, the ring gets a ThickGateOx strip of its own, 0.84 um wide (TGO.f wants 0.86).
# The generator's own vias do not fit these 0.26 um strips, so the script draws them.
set header [magic::gencell_makecell sg13g2::sg13_hv_pmos w 20.0 l 0.4 nf 50 guard 1 topc 1 botc 0 conn_gates 1 \
    viasrc 0 viadrn 0 viagate 0 set_y_to_guard 1.0]
set blocking [magic::gencell_makecell sg13g2::cap_cmim w 11.5 l 11.5]
# Keep gate contacts at both ends of the gain-step MOS devices. With one end open, the generator puts the
# guard ring too close to the gate (pSD.i, pSD.j).
# Keep Metal2 off every strip that faces swd's drain, since Metal2 there puts over 1 fF of ground on swd.
# The generator calls the switch's middle strip the source, so viasrc sets the drain's Via1, here the middle fifth.
set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 6.0 l 0.13 nf 2 guard 1 conn_gates 1 viadrn 0 viasrc 20]
set keeper [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2.0 l 0.45 guard 1 viadrn 0]
set driverp [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1.0 l 0.45 guard 1]
set drivern [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 0.45 guard 1]
# Draw the seven divider bars as one array, so that they share a guard ring.
set divider [magic::gencell_makecell sg13g2::rppd w 0.5 l 40.0 nx 7 bar 0]

load cb_core

# set the top edge by C_BLK, which sits over Q1's collector strap
set top 65.2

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
# Stop the lower metals just above the collector strap, to keep col's capacitance down.
stack 1 6 18.5 [expr {$rowy + 4.0}] 21.5 [expr {$rowy + 5.7}]
stack 6 7 18.5 [expr {$rowy + 4.0}] 21.5 [expr {$rowy + 6.5}]
rect metal7 18.5 [expr {$rowy + 4.0}] 21.5 $top
pin col metal7 18.5 [expr {$top - 3.0}] 21.5 $top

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

# take vb1 from R_iso1 up to the top edge, over swg on Metal3
rect metal2 [expr {$isox - 0.43}] [expr {$isoy + 3.795}] [expr {$isox + 0.43}] 57.7
stack 2 3 [expr {$isox - 0.43}] 56.8 [expr {$isox + 0.43}] 57.7
rect metal3 [expr {$isox - 0.43}] 56.8 [expr {$isox + 0.43}] $top
pin vb1 metal3 [expr {$isox - 0.43}] [expr {$top - 1.0}] [expr {$isox + 0.43}] $top

# join R1, R_tap, C_dec1's top plate and R_drop on the drop bus
tag drop metal2 50.0 42.5 78.205 44.0
stack 2 6 50.0 41.8 62.0 44.0
rect metal6 50.0 39.5 62.0 41.8
rect metal2 51.07 44.0 58.93 51.655

# take lp1 from R1 up to the top edge
rect metal2 51.07 53.345 58.93 54.7
stack 2 7 51.07 54.7 58.93 57.7
rect metal7 51.07 57.7 58.93 $top
pin lp1 metal7 51.07 [expr {$top - 3.0}] 58.93 $top

# tie R_tap and every guard ring to the ground rail
rect metal1 24.97 56.2 79.5 56.86
rect metal2 74.66 50.525 75.66 56.86
rect metal1 76.14 51.045 76.3 56.7
rect via1 74.76 56.3 75.56 56.76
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
rect metal3 [expr {$headx + 1.0}] $sheethigh [expr {$headx + 9.0}] $top
pin vcc metal3 [expr {$headx + 1.0}] [expr {$top - 1.0}] [expr {$headx + 9.0}] $top

# tie R_drop's guard ring to the ground rail
rect metal1 78.5 [expr {$dropy + 1.0}] 79.5 56.7

# take the gate bar out through Via1 and down to enb1 on the bottom edge
set gatex [expr {$headx + 10.045}]
rect metal1 $gatex [expr {$heady - 19.6}] [expr {$gatex + 0.855}] [expr {$heady - 17.6}]
rect via1 [expr {$gatex + 0.155}] [expr {$heady - 19.45}] [expr {$gatex + 0.7}] [expr {$heady - 17.75}]
rect metal2 $gatex 1.0 [expr {$gatex + 0.855}] [expr {$heady - 17.6}]
pin enb1 metal2 $gatex 0.0 [expr {$gatex + 0.855}] 1.0

# place C_BLK over the collector strap, left of the col stack
# Its top plate, which has the smaller substrate parasitic, takes col. The bottom plate keeps 1.3 um clear of
# the emitter strap, which holds swd's coupling to rfin down.
set blockx 11.75
set blocky [expr {$top - 6.35}]
place $blocking $blockx $blocky
rect metal6 16.5 [expr {$rowy + 4.0}] 21.5 [expr {$rowy + 6.5}]

# place the switch right of the col stack, drain strip in the middle, gate contacts at both ends
# Offsets below follow the generator's cell, whose strips run half a finger width (3 um) either side of its centre.
set half 3.0
set switchx [expr {21.7 + $half + 0.77}]
set switchy 61.08
place $switch $switchx $switchy 90

# join both sources along their length to the guard ring
foreach side {-1 1} {
    set inner [expr {$switchy + $side * 0.38}]
    set outer [expr {$switchy + $side * 1.1}]
    rect metal1 [expr {$switchx - $half + 0.3}] [expr {min($inner, $outer)}] [expr {$switchx + $half - 0.3}] \
        [expr {max($inner, $outer)}]
}

# lift the drain at its middle onto Metal5 and take it left onto C_BLK's bottom plate and right to M_B
# Metal5 keeps swd as far as it can get from the switch's ground ties.
set keeperx 31.8
stack 2 5 [expr {$switchx - 0.2}] [expr {$switchy - 0.2}] [expr {$switchx + 0.2}] [expr {$switchy + 0.2}]
tag swd metal5 18.0 [expr {$switchy - 0.6}] [expr {$switchx + 0.2}] [expr {$switchy + 0.6}]
# Widen it under the col strap, where it screens col's TopMetal2 from the substrate as the old Metal3 route did.
rect metal5 18.0 [expr {$switchy - 1.0}] 21.5 [expr {$switchy + 1.0}]
rect metal5 $switchx [expr {$switchy - 0.2}] [expr {$keeperx - 0.85}] [expr {$switchy + 0.2}]

# take the switch's ground up to the top edge
set ringx [expr {$half + 0.67}]
rect metal1 [expr {$switchx - $ringx}] [expr {$switchy + 0.94}] [expr {$switchx + $ringx}] $top
pin gnd metal1 [expr {$switchx - $ringx}] [expr {$top - 1.0}] [expr {$switchx + $ringx}] $top

# tie the switch's ring down to the ground rail
rect metal1 [expr {$switchx - 0.5}] 56.2 [expr {$switchx + 0.5}] [expr {$switchy - 0.94}]

# place M_B right of the switch, turned so that its drain faces the switch's drain strip
place $keeper $keeperx $switchy 180
rect metal1 [expr {$keeperx + 0.265}] [expr {$switchy - 0.15}] [expr {$keeperx + 0.9}] [expr {$switchy + 0.15}]
rect metal2 [expr {$keeperx - 1.25}] [expr {$switchy - 0.2}] [expr {$keeperx - 0.315}] [expr {$switchy + 0.2}]
stack 2 5 [expr {$keeperx - 1.25}] [expr {$switchy - 0.2}] [expr {$keeperx - 0.85}] [expr {$switchy + 0.2}]

# lift M_B's gate and its ring onto Metal4 for gain_low and vg3
set lowy 63.6
rect metal2 [expr {$keeperx - 0.115}] [expr {$switchy + 1.075}] [expr {$keeperx + 0.115}] $lowy
stack 2 4 [expr {$keeperx - 0.3}] $lowy [expr {$keeperx + 0.3}] [expr {$lowy + 0.6}]
rect metal1 [expr {$keeperx + 0.845}] [expr {$switchy - 0.3}] [expr {$keeperx + 1.6}] [expr {$switchy + 0.3}]
stack 1 4 [expr {$keeperx + 1.0}] [expr {$switchy - 0.3}] [expr {$keeperx + 1.6}] [expr {$switchy + 0.3}]

# grow M_B's lower gate pad to the minimum area (M2.d)
rect metal2 [expr {$keeperx - 0.115}] [expr {$switchy - 2.0}] [expr {$keeperx + 0.115}] [expr {$switchy - 1.075}]

# place inverter D right of M_B, PMOS above NMOS, turned so that its drains face the switch
# It sits here to keep swg short, because wire capacitance at the switch's gate costs gain at 36 GHz.
# Its well (vgate) keeps 1.8 um from M_B's (vg3), as NW.b1 asks of wells on different nets.
set inverterx 37.2
set upper 62.9
set lower 58.1
place $driverp $inverterx $upper 180
place $drivern $inverterx $lower 180

# tie each source to its ring, the NMOS ring to the ground rail, and lift the PMOS ring onto Metal4 for vgate
rect metal1 [expr {$inverterx + 0.265}] [expr {$upper - 0.2}] [expr {$inverterx + 0.9}] [expr {$upper + 0.2}]
rect metal1 [expr {$inverterx + 0.265}] [expr {$lower - 0.15}] [expr {$inverterx + 0.9}] [expr {$lower + 0.15}]
rect metal1 [expr {$inverterx - 0.5}] 56.2 [expr {$inverterx + 0.5}] [expr {$lower - 0.76}]
rect metal1 [expr {$inverterx + 0.845}] [expr {$upper - 0.3}] [expr {$inverterx + 1.6}] [expr {$upper + 0.3}]
stack 1 4 [expr {$inverterx + 1.0}] [expr {$upper - 0.3}] [expr {$inverterx + 1.6}] [expr {$upper + 0.3}]

# grow the unused Metal2 pads to the minimum area (M2.d)
rect metal2 [expr {$inverterx - 0.115}] [expr {$upper + 0.575}] [expr {$inverterx + 0.115}] [expr {$upper + 1.5}]
rect metal2 [expr {$inverterx + 0.315}] [expr {$lower - 0.22}] [expr {$inverterx + 0.85}] [expr {$lower + 0.22}]
rect metal2 [expr {$inverterx - 0.115}] [expr {$lower - 1.0}] [expr {$inverterx + 0.115}] [expr {$lower - 0.325}]

# join the drains on a column left of the pair and the gates between them
rect metal2 [expr {$inverterx - 1.25}] [expr {$upper - 0.2}] [expr {$inverterx - 0.315}] [expr {$upper + 0.2}]
rect metal2 [expr {$inverterx - 1.25}] [expr {$lower - 0.2}] [expr {$inverterx - 0.95}] [expr {$upper + 0.2}]
rect metal2 [expr {$inverterx - 0.115}] [expr {$lower + 0.325}] [expr {$inverterx + 0.115}] [expr {$upper - 0.575}]

# run swg from the switch's gate contacts down and along below M_B to the drains
rect metal2 [expr {$switchx + $half + 0.075}] [expr {$switchy - 0.51}] [expr {$switchx + $half + 0.8}] [expr {$switchy + 0.51}]
rect metal2 [expr {$switchx + $half + 0.075}] [expr {$lower - 0.2}] [expr {$switchx + $half + 0.8}] [expr {$switchy - 0.51}]
tag swg metal2 [expr {$switchx + $half + 0.075}] [expr {$lower - 0.2}] [expr {$inverterx - 0.315}] [expr {$lower + 0.2}]

# place the gate-level divider under C_dec1, seven bars from feed1 at the bottom right to ground at the top left
# The MIM capacitors leave every layer below Metal5 free, so the divider takes no area of its own.
set dividerx 54.7
set dividery 36.0
place $divider $dividerx $dividery 90
set rows {}
for {set row 0} {$row < 7} {incr row} {
    lappend rows [expr {$dividery + (3 - $row) * 0.98}]
}
set west [expr {$dividerx - 20.24}]
set east [expr {$dividerx + 20.24}]

# chain the bars on Metal2 links between neighbouring heads
foreach {end first second} [list $west 6 5 $east 5 4 $west 4 3 $east 3 2 $west 2 1 $east 1 0] {
    rect metal2 [expr {$end - 0.185}] [expr {[lindex $rows $first] - 0.185}] [expr {$end + 0.185}] \
        [expr {[lindex $rows $second] + 0.185}]
}

# tie the top bar's west end to the guard ring, and the ring to the ground rail
set y [lindex $rows 0]
rect metal1 [expr {$dividerx - 20.95}] [expr {$y - 0.145}] [expr {$west + 0.145}] [expr {$y + 0.145}]
rect metal2 [expr {$west - 0.185}] [expr {$y - 0.185}] [expr {$west + 0.185}] [expr {$y + 0.4}]
rect metal1 44.4 [expr {$dividery + 3.67}] 45.0 56.5

# bring feed1 from the header's drain sheet to the bottom bar's east end
set y [lindex $rows 6]
rect metal2 [expr {$east - 0.185}] [expr {$y - 0.185}] [expr {$east + 0.9}] [expr {$y + 0.185}]
stack 2 3 [expr {$east + 0.3}] [expr {$y - 0.3}] [expr {$east + 0.9}] [expr {$y + 0.3}]
rect metal3 [expr {$east + 0.3}] [expr {$y - 0.3}] [expr {$headx - 9.5}] [expr {$y + 0.3}]

# place inverter I between R1 and R_tap, PMOS below NMOS
set columni 70.88
set pmosy 46.2
set nmosy 52.0
set x $columni
place $driverp $x $pmosy
place $drivern $x $nmosy

# tie each source to its ring, and the NMOS ring to the ground rail
rect metal1 [expr {$x - 0.9}] [expr {$pmosy - 0.2}] [expr {$x - 0.265}] [expr {$pmosy + 0.2}]
rect metal1 [expr {$x - 0.9}] [expr {$nmosy - 0.15}] [expr {$x - 0.265}] [expr {$nmosy + 0.15}]
rect metal1 [expr {$x - 0.5}] [expr {$nmosy + 0.76}] [expr {$x + 0.5}] 56.5

# grow the unused Metal2 pads to the minimum area (M2.d)
rect metal2 [expr {$x - 0.115}] [expr {$pmosy - 1.5}] [expr {$x + 0.115}] [expr {$pmosy - 0.575}]
rect metal2 [expr {$x - 0.85}] [expr {$nmosy - 0.22}] [expr {$x - 0.315}] [expr {$nmosy + 0.22}]
rect metal2 [expr {$x - 0.115}] [expr {$nmosy + 0.325}] [expr {$x + 0.115}] [expr {$nmosy + 1.0}]

# join the drains on a column right of the pair and the gates between them
rect metal2 [expr {$x + 0.315}] [expr {$pmosy - 0.2}] [expr {$x + 1.25}] [expr {$pmosy + 0.2}]
rect metal2 [expr {$x + 0.315}] [expr {$nmosy - 0.2}] [expr {$x + 1.25}] [expr {$nmosy + 0.2}]
rect metal2 [expr {$x + 0.95}] [expr {$pmosy - 0.2}] [expr {$x + 1.25}] [expr {$nmosy + 0.2}]
rect metal2 [expr {$x - 0.115}] [expr {$pmosy + 0.575}] [expr {$x + 0.115}] [expr {$nmosy - 0.325}]

# take vgate from the divider's tap up to inverter D's ring on Metal4
set tap [expr {([lindex $rows 5] + [lindex $rows 4]) / 2.0}]
set vgatex 64.0
stack 2 3 [expr {$east - 0.3}] [expr {$tap - 0.3}] [expr {$east + 0.3}] [expr {$tap + 0.3}]
tag vgate metal3 $vgatex [expr {$tap - 0.2}] [expr {$east + 0.3}] [expr {$tap + 0.2}]
rect metal3 $vgatex [expr {$tap - 0.2}] [expr {$vgatex + 0.6}] [expr {$pmosy - 1.15}]
stack 3 4 $vgatex [expr {$pmosy - 1.85}] [expr {$vgatex + 0.6}] [expr {$pmosy - 1.15}]
rect metal4 $vgatex [expr {$pmosy - 1.85}] [expr {$vgatex + 0.6}] [expr {$upper + 0.3}]
rect metal4 [expr {$inverterx + 1.0}] [expr {$upper - 0.3}] [expr {$vgatex + 0.6}] [expr {$upper + 0.3}]

# take vg3 from the divider's west end up beside the HBT row to M_B's ring on Metal4
set y [expr {([lindex $rows 4] + [lindex $rows 3]) / 2.0}]
stack 2 4 [expr {$west - 0.3}] [expr {$y - 0.3}] [expr {$west + 0.3}] [expr {$y + 0.3}]
tag vg3 metal4 [expr {$west - 0.3}] [expr {$y - 0.3}] 41.5 [expr {$y + 0.3}]
rect metal4 40.9 [expr {$y - 0.3}] 41.5 55.9
rect metal4 [expr {$keeperx + 1.0}] 55.3 41.5 55.9
rect metal4 [expr {$keeperx + 1.0}] 55.3 [expr {$keeperx + 1.6}] [expr {$switchy + 0.3}]

# bring vcc from the header's source column to inverter I's source and ring on Metal4
set vccx [expr {$headx + 1.0}]
rect metal1 [expr {$columni - 0.5}] [expr {$pmosy - 1.85}] [expr {$columni + 1.4}] [expr {$pmosy - 1.01}]
stack 1 4 [expr {$columni + 0.6}] [expr {$pmosy - 1.85}] [expr {$columni + 1.4}] [expr {$pmosy - 1.15}]
rect metal4 [expr {$columni + 0.6}] [expr {$pmosy - 1.85}] [expr {$vccx + 1.0}] [expr {$pmosy - 1.15}]
stack 3 4 $vccx [expr {$pmosy - 1.85}] [expr {$vccx + 1.0}] [expr {$pmosy - 1.15}]

# join inverter I's drains to inverter D's gates, under lp1's stack and across vb1 below its Metal3
set glby 54.0
stack 2 3 [expr {$columni + 0.9}] 49.0 [expr {$columni + 1.3}] 49.4
rect metal3 [expr {$columni + 0.9}] 49.0 [expr {$columni + 1.3}] [expr {$glby + 0.4}]
tag glb metal3 40.0 $glby [expr {$columni + 1.3}] [expr {$glby + 0.4}]
rect metal3 40.0 $glby 40.4 60.3
rect metal3 [expr {$inverterx - 0.2}] 59.9 40.4 60.3
stack 2 3 [expr {$inverterx - 0.2}] 59.9 [expr {$inverterx + 0.2}] 60.3

# take gain_low from the bottom edge beside enb1, up the gap right of C_dec1, to inverter I's gates
set lowx 76.45
rect metal2 $lowx 1.0 [expr {$lowx + 0.855}] 42.2
pin gain_low metal2 $lowx 0.0 [expr {$lowx + 0.855}] 1.0
stack 2 3 $lowx 41.3 [expr {$lowx + 0.855}] 42.2
rect metal3 $lowx 41.3 [expr {$lowx + 0.855}] 48.4
set risex 67.5
rect metal3 $risex 48.0 [expr {$lowx + 0.855}] 48.4
stack 2 3 [expr {$columni - 0.2}] 48.0 [expr {$columni + 0.2}] 48.4

# run gain_low up between inverters D and I and across to M_B's gate on Metal4
stack 3 4 $risex 47.9 [expr {$risex + 0.6}] 48.5
rect metal4 $risex 47.9 [expr {$risex + 0.6}] [expr {$lowy + 0.6}]
rect metal4 [expr {$keeperx - 0.3}] $lowy [expr {$risex + 0.6}] [expr {$lowy + 0.6}]

# write the GDS by name from inside its folder, since a path would become the top cell's name
cd build/gds
gds write cb_core

# write the abstract beside it, with everything but the pins hidden
cd ../lef
lef write cb_core -hide
quit -noprompt
