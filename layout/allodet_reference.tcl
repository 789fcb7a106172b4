# The filter's bottom plate (Metal5) covers the whole cell, so wiring stays on Metal1 to Metal4:
# Metal2 runs up and down at the devices, Metal3 across and Metal4 up and down between the rows.

file delete -force allodet_reference.mag
drc off
load allodet_reference

# helpers

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2} {rect $layer [expr {min($x1,$x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1,$x2) + 0.15}] [expr {$y + 0.1}]}
proc vwire {layer x y1 y2} {rect $layer [expr {$x - 0.1}] [expr {min($y1,$y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1,$y2) + 0.15}]}

# one via on a wire: metal1 pads are square, metal3 runs across, metal2 and metal4 up and down
proc via {level x y} {
    set metals {m1 m2 m3 m4}
    foreach layer [list [lindex $metals [expr {$level - 1}]] [lindex $metals $level]] {
        switch $layer {
            m1 {square m1 $x $y 0.3}
            m3 {rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]}
            default {rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]}
        }
    }
    square via$level $x $y 0.2
}

# a via stack from metal level $from up to $to on its own pads; metal6 is TopMetal1
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {square m1 $x $y 0.3;  square m2 $x $y 0.4;  square via1 $x $y 0.2}
            2 {square m2 $x $y 0.4;  square m3 $x $y 0.4;  square via2 $x $y 0.2}
            3 {square m3 $x $y 0.4;  square m4 $x $y 0.4;  square via3 $x $y 0.2}
            4 {square m4 $x $y 0.4;  square m5 $x $y 0.62; square via4 $x $y 0.2}
            5 {square m5 $x $y 0.62; square m6 $x $y 1.64; square via5 $x $y 0.62}
        }
    }
}

proc tie {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc generate {gencell args} {
    box 0 0 0 0
    magic::gencell sg13g2::$gencell scratch {*}$args
    select cell scratch
    set def [instance list celldef]
    delete
    return $def
}

proc place {name def x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    select cell [getcell $def child 0 0]
    identify $name
}

# A kit transistor with its diffusion centred on x y and its gate contacts up or down. It has
# no vias of its own: the generator's vias sit too close to the gate contacts of short devices.
proc mos {name type w l nf x y gate} {
    if {$gate eq "up"} {set contacts {botc 0}; set offset 0.095} else {set contacts {topc 0}; set offset -0.095}
    set def [generate sg13_lv_$type w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 {*}$contacts]
    place $name $def $x [expr {$y + $offset}]
}

# source and drain strips, k = 0 at the left, and the gate centres
proc strip {x l nf k} {expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}}
proc gate {x l nf k} {expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}}

# cap

set filter [generate cap_cmim w 62 l 62 wmax 62 lmax 62]
place xfilter $filter 0 0

# main stack below and boost stack above, each device in its own n-well with its source and well
# on a tap below it and its drains and gates on a strap above it; no finger is wider than the
# 10 um that the kit's model is valid for

set main_strap -17.5
set link_y [expr {$main_strap + 0.7}]
set cross_y [expr {$main_strap + 1.4}]
set vref_y [expr {$main_strap + 2.1}]
set boost_strap -1.28

proc stack_device {name x w l nf strap_y} {
    global well_left well_right
    set y [expr {$strap_y - 0.22 - $w / 2.0}]
    set tap_y [expr {$y - $w / 2.0 - 0.9}]
    mos $name pmos $w $l $nf $x $y up
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [strip $x $l $nf $k]
        if {$k % 2 == 0} {
            rect m1 [expr {$xs - 0.13}] [expr {$y + $w / 2.0 - 0.12}] [expr {$xs + 0.13}] $strap_y
        } else {
            rect m1 [expr {$xs - 0.13}] $tap_y [expr {$xs + 0.13}] [expr {$y - $w / 2.0 + 0.12}]
        }
    }
    set outer [expr {$nf / 2.0 * ($l + 0.38)}]
    foreach y1 [list [expr {$strap_y - 0.105}] [expr {$tap_y - 0.15}]] y2 [list [expr {$strap_y + 0.105}] [expr {$tap_y + 0.15}]] {
        rect m1 [expr {$x - $outer - 0.13}] $y1 [expr {$x + $outer + 0.13}] $y2
    }
    tie n [expr {$x - $outer + 0.26}] [expr {$x + $outer - 0.26}] $tap_y
    set well_left($name) [expr {$x - $outer - 0.46}]
    set well_right($name) [expr {$x + $outer + 0.46}]
    rect nwell $well_left($name) [expr {$tap_y - 0.45}] $well_right($name) [expr {$y + $w / 2.0 + 0.31}]
    return $tap_y
}

# the middle of the gap between two wells, or 0.95 um outside one
proc gap {left right} {
    global well_left well_right
    if {$left eq ""} {return [expr {$well_left($right) - 0.95}]}
    if {$right eq ""} {return [expr {$well_right($left) + 0.95}]}
    expr {($well_right($left) + $well_left($right)) / 2.0}
}

# the strap of one device down to the tap of the next, through the gap between their wells
proc junction {x strap_y tap_y left right} {
    rect m1 [expr {$x - 0.15}] [expr {$tap_y - 0.15}] [expr {$x + 0.15}] [expr {$strap_y + 0.105}]
    if {$left ne ""} {rect m1 $left [expr {$strap_y - 0.105}] $x [expr {$strap_y + 0.105}]}
    if {$right ne ""} {rect m1 $x [expr {$tap_y - 0.15}] $right [expr {$tap_y + 0.15}]}
}

# The upper pair (xmain_1, xmain_2) sits between the lower pair (xmain_3, xmain_4), so both
# halves of the divider share one centroid, and a one-finger dummy closes each end.
set order {xdummy_l xmain_3 xmain_1 xmain_2 xmain_4 xdummy_r}
set edge -17.42
foreach name $order {
    if {[string match xdummy* $name]} {set nf 1} else {set nf 3}
    set half [expr {$nf / 2.0 * 1.38 + 0.46}]
    set main_x($name) [expr {$edge + $half}]
    set main_tap [stack_device $name $main_x($name) 9.33 1 $nf $main_strap]
    set edge [expr {$edge + 2 * $half + 2.0}]
}
proc main_gap {left} {
    global order
    gap $left [lindex $order [expr {[lsearch $order $left] + 1}]]
}

# dummies shorted to vdd
foreach {name side} {xdummy_l -1 xdummy_r 1} {
    if {$side < 0} {set x [gap "" $name]} else {set x [gap $name ""]}
    junction $x $main_strap $main_tap $main_x($name) $main_x($name)
    set dummy_x($side) $x
    stack $x $main_strap 1 4
}

# main_top into xmain_1, and main_1 from xmain_1 to xmain_2
set main_top_x [main_gap xmain_3]
junction $main_top_x $main_strap $main_tap "" $main_x(xmain_1)
stack $main_top_x $main_strap 1 4
junction [main_gap xmain_1] $main_strap $main_tap $main_x(xmain_1) $main_x(xmain_2)

# vref from the strap of xmain_2 to the tap of xmain_3, on metal2 over the straps
set x [main_gap xdummy_l]
rect m1 [expr {$x - 0.15}] [expr {$main_tap - 0.15}] [expr {$x + 0.15}] $link_y
rect m1 $x [expr {$main_tap - 0.15}] $main_x(xmain_3) [expr {$main_tap + 0.15}]
via 1 $x $link_y
rect m1 [expr {$main_x(xmain_2) - 0.15}] $main_strap [expr {$main_x(xmain_2) + 0.15}] $link_y
via 1 $main_x(xmain_2) $link_y
hwire m2 $link_y $x $main_x(xmain_2)

# main_3 from the strap of xmain_3 to the tap of xmain_4, on metal3 across
set x [main_gap xmain_4]
rect m1 [expr {$x - 0.15}] [expr {$main_tap - 0.15}] [expr {$x + 0.15}] $cross_y
rect m1 $main_x(xmain_4) [expr {$main_tap - 0.15}] $x [expr {$main_tap + 0.15}]
stack $x $cross_y 1 3
rect m1 [expr {$main_x(xmain_3) - 0.15}] $main_strap [expr {$main_x(xmain_3) + 0.15}] $cross_y
stack $main_x(xmain_3) $cross_y 1 3
hwire m3 $cross_y $main_x(xmain_3) $x

# main_bottom out of xmain_4
set main_bottom_x $main_x(xmain_4)
stack $main_bottom_x $main_strap 1 4

# vref bus to the filter's top plate, taken from the main stack
proc vref_tap {x} {
    global main_strap vref_y
    rect m1 [expr {$x - 0.15}] $main_strap [expr {$x + 0.15}] [expr {$vref_y + 0.15}]
    stack $x $vref_y 1 3
    hwire m3 $vref_y $x 32.6
}

# vref at the strap of xmain_2
vref_tap $main_x(xmain_2)

rect m6 29.5 [expr {$vref_y - 0.82}] 33.42 [expr {$vref_y + 0.82}]
stack 32.6 $vref_y 3 6

# boost stack, in order from vdd

set index 0
foreach name {xboost_1 xboost_2 xboost_3 xboost_4} {
    set boost_x($name) [expr {($index - 1.5) * 9.9}]
    set boost_tap [stack_device $name $boost_x($name) 10 0.5 8 $boost_strap]
    incr index
}
foreach {left right} {xboost_1 xboost_2 xboost_2 xboost_3 xboost_3 xboost_4} {
    junction [gap $left $right] $boost_strap $boost_tap $boost_x($left) $boost_x($right)
}
set boost_top_x [gap "" xboost_1]
junction $boost_top_x $boost_strap $boost_tap "" $boost_x(xboost_1)
stack $boost_top_x $boost_strap 1 4
set boost_middle_x [gap xboost_2 xboost_3]
stack $boost_middle_x $boost_strap 1 4
set boost_bottom_x [gap xboost_4 ""]
rect m1 $boost_x(xboost_4) [expr {$boost_strap - 0.105}] [expr {$boost_bottom_x + 0.15}] [expr {$boost_strap + 0.105}]
stack $boost_bottom_x $boost_strap 1 4

# switches, pass pair and decoding: nmos gates up from the vss rail, pmos gates down from the
# vdd rail, and a channel of metal3 tracks between them

set vss_y 2.0
set vdd_y 26.0
set nmos_bottom 3.0
set pmos_top 25.0

set y 9.5
foreach net {main_top main_bottom boost_bottom boost_top boost_middle vref enable wake boost_b enable_b boost} {
    set track($net) $y
    set y [expr {$y + 0.75}]
    set columns($net) {}
    set span($net) {}
}

proc column {net x y} {
    global track columns span
    lappend columns($net) $x
    lappend span($net) $x
    vwire m2 $x $y $track($net)
}

# nmos: gate up, strips given as rail, a net for a metal2 column, or "" for none
proc ndevice {name w nf x gate_net gate_offset strips} {
    global nmos_bottom vss_y
    set l 0.13
    mos $name nmos $w $l $nf $x [expr {$nmos_bottom + $w / 2.0}] up
    if {$w < 0.5} {set yv [expr {$vss_y + 0.6}]} else {set yv [expr {$nmos_bottom + $w - 0.22}]}
    set k 0
    foreach use $strips {
        set xs [strip $x $l $nf $k]
        if {$use eq "rail"} {
            rect m1 [expr {$xs - 0.13}] [expr {$vss_y + 0.15}] [expr {$xs + 0.13}] [expr {$nmos_bottom + 0.12}]
        } elseif {$use ne ""} {
            # a contact too short for a via is grown away from the gate
            if {$w < 0.5} {rect m1 [expr {$xs - 0.13}] $yv [expr {$xs + 0.13}] [expr {$nmos_bottom + 0.12}]}
            via 1 $xs $yv
            lappend nets($use) $xs
        }
        incr k
    }
    foreach net [array names nets] {
        if {[llength $nets($net)] > 1} {hwire m2 $yv [lindex $nets($net) 0] [lindex $nets($net) end]}
        column $net [lindex $nets($net) end] $yv
    }
    set pad [expr {$nmos_bottom + $w + 0.325}]
    set first [gate $x $l $nf 0]
    set last [gate $x $l $nf [expr {$nf - 1}]]
    set xv [expr {$first - $gate_offset}]
    rect m1 [expr {$first - 0.13}] [expr {$pad - 0.21}] [expr {$last + 0.13}] $pad
    rect m1 [expr {$xv - 0.15}] $pad [expr {$first + 0.13}] [expr {$pad + 0.3}]
    via 1 $xv [expr {$pad + 0.15}]
    column $gate_net $xv [expr {$pad + 0.15}]
}

proc pdevice {name w nf x gate_net gate_offset strips} {
    global pmos_top vdd_y
    set l 0.13
    mos $name pmos $w $l $nf $x [expr {$pmos_top - $w / 2.0}] down
    set yv [expr {$pmos_top - $w + 0.22}]
    set k 0
    foreach use $strips {
        set xs [strip $x $l $nf $k]
        if {$use eq "rail"} {
            rect m1 [expr {$xs - 0.13}] [expr {$pmos_top - 0.12}] [expr {$xs + 0.13}] [expr {$vdd_y - 0.15}]
        } elseif {$use ne ""} {
            via 1 $xs $yv
            lappend nets($use) $xs
        }
        incr k
    }
    foreach net [array names nets] {
        if {[llength $nets($net)] > 1} {hwire m2 $yv [lindex $nets($net) 0] [lindex $nets($net) end]}
        column $net [lindex $nets($net) end] $yv
    }
    set pad [expr {$pmos_top - $w - 0.325}]
    set first [gate $x $l $nf 0]
    set last [gate $x $l $nf [expr {$nf - 1}]]
    set xv [expr {$first - $gate_offset}]
    rect m1 [expr {$first - 0.13}] $pad [expr {$last + 0.13}] [expr {$pad + 0.21}]
    rect m1 [expr {$xv - 0.15}] [expr {$pad - 0.3}] [expr {$first + 0.13}] $pad
    via 1 $xv [expr {$pad - 0.15}]
    column $gate_net $xv [expr {$pad - 0.15}]
}

# pairs that share their columns stand one above the other
ndevice xen_inv_n 0.5 1 -12.0 enable 0.75 {rail enable_b}
pdevice xen_inv_p 1 1 -12.0 enable 0.75 {rail enable_b}
ndevice xboost_nand_na 1 1 -9.0 enable 0.75 {boost_b ""}
pdevice xboost_nand_pa 1 1 -9.0 enable 0.75 {boost_b rail}
ndevice xboost_nand_nb 1 1 -7.5 wake 0.75 {"" rail}
pdevice xboost_nand_pb 1 1 -7.5 wake 0.75 {boost_b rail}
ndevice xboost_inv_n 1 1 -4.5 boost_b 0.75 {rail boost}
pdevice xboost_inv_p 2 1 -4.5 boost_b 0.75 {rail boost}
ndevice xboost_pass_n 2 1 -1.0 boost 0.9 {vref boost_middle}
pdevice xboost_pass_p 4 1 -1.0 boost_b 1.4 {vref boost_middle}
ndevice xdischarge 0.3 1 3.0 enable_b 0.75 {rail vref}
pdevice xmain_top 5 1 -16.0 enable_b 0.75 {rail main_top}
pdevice xboost_top 8 3 -21.0 boost_b 0.75 {boost_top rail boost_top rail}
ndevice xmain_bottom 2 1 14.0 enable 0.75 {rail main_bottom}
ndevice xboost_bottom 10 1 18.0 boost 0.75 {rail boost_bottom}

# boost_series between the nand's nmos, under the devices
set y [expr {$vss_y + 0.6}]
set xa [strip -9.0 0.13 1 1]
set xb [strip -7.5 0.13 1 0]
rect m1 [expr {$xa - 0.13}] [expr {$y - 0.15}] [expr {$xb + 0.13}] [expr {$y + 0.15}]
foreach x [list $xa $xb] {rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$nmos_bottom + 0.12}]}

# rails, ties and the logic well
rect m1 -30.0 [expr {$vss_y - 0.2}] 30.0 [expr {$vss_y + 0.2}]
tie p -29.5 29.5 $vss_y
rect m1 -25.2 [expr {$vdd_y - 0.2}] 25.2 [expr {$vdd_y + 0.2}]
tie n -21.5 -0.3 $vdd_y
rect nwell -21.8 18.6 0.0 26.5
rect nwell -22.5 16.5 -19.4 26.5
foreach x {-28.0 -14.0 8.0 28.0} {stack $x $vss_y 1 5}

# long columns on metal4
foreach {net x y} [list main_top $main_top_x $main_strap main_bottom $main_bottom_x $main_strap \
                        boost_top $boost_top_x $boost_strap boost_middle $boost_middle_x $boost_strap \
                        boost_bottom $boost_bottom_x $boost_strap vref 4.5 $vref_y] {
    vwire m4 $x $y $track($net)
    via 3 $x $track($net)
    lappend span($net) $x
}
via 3 4.5 $vref_y
foreach side {-1 1} {
    vwire m4 $dummy_x($side) $main_strap $vdd_y
    stack $dummy_x($side) $vdd_y 1 4
}

# tracks
lappend span(enable) -31.0
lappend span(wake) -31.0
foreach net [array names track] {
    set xs [lsort -real $span($net)]
    hwire m3 $track($net) [lindex $xs 0] [lindex $xs end]
    foreach x [lsort -unique -real $columns($net)] {via 2 $x $track($net)}
}

# ports, in the schematic's order

port_label vdd metal1 -1.0 [expr {$vdd_y - 0.2}] 1.0 [expr {$vdd_y + 0.2}]
port_label vss metal1 -1.0 [expr {$vss_y - 0.2}] 1.0 [expr {$vss_y + 0.2}]
port_label enable metal3 -31.15 [expr {$track(enable) - 0.1}] -30.85 [expr {$track(enable) + 0.1}]
port_label wake metal3 -31.15 [expr {$track(wake) - 0.1}] -30.85 [expr {$track(wake) + 0.1}]
port_label vref metal3 31.0 [expr {$vref_y - 0.1}] 31.3 [expr {$vref_y + 0.1}]

select top cell
drc on
drc check
drc catchup
puts "drc errors: [drc list count total]"
save allodet_reference
gds write allodet_reference.gds
quit -noprompt
