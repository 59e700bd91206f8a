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

set width(m1) 0.3
set width(m2) 0.4
set width(m3) 0.4
set width(m4) 0.4

# a straight wire from point to point, square ends that cover the end points
proc wire {layer x1 y1 x2 y2 {size 0}} {
    if {$size == 0} {set size $::width($layer)}
    set half [expr {$size / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# smallest cut of each via, with the enclosures that the kit's procedures paint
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

proc frame {device key} {
    return [dict get $::device($device) $key]
}

# x of a diffusion stripe or a finger, counted from the left, or from the right when negative
proc column {device k} {
    set xs [frame $device column_x]
    if {$k < 0} {set k [expr {[llength $xs] + $k}]}
    return [grid [lindex $xs $k]]
}

proc finger {device f} {
    if {$f < 0} {set f [expr {[frame $device nf] + $f}]}
    return [grid [expr {[column $device $f] + [frame $device pitch] / 2.0}]]
}

# just outside the guard ring, clear of its metal
proc outside {device side} {
    set x [frame $device x]
    set reach [expr {[frame $device ring_x] + 0.6}]
    return [grid [expr {$side eq "left" ? $x - $reach : $x + $reach}]]
}

# count stripes spread evenly along nf fingers, even ones (drains) or odd ones (sources)
proc spread {nf count parity} {
    set stripes {}
    for {set i 1} {$i <= $count} {incr i} {
        set k [expr {round(double($nf) * $i / ($count + 1))}]
        if {$k % 2 != $parity} {incr k [expr {$k < $nf / 2.0 ? 1 : -1}]}
        lappend stripes $k
    }
    return $stripes
}

# half the width of a device to its ring's centre line
proc half_width {l nf} {
    return [expr {($nf * ($l + 0.29) + 1.34) / 2.0}]
}

# next centre along a row, cursor being the x where the next ring may start
proc slot {cursor_var l nf {gap 3.0}} {
    upvar 1 $cursor_var cursor
    set half [half_width $l $nf]
    set x [grid [expr {$cursor + $half}]]
    set cursor [expr {$x + $half + $gap}]
    return $x
}

# centre heights of a pmos above the channel and an nmos below it
proc above {top w} {
    return [grid [expr {$top + $w / 2.0 + 1.01}]]
}

proc below {bottom w} {
    return [grid [expr {$bottom - $w / 2.0 - 0.965}]]
}

# columns: nf+1 nets of the diffusion stripes, left to right
# gates: nf nets of the fingers, "-" for a dummy tied to its outer stripe
# the first gate net is strapped on the gate side, a second one opposite it
proc mos {name type x y w l columns gates body {gate_side bottom}} {
    set nf [llength $gates]
    if {[llength $columns] != $nf + 1} {error "$name: $nf fingers need [expr {$nf + 1}] columns"}

    # offsets of the poly contacts and the guard ring are the generator's own
    # geometry for g5v0d10v5 devices, read from its drawing procedure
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

# matched devices sharing one diffusion: units of two fingers around one drain
# stripe, in the order of pattern (a string of A and B), a dummy finger at each end
# roles: {A {drain gate} B {drain gate}}
proc matched {name type x y w l pattern roles source body {gate_side bottom}} {
    set columns [list $source $source]
    set gates [list -]
    foreach unit [split $pattern ""] {
        lassign [dict get $roles $unit] drain gate
        lappend columns $drain $source
        lappend gates $gate $gate
    }
    lappend columns $source
    lappend gates -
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

# mim capacitor, top plate on m4 over the cap, bottom plate reached on m3 at the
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
    lappend ::spans [list $x [expr {min($pin_y, $y)}] [expr {max($pin_y, $y)}] $net]
}

# channel tracks on m2, each from the first riser of its net to the last,
# kept with the block's risers for the wiring of the core
proc tracks {names} {
    upvar 1 track track
    set block [cellname list self]
    foreach net $names {
        set xs [lsort -real $::reach($net)]
        wire m2 [lindex $xs 0] $track($net) [lindex $xs end] $track($net)
        set ::track_of($block,$net) [list $track($net) [lindex $xs 0] [lindex $xs end]]
    }
    set ::risers($block) $::spans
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
    set ::spans {}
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
    set rz_l 1.5
    set cc_w 28
    set cc_l 28

    new_cell ocarail_output
    set nets {avss gn out gp avdd}
    foreach net $nets {
        set track($net) [expr {7.0 + [lsearch $nets $net]}]
    }
    fet xmno n 0 0 $nmos_w $nmos_l $nmos_nf out gn avss avss top
    fet xmpo p 0 [above [expr {$track(avdd) + 1.5}] $pmos_w] $pmos_w $pmos_l $pmos_nf out gp avdd avdd bottom

    # miller branches, mirrored about the output pair
    set rz_x [grid [expr {[frame xmpo ring_x] + 4.45}]]
    set rz_y [grid [expr {$track(avdd) + 0.5 + $rz_l / 2.0 + 2.645}]]
    set cc_x [grid [expr {$rz_x + 1.535 + 2.0 + $cc_w / 2.0 + 0.93}]]
    set cc_y [grid [expr {$track(out) + $cc_l / 2.0 - 8.5}]]
    resistor xrzp -$rz_x $rz_y $rz_l ccp gp avss
    resistor xrzn $rz_x $rz_y $rz_l ccn gn avss
    capacitor xccp -$cc_x $cc_y $cc_w $cc_l ccp out
    capacitor xccn $cc_x $cc_y $cc_w $cc_l ccn out 1

    # output devices, drains and sources spread along the pair
    foreach k [spread $pmos_nf 5 0] {riser xmpo out strap [column xmpo $k] $track(out)}
    foreach k [spread $pmos_nf 6 1] {
        riser xmpo avdd strap [column xmpo $k] $track(avdd)
        tap xmpo avdd ring_bottom [column xmpo $k]
    }
    foreach f {2 -3} {riser xmpo gp gate [finger xmpo $f] $track(gp)}
    foreach k [spread $nmos_nf 4 0] {riser xmno out strap [column xmno $k] $track(out)}
    foreach k [spread $nmos_nf 4 1] {
        riser xmno avss strap [column xmno $k] $track(avss)
        tap xmno avss ring_top [column xmno $k]
    }
    foreach f {0 -1} {riser xmno gn gate [finger xmno $f] $track(gn)}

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
        lappend ::reach(out) [frame $cap strip_x]
    }

    tracks $nets
    label_port avss m2 0 $track(avss) ground
    label_port gn m2 0 $track(gn)
    label_port out m2 0 $track(out)
    label_port gp m2 0 $track(gp)
    label_port avdd m2 0 $track(avdd) power
}

# class-ab control
# pmos row above the channel, nmos row below it, the nmos stack on the left,
# the floating pair in the middle, the pmos stack on the right

proc draw_classab {} {
    set float_n_w 10
    set float_n_nf 2
    set float_p_w 10
    set float_p_nf 6
    set float_l 1
    set source_n_w 18
    set source_n_nf 2
    set source_n_l 4
    set stack_n_float_w 7
    set stack_n_float_l 1
    set stack_n_out_w 6.25
    set stack_n_out_l 0.5
    set source_p_w 15
    set source_p_l 2
    set stack_p_float_w 10.5
    set stack_p_float_nf 2
    set stack_p_float_l 1
    set stack_p_out_w 6.25
    set stack_p_out_nf 3
    set stack_p_out_l 0.5

    new_cell ocarail_classab
    set nets {avss nbias sn vabn gn gp vabp sp pbias avdd}
    foreach net $nets {
        set track($net) [expr {0.5 + [lsearch $nets $net]}]
    }
    set top [expr {[llength $nets] + 0.5}]
    set bottom -0.5

    set cursor 0
    fet xmpsn p [slot cursor $source_n_l $source_n_nf] [above $top $source_n_w] $source_n_w $source_n_l $source_n_nf vabn pbias avdd avdd
    fet xmpab p [slot cursor $float_l $float_p_nf] [above $top $float_p_w] $float_p_w $float_l $float_p_nf gn vabp gp gp
    fet xmpsab p [slot cursor $stack_p_float_l $stack_p_float_nf] [above $top $stack_p_float_w] $stack_p_float_w $stack_p_float_l $stack_p_float_nf vabp vabp sp sp
    fet xmpspo p [slot cursor $stack_p_out_l $stack_p_out_nf] [above $top $stack_p_out_w] $stack_p_out_w $stack_p_out_l $stack_p_out_nf sp sp avdd avdd

    set cursor 0
    fet xmnsno n [slot cursor $stack_n_out_l 1] [below $bottom $stack_n_out_w] $stack_n_out_w $stack_n_out_l 1 sn sn avss avss top
    fet xmnsab n [slot cursor $stack_n_float_l 1] [below $bottom $stack_n_float_w] $stack_n_float_w $stack_n_float_l 1 vabn vabn sn avss top
    fet xmnab n [slot cursor $float_l $float_n_nf] [below $bottom $float_n_w] $float_n_w $float_l $float_n_nf gp vabn gn avss top
    fet xmnsp n [slot cursor $source_p_l 1] [below $bottom $source_p_w] $source_p_w $source_p_l 1 vabp nbias avss avss top

    foreach device {xmpsab xmpspo xmnsno xmnsab} net {vabp sp sn vabn} {
        diode $device $net
    }

    # nmos stack
    riser xmpsn vabn strap [column xmpsn 0] $track(vabn)
    riser xmpsn pbias gate [finger xmpsn -1] $track(pbias)
    riser xmpsn avdd strap [column xmpsn 1] $track(avdd)
    tap xmpsn avdd ring_bottom [column xmpsn 1]
    riser xmnsab vabn strap [column xmnsab 0] $track(vabn)
    riser xmnsab sn strap [column xmnsab 1] $track(sn)
    riser xmnsab avss ring_top [outside xmnsab left] $track(avss)
    riser xmnsno sn strap [column xmnsno 0] $track(sn)
    riser xmnsno avss strap [column xmnsno 1] $track(avss)
    tap xmnsno avss ring_top [column xmnsno 1]

    # floating pair
    riser xmpab gn strap [column xmpab 0] $track(gn)
    riser xmpab gp strap [column xmpab 3] $track(gp)
    tap xmpab gp ring_bottom [column xmpab 3]
    riser xmpab vabp gate [finger xmpab 4] $track(vabp)
    riser xmnab gp strap [column xmnab 0] $track(gp)
    riser xmnab gn strap [column xmnab 1] $track(gn)
    riser xmnab vabn gate [outside xmnab right] $track(vabn)
    riser xmnab avss ring_top [outside xmnab left] $track(avss)

    # pmos stack
    riser xmpsab vabp strap [column xmpsab 0] $track(vabp)
    riser xmpsab sp strap [column xmpsab 1] $track(sp)
    riser xmpsab sp ring_bottom [outside xmpsab right] $track(sp)
    riser xmpspo sp strap [column xmpspo 0] $track(sp)
    riser xmpspo avdd strap [column xmpspo 1] $track(avdd)
    tap xmpspo avdd ring_bottom [column xmpspo 1]
    riser xmnsp vabp strap [column xmnsp 0] $track(vabp)
    riser xmnsp nbias gate [finger xmnsp 0] $track(nbias)
    riser xmnsp avss strap [column xmnsp 1] $track(avss)
    tap xmnsp avss ring_top [column xmnsp 1]

    tracks $nets
    foreach net {pbias nbias vabp vabn gp gn} {
        label_port $net m2 [lindex [lsort -real $::reach($net)] 0] $track($net)
    }
    label_port avdd m2 [lindex [lsort -real $::reach(avdd)] 0] $track(avdd) power
    label_port avss m2 [lindex [lsort -real $::reach(avss)] 0] $track(avss) ground
}

# bias distribution
# pmos row above the channel, nmos row below it, the mirrors of one gate line side by side

proc draw_bias {} {
    set ref_cascode_w 10
    set ref_cascode_l 1
    set mirror_n_w 10
    set mirror_n_l 2
    set cascode_p_w 24
    set cascode_p_l 1
    set mirror_p_w 24
    set mirror_p_l 4
    set diode_ncasc_w 1
    set diode_pcasc_w 2.4
    set diode_vswitch_w 2.4
    set diode_l 2

    new_cell ocarail_bias
    set nets {avss nrefd nbias ncasc vswitch pcasc pbias pd2 avdd}
    foreach net $nets {
        set track($net) [expr {0.5 + [lsearch $nets $net]}]
    }
    set top [expr {[llength $nets] + 0.5}]
    set bottom -0.5

    set cursor 0
    fet xmppcd p [slot cursor $diode_l 1] [above $top $diode_pcasc_w] $diode_pcasc_w $diode_l 1 pcasc pcasc avdd avdd
    fet xmppc p [slot cursor $cascode_p_l 1] [above $top $cascode_p_w] $cascode_p_w $cascode_p_l 1 pbias pcasc pd2 avdd
    foreach device {xmpref xmpnc xmpvs} drain {pd2 ncasc vswitch} {
        fet $device p [slot cursor $mirror_p_l 1] [above $top $mirror_p_w] $mirror_p_w $mirror_p_l 1 $drain pbias avdd avdd
    }

    set cursor 0
    fet xmnnc n [slot cursor $diode_l 1] [below $bottom $diode_ncasc_w] $diode_ncasc_w $diode_l 1 ncasc ncasc avss avss top
    fet xmnvs n [slot cursor $diode_l 1] [below $bottom $diode_vswitch_w] $diode_vswitch_w $diode_l 1 vswitch vswitch avss avss top
    fet xmnrc n [slot cursor $ref_cascode_l 1] [below $bottom $ref_cascode_w] $ref_cascode_w $ref_cascode_l 1 nbias ncasc nrefd avss top
    fet xmnref n [slot cursor $mirror_n_l 1] [below $bottom $mirror_n_w] $mirror_n_w $mirror_n_l 1 nrefd nbias avss avss top
    foreach device {xmnp xmnpcs} drain {pbias pcasc} {
        fet $device n [slot cursor $mirror_n_l 1] [below $bottom $mirror_n_w] $mirror_n_w $mirror_n_l 1 $drain nbias avss avss top
    }

    # narrow diodes, drain and gate joined on their track
    foreach device {xmppcd xmnnc xmnvs} net {pcasc ncasc vswitch} supply {avdd avss avss} ring {ring_bottom ring_top ring_top} {
        riser $device $net strap [column $device 0] $track($net)
        riser $device $net gate [outside $device left] $track($net)
        riser $device $supply strap [column $device 1] $track($supply)
        tap $device $supply $ring [column $device 1]
    }

    # pmos reference and its cascode
    riser xmppc pbias strap [column xmppc 0] $track(pbias)
    riser xmppc pd2 strap [column xmppc 1] $track(pd2)
    riser xmppc pcasc gate [outside xmppc left] $track(pcasc)
    riser xmppc avdd ring_bottom [outside xmppc right] $track(avdd)

    # pbias mirrors
    foreach device {xmpref xmpnc xmpvs} drain {pd2 ncasc vswitch} {
        riser $device $drain strap [column $device 0] $track($drain)
        riser $device pbias gate [finger $device 0] $track(pbias)
        riser $device avdd strap [column $device 1] $track(avdd)
        tap $device avdd ring_bottom [column $device 1]
    }

    # nmos reference with its cascode, and the nbias mirrors
    riser xmnrc nbias strap [column xmnrc 0] $track(nbias)
    riser xmnrc nrefd strap [column xmnrc 1] $track(nrefd)
    riser xmnrc ncasc gate [outside xmnrc left] $track(ncasc)
    riser xmnrc avss ring_top [outside xmnrc right] $track(avss)
    foreach device {xmnref xmnp xmnpcs} drain {nrefd pbias pcasc} {
        riser $device $drain strap [column $device 0] $track($drain)
        riser $device nbias gate [finger $device 0] $track(nbias)
        riser $device avss strap [column $device 1] $track(avss)
        tap $device avss ring_top [column $device 1]
    }

    tracks $nets
    foreach net {nbias ncasc pbias pcasc vswitch} {
        label_port $net m2 [lindex [lsort -real $::reach($net)] end] $track($net)
    }
    label_port avdd m2 [lindex [lsort -real $::reach(avdd)] end] $track(avdd) power
    label_port avss m2 [lindex [lsort -real $::reach(avss)] end] $track(avss) ground
}

# input pairs, current switch and top-node sinks
# pmos pair and the switch mirror above the channel, the nmos pair, tail, switch
# and sinks below it

proc draw_input {} {
    set pair_n_w 10
    set pair_n_l 1
    set pair_n_units 4
    set tail_w 10
    set tail_l 2
    set tail_nf 12
    set switch_w 10
    set switch_l 2
    set switch_nf 16
    set mirror_w 12
    set mirror_l 1
    set mirror_units 8
    set sink_w 10
    set sink_l 2
    set sink_units 3
    set sink_diode_nf 3
    set pair_p_w 20
    set pair_p_l 1
    set pair_p_units 6

    new_cell ocarail_input
    set nets {avss nbias tailn vswitch skd top_r top_l inp inn swd bot_r bot_l tailp avdd}
    foreach net $nets {
        set track($net) [expr {0.5 + [lsearch $nets $net]}]
    }
    set top [expr {[llength $nets] + 0.5}]
    set bottom -0.5
    set pattern_n [string repeat ABBA [expr {$pair_n_units / 2}]]
    set pattern_p [string repeat ABBA [expr {$pair_p_units / 2}]]
    set half_mirror [string repeat ABBA [expr {$mirror_units / 4}]]
    set pattern_mirror ${half_mirror}CC${half_mirror}
    set pattern_sink [string range ABBAABBAAB 0 [expr {2 * $sink_units - 1}]]

    # nmos pair, tail, switch, sinks
    set cursor 0
    matched xmn12 n [slot cursor $pair_n_l [expr {4 * $pair_n_units + 2}]] [below $bottom $pair_n_w] \
        $pair_n_w $pair_n_l $pattern_n {A {top_r inp} B {top_l inn}} tailn avss top
    fet xmnt n [slot cursor $tail_l $tail_nf] [below $bottom $tail_w] $tail_w $tail_l $tail_nf tailn nbias avss avss top
    fet xmnsw n [slot cursor $switch_l $switch_nf] [below $bottom $switch_w] $switch_w $switch_l $switch_nf swd vswitch tailn avss top
    matched xmnk n [slot cursor $sink_l [expr {4 * $sink_units + 2}]] [below $bottom $sink_w] \
        $sink_w $sink_l $pattern_sink {A {top_l skd} B {top_r skd}} avss avss top
    fet xmnkd n [slot cursor $sink_l $sink_diode_nf] [below $bottom $sink_w] $sink_w $sink_l $sink_diode_nf skd skd avss avss top

    # pmos pair, and the switch mirror over the switch
    set cursor 0
    matched xmp12 p [slot cursor $pair_p_l [expr {4 * $pair_p_units + 2}]] [above $top $pair_p_w] \
        $pair_p_w $pair_p_l $pattern_p {A {bot_r inp} B {bot_l inn}} tailp tailp
    matched xmpsw p [frame xmnsw x] [above $top $mirror_w] $mirror_w $mirror_l $pattern_mirror \
        {A {swd swd} B {tailp swd} C {skd swd}} avdd avdd

    # nmos pair, drains symmetric about its centre
    set centre [expr {2 * $pair_n_units + 1}]
    foreach k [list [expr {$centre - 1}] [expr {$centre + 1}]] {riser xmn12 top_r strap [column xmn12 $k] $track(top_r)}
    foreach k [list [expr {$centre - 3}] [expr {$centre + 3}]] {riser xmn12 top_l strap [column xmn12 $k] $track(top_l)}
    riser xmn12 tailn strap [column xmn12 $centre] $track(tailn)
    riser xmn12 inp gate [finger xmn12 1] $track(inp)
    riser xmn12 inn gate [finger xmn12 -4] $track(inn)
    foreach side {left right} {riser xmn12 avss ring_top [outside xmn12 $side] $track(avss)}

    # tail and switch
    foreach k {4 8} {riser xmnt tailn strap [column xmnt $k] $track(tailn)}
    foreach k {5 7} {
        riser xmnt avss strap [column xmnt $k] $track(avss)
        tap xmnt avss ring_top [column xmnt $k]
    }
    riser xmnt nbias gate [finger xmnt 5] $track(nbias)
    set centre [expr {$switch_nf / 2}]
    foreach k [list [expr {$centre - 2}] [expr {$centre + 2}]] {riser xmnsw swd strap [column xmnsw $k] $track(swd)}
    foreach k [list [expr {$centre - 1}] [expr {$centre + 1}]] {riser xmnsw tailn strap [column xmnsw $k] $track(tailn)}
    riser xmnsw vswitch gate [finger xmnsw $centre] $track(vswitch)
    riser xmnsw avss ring_top [outside xmnsw left] $track(avss)

    # sinks
    set centre [expr {2 * $sink_units + 1}]
    riser xmnk top_l strap [column xmnk [expr {$centre + 1}]] $track(top_l)
    riser xmnk top_r strap [column xmnk [expr {$centre - 1}]] $track(top_r)
    riser xmnk avss strap [column xmnk $centre] $track(avss)
    tap xmnk avss ring_top [column xmnk $centre]
    riser xmnk skd gate [finger xmnk 3] $track(skd)
    diode xmnkd skd
    riser xmnkd skd strap [column xmnkd 0] $track(skd)
    riser xmnkd avss strap [column xmnkd 1] $track(avss)
    tap xmnkd avss ring_top [column xmnkd 1]

    # pmos pair
    set centre [expr {2 * $pair_p_units + 1}]
    foreach k [list [expr {$centre - 3}] [expr {$centre + 3}]] {riser xmp12 bot_r strap [column xmp12 $k] $track(bot_r)}
    foreach k [list [expr {$centre - 1}] [expr {$centre + 1}]] {riser xmp12 bot_l strap [column xmp12 $k] $track(bot_l)}
    riser xmp12 tailp strap [column xmp12 $centre] $track(tailp)
    tap xmp12 tailp ring_bottom [column xmp12 $centre]
    riser xmp12 inp gate [finger xmp12 1] $track(inp)
    riser xmp12 inn gate [finger xmp12 -4] $track(inn)

    # switch mirror
    set centre [expr {2 * $mirror_units + 3}]
    foreach k [list [expr {$centre - 3}] [expr {$centre + 3}]] {riser xmpsw swd strap [column xmpsw $k] $track(swd)}
    foreach k [list [expr {$centre - 5}] [expr {$centre + 5}]] {riser xmpsw tailp strap [column xmpsw $k] $track(tailp)}
    riser xmpsw skd strap [column xmpsw [expr {$centre - 1}]] $track(skd)
    riser xmpsw swd gate [finger xmpsw 5] $track(swd)
    foreach k [list [expr {$centre - 10}] $centre [expr {$centre + 10}]] {
        riser xmpsw avdd strap [column xmpsw $k] $track(avdd)
        tap xmpsw avdd ring_bottom [column xmpsw $k]
    }

    tracks $nets
    foreach net {inp inn nbias vswitch top_l top_r bot_l bot_r} {
        label_port $net m2 [lindex [lsort -real $::reach($net)] 0] $track($net)
    }
    label_port avdd m2 [lindex [lsort -real $::reach(avdd)] 0] $track(avdd) power
    label_port avss m2 [lindex [lsort -real $::reach(avss)] 0] $track(avss) ground
}

# summing stage
# nmos row, lower channel, cascode row, upper channel, top sources

proc draw_summing {} {
    set source_w 24
    set source_l 4
    set source_units 8
    set cascode_p_w 15
    set cascode_p_l 1
    set cascode_p_nf 16
    set float_n_w 10
    set float_n_nf 2
    set float_p_w 10
    set float_p_nf 6
    set float_l 1
    set cascode_n_w 10
    set cascode_n_l 1
    set cascode_n_nf 12
    set mirror_w 5
    set mirror_l 1
    set mirror_units 4

    new_cell ocarail_summing
    set lower {avss ncasc bot_l bot_r gn vabn fb fa vabp gp}
    set upper {pcasc top_r top_l pbias avdd}
    foreach net $lower {
        set track($net) [expr {0.5 + [lsearch $lower $net]}]
    }
    set cascode_top [expr {[llength $lower] + 0.5}]
    set upper_bottom [expr {$cascode_top + $cascode_p_w + 2.02 + 0.5}]
    foreach net $upper {
        set track($net) [expr {$upper_bottom + 0.5 + [lsearch $upper $net]}]
    }
    set source_bottom [expr {$upper_bottom + [llength $upper] + 0.5}]

    # top sources, interdigitated
    set source_nf [expr {4 * $source_units + 2}]
    set centre [expr {[half_width $source_l $source_nf]}]
    matched xmpt p $centre [above $source_bottom $source_w] $source_w $source_l \
        [string repeat ABBA [expr {$source_units / 2}]] {A {top_l pbias} B {top_r pbias}} avdd avdd

    # nmos row: floating source, left cascode, bottom mirror, right cascode
    set mirror_nf [expr {4 * $mirror_units + 2}]
    set spread [expr {[half_width $mirror_l $mirror_nf] + 3.0 + [half_width $cascode_n_l $cascode_n_nf]}]
    set left [grid [expr {$centre - $spread}]]
    set right [grid [expr {$centre + $spread}]]
    set float_x [grid [expr {$left - [half_width $cascode_n_l $cascode_n_nf] - 3.0 - [half_width $float_l $float_n_nf]}]]
    fet xmnf_l n $float_x [below -0.5 $float_n_w] $float_n_w $float_l $float_n_nf fa vabn fb avss top
    fet xmnc_l n $left [below -0.5 $cascode_n_w] $cascode_n_w $cascode_n_l $cascode_n_nf fb ncasc bot_l avss top
    matched xmnb n $centre [below -0.5 $mirror_w] $mirror_w $mirror_l \
        [string repeat ABBA [expr {$mirror_units / 2}]] {A {bot_l fb} B {bot_r fb}} avss avss top
    fet xmnc_r n $right [below -0.5 $cascode_n_w] $cascode_n_w $cascode_n_l $cascode_n_nf gn ncasc bot_r avss top

    # cascode row over the nmos cascodes, the floating pmos on the left
    set y [above $cascode_top $cascode_p_w]
    fet xmpc_l p $left $y $cascode_p_w $cascode_p_l $cascode_p_nf fa pcasc top_l avdd top
    fet xmpc_r p $right $y $cascode_p_w $cascode_p_l $cascode_p_nf gp pcasc top_r avdd top
    set x [grid [expr {$left - [half_width $cascode_p_l $cascode_p_nf] - 3.0 - [half_width $float_l $float_p_nf]}]]
    fet xmpf_l p $x [above $cascode_top $float_p_w] $float_p_w $float_l $float_p_nf fb vabp fa fa

    # top sources to the upper channel
    set middle [expr {2 * $source_units + 1}]
    foreach k [list [expr {$middle - 1}] [expr {$middle + 1}]] {riser xmpt top_l strap [column xmpt $k] $track(top_l)}
    foreach k [list [expr {$middle - 3}] [expr {$middle + 3}]] {riser xmpt top_r strap [column xmpt $k] $track(top_r)}
    foreach f {1 -2} {riser xmpt pbias gate [finger xmpt $f] $track(pbias)}
    foreach k [list [expr {$middle - 8}] $middle [expr {$middle + 8}]] {
        riser xmpt avdd strap [column xmpt $k] $track(avdd)
        tap xmpt avdd ring_bottom [column xmpt $k]
    }

    # cascodes: sources and gates up, drains down
    foreach device {xmpc_l xmpc_r} source {top_l top_r} drain {fa gp} gate_finger {3 -4} ring_column {1 -2} {
        set middle [expr {$cascode_p_nf / 2}]
        foreach k [list [expr {$middle - 1}] [expr {$middle + 1}]] {riser $device $source strap [column $device $k] $track($source)}
        foreach k [list [expr {$middle - 2}] [expr {$middle + 2}]] {riser $device $drain strap [column $device $k] $track($drain)}
        riser $device pcasc gate [finger $device $gate_finger] $track(pcasc)
        riser $device avdd ring_top [column $device $ring_column] $track(avdd)
    }

    # floating source
    riser xmpf_l fb strap [column xmpf_l 0] $track(fb)
    riser xmpf_l fa strap [column xmpf_l 3] $track(fa)
    tap xmpf_l fa ring_bottom [column xmpf_l 3]
    riser xmpf_l vabp gate [finger xmpf_l 4] $track(vabp)
    riser xmnf_l fa strap [column xmnf_l 0] $track(fa)
    riser xmnf_l fb strap [column xmnf_l 1] $track(fb)
    riser xmnf_l vabn gate [outside xmnf_l right] $track(vabn)
    riser xmnf_l avss ring_top [outside xmnf_l left] $track(avss)

    # nmos cascodes
    foreach device {xmnc_l xmnc_r} source {bot_l bot_r} drain {fb gn} gate_finger {1 -2} ring_column {-3 2} {
        set middle [expr {$cascode_n_nf / 2}]
        riser $device $drain strap [column $device $middle] $track($drain)
        foreach k [list [expr {$middle - 1}] [expr {$middle + 1}]] {riser $device $source strap [column $device $k] $track($source)}
        riser $device ncasc gate [finger $device $gate_finger] $track(ncasc)
        riser $device avss ring_top [column $device $ring_column] $track(avss)
    }

    # bottom mirror
    set middle [expr {2 * $mirror_units + 1}]
    foreach k [list [expr {$middle - 1}] [expr {$middle + 1}]] {riser xmnb bot_l strap [column xmnb $k] $track(bot_l)}
    foreach k [list [expr {$middle - 3}] [expr {$middle + 3}]] {riser xmnb bot_r strap [column xmnb $k] $track(bot_r)}
    riser xmnb avss strap [column xmnb $middle] $track(avss)
    tap xmnb avss ring_top [column xmnb $middle]
    foreach f {1 -2} {riser xmnb fb gate [finger xmnb $f] $track(fb)}

    tracks [concat $lower $upper]
    foreach net {pbias pcasc ncasc vabp vabn top_l top_r bot_l bot_r gp gn} {
        label_port $net m2 [lindex [lsort -real $::reach($net)] 0] $track($net)
    }
    label_port avdd m2 [lindex [lsort -real $::reach(avdd)] 0] $track(avdd) power
    label_port avss m2 [lindex [lsort -real $::reach(avss)] 0] $track(avss) ground
}

# core
# blocks stacked from the output stage up to the input pairs, every net between
# blocks on a vertical m4 line dropped onto the blocks' m2 tracks

proc place_block {block x y} {
    box 0 0 0 0
    getcell $block child 0 0 parent [grid $x]um [grid $y]um
    identify x[string range $block 8 end]
    set ::offset($block) [list $x $y]
}

# a via stack from a block's track up to m4 at x, the track stretched to x
proc drop {block net x} {
    lassign $::offset($block) dx dy
    lassign $::track_of($block,$net) y x1 x2
    set y [expr {$y + $dy}]
    set x1 [expr {$x1 + $dx}]
    set x2 [expr {$x2 + $dx}]
    if {$x < $x1 || $x > $x2} {
        wire m2 [expr {min($x, $x1)}] $y [expr {max($x, $x2)}] $y
    }
    foreach span $::risers($block) {
        lassign $span riser_x y1 y2 other
        if {($other ne $net || abs($riser_x + $dx - $x) > 0.01) && abs($riser_x + $dx - $x) < 0.9 && $y1 + $dy - 0.3 <= $y && $y <= $y2 + $dy + 0.3} {
            error "$net at x $x meets the $other riser of $block"
        }
    }
    vias $x $y m2 m4
    return $y
}

proc line {net x width blocks} {
    set ys {}
    foreach block $blocks {
        lappend ys [drop ocarail_$block $net $x]
    }
    set ys [lsort -real $ys]
    wire m4 $x [lindex $ys 0] $x [lindex $ys end] $width
    set ::line_y($net) [list $x [lindex $ys 0] [lindex $ys end]]
}

proc draw_core {} {
    new_cell ocarail_core
    place_block ocarail_output 74 6.3
    place_block ocarail_bias 20 58.1
    place_block ocarail_classab 62 58.1
    place_block ocarail_summing 0 110.9
    place_block ocarail_input 0 187.7

    # loop nets from the summing stage through the class-ab control to the output stage
    line gp 77.0 0.4 {output classab summing}
    line gn 78.8 0.4 {output classab summing}
    line vabp 83.0 0.4 {classab summing}
    line pbias 84.8 0.4 {classab summing}
    line vabn 86.8 0.4 {classab summing}
    line nbias 93.5 0.4 {classab input}

    # bias lines
    line nbias 29.0 0.4 {bias input}
    line pbias 31.5 0.4 {bias summing}
    line ncasc 33.9 0.4 {bias summing}
    line pcasc 36.0 0.4 {bias summing}
    line vswitch 38.0 0.4 {bias input}

    # folding nodes
    line top_l 5.5 0.4 {summing input}
    line top_r 9.7 0.4 {summing input}
    line bot_l 11.9 0.4 {summing input}
    line bot_r 15.0 0.4 {summing input}

    # supplies
    line avdd 48.6 1.0 {output bias summing input}
    line avdd 63.73 1.0 {output classab summing input}
    line avss 89.5 1.0 {output classab summing input}
    line avss 43.0 1.0 {bias summing input}

    # ports
    set input_y [lindex $::offset(ocarail_input) 1]
    foreach net {inp inn} {
        lassign $::track_of(ocarail_input,$net) y x1
        label_port $net m2 $x1 [expr {$y + $input_y}]
    }
    lassign $::offset(ocarail_output) dx dy
    label_port out m2 $dx [expr {[lindex $::track_of(ocarail_output,out) 0] + $dy}]
    foreach {net port} {nbias ibias top_r trim_up top_l trim_dn} {
        lassign $::line_y($net) x y1 y2
        label_port $port m4 $x $y2
    }
    lassign $::line_y(avdd) x y1 y2
    label_port avdd m4 $x $y2 power
    lassign $::line_y(avss) x y1 y2
    label_port avss m4 $x $y2 ground
}

# blocks, then the core

if {[catch {
    foreach block {output classab bias input summing} {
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
