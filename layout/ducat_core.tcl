# Ducat delta-VBE core: kit devices placed and wired by net name

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# Drawing primitives (microns; Magic's internal unit is 5 nm here)

proc u {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc hwire {layer x0 x1 y w} { rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}] }
proc vwire {layer x y0 y1 w} { rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1 }

# Substrate guard ring: p+ tap, contact and li, with met1 on its left side; returns
# the x of that met1 strip
proc guard_ring {x0 y0 x1 y1} {
    set w 0.5
    set m [expr {$w / 2.0}]
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $w}] $x0 [expr {$y1 - $w}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $w}] $y1 [expr {$x1 - $w}] $y0 $x1 $y1] {
        rect psubdiff $a $b $c $d
    }
    set h 0.085
    foreach {a b c d} [list \
            [expr {$x0 + 0.6}] [expr {$y0 + $m - $h}] [expr {$x1 - 0.6}] [expr {$y0 + $m + $h}] \
            [expr {$x0 + 0.6}] [expr {$y1 - $m - $h}] [expr {$x1 - 0.6}] [expr {$y1 - $m + $h}] \
            [expr {$x0 + $m - $h}] [expr {$y0 + 0.6}] [expr {$x0 + $m + $h}] [expr {$y1 - 0.6}] \
            [expr {$x1 - $m - $h}] [expr {$y0 + 0.6}] [expr {$x1 - $m + $h}] [expr {$y1 - 0.6}]] {
        rect psubdiffcont $a $b $c $d
    }
    set h 0.15
    foreach {a b c d} [list \
            $x0 [expr {$y0 + $m - $h}] $x1 [expr {$y0 + $m + $h}] \
            $x0 [expr {$y1 - $m - $h}] $x1 [expr {$y1 - $m + $h}] \
            [expr {$x0 + $m - $h}] $y0 [expr {$x0 + $m + $h}] $y1 \
            [expr {$x1 - $m - $h}] $y0 [expr {$x1 - $m + $h}] $y1] {
        rect locali $a $b $c $d
    }
    set x [expr {$x0 + $m}]
    vwire mcon $x [expr {$y0 + 0.8}] [expr {$y1 - 0.8}] 0.17
    vwire metal1 $x [expr {$y0 + 0.7}] [expr {$y1 - 0.7}] 0.29
    return $x
}

# Rectangles of one layer in a saved cell, in microns
proc mag_rects {cell layer} {
    set f [open $cell.mag]
    set rects {}
    set inside 0
    foreach line [split [read $f] "\n"] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {$line eq "<< $layer >>"}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend rects [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
        }
    }
    close $f
    return [lsort -real -index 0 $rects]
}

proc mag_bbox {cell} {
    set f [open $cell.mag]
    set text [read $f]
    close $f
    regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text - a b c d
    return [lmap v [list $a $b $c $d] {expr {$v / 200.0}}]
}

# Kit cell, generated once per parameter set and saved so that its pins can be read
proc kit_cell {device args} {
    global cache top
    set key [list $device {*}$args]
    if {![info exists cache($key)]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
        load $name
        save $name
        load $top
        set cache($key) $name
    }
    return $cache($key)
}

proc place {cell x y} { getcell $cell child 0 0 parent [u $x] [u $y] }

# Channel of met3 tracks, one per net, on the left of every block

proc track_x {net} {
    global tracks track_pitch
    set i [lsearch -exact $tracks $net]
    if {$i < 0} { error "no track for $net" }
    return [expr {1.0 + $i * $track_pitch}]
}

# Run a met2 wire from (x, y) left to the net's track
proc to_track {net x y} {
    global track_y
    set tx [track_x $net]
    hwire metal2 [expr {$tx - 0.25}] $x $y 0.32
    via2 $tx $y
    lappend track_y($net) $y
}

proc draw_tracks {} {
    global tracks track_y
    foreach net $tracks {
        if {![info exists track_y($net)]} continue
        set ys [lsort -real $track_y($net)]
        vwire metal3 [track_x $net] [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.4
    }
}

# Escape from a via stack at (x, y) on met3 to a free height, then to the track
proc escape {net x y slot} {
    via1 $x $y
    via2 $x $y
    vwire metal3 $x $y $slot 0.4
    via2 $x $slot
    to_track $net [expr {$x + 0.2}] $slot
}

# MOS row: units side by side on one axis, gates up to a field of met2 buses above,
# sources and drains down to a field below. A unit is {device fingers ?dummy?}.
# The row is drawn with the bottom of its lower field at base; returns the top of its upper field.
proc mos_row {x0 base units} {
    global device row_box

    # Plan: cells, positions and pins relative to the row axis
    set previous ""
    set plan {}
    set gate_pins {}
    set diff_pins {}
    set top -1e9
    set bottom 1e9
    foreach unit $units {
        lassign $unit name fingers dummy
        lassign $device($name) model l w nf nets
        lassign $nets d g s b
        set wf [expr {$w / double($nf)}]
        set cell [kit_cell $model w $wf l $l nf $fingers guard 1 topc 1 botc 0]
        lassign [mag_bbox $cell] bx0 by0 bx1 by1
        if {$previous eq ""} {
            set ox [expr {$x0 - $bx0}]
            set left $x0
        } elseif {$cell eq $previous} {
            set ox [expr {$px + $pbx1 - $bx0}]
        } else {
            set ox [expr {$px + $pbx1 + 0.7 - $bx0}]
        }
        set px $ox
        set pbx1 $bx1
        set previous $cell
        set top [expr {max($top, $by1)}]
        set bottom [expr {min($bottom, $by0)}]
        if {$dummy ne ""} { set d $b; set g $b; set s $b }
        set tie ""
        set contact [expr {[string match n* $model] ? "ndiffc" : "pdiffc"}]
        set i 0
        foreach c [mag_rects $cell $contact] {
            lassign $c cx0 cy0 cx1 cy1
            lappend diff_pins [list [expr {$i % 2 ? $d : $s}] [expr {$ox + ($cx0 + $cx1) / 2.0}] $cy1]
            if {$i == 0 && $s eq $b} {
                set tie [list [expr {$ox + $bx0 - 0.085}] [expr {($cy0 + $cy1) / 2.0 - 0.2}] \
                    [expr {$ox + $cx1}] [expr {($cy0 + $cy1) / 2.0 + 0.2}]]
            }
            incr i
        }
        foreach c [mag_rects $cell polycont] {
            lassign $c cx0 cy0 cx1 cy1
            lappend gate_pins [list $g [expr {$ox + ($cx0 + $cx1) / 2.0}] $cy0]
        }
        lappend plan [list $cell $ox $tie]
    }
    set right [expr {$px + $pbx1}]
    set gate_nets [lsort -unique [lmap p $gate_pins {lindex $p 0}]]
    set diff_nets [lsort -unique [lmap p $diff_pins {lindex $p 0}]]
    set y [expr {$base + 0.5 + ([llength $diff_nets] - 1) * 0.7 + 1.7 - $bottom}]

    foreach p $plan {
        lassign $p cell ox tie
        place $cell $ox $y
        if {$tie ne ""} {
            lassign $tie a b c d
            # Body tied to the first source column in li
            rect locali $a [expr {$y + $b}] $c [expr {$y + $d}]
        }
    }
    if {[string match p* $model]} {
        rect nwell [expr {$left - 0.35}] [expr {$y + $bottom - 0.35}] \
            [expr {$right + 0.35}] [expr {$y + $top + 0.35}]
    }

    # Buses, nearest net first
    set k 0
    foreach net $gate_nets {
        set bus_g($net) [expr {$y + $top + 1.7 + $k * 0.7}]
        incr k
    }
    set k 0
    foreach net $diff_nets {
        set bus_d($net) [expr {$y + $bottom - 1.7 - $k * 0.7}]
        incr k
    }
    foreach p $gate_pins {
        lassign $p net px py
        vwire metal1 $px [expr {$y + $py}] [expr {$bus_g($net) + 0.18}] 0.23
        via1 $px $bus_g($net)
        lappend reach_g($net) $px
    }
    foreach p $diff_pins {
        lassign $p net px py
        vwire metal1 $px [expr {$y + $py}] [expr {$bus_d($net) - 0.18}] 0.23
        via1 $px $bus_d($net)
        lappend reach_d($net) $px
    }
    foreach net $gate_nets {
        to_track $net [expr {[tcl::mathfunc::max {*}$reach_g($net)] + 0.2}] $bus_g($net)
    }
    foreach net $diff_nets {
        to_track $net [expr {[tcl::mathfunc::max {*}$reach_d($net)] + 0.2}] $bus_d($net)
    }
    set row_box [list $left [expr {$y + $bottom}] $right [expr {$y + $top}]]
    return [expr {$y + $top + 1.7 + ([llength $gate_nets] - 1) * 0.7 + 0.5}]
}

# 3x3 pnp array, Q1 in the centre, eight Q2 around it on a met2 ring
proc pnp_array {x0 y0 centre others} {
    # The kit's step: neighbouring collector rings abut
    set pitch 6.44
    set names [linsert $others 4 $centre]
    set k 0
    for {set j 0} {$j < 3} {incr j} {
        for {set i 0} {$i < 3} {incr i} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$y0 + $j * $pitch}]
            box values [u $x] [u $y] [u $x] [u $y]
            magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 [lindex $names $k]
            # Base to collector in li on both sides (both are VSS)
            rect locali [expr {$x + 0.3}] [expr {$y + 3.0}] [expr {$x + 1.15}] [expr {$y + 3.7}]
            rect locali [expr {$x + 5.55}] [expr {$y + 3.0}] [expr {$x + 6.4}] [expr {$y + 3.7}]
            set emitter([lindex $names $k]) [list [expr {$x + 3.35}] [expr {$y + 3.35}]]
            incr k
        }
    }
    set a [expr {$x0 + 3.35}]
    set b [expr {$x0 + 3.35 + 2 * $pitch}]
    set c [expr {$y0 + 3.35}]
    set d [expr {$y0 + 3.35 + 2 * $pitch}]
    hwire metal2 [expr {$a - 0.25}] [expr {$b + 0.25}] $c 0.5
    hwire metal2 [expr {$a - 0.25}] [expr {$b + 0.25}] $d 0.5
    vwire metal2 $a $c $d 0.5
    vwire metal2 $b $c $d 0.5
    foreach name $others {
        via1 {*}$emitter($name)
    }
    set size [expr {2 * $pitch + 6.7}]
    set tie [guard_ring [expr {$x0 - 1.5}] [expr {$y0 - 1.5}] \
        [expr {$x0 + $size + 1.5}] [expr {$y0 + $size + 1.5}]]

    # Collector rings of the outer columns joined to the guard ring in li, so that the
    # collector and base currents reach VSS metal without crossing the substrate
    for {set j 0} {$j < 3} {incr j} {
        set y [expr {$y0 + $j * $pitch + 1.8}]
        rect locali [expr {$x0 - 1.4}] $y [expr {$x0 + 0.5}] [expr {$y + 0.6}]
        rect locali [expr {$x0 + $size - 0.5}] $y [expr {$x0 + $size + 1.4}] [expr {$y + 0.6}]
    }
    via1 $tie $c
    to_track VSS [expr {$tie + 0.2}] $c
    return [list $emitter($centre) [list $a [expr {$y0 + 3.35 + $pitch}]] [expr {$y0 + $size + 1.5}] \
        [expr {$x0 + $size + 1.5}]]
}

# Sides of a chain's two free ends, first then last; straps alternate between the sides
proc chain_ends {chain} {
    lassign $chain n first last start
    set sides [expr {$start eq "top" ? {top bottom} : {bottom top}}]
    return [list [lindex $sides 0] [lindex $sides [expr {$n % 2}]]]
}

# Resistor array: equal res_high_po units in one row, dummies at both ends, the chains
# interleaved. chains is a list of {count first_net last_net ?top?}, where top starts the
# chain at the upper ends; x is the left edge. Returns the pins to export.
proc resistor_array {x base w l chains dummy_net} {
    set total 2
    foreach chain $chains { incr total [lindex $chain 0] }
    set cell [kit_cell res_high_po_0p35 w $w l $l nx $total guard 1]
    lassign [mag_bbox $cell] bx0 by0 bx1 by1
    set x [expr {$x - $bx0}]
    set y [expr {$base - $by0}]
    place $cell $x $y
    set pads(top) {}
    set pads(bottom) {}
    foreach c [mag_rects $cell xpolycontact] {
        lassign $c cx0 cy0 cx1 cy1
        set pad [list [expr {$x + ($cx0 + $cx1) / 2.0}] [expr {$y + $cy0}] [expr {$y + $cy1}]]
        if {$cy0 > 0} { lappend pads(top) $pad } else { lappend pads(bottom) $pad }
    }

    # Spread the shorter chains evenly through the inner positions
    set free {}
    for {set i 1} {$i <= $total - 2} {incr i} { lappend free $i }
    set positions [lrepeat [llength $chains] {}]
    foreach index [lsort -integer -indices -index 0 $chains] {
        set n [lindex $chains $index 0]
        set picked {}
        for {set k 0} {$k < $n} {incr k} {
            lappend picked [lindex $free [expr {int(($k + 0.5) * [llength $free] / $n)}]]
        }
        set rest {}
        foreach p $free {
            if {$p ni $picked} { lappend rest $p }
        }
        set free $rest
        lset positions $index $picked
    }

    # Straps take levels 0 and 1 at each end, the exported pins level 2
    set used(top) 0
    set used(bottom) 0
    set pins {}
    foreach chain $chains picked $positions {
        lassign $chain n first last
        lassign [chain_ends $chain] side_first side_last
        set other [expr {$side_first eq "top" ? "bottom" : "top"}]
        array unset level
        for {set k 0} {$k < $n - 1} {incr k} {
            set side [expr {$k % 2 ? $side_first : $other}]
            if {![info exists level($side)]} {
                if {$used($side) > 1} { error "more than two chains strap the $side ends" }
                set level($side) $used($side)
                incr used($side)
            }
            set a [lindex $pads($side) [lindex $picked $k]]
            set b [lindex $pads($side) [lindex $picked [expr {$k + 1}]]]
            set ly [expr {[lindex $a 1] + 0.36 + $level($side) * 0.64}]
            via1 [lindex $a 0] $ly
            via1 [lindex $b 0] $ly
            hwire metal2 [expr {[lindex $a 0] - 0.2}] [expr {[lindex $b 0] + 0.2}] $ly 0.32
        }
        foreach net [list $first $last] side [list $side_first $side_last] \
                index [list [lindex $picked 0] [lindex $picked end]] {
            set a [lindex $pads($side) $index]
            lappend pins [list $net [lindex $a 0] [expr {[lindex $a 1] + 1.64}] \
                [expr {$side eq "top" ? "up" : "down"}]]
        }
    }

    # End dummies shorted across their body and tied to dummy_net
    foreach i [list 0 [expr {$total - 1}]] {
        set a [lindex $pads(bottom) $i]
        set b [lindex $pads(top) $i]
        vwire metal1 [lindex $a 0] [expr {[lindex $a 2] - 0.3}] [expr {[lindex $b 1] + 0.3}] 0.25
        lappend pins [list $dummy_net [lindex $a 0] [expr {[lindex $a 1] + 1.64}] down]
    }
    return [list $pins [expr {$y + $by0}] [expr {$y + $by1}]]
}

# MIM capacitors side by side from x, bottom plates at base. Both plates leave downwards
# to their net's slot: the top plate on met4 and then met3, the bottom plate on met3.
# caps is a list of {width length top_net bottom_net}.
proc mim_caps {x base caps slots} {
    foreach cap $caps {
        lassign $cap w l top bottom
        set cell [kit_cell cap_mim_m3_1 w $w l $l]
        set plate [lindex [mag_rects $cell metal3] 0]
        foreach r [mag_rects $cell metal3] {
            lassign $r a b c d
            set plate [list [expr {min($a, [lindex $plate 0])}] [expr {min($b, [lindex $plate 1])}] \
                [expr {max($c, [lindex $plate 2])}] [expr {max($d, [lindex $plate 3])}]]
        }
        lassign $plate px0 py0 px1 py1
        lassign [lindex [mag_rects $cell mimcapcontact] 0] tx0 ty0 tx1 ty1
        set ox [expr {$x - $px0}]
        set oy [expr {$base - $py0}]
        place $cell $ox $oy

        set xt [expr {$ox + $tx0 + 1.0}]
        # Keep the via3 well below the plate, because capm needs 1.34 um to unrelated met3
        set vy [expr {$base - 2.0}]
        vwire metal4 $xt $vy [expr {$oy + $ty0 + 1.0}] 0.6
        via3 $xt $vy
        vwire metal3 $xt [dict get $slots $top] $vy 0.4
        via2 $xt [dict get $slots $top]
        to_track $top [expr {$xt + 0.2}] [dict get $slots $top]

        set xb [expr {$ox + $tx1 - 1.0}]
        vwire metal3 $xb [dict get $slots $bottom] [expr {$base + 1.0}] 0.4
        via2 $xb [dict get $slots $bottom]
        to_track $bottom [expr {$xb + 0.2}] [dict get $slots $bottom]

        set x [expr {$ox + $px1 + 1.5}]
    }
}

# Port label on the top end of the net's track
proc label_port {net} {
    global track_y
    set x [track_x $net]
    set y [tcl::mathfunc::max {*}$track_y($net)]
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    label $net c metal3
    port make
}

# ---------------------------------------------------------------------------
# Netlist part: device table, unit counts and rows of xschem/ducat_core.sch
# ---------------------------------------------------------------------------

# name  model  L  W  nf  {drain gate source body}
# nf is the drawn finger count. Where it exceeds the schematic's, the device is split
# into equal fingers for interdigitation; LVS merges them back.
set table {
    MPDA  pfet_01v8_lvt 4 10 2 {pdx pg VDDA VDDA}
    MPDB  pfet_01v8_lvt 0.5 80 2 {pg pg pdx VDDA}
    MP1A  pfet_01v8_lvt 4 10 2 {p1x pg VDDA VDDA}
    MP1B  pfet_01v8_lvt 0.5 80 2 {d1 pg p1x VDDA}
    MP2A  pfet_01v8_lvt 4 10 2 {p2x pg VDDA VDDA}
    MP2B  pfet_01v8_lvt 0.5 80 2 {ng pg p2x VDDA}
    MOP1A pfet_01v8_lvt 4 18.6 4 {mop1x pg VDDA VDDA}
    MOP1B pfet_01v8_lvt 0.5 148.8 4 {mop1c pg mop1x VDDA}
    MOP2A pfet_01v8_lvt 4 10 2 {mop2x pg VDDA VDDA}
    MOP2B pfet_01v8_lvt 0.5 80 2 {mop2c pg mop2x VDDA}
    MOP3A pfet_01v8_lvt 4 10 2 {mop3x pg VDDA VDDA}
    MOP3B pfet_01v8_lvt 0.5 80 2 {mop3c pg mop3x VDDA}
    MPVA  pfet_01v8_lvt 4 5 1 {pvx pv VDDA VDDA}
    MPVB  pfet_01v8_lvt 0.5 14 2 {pv pv pvx VDDA}
    MOV2A pfet_01v8_lvt 4 5 1 {mov2x pv VDDA VDDA}
    MOV2B pfet_01v8_lvt 0.5 14 2 {mov2c pv mov2x VDDA}
    MOV4A pfet_01v8_lvt 4 1.25 1 {mov4x pv VDDA VDDA}
    MOV4B pfet_01v8_lvt 0.5 3.5 1 {mov4c pv mov4x VDDA}
    MB2A  pfet_01v8_lvt 4 2.5 1 {b2x pg VDDA VDDA}
    MB2B  pfet_01v8_lvt 0.5 20 2 {nb pg b2x VDDA}
    MCP1  pfet_01v8_lvt 0.5 64 4 {ip_ring vf mop1c VDDA}
    MCP2  pfet_01v8_lvt 0.5 32 2 {is_ring vf mop2c VDDA}
    MCP3  pfet_01v8_lvt 0.5 32 2 {ip_cmp vf mop3c VDDA}
    MCV2  pfet_01v8_lvt 0.5 32 2 {is_ring vc mov2c VDDA}
    MCV4  pfet_01v8_lvt 0.5 8 1 {iv_cmp vc mov4c VDDA}
    MB1   pfet_01v8_lvt 16 0.42 1 {vc vc VDDA VDDA}
    MS1A  pfet_01v8 8 0.42 1 {s1x0 VSS VDDA VDDA}
    MS1B  pfet_01v8 8 0.42 1 {s1x1 VSS s1x0 VDDA}
    MS1C  pfet_01v8 8 0.42 1 {s1x2 VSS s1x1 VDDA}
    MS1D  pfet_01v8 8 0.42 1 {kick VSS s1x2 VDDA}
    MN1   nfet_01v8_lvt 1 40 2 {d1 ng e1 VSS}
    MN2   nfet_01v8_lvt 1 40 2 {ng ng s2 VSS}
    MNA   nfet_01v8_lvt 1 40 2 {pg d1 s2 VSS}
    MN3A  nfet_01v8 2 8 1 {n3x ng vr VSS}
    MN3B  nfet_01v8_lvt 0.5 40 4 {pv ng n3x VSS}
    MB3   nfet_01v8_lvt 4 1 1 {nb nb VSS VSS}
    MB4   nfet_01v8_lvt 4 1 1 {vc nb VSS VSS}
    MF1   nfet_01v8_lvt 4 1 1 {VDDA ng vf VSS}
    MF2   nfet_01v8_lvt 4 1 1 {vf nb VSS VSS}
    MS2   nfet_01v8_lvt 4 6 1 {kick nb VSS VSS}
    MS3A  nfet_01v8 6 0.42 1 {s3x kick VSS VSS}
    MS3B  nfet_01v8 6 0.42 1 {pg kick s3x VSS}
    MD1   nfet_01v8_lvt 0.5 2 1 {d1 d1 ng VSS}
    MD2   nfet_01v8_lvt 0.5 2 1 {ng ng d1 VSS}
    MZ1   nfet_01v8 1 0.42 1 {kick sleep VSS VSS}
    MZ2   nfet_01v8 1 0.42 1 {ng sleep VSS VSS}
    MZ3   nfet_01v8 1 0.42 1 {d1 sleep VSS VSS}
    MZ4   nfet_01v8 1 0.42 1 {vc sleep VSS VSS}
    MZ5   nfet_01v8 1 0.42 1 {nb sleep VSS VSS}
    MZ6   nfet_01v8 1 0.42 1 {pg sleep VDDA VSS}
    MZ7   nfet_01v8 1 0.42 1 {pv sleep VDDA VSS}
}

# pnp units: Q1 alone on e1 in the centre, the Q2 units on e2 around it
set q_centre Q1
set q_ring {Q2a Q2b Q2c Q2d Q2e Q2f Q2g Q2h}
set q_nets {e1 e2}

# Resistor chains: {units first_net last_net ?top?}. R1 is two chains of two in parallel;
# the second starts at the upper ends so that each end carries at most two strap levels.
set chains {
    {2 s2 e2}
    {2 s2 e2 top}
    {34 vr VSS}
}

# MIM capacitors: {W L top_plate bottom_plate}
set caps {
    {7 7 VDDA kick}
    {10 10 d1 VDDA}
    {10 10 d1 VSS}
}

# MOS rows, bottom to top: name, options, units {device fingers ?d for a dummy?}.
# Option ring puts the row inside the pair guard ring, caps places the capacitors beside it.
# The cascode halves of the mirror and the output cascodes set no ratio, so they are drawn
# as two wide fingers each and not interleaved. Every finger is a device of its own in the
# extracted netlist, and 44 fewer of them cut a trim run at tt by about 16 %.
set rows {
    pair {ring caps} {
        {MNA 1 d} {MN1 1} {MN2 1} {MNA 1} {MNA 1} {MN2 1} {MN1 1} {MNA 1 d}
    }
    replica {} {
        {MN3B 1 d} {MN3B 1} {MN3B 1} {MN3B 1} {MN3B 1} {MN3B 1 d} {MN3A 1} {MD1 1} {MD2 1} {MF1 1}
        {MZ1 1} {MZ2 1} {MZ3 1} {MZ4 1} {MZ5 1} {MZ6 1} {MZ7 1}
    }
    bias {} {
        {MB3 1 d} {MB4 1} {MB3 1} {MF2 1} {MB3 1 d} {MS2 1} {MS3A 1} {MS3B 1}
    }
    mirror {} {
        {MPDA 1 d} {MPDA 1} {MP1A 1} {MOP1A 1} {MP2A 1} {MOP1A 1} {MOP2A 1} {MOP3A 1}
        {MOP3A 1} {MOP2A 1} {MOP1A 1} {MP2A 1} {MOP1A 1} {MP1A 1} {MPDA 1} {MPDA 1 d}
    }
    mirror_cascode {} {
        {MPDB 1 d} {MPDB 2} {MP1B 2} {MP2B 2} {MOP1B 4} {MOP2B 2} {MOP3B 2} {MPDB 1 d}
    }
    replica_mirror {} {
        {MPVA 1 d} {MPVA 1} {MOV2A 1} {MPVA 1 d} {MOV4A 1} {MB2A 1}
        {MPVB 1 d} {MPVB 1} {MOV2B 1} {MOV2B 1} {MPVB 1} {MPVB 1 d} {MOV4B 1} {MB2B 2} {MB1 1}
    }
    cascode {} {
        {MCP1 1 d} {MCP1 4} {MCP2 2} {MCP3 2} {MCV2 2} {MCP1 1 d}
        {MCV4 1} {MS1A 1} {MS1B 1} {MS1C 1} {MS1D 1}
    }
}

set ports {VDDA VSS sleep ip_ring is_ring ip_cmp iv_cmp}

# ---------------------------------------------------------------------------
# Floorplan: met3 channel on the left, then from the bottom the pnp and resistor
# arrays side by side and the MOS rows
# ---------------------------------------------------------------------------

# Every drawn finger belongs to exactly one device of the table
foreach {name model l w nf nets} $table {
    set device($name) [list $model $l $w $nf $nets]
    set drawn($name) 0
}
foreach {row option units} $rows {
    foreach unit $units {
        lassign $unit name fingers dummy
        if {$dummy eq ""} { incr drawn($name) $fingers }
    }
}
foreach {name model l w nf nets} $table {
    if {$drawn($name) != $nf} { error "$name: $drawn($name) fingers drawn, $nf in the table" }
}

# One channel track for every net: ports first, then in order of appearance
set tracks [concat $ports $q_nets]
foreach chain $chains { lappend tracks {*}[lrange $chain 1 2] }
foreach cap $caps { lappend tracks {*}[lrange $cap 2 3] }
foreach {name model l w nf nets} $table { lappend tracks {*}$nets }
set seen {}
foreach net $tracks {
    if {$net ni $seen} { lappend seen $net }
}
set tracks $seen
set track_pitch 0.7
set top ducat_core
cellname create $top
load $top
cellname delete "(UNNAMED)"
snap internal
set x0 [expr {[llength $tracks] * $track_pitch + 3.0}]

# pnp array, and the resistor array to its right. The resistor's lower pins leave on
# slots that pass beneath the pnp array's emitter ring, its upper pins on slots above both.
# The two dummies always leave downwards.
set below 2
foreach chain $chains {
    foreach side [chain_ends $chain] {
        if {$side eq "bottom"} { incr below }
    }
}
lassign $q_nets centre_net ring_net
lassign [pnp_array [expr {$x0 + 2.0}] 3.0 $q_centre $q_ring] centre_pin ring_pin pnp_top pnp_right
to_track $ring_net {*}$ring_pin
lassign [resistor_array [expr {$pnp_right + 2.0}] [expr {1.7 + ($below - 1) * 0.7}] 0.35 14 \
    $chains VSS] pins res_bottom res_top
set band [expr {max($pnp_top, $res_top) + 1.0}]
escape $centre_net {*}$centre_pin $band
set down 0
set up 1
foreach pin [lsort -real -index 1 $pins] {
    lassign $pin net x y side
    if {$side eq "down"} {
        escape $net $x $y [expr {$res_bottom - 1.0 - $down * 0.7}]
        incr down
    } else {
        escape $net $x $y [expr {$band + $up * 0.7}]
        incr up
    }
}
set y [expr {$band + $up * 0.7 + 1.0}]

# MOS rows; the capacitors sit beside the first row, their slots crossing its devices
set ring {}
foreach {name option units} $rows {
    set y [mos_row [expr {$x0 + 2.0}] [expr {$y + 1.0}] $units]
    lassign $row_box a b c d
    if {"caps" in $option} {
        set slots {}
        foreach cap $caps {
            foreach net [lrange $cap 2 3] {
                if {![dict exists $slots $net]} {
                    dict set slots $net [expr {$b + 0.5 + [dict size $slots] * 0.7}]
                }
            }
        }
        set base [expr {$b + 0.5 + [dict size $slots] * 0.7 + 2.0}]
        set height [tcl::mathfunc::max {*}[lmap cap $caps {lindex $cap 1}]]
        if {$base + $height + 0.5 > $d} { error "capacitors taller than row $name" }
        mim_caps [expr {$c + 4.0}] $base $caps $slots
    }
    if {"ring" in $option} {
        if {$ring eq ""} {
            set ring $row_box
            set tie_y [expr {($b + $d) / 2.0}]
        }
        lassign $ring e f g h
        set ring [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
    }
}
# The pair ring sits between the devices and their bus fields, which the stubs cross in met1
lassign $ring a b c d
set tie [guard_ring [expr {$a - 1.4}] [expr {$b - 1.4}] [expr {$c + 1.4}] [expr {$d + 1.4}]]
via1 $tie $tie_y
to_track VSS [expr {$tie + 0.2}] $tie_y

# Channel and ports
draw_tracks
foreach net $ports { label_port $net }

select top cell
writeall force
gds write $top.gds
quit -noprompt
