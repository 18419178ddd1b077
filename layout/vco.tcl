# Gaurel VCO core, drawn by Magic from the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/vco.tcl

drc off
snap internal
cellname delete vco
load vco -force
tech unlock *

# geometry helpers, all in um on the 5 nm grid

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# a wire from point to point (horizontal or vertical), ends squared off by half its width
proc wire {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# via pads: metal below and above, then the cut
array set via_size  {1 0.26 2 0.28 3 0.32 4 1.18}
array set via_pad   {1 0.38 2 0.5 3 0.5 4 2.1}
array set via_name  {1 via1 2 via2 3 via3 4 via4}
array set metal     {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}

proc via {n x y} {
    global via_size via_pad via_name metal
    set x [grid $x]
    set y [grid $y]
    set p [expr {$via_pad($n) / 2.0}]
    set s [expr {$via_size($n) / 2.0}]
    rect $metal($n) [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $metal([expr {$n + 1}]) [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $via_name($n) [expr {$x - $s}] [expr {$y - $s}] [expr {$x + $s}] [expr {$y + $s}]
}

# stack of vias from metal a up to metal b
proc stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} { via $n $x $y }
}

# a via array over a rectangle already covered by both metals
proc via_area {n x1 y1 x2 y2} {
    global via_name
    rect $via_name($n) $x1 $y1 $x2 $y2
}

proc label_at {name layer x y} {
    global metal
    set xa [grid $x]
    set ya [grid $y]
    box ${xa}um ${ya}um ${xa}um ${ya}um
    label $name FreeSans 0.4 0 0 0 c $metal($layer)
    port make
}

# kit devices

array set generated {}

proc device {type x y args} {
    global generated
    set key "$type $args"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$type {*}$args]
    }
    load vco
    box ${x}um ${y}um ${x}um ${y}um
    getcell $generated($key) child 0 0
}

# finger pitch of the kit's MOS generator
proc pitch {l} {
    if {$l < 0.19} { return 0.48 }
    return [expr {$l + 0.29}]
}

proc column_x {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]
}

# A multi-finger MOS, gate bar across the top gate contacts (and the bottom ones where the
# generator alternates them, tied at the left end), guard ring contacted along its bottom.
# Strap "split" puts even columns (drain) on a met2 bar in the upper half and odd columns
# (source) on one in the lower half; "tied" puts every column on one met2 bar.
proc mos {type x y w l nf strap} {
    device $type $x $y w $w l $l nf $nf viagb 100
    set hw [expr {$w / 2.0}]
    set gate_lo [expr {$y + $hw + 0.21}]
    set gate_hi [expr {$y + $hw + 0.39}]
    set first [expr {[column_x $x $l $nf 0] + [pitch $l] / 2.0}]
    set last [expr {[column_x $x $l $nf $nf] - [pitch $l] / 2.0}]
    rect metal1 [expr {$first - 0.1}] $gate_lo [expr {$last + 0.1}] $gate_hi
    if {$nf > 1} {
        rect metal1 [expr {$first - 0.1}] [expr {2 * $y - $gate_hi}] [expr {$last + 0.1}] [expr {2 * $y - $gate_lo}]
        set link [expr {[column_x $x $l $nf 0] - 0.49}]
        rect metal1 $link [expr {2 * $y - $gate_hi}] [expr {$link + 0.2}] $gate_hi
        rect metal1 $link [expr {2 * $y - $gate_hi}] [expr {$first + 0.1}] [expr {2 * $y - $gate_lo}]
        rect metal1 $link $gate_lo [expr {$first + 0.1}] $gate_hi
    }
    set c0 [column_x $x $l $nf 0]
    set cn [column_x $x $l $nf $nf]
    if {$strap eq "tied"} {
        set ya [expr {$y - 0.35 * $w}]
        set yb [expr {$y + 0.35 * $w}]
        rect metal2 [expr {$c0 - 0.16}] $ya [expr {$cn + 0.16}] $yb
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [column_x $x $l $nf $k]
            rect metal1 [expr {$cx - 0.13}] [expr {$ya - 0.03}] [expr {$cx + 0.13}] [expr {$yb + 0.03}]
            rect via1 [expr {$cx - 0.13}] $ya [expr {$cx + 0.13}] $yb
        }
    } else {
        set d_lo [expr {$y + 0.08 * $w}]
        set d_hi [expr {$y + 0.44 * $w}]
        rect metal2 [expr {$c0 - 0.16}] $d_lo [expr {$cn + 0.16}] $d_hi
        rect metal2 [expr {$c0 - 0.16}] [expr {2 * $y - $d_hi}] [expr {$cn + 0.16}] [expr {2 * $y - $d_lo}]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [column_x $x $l $nf $k]
            if {$k % 2 == 0} {
                rect metal1 [expr {$cx - 0.13}] [expr {$d_lo - 0.03}] [expr {$cx + 0.13}] [expr {$d_hi + 0.03}]
                rect via1 [expr {$cx - 0.13}] $d_lo [expr {$cx + 0.13}] $d_hi
            } else {
                rect metal1 [expr {$cx - 0.13}] [expr {2 * $y - $d_hi - 0.03}] [expr {$cx + 0.13}] [expr {2 * $y - $d_lo + 0.03}]
                rect via1 [expr {$cx - 0.13}] [expr {2 * $y - $d_hi}] [expr {$cx + 0.13}] [expr {2 * $y - $d_lo}]
            }
        }
    }
}

# MIM capacitor centred on its plate's midpoint; "flip" puts the bottom-plate strip on the left.
# Returns the strip's x centre.
proc mim {x y w flip} {
    global generated
    set key "mim $w"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    }
    load vco
    set h [expr {$w / 2.0}]
    if {$flip} {
        set cx [expr {$x - 0.73}]
        box ${cx}um ${y}um ${cx}um ${y}um
        getcell $generated($key) h child 0 0
        return [expr {$cx - $h - 0.67}]
    }
    set cx [expr {$x + 0.73}]
    box ${cx}um ${y}um ${cx}um ${y}um
    getcell $generated($key) child 0 0
    return [expr {$cx + $h + 0.67}]
}

# A MIM's top plate up to metal5 over [x1, x2]. Magic keeps via4 off the plate's own contact,
# so a metal4 tab carries the plate into the space above it, where the via4 array sits.
proc plate_to_m5 {x1 x2 y w} {
    set top [expr {$y + $w / 2.0}]
    rect metal4 $x1 [expr {$top - 0.8}] $x2 [expr {$top + 2.2}]
    rect metal5 $x1 [expr {$top + 0.3}] $x2 [expr {$top + 2.2}]
    via_area 4 [expr {$x1 + 0.3}] [expr {$top + 0.6}] [expr {$x2 - 0.3}] [expr {$top + 1.9}]
}

# bank bias resistor: nx segments of res_high_po 0.35 in series, snaking through their end pads.
# Returns the end pads {x_a y_a x_b y_b}: a at the first segment's bottom, b at the last one's top.
proc snake_resistor {x y l nx} {
    device sky130_fd_pr__res_high_po_0p35 $x $y w 0.35 l $l nx $nx viagb 100
    set pad [expr {$l / 2.0 + 1.0}]
    for {set j 0} {$j < $nx - 1} {incr j} {
        set xa [expr {$x + ($j - ($nx - 1) / 2.0) * 0.83}]
        set yy [expr {($j % 2 == 0) ? $y + $pad + 0.7 : $y - $pad - 0.7}]
        rect metal1 [expr {$xa - 0.125}] [expr {$yy - 0.2}] [expr {$xa + 0.955}] [expr {$yy + 0.2}]
    }
    set x0 [expr {$x - ($nx - 1) / 2.0 * 0.83}]
    set x1 [expr {$x + ($nx - 1) / 2.0 * 0.83}]
    return [list $x0 [expr {$y - $pad}] $x1 [expr {$y + $pad}]]
}

# a resistor end pad up to metal n
proc pad_up {x y n} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.5}] [expr {$x + 0.16}] [expr {$y + 0.5}]
    stack 1 $n $x $y
}

# ---------------------------------------------------------------- cross-coupled pair
# ABBA: XM1 (drain tank_p) outside, XM2 (drain tank_n) inside, both on the tail's own n-well

set pair_y 160.0
set pair_w 5.0
set pair_nf 24
set bus_p_y 167.0
set bus_n_y 170.0
set tail_bus_y 154.5

rect nwell -30.0 [expr {$pair_y - 3.7}] 30.0 [expr {$pair_y + 3.7}]
foreach {x drain gate} {-22.5 p n  -7.5 n p  7.5 n p  22.5 p n} {
    mos sky130_fd_pr__pfet_01v8 $x $pair_y $pair_w 0.15 $pair_nf split
    set bus_d [expr {$drain eq "p" ? $bus_p_y : $bus_n_y}]
    set bus_g [expr {$gate eq "p" ? $bus_p_y : $bus_n_y}]
    set yd [expr {$pair_y + 0.26 * $pair_w}]
    set ys [expr {$pair_y - 0.26 * $pair_w}]
    set yg [expr {$pair_y + $pair_w / 2.0 + 0.55}]
    foreach dx {-4.0 0.0} {
        set xd [expr {$x + $dx - 1.0}]
        via 2 $xd $yd
        wire metal3 $xd $yd $xd $bus_d 0.6
        via 3 $xd $bus_d
    }
    set xg [expr {$x + 3.5}]
    stack 1 3 $xg $yg
    wire metal3 $xg $yg $xg $bus_g 0.6
    via 3 $xg $bus_g
    foreach dx {-2.5 2.0} {
        set xs [expr {$x + $dx}]
        via 2 $xs $ys
        wire metal3 $xs $ys $xs $tail_bus_y 0.6
        via 3 $xs $tail_bus_y
    }
    # guard ring of the tail's well
    set yr [expr {$pair_y - $pair_w / 2.0 - 0.81}]
    stack 1 3 [expr {$x + 5.0}] $yr
    wire metal3 [expr {$x + 5.0}] $yr [expr {$x + 5.0}] $tail_bus_y 0.6
    via 3 [expr {$x + 5.0}] $tail_bus_y
}
wire metal4 -31.0 $bus_p_y 31.0 $bus_p_y 1.2
wire metal4 -31.0 $bus_n_y 31.0 $bus_n_y 1.2
wire metal4 -31.0 $tail_bus_y 31.0 $tail_bus_y 1.2

# ---------------------------------------------------------------- tail device and its capacitors

set tail_y 178.0
set tail_w 5.0
set caps_y 201.0
set tail_cap_w 27.365
set tail_cap_bus_y 186.0
set vreg_bus_y [expr {$caps_y + $tail_cap_w / 2.0 + 1.45}]

mos sky130_fd_pr__pfet_01v8_lvt 0.0 $tail_y $tail_w 0.35 18 split
set yd [expr {$tail_y + 0.26 * $tail_w}]
set ys [expr {$tail_y - 0.26 * $tail_w}]
via 2 0.0 $yd
wire metal3 0.0 $tail_bus_y 0.0 $tail_cap_bus_y 0.6
via 3 0.0 $tail_bus_y
via 3 0.0 $tail_cap_bus_y
set vreg_x 1.5
via 2 $vreg_x $ys
set yr [expr {$tail_y - $tail_w / 2.0 - 0.81}]
stack 1 2 [expr {$vreg_x - 2.0}] $yr
wire metal2 [expr {$vreg_x - 2.0}] $yr $vreg_x $yr 0.4
wire metal2 $vreg_x $yr $vreg_x $ys 0.4
wire metal3 $vreg_x $ys $vreg_x $vreg_bus_y 0.6
stack 3 5 $vreg_x $vreg_bus_y

# v015 on the tail's gate, out to the left column of bias lines
set v015_x -70.0
set v015_y 183.5
set yg [expr {$tail_y + $tail_w / 2.0 + 0.55}]
stack 1 2 -4.16 $yg
wire metal2 -4.16 $yg -4.16 $v015_y 0.4
wire metal2 -4.16 $v015_y $v015_x $v015_y 0.4
via 2 $v015_x $v015_y

foreach x {-48.0 -17.0 17.0 48.0} {
    set strip [mim $x $caps_y $tail_cap_w 0]
    set half [expr {$tail_cap_w / 2.0}]
    rect metal4 [expr {$strip - 0.24}] $tail_cap_bus_y [expr {$strip + 0.24}] [expr {$caps_y - $half}]
    plate_to_m5 [expr {$x - 10.0}] [expr {$x + 10.0}] $caps_y $tail_cap_w
}
wire metal4 -35.0 $tail_cap_bus_y 64.0 $tail_cap_bus_y 1.0
rect metal5 -62.0 [expr {$vreg_bus_y - 1.5}] 74.0 [expr {$vreg_bus_y + 1.5}]

# ---------------------------------------------------------------- tank capacitors, varactor coupling, bank
# Top plates of the tank_p side sit in the left column under a metal5 trunk, tank_n's in the
# right column. Bottom-plate strips face the centre, where the bank switches are, except the
# varactor coupling capacitors' strips, which face the varactors outside.

set strip_in 16.24
set trunk_in 18.0
set trunk_out 24.0

proc column_cap {side y w toward_centre} {
    global strip_in trunk_in trunk_out
    set half [expr {$w / 2.0}]
    if {$toward_centre} {
        set x [expr {-($strip_in + 0.67 + 0.73 + $half)}]
        if {$side eq "n"} { set x [expr {-$x}] }
        set flip [expr {$side eq "n"}]
    } else {
        set x [expr {-(16.835 + 0.195 + $half)}]
        if {$side eq "n"} { set x [expr {-$x}] }
        set flip [expr {$side eq "p"}]
    }
    set strip [mim $x $y $w $flip]
    if {$side eq "p"} {
        plate_to_m5 [expr {-$trunk_out}] [expr {-$trunk_in}] $y $w
    } else {
        plate_to_m5 $trunk_in $trunk_out $y $w
    }
    return $strip
}

set varactor_cap_y 137.55
set tank_cap_y 112.0
set bank_y {35.07 48.53 65.84 88.26}
set bank_w {7.6 10.54 14.92 21.08}
set bank_nf {6 12 24 48}

set gate_p_strip [column_cap p $varactor_cap_y 26.0 0]
set gate_n_strip [column_cap n $varactor_cap_y 26.0 0]
set strip_c1 [column_cap p $tank_cap_y 16.3 1]
set strip_c2 [column_cap n $tank_cap_y 16.3 1]

# tank_p and tank_n trunks, joined to the pair's buses
rect metal5 [expr {-$trunk_out}] 31.0 [expr {-$trunk_in}] [expr {$bus_p_y + 0.8}]
rect metal5 $trunk_in 31.0 $trunk_out [expr {$bus_n_y + 0.8}]
via 4 -21.0 $bus_p_y
via 4 21.0 $bus_n_y

# the fixed capacitors' bottom plates cross over to the other trunk on metal5
rect metal4 [expr {$strip_c1 - 0.24}] 113.0 [expr {$strip_c1 + 2.6}] 115.5
via 4 [expr {$strip_c1 + 1.5}] 114.25
wire metal5 [expr {$strip_c1 + 1.5}] 114.25 21.0 114.25 1.6
rect metal4 [expr {$strip_c2 - 2.6}] 108.5 [expr {$strip_c2 + 0.24}] 111.0
via 4 [expr {$strip_c2 - 1.5}] 109.75
wire metal5 -21.0 109.75 [expr {$strip_c2 - 1.5}] 109.75 1.6

# bank: a switch between each pair of capacitors, its gate and plate lines run down the centre
set switch_w 4.835
set bank_p_x {-5.5 -4.5 -3.5 -2.5}
set gate_line_x {-1.2 -0.4 0.4 1.2}
set bank_n_x {2.5 3.5 4.5 5.5}
set bank_p_end {26.6 25.0 23.4 21.8}
set bank_n_end {25.8 24.2 22.6 21.0}
set gate_end {6.4 4.2 4.2 6.4}

for {set k 0} {$k < 4} {incr k} {
    set y [lindex $bank_y $k]
    set w [lindex $bank_w $k]
    set nf [lindex $bank_nf $k]
    set sp [column_cap p $y $w 1]
    set sn [column_cap n $y $w 1]
    mos sky130_fd_pr__nfet_01v8 0.0 $y $switch_w 0.15 $nf split

    # drain bar to bank_p, source bar to bank_n
    set half [expr {$nf * 0.24 + 0.16}]
    set d_lo [expr {$y + 0.08 * $switch_w}]
    set d_hi [expr {$y + 0.44 * $switch_w}]
    rect metal2 -14.75 $d_lo [expr {-$half}] $d_hi
    rect metal2 $half [expr {2 * $y - $d_hi}] 14.75 [expr {2 * $y - $d_lo}]
    set yd [expr {$y + 0.26 * $switch_w}]
    set ys [expr {$y - 0.26 * $switch_w}]
    stack 2 4 -14.5 $yd
    rect metal4 [expr {$sp - 0.24}] [expr {$yd - 0.5}] -14.25 [expr {$yd + 0.5}]
    stack 2 4 14.5 $ys
    rect metal4 14.25 [expr {$ys - 0.5}] [expr {$sn + 0.24}] [expr {$ys + 0.5}]

    set xp [lindex $bank_p_x $k]
    set xg [lindex $gate_line_x $k]
    set xn [lindex $bank_n_x $k]
    via 2 $xp $yd
    wire metal3 $xp $yd $xp [lindex $bank_p_end $k] 0.4
    via 2 $xn $ys
    wire metal3 $xn $ys $xn [lindex $bank_n_end $k] 0.4
    set yg [expr {$y + $switch_w / 2.0 + 0.55}]
    stack 1 3 $xg $yg
    wire metal3 $xg $yg $xg [lindex $gate_end $k] 0.4
}

# ---------------------------------------------------------------- varactors and their gate resistors
# Five sections a side, diffusions on VSS and the ladder taps, which come up the outer lines.

set side_lines {VSS 64.0 v02 65.0 v04 66.0 v06 67.0 vladder 68.0}
set varactors {
    VSS     146.0 6.665 12
    v02     136.5 4.335 3
    v04     126.5 6.665 6
    v06     115.5 7.665 6
    vladder 104.0 7.665 6
}
set varactor_x 56.0
set gate_line 47.0
set resistor_y 95.0
set vtune_y [expr {$resistor_y - 2.2}]
set side_bottom -11.0

foreach {side sign} {p -1.0 n 1.0} {
    set xv [expr {$sign * $varactor_x}]
    set xl [expr {$sign * $gate_line}]
    set strip [set gate_${side}_strip]
    rect metal4 [expr {min($strip, $xl) - 0.25}] [expr {$varactor_cap_y - 0.5}] [expr {max($strip, $xl) + 0.25}] [expr {$varactor_cap_y + 0.5}]
    stack 3 4 $xl $varactor_cap_y
    wire metal3 $xl 150.6 $xl [expr {$resistor_y + 2.2}] 0.6
    foreach {net y w nf} $varactors {
        mos sky130_fd_pr__nfet_01v8 $xv $y $w 0.5 $nf tied
        set edge [expr {$xv + $sign * ($nf * 0.395 + 0.16)}]
        set xnet [expr {$sign * [dict get $side_lines $net]}]
        rect metal2 $xnet [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
        via 2 $xnet $y
        set yg [expr {$y + $w / 2.0 + 0.3}]
        rect metal1 [expr {$xv + $sign * ($nf * 0.395 - 0.495)}] [expr {$yg - 0.09}] $xl [expr {$yg + 0.09}]
        rect metal1 [expr {$xl - 0.2}] [expr {$yg - 0.09}] [expr {$xl + 0.2}] [expr {$yg + 0.4}]
        stack 1 3 $xl [expr {$yg + 0.2}]
    }
    device sky130_fd_pr__res_high_po_0p69 $xl $resistor_y w 0.69 l 2.35 viagb 100
    pad_up $xl [expr {$resistor_y + 2.2}] 3
    pad_up $xl $vtune_y 2
}
wire metal2 -47.0 $vtune_y 47.0 $vtune_y 0.4

foreach {net x} $side_lines {
    wire metal3 [expr {-$x}] 147.0 [expr {-$x}] $side_bottom 0.4
    wire metal3 $x 147.0 $x $side_bottom 0.4
}
wire metal3 $v015_x $v015_y $v015_x $side_bottom 0.4

# ---------------------------------------------------------------- bank bias resistors and drivers
# One slice a bit: two 50 um resistors from bank_bias to the plates, and below them the band
# inverter, the switch driver and the bias switches, on local tracks above and shared ones below.

set slice_x {-40.0 -15.0 15.0 40.0}
set res_y 14.0
set driver_y -1.0
set track_band 2.6
set track_inverted 3.4
set track_switch 4.2
set track_bias 5.0
set track_vreg -5.5
set track_vss -6.5
set track_v04 -7.5

# A one-finger MOS with its drain, source, gate and guard ring brought out on metal3.
# With no bottom gate contact the generator shifts the device down by dy.
proc small {type x y w tracks} {
    device $type $x $y w $w l 0.15 nf 1 botc 0 viagb 100
    set dy [expr {[string match *pfet* $type] ? -0.18 : -0.155}]
    set yc [expr {$y + $dy}]
    set top [expr {$yc + $w / 2.0}]
    set bottom [expr {$yc - $w / 2.0}]
    rect metal1 [expr {$x - 1.3}] [expr {$yc - 0.1}] [expr {$x - 0.22}] [expr {$yc + 0.1}]
    rect metal1 [expr {$x + 0.22}] [expr {$yc - 0.1}] [expr {$x + 1.3}] [expr {$yc + 0.1}]
    rect metal1 [expr {$x - 0.1}] [expr {$top + 0.25}] [expr {$x + 0.1}] [expr {$top + 1.3}]
    lassign $tracks drain gate source bulk
    set points [list [expr {$x - 1.3}] $yc $drain  $x [expr {$top + 1.3}] $gate \
        [expr {$x + 1.3}] $yc $source  $x [expr {$bottom - 0.55}] $bulk]
    foreach {px py track} $points {
        stack 1 3 $px $py
        to_track $px $py $track
    }
}

# terminal at (x, y) on metal3 down or up to a metal2 track
proc to_track {x y track} {
    wire metal3 $x $y $x $track 0.4
    via 2 $x $track
}

for {set k 0} {$k < 4} {incr k} {
    set X [lindex $slice_x $k]

    # resistors and their plate connections
    set rp [snake_resistor [expr {$X - 3.5}] $res_y 10.0 5]
    set rn [snake_resistor [expr {$X + 3.5}] $res_y 10.0 5]
    foreach r [list $rp $rn] end [list [lindex $bank_p_end $k] [lindex $bank_n_end $k]] \
            line [list [lindex $bank_p_x $k] [lindex $bank_n_x $k]] {
        lassign $r xa ya xb yb
        pad_up $xa $ya 3
        to_track $xa $ya $track_bias
        pad_up $xb $yb 3
        wire metal3 $xb $yb $xb $end 0.4
        via 2 $xb $end
        via 2 $line $end
        wire metal2 $xb $end $line $end 0.4
    }

    # drivers: band inverter (XM50, XM51), switch driver (XM52, XM53), bias switches (XM66, XM67)
    set x [expr {$X - 9.0}]
    rect nwell [expr {$x - 1.6}] [expr {$driver_y - 2.6}] [expr {$x + 5.2}] [expr {$driver_y + 2.2}]
    set drivers [list \
        sky130_fd_pr__pfet_01v8 -9.0 1.0  [list $track_inverted $track_band $track_vreg $track_vreg] \
        sky130_fd_pr__pfet_01v8 -5.4 2.0  [list $track_switch $track_inverted $track_vreg $track_vreg] \
        sky130_fd_pr__nfet_01v8 -1.8 0.42 [list $track_inverted $track_band $track_vss $track_vss] \
        sky130_fd_pr__nfet_01v8 1.8  1.0  [list $track_switch $track_inverted $track_vss $track_vss] \
        sky130_fd_pr__nfet_01v8 5.4  0.42 [list $track_bias $track_inverted $track_v04 $track_vss] \
        sky130_fd_pr__nfet_01v8 9.0  0.42 [list $track_bias $track_switch $track_vss $track_vss]]
    foreach {type dx w tracks} $drivers {
        small $type [expr {$X + $dx}] $driver_y $w $tracks
    }

    foreach track [list $track_band $track_inverted $track_switch $track_bias] {
        wire metal2 [expr {$X - 10.3}] $track [expr {$X + 10.3}] $track 0.4
    }
    label_at band$k 2 [expr {$X - 10.0}] $track_band
}

# switch gate lines reach their slices' tracks
via 2 -0.4 $track_switch
via 2 0.4 $track_switch
wire metal2 -4.7 $track_switch -0.4 $track_switch 0.4
wire metal2 0.4 $track_switch 4.7 $track_switch 0.4
foreach {line drop} {-1.2 -27.5 1.2 27.5} {
    via 2 $line 6.4
    wire metal2 $line 6.4 $drop 6.4 0.4
    via 2 $drop 6.4
    to_track $drop 6.4 $track_switch
    wire metal2 $drop $track_switch [expr {$drop < 0 ? -29.7 : 29.7}] $track_switch 0.4
}

# shared tracks out to the side lines
wire metal2 -70.0 $track_vss 70.0 $track_vss 0.6
wire metal2 -70.0 $track_v04 70.0 $track_v04 0.6
wire metal2 -52.0 $track_vreg 73.0 $track_vreg 0.6
foreach x {-64.0 64.0} { via 2 $x $track_vss }
foreach x {-66.0 66.0} { via 2 $x $track_v04 }

# the other ladder taps join their left and right lines
foreach {y x} {-8.5 65.0 -9.5 67.0 -10.5 68.0} {
    wire metal2 [expr {-$x}] $y $x $y 0.4
    via 2 [expr {-$x}] $y
    via 2 $x $y
}

# vreg from the shared track up to the capacitors' metal5
wire metal4 72.0 $track_vreg 72.0 $vreg_bus_y 2.0
stack 2 4 72.0 $track_vreg
via 4 72.0 $vreg_bus_y

# supply subcell: LDO bypass network and the VBG ladder with its capacitors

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

# ---------------------------------------------------------------- supply: bypass network and ladder
# The subcell sits under the core, its met3 pins along its top edge. Each shared track drops
# onto its pin on metal3.

draw_supply
load vco
set supply_x -180.0
set supply_top -14.0
set supply_y [expr {$supply_top - 455.1}]
box ${supply_x}um ${supply_y}um ${supply_x}um ${supply_y}um
getcell vco_supply child 0 0

proc pin_drop {name x track} {
    global supply_pins supply_x supply_y
    lassign [dict get $supply_pins $name] px py pw ph
    set bottom [expr {$supply_y + $py + $ph / 2.0}]
    via 2 $x $track
    wire metal3 $x $track $x $bottom 0.6
    rect metal3 [expr {$x - 0.5}] [expr {$bottom - 1.0}] [expr {$x + 0.5}] [expr {$bottom + 1.0}]
}

wire metal2 -165.0 $track_vss -70.0 $track_vss 0.6
pin_drop VSS -165.0 $track_vss
wire metal2 -100.0 $track_vreg -52.0 $track_vreg 0.6
pin_drop vreg -100.0 $track_vreg
wire metal2 $v015_x -12.5 19.0 -12.5 0.4
via 2 $v015_x -12.5
wire metal3 $v015_x $side_bottom $v015_x -12.5 0.4
pin_drop v015 19.0 -12.5
pin_drop v02 50.0 -8.5
wire metal2 70.0 $track_v04 85.0 $track_v04 0.6
pin_drop v04 85.0 $track_v04
wire metal2 67.0 -9.5 120.0 -9.5 0.4
pin_drop v06 120.0 -9.5
wire metal2 68.0 -10.5 155.0 -10.5 0.4
pin_drop vladder 155.0 -10.5

# bypass has no wire of its own here, only the label on its pin
lassign [dict get $supply_pins bypass] px py pw ph
set bypass_x [expr {$supply_x + $px + $pw / 2.0}]
set bypass_y [expr {$supply_y + $py + $ph / 2.0}]
rect metal3 [expr {$bypass_x - 1.0}] [expr {$bypass_y - 1.0}] [expr {$bypass_x + 1.0}] [expr {$bypass_y + 1.0}]

# ---------------------------------------------------------------- ports and probed nets
load vco
label_at vreg 4 72.0 100.0
label_at VSS 3 -64.0 50.0
label_at vtune 2 0.0 $vtune_y
label_at vladder 3 -68.0 50.0
label_at tank_p 5 -21.0 60.0
label_at tank_n 5 21.0 60.0
label_at gate_p 3 -47.0 120.0
label_at gate_n 3 47.0 120.0
label_at tail 3 0.0 165.0
label_at v015 3 $v015_x 100.0
label_at v02 3 -65.0 50.0
label_at v04 3 -66.0 50.0
label_at v06 3 -67.0 50.0
label_at bypass 3 $bypass_x $bypass_y

# ---------------------------------------------------------------- output and checks
# GDS goes out before the full DRC, which leaves its own CIF style behind (no RPM layer).
load vco
select top cell
if {![info exists keep_open]} {
    file mkdir build/layout
    gds write build/layout/vco.gds
}
drc style drc(full)
drc on
drc check
drc catchup
set drc_errors 0
foreach {why boxes} [drc listall why] {
    puts "vco DRC: $why ([llength $boxes])"
    incr drc_errors [llength $boxes]
}
lassign [box values] llx lly urx ury
puts [format "vco: %.2f x %.2f um, DRC errors: %d" [expr {($urx - $llx) / 200.0}] [expr {($ury - $lly) / 200.0}] $drc_errors]
if {![info exists keep_open]} {
    if {$drc_errors != 0} {
        file delete build/layout/vco.gds
        puts stderr "vco: Magic DRC errors"
        exit 1
    }
    quit -noprompt
}
