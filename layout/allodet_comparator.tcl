drc off
snap internal
units microns

# helpers

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc point {name} {
    goto $name
    return [lrange [box values] 0 1]
}

# Place a kit transistor with its diffusion centred on x y, its gate contact up or down
# and its drain left or right. Extra pairs go to the generator. Its drain and source vias
# are turned off where a terminal needs no Metal2, because a bare via pad is under the M2.d
# area, and on the 0.3 and 0.5 um wide devices with short gates, because there they come
# too close to the gate pad (M1.b, M2.b). Such terminals are contacted away from the gate.
proc device {name model w l x y gate drain args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf 1 botc 0 {*}$args
    select cell $name
    if {$gate eq "down"} {upsidedown}
    if {$drain eq "right"} {sideways}
    set drain_point [point $name/D]
    set source_point [point $name/S]
    set dx [expr {$x - ([lindex $drain_point 0] + [lindex $source_point 0]) / 2.0}]
    set dy [expr {$y - [lindex $drain_point 1]}]
    select cell $name
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    select cell $name
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
}

proc nmos {name w l x y gate drain args} {device $name sg13_lv_nmos $w $l $x $y $gate $drain {*}$args}
proc pmos {name w l x y gate drain args} {device $name sg13_lv_pmos $w $l $x $y $gate $drain {*}$args}

# wires are 0.2 wide and run 0.15 past the via centres at their ends
proc hwire {layer y x1 x2} {rect $layer [expr {min($x1,$x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1,$x2) + 0.15}] [expr {$y + 0.1}]}
proc vwire {layer x y1 y2} {rect $layer [expr {$x - 0.1}] [expr {min($y1,$y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1,$y2) + 0.15}]}

proc via {level x y} {
    set metals {m1 m2 m3 m4 m5}
    set lower [lindex $metals [expr {$level - 1}]]
    set upper [lindex $metals $level]
    # M3 runs across, M2 and M4 run up and down
    foreach layer [list $lower $upper] {
        switch $layer {
            m1 - m5 {rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}
            m3 {rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]}
            default {rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]}
        }
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {via $level $x $y}
}

# substrate and well ties as 0.3 um strips with a row of contacts
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {set diffusion psd; set contact psc} else {set diffusion nsd; set contact nsc}
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# rows, bottom to top

set y_tail 1.1
set y_quad_low 3.3
set y_quad_high 5.9
set y_hold 8.35
set y_pmos 12.59
set y_logic_n 17.24
set y_latch_n 18.25
set y_latch_p 20.49

# input pair as a common-centroid quad with dummies, the lower row turned over

nmos xtail 0.5 2 0 $y_tail down right viasrc 0
foreach {row y gate} [list low $y_quad_low down high $y_quad_high up] {
    nmos xdummy_${row}_l 2 0.5 -2.25 $y $gate left viagate 0
    nmos xdummy_${row}_r 2 0.5 2.25 $y $gate right viagate 0
}
nmos xin_p_a 2 0.5 -0.75 $y_quad_low down left
nmos xin_n_a 2 0.5 0.75 $y_quad_low down right
nmos xin_n_b 2 0.5 -0.75 $y_quad_high up left
nmos xin_p_b 2 0.5 0.75 $y_quad_high up right

# second stage, mirrored about x = 0

nmos xhold_p 2 0.26 -2.85 [expr {$y_hold + 1.0}] up right
nmos xlatch_np 1 0.26 -1.61 [expr {$y_hold + 0.5}] up left
nmos xlatch_nn 1 0.26 1.61 [expr {$y_hold + 0.5}] up right
nmos xhold_n 2 0.26 2.85 [expr {$y_hold + 1.0}] up left

pmos xreset_p 0.5 0.13 -2.785 [expr {$y_pmos + 0.25}] down right viasrc 0 viadrn 0
pmos xlatch_pp 1 0.26 -1.61 [expr {$y_pmos + 0.5}] down left
pmos xtop 0.3 1 0 [expr {$y_pmos + 0.15}] down left viasrc 0 viadrn 0
pmos xlatch_pn 1 0.26 1.61 [expr {$y_pmos + 0.5}] down right
pmos xreset_n 0.5 0.13 2.785 [expr {$y_pmos + 0.25}] down left viasrc 0 viadrn 0

# nand gates and the clear inverter

set y 15.0
pmos xset_pa 0.6 0.13 -2.1 $y up right viasrc 0
pmos xset_pb 0.6 0.13 -1.05 $y up left viasrc 0 viadrn 0
pmos xclear_p 0.6 0.13 0 $y up right viasrc 0
pmos xreset_pb 0.6 0.13 1.05 $y up right viasrc 0 viadrn 0
pmos xreset_pa 0.6 0.13 2.1 $y up left viasrc 0

set y [expr {$y_logic_n - 0.3}]
nmos xset_na 0.6 0.13 -2.1 $y down left viasrc 0
nmos xset_nb 0.6 0.13 -1.05 $y down left viasrc 0 viadrn 0
nmos xclear_n 0.3 0.13 0 [expr {$y_logic_n - 0.15}] down right viasrc 0 viadrn 0
nmos xreset_nb 0.6 0.13 1.05 $y down right viasrc 0 viadrn 0
nmos xreset_na 0.6 0.13 2.1 $y down right viasrc 0

# output latch

nmos xtrip_n1 0.6 0.13 -2.1 [expr {$y_latch_n + 0.3}] up left viasrc 0
nmos xtrip_n2 0.6 0.13 -1.05 [expr {$y_latch_n + 0.3}] up left viasrc 0 viadrn 0
nmos xtripb_n3 0.9 0.13 0 [expr {$y_latch_n + 0.45}] up right viasrc 0 viadrn 0
nmos xtripb_n2 0.9 0.13 1.05 [expr {$y_latch_n + 0.45}] up right viasrc 0 viadrn 0
nmos xtripb_n1 0.9 0.13 2.1 [expr {$y_latch_n + 0.45}] up right viasrc 0

set y [expr {$y_latch_p + 0.3}]
pmos xtrip_p1 0.6 0.13 -2.1 $y down right viasrc 0
pmos xtrip_p2 0.6 0.13 -1.05 $y down left viasrc 0 viadrn 0
pmos xtripb_p3 0.6 0.13 0 $y down right viasrc 0 viadrn 0
pmos xtripb_p2 0.6 0.13 1.05 $y down left viasrc 0
pmos xtripb_p1 0.6 0.13 2.1 $y down left viasrc 0

# integration capacitors over the quad, bottom plates to vss

set y_cap 4.6
foreach {name x} {xintegrate_p -2.05 xintegrate_n 2.05} {
    box values [expr {$x - 1.7}]um [expr {$y_cap - 1.7}]um [expr {$x - 1.7}]um [expr {$y_cap - 1.7}]um
    magic::gencell sg13g2::cap_cmim $name w 2.2 l 2.2
}

# supply rails, ties and wells

rect m1 -3.75 -0.2 3.75 0.2
tie p -3.2 3.2 0
rect m1 -3.75 7.65 3.75 8.05
tie p -3.2 3.2 7.85
rect m1 -3.75 -0.2 -2.84 8.05
rect m1 2.84 -0.2 3.75 8.05
rect m1 -3.75 8.05 -3.45 17.95
rect m1 -3.75 17.55 3.25 17.95
tie p -3.0 3.0 17.75

rect m1 -3.25 13.9 3.75 14.3
tie n -3.0 3.0 14.1
rect m1 -3.25 21.4 3.75 21.8
tie n -3.0 3.0 21.6
rect m1 3.45 14.3 3.75 21.4
rect nwell -3.6 11.6 3.6 15.97
rect nwell -3.6 19.82 3.6 22.05

# tail and quad

rect m1 -2.84 0.95 -1.04 1.25
rect m2 -0.1 1.0 1.29 1.2
rect m2 -0.1 1.0 0.1 2.4
rect m2 -0.41 2.33 0.41 6.87
stack 0 0.63 2 3
rect m3 -0.4 0.53 0.4 0.73
vwire m4 0 0.63 12.37

foreach side {-1 1} {
    # dummies tied to vss
    rect m1 [expr {$side * 2.84}] 1.975 [expr {$side * 2.035}] 2.185
    rect m1 [expr {$side * 2.84}] 7.015 [expr {$side * 2.035}] 7.225
    rect m1 [expr {$side * 2.84}] 4.1 [expr {$side * 1.66}] 5.1

    # lower gates
    set x [expr {$side * 0.75}]
    rect m2 [expr {$x - 0.1}] 1.5 [expr {$x + 0.1}] 2.225
    stack $x 2.08 2 3
    rect m3 [expr {$x - 0.15}] 1.6 [expr {$x + 0.15}] 2.2
    rect m2 [expr {$x - 0.1}] 7.0 [expr {$x + 0.1}] 7.72

    # lower drains
    set x [expr {$side * 1.19}]
    stack $x 3.3 2 3
    rect m3 [expr {$x - 0.15}] 3.0 [expr {$x + 0.15}] 3.6
}

# upper gates cross over, inp at the pad and inn one track higher
vwire m4 -0.75 2.08 7.12
hwire m3 7.12 -0.75 0.75
via 3 -0.75 7.12
via 2 0.75 7.12
vwire m4 0.75 2.08 7.57
hwire m3 7.57 -0.75 0.75
via 3 0.75 7.57
via 2 -0.75 7.57

# upper drains cross over to the side of their lower halves
hwire m3 6.2 -1.19 1.19
via 3 -1.19 6.2
via 2 1.19 6.2
hwire m3 5.6 -1.19 1.19
via 3 1.19 5.6
via 2 -1.19 5.6
vwire m4 -1.19 3.3 12.9
vwire m4 1.19 3.3 12.9

# capacitor top plates reach the stage nets through TopMetal1 and a via stack
foreach side {-1 1} {
    set x [expr {$side * 2.05}]
    rect m6 [expr {$x - 0.82}] 4.6 [expr {$x + 0.82}] 7.68
    rect via5 [expr {$x - 0.31}] 6.74 [expr {$x + 0.31}] 7.36
    via 4 $x 7.05
    rect m4 [expr {$x + $side * 0.15}] 6.95 [expr {$side * 1.09}] 7.15
    rect m5 [expr {$side * 3.75}] 2.2 [expr {$side * 2.9}] 2.9
    set x [expr {$side * 3.3}]
    foreach layer {m2 m3 m4} {rect $layer [expr {$x - 0.3}] 2.15 [expr {$x + 0.3}] 2.75}
    stack $x 2.45 1 4
}

# second stage

foreach side {-1 1} {
    set s $side
    rect m1 [expr {$s * 3.45}] 7.9 [expr {$s * 3.02}] 10.28
    rect m1 [expr {$s * 1.39}] 7.9 [expr {$s * 1.19}] 8.85
    rect m1 [expr {$s * 2.6}] 8.65 [expr {$s * 1.86}] 8.95
    stack [expr {$s * 1.93}] 8.85 2 3
    rect m3 [expr {$s * 2.08}] 8.55 [expr {$s * 1.78}] 9.15

    # hold gate to the stage net
    rect m2 [expr {$s * 2.95}] 10.425 [expr {$s * 2.75}] 11.2
    hwire m3 10.57 [expr {$s * 2.85}] [expr {$s * 1.19}]
    via 2 [expr {$s * 2.85}] 10.57
    via 3 [expr {$s * 1.19}] 10.57

    # precharge gate pads, lengthened for area
    rect m2 [expr {$s * 2.885}] 11.75 [expr {$s * 2.685}] 12.515

    # precharge drain to the stage net over the pmos row
    rect m1 [expr {$s * 2.68}] 12.84 [expr {$s * 2.38}] 13.45
    via 1 [expr {$s * 2.53}] 13.28
    rect m2 [expr {$s * 2.63}] 12.75 [expr {$s * 2.43}] 13.5
    hwire m3 12.9 [expr {$s * 2.53}] [expr {$s * 1.19}]
    via 2 [expr {$s * 2.53}] 12.9
    via 3 [expr {$s * 1.19}] 12.9
    rect m1 [expr {$s * 3.14}] 12.84 [expr {$s * 2.94}] 14.0

    # latch pmos drain
    rect m2 [expr {$s * 2.03}] 12.725 [expr {$s * 1.83}] 13.6
    stack [expr {$s * 1.93}] 13.4 2 3
    rect m3 [expr {$s * 2.08}] 13.22 [expr {$s * 1.78}] 13.77
    vwire m4 [expr {$s * 1.93}] 8.85 15.52
}

# cross-coupling, out_n on the lower track and out_p on the upper one
hwire m3 11.02 -1.61 1.93
via 3 1.93 11.02
hwire m3 11.47 -1.93 1.61
via 3 -1.93 11.47
foreach {x nmos_track pmos_track} {-1.61 11.02 11.02 1.61 11.47 11.47} {
    rect m2 [expr {$x - 0.1}] 9.425 [expr {$x + 0.1}] [expr {$nmos_track + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$pmos_track - 0.15}] [expr {$x + 0.1}] 12.515
    via 2 $x $nmos_track
    via 2 $x $pmos_track
}

# clocks
rect m2 -0.1 11.77 0.1 12.37
hwire m3 11.92 0 3.6
via 2 0 11.92
hwire m3 12.37 -2.785 2.785
via 2 -2.785 12.37
via 2 2.785 12.37
via 3 0 12.37

# latch_top under the vdd rail
rect m2 -1.39 13.2 1.39 13.4
rect m1 -0.84 12.74 -0.54 13.4
via 1 -0.69 13.25
rect m1 0.59 12.74 0.79 14.0

# nand gates and the clear inverter

foreach side {-1 1} {
    set s $side
    rect m1 [expr {$s * 2.455}] 13.95 [expr {$s * 2.255}] 15.0
    rect m1 [expr {$s * 1.845}] 14.9 [expr {$s * 1.305}] 15.1
    rect m1 [expr {$s * 0.895}] 13.95 [expr {$s * 0.695}] 15.0
    rect m2 [expr {$s * 1.945}] 14.4 [expr {$s * 1.745}] 15.165
    hwire m3 15.0 [expr {$s * 1.845}] [expr {$s * 2.355}]
    via 2 [expr {$s * 1.845}] 15.0
    via 3 [expr {$s * 2.355}] 15.0

    foreach x {2.1 1.05} {rect m2 [expr {$s * $x - 0.1}] 15.375 [expr {$s * $x + 0.1}] 16.565}
    rect m3 [expr {$s * 2.5}] 15.42 [expr {$s * 1.78}] 15.62
    via 3 [expr {$s * 1.93}] 15.52
    via 2 [expr {$s * 2.1}] 15.52
    via 2 [expr {$s * 1.05}] 15.52

    rect m2 [expr {$s * 2.455}] 16.775 [expr {$s * 2.255}] 17.55
    stack [expr {$s * 2.355}] 16.94 2 3
    rect m3 [expr {$s * 2.505}] 16.8 [expr {$s * 2.205}] 17.35
    rect m1 [expr {$s * 1.845}] 16.84 [expr {$s * 1.305}] 17.04
    rect m1 [expr {$s * 0.895}] 16.94 [expr {$s * 0.695}] 17.6
    vwire m4 [expr {$s * 2.355}] 15.0 19.37
}
rect m1 -0.355 13.95 -0.155 15.0
rect m2 0.155 14.4 0.355 15.165
stack 0.255 15.0 2 3
rect m3 0.105 14.6 0.405 15.15
rect m2 -0.1 15.375 0.1 16.865
hwire m3 15.52 -1.05 1.05
via 3 0.255 15.52
hwire m3 15.97 -3.6 0
via 2 0 15.97
rect m1 -0.355 17.09 -0.155 17.6
rect m1 0.105 17.09 0.405 17.34
rect via1 0.155 17.13 0.355 17.33
rect m2 0.155 17.085 0.355 17.9
stack 0.255 17.7 2 3
rect m3 0.105 17.45 0.405 17.95
vwire m4 0.255 15.0 19.37

# output latch

foreach side {-1 1} {
    set s $side
    if {$side < 0} {set y 18.55} else {set y 18.7}
    rect m2 [expr {$s * 2.455}] 17.95 [expr {$s * 2.255}] [expr {$y + ($side < 0 ? 0.165 : 0.315)}]
    hwire m3 $y [expr {$s * 2.355}] [expr {$s * 1.845}]
    via 2 [expr {$s * 2.355}] $y
    via 3 [expr {$s * 1.845}] $y
    rect m1 [expr {$s * 1.845}] [expr {$y - 0.1}] [expr {$s * 1.305}] [expr {$y + 0.1}]
    rect m1 [expr {$s * 2.455}] 20.79 [expr {$s * 2.255}] 21.45
    vwire m4 [expr {$s * 1.845}] $y 20.79

    rect m3 [expr {$s * 2.555}] 19.27 [expr {$s * 1.835}] 19.47
    via 3 [expr {$s * 2.355}] 19.37
    via 2 [expr {$s * 2.1}] 19.37

    set y [expr {$side < 0 ? 18.925 : 19.225}]
    rect m2 [expr {$s * 2.2}] $y [expr {$s * 2.0}] 20.415
    rect m2 [expr {$s * 1.15}] $y [expr {$s * 0.95}] 20.415
}
rect m1 -0.895 17.9 -0.695 18.55
rect m1 -0.355 17.9 -0.155 18.7
rect m1 0.255 18.6 0.795 18.8
rect m2 -0.1 19.225 0.1 20.415
rect m3 -0.35 19.27 0.405 19.47
via 3 0.255 19.37
via 2 0 19.37
hwire m3 19.82 -1.845 1.05
via 3 -1.845 19.82
via 2 1.05 19.82
hwire m3 20.27 1.845 -1.05
via 3 1.845 20.27
via 2 -1.05 20.27

rect m1 -1.845 20.69 -1.305 20.89
rect m1 0.255 20.69 0.795 20.89
foreach x {-0.795 -0.255 1.305} {rect m1 [expr {$x - 0.1}] 20.79 [expr {$x + 0.1}] 21.45}
rect m2 -1.945 20.625 -1.745 21.35
stack -1.845 20.79 2 3
rect m3 -1.995 20.6 -1.695 21.15
rect m2 0.695 20.625 0.895 21.35
rect m2 1.745 20.625 1.945 21.35
hwire m3 20.79 0.795 1.845
via 2 0.795 20.79
stack 1.845 20.79 2 3

# ports

port_label vdd metal1 -3.0 13.9 3.0 14.3
port_label vss metal1 -3.0 -0.2 3.0 0.2
port_label clk metal4 -0.1 1.4 0.1 1.6
port_label clk_b metal3 3.4 11.82 3.6 12.02
port_label inp metal4 -0.85 2.5 -0.65 2.7
port_label inn metal4 0.65 2.5 0.85 2.7
port_label clear metal3 -3.6 15.87 -3.4 16.07
port_label trip metal4 -1.945 19.95 -1.745 20.15

select top cell
drc on
drc check
drc catchup
puts "drc errors: [drc list count total]"
save allodet_comparator
gds write allodet_comparator.gds
quit -noprompt
