# Draws layout/vco_bank.mag from the kit's device generators. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vco_bank.tcl

set units 15
set cap_side 2.86
set switch_width 8
set res_width 0.5
set res_length 40

# The tank strips stay more than 8 um apart, edge to edge, so that their differential coupling is
# negligible (8 um is also the side halo of Magic's extraction).
set tank_gap 8.1

# The top plate's contact covers only the outer two thirds of each capacitor, which lets the caps sit
# closer to the switch for the same gap between the tank strips.
set cover 67

# unit rows
set plate [expr {$cap_side + 1.2}]
set pitch [expr {$plate + 0.25}]
set span [expr {$cap_side - 0.4}]
set tank_width [expr {$span * $cover / 100.0}]
set cap_x [expr {$tank_gap / 2 + $tank_width - $span / 2}]
set tank_x [expr {$cap_x + ($span - $tank_width) / 2}]

# switch, with the generator's strip pitch and contact offset
set finger [expr {$switch_width / 4.0}]
set device_y 1.2
set strip_pitch 0.51
set contact_offset 0.095
set contact_x [expr {$finger / 2 + 0.125}]
set collector_x [expr {$contact_x + 0.1}]
set node_y [expr {$device_y + $strip_pitch}]

# stacks, resistors, lines and rails
set stack_x [expr {$cap_x - $plate / 2 + 0.45}]
set head [expr {$res_length / 2 + 0.28}]
set far_x [expr {$stack_x + $res_length + 2 * 0.28}]
set off_y 0.7
set spine_x 2.0
set hop_x 2.25
set code_hop_x -2.5
set vss_x [expr {-$far_x - 1.4}]
set nmos_x [expr {$vss_x - 1.4}]
set pmos_x [expr {$nmos_x - 1.8}]
set vdd_x [expr {$pmos_x - 1.4}]
set edge_x [expr {$vdd_x - 1.2}]
set bottom_y [expr {-$pitch / 2 - 0.5}]
set top_y [expr {($units - 0.5) * $pitch}]

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {levels x y {size 0.38}} {
    set half [expr {$size / 2}]
    # the kit's via procedures read the box in internal units
    units internal
    foreach level $levels {
        box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
        sg13g2::via${level}_draw
    }
    units microns
}

array set made {}
set extblock {}
proc place {generator x y orient args} {
    global made
    set key [list $generator {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$generator {*}$args doports 0]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $made($key) $orient child 0 0 parent ${x}um ${y}um
}

proc switch_device {x y orient} {
    global finger
    place sg13_lv_nmos $x $y $orient w $finger l 0.13 nf 2 guard 0 topc 0 botc 1 diffcov 0 viasrc 0 viadrn 0 viagate 0
}

# One strip of the switch: its contact's metal reaches towards the strip's own side only, so that the
# a and b strips face each other across a gate over no more than the contact itself.
proc strip {side cx y} {
    global collector_x
    set reach [expr {$cx + $side * 0.48}]
    rect metal1 [expr {min($cx - $side * 0.13, $reach)}] [expr {$y - 0.13}] [expr {max($cx - $side * 0.13, $reach)}] [expr {$y + 0.13}]
    set vx [expr {$cx + $side * 0.3}]
    via 1 $vx $y 0.26
    set ex [expr {$side * $collector_x}]
    rect metal2 [expr {min($vx, $ex)}] [expr {$y - 0.1}] [expr {max($vx, $ex)}] [expr {$y + 0.1}]
}

# One unit, point-symmetric about its centre except for the code line, which enters from the left.
# Side a is on the left, side b on the right.
proc unit {k} {
    global pitch cap_side cap_x cover device_y strip_pitch contact_offset contact_x collector_x node_y
    global stack_x head far_x off_y hop_x code_hop_x edge_x res_width res_length extblock
    set y [expr {$k * $pitch}]

    # capacitors
    place cap_cmim [expr {-$cap_x}] $y 0 w $cap_side l $cap_side ccov +$cover
    place cap_cmim $cap_x $y 0 w $cap_side l $cap_side ccov -$cover

    # switch: two devices of two fingers, strips a b a above and b a b below
    switch_device 0 [expr {$y + $device_y}] 90
    switch_device 0 [expr {$y - $device_y}] 270
    set upper [expr {$y + $device_y}]
    set lower [expr {$y - $device_y}]
    strip -1 $contact_offset [expr {$upper + $strip_pitch}]
    strip 1 $contact_offset $upper
    strip -1 $contact_offset [expr {$upper - $strip_pitch}]
    strip 1 -$contact_offset [expr {$lower + $strip_pitch}]
    strip -1 -$contact_offset $lower
    strip 1 -$contact_offset [expr {$lower - $strip_pitch}]

    # gate, a Z through the gap between the two devices
    set top [expr {$upper + 0.4}]
    rect metal1 [expr {-$contact_x - 0.13}] [expr {$y - 0.13}] [expr {-$contact_x + 0.13}] $top
    rect metal1 [expr {$contact_x - 0.13}] [expr {2 * $y - $top}] [expr {$contact_x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {-$contact_x - 0.13}] [expr {$y - 0.13}] [expr {$contact_x + 0.13}] [expr {$y + 0.13}]

    foreach side {-1 1} {
        # collector
        set cx [expr {$side * $collector_x}]
        set y0 [expr {$y - $side * ($node_y + 0.1)}]
        set y1 [expr {$y + $side * ($device_y + 0.1)}]
        rect metal2 [expr {$cx - 0.1}] [expr {min($y0, $y1)}] [expr {$cx + 0.1}] [expr {max($y0, $y1)}]

        # node out to the stack and the resistor head
        set ny [expr {$y - $side * $node_y}]
        set x1 [expr {$side * ($stack_x + 0.2)}]
        rect metal2 [expr {min($cx, $x1)}] [expr {$ny - 0.1}] [expr {max($cx, $x1)}] [expr {$ny + 0.1}]
        via {2 3 4} [expr {$side * $stack_x}] $ny

        # off-bias resistor
        set rx [expr {$side * ($stack_x + $head)}]
        place rppd $rx $ny 90 w $res_width l $res_length guard 0 bar 0
        set reach [expr {$res_length / 2 + 0.61}]
        set half [expr {$res_width / 2 + 0.18}]
        lappend extblock [expr {$rx - $reach}] [expr {$ny - $half}] [expr {$rx + $reach}] [expr {$ny + $half}]

        # off line, on metal 2 under the plates, and the far end onto it
        set fx [expr {$side * $far_x}]
        set hx [expr {$side * $hop_x}]
        set oy [expr {$y + $side * $off_y}]
        rect metal2 [expr {min($hx, $fx)}] [expr {$oy - 0.1}] [expr {max($hx, $fx)}] [expr {$oy + 0.1}]
        via {2 3} $hx $oy
        if {$side < 0} {
            # over the code line on metal 3
            via 2 $fx $ny
            via 2 $fx $oy
            rect metal3 [expr {$fx - 0.13}] $oy [expr {$fx + 0.13}] $ny
        } else {
            rect metal2 [expr {$fx - 0.15}] [expr {$ny - 0.1}] [expr {$fx + 0.15}] [expr {$oy + 0.1}]
        }
    }

    # off line over the switch
    rect metal4 [expr {-$hop_x}] [expr {$y - $off_y - 0.1}] 0.1 [expr {$y - $off_y + 0.1}]
    rect metal4 -0.1 [expr {$y - $off_y - 0.1}] 0.1 [expr {$y + $off_y + 0.1}]
    rect metal4 -0.1 [expr {$y + $off_y - 0.1}] $hop_x [expr {$y + $off_y + 0.1}]

    # code line, over the tap and the a collector on metal 3, down at the centre
    via 2 $code_hop_x $y 0.26
    via {1 2} 0 $y
    rect metal3 $code_hop_x [expr {$y - 0.1}] 0 [expr {$y + 0.1}]
    rect metal2 $edge_x [expr {$y - 0.1}] $code_hop_x [expr {$y + 0.1}]
}

# Inverter at the left end, gates on the code line and drains on the off line.
proc driver {k} {
    global pitch nmos_x pmos_x vss_x vdd_x far_x off_y
    set y [expr {$k * $pitch}]
    set low [expr {$y - $off_y}]
    foreach {generator x} [list sg13_lv_nmos $nmos_x sg13_lv_pmos $pmos_x] {
        place $generator $x [expr {$y - 0.55}] 0 w 0.5 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.255}] [expr {$x + 0.13}] [expr {$y + 0.175}]
        via 1 $x $y 0.26
    }

    # sources to the rails, drains together
    rect metal1 [expr {$nmos_x + 0.125}] [expr {$low - 0.1}] $vss_x [expr {$low + 0.1}]
    rect metal1 $vdd_x [expr {$low - 0.1}] [expr {$pmos_x - 0.125}] [expr {$low + 0.1}]
    rect metal1 [expr {$pmos_x + 0.125}] [expr {$low - 0.1}] [expr {$nmos_x - 0.125}] [expr {$low + 0.1}]

    # to the off line
    set ox [expr {($nmos_x + $pmos_x) / 2}]
    via 1 $ox $low 0.26
    rect metal2 $ox [expr {$low - 0.1}] [expr {-$far_x}] [expr {$low + 0.1}]
}

# Supply rails with their taps, the tank strips and the pins.
proc rails {} {
    global units pitch tank_x tank_width span spine_x vss_x vdd_x pmos_x edge_x bottom_y top_y
    set last [expr {($units - 1) * $pitch}]

    foreach x [list [expr {-$spine_x}] $spine_x $vss_x] {
        box values [expr {$x - 0.15}]um ${bottom_y}um [expr {$x + 0.15}]um ${top_y}um
        sg13g2::subconn_draw
    }
    rect metal1 [expr {$vss_x - 0.15}] [expr {$bottom_y - 0.4}] [expr {$spine_x + 0.15}] $bottom_y

    rect nwell [expr {$vdd_x - 0.9}] [expr {$bottom_y - 0.4}] [expr {$pmos_x + 0.9}] [expr {$top_y + 0.4}]
    rect nsd [expr {$vdd_x - 0.5}] $bottom_y [expr {$vdd_x + 0.5}] $top_y
    rect nsc [expr {$vdd_x - 0.43}] [expr {$bottom_y + 0.07}] [expr {$vdd_x + 0.43}] [expr {$top_y - 0.07}]
    rect metal1 [expr {$vdd_x - 0.48}] [expr {$bottom_y + 0.02}] [expr {$vdd_x + 0.48}] [expr {$top_y - 0.02}]

    foreach side {-1 1} {
        set x [expr {$side * $tank_x}]
        rect metal6 [expr {$x - $tank_width / 2}] [expr {-$span / 2}] [expr {$x + $tank_width / 2}] [expr {$last + $span / 2}]
    }
}

proc pin {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    select area label
    port make $index
}

cellname create bank_draft
load bank_draft
for {set k 0} {$k < $units} {incr k} {
    unit $k
    driver $k
}
rails

flatten vco_bank
load vco_bank

# pins, in the schematic's order
set last [expr {($units - 1) * $pitch}]
foreach {name side index} {tankp -1 1 tankn 1 2} {
    set x [expr {$side * $tank_x}]
    pin $name metal6 [expr {$x - $tank_width / 2}] [expr {$last - $span / 2}] [expr {$x + $tank_width / 2}] [expr {$last + $span / 2}] $index
}
for {set k 0} {$k < $units} {incr k} {
    set y [expr {$k * $pitch}]
    pin band$k metal2 $edge_x [expr {$y - 0.1}] [expr {$edge_x + 0.4}] [expr {$y + 0.1}] [expr {$k + 3}]
}
pin vdd metal1 [expr {$vdd_x - 0.48}] [expr {$bottom_y + 0.02}] [expr {$vdd_x + 0.48}] [expr {$bottom_y + 0.5}] [expr {$units + 3}]
pin vss metal1 $vss_x [expr {$bottom_y - 0.4}] [expr {$vss_x + 0.5}] $bottom_y [expr {$units + 4}]

# Magic writes mask hints into its GDS but saves them empty, so the resistors' EXTBlock goes into the
# saved file here, in its internal units. Reading them back, Magic warns once a rectangle that the count
# is not divisible by four; the rectangles come out whole.
property MASKHINTS_EXTBLOCK $extblock
save layout/vco_bank.mag
set hints {}
foreach value $extblock {
    lappend hints [expr {round([magic::u2i $value])}]
}
set file [open layout/vco_bank.mag r]
set text [read $file]
close $file
if {![regsub {string MASKHINTS_EXTBLOCK\n} $text "string MASKHINTS_EXTBLOCK $hints\n" text]} {
    file delete layout/vco_bank.mag
    error "Magic saved no EXTBlock line"
}
set file [open layout/vco_bank.mag w]
puts -nonewline $file $text
close $file
quit -noprompt
