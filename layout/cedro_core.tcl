# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cedro_core.tcl

# SWITCH SIZES
# Widths in um. A switch of several fingers is drawn as that many equal devices side by side.
set reset_w 2.52
set reset_fingers 4
set track_w 2.5
set track_fingers 2
set transfer_nw 0.5
set transfer_pw 1
set mux_nw 0.5
set mux_pw 1
set inverter_nw 0.42
set inverter_pw 0.84

# PASSIVE UNITS
# Four timing capacitor units a side, the sampling and cancellation capacitors and eight resistor
# segments a side, as in circuits/cedro_ramp.sp and circuits/cedro_sampler.sp.
set timing_w 8.93
set sampling_w 9.8
set cancel_w {1.36 1}
set resistor_l 30.7

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cellname rename (UNNAMED) cedro_core
load cedro_core
snap internal

# DRAWING
proc grid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# A cut of each kind with its own landing pads, large enough for the enclosure rules in every direction
array set cut {mcon {0.17 li m1 0.06} via1 {0.26 m1 m2 0.04} via2 {0.28 m2 m3 0.05} via3 {0.32 m3 m4 0.05}}
proc via {type x y} {
    lassign $::cut($type) size below above pad
    set h [expr {$size / 2.0}]
    set p [expr {$h + $pad}]
    rect $below [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $above [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {x y types} {
    foreach type $types {via $type $x $y}
}

proc place {name device x y args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [grid $x]um [grid $y]um]
    select cell $instance
    identify $name
    select clear
}

proc label_net {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

proc label_port {name layer x y} {
    label_net $name $layer $x $y
    port make
}

# BLOCK FRAME
# A block is drawn in its own x, from its outer edge, and is mirrored for the B side.
set frame {0 1}
proc X {x} {lassign $::frame origin sign; return [expr {$origin + $sign * $x}]}

# Rows shared by every block: vss rail, S/D channel, nfets, gate channel, pfets, S/D channel, vdd
# rail. The gate channel and all above it move up with the tallest nfet finger.
set tallest_nfet [expr {max($track_w, $reset_w / double($reset_fingers), 2.25)}]
set rail_vss 0
set nfet_bottom 7.9
set gate_channel [expr {$nfet_bottom + $tallest_nfet + 1.0}]
set nwell_bottom [expr {$gate_channel + 5.8}]
set pfet_top [expr {$nwell_bottom + 4.9}]
set rail_vdd [expr {$pfet_top + 8.4}]
set ring_top [expr {$rail_vdd + 1.6}]
set block_top [expr {$ring_top + 1.8}]
set block_bottom -0.6

# Lines under the block row, and the cancellation capacitors between the row and the array
array set line {ramp -1.6 shield -2.6 sum -3.6}
set jog [expr {$block_top + 0.8}]
set cancel_y [expr {$block_top + 3.8}]
array set rail [list vss $rail_vss vdd $rail_vdd]
proc track_y {channel index} {
    set base [dict get [list c0 0.9 c1 $::gate_channel c2 [expr {$::pfet_top + 0.8}]] $channel]
    return [expr {$base + 0.62 * $index}]
}

proc channels {block spec} {
    foreach {channel nets} $spec {
        set index 0
        foreach net $nets {set ::track($block,$channel,$net) [track_y $channel $index]; incr index}
    }
    set ::block $block
}

proc reach {channel net x} {
    set key $::block,$channel,$net
    if {![info exists ::span($key)]} {set ::span($key) [list $x $x]}
    lassign $::span($key) low high
    set ::span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    return $::track($key)
}

# MOS devices with gate contacts toward the gate channel: nfets up, pfets down
proc mos {name model x w l {nf 1}} {
    if {[string match *pfet* $model]} {
        set y [expr {$::pfet_top - $w / 2.0}]
        set contacts {topc 0 botc 1}
        set pad [expr {$y - $w / 2.0 - 0.32}]
        set side p
    } else {
        set y [expr {$::nfet_bottom + $w / 2.0}]
        set contacts {topc 1 botc 0}
        set pad [expr {$y + $w / 2.0 + 0.275}]
        set side n
    }
    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [expr {2 * ceil(max(double($l), 0.185) * 100 - 1e-6) / 200.0 + 0.29}]
    }
    # The generator centres the cell's outline, which lies off the gate by the one-sided contacts
    set shift [expr {$side eq "n" ? 0.155 : -0.18}]
    place $name sky130_fd_pr__$model [X $x] [expr {$y + $shift}] w $w l $l nf $nf guard 0 {*}$contacts
    set ::device($name) [list [X $x] $y $nf $pitch $pad $side [lindex $::frame 1]]
}

proc strip_x {name k} {
    lassign $::device($name) x y nf pitch pad side sign
    return [expr {$x + $sign * ($k - $nf / 2.0) * $pitch}]
}

# Source and drain strips, in order, on m1 down to the nfet channel or up to the pfet channel
proc sd {name args} {
    lassign $::device($name) x y nf pitch pad side
    set k 0
    foreach net $args {
        set xs [strip_x $name $k]
        if {[info exists ::rail($net)]} {
            vwire m1 $xs $y $::rail($net) 0.23
        } else {
            set yt [reach [expr {$side eq "n" ? "c0" : "c2"}] $net $xs]
            vwire m1 $xs $y $yt 0.23
            via via1 $xs $yt
            if {$k > 0 && [lindex $args $k-1] eq $net} {hwire m1 $yt [strip_x $name [expr {$k - 1}]] $xs 0.34}
        }
        incr k
    }
}

# Gate contacts of the given fingers joined on m1 and brought to the gate channel at the first one
proc gate {name net args} {
    lassign $::device($name) x y nf pitch pad side sign
    if {$args eq ""} {for {set f 0} {$f < $nf} {incr f} {lappend args $f}}
    set xs {}
    foreach f $args {lappend xs [expr {$x + $sign * ($f - ($nf - 1) / 2.0) * $pitch}]}
    hwire m1 $pad [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.23
    set xg [lindex $xs 0]
    set yt [reach c1 $net $xg]
    vwire m1 $xg $pad $yt 0.23
    via via1 $xg $yt
}

# A vertical m3 wire that joins a net's tracks, and may run on to y
proc riser {net x args} {
    set xr [X $x]
    set ys {}
    foreach item $args {
        if {[string is double $item]} {
            lappend ys $item
        } else {
            lappend ys [reach $item $net $xr]
            via via2 $xr [lindex $ys end]
        }
    }
    vwire m3 $xr [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

proc draw_tracks {} {
    foreach key [array names ::span] {
        lassign $::span($key) low high
        hwire m2 $::track($key) [expr {$low - 0.04}] [expr {$high + 0.04}] 0.34
    }
    array unset ::span
}

# Guard rings from the kit's procedures: a substrate ring with a vss rail on its bottom side,
# and an n-well ring with its rail (vdd, or the pair's tail) on its top side
proc substrate_ring {x1 x2} {
    set left [expr {min([X $x1], [X $x2])}]
    set right [expr {max([X $x1], [X $x2])}]
    box values [grid $left]um [grid $::rail_vss]um [grid $right]um [grid $::ring_top]um
    sky130::subconn_guard_draw
    rect mcon [expr {$left + 0.4}] [expr {$::rail_vss - 0.085}] [expr {$right - 0.4}] [expr {$::rail_vss + 0.085}]
}

proc well_ring {x1 x2 {top 0}} {
    if {$top == 0} {set top $::rail_vdd}
    set left [expr {min([X $x1], [X $x2])}]
    set right [expr {max([X $x1], [X $x2])}]
    box values [grid $left]um [grid $::nwell_bottom]um [grid $right]um [grid $top]um
    sky130::nwell_draw
    rect mcon [expr {$left + 0.4}] [expr {$top - 0.085}] [expr {$right - 0.4}] [expr {$top + 0.085}]
    hwire m1 $top $left $right 0.5
}

# SWITCH BLOCK
# Reset switch, track switch, transfer gate, the multiplexer's gate for this side and the four
# inverters. Local x runs from the block's outer edge toward the comparator.
# sum, ramp and top rise straight from their own strips, so they have no channel track to run
# beside another net. The free slots (-) in the channels keep the timing node, its sampling plate
# and the two select drives apart. top takes the nfet channel's track nearest the switch, because
# its strips run beside the cap strips down to that track and capa's reset couples through them
# onto the held sample.
proc switch_block {side origin sign} {
    global reset_w reset_fingers track_w track_fingers transfer_nw transfer_pw mux_nw mux_pw inverter_nw inverter_pw
    set ::frame [list $origin $sign]
    set s $side
    set cap cap$s; set top top$s; set rst rst$s; set tr tr$s; set trn tr${s}n; set trd tr${s}d
    set x x$s; set xn x${s}n; set sel sel$s; set seln sel${s}n
    channels $s [list c0 [list $cap - $seln $xn $trd $trn - sum ramp - $top] \
                      c1 [list $rst $x $xn $tr $trn - $sel $seln] \
                      c2 [list sum ramp - $top - - $cap $trn $trd $xn - $seln]]

    set finger_w [expr {$reset_w / double($reset_fingers)}]
    for {set f 0} {$f < $reset_fingers} {incr f} {
        mos rst$s$f nfet_01v8 [expr {1.6 + 1.5 * $f}] $finger_w 0.15
        if {$f % 2} {sd rst$s$f vss $cap} else {sd rst$s$f $cap vss}
        gate rst$s$f $rst
    }

    # Track switch fingers face each other with top between them
    set x0 [expr {1.6 + 1.5 * $reset_fingers + 0.3}]
    for {set f 0} {$f < $track_fingers} {incr f} {
        mos track$s$f nfet_01v8_lvt [expr {$x0 + 1.5 * $f}] $track_w 0.15
        if {$f % 2} {sd track$s$f $top $cap} else {sd track$s$f $cap $top}
        gate track$s$f $tr
    }
    set x0 [expr {$x0 + 0.75}]

    set x1 [expr {$x0 + 3.1}]
    mos transfern$s nfet_01v8 $x1 $transfer_nw 0.15
    sd transfern$s $top sum
    gate transfern$s $x
    mos transferp$s pfet_01v8 $x1 $transfer_pw 0.15
    sd transferp$s $top sum
    gate transferp$s $xn
    set xm [expr {$x1 + 3.0}]
    mos muxn$s nfet_01v8 $xm $mux_nw 0.15
    sd muxn$s $cap ramp
    gate muxn$s $sel
    mos muxp$s pfet_01v8 $xm $mux_pw 0.15
    sd muxp$s $cap ramp
    gate muxp$s $seln

    set xi [expr {$xm + 2.4}]
    foreach input [list $tr $trn $x $sel] output [list $trn $trd $xn $seln] {
        mos inv${input}n nfet_01v8 $xi $inverter_nw 0.15
        sd inv${input}n $output vss
        gate inv${input}n $input
        mos inv${input}p pfet_01v8 $xi $inverter_pw 0.15
        sd inv${input}p $output vdd
        gate inv${input}p $input
        set xi [expr {$xi + 1.6}]
    }

    # RISERS
    # Logic ports end at the block's lower edge, above the ramp and sum lines
    set half [expr {(0.15 + 0.29) / 2.0}]
    riser $cap 1.2 c0 c2 $::block_top
    set ::riser($cap) [X 1.2]
    riser $top $x0 c0 c2 $::jog
    set ::riser($top) [X $x0]
    foreach net {sum ramp} xr [list [expr {$x1 + $half}] [expr {$xm + $half}]] {
        riser $net $xr c0 c2 $::line($net)
        lappend ::riser($net) [X $xr]
    }
    # tran and trad rise at equal distances on either side of top. Their stray capacitance to top
    # then cancels as the MIM pair does, where an uneven pair nearly doubled the cancellation.
    riser $trn [expr {$x0 + 1.1}] c0 c1 c2 $::cancel_y
    riser $trd [expr {$x0 - 1.1}] c0 c2 $::cancel_y
    # The generator's bottom plate reaches further right of the plate than left, so the B side
    # places its capacitors apart from the riser by other offsets
    set offsets [expr {$sign > 0 ? {0.6 -1.6} : {-1.6 0.5}}]
    set ::cancel($s) [list [expr {[X [expr {$x0 + 1.1}]] + [lindex $offsets 0]}] \
                           [expr {[X [expr {$x0 - 1.1}]] + [lindex $offsets 1]}]]

    # vss risers on both sides of sum
    foreach dx {-0.9 0.9} {
        set xs [expr {$x1 + $half + $dx}]
        riser vss $xs 0 [track_y c2 0]
        stack [X $xs] 0 {via1 via2}
    }
    set xr [expr {$xi + 0.2}]
    foreach net [list $xn $sel $seln] {
        if {$net eq $sel} {
            riser $net $xr c1 $::block_bottom
            set ::port($net) [list [X $xr] $::block_bottom]
        } else {
            riser $net $xr c0 c1 c2
        }
        set xr [expr {$xr + 0.8}]
    }
    set width [expr {$xr - 0.4}]
    # x rises beside the cap riser and rst away from it. x switches only while the timing node is
    # held in reset, and the fall of rst starts each ramp.
    foreach net [list $x $tr $rst] xr {2.0 2.8 3.6} {
        riser $net $xr c1 $::block_bottom
        set ::port($net) [list [X $xr] $::block_bottom]
    }

    draw_tracks
    substrate_ring 0 $width
    well_ring [expr {$x1 - 1.2}] [expr {$width - 1.2}]
    return $width
}

# COMPARATOR CMP1
# The input pair is interdigitated A B B A between dummies, in its own well on the tail, beside the
# nfet mirror it loads, which is interdigitated in the same way. The output inverter's halves share
# one x and its output rises from their drains, away from the second stage's line, to keep the
# Miller coupling across the inverter low. ramp and vth run with pbias between them, and ramp rises
# beyond vth, away from the second stage's riser, whose swing at each trip would kick the timing
# node before it is sampled.
proc comparator {origin} {
    set ::frame [list $origin 1]
    channels cmp {c0 {diode first - second - out} \
                  c1 {ramp - diode first second pbias vth} \
                  c2 {out first diode tail - second}}

    mos mirror nfet_01v8 4.6 1.5 1 4
    sd mirror diode vss first vss diode
    gate mirror diode
    mos stage nfet_01v8 9.4 2.25 0.5
    sd stage second vss
    gate stage first
    mos outn nfet_01v8 11.2 0.84 0.15
    sd outn out vss
    gate outn second

    set tail_rail [expr {$::rail_vdd - 1.0}]
    set ::rail(tail) $tail_rail
    mos pair pfet_01v8_lvt 4.6 1.5 0.5 6
    sd pair diode diode tail first tail diode diode
    unset ::rail(tail)
    gate pair diode 0
    gate pair diode 5
    gate pair ramp 1
    gate pair ramp 4
    gate pair vth 2 3
    mos outp pfet_01v8 11.2 1.68 0.15
    sd outp out vdd
    gate outp second
    mos tail pfet_01v8 22.0 4 2 8
    sd tail vdd tail vdd tail vdd tail vdd tail vdd
    gate tail pbias
    mos load pfet_01v8 39.5 4 2 6
    sd load vdd second vdd second vdd second vdd
    gate load pbias

    # The tail drains reach the pair's well rail beside its last strip
    set yt [reach c2 tail [X 7.6]]
    via via1 [X 7.6] $yt
    vwire m1 [X 7.6] $yt $tail_rail 0.23

    riser diode 7.8 c0 c1 c2
    riser first 8.6 c0 c1 c2
    riser second 13.6 c0 c1 c2
    set out_x [expr {11.2 - (0.15 + 0.29) / 2.0}]
    riser out $out_x c2 c0 $::block_bottom
    set ::port(out) [list [X $out_x] $::block_bottom]
    riser ramp 18.4 c1 $::line(ramp)
    lappend ::riser(ramp) [X 18.4]
    foreach net {pbias vth} xr {16.0 16.8} {
        riser $net $xr c1 $::block_bottom
        set ::port($net) [list [X $xr] $::block_bottom]
    }

    draw_tracks
    substrate_ring 0 50.2
    well_ring 1.0 8.2 $tail_rail
    well_ring 10.0 49.0
    return 50.2
}

# BLOCK ROW
set side_width [switch_block a 0 1]
set cmp_origin [expr {$side_width + 1.0}]
set row_right [expr {$cmp_origin + [comparator $cmp_origin] + 1.0 + $side_width}]
switch_block b $row_right -1
hwire m1 $rail_vss 0 $row_right 0.5
hwire m1 $rail_vdd 0 $row_right 0.5

# RAMP AND SUM LINES
# The logic ports end above both lines, and a vss line runs between them.
foreach net {ramp sum} {
    hwire m2 $line($net) [tcl::mathfunc::min {*}$riser($net)] [tcl::mathfunc::max {*}$riser($net)] 0.3
    foreach x $riser($net) {via via2 $x $line($net)}
}

# TIMING AND SAMPLING CAPACITORS
# Two rows of four timing units, A B B A over B A A B, so that both sides share one centroid and a
# half turn of the array maps A onto B. The sampling capacitors and two dummies close the rows.
# Each side's units meet on two m3 tracks, one in each channel, joined by its own riser at the edge.
set center [expr {$row_right / 2.0}]
set column 12.6
set rows [list [expr {$block_top + 14.4}] [expr {$block_top + 25.8}]]
proc column_x {c} {return [expr {$::center + ($c - 1.5) * $::column}]}

proc mim {name w c r} {
    set x [column_x $c]
    set y [lindex $::rows $r]
    # The generator centres the outline, which includes the bottom plate's contact on the right
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + 0.73}] $y w $w l $w
    set ::plate($name) [list $x $y [expr {$w / 2.0 - 0.195}] $w]
}

proc plate_to {name y} {
    lassign $::plate($name) x yc half
    set edge [expr {$y > $yc ? $yc + $half : $yc - $half}]
    vwire m4 $x $edge $y 0.6
    via via3 $x $y
}

for {set c 0} {$c < 4} {incr c} {
    mim timing_1_$c $timing_w $c 1
    mim timing_0_$c $timing_w $c 0
}
mim sampling_a $sampling_w -1 0
mim sampling_b $sampling_w 4 0
mim dummy_a $timing_w -1 1
mim dummy_b $timing_w 4 1

set bottom_outer [expr {$block_top + 6.2}]
set bottom_inner [expr {$block_top + 7.8}]
set top_inner [expr {[lindex $rows 1] + 6.5}]
set top_outer [expr {[lindex $rows 1] + 8.1}]
set riser_a $riser(capa)
set riser_b $riser(capb)
foreach c {0 3} {plate_to timing_1_$c $top_outer; plate_to timing_0_$c $bottom_outer}
foreach c {1 2} {plate_to timing_1_$c $top_inner; plate_to timing_0_$c $bottom_inner}
hwire m3 $top_outer $riser_a [column_x 3] 0.42
hwire m3 $bottom_inner $riser_a [column_x 2] 0.42
hwire m3 $top_inner [column_x 1] $riser_b 0.42
hwire m3 $bottom_outer [column_x 0] $riser_b 0.42
vwire m3 $riser_a $block_top $top_outer 0.42
vwire m3 $riser_b $block_top $top_inner 0.42

# vss lines between the two sides' tracks where they run together, each tied to the sheet
set top_shield [expr {([lindex $rows 1] + 7.3)}]
hwire m3 $top_shield [expr {[column_x 1] - 2.2}] [expr {[column_x 3] + 0.9}] 0.3
vwire m3 [expr {[column_x 1] - 2.2}] $top_shield [expr {[lindex $rows 1] + 4.9}] 0.3
set bottom_shield [expr {$block_top + 7.0}]
hwire m3 $bottom_shield [expr {[column_x 0] - 0.9}] [expr {[column_x 2] + 0.9}] 0.3
vwire m3 [expr {[column_x 2] + 0.9}] $bottom_shield [expr {[lindex $rows 0] - 5.0}] 0.3

# Dummy plates on their own bottom plate, and every bottom plate on one m3 sheet
foreach name {dummy_a dummy_b} {
    lassign $plate($name) x y half w
    rect m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $w / 2.0 + 1.64}] [expr {$y + $half}]
}
rect m3 [expr {[column_x -1] - 5.2}] [expr {[lindex $rows 0] - 5.1}] [expr {[column_x 4] + 6.6}] [expr {[lindex $rows 1] + 4.96}]

# A vss line on m4 between the rows, tied down to the sheet, screens each top plate from the
# other side's plate above or below it
set between [expr {([lindex $rows 0] + [lindex $rows 1]) / 2.0}]
hwire m4 $between [expr {[column_x -1] - 4.0}] [expr {[column_x 4] + 5.0}] 0.6
for {set c -1} {$c <= 4} {incr c} {via via3 [column_x $c] $between}

# Sampling plates down to their side's track switch, over the cancellation capacitors. Each of
# these sits on the riser of the inverter output that drives its bottom plate.
foreach side {a b} {
    lassign $plate(sampling_$side) x y half
    vwire m4 $x [expr {$y - $half}] $jog 0.6
    set ends [list $x $riser(top$side) {*}$cancel($side)]
    hwire m4 $jog [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.6
    via via3 $riser(top$side) $jog
    foreach cx $cancel($side) w $cancel_w net {tran trad} {
        place cancel_${side}_$net sky130_fd_pr__cap_mim_m3_1 [expr {$cx + 0.73}] $cancel_y w $w l $w
        vwire m4 $cx $jog $cancel_y 0.6
    }
}

# CHARGING RESISTORS
# Sixteen equal segments in one array, A B B A A B B A B A A B B A A B between two dummies. The
# pattern is its own mirror image with A and B exchanged, so both sides share one centroid.
set vdd_y [expr {[lindex $rows 1] + 9.6}]
set ring_bottom [expr {$vdd_y + 2.4}]
set resistor_y [expr {$ring_bottom + $resistor_l / 2.0 + 2.645}]
place resistors sky130_fd_pr__res_high_po_0p69 $center $resistor_y w 0.69 l $resistor_l nx 18 guard 1 viagl 100 viagr 100
proc bar_x {i} {return [expr {$::center + ($i - 7.5) * 1.17}]}
set pad_top [expr {$resistor_y + $resistor_l / 2.0 + 1.0}]
set pad_bottom [expr {$resistor_y - $resistor_l / 2.0 - 1.0}]

# Series links, each side on its own track at each end: A from capa at bar 14 to vdd at bar 0
set links {
    a top {14 13 10 9 7 4 3 0} b top {1 2 5 6 8 11 12 15}
    a bottom {13 10 9 7 4 3} b bottom {2 5 6 8 11 12}
}
set link_y [list a,top [expr {$pad_top + 3.6}] b,top [expr {$pad_top + 2.8}] a,bottom [expr {$vdd_y + 0.8}] b,bottom [expr {$vdd_y + 1.6}]]
foreach {side end bars} $links {
    set y [dict get $link_y $side,$end]
    set pad [expr {$end eq "top" ? $pad_top : $pad_bottom}]
    foreach {first second} $bars {
        foreach i [list $first $second] {
            vwire m1 [bar_x $i] $pad $y 0.3
            via via1 [bar_x $i] $y
        }
        hwire m2 $y [bar_x $first] [bar_x $second] 0.34
    }
}

foreach i {0 15} {
    vwire m1 [bar_x $i] $pad_bottom $vdd_y 0.3
    via via1 [bar_x $i] $vdd_y
}
foreach i {14 1} target [list $top_outer $top_inner] {
    vwire m1 [bar_x $i] $pad_bottom [expr {$vdd_y - 0.6}] 0.3
    via via1 [bar_x $i] [expr {$vdd_y - 0.6}]
    vwire m2 [bar_x $i] [expr {$vdd_y - 0.6}] $target 0.3
    via via2 [bar_x $i] $target
}
hwire m3 $top_inner [bar_x 1] [column_x 1] 0.42

# Dummy bars on the ring
set ring_x [expr {18 * 0.585 + 0.325}]
foreach j {-1 16} edge [list [expr {$center - $ring_x}] [expr {$center + $ring_x}]] {
    foreach pad [list $pad_top $pad_bottom] {hwire m1 $pad [bar_x $j] $edge 0.4}
}

# POWER
# vdd and vss straps on m3 at both edges, tied to the block row's rails, the resistor ring,
# the resistors' vdd ends and the capacitors' bottom plates
set left_vdd -1.5
set left_vss -3.0
set right_vdd [expr {$row_right + 1.5}]
set right_vss [expr {$row_right + 3.0}]
hwire m1 $rail_vss $left_vss $right_vss 0.5
hwire m1 $rail_vdd $left_vdd $right_vdd 0.5
hwire m2 $vdd_y $left_vdd $right_vdd 0.4
hwire m2 $line(shield) $left_vss $right_vss 0.3
set tie_y $resistor_y
foreach side {-1 1} vdd [list $left_vdd $right_vdd] vss [list $left_vss $right_vss] dummy {dummy_a dummy_b} {
    stack $vss $rail_vss {via1 via2}
    stack $vdd $rail_vdd {via1 via2}
    via via2 $vdd $vdd_y
    vwire m3 $vdd $rail_vdd $vdd_y 0.6
    set edge [expr {$center + $side * $ring_x}]
    via via1 $edge $tie_y
    hwire m2 $tie_y $edge $vss 0.4
    via via2 $vss $tie_y
    vwire m3 $vss $line(shield) $tie_y 0.6
    via via2 $vss $line(shield)
    lassign $plate($dummy) x y
    hwire m4 $y $x $vss 0.6
    via via3 $vss $y
}

# PORTS
label_port vdd m3 $left_vdd 40.0
label_port vss m3 $left_vss 40.0
foreach net {pbias vth} {label_port $net m3 {*}$port($net)}
label_port cmp m3 {*}$port(out)
label_port sum m2 $center $line(sum)
label_port ramp m2 $center $line(ramp)
foreach net {rsta rstb sela selb tra trb xa xb} {label_port $net m3 {*}$port($net)}
# The timing nodes are probed by the oscillator bench
label_net capa m3 $riser_a 40.0
label_net capb m3 $riser_b 40.0

gds write $out/cedro_core.gds
quit -noprompt
