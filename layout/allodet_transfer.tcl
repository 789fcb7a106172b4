# Cp1 sits at the origin with the switch site east of it, inside ten Cp2 units and a ring of
# dummies on a 7 um pitch. S3 and the reset stacks sit under the east dummy column.

set cp1_w 5.55
set cp1_l 5.55
set unit 5.72
set pitch 7.0

# Cp1's top metal is pulled 1.4 um inside the MIM, against the kit's 0.2 um, to cut its
# coupling to the share plates around it
set cp1_inset 1.4

# start from an empty cell, never from the .mag of an earlier run
file delete -force allodet_transfer.mag
drc off
load allodet_transfer

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias from metal level $from up to $to, each with its metal above and below; metal6 is TopMetal1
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

# 0.5 um of diffusion meets the minimum diffusion and implant areas
proc tie {kind x y} {
    square ${kind}sd $x $y 0.5
    square ${kind}sc $x $y 0.16
    square m1 $x $y 0.3
}

proc label_on {name kind layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {$kind eq "port"} {
        select area label
        port make
        select clear
    }
}

proc generate {gencell args} {
    box 0 0 0 0
    magic::gencell sg13g2::$gencell scratch {*}$args
    select cell scratch
    set def [instance list celldef]
    delete
    return $def
}

# generator cells are drawn about their origin
proc place {name def x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    select cell [getcell $def child 0 0]
    identify $name
}

# The gate contact is set 0.35 um off the channel, not 0.22 um, so that its via clears the
# source and drain vias of a 0.3 um device. The cell origin then lies 0.16 um from the channel
# centre towards the contact. (x, y) is the channel centre.
proc mos {name type w x y contact} {
    if {$contact eq "top"} {
        set def [generate sg13_lv_$type w $w l 0.13 botc 0 gate_to_polycont 0.35]
        place $name $def $x [expr {$y + 0.16}]
        set reach -0.245
    } else {
        set def [generate sg13_lv_$type w $w l 0.13 topc 0 gate_to_polycont 0.35]
        place $name $def $x [expr {$y - 0.16}]
        set reach 0.245
    }

    # source and drain metal1 of a 0.3 um device is under the minimum area, so it is grown away from the gate
    if {$w < 0.5} {
        foreach side {-1 1} {
            set inner [expr {$x + $side * 0.105}]
            set outer [expr {$x + $side * 0.405}]
            rect m1 [expr {min($inner, $outer)}] $y [expr {max($inner, $outer)}] [expr {$y + $reach}]
        }
    }
}

# capacitors
set cp1 [generate cap_cmim w $cp1_w l $cp1_l cap_surround $cp1_inset]
set cp2 [generate cap_cmim w $unit l $unit]
place xcp1 $cp1 0 0

set index 0
foreach {col row} {-1 -1  0 -1  1 -1  2 -1  2 0  2 1  1 1  0 1  -1 1  -1 0} {
    place xcp2[string index "abcdefghij" $index] $cp2 [expr {$col * $pitch}] [expr {$row * $pitch}]
    incr index
}

set index 0
for {set col -2} {$col <= 3} {incr col} {
    for {set row -2} {$row <= 2} {incr row} {
        if {$col == -2 || $col == 3 || $row == -2 || $row == 2} {
            incr index
            place xdummy$index $cp2 [expr {$col * $pitch}] [expr {$row * $pitch}]
        }
    }
}

# vss plane of bottom plates, open under the pump and share tabs
set plate [expr {$unit / 2.0 + 0.6}]
set west [expr {-2 * $pitch - $plate}]
set east [expr {3 * $pitch + $plate}]
rect m5 $west [expr {-2 * $pitch - $plate}] $east [expr {2 * $pitch + $plate}]
box 3.59um -0.71um 5.01um 0.71um
erase m5
box 8.89um -1.31um 10.31um 0.11um
erase m5

# dummy top plates, a ring of metal6 tied to the plane in every gap
set top [expr {$unit / 2.0 - 0.2}]
set ring_w [expr {-2 * $pitch - $top}]
set ring_e [expr {3 * $pitch + $top}]
set ring_s [expr {-2 * $pitch - $top}]
set ring_n [expr {2 * $pitch + $top}]
rect m6 $ring_w $ring_s $ring_e [expr {-2 * $pitch + $top}]
rect m6 $ring_w [expr {2 * $pitch - $top}] $ring_e $ring_n
rect m6 $ring_w $ring_s [expr {-2 * $pitch + $top}] $ring_n
rect m6 [expr {3 * $pitch - $top}] $ring_s $ring_e $ring_n
for {set col -2} {$col < 3} {incr col} {
    square via5 [expr {($col + 0.5) * $pitch}] [expr {-2 * $pitch}] 0.62
    square via5 [expr {($col + 0.5) * $pitch}] [expr {2 * $pitch}] 0.62
}
for {set row -2} {$row < 2} {incr row} {
    square via5 [expr {-2 * $pitch}] [expr {($row + 0.5) * $pitch}] 0.62
    square via5 [expr {3 * $pitch}] [expr {($row + 0.5) * $pitch}] 0.62
}

# share plates joined round the ring
set strap 1.5
foreach row {-1 1} {
    set y [expr {$row * $pitch}]
    for {set col -1} {$col < 2} {incr col} {
        rect m6 [expr {$col * $pitch + $top}] [expr {$y - $strap}] [expr {($col + 1) * $pitch - $top}] [expr {$y + $strap}]
    }
}
foreach col {-1 2} {
    set x [expr {$col * $pitch}]
    for {set row -1} {$row < 1} {incr row} {
        rect m6 [expr {$x - $strap}] [expr {$row * $pitch + $top}] [expr {$x + $strap}] [expr {($row + 1) * $pitch - $top}]
    }
}

# pump tab
rect m6 [expr {$cp1_w / 2.0 - $cp1_inset}] -0.82 5.22 0.82
stack 4.3 0 5 6
stack 4.3 0 2 5
label_on pump net metal2 3.95 -0.1 4.05 0.1

# share tab
rect m6 8.87 -1.42 [expr {2 * $pitch - $top}] 0.22
stack 9.6 -0.6 3 6

# S1 and S2
mos xs1 pmos 0.3 3.55 0 top
mos xs2p pmos 0.3 5.05 0 top
mos xs2n nmos 0.3 5.05 -1.25 bottom
rect nwell 1.95 -0.6 5.765 0.6
rect m2 3.705 -0.145 4.895 0.145
rect m2 4.1 -0.2 4.895 0.145
rect m2 4.695 -1.395 4.895 0.145
rect m2 5.205 -1.395 5.405 0.145
rect m2 3.195 -0.575 3.395 0

# S1 and S2 ties
tie n 2.5 0
rect m1 2.5 -0.105 3.3 0.105
rect m1 2.4 0 2.6 2.05
stack 2.5 1.9 1 3
tie p 3.8 -1.25
stack 3.8 -1.25 1 5

# S1 and S2 gates
rect m2 3.45 0.355 3.65 1.35
square via2 3.55 1.2 0.2
rect m2 4.95 0.355 5.15 0.75
square m2 5.05 0.65 0.4
square via2 5.05 0.65 0.2
rect m2 4.95 -2.0 5.15 -1.605
square m2 5.05 -1.9 0.4
square via2 5.05 -1.9 0.2
square via2 5.305 -0.6 0.2

# rails
rect m3 2.35 1.75 $east 2.05
rect m3 3.4 1.05 $east 1.35
rect m3 4.9 0.5 $east 0.8
rect m3 5.15 -0.75 22.6 -0.45
rect m3 4.9 -2.05 $east -1.75
rect m3 17.75 -2.65 $east -2.35
label_on share net metal3 12.0 -0.75 12.2 -0.45

# S3
mos xs3p pmos 4 21.0 3.0 top
mos xs3n nmos 2 22.7 2.0 top
rect nwell 19.5 0.69 21.715 5.31
tie n 20.0 1.9
stack 20.0 1.9 1 3
rect m2 20.645 -0.75 20.845 1.2
square via2 20.745 -0.6 0.2
rect m2 21.155 -2.65 21.355 1.2
square via2 21.255 -2.5 0.2
rect m2 22.345 -0.75 22.545 1.2
square via2 22.445 -0.6 0.2
rect m2 22.855 -2.65 23.055 1.2
square via2 22.955 -2.5 0.2

# S3 gates, phi1_b brought up from its rail on metal4
rect m2 20.9 5.205 21.1 5.6
stack 21.0 5.4 2 4
rect m4 20.9 1.2 21.1 5.4
square m4 21.0 1.2 0.4
square via3 21.0 1.2 0.2
square m2 22.7 3.45 0.4
square via2 22.7 3.45 0.2
rect m3 22.55 3.3 $east 3.6

# reset stacks
mos xrshare_bottom nmos 0.3 16.0 -3.15 bottom
mos xrshare_top nmos 0.3 17.1 -3.15 bottom
mos xrpin_top nmos 0.3 18.2 -3.15 bottom
mos xrpin_bottom nmos 0.3 19.3 -3.15 bottom
rect m2 16.155 -3.295 16.945 -3.005
rect m2 18.355 -3.295 19.145 -3.005
label_on share_mid net metal2 16.5 -3.2 16.6 -3.1
label_on pin_mid net metal2 18.7 -3.2 18.8 -3.1
rect m2 17.255 -3.295 17.455 -0.45
square via2 17.355 -0.6 0.2
rect m2 17.845 -3.295 18.045 -2.35
square via2 17.945 -2.5 0.2
rect m2 15.645 -3.295 15.845 -2.575
rect m2 19.455 -3.295 19.655 -2.575
rect m2 15.9 -3.795 19.4 -3.505
rect m2 19.2 -4.3 19.4 -3.505
rect m2 19.2 -4.3 $east -4.0

# reset ties
tie p 14.9 -3.15
rect m1 14.9 -3.255 15.8 -3.045
stack 14.9 -3.15 1 5
tie p 20.4 -3.15
rect m1 19.6 -3.255 20.4 -3.045
stack 20.4 -3.15 1 5

# ports, in the schematic's order
set tip [expr {$east - 0.3}]
label_on vdd port metal3 $tip 1.75 $east 2.05
label_on vss port metal5 $tip -16.0 $east -15.0
label_on phi1 port metal3 $tip 3.3 $east 3.6
label_on phi1_b port metal3 $tip 1.05 $east 1.35
label_on phi2 port metal3 $tip -2.05 $east -1.75
label_on phi2_b port metal3 $tip 0.5 $east 0.8
label_on rst port metal2 $tip -4.3 $east -4.0
label_on pin port metal3 $tip -2.65 $east -2.35

save allodet_transfer
gds write allodet_transfer.gds
quit -noprompt
