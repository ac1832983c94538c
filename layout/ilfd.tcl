# ilfd leaf, drawn by Magic in build/layout (make layout)
snap internal
drc off
load ilfd -silent
cellname writeable ilfd true

proc grid {v} {expr {int(round($v * 200.0))}}

# a block drawn about its own origin is lifted by base
set base 0.0

proc rect {layer x1 y1 x2 y2} {
    set y1 [expr {$y1 + $::base}]
    set y2 [expr {$y2 + $::base}]
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# contact centred on x y, both metals grown around it
array set via_metals {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
array set via_width {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
proc via {type x y {w 0} {h 0}} {
    global via_metals via_width
    if {$w == 0} {set w $via_width($type)}
    if {$h == 0} {set h $w}
    lassign $via_metals($type) lower upper
    set grow_lower [expr {$type in {mcon via4} ? 0.0 : 0.06}]
    set grow_upper [expr {$type eq "via4" ? 0.12 : 0.06}]
    foreach {layer g} [list $lower $grow_lower $upper $grow_upper $type 0.0] {
        rect $layer [expr {$x - $w/2 - $g}] [expr {$y - $h/2 - $g}] [expr {$x + $w/2 + $g}] [expr {$y + $h/2 + $g}]
    }
}

# narrow in x, for stripes 0.44 um apart
proc via1_tall {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {x y first last {w 0}} {
    for {set level $first} {$level <= $last} {incr level} {
        via via$level $x $y [expr {$level == 4 ? 0 : $w}]
    }
}

proc place {name device x y orient args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    set y [expr {$y + $::base}]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
    identify $name
}

proc stripes {x nf pitch} {
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}]}
    return $xs
}

# via1 on the stripes of one parity, under a metal2 strap from x1 to x2
proc strap {x nf pitch parity y x1 x2 {half 0.3}} {
    set i 0
    foreach sx [stripes $x $nf $pitch] {
        if {$i % 2 == $parity} {via via1 $sx $y}
        incr i
    }
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# gate contact rows above and below the channel, joined by metal1 bars
proc gate_bars {y lo hi x1 x2} {
    rect metal1 $x1 [expr {$y + $lo}] $x2 [expr {$y + $hi}]
    rect metal1 $x1 [expr {$y - $hi}] $x2 [expr {$y - $lo}]
}

proc mim {name w x y flip} {
    place $name cap_mim_m3_1 $x $y [expr {$flip ? "h" : "0"}] w $w l $w
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

set nch {l 0.15 viagb 100}
set pch {viagt 100}
set edge 32.0
set top 25.1
set bottom -108.0

# cross-quad pair, M1 top left and bottom right, M2 top right and bottom left,
# with the injectors M3 and M4 beside the top row
foreach side {-1 1} {
    set o [expr {$side < 0 ? "0" : "h"}]
    set x [expr {4.6 * $side}]
    set inj [expr {11.6 * $side}]
    place [expr {$side < 0 ? "M1a" : "M2a"}] nfet_01v8 $x 2.6 $o l 0.15 viagt 100 w 2 nf 10
    place [expr {$side < 0 ? "M2b" : "M1b"}] nfet_01v8 $x -2.6 $o {*}$nch w 2 nf 10
    place [expr {$side < 0 ? "M3" : "M4"}] nfet_01v8 $inj 2.6 $o l 0.15 viagt 100 w 2 nf 8

    # tank strap: injector sources and top-row drains, out to the trunk
    strap $inj 8 0.48 0 3.05 [expr {20.0 * $side}] [expr {1.9 * $side}]
    strap $x 10 0.48 1 3.05 [expr {20.0 * $side}] [expr {1.9 * $side}]
    stack [expr {19.6 * $side}] 3.05 2 3 0.4

    # a under the injectors, cs under both rows
    strap $inj 8 0.48 1 2.15 [expr {13.3 * $side}] [expr {9.9 * $side}]
    strap $x 10 0.48 0 2.15 [expr {7.2 * $side}] 0
    strap $x 10 0.48 0 -3.05 [expr {7.2 * $side}] 0

    # bottom-row drains meet the top-row gate of the same side at the axis
    strap $x 10 0.48 1 -2.15 [expr {6.72 * $side}] [expr {0.25 * $side}]
    via via1 [expr {0.45 * $side}] -2.15
    gate_bars 2.6 1.16 1.39 [expr {6.905 * $side}] [expr {0.3 * $side}]
    rect metal1 [expr {0.6 * $side}] -2.34 [expr {0.3 * $side}] [expr {$side < 0 ? 6.9 : 6.0}]

    # bottom-row gates leave outwards and climb to the tank strap
    gate_bars -2.6 1.16 1.39 [expr {2.295 * $side}] [expr {8.4 * $side}]
    rect metal1 [expr {8.4 * $side}] -3.99 [expr {8.1 * $side}] 3.24
    via via1 [expr {8.25 * $side}] 3.05

    # injector gates outwards, g up to its line
    gate_bars 2.6 1.16 1.39 [expr {9.775 * $side}] [expr {14.6 * $side}]
    rect metal1 [expr {14.6 * $side}] 1.21 [expr {14.3 * $side}] 3.99
    via via1 [expr {14.45 * $side}] 3.8
    rect metal2 [expr {14.65 * $side}] 3.8 [expr {14.25 * $side}] 7.8

    # a past the bank to the bar over C1, the two cs straps joined
    via via2 [expr {12.6 * $side}] 2.15
    rect metal3 [expr {12.8 * $side}] 2.15 [expr {12.4 * $side}] -4.9
    via via3 [expr {12.6 * $side}] -4.9
    rect metal4 [expr {12.9 * $side}] -4.9 [expr {12.3 * $side}] -60.4
    via via2 [expr {5.5 * $side}] 2.15
    via via2 [expr {5.5 * $side}] -3.05
    rect metal3 [expr {5.7 * $side}] 2.15 [expr {5.3 * $side}] -3.05

    # top ground rail, open at the axis for the gate crossing
    rect metal1 [expr {1.0 * $side}] 4.285 [expr {($edge + 0.5) * $side}] 5.0

    # tank trunks from the bank to the coil ports
    set net [expr {$side < 0 ? "tp" : "tn"}]
    rect metal4 [expr {18.6 * $side}] -51.0 [expr {20.6 * $side}] $top
    label_port $net metal4 [expr {18.6 * $side}] [expr {$top - 1.0}] [expr {20.6 * $side}] $top
}
rect metal1 [expr {-$edge - 0.5}] -5.0 [expr {$edge + 0.5}] -4.285
rect metal2 -14.65 7.4 14.65 7.8

# cs leaves the bottom strap on metal5 down the axis to C13 and the bottom edge
stack 0 -3.05 2 4 0.4
rect metal5 -0.8 -2.2 0.8 $bottom
label_port cs metal5 -0.8 $bottom 0.8 [expr {$bottom + 1.0}]

# cross coupling over the axis: tp to M2a's gate at y 5.8, tn to M1a's gate at y 6.6
via via2 -2.2 3.05
rect metal3 -2.4 3.05 -2.0 6.0
rect metal3 -2.4 5.6 0.65 6.0
stack 0.45 5.8 1 2
via via2 2.2 3.05
rect metal3 2.0 3.05 2.4 6.8
rect metal3 2.4 6.4 -0.65 6.8
stack -0.45 6.6 1 2

# ct down both sides to the bank resistors, ground rails on both edges
foreach side {-1 1} {
    set x [expr {21.8 * $side}]
    rect metal2 [expr {$x - 0.2}] -56.0 [expr {$x + 0.2}] 20.1
    via via2 $x 20.1
    rect metal3 [expr {$x - 0.2}] 20.1 [expr {$x + 0.2}] 22.05
    via via2 $x 22.05
    rect metal1 [expr {($edge - 1.0) * $side}] -99.0 [expr {($edge + 0.5) * $side}] [expr {$side < 0 ? 9.31 : 14.835}]
}
label_port vss metal1 [expr {-$edge - 0.5}] -5.0 [expr {-$edge + 0.5}] -4.285

# C2 and C4 on the trunks just under the pair
foreach side {-1 1} name {C2 C4} {
    set w 5.6
    set x [expr {$side * (19.0 + $w / 2.0 + 0.535)}]
    mim $name $w $x -8.0 [expr {$side < 0}]
    rect metal3 $x -8.3 [expr {$edge * $side}] -7.7
    stack [expr {$edge * $side}] -8.0 1 2 0.4
}

# bank: per bit a switch, two pull-downs, two mims on the trunks and two bias resistors to ct
foreach bit {0 1 2} nf {2 4 8} w {4.0 5.7 7.9} yb {-16.0 -32.0 -48.0} {
    set index [expr {10 + 3 * $bit}]
    set pulls [list M[expr {$index + 1}] M[expr {$index + 2}]]
    set caps [list C[expr {6 + 2 * $bit}] C[expr {7 + 2 * $bit}]]
    set res [list R[expr {2 + 2 * $bit}] R[expr {3 + 2 * $bit}]]
    place M$index nfet_01v8 0 $yb 0 {*}$nch w 7 nf $nf
    set reach [expr {$nf * 0.24 + 0.2}]
    strap 0 $nf 0.48 0 [expr {$yb + 0.8}] $reach -4.94
    strap 0 $nf 0.48 1 [expr {$yb - 0.8}] [expr {-$reach + 0.48}] 4.94
    rect metal1 -5.145 [expr {$yb + 3.66}] 5.145 [expr {$yb + 3.89}]
    rect metal1 [expr {-$reach}] [expr {$yb - 3.89}] $reach [expr {$yb - 3.66}]
    label_port c$bit metal1 -1.0 [expr {$yb + 3.66}] 1.0 [expr {$yb + 3.89}]
    rect metal1 [expr {-$edge - 0.5}] [expr {$yb - 5.0}] [expr {$edge + 0.5}] [expr {$yb - 4.17}]
    foreach side {-1 1} pull $pulls cap $caps r $res {
        set o [expr {$side < 0 ? "0" : "h"}]
        set s $side
        set yn [expr {$yb + 0.8 * ($side < 0 ? 1 : -1)}]
        rect metal1 [expr {3.5 * $s}] [expr {$yb - 3.89}] [expr {3.2 * $s}] [expr {$yb + 3.89}]
        rect metal1 [expr {$reach * $s}] [expr {$yb - 3.89}] [expr {3.5 * $s}] [expr {$yb - 3.66}]

        # pull-down beside the switch, gate in line with the switch's top row
        set yd [expr {$yb + 3.405}]
        place $pull nfet_01v8 [expr {5.0 * $s}] $yd $o {*}$nch w 0.5 nf 1 botc 0
        via1_tall [expr {4.78 * $s}] [expr {$yd - 0.155}]
        rect metal2 [expr {4.94 * $s}] [expr {$yd - 0.155}] [expr {4.62 * $s}] $yn
        rect metal1 [expr {5.335 * $s}] [expr {$yd - 0.8}] [expr {5.105 * $s}] [expr {$yd - 0.35}]
        rect metal1 [expr {6.6 * $s}] [expr {$yb - 5.0}] [expr {6.0 * $s}] [expr {$yd - 0.765}]
        rect metal1 [expr {6.6 * $s}] [expr {$yd - 0.995}] [expr {5.0 * $s}] [expr {$yd - 0.765}]

        # node to the mim's bottom plate
        via via2 [expr {4.0 * $s}] $yn
        set xc [expr {$s * (19.0 + $w / 2.0 + 0.535)}]
        mim $cap $w $xc $yb [expr {$side < 0}]
        rect metal3 [expr {4.0 * $s}] [expr {$yn - 0.3}] $xc [expr {$yn + 0.3}]

        # bias resistor under the row, inner end on the node, outer end on ct
        set yr [expr {$yb - 7.4}]
        place $r res_high_po_0p35 [expr {12.5 * $s}] $yr [expr {$side < 0 ? "90" : "90h"}] l 20.73 nx 5 snake 1 viagl 100
        foreach {xa ya} [list [expr {3.215 * $s}] [expr {$yr - 1.66}] [expr {21.785 * $s}] [expr {$yr + 1.66}]] {
            rect metal1 [expr {$xa - 1.08}] [expr {$ya - 0.175}] [expr {$xa + 1.08}] [expr {$ya + 0.175}]
            rect mcon [expr {$xa - 0.99}] [expr {$ya - 0.085}] [expr {$xa + 0.99}] [expr {$ya + 0.085}]
            via via1 $xa $ya
        }
        rect metal2 [expr {3.375 * $s}] [expr {$yr - 1.66}] [expr {3.055 * $s}] $yn
    }
}

# C1 under the bank with a's bar over it, C13 fed from C1's bottom strip
mim C1 27 0.73 -75.0 0
rect metal4 -12.9 -61.0 12.9 -60.4
rect metal4 -8.3 -62.3 -7.7 -60.4
rect metal4 7.7 -62.3 8.3 -60.4
mim C13 15 -0.73 -98.0 1
rect metal4 14.66 -91.3 15.14 -88.6
rect metal4 7.0 -91.3 15.14 -90.7
rect metal3 [expr {-$edge}] -98.3 $edge -97.7
foreach side {-1 1} {stack [expr {$edge * $side}] -98.0 1 2 0.4}
rect metal4 -0.8 -107.3 0.8 -104.0
via via4 0 -106.5 1.2

# upper block: injection coupling C12 and gate bias R1, then the pmos row
set base 3.6
mim C12 8 0.73 9.2 0
via via2 0 4.0
rect metal3 -0.3 4.0 0.3 5.2
label_port inj metal4 -1.0 8.0 1.0 10.0
place R1 res_high_po_0p35 -9.0 9.0 0 l 5.94 nx 4 snake 1 viagb 100
foreach x {-10.245 -7.755} {
    rect metal1 [expr {$x - 0.175}] 6.16 [expr {$x + 0.175}] 8.32
    rect mcon [expr {$x - 0.085}] 6.25 [expr {$x + 0.085}] 8.23
}
via via1 -7.755 6.6
rect metal2 -7.915 4.0 -7.595 6.6
label_port vinj metal1 -10.42 7.5 -10.07 8.32
rect metal1 [expr {-$edge - 0.5}] 4.9 -6.9 5.71

# M6 sources the tank, M5 mirrors it, M7 pulls ibp to vdd in standby
set yp 18.0
place M6 pfet_01v8 0 $yp 0 {*}$pch w 2 l 0.5 nf 60
place M5 pfet_01v8 -26.6 $yp 0 {*}$pch w 2 l 0.5 nf 1
strap 0 60 0.79 1 [expr {$yp + 0.45}] -23.11 23.11
strap 0 60 0.79 0 [expr {$yp - 0.45}] -27.2 25.4
via via1 -26.995 [expr {$yp - 0.45}]
gate_bars $yp 1.205 1.435 -26.83 23.535
rect metal1 -25.1 [expr {$yp - 1.435}] -24.8 [expr {$yp + 1.435}]
via via1 -26.205 [expr {$yp + 0.45}]
via via1 -24.95 [expr {$yp + 0.45}]
rect metal2 -28.94 [expr {$yp + 0.15}] -24.75 [expr {$yp + 0.75}]
label_port ibp metal1 -25.1 [expr {$yp - 1.0}] -24.8 [expr {$yp - 0.4}]
rect metal2 25.0 [expr {$yp - 0.75}] 25.4 [expr {$yp + 2.2}]
via via1 25.2 [expr {$yp + 2.1}]
rect metal1 -30.3 [expr {$yp + 1.73}] 28.3 [expr {$yp + 3.1}]
label_port vdd metal1 -2.0 [expr {$yp + 2.0}] 2.0 [expr {$yp + 3.1}]
rect nwell -30.1 [expr {$yp - 2.095}] 28.1 [expr {$yp + 2.095}]

# ct up to the coil's centre tap
stack 0 [expr {$yp + 0.45}] 2 3 0.4
rect metal4 -0.5 [expr {$yp + 0.45}] 0.5 [expr {$top - $base}]
label_port ct metal4 -0.5 [expr {$top - $base - 1.0}] 0.5 [expr {$top - $base}]

# standby inverter M8 over M9, its output to M7's gate
set ys [expr {$yp + 0.675}]
place M7 pfet_01v8 -29.0 $ys 0 {*}$pch w 1 l 0.15 nf 1 topc 0
place M8 pfet_01v8 27.0 $ys 0 {*}$pch w 1 l 0.15 nf 1 topc 0
place M9 nfet_01v8 27.0 12.0 0 {*}$nch w 0.5 nf 1 botc 0
foreach x {-29.22 26.78} {rect metal1 [expr {$x - 0.115}] [expr {$ys + 0.6}] [expr {$x + 0.115}] [expr {$ys + 1.1}]}
rect metal1 26.665 11.2 26.895 11.65
rect metal1 26.855 12.255 27.145 [expr {$ys - 0.525}]
label_port standby metal1 26.855 13.0 27.145 14.0
via1_tall 27.22 11.845
via1_tall 27.22 [expr {$ys + 0.18}]
rect metal2 27.06 11.845 27.38 [expr {$ys + 0.18}]
rect metal1 26.3 10.8 [expr {$edge + 0.5}] 11.235
via via2 27.22 15.0
rect metal3 -29.2 14.8 27.4 15.2
stack -29.0 15.0 1 2
rect metal1 -29.145 15.0 -28.855 [expr {$ys - 0.525}]
via1_tall -28.78 [expr {$yp + 0.55}]

select top cell
gds write ilfd.gds
quit -noprompt
