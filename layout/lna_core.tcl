# lna_core layout

set out build/layout
file mkdir $out
cd $out

# Geometry helpers, all in microns
proc g {x} { return [format %.3f [expr {round($x / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {level x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    sky130::via${level}_draw
}

proc finish {cell} {
    select top cell
    set b {}
    foreach v [box values] { lappend b [magic::i2u $v] }
    set ::bbox($cell) $b
    save $cell
}

proc fresh {cell} {
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0
}

# Every cell is drawn facing up: each pin is a stub {layer x1 x2 y} that a
# vertical wire can leave upwards from.  Cells below a channel are mirrored.
proc pin {cell name layer x1 x2 y} {
    set ::pins($cell,$name) [list $layer $x1 $x2 $y]
}

# Transistor row with guard ring and straps.  Drains go to an upper M3 bar
# that leaves on the left, sources to a lower M3 bar that leaves on the
# right, and the gate is an M2 frame round the fingers.  With dummies, nf
# counts them too, and every dummy has its gate and both sides on the source.
proc fet {cell model w l nf {dummies 0}} {
    fresh $cell
    set pfet [string match *pfet* $model]
    set g2p [expr {$pfet ? 0.32 : 0.275}]

    # An odd number of units ends on a drain.  Its dummies then get their own
    # diffusion, because a dummy sharing the drain strip would sit on the
    # drain net, and Magic books that whole net's junction on such a device.
    set apart [expr {$dummies && $nf % 2}]
    set core [expr {$apart ? $nf - 2 : $nf}]
    set p [dict merge [sky130::${model}_defaults] [dict create \
        w $w l $l nf $core topc 1 botc 1 guard 1 viagt 100 viagb 100 \
        set_x_to_guard 1.6 set_y_to_guard 1.3]]
    set g2d 0.145
    set effl 0.185
    # Short fingers are spread to a 0.54 um pitch so that every finger has a
    # poly contact at both ends; the generator would otherwise alternate them.
    if {$l < 0.26} {
        set g2d 0.175
        set effl 0.19
        dict set p gate_to_diffcont $g2d
        dict set p min_effl $effl
        dict set p min_allc 0
    }
    set he [expr {$core > 1 && $l < $effl ? $effl / 2.0 : $l / 2.0}]
    set pitch [expr {2 * ($he + $g2d)}]

    set hw [expr {$w / 2.0}]
    set xl [expr {-$core / 2.0 * $pitch}]
    set xr [expr {$core / 2.0 * $pitch}]
    set xo $xr
    set padx [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set ypad [expr {$hw + $g2p}]

    # strips {x drain} and dummy ties {strip gate}
    set strips {}
    for {set j 0} {$j <= $core} {incr j} {
        set drain [expr {$j % 2 == 0}]
        if {$dummies && !$apart && ($j == 0 || $j == $core)} { set drain 0 }
        lappend strips [list [expr {$xl + $j * $pitch}] $drain]
    }
    set ties {}
    if {$dummies && !$apart} {
        lappend ties [list $xl [expr {$xl + $pitch / 2.0}]] [list $xr [expr {$xr - $pitch / 2.0}]]
    }

    # separate dummies, 0.3 um of bare substrate from the row
    if {$apart} {
        set reach [expr {$l / 2.0 + $g2d}]
        set xd [expr {$xr + 0.145 + 0.3 + $reach + 0.145}]
        set xo [expr {$xd + $reach}]
        set dummy [dict merge $p [dict create nf 1 guard 0]]
        foreach side {-1 1} {
            sky130::${model}_draw $dummy
            box values [g [expr {-$reach - 0.5}]]um [g [expr {-$hw - 1.5}]]um \
                [g [expr {$reach + 0.5}]]um [g [expr {$hw + 1.5}]]um
            select area
            move [expr {$side > 0 ? "e" : "w"}] [g $xd]um
            select clear
            lappend strips [list [expr {$side * ($xd - $reach)}] 0] [list [expr {$side * $xo}] 0]
            lappend ties [list [expr {$side * $xo}] [expr {$side * $xd}]]
        }
        dict set p set_x_to_guard [expr {1.6 + $xo - $xr}]
    }
    sky130::${model}_draw $p
    set xring [expr {$xo + 0.145 + 1.6}]
    set yring [expr {$ypad + 0.165 + 1.3}]

    # source and drain straps
    set split 0.2
    foreach strip $strips {
        lassign $strip x drain
        if {$drain} {
            via 1 [expr {$x - 0.13}] $split [expr {$x + 0.13}] [expr {$hw - 0.1}]
        } else {
            via 1 [expr {$x - 0.13}] [expr {0.1 - $hw}] [expr {$x + 0.13}] -$split
        }
    }
    rect m2 [expr {-$xo - 0.18}] $split [expr {$xo + 0.18}] [expr {$hw - 0.05}]
    rect m2 [expr {-$xo - 0.18}] [expr {0.05 - $hw}] [expr {$xo + 0.18}] -$split
    via 2 [expr {-$xo - 0.1}] [expr {$split + 0.1}] [expr {$xo + 0.1}] [expr {$hw - 0.15}]
    via 2 [expr {-$xo - 0.1}] [expr {0.15 - $hw}] [expr {$xo + 0.1}] [expr {-$split - 0.1}]
    rect m3 [expr {-$xring - 2.3}] [expr {$split + 0.05}] [expr {$xo + 0.15}] [expr {$hw - 0.05}]
    rect m3 [expr {-$xo - 0.15}] [expr {0.05 - $hw}] [expr {$xring + 2.3}] [expr {-$split - 0.05}]

    # gate frame
    set first [expr {$dummies && !$apart ? 1 : 0}]
    set last [expr {$core - 1 - $first}]
    set x0 [expr {$xl + ($first + 0.5) * $pitch - $padx}]
    set x1 [expr {$xl + ($last + 0.5) * $pitch + $padx}]
    foreach s {1 -1} {
        rect m1 $x0 [expr {$s * ($ypad - 0.115)}] $x1 [expr {$s * ($ypad + 0.5)}]
        via 1 $x0 [expr {$s * ($ypad + 0.05)}] $x1 [expr {$s * ($ypad + 0.45)}]
        rect m2 [expr {-$xo - 1.1}] [expr {$s * ($hw + 0.3)}] [expr {$xo + 1.1}] [expr {$s * ($ypad + 0.5)}]
    }
    set ytop [expr {$ypad + 0.5}]
    rect m2 [expr {-$xo - 1.1}] -$ytop [expr {-$xo - 0.5}] $ytop
    rect m2 [expr {$xo + 0.5}] -$ytop [expr {$xo + 1.1}] $ytop

    # dummies, gate tied to the outer strip
    foreach tie $ties {
        lassign $tie xs xg
        foreach s {1 -1} {
            rect m1 [expr {min($xs, $xg) - 0.115}] [expr {$s * ($hw - 0.3)}] \
                [expr {max($xs, $xg) + 0.115}] [expr {$s * ($ypad + 0.115)}]
        }
    }

    # ring tap
    via 1 [expr {$xo + 1.5}] [expr {$yring - 0.13}] [expr {$xo + 2.1}] [expr {$yring + 0.13}]

    pin $cell D m3 [expr {-$xring - 2.3}] [expr {-$xring - 0.6}] [expr {$split + 0.05}]
    pin $cell S m3 [expr {$xring + 1.0}] [expr {$xring + 2.3}] [expr {0.05 - $hw}]
    pin $cell G m2 -0.5 0.5 [expr {$hw + 0.3}]
    pin $cell B m2 [expr {$xo + 1.5}] [expr {$xo + 2.1}] [expr {$yring - 0.13}]
    finish $cell
}

# Column of narrow long units, one finger each, stacked with the generator's
# m.  The end units are dummies tied to the source.  Units listed in
# switched take their gate from a second strap, pin GS.
proc fet_column {cell model w l m {switched {}}} {
    fresh $cell
    set p [dict merge [sky130::${model}_defaults] [dict create \
        w $w l $l nf 1 m $m topc 1 botc 1 guard 1 viagt 100 viagb 100 \
        set_x_to_guard 1.3 set_y_to_guard 1.3]]
    sky130::${model}_draw $p

    set hw [expr {$w / 2.0}]
    set ypad [expr {$hw + 0.275}]
    set dy [expr {2 * ($ypad + 0.165) + 0.21}]
    set xs [expr {$l / 2.0 + 0.145}]
    set padx [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set yend [expr {($m - 1) / 2.0 * $dy + $ypad + 0.165 + 1.3}]
    set xring [expr {$xs + 0.145 + 1.3}]

    # gate straps, one in the middle or two side by side
    set straps {{-0.5 0.5}}
    set gates {{-0.4 0.4} {-0.4 0.4}}
    if {$switched ne {}} {
        set straps {{-0.8 -0.3} {0.3 0.8}}
        set gates $straps
    }

    for {set k 0} {$k < $m} {incr k} {
        set y [expr {($k - ($m - 1) / 2.0) * $dy}]
        via 1 [expr {$xs - 0.13}] [expr {$y - 0.3}] [expr {$xs + 0.13}] [expr {$y + 0.3}]
        if {$k == 0 || $k == $m - 1} {
            rect m1 [expr {-$xs - 0.115}] [expr {$y + $hw - 0.2}] [expr {-$padx + 0.1}] [expr {$y + $ypad + 0.115}]
            rect m1 [expr {$xs + 0.115}] [expr {$y - $hw + 0.2}] [expr {$padx - 0.1}] [expr {$y - $ypad - 0.115}]
        } else {
            via 1 [expr {-$xs - 0.13}] [expr {$y - 0.3}] [expr {-$xs + 0.13}] [expr {$y + 0.3}]
            lassign [lindex $gates [expr {$k in $switched}]] gx1 gx2
            foreach s {1 -1} {
                via 1 $gx1 [expr {$y + $s * $ypad - 0.13}] $gx2 [expr {$y + $s * $ypad + 0.13}]
            }
        }
    }
    set ytop [expr {$yend + 1.2}]
    rect m2 [expr {-$xs - 0.18}] [expr {-$yend + 1.0}] [expr {-$xs + 0.18}] $ytop
    rect m2 [expr {$xs - 0.18}] [expr {-$yend + 1.0}] [expr {$xs + 0.18}] $ytop
    foreach strap $straps {
        lassign $strap gx1 gx2
        rect m2 $gx1 [expr {-$yend + 1.0}] $gx2 $ytop
    }
    via 2 [expr {-$xs - 0.14}] [expr {$ytop - 0.4}] [expr {-$xs + 0.14}] [expr {$ytop - 0.05}]
    via 2 [expr {$xs - 0.14}] [expr {$ytop - 0.4}] [expr {$xs + 0.14}] [expr {$ytop - 0.05}]
    rect m3 [expr {-$xs - 0.8}] [expr {$ytop - 0.45}] [expr {-$xs + 0.19}] [expr {$ytop + 0.5}]
    rect m3 [expr {$xs - 0.19}] [expr {$ytop - 0.45}] [expr {$xs + 0.8}] [expr {$ytop + 0.5}]

    # ring tap
    via 1 [expr {$xring - 0.3}] [expr {$yend - 0.13}] [expr {$xring + 0.3}] [expr {$yend + 0.13}]

    # Leave the diffusion wires from the outer part of their pads, so that they keep
    # 0.5 um from the via pads of the two gate wires in the channel.
    pin $cell D m3 [expr {-$xs - 0.8}] [expr {-$xs - 0.2}] [expr {$ytop - 0.45}]
    pin $cell S m3 [expr {$xs + 0.2}] [expr {$xs + 0.8}] [expr {$ytop - 0.45}]
    lassign [lindex $gates 0] gx1 gx2
    pin $cell G m2 $gx1 $gx2 [expr {$ytop - 0.5}]
    if {$switched ne {}} {
        lassign [lindex $gates 1] gx1 gx2
        pin $cell GS m2 $gx1 $gx2 [expr {$ytop - 0.5}]
    }
    pin $cell B m2 [expr {$xring - 0.3}] [expr {$xring + 0.3}] [expr {$yend - 0.13}]
    finish $cell
}

# Poly resistor standing upright in its guard ring.  Both ends are brought
# up on M3: the upper end directly, the lower one beside the body.
proc resistor {cell width l} {
    fresh $cell
    set model sky130_fd_pr__res_high_po_$width
    set p [dict merge [sky130::${model}_defaults] [dict create l $l viagt 100]]
    sky130::${model}_draw $p
    select top cell
    set bbox [box values]
    set xring [expr {[magic::i2u [lindex $bbox 2]] - 0.265}]
    set yring [expr {[magic::i2u [lindex $bbox 3]] - 0.265}]
    set w [dict get $p w]
    set hx [expr {max(0.13, $w / 2.0 - 0.2)}]
    set lead [expr {$xring + 0.6}]
    set hv [expr {max(0.14, $hx - 0.04)}]

    foreach s {1 -1} {
        set y1 [expr {$s * ($l / 2.0 + 0.3)}]
        set y2 [expr {$s * ($l / 2.0 + 1.8)}]
        via 1 -$hx $y1 $hx $y2
        via 2 -$hv [expr {$y1 + $s * 0.05}] $hv [expr {$y2 - $s * 0.05}]
    }
    set yt [expr {$l / 2.0 + 1.8}]
    rect m3 -0.3 [expr {$l / 2.0 + 0.3}] 0.3 [expr {$yt + 0.5}]
    rect m3 [expr {-$hv - 0.05}] [expr {-$l / 2.0 - 0.3}] [expr {$lead + 1.0}] [expr {-$yt}]
    rect m3 $lead [expr {-$yt}] [expr {$lead + 1.0}] [expr {$yt + 0.5}]
    via 1 [expr {-$xring - 0.3}] [expr {$yring - 0.13}] [expr {-$xring + 0.3}] [expr {$yring + 0.13}]

    pin $cell A m3 -0.3 0.3 $yt
    pin $cell B m3 $lead [expr {$lead + 1.0}] $yt
    pin $cell R m2 [expr {-$xring - 0.3}] [expr {-$xring + 0.3}] [expr {$yring - 0.13}]
    finish $cell
}

# Column of 30 x 30 um MIM units.  The bottom plates are joined on M3 and
# brought out above the column, the top plates on an M4 bar above that.
proc mim_column {cell units} {
    fresh $cell
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create \
        w 30 l 30 nx 1 ny $units bconnect 0 tconnect 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    set hb [expr {($units - 1) * 15.8 + 15.2}]
    rect m3 -15.93 -$hb 15.93 [expr {$hb + 2.0}]
    rect m4 -0.99 [expr {$hb + 0.3}] -0.47 [expr {$hb + 4.5}]
    rect m4 -15.5 [expr {$hb + 2.5}] 15.5 [expr {$hb + 4.5}]
    pin $cell BOT m3 -15.0 15.0 [expr {$hb + 0.5}]
    pin $cell TOP m4 -15.5 15.5 [expr {$hb + 2.5}]
    set ::height($cell) [expr {2 * $hb}]
    finish $cell
}

# Placement: an instance is placed with its cell origin at x y, mirrored
# top to bottom when it faces down.
proc place {inst cell x y {down 0}} {
    box position [g $x]um [g $y]um
    getcell $cell [expr {$down ? "v" : "0"}] child 0 0
    identify $inst
    set ::placed($inst) [list $cell $x $y $down]
}

# Wiring: every pin is joined to its net's trunk in a channel by a vertical
# wire, and trunks are drawn once all taps are known.
set taps {}
proc tap {inst name net channel {span {}}} {
    lassign $::placed($inst) cell x y down
    lassign $::pins($cell,$name) layer x1 x2 y0
    if {$span ne {}} { lassign $span x1 x2 }
    set s [expr {$down ? -1 : 1}]
    lappend ::taps [list $layer [expr {$x + $x1}] [expr {$x + $x2}] [expr {$y + $s * $y0}] $net $channel]
}

proc trunk_y {channel net} {
    foreach {name y1 y2} $::trunks($channel) {
        if {$name eq $net} { return [list $y1 $y2] }
    }
    error "no trunk for $net in channel $channel"
}

# Trunks of a channel from the bottom up, each {net width}
proc channel {name y0 nets} {
    set ::trunks($name) {}
    set y $y0
    foreach {net width} $nets {
        lappend ::trunks($name) $net $y [expr {$y + $width}]
        set y [expr {$y + $width + 0.6}]
    }
    return $y
}

set segments {}
proc segment {layer x1 x2 y1 y2 net} {
    lappend ::segments [list $layer $x1 $x2 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

proc draw_taps {} {
    foreach t $::taps {
        lassign $t layer x1 x2 y0 net channel
        lassign [trunk_y $channel $net] ty1 ty2
        set up [expr {$ty1 > $y0}]
        set yend [expr {$up ? $ty2 : $ty1}]
        set s [expr {$up ? 1 : -1}]
        set start $y0
        # A MIM top plate is on M4 already: drop to M3 under its bar.
        if {$layer eq "m4"} {
            via 3 [expr {$x1 + 0.1}] [expr {$y0 + $s * 0.1}] [expr {$x2 - 0.1}] [expr {$y0 + $s * 1.9}]
            set layer m3
        }
        rect $layer $x1 $start $x2 $yend
        segment $layer $x1 $x2 $start $yend $net
        if {$layer eq "m2"} {
            via 2 [expr {$x1 + 0.05}] [expr {$ty1 + 0.05}] [expr {$x2 - 0.05}] [expr {$ty2 - 0.05}]
            segment m3 $x1 $x2 $ty1 $ty2 $net
        }
        via 3 [expr {$x1 + 0.06}] [expr {$ty1 + 0.06}] [expr {$x2 - 0.06}] [expr {$ty2 - 0.06}]
        lappend ::reach($channel,$net) $x1 $x2
    }
}

# Links join the trunks of one net in both channels, at the right margin.
proc link {net x width} {
    lassign [trunk_y A $net] a1 a2
    lassign [trunk_y B $net] b1 b2
    rect m3 $x $b1 [expr {$x + $width}] $a2
    segment m3 $x [expr {$x + $width}] $b1 $a2 $net
    foreach {y1 y2} [list $a1 $a2 $b1 $b2] {
        via 3 [expr {$x + 0.06}] [expr {$y1 + 0.06}] [expr {$x + $width - 0.06}] [expr {$y2 - 0.06}]
    }
    lappend ::reach(A,$net) $x [expr {$x + $width}]
    lappend ::reach(B,$net) $x [expr {$x + $width}]
}

proc draw_trunks {} {
    foreach channel {A B} {
        foreach {net y1 y2} $::trunks($channel) {
            if {![info exists ::reach($channel,$net)]} { error "trunk $net in $channel has no tap" }
            set xs [lsort -real $::reach($channel,$net)]
            rect m4 [lindex $xs 0] $y1 [lindex $xs end] $y2
            set ::trunk_box($channel,$net) [list [lindex $xs 0] $y1 [lindex $xs end] $y2]
        }
    }
}

# Stop on two wires of different nets that come too close on one layer.
proc check_segments {} {
    set n [llength $::segments]
    set clashes 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::segments $i] la ax1 ax2 ay1 ay2 na
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $::segments $j] lb bx1 bx2 by1 by2 nb
            if {$la ne $lb || $na eq $nb} continue
            if {$ax1 < $bx2 + 0.5 && $bx1 < $ax2 + 0.5 && $ay1 < $by2 + 0.5 && $by1 < $ay2 + 0.5} {
                puts "wires of $na and $nb meet on $la at x [g $ax1] [g $bx1], y [g $ay1] [g $by1]"
                incr clashes
            }
        }
    }
    if {$clashes} { error "$clashes clashes between wires" }
}

# Leaf cells: name, generator and size
set fets {
    m1  sky130_fd_pr__nfet_01v8     4 0.15 37 0
    m2  sky130_fd_pr__nfet_01v8     4 0.15 90 0
    m3  sky130_fd_pr__pfet_01v8     4 0.15 120 0
    m6  sky130_fd_pr__nfet_01v8_lvt 4 0.15 30 0
    mpn sky130_fd_pr__nfet_01v8     2 0.15 1 0
    mpp sky130_fd_pr__pfet_01v8     4 0.15 1 0
    mfn sky130_fd_pr__nfet_01v8     4 0.15 1 0
    m4_20 sky130_fd_pr__pfet_01v8   8 0.75 22 1
    m4_22 sky130_fd_pr__pfet_01v8   8 0.75 24 1
    m7_7  sky130_fd_pr__nfet_01v8   4 1 9 1
    m7_8  sky130_fd_pr__nfet_01v8   4 1 10 1
    m7_9  sky130_fd_pr__nfet_01v8   4 1 11 1
    m7_10 sky130_fd_pr__nfet_01v8   4 1 12 1
}
foreach {cell model w l nf dummies} $fets {
    fet lna_$cell $model $w $l $nf $dummies
}

# M5 in one column, VBNS units symmetric about its middle
fet_column lna_m5 sky130_fd_pr__nfet_01v8 1 2 33 {4 9 14 18 23 28}

set resistors {
    rl   1p41 4.23
    rf   0p35 21
    rout 5p73 8
    rg   0p35 21
}
foreach {cell width l} $resistors {
    resistor lna_$cell $width $l
}

foreach units {3 4} {
    mim_column lna_mim$units $units
}

# Floorplan, from the bottom: MIM block L with its pins up, channel B,
# band 2 facing down, band 1 facing up, channel A, and MIM block U facing
# down, whose last column holds the resistors and the sink M5.
fresh lna_core
set pitch 33.06
set width [expr {7 * $pitch}]

# block L: COUT, CTOP, CDEC, columns of 4 or 3 units
set block_l {cout 4 cout 4 ctop 4 ctop 4 ctop 3 cdec 3 cdec 3}
set column 0
foreach {cap units} $block_l {
    set x [expr {15.93 + $column * $pitch}]
    set hb [expr {($units - 1) * 15.8 + 15.2}]
    place ${cap}_$column lna_mim$units $x [expr {-$hb - 4.5}]
    incr column
}

set top_b [channel B 1.0 {
    XR 2 VDDI 2 VSS 3 TOP 3 VDD 2 VBP 1 VBPS 1 RFOUT 2 VSSI 1.5 VBF 1 VBFS 1
}]

# bands of transistors, left to right with a gap for the taps
proc band {x0 y down cells} {
    set cursor $x0
    set height 0
    foreach {inst cell} $cells {
        lassign $::bbox($cell) x1 y1 x2 y2
        set x [expr {$cursor - $x1}]
        set yc [expr {$down ? $y + $y2 : $y - $y1}]
        place $inst $cell $x $yc $down
        set cursor [expr {$x + $x2 + 1.5}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    return [list $cursor $height]
}
set y2 [expr {$top_b + 1.5}]
# M4 and M7 in common-centroid order, switched units in the middle
lassign [band 0 $y2 1 {
    xm4a lna_m4_20 xm4b lna_m4_22 xm4c lna_m4_22 xm4d lna_m4_20
    xm7a lna_m7_7 xm7b lna_m7_9 xm7c lna_m7_10 xm7d lna_m7_8
}] end2 height2
set y1 [expr {$y2 + $height2 + 2.0}]
lassign [band 0 $y1 0 {xm3 lna_m3 xm2 lna_m2 xm1 lna_m1 xmpn lna_mpn xmpp lna_mpp xm6 lna_m6}] end1 height1

# R_F precharge switch at the right end of band 1
# It sits 8.2 um inside the block edge, so that its XIN lead passes between the VSS lead of R_OUT's ring
# and its XOUT lead, which come down from block U.
band [expr {$width - 8.2}] $y1 0 {xmfn lna_mfn}

set y_a [expr {$y1 + $height1 + 1.5}]
set top_a [channel A $y_a {
    TOP 3 PRE 1 PRC 1 PRCB 1 VDD 1.5 RFOUT 2 VSS 3 VB1 1.5 VDDI 2 D1 3 G1 3 XOUT 3
    RFIN 3 XIN 3 VSSI 1.5 VBN 1 VBNS 1 XR 2
}]

# block U: CIN and CC, pins down
set y_u [expr {$top_a + 1.0}]
set block_u {cin 3 cin 3 cin 3 cin 3 cin 3 cc 3}
set column 0
foreach {cap units} $block_u {
    set x [expr {15.93 + $column * $pitch}]
    set hb [expr {($units - 1) * 15.8 + 15.2}]
    place ${cap}_$column lna_mim$units $x [expr {$y_u + $hb + 4.5}] 1
    incr column
}
band [expr {6 * $pitch + 0.5}] $y_u 1 {xm5 lna_m5 xrf lna_rf xrg lna_rg xrl lna_rl xrout lna_rout}

# Taps: instance, pin, net, channel
set connections {
    xm3 D XOUT A   xm3 S TOP A    xm3 G XIN A    xm3 B TOP A
    xm2 D XOUT A   xm2 S VSS A    xm2 G XIN A    xm2 B VSS A
    xm1 D D1 A     xm1 S RFIN A   xm1 G G1 A     xm1 B VSS A
    xmpn D G1 A    xmpn S VB1 A   xmpn G PRC A   xmpn B VSS A
    xmpp D G1 A    xmpp S VB1 A   xmpp G PRCB A  xmpp B VDD A
    xmfn D XIN A   xmfn S XOUT A  xmfn G PRE A   xmfn B VSS A
    xm6 D VDDI A   xm6 S RFOUT A  xm6 G D1 A     xm6 B VSS A
    xm4a D TOP B   xm4a S VDD B   xm4a G VBP B   xm4a B VDD B
    xm4b D TOP B   xm4b S VDD B   xm4b G VBPS B  xm4b B VDD B
    xm4c D TOP B   xm4c S VDD B   xm4c G VBPS B  xm4c B VDD B
    xm4d D TOP B   xm4d S VDD B   xm4d G VBP B   xm4d B VDD B
    xm7a D RFOUT B xm7a S VSSI B  xm7a G VBF B   xm7a B VSS B
    xm7b D RFOUT B xm7b S VSSI B  xm7b G VBFS B  xm7b B VSS B
    xm7c D RFOUT B xm7c S VSSI B  xm7c G VBFS B  xm7c B VSS B
    xm7d D RFOUT B xm7d S VSSI B  xm7d G VBF B   xm7d B VSS B
    xm5 D RFIN A   xm5 S VSSI A   xm5 G VBN A    xm5 B VSS A
    xm5 GS VBNS A
    xrf A XIN A    xrf B XOUT A   xrf R VSS A
    xrg A G1 A     xrg B VB1 A    xrg R VSS A
    xrl A D1 A     xrl B VDDI A   xrl R VSS A
    xrout A XOUT A xrout B XR A   xrout R VSS A
}
foreach {inst name net channel} $connections {
    tap $inst $name $net $channel
}

# MIM plates: top plate on the left half of a column, bottom on the right
set plates {cin XIN RFIN A cc G1 XOUT A cout XR VSS B ctop TOP VSS B cdec VDDI VSS B}
foreach inst [array names placed] {
    lassign [split $inst _] cap
    set i [lsearch -exact $plates $cap]
    if {$i < 0} continue
    lassign [lrange $plates [expr {$i + 1}] [expr {$i + 3}]] top bottom channel
    tap $inst TOP $top $channel {-14.0 -2.0}
    tap $inst BOT $bottom $channel {2.0 14.0}
}

draw_taps
set x [expr {$width + 1.5}]
foreach net {VSS VDDI XR TOP VSSI RFOUT VDD} {
    link $net $x 2.4
    set x [expr {$x + 3.4}]
}
check_segments
draw_trunks

# Labels: ports in the schematic's order, then the inner nets
set ports {VDD VDDI VSS VSSI RFIN RFOUT VBN VBP VB1 PRE PRC PRCB VBF VBNS VBPS VBFS}
set inner {G1 D1 XIN XOUT TOP XR}
set index 0
foreach net [concat $ports $inner] {
    set channel [expr {[info exists trunk_box(A,$net)] ? "A" : "B"}]
    lassign $trunk_box($channel,$net) x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    box values [g [expr {$xm - 0.5}]]um [g $y1]um [g [expr {$xm + 0.5}]]um [g $y2]um
    label $net c metal4
    if {$index < [llength $ports]} {
        port make [expr {$index + 1}]
        port use [expr {$net in {VDD VDDI} ? "power" : $net in {VSS VSSI} ? "ground" : "signal"}]
    }
    incr index
}

select top cell
puts "lna_core: [magic::i2u [box width]] x [magic::i2u [box height]] um"
save lna_core
gds write lna_core
quit -noprompt
