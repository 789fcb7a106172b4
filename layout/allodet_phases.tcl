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

# One generated cell for each type and size, with its contact and gate offsets from the cell
# origin. nmos gates are contacted above the channel and pmos gates below it, on the channel side.
proc kit_device {type w l} {
    global kit
    set key $type/$w/$l
    if {![info exists kit($key)]} {
        if {$type eq "nmos"} {set side {botc 0}} else {set side {topc 0}}
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type probe w $w l $l nf 1 {*}$side viasrc 0 viadrn 0 viagate 0
        select cell probe
        set def [instance list celldef]
        delete
        box values 0 0 0 0
        select cell [getcell $def child 0 0]
        identify probe
        set kit($key) [list $def [point probe/D] [point probe/S] [point probe/G]]
        select cell probe
        delete
    }
    return $kit($key)
}

# devices, left to right in each row: name, w, l, left contact, gate, right contact

set nmos_row {
    xgate_xnb 0.6 0.13 vss clock_on xgate_mid
    xgate_xna 0.6 0.13 xgate_mid clk ck_b
    xck_xn 0.5 0.13 ck ck_b vss
    xhold1_xtn 0.3 0.13 phi1_on ck_b xhold1_x
    xhold1_xfn 0.15 0.13 xhold1_x ck xhold1_q
    xhold1_xback_xn 0.3 0.13 xhold1_q phi1_off vss
    xhold1_xfwd_xn 0.3 0.13 vss xhold1_x phi1_off
    xhold3_xtn 0.3 0.13 latch_on ck xhold3_x
    xhold3_xfn 0.15 0.13 xhold3_x ck_b xhold3_q
    xhold3_xback_xn 0.3 0.13 xhold3_q latch_off vss
    xhold3_xfwd_xn 0.3 0.13 vss xhold3_x latch_off
    xhold2_xtn 0.3 0.13 phi2_on ck xhold2_x
    xhold2_xfn 0.15 0.13 xhold2_x ck_b xhold2_q
    xhold2_xback_xn 0.3 0.13 xhold2_q rst vss
    xhold2_xfwd_xn 0.6 0.13 vss xhold2_x rst
    xlow_xna 0.6 0.13 low_b ck_b xlow_mid
    xlow_xnb 0.6 0.13 xlow_mid late_high_b vss
    xdelay_high_n 0.15 0.13 vss phi1 late_high_b
    xdelay_low_n 0.15 15 vss low_b late_low
    xphi1_n2 0.6 0.13 vss late_low phi1
    xphi1_n1 0.6 0.13 phi1 ck_b vss
    xphi1_n3 0.6 0.13 vss phi1_off phi1
    xd1_xn 0.6 0.13 phi1_b phi1 vss
    xg2_xna 0.3 0.13 phi2 low_b vss
    xg2_xnb 0.3 0.13 vss rst phi2
    xd2_xn 0.3 0.13 phi2_b phi2 vss
    xg3_xna 0.6 0.13 latch low_b vss
    xg3_xnb 0.6 0.13 vss latch_off latch
    xd3_xn 0.3 0.13 latch_b latch vss
}

set pmos_row {
    xgate_xpb 0.6 0.13 vdd clock_on ck_b
    xgate_xpa 0.6 0.13 ck_b clk vdd
    xck_xp 1 0.13 ck ck_b vdd
    xhold1_xtp 0.3 0.13 phi1_on ck xhold1_x
    xhold1_xfp 0.15 0.13 xhold1_x ck_b xhold1_q
    xhold1_xback_xp 0.6 0.13 xhold1_q phi1_off vdd
    xhold1_xfwd_xp 0.6 0.13 vdd xhold1_x phi1_off
    xhold3_xtp 0.3 0.13 latch_on ck_b xhold3_x
    xhold3_xfp 0.15 0.13 xhold3_x ck xhold3_q
    xhold3_xback_xp 0.6 0.13 xhold3_q latch_off vdd
    xhold3_xfwd_xp 0.6 0.13 vdd xhold3_x latch_off
    xhold2_xtp 0.3 0.13 phi2_on ck_b xhold2_x
    xhold2_xfp 0.15 0.13 xhold2_x ck xhold2_q
    xhold2_xback_xp 0.6 0.13 xhold2_q rst vdd
    xhold2_xfwd_xp 1.2 0.13 vdd xhold2_x rst
    xlow_xpa 0.6 0.13 vdd ck_b low_b
    xlow_xpb 0.6 0.13 low_b late_high_b vdd
    xdelay_high_p 0.15 6 late_high_b phi1 vdd
    xphi1_p1 2 0.13 vdd ck_b phi1_mid1
    xdelay_low_p 0.15 0.13 vdd low_b late_low
    xphi1_p2 2 0.13 phi1_mid1 late_low phi1_mid2
    xphi1_p3 2 0.13 phi1_mid2 phi1_off phi1
    xd1_xp 1.2 0.13 phi1_b phi1 vdd
    xg2_xpa 1.2 0.13 vdd low_b xg2_mid
    xg2_xpb 1.2 0.13 xg2_mid rst phi2
    xd2_xp 0.6 0.13 phi2_b phi2 vdd
    xg3_xpa 2.4 0.13 vdd low_b xg3_mid
    xg3_xpb 2.4 0.13 xg3_mid latch_off latch
    xd3_xp 0.6 0.13 latch_b latch vdd
}

set inputs {clk clock_on phi1_on phi2_on latch_on}
set outputs {phi1 phi1_b phi2 phi2_b latch latch_b rst}
set rails {vss vdd}

# geometry

set jog 0.2
set gap 0.25
set gate_via 0.11
set track_pitch 0.44
set track_gap 0.25
set nmos_edge 0.0
set wide_nmos 0.6
set wide_pmos 2.4

# columns: each device at the next free x, its signal contacts jogged outwards to their stubs

proc plan {row type {space {}}} {
    global jog gap rails stubs pull right_contact
    set placed {}
    set x 0.0
    foreach {name w l left gate right} $row {
        if {[dict exists $space $name]} {set x [expr {$x + [dict get $space $name]}]}
        lassign [kit_device $type $w $l] def left_pin right_pin gate_pin
        set left_reach [expr {$left in $rails ? 0.15 : 0.15 + $jog}]
        set right_reach [expr {$right in $rails ? 0.15 : 0.15 + $jog}]
        set origin [expr {$x + $left_reach - [lindex $left_pin 0]}]
        set left_x [expr {$origin + [lindex $left_pin 0]}]
        set right_x [expr {$origin + [lindex $right_pin 0]}]
        set gate_x [expr {$origin + [lindex $gate_pin 0]}]
        foreach net [list $left $right $gate] x [list [expr {$left_x - $jog}] [expr {$right_x + $jog}] $gate_x] {
            if {$net in $rails} continue
            lappend stubs($net) $x
            incr pull($net) [expr {$type eq "nmos" ? 1 : -1}]
        }
        lappend placed [list $name $w $def $origin $left_pin $right_pin $gate_pin $left $gate $right]
        set x [expr {$right_x + $right_reach + $gap}]
        set right_contact($name) $right_x
    }
    return [list $placed [expr {$x - $gap}]]
}

# The pmos row is shorter by the long nmos less the long pmos. The slack goes in before xphi1_p1, so
# that the late_low contacts of both delay devices line up.
lassign [plan $nmos_row nmos] nmos_placed nmos_end
lassign [plan $pmos_row pmos] pmos_placed pmos_end
set slack [expr {$right_contact(xdelay_low_n) - $right_contact(xdelay_low_p)}]
if {$slack > 0} {
    unset stubs pull
    lassign [plan $nmos_row nmos] nmos_placed nmos_end
    lassign [plan $pmos_row pmos [dict create xphi1_p1 $slack]] pmos_placed pmos_end
}

set west -0.3
set east [expr {max($nmos_end, $pmos_end) + 0.3}]

# channel tracks, packed from the left edge

# The two delay nodes are charged by 0.15 um devices, so their wiring sets the gaps. They take the
# lowest free tracks, next to the nmos row where they can, with the tracks beside them kept empty.
set shielded {late_high_b late_low}

proc fits {index from to} {
    global used track_gap
    if {![info exists used($index)]} {return 1}
    foreach {start end} $used($index) {
        if {$from < $end + $track_gap && $to + $track_gap > $start} {return 0}
    }
    return 1
}

set spans {}
foreach net [array names stubs] {
    set from [expr {[tcl::mathfunc::min {*}$stubs($net)] - 0.15}]
    set to [expr {[tcl::mathfunc::max {*}$stubs($net)] + 0.15}]
    if {$net in $inputs} {set from $west}
    if {$net in $outputs} {set to $east}
    set extent($net) [list $from $to]
    if {$net ni $shielded} {lappend spans [list $net $from $to]}
}
foreach net $shielded {
    lassign $extent($net) from to
    set index 0
    while {![fits $index $from $to] || ![fits [expr {$index + 1}] $from $to]} {incr index 2}
    set track($net) $index
    foreach neighbour [list [expr {$index - 1}] $index [expr {$index + 1}]] {lappend used($neighbour) $from $to}
}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net from to
    set index 0
    while {![fits $index $from $to]} {incr index}
    lappend used($index) $from $to
    set track($net) $index
}
unset -nocomplain used(-1)
set tracks [llength [array names used]]
puts "channel tracks: $tracks"

# tracks with more nmos than pmos stubs go lower, for the shortest stubs; the shielded nets and the
# tracks beside them stay where they are
set fixed {}
foreach net $shielded {lappend fixed [expr {$track($net) - 1}] $track($net) [expr {$track($net) + 1}]}
set free {}
for {set index 0} {$index < $tracks} {incr index} {
    if {$index ni $fixed} {lappend free [list $index 0]}
}
foreach net [array names track] {
    set position [lsearch -index 0 $free $track($net)]
    if {$position >= 0} {lset free $position 1 [expr {[lindex $free $position 1] + $pull($net)}]}
}
set slots [lsort -integer [lmap entry $free {lindex $entry 0}]]
foreach entry [lsort -integer -decreasing -index 1 $free] slot $slots {set moved([lindex $entry 0]) $slot}
foreach net [array names track] {
    if {[info exists moved($track($net))]} {set track($net) $moved($track($net))}
}

set channel [expr {$nmos_edge + 0.75}]
set pmos_edge [expr {$channel + ($tracks - 1) * $track_pitch + 0.9}]
proc track_y {net} {
    global channel track track_pitch
    return [expr {$channel + $track($net) * $track_pitch}]
}

foreach net [array names track] {
    lassign $extent($net) from to
    set y [track_y $net]
    rect m3 $from [expr {$y - 0.1}] $to [expr {$y + 0.1}]
}

# devices, their rail straps and their stubs; nmos stubs rise on metal2, pmos stubs fall on metal4

proc draw {placed type edge rail_y} {
    global rails jog gate_via
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    foreach device $placed {
        lassign $device name w def origin left_pin right_pin gate_pin left gate right
        set y0 [expr {$edge - $sign * $w / 2.0 - [lindex $left_pin 1]}]
        box values ${origin}um ${y0}um ${origin}um ${y0}um
        select cell [getcell $def child 0 0]
        identify $name
        set centre [expr {$y0 + [lindex $left_pin 1]}]
        set landing [expr {$edge - $sign * min($w / 2.0, 0.15)}]

        foreach net [list $left $right] pin [list $left_pin $right_pin] side {-1 1} {
            set x [expr {$origin + [lindex $pin 0]}]
            if {$net in $rails} {
                rect m1 [expr {$x - 0.13}] $centre [expr {$x + 0.13}] $rail_y
                continue
            }
            set stub [expr {$x + $side * $jog}]
            rect m1 [expr {$stub - $side * 0.15}] [expr {$landing - 0.15}] $x [expr {$landing + 0.15}]
            terminal $type $stub $landing $net
        }

        set x [expr {$origin + [lindex $gate_pin 0]}]
        set pad [expr {$y0 + [lindex $gate_pin 1]}]
        set y [expr {$pad + $sign * $gate_via}]
        rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] $y
        terminal $type $x $y $gate
    }
}

proc terminal {type x y net} {
    set track [track_y $net]
    if {$type eq "nmos"} {
        via 1 $x $y
        set top [expr {$track + 0.15}]
        rect m2 [expr {$x - 0.1}] [expr {min($y - 0.15, $top - 0.75)}] [expr {$x + 0.1}] $top
        via 2 $x $track
    } else {
        # narrow metal2 and metal3 pads, lengthened towards the device for their minimum area
        via 1 $x $y
        foreach layer {m2 m3} {rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.61}]}
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect via3 [expr {$x - 0.1}] [expr {$y + 0.36}] [expr {$x + 0.1}] [expr {$y + 0.56}]
        rect m4 [expr {$x - 0.1}] [expr {$y + 0.61}] [expr {$x + 0.1}] [expr {$track - 0.15}]
        via 3 $x $track
    }
}

set vss_y [expr {$nmos_edge - $wide_nmos - 0.55}]
set vdd_y [expr {$pmos_edge + $wide_pmos + 0.55}]
draw $nmos_placed nmos $nmos_edge $vss_y
draw $pmos_placed pmos $pmos_edge $vdd_y

# rails, ties and well

rect m1 $west [expr {$vss_y - 0.2}] $east [expr {$vss_y + 0.2}]
tie p [expr {$west + 0.1}] [expr {$east - 0.1}] $vss_y
rect m1 $west [expr {$vdd_y - 0.2}] $east [expr {$vdd_y + 0.2}]
tie n [expr {$west + 0.1}] [expr {$east - 0.1}] $vdd_y
rect nwell [expr {$west - 0.2}] [expr {$pmos_edge - 0.45}] [expr {$east + 0.2}] [expr {$vdd_y + 0.55}]

# ports, in the schematic's order

port_label vdd metal1 [expr {$east - 1.0}] [expr {$vdd_y - 0.2}] $east [expr {$vdd_y + 0.2}]
port_label vss metal1 [expr {$east - 1.0}] [expr {$vss_y - 0.2}] $east [expr {$vss_y + 0.2}]
foreach net [concat $inputs $outputs] {
    set y [track_y $net]
    if {$net in $inputs} {set x $west} else {set x [expr {$east - 0.3}]}
    port_label $net metal3 $x [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
}

select top cell
drc on
drc check
drc catchup
puts "drc errors: [drc list count total]"
save allodet_phases
gds write allodet_phases.gds
quit -noprompt
