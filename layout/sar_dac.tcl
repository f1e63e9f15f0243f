# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sar_dac.tcl
# Writes build/layout/sar_dac.gds. Units are um on the 5 nm grid.

gds readonly true
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
cellname rename (UNNAMED) sar_dac
load sar_dac

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hole {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Place a kit device with its lower left corner at x, y.
proc device {kind name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$kind $name {*}$args
}

# ARRAY GRID
# Grid columns 0 and 13 and grid rows 0 and 9 hold the dummy ring. Core column c sits in grid column c + 1.
set unit 4.9
set bridge_l 5.425               ;# centres the LSB-array weight over the corners of the extracted array
set unit32_l 4.925              ;# the weight-32 unit read 0.5 % light in the extraction at every corner
set sampled_bit 6               ;# its plates sample the input, on net BOTS of each side

proc bottom_net {side bit} {
    global sampled_bit
    return [expr {$bit == $sampled_bit ? "BOTS$side" : "BOT$side$bit"}]
}
set pitch_x 8.0
set pitch_y 7.6
set plate 6.1                   ;# unit MIM plus 0.6 Metal5 enclosure
set top_gap 11.4                ;# core top row to the top ring row: bridge taps and top-plate landings
set centre_x 1.6                ;# wider gaps at the array centre, where the TOPN TopMetal1 jumper passes
set centre_y 1.9
set columns 14
set rows 10

proc px {g} {
    global pitch_x centre_x
    return [expr {$g * $pitch_x + ($g >= 7 ? $centre_x : 0)}]
}
proc py {q} {
    global pitch_y top_gap centre_y
    if {$q < 9} { return [expr {$q * $pitch_y + ($q >= 5 ? $centre_y : 0)}] }
    return [expr {8 * $pitch_y + $centre_y + $top_gap}]
}
set right [expr {[px 13] + $plate}]
set top [expr {[py 9] + $plate}]

# Mirror image about the vertical centre line
proc mx {x} { global right; return [expr {$right - $x}] }
proc rect_mirrored {layer x1 y1 x2 y2} { rect $layer [mx $x2] $y1 [mx $x1] $y2 }

# Core columns 4 to 7 hold both top-plate arrays, the others the LSB arrays, one net a column.
set column_net {LSBN LSBP LSBN LSBP TOP TOP TOP TOP LSBP LSBN LSBP LSBN}

# COMMON-CENTROID ASSIGNMENT
# Slot (c, r) pairs with (11 - c, 7 - r), so every pair of equal units shares the array centre.
proc place_pair {c r net} {
    global slot
    set slot($c,$r) $net
    set slot([expr {11 - $c}],[expr {7 - $r}]) $net
}

# Top-plate arrays in 2 x 4 blocks: TOPP upper left and lower right, TOPN upper right and lower left.
# Each LSBP column beside the blocks faces four rows of each top plate, so the coupling from a top plate
# to LSBP adds equally to both plates and cancels in the differential weight.
# Upper-left block of TOPP: column, row, bit. The bridge sits at the top-left corner next to an LSBP
# column; its mirror holds the weight-32 unit. TOPN is the left-right mirror image. The weight-64 units
# sample the input, so their net is BOTS.
set top_primary {4 7 B  4 6 8  4 5 7  4 4 8  5 7 8  5 6 6  5 5 8  5 4 7}
foreach {c r bit} $top_primary {
    set mc [expr {11 - $c}]
    set mr [expr {7 - $r}]
    foreach {side sc} [list P $c N $mc] {
        set sm [expr {11 - $sc}]
        if {$bit eq "B"} {
            set slot($sc,$r) BRIDGE$side
            set slot($sm,$mr) BOT${side}5
        } else {
            set slot($sc,$r) [bottom_net $side $bit]
            set slot($sm,$mr) [bottom_net $side $bit]
        }
    }
}

# LSB columns: 16 pairs for 16, 8, 4, 2, 1 units and the terminating unit
proc fill_lsb {primary side} {
    global slot
    for {set k 0} {$k < 16} {incr k} {
        set c [lindex $primary [expr {$k / 8}]]
        set r [expr {$k % 8}]
        if {$k % 2 == 0} { set bit 4 } elseif {$k % 4 == 1} { set bit 3 } elseif {$k % 8 == 3} { set bit 2 } \
            elseif {$k == 7} { set bit 1 } else { set bit 0 }
        place_pair $c $r BOT$side$bit
    }
    set slot([lindex $primary 1],7) BOT${side}0
    set slot([expr {11 - [lindex $primary 1]}],0) VREF
}
fill_lsb {3 1} P
fill_lsb {2 0} N

# CAPACITOR UNITS
set index 0
for {set c 0} {$c < 12} {incr c} {
    for {set r 0} {$r < 8} {incr r} {
        set x [px [expr {$c + 1}]]
        set y [py [expr {$r + 1}]]
        set length $unit
        if {[string match BRIDGE* $slot($c,$r)]} { set length $bridge_l }
        if {[regexp {^BOT[PN]5$} $slot($c,$r)]} { set length $unit32_l }
        device cap_cmim C[incr index] $x $y w $unit l $length guard 0
        # Each bottom plate is widened to 0.5 um from the next unit in its row and 0.4 um in its column, so
        # the fringe of the TopMetal1 pads ends on the unit's own bottom plate rather than on the substrate.
        rect m5 [expr {$x - 0.7}] [expr {$y - 0.55}] [expr {$x + $plate + 0.7}] [expr {$y + $length + 1.2 + 0.55}]
    }
}

# Dummy ring: its Metal5 plates and TopMetal1 tops are one VSS ring, tied to the Metal4 shield.
set ring {}
for {set g 0} {$g < $columns} {incr g} { lappend ring [list $g 0] [list $g 9] }
for {set q 1} {$q < 9} {incr q} { lappend ring [list 0 $q] [list 13 $q] }
foreach cell $ring {
    lassign $cell g q
    device cap_cmim D[incr index] [px $g] [py $q] w $unit l $unit guard 0
}

rect m5 0 0 $right [expr {$plate + 0.55}]
rect m5 0 [py 9] $right $top
rect m5 0 0 [expr {$plate + 0.7}] $top
rect m5 [expr {[px 13] - 0.7}] 0 $right $top
rect m6 0.8 0.8 [expr {$right - 0.8}] [expr {$plate - 0.8}]
rect m6 0.8 [expr {[py 9] + 0.8}] [expr {$right - 0.8}] [expr {$top - 0.8}]
rect m6 0.8 0.8 [expr {$plate - 0.8}] [expr {$top - 0.8}]
rect m6 [expr {[px 13] + 0.8}] 0.8 [expr {$right - 0.8}] [expr {$top - 0.8}]

# The top-plate risers cross the top ring row in the gaps after grid columns 5 and 7.
set exit_gaps {5 7}

# TopVia1 and Via4 in the ring gaps, clear of the MIM contacts
for {set g 0} {$g < $columns - 1} {incr g} {
    set x [expr {[px $g] + $plate + 0.64}]
    foreach q {0 9} {
        if {$q == 9 && $g in $exit_gaps} continue
        set y [py $q]
        rect via5 $x [expr {$y + 1.5}] [expr {$x + 0.62}] [expr {$y + 2.12}]
        rect via4 [expr {$x + 0.11}] [expr {$y + 4.0}] [expr {$x + 0.51}] [expr {$y + 4.4}]
    }
}
for {set q 0} {$q < 9} {incr q} {
    set y [expr {[py $q] + $plate + ([py [expr {$q + 1}]] - [py $q] - $plate - 0.62) / 2.0}]
    foreach g {0 13} {
        set x [px $g]
        rect via5 [expr {$x + 1.5}] $y [expr {$x + 2.12}] [expr {$y + 0.62}]
        rect via4 [expr {$x + 4.0}] [expr {$y + 0.11}] [expr {$x + 4.4}] [expr {$y + 0.51}]
    }
}

# SHIELD
# Metal4 on VSS under the LSB columns and the ring keeps the LSB strips away from the bottom-plate tracks.
rect m4 0 0 $right $top
# No bottom-plate line runs under the top gap, so it stays open to keep the risers' load low.
hole m4 [expr {$plate + 0.6}] [expr {[py 8] + $plate}] [expr {[px 13] - 0.6}] [py 9]
# The top-plate blocks carry only their own tracks, under their Metal5 plates, so they need no shield.
hole m4 [expr {[px 4] + $plate}] [expr {$plate + 0.3}] [expr {[px 9] - 0.6}] [expr {[py 8] + $plate}]

# BOTTOM-PLATE TAPS AND TRACKS
# Each unit's plate leaves through a Metal5 tab, Via4, a Metal4 pad in a shield hole and Via3 to a Metal3
# stub, which lands on its net's Metal2 track under the neighbouring column. Tracks run down to the buses.
# The LSB columns west of the blocks tap west, every other column east, so no LSB track runs under a
# top-plate block.
set track_pitch 0.6
set bottom_nets {BOTP8 BOTP7 BOTSP BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0
    BOTN8 BOTN7 BOTSN BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0 VREF}
set bus_top -2.0
set bus_pitch 0.8
foreach net $bottom_nets {
    set bus_y($net) [expr {$bus_top - $bus_pitch * [lsearch $bottom_nets $net]}]
}
set bus_bottom [expr {$bus_top - $bus_pitch * ([llength $bottom_nets] - 1)}]
set tracks {}

for {set c 0} {$c < 12} {incr c} {
    set x [px [expr {$c + 1}]]
    set west [expr {$c <= 3}]
    set nets {}
    for {set r 0} {$r < 8} {incr r} {
        set net $slot($c,$r)
        if {[string match BRIDGE* $net]} continue
        if {$net ni $nets} { lappend nets $net }
        set k [lsearch $nets $net]
        set y [py [expr {$r + 1}]]
        if {$west} {
            set tx [expr {$x - 1.9 - $track_pitch * $k}]
            rect m5 [expr {$x - 0.9}] [expr {$y + 0.4}] $x [expr {$y + 1.0}]
            hole m4 [expr {$x - 1.95}] [expr {$y - 0.1}] [expr {$x + 0.25}] [expr {$y + 1.5}]
            rect via4 [expr {$x - 0.75}] [expr {$y + 0.5}] [expr {$x - 0.35}] [expr {$y + 0.9}]
            rect m4 [expr {$x - 1.35}] [expr {$y + 0.5}] [expr {$x - 0.35}] [expr {$y + 0.9}]
            rect via3 [expr {$x - 1.35}] [expr {$y + 0.5}] [expr {$x - 0.95}] [expr {$y + 0.9}]
            rect m3 $tx [expr {$y + 0.5}] [expr {$x - 0.95}] [expr {$y + 0.9}]
        } else {
            set tx [expr {[px [expr {$c + 2}]] - 0.3 + $track_pitch * $k}]
            rect m5 [expr {$x + $plate}] [expr {$y + 0.4}] [expr {$x + 7.0}] [expr {$y + 1.0}]
            hole m4 [expr {$x + 5.85}] [expr {$y - 0.1}] [expr {$x + 8.05}] [expr {$y + 1.5}]
            rect via4 [expr {$x + 6.45}] [expr {$y + 0.5}] [expr {$x + 6.85}] [expr {$y + 0.9}]
            rect m4 [expr {$x + 6.45}] [expr {$y + 0.5}] [expr {$x + 7.45}] [expr {$y + 0.9}]
            rect via3 [expr {$x + 7.05}] [expr {$y + 0.5}] [expr {$x + 7.45}] [expr {$y + 0.9}]
            rect m3 [expr {$x + 7.05}] [expr {$y + 0.5}] [expr {$tx + 0.3}] [expr {$y + 0.9}]
        }
        rect via2 $tx [expr {$y + 0.55}] [expr {$tx + 0.3}] [expr {$y + 0.85}]
        set track_top($c,$net) [expr {$y + 0.85}]
        set track_x($c,$net) $tx
    }
    foreach net $nets {
        set tx $track_x($c,$net)
        set yb $bus_y($net)
        rect m2 $tx $yb [expr {$tx + 0.3}] $track_top($c,$net)
        rect via2 $tx [expr {$yb + 0.05}] [expr {$tx + 0.3}] [expr {$yb + 0.35}]
        lappend tracks [list $net $tx]
    }
}

# LSB STRIPS
# One TopMetal1 strip over each LSB column joins its MIM contacts and ends in a TopVia2 landing.
set strip_top [expr {[py 8] + 10.4}]
for {set c 0} {$c < 12} {incr c} {
    if {[lindex $column_net $c] eq "TOP"} continue
    set x [px [expr {$c + 1}]]
    rect m6 [expr {$x + 0.8}] [expr {[py 1] + 0.8}] [expr {$x + 5.3}] $strip_top
    rect via6 [expr {$x + 1.95}] [expr {[py 8] + 8.0}] [expr {$x + 4.15}] [expr {[py 8] + 10.2}]
}

# TOP-PLATE BLOCKS
# The kit's MIM cell carries its own TopMetal1 pad. Links join the pads of a block down its columns, over
# the east part of each row gap, clear of the tracks under the west part.
foreach {c r0 r1} {4 4 7  5 4 7  6 0 3  7 0 3  4 0 3  5 0 3  6 4 7  7 4 7} {
    set x [px [expr {$c + 1}]]
    for {set r $r0} {$r < $r1} {incr r} {
        rect m6 [expr {$x + 3.66}] [expr {[py [expr {$r + 1}]] + 5.0}] [expr {$x + 5.3}] \
            [expr {[py [expr {$r + 2}]] + 1.1}]
    }
}
# One link across the column gap of each block
foreach {c r} {4 5  6 2  4 2  6 5} {
    set xa [px [expr {$c + 1}]]
    set xb [px [expr {$c + 2}]]
    set y [py [expr {$r + 1}]]
    rect m6 [expr {$xa + 5.0}] [expr {$y + 1.5}] [expr {$xb + 1.1}] [expr {$y + 4.5}]
}

# Centre crossing: TOPN joins its blocks on TopMetal1 through the widened gaps, TOPP on TopMetal2 above it.
set x5 [px 6]
set x6 [px 7]
set y3 [py 4]
set y4 [py 5]
set xc [expr {($x5 + 5.3 + $x6 + 0.8) / 2.0}]
set yc [expr {($y3 + 5.3 + $y4 + 0.8) / 2.0}]
set w2 0.82
rect m6 [expr {$x5 + 3.66}] [expr {$y3 + 5.0}] [expr {$x5 + 5.3}] [expr {$yc + $w2}]
rect m6 [expr {$x5 + 3.66}] [expr {$yc - $w2}] [expr {$xc + $w2}] [expr {$yc + $w2}]
rect m6 [expr {$xc - $w2}] [expr {$yc - $w2}] [expr {$xc + $w2}] [expr {$y4 + 2.44}]
rect m6 [expr {$xc - $w2}] [expr {$y4 + 0.8}] [expr {$x6 + 1.5}] [expr {$y4 + 2.44}]
rect via6 [expr {$x5 + 3.4}] [expr {$y4 + 0.8}] [expr {$x5 + 5.3}] [expr {$y4 + 2.7}]
rect via6 [expr {$x6 + 0.8}] [expr {$y3 + 3.4}] [expr {$x6 + 2.7}] [expr {$y3 + 5.3}]
rect m7 [expr {$x5 + 3.4}] [expr {$y3 + 3.1}] [expr {$x6 + 2.7}] [expr {$y4 + 2.7}]

# Bridge bottom plates: a Metal5 tap to TopVia1 under the nearest strip of the own LSB node
set y [py 8]
set xb [px 5]
set xl [px 4]
rect m5 $xb [expr {$y + 6.0}] [expr {$xb + 0.6}] [expr {$y + 8.0}]
rect m5 [expr {$xl + 1.5}] [expr {$y + 7.0}] [expr {$xb + 0.6}] [expr {$y + 8.0}]
rect via5 [expr {$xl + 2.74}] [expr {$y + 7.19}] [expr {$xl + 3.36}] [expr {$y + 7.81}]
set xb [px 8]
set xr [px 10]
rect m5 [expr {$xb + $plate - 0.6}] [expr {$y + 6.0}] [expr {$xb + $plate}] [expr {$y + 8.0}]
rect m5 [expr {$xb + $plate - 0.6}] [expr {$y + 7.0}] [expr {$xr + 4.6}] [expr {$y + 8.0}]
rect via5 [expr {$xr + 2.74}] [expr {$y + 7.19}] [expr {$xr + 3.36}] [expr {$y + 7.81}]

# TOP-PLATE EXITS
# Each top plate leaves its upper block on TopMetal1 and crosses the ring on TopMetal2 where the ring's
# TopMetal1, Metal5 and Metal4 are cut, so the riser sees no VSS plate below it.
# A 1 um strip of Metal5 and Metal4 at the outer edge of the ring keeps the ring in one piece.
set pin_top [expr {$top + 2.0}]
set xr [expr {[px 5] + $plate - 0.05}]
foreach {draw side} {rect P rect_mirrored N} {
    $draw m6 [expr {[px 5] + 0.8}] [expr {[py 8] + 4.8}] [expr {[px 6] + 2.5}] [expr {[py 8] + 7.6}]
    $draw via6 [expr {$xr + 0.05}] [expr {[py 8] + 5.6}] [expr {$xr + 1.95}] [expr {[py 8] + 7.5}]
    $draw m7 $xr [expr {[py 8] + 5.5}] [expr {$xr + 2.0}] $pin_top
}
foreach g $exit_gaps {
    hole m6 [expr {[px $g] + 5.3}] [expr {[py 9] + 0.8}] [expr {[px [expr {$g + 1}]] + 0.8}] [expr {$top - 0.8}]
    hole m5 [expr {[px $g] + $plate}] [py 9] [px [expr {$g + 1}]] [expr {$top - 1.0}]
    hole m4 [expr {[px $g] + $plate - 0.5}] [py 9] [expr {[px [expr {$g + 1}]] + 0.5}] [expr {$top - 1.0}]
}
pin TOPP m7 $xr [expr {$pin_top - 2.0}] [expr {$xr + 2.0}] $pin_top
pin TOPN m7 [mx [expr {$xr + 2.0}]] [expr {$pin_top - 2.0}] [mx $xr] $pin_top

# LSB CONNECTORS
# TopMetal2 risers cross the ring; LSBP joins on a TopMetal1 bar, LSBN on a TopMetal2 bar above it.
set level(LSBP) [expr {$pin_top + 4.6}]
set level(LSBN) [expr {$level(LSBP) + 5.0}]
array set span {LSBP {1 10} LSBN {0 11}}
foreach net {LSBP LSBN} {
    for {set c 0} {$c < 12} {incr c} {
        if {[lindex $column_net $c] ne $net} continue
        set x [px [expr {$c + 1}]]
        rect m7 [expr {$x + 1.85}] [expr {[py 8] + 8.0}] [expr {$x + 4.25}] [expr {$level($net) + 2.4}]
        if {$net ne "LSBN"} {
            rect via6 [expr {$x + 1.95}] [expr {$level($net) + 0.1}] [expr {$x + 4.15}] [expr {$level($net) + 2.3}]
        }
    }
    set x1 [expr {[px [expr {[lindex $span($net) 0] + 1}]] + 1.85}]
    set x2 [expr {[px [expr {[lindex $span($net) 1] + 1}]] + 4.25}]
    set layer [expr {$net eq "LSBN" ? "m7" : "m6"}]
    rect $layer $x1 $level($net) $x2 [expr {$level($net) + 2.4}]
    pin $net $layer $x1 $level($net) [expr {$x1 + 2.4}] [expr {$level($net) + 2.4}]
}

# BUSES
set bus_left -3.0
set bus_right [expr {$right + 1.0}]
foreach net $bottom_nets {
    rect m3 $bus_left $bus_y($net) $bus_right [expr {$bus_y($net) + 0.4}]
}
pin BOTSP m3 $bus_left $bus_y(BOTSP) [expr {$bus_left + 0.4}] [expr {$bus_y(BOTSP) + 0.4}]
pin BOTSN m3 $bus_left $bus_y(BOTSN) [expr {$bus_left + 0.4}] [expr {$bus_y(BOTSN) + 0.4}]

# DRIVERS
# The gated weight-64 driver: MN1 (D) and MN2 (EN) in series to VSS, MP1 (D) and MP2 (ENB) in series to
# VREF, each device with two 1 um (NMOS) or 2 um (PMOS) fingers. Every other driver is an inverter of one
# 1 um NMOS and one 2 um PMOS finger, with OUT in the same place.
set drv_pitch 6.0
set drv_x0 1.0
set drv_y0 [expr {$bus_bottom - 10.0}]
set drivers {P8 P7 P6 P5 P4 P3 P2 P1 P0 N0 N1 N2 N3 N4 N5 N6 N7 N8}
set row_left [expr {$drv_x0 - 4.0}]
set row_right [expr {$drv_x0 + $drv_pitch * [llength $drivers] + 0.5}]

proc via1_at {x y} { rect via1 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}] }

proc gated_driver {x0 y0 side bit} {
    set xa [expr {$x0 + 1.5}]
    set xb [expr {$x0 + 3.3}]
    set yn [expr {$y0 + 2.1}]
    set yp [expr {$y0 + 4.96}]

    device sg13_lv_nmos MN1$side$bit [expr {$xa - 0.66}] [expr {$yn - 0.775}] w 1 l 0.13 nf 2 guard 0 topc 1 botc 0
    device sg13_lv_nmos MN2$side$bit [expr {$xb - 0.66}] [expr {$yn - 0.775}] w 1 l 0.13 nf 2 guard 0 topc 1 botc 0
    device sg13_lv_pmos MP1$side$bit [expr {$xa - 0.97}] [expr {$yp - 1.275}] w 2 l 0.13 nf 2 guard 0 topc 0 botc 1
    device sg13_lv_pmos MP2$side$bit [expr {$xb - 0.97}] [expr {$yp - 1.275}] w 2 l 0.13 nf 2 guard 0 topc 0 botc 1

    # series nodes
    rect m1 [expr {$xa - 0.64}] [expr {$yn - 0.95}] [expr {$xb + 0.64}] [expr {$yn - 0.75}]
    rect m1 [expr {$xa - 0.64}] [expr {$yp + 1.25}] [expr {$xb + 0.64}] [expr {$yp + 1.45}]
    foreach xc [list $xa $xb] {
        foreach dx {-0.51 0.51} {
            set xs [expr {$xc + $dx}]
            rect m1 [expr {$xs - 0.13}] [expr {$yn - 0.95}] [expr {$xs + 0.13}] [expr {$yn - 0.4}]
            rect m1 [expr {$xs - 0.13}] [expr {$yp + 0.9}] [expr {$xs + 0.13}] [expr {$yp + 1.45}]
        }
    }

    # The kit device already carries Via1 and Metal2 on every diffusion and gate contact.
    # D joins the MN1 and MP1 gates and leaves on Metal2
    rect m1 [expr {$xa - 0.47}] [expr {$yn + 0.52}] [expr {$xa + 0.47}] [expr {$yp - 1.02}]
    rect m2 [expr {$xa - 0.355}] [expr {$yn + 0.48}] [expr {$xa + 0.355}] [expr {$yp - 0.98}]
    rect m2 [expr {$x0 + 0.15}] [expr {$y0 + 3.1}] [expr {$xa - 0.3}] [expr {$y0 + 3.4}]
    rect m2 [expr {$x0 + 0.15}] [expr {$y0 - 1.0}] [expr {$x0 + 0.45}] [expr {$y0 + 3.4}]
    pin D$side$bit m2 [expr {$x0 + 0.15}] [expr {$y0 - 1.0}] [expr {$x0 + 0.45}] [expr {$y0 - 0.6}]

    # VSS and VREF from the middle diffusions of MN1 and MP1
    rect m2 [expr {$xa - 0.15}] [expr {$y0 + 0.45}] [expr {$xa + 0.15}] [expr {$yn - 0.3}]
    via1_at [expr {$xa - 0.13}] [expr {$y0 + 0.5}]
    rect m2 [expr {$xa - 0.15}] [expr {$yp + 0.7}] [expr {$xa + 0.15}] [expr {$y0 + 7.15}]
    via1_at [expr {$xa - 0.13}] [expr {$y0 + 6.84}]

    # OUT joins the middle diffusions of MN2 and MP2 on Metal3, clear of the gate contacts
    rect via2 [expr {$xb - 0.1}] [expr {$yn - 0.3}] [expr {$xb + 0.1}] [expr {$yn - 0.1}]
    rect via2 [expr {$xb - 0.1}] [expr {$yp + 0.5}] [expr {$xb + 0.1}] [expr {$yp + 0.7}]
    rect m3 [expr {$xb - 0.15}] [expr {$yn - 0.35}] [expr {$xb + 0.15}] [expr {$y0 + 8.45}]

    # EN and ENB gates
    rect m1 [expr {$xb - 0.47}] [expr {$yn + 0.52}] [expr {$x0 + 4.6}] [expr {$yn + 0.73}]
    rect m2 [expr {$xb - 0.355}] [expr {$yn + 0.48}] [expr {$xb + 0.355}] [expr {$yn + 0.77}]
    rect m1 [expr {$xb - 0.47}] [expr {$yp - 1.23}] [expr {$xb + 0.47}] [expr {$yp - 1.02}]
    rect m2 [expr {$xb - 0.355}] [expr {$yp - 1.27}] [expr {$x0 + 5.25}] [expr {$yp - 0.98}]
    rect m1 [expr {$x0 + 4.3}] [expr {$yn + 0.4}] [expr {$x0 + 4.7}] [expr {$yn + 0.85}]
    via1_at [expr {$x0 + 4.37}] [expr {$yn + 0.5}]
    rect m2 [expr {$x0 + 4.35}] [expr {$y0 - 2.6}] [expr {$x0 + 4.65}] [expr {$yn + 0.81}]
    rect m2 [expr {$x0 + 4.95}] [expr {$y0 - 3.4}] [expr {$x0 + 5.25}] [expr {$yp - 0.98}]
}

proc inverter {x0 y0 side bit} {
    set xc [expr {$x0 + 3.3}]
    set yn [expr {$y0 + 2.1}]
    set yp [expr {$y0 + 4.96}]

    device sg13_lv_nmos MN$side$bit [expr {$xc - 0.405}] [expr {$yn - 0.775}] w 1 l 0.13 nf 1 guard 0 topc 1 botc 0
    device sg13_lv_pmos MP$side$bit [expr {$xc - 0.715}] [expr {$yp - 1.275}] w 2 l 0.13 nf 1 guard 0 topc 0 botc 1

    # sources to the rails on Metal1
    rect m1 [expr {$xc - 0.385}] [expr {$y0 + 0.4}] [expr {$xc - 0.125}] $yn
    rect m1 [expr {$xc - 0.385}] $yp [expr {$xc - 0.125}] [expr {$y0 + 7.0}]

    # D joins both gate contacts and leaves on Metal2
    rect m1 [expr {$xc - 0.215}] [expr {$yn + 0.52}] [expr {$xc + 0.215}] [expr {$yp - 1.02}]
    rect m2 [expr {$xc - 0.1}] [expr {$yn + 0.48}] [expr {$xc + 0.1}] [expr {$yp - 0.98}]
    rect m2 [expr {$x0 + 0.15}] [expr {$y0 + 3.1}] [expr {$xc + 0.1}] [expr {$y0 + 3.4}]
    rect m2 [expr {$x0 + 0.15}] [expr {$y0 - 1.0}] [expr {$x0 + 0.45}] [expr {$y0 + 3.4}]
    pin D$side$bit m2 [expr {$x0 + 0.15}] [expr {$y0 - 1.0}] [expr {$x0 + 0.45}] [expr {$y0 - 0.6}]

    # OUT joins the drains on Metal3
    rect via2 [expr {$xc + 0.155}] [expr {$yn - 0.3}] [expr {$xc + 0.355}] [expr {$yn - 0.1}]
    rect via2 [expr {$xc + 0.155}] [expr {$yp + 0.3}] [expr {$xc + 0.355}] [expr {$yp + 0.5}]
    rect m3 [expr {$xc + 0.105}] [expr {$yn - 0.35}] [expr {$xc + 0.405}] [expr {$y0 + 8.45}]
}

set i 0
foreach name $drivers {
    set side [string index $name 0]
    set bit [string index $name 1]
    set x0 [expr {$drv_x0 + $drv_pitch * $i}]
    if {$bit == $sampled_bit} { gated_driver $x0 $drv_y0 $side $bit } else { inverter $x0 $drv_y0 $side $bit }
    set net [bottom_net $side $bit]
    # The drop to the bus takes the first place clear of that bus's own track landings.
    set xd [expr {$x0 + 3.15}]
    set xm {}
    foreach offset {0.55 1.75} {
        set clear 1
        foreach track $tracks {
            lassign $track tnet tx
            if {$tnet eq $net && abs($tx - ($xd + $offset)) < 0.7} { set clear 0 }
        }
        if {$clear} { set xm [expr {$xd + $offset}]; break }
    }
    if {$xm eq ""} { error "driver $name finds no drop clear of the tracks of $net" }
    rect m3 [expr {$xd - 0.05}] [expr {$drv_y0 + 8.05}] [expr {$xm + 0.4}] [expr {$drv_y0 + 8.45}]
    rect via3 $xm [expr {$drv_y0 + 8.05}] [expr {$xm + 0.4}] [expr {$drv_y0 + 8.45}]
    rect m4 $xm [expr {$drv_y0 + 8.05}] [expr {$xm + 0.4}] [expr {$bus_y($net) + 0.4}]
    rect via3 $xm $bus_y($net) [expr {$xm + 0.4}] [expr {$bus_y($net) + 0.4}]
    set gate_x($name) $x0
    incr i
}

# Rails with their substrate and n-well ties
rect psd $row_left $drv_y0 $row_right [expr {$drv_y0 + 0.5}]
rect psc [expr {$row_left + 0.1}] [expr {$drv_y0 + 0.1}] [expr {$row_right - 0.1}] [expr {$drv_y0 + 0.4}]
rect m1 $row_left $drv_y0 $row_right [expr {$drv_y0 + 0.8}]
rect nwell [expr {$row_left - 0.3}] [expr {$drv_y0 + 3.6}] [expr {$row_right + 0.3}] [expr {$drv_y0 + 7.9}]
rect nsd $row_left [expr {$drv_y0 + 7.1}] $row_right [expr {$drv_y0 + 7.6}]
rect nsc [expr {$row_left + 0.1}] [expr {$drv_y0 + 7.2}] [expr {$row_right - 0.1}] [expr {$drv_y0 + 7.5}]
rect m1 $row_left [expr {$drv_y0 + 6.8}] $row_right [expr {$drv_y0 + 7.6}]
pin VSS m1 $row_left $drv_y0 [expr {$row_left + 0.5}] [expr {$drv_y0 + 0.8}]
pin VREF m1 $row_left [expr {$drv_y0 + 6.8}] [expr {$row_left + 0.5}] [expr {$drv_y0 + 7.6}]

# Gate enables of the weight-64 drivers
foreach {net dx y} [list ENS 4.35 [expr {$drv_y0 - 2.6}] ENSB 4.95 [expr {$drv_y0 - 3.4}]] {
    set x1 [expr {$gate_x(P$sampled_bit) + $dx}]
    set x2 [expr {$gate_x(N$sampled_bit) + $dx + 0.3}]
    rect m3 $x1 $y $x2 [expr {$y + 0.4}]
    rect via2 $x1 [expr {$y + 0.05}] [expr {$x1 + 0.3}] [expr {$y + 0.35}]
    rect via2 [expr {$x2 - 0.3}] [expr {$y + 0.05}] $x2 [expr {$y + 0.35}]
    pin $net m3 [expr {$x1 + 0.5}] $y [expr {$x1 + 0.9}] [expr {$y + 0.4}]
}

# Supply risers at the west end: VREF to its bus, VSS to the shield
set xv [expr {$row_left + 0.3}]
set yr [expr {$drv_y0 + 6.84}]
rect via1 $xv $yr [expr {$xv + 0.3}] [expr {$yr + 0.3}]
rect m2 $xv $yr [expr {$xv + 0.9}] [expr {$yr + 0.3}]
rect via2 [expr {$xv + 0.6}] $yr [expr {$xv + 0.9}] [expr {$yr + 0.3}]
rect m3 [expr {$xv + 0.6}] [expr {$yr - 0.05}] [expr {$xv + 1.5}] [expr {$yr + 0.35}]
rect via3 [expr {$xv + 1.1}] [expr {$yr - 0.05}] [expr {$xv + 1.5}] [expr {$yr + 0.35}]
rect m4 [expr {$xv + 1.1}] [expr {$yr - 0.05}] [expr {$xv + 1.5}] [expr {$bus_y(VREF) + 0.4}]
rect via3 [expr {$xv + 1.1}] $bus_y(VREF) [expr {$xv + 1.5}] [expr {$bus_y(VREF) + 0.4}]

set xs [expr {$row_left - 2.5}]
set ys [expr {$drv_y0 + 0.45}]
rect m1 $xs $drv_y0 $row_left [expr {$drv_y0 + 0.8}]
rect via1 $xs $ys [expr {$xs + 0.3}] [expr {$ys + 0.3}]
rect m2 $xs $ys [expr {$xs + 0.9}] [expr {$ys + 0.3}]
rect via2 [expr {$xs + 0.6}] $ys [expr {$xs + 0.9}] [expr {$ys + 0.3}]
rect m3 [expr {$xs + 0.6}] [expr {$ys - 0.05}] [expr {$xs + 1.5}] [expr {$ys + 0.35}]
rect via3 [expr {$xs + 1.1}] [expr {$ys - 0.05}] [expr {$xs + 1.5}] [expr {$ys + 0.35}]
rect m4 [expr {$xs + 1.1}] [expr {$ys - 0.05}] [expr {$xs + 1.5}] 1.0
rect m4 [expr {$xs + 1.1}] 0.5 1.0 1.0

# OUTPUT
select top cell
gds write $out_dir/sar_dac.gds
quit -noprompt
