# VCO supply subcell: LDO bypass network and the VBG ladder with its capacitors

# rectangle in um, relative to the cell origin
proc supply_rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

# move a placed instance so that its bounding box starts at x y (um)
proc supply_place {instance x y} {
    select clear
    select cell $instance
    set bounds [select bbox]
    move e [expr {round($x * 200) - [lindex $bounds 0]}]i
    move n [expr {round($y * 200) - [lindex $bounds 1]}]i
    select clear
}

proc supply_pin {name layer x1 y1 x2 y2} {
    global supply_pins
    supply_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set place [lmap value [list $x1 $y1 [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {format %.3f $value}]
    dict set supply_pins $name [list {*}$place $layer]
}

proc draw_supply {} {
    global supply_pins
    set supply_pins [dict create]
    set old_snap [snap]
    load vco_supply -silent
    snap internal
    box values 0 0 0 0

    # MOS capacitor array
    # XM30..XM42 are drawn as 36 gate strips of W 361.11 um and L 10 um (13 x 1000 um in all).
    # Each strip has diffusion on one side only and its poly contacted along the whole other
    # side, so Magic extracts one device a strip and the gate poly adds almost no resistance.
    # The price is channel resistance: fed from one edge, the array shows about 1.25 Ohm in
    # BSIM4's NQS model against 0.31 Ohm for the schematic's fingers, and no quasi-static run sees it.
    set gate_w 361.11
    set gate_l 10.0
    set pairs 18
    set diff_h 1.2
    set poly_h 0.8
    set pitch [expr {2 * $gate_l + $diff_h + $poly_h}]
    set xd0 2.7
    set xd1 [expr {$xd0 + $gate_w}]
    set y0 2.2
    set array_w [expr {$xd1 + $xd0}]
    set array_h [expr {$y0 + $pairs * $pitch + $poly_h + 2.6}]

    for {set k 0} {$k <= $pairs} {incr k} {
        set y [expr {$y0 + $k * $pitch}]
        supply_rect poly [expr {$xd0 - 0.5}] $y [expr {$xd1 + 0.5}] [expr {$y + $poly_h}]
        supply_rect pc [expr {$xd0 + 0.3}] [expr {$y + 0.315}] [expr {$xd1 - 0.3}] [expr {$y + 0.485}]
        supply_rect li [expr {$xd0 + 0.2}] [expr {$y + 0.23}] [expr {$xd1 - 0.2}] [expr {$y + 0.57}]
        supply_rect mcon [expr {$xd0 + 0.3}] [expr {$y + 0.315}] [expr {$xd1 - 0.3}] [expr {$y + 0.485}]
        supply_rect met1 [expr {$xd0 + 0.2}] [expr {$y - 0.35}] [expr {$xd1 - 0.2}] [expr {$y + 1.15}]
        if {$k == $pairs} break

        foreach bottom [list [expr {$y + $poly_h}] [expr {$y + $poly_h + $gate_l + $diff_h}]] {
            set top [expr {$bottom + $gate_l}]
            supply_rect nfet $xd0 $bottom $xd1 $top
            supply_rect poly [expr {$xd0 - 0.5}] $bottom $xd0 $top
            supply_rect poly $xd1 $bottom [expr {$xd1 + 0.5}] $top
        }
        # a butted p-tap stripe in every diffusion strip keeps the n-diffusion within 15 um of a tap (LU.2)
        set yd [expr {$y + $poly_h + $gate_l}]
        supply_rect ndiff $xd0 $yd $xd1 [expr {$yd + $diff_h}]
        supply_rect psubdiff $xd0 [expr {$yd + 0.35}] $xd1 [expr {$yd + 0.85}]
        foreach {type bottom} {ndiffc 0.08 psc 0.515 ndiffc 0.95} {
            supply_rect $type [expr {$xd0 + 0.3}] [expr {$yd + $bottom}] [expr {$xd1 - 0.3}] [expr {$yd + $bottom + 0.17}]
            supply_rect mcon [expr {$xd0 + 0.3}] [expr {$yd + $bottom}] [expr {$xd1 - 0.3}] [expr {$yd + $bottom + 0.17}]
        }
        supply_rect li [expr {$xd0 + 0.2}] $yd [expr {$xd1 - 0.2}] [expr {$yd + $diff_h}]
        supply_rect met1 [expr {$xd0 + 0.2}] [expr {$yd - 0.15}] [expr {$xd1 - 0.2}] [expr {$yd + 1.35}]
    }

    # substrate ring
    set ring_b 0.8
    set ring_t [expr {$array_h - 1.6}]
    set ring_r [expr {$array_w - 1.6}]
    foreach {x1 y1 x2 y2} [list 1.0 $ring_b [expr {$ring_r + 0.6}] [expr {$ring_b + 0.6}] \
                               1.0 $ring_t [expr {$ring_r + 0.6}] [expr {$ring_t + 0.6}] \
                               1.0 $ring_b 1.6 [expr {$ring_t + 0.6}] \
                               $ring_r $ring_b [expr {$ring_r + 0.6}] [expr {$ring_t + 0.6}]] {
        supply_rect psubdiff $x1 $y1 $x2 $y2
        supply_rect li $x1 $y1 $x2 $y2
        supply_rect met1 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list 2.0 $ring_b [expr {$ring_r - 0.4}] [expr {$ring_b + 0.6}] \
                               2.0 $ring_t [expr {$ring_r - 0.4}] [expr {$ring_t + 0.6}] \
                               1.0 [expr {$ring_b + 1.0}] 1.6 [expr {$ring_t - 0.4}] \
                               $ring_r [expr {$ring_b + 1.0}] [expr {$ring_r + 0.6}] [expr {$ring_t - 0.4}]] {
        if {$x2 - $x1 > $y2 - $y1} {
            set yc [expr {($y1 + $y2) / 2}]
            supply_rect psc $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
            supply_rect mcon $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        } else {
            set xc [expr {($x1 + $x2) / 2}]
            supply_rect psc [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
            supply_rect mcon [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        }
    }

    # bands above the array
    set bus_b [expr {$array_h + 0.5}]
    set bus_t [expr {$array_h + 16.5}]
    set band [expr {$array_h + 18.0}]
    set pin_b [expr {$band + 32.5}]
    set pin_t [expr {$pin_b + 3.0}]

    # strap columns: bypass 7 um in met2 and met3, VSS 4 um
    set columns 30
    for {set i 0} {$i < $columns} {incr i} {
        set xb [expr {$xd0 + 0.5 + 12.0 * $i}]
        set xs [expr {$xb + 7.5}]
        supply_rect met2 $xb $ring_b [expr {$xb + 7.0}] $bus_t
        supply_rect met3 $xb [expr {$ring_b + 0.5}] [expr {$xb + 7.0}] $bus_t
        supply_rect via2 [expr {$xb + 0.3}] [expr {$ring_b + 0.8}] [expr {$xb + 6.7}] [expr {$bus_t - 0.5}]
        supply_rect met2 $xs $ring_b [expr {$xs + 4.0}] [expr {$ring_t + 0.6}]
        supply_rect met3 $xs [expr {$ring_b + 0.5}] [expr {$xs + 4.0}] [expr {$ring_t}]
        foreach ring [list $ring_b $ring_t] {
            supply_rect via1 [expr {$xs + 0.3}] [expr {$ring + 0.15}] [expr {$xs + 3.7}] [expr {$ring + 0.45}]
        }
        for {set k 0} {$k <= $pairs} {incr k} {
            set y [expr {$y0 + $k * $pitch}]
            supply_rect via1 [expr {$xb + 0.3}] [expr {$y - 0.2}] [expr {$xb + 6.7}] [expr {$y + 1.0}]
            if {$k == $pairs} break
            set yd [expr {$y + $poly_h + $gate_l}]
            supply_rect via1 [expr {$xs + 0.3}] [expr {$yd + 0.0}] [expr {$xs + 3.7}] [expr {$yd + 1.2}]
            supply_rect via2 [expr {$xs + 0.3}] [expr {$y + 3.0}] [expr {$xs + 3.7}] [expr {$y + 8.0}]
            supply_rect via3 [expr {$xs + 0.3}] [expr {$y + 3.0}] [expr {$xs + 3.7}] [expr {$y + 8.0}]
        }
    }

    # bypass bus and VSS plane
    supply_rect met2 0.5 $bus_b [expr {$array_w - 0.5}] $bus_t
    supply_rect met3 0.5 $bus_b [expr {$array_w - 0.5}] $bus_t
    supply_rect via2 0.8 [expr {$bus_b + 0.3}] [expr {$array_w - 0.8}] [expr {$bus_t - 0.3}]
    supply_rect met4 0.0 0.0 $array_w [expr {$band - 1.0}]

    # series resistors XR30..XR41, vreg on top and bypass below
    set res_x 37.0
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 xr30 l 0.85 nx 12
    supply_place xr30 $res_x $band
    set heads_x0 [expr {$res_x + 0.85}]
    set heads_x1 [expr {$res_x + 0.85 + 11 * 6.21 + 5.69}]
    supply_rect met2 $heads_x0 $bus_b $heads_x1 [expr {$band + 2.935}]
    supply_rect via2 [expr {$heads_x0 + 0.3}] [expr {$bus_b + 0.5}] [expr {$heads_x1 - 0.3}] [expr {$bus_t - 0.5}]
    supply_rect met2 $heads_x0 [expr {$band + 3.735}] $heads_x1 [expr {$pin_b - 0.5}]
    supply_rect met3 $heads_x0 [expr {$band + 3.735}] $heads_x1 $pin_b
    supply_rect via2 [expr {$heads_x0 + 0.3}] [expr {$band + 6.0}] [expr {$heads_x1 - 0.3}] [expr {$pin_b - 1.0}]
    for {set r 0} {$r < 12} {incr r} {
        set x [expr {$heads_x0 + 6.21 * $r}]
        supply_rect via1 [expr {$x + 0.2}] [expr {$band + 1.1}] [expr {$x + 5.49}] [expr {$band + 2.7}]
        supply_rect via1 [expr {$x + 0.2}] [expr {$band + 3.95}] [expr {$x + 5.49}] [expr {$band + 5.55}]
    }

    # guard ring to VSS
    set tie_b [expr {$band + 1.0}]
    set tie_t [expr {$band + 5.0}]
    supply_rect li 33.5 $tie_b [expr {$res_x + 0.5}] $tie_t
    supply_rect mcon 33.8 [expr {$tie_b + 0.3}] 35.2 [expr {$tie_t - 0.3}]
    foreach {layer cut} {met1 via1 met2 via2 met3 via3} {
        supply_rect $layer 33.5 $tie_b 35.5 $tie_t
        supply_rect $cut 33.8 [expr {$tie_b + 0.3}] 35.2 [expr {$tie_t - 0.3}]
    }
    supply_rect met4 0.0 [expr {$band - 1.0}] 35.5 $tie_t

    # bypass bar to its pin
    set bar_x [expr {$heads_x1 + 1.5}]
    supply_rect met3 $bar_x $bus_b [expr {$bar_x + 3.0}] $pin_b

    # ladder XR50..XR65, three series segments of 25 um a resistor
    # Magic has no generator for the width-free res_high_po, so the 0p35 one draws it at w 1 with
    # its wmax lifted, and Magic extracts that as res_high_po w 1.
    set lad_x 117.5
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr50 w 1 wmax 1 l 25 nx 48
    supply_place xr50 $lad_x $band
    set head0 [expr {$lad_x + 0.88}]
    set low_b [expr {$band + 0.86}]
    set low_t [expr {$band + 2.965}]
    set high_b [expr {$band + 27.855}]
    set high_t [expr {$band + 29.96}]
    for {set j 0} {$j < 47} {incr j} {
        set x1 [expr {$head0 + 1.48 * $j}]
        set x2 [expr {$x1 + 1.48 + 0.9}]
        if {$j % 2 == 0} {
            supply_rect met1 $x1 $high_b $x2 $high_t
        } else {
            supply_rect met1 $x1 $low_b $x2 $low_t
        }
    }

    # ladder end and guard ring at VSS
    supply_rect li [expr {$lad_x + 0.18}] [expr {$band + 0.18}] [expr {$head0 + 0.5}] [expr {$low_b + 0.5}]
    supply_rect via1 [expr {$head0 + 0.1}] [expr {$low_b + 0.3}] [expr {$head0 + 0.8}] [expr {$low_t - 0.3}]
    supply_rect met2 $head0 $low_b [expr {$head0 + 0.9}] $low_t
    supply_rect via2 [expr {$head0 + 0.1}] [expr {$low_b + 0.3}] [expr {$head0 + 0.8}] [expr {$low_t - 0.3}]
    supply_rect met3 $head0 $low_b [expr {$head0 + 0.9}] $low_t
    supply_rect via3 [expr {$head0 + 0.1}] [expr {$low_b + 0.3}] [expr {$head0 + 0.8}] [expr {$low_t - 0.3}]
    supply_rect met4 [expr {$lad_x - 1.0}] [expr {$band - 1.0}] [expr {$head0 + 1.5}] $low_t

    # ladder capacitors XC51..XC55, top plates on the taps and bottom plates on VSS
    set mim_x 190.3
    set mims {}
    set x $mim_x
    foreach {name width} {v015 16.725 v02 16.645 v02 16.645 v04 16.645 v04 16.645 v06 16.645 v06 16.645 vladder 16.645 vladder 16.645} {
        set instance xc_[llength $mims]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $width l 30
        supply_place $instance $x $band
        set right [expr {$x + $width + 1.86}]
        supply_rect met4 [expr {$right - 0.5}] [expr {$band - 1.5}] [expr {$right - 0.02}] [expr {$band + 1.0}]
        supply_rect met4 [expr {$x + 2.0}] [expr {$band + 29.0}] [expr {$x + 8.0}] $pin_t
        supply_rect via3 [expr {$x + 2.2}] [expr {$pin_b + 0.3}] [expr {$x + 7.8}] [expr {$pin_t - 0.3}]
        lappend mims $name $x $right
        set x $right
    }

    # ladder taps: riser, track over the capacitors, riser to the pin
    set taps [list v015 8 high 28.9 v02 11 low 26.0 v04 23 low 23.5 v06 35 low 21.0 vladder 47 low 18.5]
    foreach {name j side track} $taps {
        set x1 [expr {$head0 + 1.48 * $j}]
        set xc [expr {$j == 47 ? $x1 + 0.45 : $x1 + 1.19}]
        if {$side eq "high"} {
            set yb $high_b
            set yt $high_t
        } else {
            set yb $low_b
            set yt $low_t
        }
        set yt_track [expr {$band + $track}]
        supply_rect met2 [expr {$xc - 0.4}] $yb [expr {$xc + 0.4}] [expr {max($yt, $yt_track + 0.4)}]
        supply_rect via1 [expr {$xc - 0.3}] [expr {$yb + 0.3}] [expr {$xc + 0.3}] [expr {$yt - 0.3}]
        set pin_x [lindex $mims [expr {[lsearch $mims $name] + 1}]]
        set riser [expr {$pin_x + 10.0}]
        supply_rect met2 [expr {$xc - 0.4}] [expr {$yt_track - 0.4}] [expr {$riser + 0.4}] [expr {$yt_track + 0.4}]
        supply_rect met2 [expr {$riser - 0.4}] [expr {$yt_track - 0.4}] [expr {$riser + 0.4}] $pin_t
        supply_rect via2 [expr {$riser - 0.3}] [expr {$pin_b + 0.3}] [expr {$riser + 0.3}] [expr {$pin_t - 0.3}]
    }

    # pins
    supply_rect met4 0.0 [expr {$band - 1.0}] 30.0 $pin_t
    supply_rect via3 2.3 [expr {$pin_b + 0.3}] 27.7 [expr {$pin_t - 0.3}]
    supply_pin VSS met3 2.0 $pin_b 28.0 $pin_t
    supply_pin vreg met3 $heads_x0 $pin_b $heads_x1 $pin_t
    supply_pin bypass met3 $bar_x $pin_b [expr {$bar_x + 3.0}] $pin_t
    foreach name {v015 v02 v04 v06 vladder} {
        set first [lsearch $mims $name]
        set last [lsearch -all $mims $name]
        set x1 [expr {[lindex $mims [expr {$first + 1}]] + 1.5}]
        set x2 [expr {[lindex $mims [expr {[lindex $last end] + 2}]] - 2.5}]
        supply_pin $name met3 $x1 $pin_b $x2 $pin_t
    }

    select clear
    box values 0 0 0 0
    snap $old_snap
}
