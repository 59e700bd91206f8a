# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ocarail_core.tcl
# run from build/layout, which receives every .mag and ocarail_core.gds

units internal
drc off
snap internal

# drawing

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred_box {x y half_x half_y} {
    box [grid [expr {$x - $half_x}]]um [grid [expr {$y - $half_y}]]um \
        [grid [expr {$x + $half_x}]]um [grid [expr {$y + $half_y}]]um
}

array set width {m1 0.3 m2 0.4 m3 0.4 m4 0.4}

# a straight wire from point to point, square ends that cover the end points
proc wire {layer x1 y1 x2 y2 {size 0}} {
    if {$size == 0} {set size $::width($layer)}
    set half [expr {$size / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# contact areas that hold exactly columns by rows cuts: smallest area and cut pitch
# of each via in the kit's GDS output, with the enclosures that its procedures paint
set cut_size {li {0.17 0.36 mcon} m1 {0.26 0.32 via1} m2 {0.28 0.4 via2} m3 {0.32 0.4 via3} m4 {1.18 1.6 via4}}

proc cut {lower x y {columns 1} {rows 1}} {
    lassign [dict get $::cut_size $lower] size pitch via
    centred_box $x $y [expr {($size + ($columns - 1) * $pitch) / 2.0}] [expr {($size + ($rows - 1) * $pitch) / 2.0}]
    sky130::${via}_draw
}

# a via stack with the same array at every level
proc vias {x y from to {columns 1} {rows 1}} {
    set layers {li m1 m2 m3 m4 m5}
    lassign [lsort -integer [list [lsearch $layers $from] [lsearch $layers $to]]] a b
    for {set i $a} {$i < $b} {incr i} {
        cut [lindex $layers $i] $x $y $columns $rows
    }
    # m3 and m4 passed through need their minimum area
    for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
        set layer [lindex $layers $i]
        if {$layer in {m3 m4}} {rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
    }
}

proc label_port {net layer x y {use signal}} {
    centred_box $x $y 0.1 0.1
    paint $layer
    label $net c $layer
    port make
    if {$use ne "signal"} {port use $use}
    port class inout
}

# devices, every instance centred on its point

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

# a place along a device: K a stripe, fK a finger, cK a stripe from the middle one, or left or right
proc position {device spec} {
    if {$spec in {left right}} {return [outside $device $spec]}
    if {[regexp {^f(-?\d+)$} $spec -> f]} {return [finger $device $f]}
    if {[regexp {^c([+-]\d+)?$} $spec -> k]} {
        return [column $device [expr {[frame $device nf] / 2 + ($k eq "" ? 0 : $k)}]]
    }
    return [column $device $spec]
}

# half the width of a device to its ring's centre line
proc half_width {l nf} {
    return [expr {($nf * ($l + 0.29) + 1.34) / 2.0}]
}

# next centre along a row, cursor being the x where the next ring may start,
# or where it may end when sign is -1 and the row grows to the left
proc slot {cursor_var l nf {gap 3.0} {sign 1}} {
    upvar 1 $cursor_var cursor
    set half [half_width $l $nf]
    set x [grid [expr {$cursor + $sign * $half}]]
    set cursor [expr {$x + $sign * ($half + $gap)}]
    return $x
}

# centre heights of a pmos above the channel and an nmos below it
proc above {top w} {
    return [grid [expr {$top + $w / 2.0 + 1.01}]]
}

proc below {bottom w} {
    return [grid [expr {$bottom - $w / 2.0 - 0.965}]]
}

# centre height of a pmos stacked over another one, a row gap above its ring
proc over {device w} {
    return [above [expr {[frame $device y] + [frame $device ring_y] + 3.0}] $w]
}

# columns: nf+1 nets of the diffusion stripes, left to right
# gates: nf nets of the fingers, "-" for a dummy tied to its outer stripe
# the first gate net is strapped on the gate side, a second one opposite it
# power: {nets cuts}, straps of nets spread along the stripes from the bottom up
proc mos {name type x y w l columns gates body {gate_side bottom} {power {}}} {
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
    set column_x {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend column_x [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set ::device($name) [dict create x $x y $y ring_x $ring_x ring_y $ring_y pitch $pitch nf $nf w $w \
        column_x $column_x columns $columns side $gate_side]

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
    if {$power ne ""} {
        power_straps $name {*}$power
    } else {
        set nets {}
        foreach net $columns {
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
        set row_end {}
        foreach net $nets {
            set first [lsearch $columns $net]
            set last [lindex [lsearch -all $columns $net] end]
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
    }

    # guard ring, m1 along its top and bottom sides
    add_pin $name $body ring_top m1 [expr {$y + $ring_y}] [expr {$x - $ring_x + 0.6}] [expr {$x + $ring_x - 0.6}]
    add_pin $name $body ring_bottom m1 [expr {$y - $ring_y}] [expr {$x - $ring_x + 0.6}] [expr {$x + $ring_x - 0.6}]
}

# Each strap takes a stripe's current through a column of cuts via1 and from a short
# length of its m1, which the generator draws only 0.23 um wide. The contact stripe
# is the finger width less 0.12 um.
proc power_straps {name nets cuts} {
    set y [frame $name y]
    set stripe [expr {[frame $name w] - 0.12}]
    set height [expr {0.36 + ($cuts - 1) * 0.32}]
    set i 0
    foreach net $nets {
        set strap_y [expr {$y - $stripe / 2.0 + $stripe * ($i + 0.5) / [llength $nets]}]
        set stripes [lsearch -all [frame $name columns] $net]
        foreach k $stripes {cut m1 [column $name $k] $strap_y 1 $cuts}
        set x1 [expr {[column $name [lindex $stripes 0]] - 0.2}]
        set x2 [expr {[column $name [lindex $stripes end]] + 0.2}]
        rect m2 $x1 [expr {$strap_y - $height / 2.0}] $x2 [expr {$strap_y + $height / 2.0}]
        add_pin $name $net strap m2 $strap_y $x1 $x2
        incr i
    }
}

# a plain device: drain on even stripes, source on odd ones
proc fet {name type x y w l nf drain gate source body {gate_side bottom} {power {}}} {
    set columns {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$k % 2 ? $source : $drain}]
        if {$k < $nf} {lappend gates $gate}
    }
    mos $name $type $x $y $w $l $columns $gates $body $gate_side $power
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
    set ::device($name) [dict create x $x y $y]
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
    set ::device($name) [dict create x $x y $y plate_x $plate_x strip_x $strip_x top_y [expr {$y + $l / 2.0 + 0.2}]]
}

# wiring inside a block

# from a pin bar at x (the bar is stretched to x when short of it), a wire on
# layer to y, ending in a via stack down to to_layer
proc riser {device net kind x y {to_layer m2} {layer m3}} {
    lassign [pin $device $net $kind] pin_layer pin_y x1 x2
    foreach span $::spans {
        lassign $span other_x y1 y2 other
        if {$other ne $net && abs($other_x - $x) < 0.7 && max($y1, min($pin_y, $y)) < min($y2, max($pin_y, $y))} {
            error "$device: the $net riser at x $x meets the $other riser"
        }
    }
    if {$x < $x1 || $x > $x2} {
        wire $pin_layer [expr {min($x, $x1 + 0.2)}] $pin_y [expr {max($x, $x2 - 0.2)}] $pin_y
    }
    vias $x $pin_y $pin_layer $layer
    wire $layer $x $pin_y $x $y
    vias $x $y $to_layer $layer
    lappend ::reach($net) $x
    lappend ::spans [list $x [expr {min($pin_y, $y)}] [expr {max($pin_y, $y)}] $net]
}

# joins a riser of the same net that crosses a pin bar
proc tap {device net kind x {layer m3}} {
    lassign [pin $device $net $kind] pin_layer pin_y
    vias $x $pin_y $pin_layer $layer
}

# a riser on every stripe of net, through each of its power straps with cuts via2,
# to an m3 track at y; it joins the guard ring where it crosses one of its net
proc stripe_risers {device net y cuts} {
    set ys [lmap bar [lsearch -all -inline -index 4 $::pin($device,$net) strap] {lindex $bar 1}]
    set far [lindex [lsort -real $ys] [expr {$y < [frame $device y] ? "end" : 0}]]
    set rings [lsearch -all -inline -glob -index 4 $::pin($device,$net) ring_*]
    foreach k [lsearch -all [frame $device columns] $net] {
        set x [column $device $k]
        foreach strap_y $ys {vias $x $strap_y m2 m3 1 $cuts}
        wire m3 $x $far $x $y
        foreach bar $rings {
            set ring_y [lindex $bar 1]
            if {($ring_y - $far) * ($ring_y - $y) < 0} {vias $x $ring_y m1 m3}
        }
        lappend ::reach($net) $x
        lappend ::spans [list $x [expr {min($far, $y)}] [expr {max($far, $y)}] $net]
    }
}

# gate to drain on m2, around the first drain stripe
proc diode {device net} {
    lassign [pin $device $net gate] layer gate_y gate_x1
    lassign [pin $device $net strap] layer strap_y strap_x1
    set stripe_x [expr {$strap_x1 + 0.2}]
    wire m2 $stripe_x $gate_y [expr {$gate_x1 + 0.2}] $gate_y
    wire m2 $stripe_x $gate_y $stripe_x $strap_y
}

proc new_cell {name} {
    load $name -force
    select top cell
    foreach table {pin device reach track} {array unset ::$table}
    set ::spans {}
}

# one m2 track a net, 1 um apart from y 0.5 up, with the guard rings of the
# rows above and below it on the lines top and bottom
proc channel {nets} {
    foreach net $nets {
        set ::track($net) [expr {0.5 + [lsearch $nets $net]}]
    }
    set ::top [expr {[llength $nets] + 0.5}]
    set ::bottom -0.5
}

# devices left to right from x 0, or right to left from a gap short of x 0,
# pmos above the channel with their gates down, nmos below it with their gates up:
# {fet name type w l nf drain gate source body} or {matched name type w l pattern roles source body}
proc row {side devices {direction right}} {
    set sign [expr {$direction eq "left" ? -1 : 1}]
    set cursor [expr {$direction eq "left" ? -3.0 : 0}]
    foreach spec $devices {
        lassign $spec kind name type w l shape
        set nf [expr {$kind eq "matched" ? 2 * [string length $shape] + 2 : $shape}]
        set x [slot cursor $l $nf 3.0 $sign]
        if {$side eq "above"} {
            $kind $name $type $x [above $::top $w] $w $l $shape {*}[lrange $spec 6 end] bottom
        } else {
            $kind $name $type $x [below $::bottom $w] $w $l $shape {*}[lrange $spec 6 end] top
        }
    }
}

# one line a device: the device, then {net kind places ?tap?} for each of its risers
# to the track of net; kind ring is the guard ring on the channel side, and tap
# also joins that ring where the riser crosses it
proc wiring {table} {
    foreach line [split $table \n] {
        set device [lindex $line 0]
        foreach riser [lrange $line 1 end] {
            lassign $riser net kind places tap
            set ring ring_[frame $device side]
            if {$kind eq "ring"} {set kind $ring}
            foreach place $places {
                set x [position $device $place]
                riser $device $net $kind $x $::track($net)
                if {$tap eq "tap"} {tap $device $net $ring $x}
            }
        }
    }
}

# channel tracks on m2, each from the first riser of its net to the last,
# kept with the block's risers for the wiring of the core
proc tracks {names} {
    set block [cellname list self]
    foreach net $names {
        set xs [lsort -real $::reach($net)]
        wire m2 [lindex $xs 0] $::track($net) [lindex $xs end] $::track($net)
        set ::track_of($block,$net) [list $::track($net) [lindex $xs 0] [lindex $xs end] m2 0.4]
    }
    set ::risers($block) $::spans
}

# block ports at the first riser of their tracks, or at the last one
proc ports {nets {end 0}} {
    foreach net $nets {
        set use [expr {$net eq "avdd" ? "power" : $net eq "avss" ? "ground" : "signal"}]
        label_port $net m2 [lindex [lsort -real $::reach($net)] $end] $::track($net) $use
    }
}

# output stage
# from the bottom up: avss track, nmos, channel with the out bus, pmos, avdd track;
# the miller branches mirrored at both sides

proc draw_output {} {
    set rz_l 1.5
    set cc_w 28
    set bus_y 10.5

    new_cell ocarail_output
    fet xmno n 0 0 10 0.5 30 out gn avss avss top {{avss out avss out} 5}
    fet xmpo p 0 [above 15.0 15] 15 0.5 60 out gp avdd avdd bottom {{out avdd out avdd} 3}
    set avss_y [expr {-[frame xmno ring_y] - 2.6}]
    set avdd_y [expr {[frame xmpo y] + [frame xmpo ring_y] + 2.6}]

    # miller branches
    set rz_x [grid [expr {[frame xmpo ring_x] + 4.45}]]
    set rz_y [grid [expr {[frame xmpo y] - 1.5}]]
    set cc_x [grid [expr {$rz_x + 1.535 + 2.0 + $cc_w / 2.0 + 0.93}]]
    set cc_y [grid [expr {$bus_y + $cc_w / 2.0 - 8.5}]]
    resistor xrzp -$rz_x $rz_y $rz_l ccp gp avss
    resistor xrzn $rz_x $rz_y $rz_l ccn gn avss
    capacitor xccp -$cc_x $cc_y $cc_w $cc_w ccp out
    capacitor xccn $cc_x $cc_y $cc_w $cc_w ccn out 1

    # power-down holds of the capacitors' inner nodes, each with its drain under the
    # m4 of its node: xmhcp above xrzp and clear of xccp, xmhcn beside xmno
    fet xmhcp p [expr {-$rz_x - 0.79}] [above [expr {[frame xccp top_y] + 0.8}] 10] 10 0.5 2 ccp en avdd avdd top
    mos xmhcn n [expr {$rz_x - 0.395}] 0 8 0.5 {avss ccn} enb avss top

    # supply tracks and out bus on m3, wide enough for the short-circuit current
    set span [expr {$rz_x + 1.5}]
    set bus_x [expr {[column xmpo -1] + 0.6}]
    wire m3 -$span $avss_y $span $avss_y 3.2
    wire m3 -$span $avdd_y $span $avdd_y 3.2
    rect m3 -$bus_x [expr {$bus_y - 1.5}] $bus_x [expr {$bus_y + 1.5}]
    stripe_risers xmno avss $avss_y 3
    stripe_risers xmno out $bus_y 3
    stripe_risers xmpo out $bus_y 2
    stripe_risers xmpo avdd $avdd_y 2

    # the source of xmhcp runs through the avdd track down to its ring
    riser xmhcp avdd strap [column xmhcp 1] [pin_y xmhcp avdd ring_bottom] m1
    riser xmhcn avss strap [column xmhcn 0] $avss_y m3
    tap xmhcn avss ring_bottom [column xmhcn 0]

    # miller loops: gate strap out to the nulling resistor, its other end over the
    # cap onto the top plate, the bottom plate on an m2 branch of the out bus;
    # the other end's m4 also reaches the drain strap of the node's hold
    foreach side {-1 1} resistor {xrzp xrzn} device {xmpo xmno} cap {xccp xccn} gate {gp gn} plate {ccp ccn} hold {xmhcp xmhcn} {
        set x [expr {$side * $rz_x}]
        lassign [pin $device $gate gate] layer gate_y gate_x1 gate_x2
        wire m2 $x $gate_y [expr {$side < 0 ? $gate_x1 + 0.2 : $gate_x2 - 0.2}] $gate_y
        riser $resistor $gate r1 $x $gate_y
        riser $resistor avss ring_bottom [expr {$side * ($rz_x + 0.9)}] $avss_y m3
        set r0_y [pin_y $resistor $plate r0]
        set over_y [expr {[frame $cap top_y] + 1.0}]
        set hold_y [pin_y $hold $plate strap]
        vias $x $r0_y m1 m4
        vias $x $hold_y m2 m4
        wire m4 $x [expr {min($r0_y, $hold_y)}] $x [expr {max($over_y, $hold_y)}]
        wire m4 $x $over_y [frame $cap plate_x] $over_y
        wire m4 [frame $cap plate_x] $over_y [frame $cap plate_x] [pin_y $cap $plate top]
        vias [expr {$side * ($bus_x - 0.3)}] $bus_y m2 m3
        wire m2 [expr {$side * ($bus_x - 0.3)}] $bus_y [frame $cap strip_x] $bus_y
        vias [frame $cap strip_x] $bus_y m2 m3
    }

    # tracks for the core's lines
    foreach net {avss avdd} y [list $avss_y $avdd_y] {
        set ::track_of(ocarail_output,$net) [list $y -$span $span m3 3.2]
    }
    foreach device {xmno xmpo xmhcp xmhcn} gate {gn gp en enb} {
        lassign [pin $device $gate gate] layer y x1 x2
        set ::track_of(ocarail_output,$gate) [list $y $x1 $x2 m2 0.4]
    }
    set ::track_of(ocarail_output,out) [list $bus_y -$bus_x $bus_x m3 3.0]
    set ::risers(ocarail_output) $::spans
    label_port avss m3 0 $avss_y ground
    label_port gn m2 0 [pin_y xmno gn gate]
    label_port out m3 0 $bus_y
    label_port gp m2 0 [pin_y xmpo gp gate]
    label_port avdd m3 0 $avdd_y power
    label_port en m2 [frame xmhcp x] [pin_y xmhcp en gate]
    label_port enb m2 [frame xmhcn x] [pin_y xmhcn enb gate]
}

# class-ab control
# the nmos stack on the left, the floating pair in the middle, the pmos stack on the right

proc draw_classab {} {
    new_cell ocarail_classab

    # gate tracks of the holds outside the supply tracks, which leaves the other
    # tracks level with the limiter's
    channel {enb_ab enb_out avss nbias sn vabn gn gp vabp sp pbias avdd en_ab en_out}
    row above {
        {fet xmpsn p 18 4 2 vabn pbias avdd avdd}
        {fet xmpab p 10 1 6 gn vabp gp gp}
        {fet xmpsab p 10.5 1 2 vabp vabp sp sp}
        {fet xmpspo p 6.25 0.5 3 sp sp avdd avdd}
    }

    # xmhn has gn on its right stripe, which keeps its riser clear of the vabn line's drop
    row below {
        {fet xmnsno n 6.25 0.5 1 sn sn avss avss}
        {fet xmnsab n 7 1 1 vabn vabn sn avss}
        {fet xmnab n 10 1 2 gp vabn gn avss}
        {fet xmnsp n 15 2 1 vabp nbias avss avss}
        {fet xmhn n 8 0.5 1 avss enb_out gn avss}
        {fet xmhvn n 1 2 1 vabn enb_ab avss avss}
    }

    # the pmos row is full, so its holds stand over two of its devices and share a
    # column with each: xmhp the gp column of xmpab, xmhvp the avdd column of xmpspo
    fet xmhp p [expr {[column xmpab 3] + 0.79}] [over xmpab 10] 10 0.5 2 gp en_out avdd avdd
    mos xmhvp p [expr {[column xmpspo 1] + 1.145}] [over xmpspo 2] 2 2 {avdd vabp} en_ab avdd

    foreach {device net} {xmpsab vabp xmpspo sp xmnsno sn xmnsab vabn} {diode $device $net}
    wiring {
        xmpsn {vabn strap 0} {pbias gate f-1} {avdd strap 1 tap}
        xmnsab {vabn strap 0} {sn strap 1} {avss ring left}
        xmnsno {sn strap 0} {avss strap 1 tap}
        xmpab {gn strap 0} {gp strap 3 tap} {vabp gate f4}
        xmnab {gp strap 0} {gn strap 1} {vabn gate right} {avss ring left}
        xmpsab {vabp strap 0} {sp strap 1} {sp ring right}
        xmpspo {sp strap 0} {avdd strap 1 tap}
        xmnsp {vabp strap 0} {nbias gate f0} {avss strap 1 tap}
        xmhn {avss strap 0 tap} {gn strap 1} {enb_out gate right}
        xmhvn {vabn strap 0} {enb_ab gate f0} {avss strap 1 tap}
        xmhp {gp strap 0} {en_out gate left} {avdd strap 1 tap}
        xmhvp {avdd strap 0 tap} {vabp strap 1} {en_ab gate right}
    }
    tracks {enb_ab enb_out avss nbias sn vabn gn gp vabp sp pbias avdd en_ab en_out}
    ports {pbias nbias vabp vabn gp gn en_ab enb_ab en_out enb_out avdd avss}
}

# current limiter
# beside the class-ab control on the same track heights, so that the tracks of the
# nets that both carry join straight across

proc draw_limit {} {
    new_cell ocarail_limit
    channel {avss nbias senp pullp gn gp pulln senn pbias avdd}
    row above {
        {fet xmpr p 3 0.5 1 senp gp avdd avdd}
        {fet xmpc p 8 0.5 1 gp pullp avdd avdd}
        {fet xmpth p 24 4 2 senn pbias avdd avdd}
        {fet xmpm p 8 0.5 2 pulln senn avdd avdd}
        {fet xmpd p 4 0.5 1 pullp pullp avdd avdd}
        {fet xmpe p 4 0.5 1 senn senn avdd avdd}
    }
    row below {
        {fet xmnd n 2 0.5 1 senp senp avss avss}
        {fet xmnc n 4 0.5 1 gn pulln avss avss}
        {fet xmnr n 1 0.5 1 senn gn avss avss}
        {fet xmne n 2 0.5 1 pulln pulln avss avss}
        {fet xmnm n 8 0.5 1 pullp senp avss avss}
        {fet xmnth n 10 2 3 senp nbias avss avss}
    }
    # gate risers on the side that keeps them clear of the other row's risers
    wiring {
        xmpr {senp strap 0} {gp gate left} {avdd strap 1 tap}
        xmpc {gp strap 0} {pullp gate left} {avdd strap 1 tap}
        xmpth {senn strap 0} {pbias gate f0} {avdd strap 1 tap}
        xmpm {pulln strap 0} {senn gate right} {avdd strap 1 tap}
        xmpd {pullp strap 0} {pullp gate left} {avdd strap 1 tap}
        xmpe {senn strap 0} {senn gate left} {avdd strap 1 tap}
        xmnd {senp strap 0} {senp gate right} {avss strap 1 tap}
        xmnc {gn strap 0} {pulln gate right} {avss strap 1 tap}
        xmnr {senn strap 0} {gn gate left} {avss strap 1 tap}
        xmne {pulln strap 0} {pulln gate left} {avss strap 1 tap}
        xmnm {pullp strap 0} {senp gate left} {avss strap 1 tap}
        xmnth {senp strap 0} {nbias gate f0} {avss strap 1 tap}
    }
    tracks {avss nbias senp pullp gn gp pulln senn pbias avdd}
    ports {nbias pbias gp gn avdd avss}
}

# bias distribution
# the mirrors of one gate line side by side

proc draw_bias {} {
    new_cell ocarail_bias

    # gate tracks of the holds outside the supply tracks
    channel {enb avss nrefd nbias ncasc vswitch pcasc pbias pd2 avdd en}
    row above {
        {fet xmppcd p 2.4 2 1 pcasc pcasc avdd avdd}
        {fet xmppc p 24 1 1 pbias pcasc pd2 avdd}
        {fet xmpref p 24 4 1 pd2 pbias avdd avdd}
        {fet xmpnc p 24 4 1 ncasc pbias avdd avdd}
        {fet xmpvs p 24 4 1 vswitch pbias avdd avdd}
    }
    row below {
        {fet xmnnc n 1 2 1 ncasc ncasc avss avss}
        {fet xmnvs n 2.4 2 1 vswitch vswitch avss avss}
        {fet xmnrc n 10 1 1 nbias ncasc nrefd avss}
        {fet xmnref n 10 2 1 nrefd nbias avss avss}
        {fet xmnp n 10 2 1 pbias nbias avss avss}
        {fet xmnpcs n 10 2 1 pcasc nbias avss avss}
    }

    # power-down holds, left of the rows so that the running devices keep their places
    row above {
        {fet xmhpc p 1 0.5 1 pcasc en avdd avdd}
        {fet xmhpb p 1 0.5 1 pbias en avdd avdd}
    } left
    row below {
        {fet xmhnc n 1 0.5 1 ncasc enb avss avss}
        {fet xmhvs n 1 0.5 1 vswitch enb avss avss}
        {fet xmhnb n 1 0.5 1 nbias enb avss avss}
    } left
    wiring {
        xmppcd {pcasc strap 0} {pcasc gate left} {avdd strap 1 tap}
        xmnnc {ncasc strap 0} {ncasc gate left} {avss strap 1 tap}
        xmnvs {vswitch strap 0} {vswitch gate left} {avss strap 1 tap}
        xmppc {pbias strap 0} {pd2 strap 1} {pcasc gate left} {avdd ring right}
        xmpref {pd2 strap 0} {pbias gate f0} {avdd strap 1 tap}
        xmpnc {ncasc strap 0} {pbias gate f0} {avdd strap 1 tap}
        xmpvs {vswitch strap 0} {pbias gate f0} {avdd strap 1 tap}
        xmnrc {nbias strap 0} {nrefd strap 1} {ncasc gate left} {avss ring right}
        xmnref {nrefd strap 0} {nbias gate f0} {avss strap 1 tap}
        xmnp {pbias strap 0} {nbias gate f0} {avss strap 1 tap}
        xmnpcs {pcasc strap 0} {nbias gate f0} {avss strap 1 tap}
        xmhpc {pcasc strap 0} {en gate left} {avdd strap 1 tap}
        xmhpb {pbias strap 0} {en gate left} {avdd strap 1 tap}
        xmhnc {ncasc strap 0} {enb gate left} {avss strap 1 tap}
        xmhvs {vswitch strap 0} {enb gate left} {avss strap 1 tap}
        xmhnb {nbias strap 0} {enb gate left} {avss strap 1 tap}
    }
    tracks {enb avss nrefd nbias ncasc vswitch pcasc pbias pd2 avdd en}
    ports {nbias ncasc pbias pcasc vswitch en enb avdd avss} end
}

# input pairs, current switch and top-node sinks
# the pmos pair and the switch mirror above the channel, the nmos pair, tail,
# switch and sinks below it

proc draw_input {} {
    new_cell ocarail_input
    channel {avss nbias tailn vswitch skd top_r top_l inp inn swd bot_r bot_l tailp avdd}
    row below {
        {matched xmn12 n 10 1 ABBAABBA {A {top_r inp} B {top_l inn}} tailn avss}
        {fet xmnt n 10 2 12 tailn nbias avss avss}
        {fet xmnsw n 10 2 16 swd vswitch tailn avss}
        {matched xmnk n 10 2 ABBAAB {A {top_l skd} B {top_r skd}} avss avss}
        {fet xmnkd n 10 2 3 skd skd avss avss}
    }
    row above {
        {matched xmp12 p 20 1 ABBAABBAABBA {A {bot_r inp} B {bot_l inn}} tailp tailp}
    }
    matched xmpsw p [frame xmnsw x] [above $::top 12] 12 1 ABBAABBACCABBAABBA \
        {A {swd swd} B {tailp swd} C {skd swd}} avdd avdd
    diode xmnkd skd
    wiring {
        xmn12 {top_r strap {c-1 c+1}} {top_l strap {c-3 c+3}} {tailn strap c} {inp gate f1} {inn gate f-4} {avss ring {left right}}
        xmnt {tailn strap {4 8}} {avss strap {5 7} tap} {nbias gate f5}
        xmnsw {swd strap {c-2 c+2}} {tailn strap {c-1 c+1}} {vswitch gate f8} {avss ring left}
        xmnk {top_l strap c+1} {top_r strap c-1} {avss strap c tap} {skd gate f3}
        xmnkd {skd strap 0} {avss strap 1 tap}
        xmp12 {bot_r strap {c-3 c+3}} {bot_l strap {c-1 c+1}} {tailp strap c tap} {inp gate f1} {inn gate f-4}
        xmpsw {swd strap {c-3 c+3}} {tailp strap {c-5 c+5}} {skd strap c-1} {swd gate f5} {avdd strap {c-10 c c+10} tap}
    }
    tracks {avss nbias tailn vswitch skd top_r top_l inp inn swd bot_r bot_l tailp avdd}
    ports {inp inn nbias vswitch top_l top_r bot_l bot_r avdd avss}
}

# summing stage
# nmos row, lower channel, cascode row, upper channel, top sources

proc draw_summing {} {
    set lower {avss ncasc bot_l bot_r gn vabn fb fa vabp gp}
    set upper {pcasc top_r top_l pbias avdd}

    new_cell ocarail_summing
    channel $lower
    set upper_bottom [expr {$::top + 15 + 2.02 + 0.5}]
    foreach net $upper {
        set ::track($net) [expr {$upper_bottom + 0.5 + [lsearch $upper $net]}]
    }
    set source_bottom [expr {$upper_bottom + [llength $upper] + 0.5}]

    # top sources, interdigitated
    set centre [half_width 4 34]
    matched xmpt p $centre [above $source_bottom 24] 24 4 ABBAABBAABBAABBA {A {top_l pbias} B {top_r pbias}} avdd avdd

    # nmos row: floating source, left cascode, bottom mirror, right cascode
    set spread [expr {[half_width 1 18] + 3.0 + [half_width 1 12]}]
    set left [grid [expr {$centre - $spread}]]
    set right [grid [expr {$centre + $spread}]]
    set float_x [grid [expr {$left - [half_width 1 12] - 3.0 - [half_width 1 2]}]]
    fet xmnf_l n $float_x [below -0.5 10] 10 1 2 fa vabn fb avss top
    fet xmnc_l n $left [below -0.5 10] 10 1 12 fb ncasc bot_l avss top
    matched xmnb n $centre [below -0.5 5] 5 1 ABBAABBA {A {bot_l fb} B {bot_r fb}} avss avss top
    fet xmnc_r n $right [below -0.5 10] 10 1 12 gn ncasc bot_r avss top

    # cascode row over the nmos cascodes, the floating pmos on the left
    set y [above $::top 15]
    fet xmpc_l p $left $y 15 1 16 fa pcasc top_l avdd top
    fet xmpc_r p $right $y 15 1 16 gp pcasc top_r avdd top
    set x [grid [expr {$left - [half_width 1 16] - 3.0 - [half_width 1 6]}]]
    fet xmpf_l p $x [above $::top 10] 10 1 6 fb vabp fa fa

    wiring {
        xmpt {top_l strap {c-1 c+1}} {top_r strap {c-3 c+3}} {pbias gate {f1 f-2}} {avdd strap {c-8 c c+8} tap}
        xmpc_l {top_l strap {c-1 c+1}} {fa strap {c-2 c+2}} {pcasc gate f3} {avdd ring 1}
        xmpc_r {top_r strap {c-1 c+1}} {gp strap {c-2 c+2}} {pcasc gate f-4} {avdd ring -2}
        xmpf_l {fb strap 0} {fa strap 3 tap} {vabp gate f4}
        xmnf_l {fa strap 0} {fb strap 1} {vabn gate right} {avss ring left}
        xmnc_l {fb strap c} {bot_l strap {c-1 c+1}} {ncasc gate f1} {avss ring -3}
        xmnc_r {gn strap c} {bot_r strap {c-1 c+1}} {ncasc gate f-2} {avss ring 2}
        xmnb {bot_l strap {c-1 c+1}} {bot_r strap {c-3 c+3}} {avss strap c tap} {fb gate {f1 f-2}}
    }
    tracks [concat $lower $upper]
    ports {pbias pcasc ncasc vabp vabn top_l top_r bot_l bot_r gp gn avdd avss}
}

# core
# blocks stacked from the output stage up to the input pairs, every net between
# blocks on a vertical m4 line dropped onto the blocks' tracks

proc place_block {block x y} {
    box 0 0 0 0
    getcell $block child 0 0 parent [grid $x]um [grid $y]um
    identify x[string range $block 8 end]
    set ::offset($block) [list $x $y]
}

# a via stack with cuts by cuts arrays from a block's track up to m4 at x, the
# track stretched to x; on an m2 track it must keep clear of the block's risers
proc drop {block net x {cuts 1}} {
    lassign $::offset($block) dx dy
    lassign $::track_of($block,$net) y x1 x2 layer size
    set y [expr {$y + $dy}]
    set x1 [expr {$x1 + $dx}]
    set x2 [expr {$x2 + $dx}]
    if {$x < $x1 || $x > $x2} {
        wire $layer [expr {min($x, $x1)}] $y [expr {max($x, $x2)}] $y $size
    }
    # a riser's half width and the m3 spacing beyond the stack's m3
    set clear [expr {0.5 + max(0.25, 0.21 + ($cuts - 1) * 0.2)}]
    foreach span [expr {$layer eq "m2" ? $::risers($block) : {}}] {
        lassign $span riser_x y1 y2 other
        set distance [expr {abs($riser_x + $dx - $x)}]
        if {($other ne $net || $distance > 0.01) && $distance < $clear && $y1 + $dy - 0.3 <= $y && $y <= $y2 + $dy + 0.3} {
            error "$net at x $x meets the $other riser of $block"
        }
    }
    vias $x $y $layer m4 $cuts $cuts
    return $y
}

# a line that serves one block is a stub above its drop, long enough for m4's minimum area
proc line {net x width cuts blocks} {
    set ys [lsort -real [lmap block $blocks {drop ocarail_$block $net $x $cuts}]]
    set top [expr {max([lindex $ys end], [lindex $ys 0] + 0.4)}]
    wire m4 $x [lindex $ys 0] $x $top $width
    set ::line_y($net) [list $x [lindex $ys 0] $top]
}

proc draw_core {} {
    new_cell ocarail_core

    # the output stage at x 74.06 puts the gp and gn lines over source stripes of
    # xmpo and xmno, between two drain risers, where they drop onto the gate straps
    foreach {block x y} {output 74.06 10.165 bias 20 67.2 classab 62 66.2 limit 101.6 68.2 summing 0 121.0 input 0 197.8} {
        place_block ocarail_$block $x $y
    }

    # the output stage's en and enb are the core's en_out and enb_out
    foreach {net port} {en_out en enb_out enb} {
        set ::track_of(ocarail_output,$net) $::track_of(ocarail_output,$port)
    }

    # loop nets, bias lines, folding nodes, the other blocks' supplies and control lines
    foreach {net x width cuts blocks} {
        gp 76.43 0.4 1 {output classab summing}
        gn 78.8 0.4 1 {output classab summing}
        vabp 83.0 0.4 1 {classab summing}
        pbias 84.8 0.4 1 {classab summing}
        vabn 86.8 0.4 1 {classab summing}
        nbias 93.5 0.4 1 {classab input}
        nbias 29.0 0.4 1 {bias input}
        pbias 31.5 0.4 1 {bias summing}
        ncasc 33.9 0.4 1 {bias summing}
        pcasc 36.0 0.4 1 {bias summing}
        vswitch 38.0 0.4 1 {bias input}
        top_l 5.5 0.4 1 {summing input}
        top_r 9.7 0.4 1 {summing input}
        bot_l 11.9 0.4 1 {summing input}
        bot_r 15.0 0.4 1 {summing input}
        avdd 48.6 1.0 2 {output bias summing input}
        avdd 63.73 1.0 2 {output classab summing input}
        avss 89.5 1.0 2 {output classab summing input}
        avss 43.0 1.0 2 {bias summing input}
        en 9.14 0.4 1 {bias}
        enb 4.01 0.4 1 {bias}
        en_ab 98.94 0.4 1 {classab}
        enb_ab 91.0 0.4 1 {classab}
        en_out 59.0 0.4 1 {output classab}
        enb_out 96.4 0.4 1 {output classab}
    } {
        line $net $x $width $cuts $blocks
    }

    # the limiter's tracks joined to those of the class-ab control
    lassign $::offset(ocarail_classab) classab_x dy
    lassign $::offset(ocarail_limit) limit_x
    foreach net {avss nbias gn gp pbias avdd} {
        lassign $::track_of(ocarail_classab,$net) y - x1
        lassign $::track_of(ocarail_limit,$net) - x2
        wire m2 [expr {$x1 + $classab_x}] [expr {$y + $dy}] [expr {$x2 + $limit_x}] [expr {$y + $dy}]
    }

    # the output stage's own supply lines, down to the ports at the bottom edge
    set own {avdd 56.06 avss 74.06}
    foreach {net x} $own {
        set y [drop ocarail_output $net $x 7]
        rect m4 [expr {$x - 1.6}] 0 [expr {$x + 1.6}] [expr {$y + 1.6}]
    }

    # ports
    set input_y [lindex $::offset(ocarail_input) 1]
    foreach net {inp inn} {
        lassign $::track_of(ocarail_input,$net) y x1
        label_port $net m2 $x1 [expr {$y + $input_y}]
    }
    lassign $::offset(ocarail_output) dx dy
    label_port out m3 $dx [expr {[lindex $::track_of(ocarail_output,out) 0] + $dy}]
    foreach {net port} {nbias ibias top_r trim_up top_l trim_dn ncasc ncasc en en enb enb
            en_ab en_ab enb_ab enb_ab en_out en_out enb_out enb_out} {
        lassign $::line_y($net) x y1 y2
        label_port $port m4 $x $y2
    }
    foreach {net x} $own use {power ground} {
        label_port $net m4 $x 0.1 $use
    }
}

# blocks, then the core

if {[catch {
    foreach block {output classab limit bias input summing} {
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
