# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ocarail_core.tcl
# run from build/layout, which receives every .mag and ocarail_core.gds

units internal
drc off
snap internal

# drawing helpers

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

set width(li) 0.17
set width(m1) 0.3
set width(m2) 0.4
set width(m3) 0.4
set width(m4) 0.4
set width(m5) 1.6

# a straight wire from point to point, square ends that cover the end points
proc wire {layer x1 y1 x2 y2 {size 0}} {
    if {$size == 0} {set size $::width($layer)}
    set half [expr {$size / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# cut sizes are the kit's smallest, the kit's procedures add the enclosures
proc cut {lower x y} {
    set half [dict get {li 0.085 m1 0.13 m2 0.14 m3 0.16 m4 0.59} $lower]
    box [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    switch $lower {
        li {sky130::mcon_draw}
        m1 {sky130::via1_draw}
        m2 {sky130::via2_draw}
        m3 {sky130::via3_draw}
        m4 {sky130::via4_draw}
    }
}

proc label_port {net layer x y {use signal}} {
    set half 0.1
    box [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    paint $layer
    label $net c $layer
    port make
    switch $use {
        power {port use power; port class inout}
        ground {port use ground; port class inout}
        default {port class inout}
    }
}

# device placement, every instance centred on its point

proc place {name generator x y parameters {flip 0}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$generator $name {*}$parameters
    select cell $name
    if {$flip} {sideways}
    lassign [lmap value [select bbox] {magic::i2u $value}] x1 y1 x2 y2
    set dx [grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [grid [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx != 0} {move e ${dx}um}
    if {$dy != 0} {move n ${dy}um}
    select clear
}

# pin(DEVICE,NET) lists {layer y x1 x2 kind} bars, device(DEVICE) keeps the frame
proc add_pin {device net kind layer y x1 x2} {
    lappend ::pin($device,$net) [list $layer [grid $y] [grid $x1] [grid $x2] $kind]
}

proc pin {device net {kind ""}} {
    if {[info exists ::pin($device,$net)]} {
        foreach bar $::pin($device,$net) {
            if {$kind eq "" || [lindex $bar 4] eq $kind} {return $bar}
        }
    }
    error "$device has no $kind pin on $net"
}

proc pin_y {device net {kind ""}} {
    return [lindex [pin $device $net $kind] 1]
}

# a point along a pin bar, 0 at its left end and 1 at its right end
proc pin_x {device net fraction {kind ""}} {
    lassign [pin $device $net $kind] layer y x1 x2
    return [grid [expr {$x1 + $fraction * ($x2 - $x1)}]]
}

proc frame {device key} {
    return [dict get $::device($device) $key]
}

# columns: nf+1 nets of the diffusion stripes, left to right
# gates: nf nets of the fingers, "-" for a dummy tied to its outer stripe
# the first gate net is strapped on the gate side, a second one opposite it
proc mos {name type x y w l columns gates body {gate_side bottom}} {
    set nf [llength $gates]
    if {[llength $columns] != $nf + 1} {error "$name: $nf fingers need [expr {$nf + 1}] columns"}
    if {$type eq "n"} {
        set generator sky130_fd_pr__nfet_g5v0d10v5
        set pad_offset 0.275
        set ring_y [expr {$w / 2.0 + 0.965}]
    } else {
        set generator sky130_fd_pr__pfet_g5v0d10v5
        set pad_offset 0.32
        set ring_y [expr {$w / 2.0 + 1.01}]
    }
    set pitch [expr {$l + 0.29}]
    set ring_x [expr {($nf * $pitch + 0.29 + 1.05) / 2.0}]
    place $name $generator $x $y [list w $w l $l nf $nf viagt 100 viagb 100]
    dict set ::device($name) x $x
    dict set ::device($name) y $y
    dict set ::device($name) ring_x $ring_x
    dict set ::device($name) ring_y $ring_y
    dict set ::device($name) pitch $pitch
    dict set ::device($name) nf $nf
    for {set k 0} {$k <= $nf} {incr k} {
        lappend column_x [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    dict set ::device($name) column_x $column_x

    # gate straps on m2 over the poly contacts
    set sign [expr {$gate_side eq "bottom" ? -1 : 1}]
    set gate_nets {}
    foreach net $gates {
        if {$net ne "-" && [lsearch $gate_nets $net] < 0} {lappend gate_nets $net}
    }
    if {[llength $gate_nets] > 2} {error "$name: more than two gate nets"}
    foreach net $gate_nets side [list $sign [expr {-$sign}]] {
        if {$net eq ""} continue
        set pad_y [expr {$y + $side * ($w / 2.0 + $pad_offset) + $side * 0.015}]
        set first {}
        for {set f 0} {$f < $nf} {incr f} {
            if {[lindex $gates $f] ne $net} continue
            set finger_x [expr {[lindex $column_x $f] + $pitch / 2.0}]
            cut m1 $finger_x $pad_y
            if {$first eq ""} {set first $finger_x}
            set last $finger_x
        }
        wire m2 $first $pad_y $last $pad_y
        add_pin $name $net gate m2 $pad_y [expr {$first - 0.2}] [expr {$last + 0.2}]
    }

    # dummies: gate pad joined on m1 to the outer stripe
    set pad_y [expr {$y + $sign * ($w / 2.0 + $pad_offset)}]
    for {set f 0} {$f < $nf} {incr f} {
        if {[lindex $gates $f] ne "-"} continue
        set stripe [expr {$f == 0 ? 0 : $f + 1}]
        set stripe_x [lindex $column_x $stripe]
        set finger_x [expr {[lindex $column_x $f] + $pitch / 2.0}]
        rect m1 [expr {$stripe_x - 0.115}] [expr {$y + $sign * ($w / 2.0 - 0.3)}] \
            [expr {$stripe_x + 0.115}] [expr {$pad_y + $sign * 0.115}]
        rect m1 $stripe_x [expr {$pad_y - 0.115}] $finger_x [expr {$pad_y + 0.115}]
    }

    # stripe straps on m2, one row per net, nets that do not overlap share a row
    set nets {}
    foreach net $columns {
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    set row_end {}
    foreach net $nets {
        set first [lsearch $columns $net]
        set last [lsearch -all $columns $net]
        set last [lindex $last end]
        set row 0
        while {$row < [llength $row_end] && ($w >= 2.5 || [lindex $row_end $row] >= $first)} {incr row}
        if {$row == [llength $row_end]} {lappend row_end $last} else {lset row_end $row $last}
        set strap_y [expr {$y + $sign * ($w / 2.0 - 0.35 - 0.8 * $row)}]
        if {abs($strap_y - $y) > $w / 2.0 - 0.3} {error "$name: no room for a strap of $net"}
        set x1 [lindex $column_x $first]
        set x2 [lindex $column_x $last]
        for {set k $first} {$k <= $last} {incr k} {
            if {[lindex $columns $k] eq $net} {cut m1 [lindex $column_x $k] $strap_y}
        }
        wire m2 $x1 $strap_y $x2 $strap_y
        add_pin $name $net strap m2 $strap_y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
    }

    # guard ring, m1 along its top and bottom sides
    add_pin $name $body ring_top m1 [expr {$y + $ring_y}] [expr {$x - $ring_x + 0.6}] [expr {$x + $ring_x - 0.6}]
    add_pin $name $body ring_bottom m1 [expr {$y - $ring_y}] [expr {$x - $ring_x + 0.6}] [expr {$x + $ring_x - 0.6}]
}

# a plain device: drain on even stripes, source on odd ones
proc fet {name type x y w l nf drain gate source body {gate_side bottom}} {
    set columns {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$k % 2 ? $source : $drain}]
        if {$k < $nf} {lappend gates $gate}
    }
    mos $name $type $x $y $w $l $columns $gates $body $gate_side
}

# high-resistance poly of fixed width 1.41 um, r0 at the top contact
proc resistor {name x y l r0 r1 sub} {
    place $name sky130_fd_pr__res_high_po_1p41 $x $y [list l $l viagt 100 viagb 100]
    set contact_y [expr {$l / 2.0 + 1.0}]
    add_pin $name $r0 r0 m1 [expr {$y + $contact_y}] [expr {$x - 0.5}] [expr {$x + 0.5}]
    add_pin $name $r1 r1 m1 [expr {$y - $contact_y}] [expr {$x - 0.5}] [expr {$x + 0.5}]
    set ring_y [expr {$l / 2.0 + 2.645}]
    add_pin $name $sub ring_top m1 [expr {$y + $ring_y}] [expr {$x - 0.6}] [expr {$x + 0.6}]
    add_pin $name $sub ring_bottom m1 [expr {$y - $ring_y}] [expr {$x - 0.6}] [expr {$x + 0.6}]
    dict set ::device($name) x $x
    dict set ::device($name) y $y
}

# mim capacitor: top plate on m4 over the cap, bottom plate reached on m3 at the
# via3 strip along one side (the right one, or the left one when flipped)
proc capacitor {name x y w l top bottom {flip 0}} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $w l $l] $flip
    set side [expr {$flip ? -1 : 1}]
    set plate_x [expr {$x - $side * 0.73}]
    set strip_x [expr {$x + $side * ($w / 2.0 + 0.67)}]
    add_pin $name $top top m4 [expr {$y + $l / 2.0 - 0.6}] [expr {$plate_x - $w / 2.0 + 0.6}] [expr {$plate_x + $w / 2.0 - 0.6}]
    add_pin $name $bottom bottom m3 $y $strip_x $strip_x
    dict set ::device($name) x $x
    dict set ::device($name) y $y
    dict set ::device($name) plate_x $plate_x
    dict set ::device($name) strip_x $strip_x
    dict set ::device($name) top_y [expr {$y + $l / 2.0 + 0.2}]
    dict set ::device($name) bottom_y [expr {$y - $l / 2.0 - 0.2}]
}

# from a pin bar at x (the bar is stretched to x when short of it), a wire on
# layer to y, ending in a via stack down to to_layer
proc riser {device net kind x y {to_layer m2} {layer m3}} {
    lassign [pin $device $net $kind] pin_layer pin_y x1 x2
    if {$x < $x1 || $x > $x2} {
        wire $pin_layer [expr {min($x, $x1 + 0.2)}] $pin_y [expr {max($x, $x2 - 0.2)}] $pin_y
    }
    vias $x $pin_y $pin_layer $layer
    wire $layer $x $pin_y $x $y
    vias $x $y $to_layer $layer
    lappend ::reach($net) $x
}

# channel tracks on m2, each from the first riser of its net to the last
proc tracks {names} {
    upvar 1 track track
    foreach net $names {
        set xs [lsort -real $::reach($net)]
        wire m2 [lindex $xs 0] $track($net) [lindex $xs end] $track($net)
    }
}

# joins a riser of the same net that crosses a pin bar
proc tap {device net kind x {layer m3}} {
    lassign [pin $device $net $kind] pin_layer pin_y
    vias $x $pin_y $pin_layer $layer
}

# gate to drain on m2, around the first drain stripe
proc diode {device net} {
    lassign [pin $device $net gate] layer gate_y gate_x1
    lassign [pin $device $net strap] layer strap_y strap_x1
    set stripe_x [expr {$strap_x1 + 0.2}]
    wire m2 $stripe_x $gate_y [expr {$gate_x1 + 0.2}] $gate_y
    wire m2 $stripe_x $gate_y $stripe_x $strap_y
}

proc vias {x y from to} {
    set layers {li m1 m2 m3 m4 m5}
    set a [lsearch $layers $from]
    set b [lsearch $layers $to]
    if {$a > $b} {lassign [list $a $b] b a}
    for {set i $a} {$i < $b} {incr i} {
        cut [lindex $layers $i] $x $y
    }
    # m3 and m4 passed through need their minimum area
    for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
        set layer [lindex $layers $i]
        if {$layer in {m3 m4}} {rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
    }
}

proc new_cell {name} {
    load $name -force
    select top cell
    array unset ::pin
    array unset ::device
    array unset ::reach
}

# output stage
# channel between the nmos (below) and the pmos (above): avss gn out gp avdd

proc draw_output {} {
    set pmos_w 15
    set pmos_l 0.5
    set pmos_nf 60
    set nmos_w 10
    set nmos_l 0.5
    set nmos_nf 30
    set rz_l 5.6
    set cc_w 25
    set cc_l 25

    new_cell ocarail_output
    set track(avss) 7.0
    set track(gn) 8.0
    set track(out) 9.0
    set track(gp) 10.0
    set track(avdd) 11.0
    set pmos_y [expr {$track(avdd) + 1.5 + $pmos_w / 2.0 + 1.01}]

    fet xmno n 0 0 $nmos_w $nmos_l $nmos_nf out gn avss avss top
    fet xmpo p 0 $pmos_y $pmos_w $pmos_l $pmos_nf out gp avdd avdd bottom

    # miller branches, mirrored about the output pair
    set rz_x 28.0
    set rz_y 16.0
    set cc_x [expr {$rz_x + 3.1 + $cc_w / 2.0 + 0.93}]
    set cc_y 13.0
    resistor xrzp -$rz_x $rz_y $rz_l ccp gp avss
    resistor xrzn $rz_x $rz_y $rz_l ccn gn avss
    capacitor xccp -$cc_x $cc_y $cc_w $cc_l ccp out
    capacitor xccn $cc_x $cc_y $cc_w $cc_l ccn out 1

    # channel tracks
    set strip [frame xccn strip_x]
    wire m2 -29.0 $track(avss) 29.0 $track(avss)
    wire m2 -12.0 $track(gn) $rz_x $track(gn)
    wire m2 -$strip $track(out) $strip $track(out)
    wire m2 -$rz_x $track(gp) 17.5 $track(gp)
    wire m2 -23.0 $track(avdd) 23.0 $track(avdd)

    # output devices
    foreach x {-20 -10 0 10 20} {
        riser xmpo out strap $x $track(out)
    }
    foreach x {-10 0 10} {
        riser xmno out strap $x $track(out)
    }
    foreach x {-15 -5 5 15} {
        riser xmpo avdd strap $x $track(avdd)
    }
    foreach x {-23 23} {
        riser xmpo avdd ring_bottom $x $track(avdd)
    }
    foreach x {-17.5 17.5} {
        riser xmpo gp gate $x $track(gp)
    }
    foreach x {-5 5} {
        riser xmno avss strap $x $track(avss)
    }
    foreach x {-11.5 11.5} {
        riser xmno avss ring_top $x $track(avss)
    }
    foreach x {-7.5 7.5} {
        riser xmno gn gate $x $track(gn)
    }

    # miller loops: gate track, nulling resistor, top plate over the cap, bottom plate on out
    foreach side {-1 1} resistor {xrzp xrzn} cap {xccp xccn} gate {gp gn} plate {ccp ccn} {
        set x [expr {$side * $rz_x}]
        riser $resistor $gate r1 $x $track($gate)
        riser $resistor avss ring_bottom [expr {$side * ($rz_x + 0.9)}] $track(avss)
        set r0_y [pin_y $resistor $plate r0]
        set over_y [expr {[frame $cap top_y] + 1.0}]
        vias $x $r0_y m1 m4
        wire m4 $x $r0_y $x $over_y
        wire m4 $x $over_y [frame $cap plate_x] $over_y
        wire m4 [frame $cap plate_x] $over_y [frame $cap plate_x] [pin_y $cap $plate top]
        vias [frame $cap strip_x] $track(out) m2 m3
    }

    # ports
    label_port avss m2 0 $track(avss) ground
    label_port gn m2 0 $track(gn)
    label_port out m2 -2.5 $track(out)
    label_port gp m2 0 $track(gp)
    label_port avdd m2 0 $track(avdd) power
}

# class-ab control
# pmos row above the channel, nmos row below it, each stack in its own column

proc draw_classab {} {
    set float_n_w 10
    set float_n_nf 2
    set float_p_w 10
    set float_p_nf 6
    set float_l 1
    set source_n_w 24
    set source_n_l 6
    set stack_n_float_w 7
    set stack_n_float_l 1
    set stack_n_out_w 7.5
    set stack_n_out_l 0.5
    set source_p_w 15
    set source_p_l 2
    set stack_p_float_w 10.5
    set stack_p_float_nf 2
    set stack_p_float_l 1
    set stack_p_out_w 7.5
    set stack_p_out_nf 3
    set stack_p_out_l 0.5

    new_cell ocarail_classab
    set nets {avss nbias sn vabn gn gp vabp sp pbias avdd}
    foreach net $nets {
        set track($net) [expr {0.5 + [lsearch $nets $net]}]
    }
    set top [expr {[llength $nets] + 0.5}]
    set bottom -0.5

    # pmos row
    fet xmpsn p 3.815 [expr {$top + $source_n_w / 2.0 + 1.01}] $source_n_w $source_n_l 1 vabn pbias avdd avdd
    fet xmpab p 15.17 [expr {$top + $float_p_w / 2.0 + 1.01}] $float_p_w $float_l $float_p_nf gn vabp gp gp
    fet xmpsab p 24.67 [expr {$top + $stack_p_float_w / 2.0 + 1.01}] $stack_p_float_w $stack_p_float_l $stack_p_float_nf vabp vabp sp sp
    fet xmpspo p 31.485 [expr {$top + $stack_p_out_w / 2.0 + 1.01}] $stack_p_out_w $stack_p_out_l $stack_p_out_nf sp sp avdd avdd

    # nmos row
    fet xmnsno n 2.0 [expr {$bottom - $stack_n_out_w / 2.0 - 0.965}] $stack_n_out_w $stack_n_out_l 1 sn sn avss avss top
    fet xmnsab n 6.0 [expr {$bottom - $stack_n_float_w / 2.0 - 0.965}] $stack_n_float_w $stack_n_float_l 1 vabn vabn sn avss top
    fet xmnab n 19.04 [expr {$bottom - $float_n_w / 2.0 - 0.965}] $float_n_w $float_l $float_n_nf gp vabn gn avss top
    fet xmnsp n 24.67 [expr {$bottom - $source_p_w / 2.0 - 0.965}] $source_p_w $source_p_l 1 vabp nbias avss avss top

    foreach device {xmpsab xmpspo xmnsno xmnsab} net {vabp sp sn vabn} {
        diode $device $net
    }

    # nmos stack
    riser xmpsn vabn strap 0.67 $track(vabn)
    riser xmpsn pbias gate 3.815 $track(pbias)
    riser xmpsn avdd strap 6.96 $track(avdd)
    tap xmpsn avdd ring_bottom 6.96
    riser xmnsab vabn strap 5.355 $track(vabn)
    riser xmnsab sn strap 6.645 $track(sn)
    riser xmnsab avss ring_top 4.085 $track(avss)
    riser xmnsno sn strap 1.605 $track(sn)
    riser xmnsno avss strap 2.395 $track(avss)
    tap xmnsno avss ring_top 2.395

    # floating pair
    riser xmpab gn strap 13.88 $track(gn)
    riser xmpab gp strap 15.17 $track(gp)
    tap xmpab gp ring_bottom 15.17
    riser xmpab vabp gate 16.46 $track(vabp)
    riser xmnab gp strap 17.75 $track(gp)
    riser xmnab gn strap 19.04 $track(gn)
    riser xmnab vabn gate 20.33 $track(vabn)
    riser xmnab avss ring_top 21.6 $track(avss)

    # pmos stack
    riser xmpsab vabp strap 23.38 $track(vabp)
    riser xmpsab sp strap 24.67 $track(sp)
    riser xmpsab sp ring_bottom 26.0 $track(sp)
    riser xmpspo sp strap 31.88 $track(sp)
    riser xmpspo avdd strap 32.67 $track(avdd)
    riser xmpspo avdd ring_bottom 30.3 $track(avdd)
    riser xmnsp vabp strap 23.525 $track(vabp)
    riser xmnsp nbias gate 24.67 $track(nbias)
    riser xmnsp avss strap 25.815 $track(avss)
    tap xmnsp avss ring_top 25.815

    # channel tracks, each from its first riser to its last
    foreach {net x1 x2} {
        avss 2.395 25.815  nbias 24.67 24.67  sn 1.605 6.645  vabn 0.67 20.33
        gn 13.88 19.04  gp 15.17 17.75  vabp 16.46 23.525  sp 24.67 31.88
        pbias 3.815 3.815  avdd 6.96 32.67
    } {
        wire m2 $x1 $track($net) $x2 $track($net)
        set port_x($net) [expr {($x1 + $x2) / 2.0}]
    }

    foreach net {pbias nbias vabp vabn gp gn} {
        label_port $net m2 $port_x($net) $track($net)
    }
    label_port avdd m2 $port_x(avdd) $track(avdd) power
    label_port avss m2 $port_x(avss) $track(avss) ground
}

# bias distribution
# pmos row above the channel, nmos row below it, mirrors of one gate line side by side

proc draw_bias {} {
    set ref_cascode_w 10
    set ref_cascode_l 1
    set mirror_n_w 10
    set mirror_n_l 2
    set cascode_p_w 16
    set cascode_p_l 1
    set mirror_p_w 16
    set mirror_p_l 6
    set diode_ncasc_w 1
    set diode_pcasc_w 1.6
    set diode_vswitch_w 1.7
    set diode_l 2

    new_cell ocarail_bias
    set nets {avss nrefd nbias ncasc vswitch pcasc pbias pd2 avdd}
    foreach net $nets {
        set track($net) [expr {0.5 + [lsearch $nets $net]}]
    }
    set top [expr {[llength $nets] + 0.5}]
    set bottom -0.5
    proc row_y {side w} {
        upvar 1 top top bottom bottom
        if {$side eq "p"} {return [expr {$top + $w / 2.0 + 1.01}]}
        return [expr {$bottom - $w / 2.0 - 0.965}]
    }

    # pmos row
    fet xmppcd p 2.5 [row_y p $diode_pcasc_w] $diode_pcasc_w $diode_l 1 pcasc pcasc avdd avdd
    fet xmppc p 8.63 [row_y p $cascode_p_w] $cascode_p_w $cascode_p_l 1 pbias pcasc pd2 avdd
    fet xmpref p 16.76 [row_y p $mirror_p_w] $mirror_p_w $mirror_p_l 1 pd2 pbias avdd avdd
    fet xmpnc p 28.19 [row_y p $mirror_p_w] $mirror_p_w $mirror_p_l 1 ncasc pbias avdd avdd
    fet xmpvs p 39.62 [row_y p $mirror_p_w] $mirror_p_w $mirror_p_l 1 vswitch pbias avdd avdd

    # nmos row
    fet xmnnc n 2.5 [row_y n $diode_ncasc_w] $diode_ncasc_w $diode_l 1 ncasc ncasc avss avss top
    fet xmnvs n 9.13 [row_y n $diode_vswitch_w] $diode_vswitch_w $diode_l 1 vswitch vswitch avss avss top
    fet xmnrc n 15.26 [row_y n $ref_cascode_w] $ref_cascode_w $ref_cascode_l 1 nbias ncasc nrefd avss top
    fet xmnref n 21.39 [row_y n $mirror_n_w] $mirror_n_w $mirror_n_l 1 nrefd nbias avss avss top
    fet xmnp n 28.02 [row_y n $mirror_n_w] $mirror_n_w $mirror_n_l 1 pbias nbias avss avss top
    fet xmnpcs n 34.65 [row_y n $mirror_n_w] $mirror_n_w $mirror_n_l 1 pcasc nbias avss avss top

    # narrow diodes, drain and gate joined on their track
    riser xmppcd pcasc strap 1.355 $track(pcasc)
    riser xmppcd pcasc gate 0.085 $track(pcasc)
    riser xmppcd avdd strap 3.645 $track(avdd)
    tap xmppcd avdd ring_bottom 3.645
    riser xmnnc ncasc strap 1.355 $track(ncasc)
    riser xmnnc ncasc gate 0.085 $track(ncasc)
    riser xmnnc avss strap 3.645 $track(avss)
    tap xmnnc avss ring_top 3.645
    riser xmnvs vswitch strap 7.985 $track(vswitch)
    riser xmnvs vswitch gate 6.715 $track(vswitch)
    riser xmnvs avss strap 10.275 $track(avss)
    tap xmnvs avss ring_top 10.275

    # pmos reference branch and its cascode
    riser xmppc pbias strap 7.985 $track(pbias)
    riser xmppc pd2 strap 9.275 $track(pd2)
    riser xmppc pcasc gate 6.715 $track(pcasc)
    riser xmppc avdd ring_bottom 10.545 $track(avdd)
    riser xmpref pd2 strap 13.615 $track(pd2)

    # pbias mirrors
    foreach device {xmpref xmpnc xmpvs} drain {pd2 ncasc vswitch} x {16.76 28.19 39.62} {
        riser $device pbias gate $x $track(pbias)
        set source_x [expr {$x + 3.145}]
        riser $device avdd strap $source_x $track(avdd)
        tap $device avdd ring_bottom $source_x
    }
    riser xmpnc ncasc strap 25.045 $track(ncasc)
    riser xmpvs vswitch strap 36.475 $track(vswitch)

    # nmos reference with its cascode, and the nbias mirrors
    riser xmnrc nbias strap 14.615 $track(nbias)
    riser xmnrc nrefd strap 15.905 $track(nrefd)
    riser xmnrc ncasc gate 13.345 $track(ncasc)
    riser xmnrc avss ring_top 17.175 $track(avss)
    riser xmnref nrefd strap 20.245 $track(nrefd)
    foreach device {xmnref xmnp xmnpcs} x {21.39 28.02 34.65} {
        riser $device nbias gate $x $track(nbias)
        set source_x [expr {$x + 1.145}]
        riser $device avss strap $source_x $track(avss)
        tap $device avss ring_top $source_x
    }
    riser xmnp pbias strap 26.875 $track(pbias)
    riser xmnpcs pcasc strap 33.505 $track(pcasc)

    tracks $nets
    foreach net {nbias ncasc pbias pcasc vswitch} {
        label_port $net m2 [lindex [lsort -real $::reach($net)] end] $track($net)
    }
    label_port avdd m2 [lindex [lsort -real $::reach(avdd)] end] $track(avdd) power
    label_port avss m2 [lindex [lsort -real $::reach(avss)] end] $track(avss) ground
}

# core

proc draw_core {} {
    new_cell ocarail_core
    box 0um 0um 0um 0um
    getcell ocarail_output
    identify xoutput
}

# blocks, then the core

if {[catch {
    foreach block {output classab bias} {
        draw_$block
        save ocarail_$block
    }
    draw_core
    save ocarail_core
    cellname delete (UNNAMED)
    writeall force
    load ocarail_core
    gds write ocarail_core.gds
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
