set root [file dirname [file dirname [file normalize [info script]]]]
# Earlier outputs are removed, so that no stale device cell is left beside the new ones.
file mkdir $root/build/layout
cd $root/build/layout
file delete {*}[glob -nocomplain *.mag *.gds]

# drawing primitives, coordinates in um

proc on_grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc bar {layer x1 y1 x2 y2 {width 0.32}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc mcon {x y} {
    square metal1 $x $y 0.145
    square viali $x $y 0.085
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.165
    square via2 $x $y 0.14
}

proc track {x1 x2 y} {
    bar metal3 $x1 $y $x2 $y 0.4
}

# m2 from a pad at y1 to an m3 track at y2
proc stub {x y1 y2} {
    bar metal2 $x $y1 $x $y2
    via2 $x $y2
}

# li tap ring joined to an m3 track that ends on it
proc ring_tap {x y} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

proc name_at {name layer x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}

proc pin {name layer x y index} {
    name_at $name $layer $x $y
    port make $index
}

# a new cell, never one read back from disk
proc new_cell {name} {
    cellname create $name
    load $name
}

# tap ring of diffusion 0.41 wide inside the outer box, li along its middle
proc ring {diff contact x1 y1 x2 y2 {metal 0}} {
    set w 0.41
    set m [expr {$w / 2.0}]
    set i1 [expr {$x1 + $m}]
    set j1 [expr {$y1 + $m}]
    set i2 [expr {$x2 - $m}]
    set j2 [expr {$y2 - $m}]
    set sides [list $i1 $j1 $i2 $j1  $i1 $j2 $i2 $j2  $i1 $j1 $i1 $j2  $i2 $j1 $i2 $j2]
    foreach {a b c d} $sides {
        bar $diff $a $b $c $d $w
        bar locali $a $b $c $d 0.17
        if {$metal} {
            bar metal1 $a $b $c $d 0.29
        }
    }
    set e 0.4
    foreach {a b c d} [list [expr {$i1 + $e}] $j1 [expr {$i2 - $e}] $j1 \
                          [expr {$i1 + $e}] $j2 [expr {$i2 - $e}] $j2 \
                          $i1 [expr {$j1 + $e}] $i1 [expr {$j2 - $e}] \
                          $i2 [expr {$j1 + $e}] $i2 [expr {$j2 - $e}]] {
        bar $contact $a $b $c $d 0.17
        if {$metal} {
            bar viali $a $b $c $d 0.17
        }
    }
    return [list x1 $i1 y1 $j1 x2 $i2 y2 $j2]
}

# a tap strip between two sides of a ring, li along its middle
proc tap_strip {diff contact x1 x2 y} {
    bar $diff $x1 $y $x2 $y 0.41
    bar locali $x1 $y $x2 $y 0.17
    bar $contact [expr {$x1 + 0.4}] $y [expr {$x2 - 0.4}] $y 0.17
}

# kit transistors
# With one gate contact the generator centres the device on its box, so the diffusion sits
# off the cell origin by shift, and the contact centre lies gate beyond the diffusion edge.
set mos_offsets {nfet {gate 0.275 shift 0.155} pfet {gate 0.32 shift 0.18}}

proc mos_cell {type w l contact} {
    global devices mos_offsets
    if {$contact eq "top"} {set c {topc 1 botc 0}} else {set c {topc 0 botc 1}}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 scratch w $w l $l nf 1 guard 0 {*}$c
    set def [instance list celldef scratch]
    lappend devices $def
    select cell scratch
    delete
    select clear
    return [list def $def type $type w $w l $l contact $contact \
                shift [dict get $mos_offsets $type shift] gate [dict get $mos_offsets $type gate]]
}

# place a unit by the centre of its diffusion, with via1 pads on its terminals
proc mos {unit name x y} {
    dict with unit {}
    if {$contact eq "top"} {
        set origin_y [expr {$y + $shift}]
        set gate_y [expr {$y + $w / 2.0 + $gate}]
    } else {
        set origin_y [expr {$y - $shift}]
        set gate_y [expr {$y - $w / 2.0 - $gate}]
    }
    getcell $def child 0 0 parent [on_grid $x]um [on_grid $origin_y]um
    identify $name
    select clear
    set pad [expr {$l / 2.0 + 0.19}]
    set left [expr {$x - $pad}]
    set right [expr {$x + $pad}]
    via1 $left $y
    via1 $right $y
    via1 $x $gate_y
    return [list left $left right $right x $x y $y gate_y $gate_y]
}

# a kit transistor turned a quarter clockwise, placed by the centre of its diffusion: channel
# along y, terminals at top and bottom, gate contact strip along its right side
proc vmos {unit name xc yc} {
    dict with unit {}
    getcell $def 90 child 0 0 parent [on_grid [expr {$xc + $shift}]]um [on_grid $yc]um
    identify $name
    select clear
    set end [expr {$l / 2.0 + 0.145}]
    return [list x $xc y $yc top [expr {$yc + $end}] bottom [expr {$yc - $end}] \
                gate [expr {$xc + $w / 2.0 + $gate}] w $w l $l]
}

# m1 from a terminal strip out to y, clear of the gate strip's end
proc ear {x y1 y2} {
    bar metal1 $x $y1 $x $y2 0.3
}

# terminals of two units joined over their ends, dir 1 above, -1 below
proc strap {x1 x2 y dir} {
    set out [expr {$y + $dir * 0.5}]
    ear $x1 $y $out
    ear $x2 $y $out
    bar metal1 $x1 $out $x2 $out 0.3
}

# every terminal and the gate of a turned dummy unit on one m1 net
proc tie_dummy {t} {
    set x [dict get $t x]
    set g [dict get $t gate]
    foreach end {top bottom} sign {1 -1} {
        set y [dict get $t $end]
        set y1 [expr {$y - 0.115 * $sign}]
        set y2 [expr {$y - 0.45 * $sign}]
        rect metal1 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$g + 0.115}] [expr {max($y1, $y2)}]
    }
}

# gate tie of a turned unit to one of its terminals (a diode)
proc tie_gate {t end} {
    set x [dict get $t x]
    set g [dict get $t gate]
    set y [dict get $t $end]
    set sign [expr {$end eq "top" ? 1 : -1}]
    set y1 [expr {$y - 0.115 * $sign}]
    set y2 [expr {$y - 0.45 * $sign}]
    rect metal1 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$g + 0.115}] [expr {max($y1, $y2)}]
}

# a series string of turned units, strapped below after odd units and above after even ones;
# returns the units
proc string_of {unit prefix x0 pitch y n} {
    set out {}
    for {set j 1} {$j <= $n} {incr j} {
        set t [vmos $unit ${prefix}$j [expr {$x0 + ($j - 1) * $pitch}] $y]
        if {$j > 1} {
            set p [lindex $out end]
            if {$j % 2 == 0} {
                strap [dict get $p x] [dict get $t x] [dict get $t bottom] -1
            } else {
                strap [dict get $p x] [dict get $t x] [dict get $t top] 1
            }
        }
        lappend out $t
    }
    return $out
}

# PMOS array on pg: every branch of the generator (A1..A3, B, C), the mirror's legs and the
# start-up copy, four series units each, one unit of a branch in every row. Rows 0 and 1 hold
# the order below, rows 2 and 3 its mirror image, so each branch sits point-symmetric about
# the centre. Row r holds unit r + 1 (row 0 at vbat). A dummy ends every row. The cascodes
# stand in a row of their own under the branch they cascode.
proc qr_parray {} {
    new_cell qr_parray
    set unit [mos_cell pfet 2 20 top]
    set copy [mos_cell pfet 0.5 20 top]
    set cascode [mos_cell pfet 8 4 top]
    set pitch 5.2
    set row_pitch 22.2
    # columns 1..13; sn1 and sn2 are the start-up copy's two strings
    set order {i1 a1 i2 a2 i3 b i4 a3 iq c ib sn2 sn1}
    set outs {a1 ng a2 ng a3 ng b pg c ns i1 i1 i2 i2 i3 i3 i4 i4 iq iq ib ib}
    set nets {ng pg ns pc ct i1 i2 i3 i4 iq ib}
    set columns 15
    set mid 7

    # branch of each column in each row
    for {set c 1} {$c <= 13} {incr c} {
        set tag [lindex $order [expr {$c - 1}]]
        set at(0,$c) $tag
        set at(1,$c) $tag
        set at(2,[expr {14 - $c}]) $tag
        set at(3,[expr {14 - $c}]) $tag
    }

    # crossing tracks between rows 1 and 2
    set y(0) 0.0
    set y(1) [expr {-$row_pitch}]
    set y_b1 [expr {$y(1) - 10.145}]
    set k 0
    for {set c 1} {$c <= 13} {incr c} {
        if {$c == $mid} continue
        set y_cross($c) [expr {$y_b1 - 1.8 - 0.8 * $k}]
        incr k
    }
    set y_t2 [expr {$y_b1 - 1.8 - 0.8 * ($k - 1) - 2.0}]
    set y(2) [expr {$y_t2 - 10.145}]
    set y(3) [expr {$y(2) - $row_pitch}]

    # units
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$c * $pitch}]
            if {$c == 0 || $c == $columns - 1} {
                set t [vmos $unit md_${r}_$c $x $y($r)]
                tie_dummy $t
            } elseif {[string match sn* $at($r,$c)]} {
                set t [vmos $copy m$at($r,$c)_$r $x $y($r)]
            } else {
                set t [vmos $unit mp$at($r,$c)_$r $x $y($r)]
            }
            set u($r,$c) $t
        }
    }

    # gate bars on pg across the branches of each row, and the pg spine at the right
    set x_spine [expr {13 * $pitch + [dict get $u(2,13) gate] - [dict get $u(2,13) x]}]
    for {set r 0} {$r < 4} {incr r} {
        bar metal1 [expr {$pitch - 1.0}] $y($r) $x_spine $y($r) 0.3
        via1 $x_spine $y($r)
    }

    # rows 0 to 1 and 2 to 3 in each column, straight down
    for {set c 1} {$c <= 13} {incr c} {
        ear [expr {$c * $pitch}] [dict get $u(0,$c) bottom] [dict get $u(1,$c) top]
        ear [expr {$c * $pitch}] [dict get $u(2,$c) bottom] [dict get $u(3,$c) top]
    }

    # row 1 to row 2, each column to its mirror column over its own m3 track
    for {set c 1} {$c <= 13} {incr c} {
        set x [expr {$c * $pitch}]
        set m [expr {14 - $c}]
        set xm [expr {$m * $pitch}]
        if {$c == $mid} {
            ear $x [dict get $u(1,$c) bottom] [dict get $u(2,$c) top]
            continue
        }
        set yk $y_cross($c)
        via1 $x [dict get $u(1,$c) bottom]
        stub $x [dict get $u(1,$c) bottom] $yk
        set xr [expr {$xm + 2.7}]
        set yj [expr {[dict get $u(2,$m) top] + 0.5}]
        ear $xm [dict get $u(2,$m) top] $yj
        bar metal1 $xm $yj $xr $yj 0.3
        via1 $xr $yj
        stub $xr $yj $yk
        track $x $xr $yk
    }

    # vbat over row 0, but for the start-up copy's end (st), which leaves upward in m2
    set y_ring_top [expr {[dict get $u(0,0) top] + 0.9}]
    for {set c 0} {$c < $columns} {incr c} {
        if {$c == 13} continue
        ear [expr {$c * $pitch}] [dict get $u(0,$c) top] $y_ring_top
    }
    set x_st [expr {13 * $pitch}]
    via1 $x_st [dict get $u(0,13) top]

    # the start-up copy's two strings joined under row 3
    set y_sn [expr {[dict get $u(3,1) bottom] - 0.8}]
    foreach c {1 2} {
        via1 [expr {$c * $pitch}] [dict get $u(3,$c) bottom]
        bar metal2 [expr {$c * $pitch}] [dict get $u(3,$c) bottom] [expr {$c * $pitch}] $y_sn
    }
    bar metal2 $pitch $y_sn [expr {2 * $pitch}] $y_sn

    # cascodes under row 3: dummies at columns 0, 1 and 14, MKT (pc diode) at column 2
    set y_c [expr {$y(3) - 16.35}]
    set y_gate [expr {$y_c + 4.32}]
    set y_jog [expr {[dict get $u(3,3) bottom] - 1.2}]
    set y_track0 [expr {$y_c - 4.0 - 2.3}]
    set i 0
    foreach net $nets {
        set y_out($net) [expr {$y_track0 - 0.8 * $i}]
        incr i
    }
    set x_left [expr {-3.1}]
    set x_right [expr {14 * $pitch + 3.1}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $pitch}]
        set t [mos $cascode mk_$c $x $y_c]
        set left [dict get $t left]
        set right [dict get $t right]
        if {$c <= 1 || $c == 14} {
            foreach side [list $left $right] {
                rect metal1 [expr {$side - 0.16}] [expr {$y_c + 3.5}] [expr {$side + 0.16}] [expr {$y_gate + 0.15}]
            }
            rect metal1 [expr {$left - 0.16}] [expr {$y_gate - 0.15}] [expr {$right + 0.16}] [expr {$y_gate + 0.15}]
            continue
        }
        if {$c == 2} {
            set net pc
            rect metal1 [expr {$right - 0.16}] [expr {$y_c + 3.5}] [expr {$right + 0.16}] [expr {$y_gate + 0.15}]
            stub $left $y_c $y_out(ct)
        } else {
            set net [dict get $outs $at(3,$c)]
            set x3 [dict get $u(3,$c) x]
            via1 $x3 [dict get $u(3,$c) bottom]
            bar metal2 $x3 [dict get $u(3,$c) bottom] $x3 $y_jog
            bar metal2 $x3 $y_jog $left $y_jog
            bar metal2 $left $y_jog $left $y_c
        }
        stub $right $y_c $y_out($net)
    }
    # the cascodes' gate bar on pc, joined to MKT's drain
    bar metal1 [expr {2 * $pitch - 2.0}] $y_gate [expr {13 * $pitch + 2.0}] $y_gate 0.3

    # dummy columns to the ring: row dummies left and right, cascode dummies at mid-height
    set y_low [dict get $u(3,0) bottom]
    rect metal1 [expr {$x_left - 0.145}] [expr {$y_low - 0.2}] -1.45 $y_ring_top
    rect metal1 [expr {14 * $pitch + 1.025}] [expr {$y_low - 0.2}] [expr {$x_right + 0.145}] $y_ring_top
    for {set r 0} {$r < 4} {incr r} {
        foreach end {top bottom} {
            bar metal1 -1.45 [dict get $u($r,0) $end] 0.0 [dict get $u($r,0) $end] 0.23
            bar metal1 [expr {14 * $pitch}] [dict get $u($r,14) $end] [expr {14 * $pitch + 1.1}] [dict get $u($r,14) $end] 0.23
        }
    }
    bar metal1 $x_left $y_c [expr {$pitch + 2.145}] $y_c
    bar metal1 [expr {14 * $pitch}] $y_c $x_right $y_c

    # n-tap ring on vbat and the well
    set y_ring_bottom [expr {$y_c - 4.0 - 0.9}]
    set r [ring mvnsubdiff mvnsubdiffcont [expr {$x_left - 0.205}] [expr {$y_ring_bottom - 0.205}] \
               [expr {$x_right + 0.205}] [expr {$y_ring_top + 0.205}] 1]
    # tap strips in every gap between rows, so that no diffusion is 15 um from a tap
    set strips [list [expr {([dict get $u(0,0) bottom] + [dict get $u(1,0) top]) / 2.0}] \
                    [expr {$y_b1 - 0.9}] [expr {$y_t2 + 0.9}] \
                    [expr {([dict get $u(2,0) bottom] + [dict get $u(3,0) top]) / 2.0}] \
                    [expr {[dict get $u(3,0) bottom] - 1.0}]]
    foreach ys $strips {
        tap_strip mvnsubdiff mvnsubdiffcont $x_left $x_right $ys
    }
    rect nwell [expr {$x_left - 0.6}] [expr {$y_ring_bottom - 0.6}] [expr {$x_right + 0.6}] [expr {$y_ring_top + 0.6}]

    # output tracks across the block, pg down the spine
    set x1 [expr {$x_left - 1.5}]
    set x2 [expr {$x_right + 1.5}]
    foreach net $nets {
        track $x1 $x2 $y_out($net)
    }
    stub $x_spine $y(0) $y_out(pg)
    bar metal2 $x_st [dict get $u(0,13) top] $x_st [expr {$y_ring_top + 1.5}]

    set pins [list st [list $x_st [expr {$y_ring_top + 1.5}]] vbat [list [dict get $r x1] [dict get $r y2]] \
                  vbat/bottom [list [dict get $r x1] [dict get $r y1]]]
    foreach net $nets {
        lappend pins $net [list $x1 $y_out($net)] $net/right [list $x2 $y_out($net)]
    }
    set bottom [expr {$y_out(ib) - 0.8}]
    return [list well [list $x1 $bottom $x2 [expr {$y_ring_top + 1.5}]] pins $pins]
}

# the generator's pair: MA1..MA3, MB and MS each as two W10 L20 halves, one half in each row,
# the second row the mirror image of the first, so every device sits point-symmetric about
# the centre. Sources at the outer edges (e1, x), drains in the middle (da, db, pc), gates on
# ng, a dummy at each row end.
proc qr_pair {} {
    new_cell qr_pair
    set half [mos_cell nfet 10 20 top]
    set pitch 11.2
    set order {ma1 ma2 mb ma3 ms}
    set source {ma1 e1 ma2 e1 ma3 e1 mb x ms e1}
    set drain {ma1 da ma2 da ma3 da mb db ms pc}
    set y(0) 0.0
    set y(1) -24.0

    for {set c 0} {$c < 7} {incr c} {
        set x [expr {$c * $pitch}]
        for {set r 0} {$r < 2} {incr r} {
            if {$c == 0 || $c == 6} {
                set t [vmos $half md_${r}_$c $x $y($r)]
                tie_dummy $t
            } else {
                set tag [lindex $order [expr {$r == 0 ? $c - 1 : 5 - $c}]]
                set t [vmos $half x${tag}_$r $x $y($r)]
                set dev($r,$c) $tag
            }
            set u($r,$c) $t
        }
    }

    # tracks: sources above row 0 and below row 1, drains between the rows
    set y_top(e1) [expr {[dict get $u(0,1) top] + 1.2}]
    set y_top(x) [expr {$y_top(e1) + 0.8}]
    set y_bottom(e1) [expr {[dict get $u(1,1) bottom] - 1.2}]
    set y_bottom(x) [expr {$y_bottom(e1) - 0.8}]
    set y_mid(da) [expr {[dict get $u(0,1) bottom] - 1.05}]
    set y_mid(db) [expr {$y_mid(da) - 0.8}]
    set y_mid(pc) [expr {$y_mid(db) - 0.8}]
    for {set c 1} {$c <= 5} {incr c} {
        set x [expr {$c * $pitch}]
        set s0 [dict get $source $dev(0,$c)]
        set s1 [dict get $source $dev(1,$c)]
        via1 $x [dict get $u(0,$c) top]
        stub $x [dict get $u(0,$c) top] $y_top($s0)
        via1 $x [dict get $u(1,$c) bottom]
        stub $x [dict get $u(1,$c) bottom] $y_bottom($s1)
        set d0 [dict get $drain $dev(0,$c)]
        set d1 [dict get $drain $dev(1,$c)]
        via1 [expr {$x - 2.5}] [dict get $u(0,$c) bottom]
        stub [expr {$x - 2.5}] [dict get $u(0,$c) bottom] $y_mid($d0)
        via1 [expr {$x + 2.5}] [dict get $u(1,$c) top]
        stub [expr {$x + 2.5}] [dict get $u(1,$c) top] $y_mid($d1)
    }

    # gate bars on ng, joined at the right and taken up past the source tracks
    set x_ng [dict get $u(0,5) gate]
    for {set r 0} {$r < 2} {incr r} {
        bar metal1 [expr {$pitch - 5.0}] $y($r) $x_ng $y($r) 0.3
        via1 $x_ng $y($r)
    }
    set y_edge_top [expr {$y_top(x) + 1.5}]
    bar metal2 $x_ng $y(1) $x_ng $y_edge_top

    # p-tap ring on vss, the dummies tied to it
    set x1 -7.0
    set x2 [expr {6 * $pitch + 7.0}]
    set ring_top [expr {[dict get $u(0,0) top] + 0.9}]
    set ring_bottom [expr {[dict get $u(1,0) bottom] - 0.9}]
    set tap [ring mvpsubdiff mvpsubdiffcont [expr {$x1 - 0.205}] [expr {$ring_bottom - 0.205}] \
               [expr {$x2 + 0.205}] [expr {$ring_top + 0.205}] 1]
    tap_strip mvpsubdiff mvpsubdiffcont $x1 $x2 \
        [expr {([dict get $u(0,0) bottom] + [dict get $u(1,0) top]) / 2.0}]
    foreach c {0 6} {
        set x [expr {$c * $pitch}]
        for {set r 0} {$r < 2} {incr r} {
            foreach end {top bottom} {
                set ye [dict get $u($r,$c) $end]
                if {$c == 0} {
                    bar metal1 $x1 $ye $x $ye 0.23
                } else {
                    bar metal1 $x $ye $x2 $ye 0.23
                    rect metal1 [dict get $u($r,$c) gate] [expr {$ye - 0.115}] $x2 [expr {$ye + 0.115}]
                }
            }
        }
    }
    rect metal1 [expr {6 * $pitch + 5.16}] [expr {[dict get $u(1,6) bottom] - 0.115}] \
        [expr {6 * $pitch + 5.39}] [expr {[dict get $u(0,6) top] + 0.115}]

    # tracks over the block's width
    set xa [expr {$x1 - 1.5}]
    set xb [expr {$x2 + 1.5}]
    foreach net {e1 x} {
        track $xa $xb $y_top($net)
        track $xa $xb $y_bottom($net)
    }
    foreach net {da db pc} {
        track $xa $xb $y_mid($net)
    }
    set pins [list ng [list $x_ng $y_edge_top] vss [list [dict get $tap x1] [dict get $tap y1]] \
                  vss/top [list [dict get $tap x1] [dict get $tap y2]]]
    foreach net {e1 x} {
        lappend pins $net/top [list $xb $y_top($net)] $net/top/left [list $xa $y_top($net)] \
            $net/bottom [list $xb $y_bottom($net)] $net/bottom/left [list $xa $y_bottom($net)]
    }
    foreach net {da db pc} {
        lappend pins $net [list $xb $y_mid($net)] $net/left [list $xa $y_mid($net)]
    }
    return [list well [list $xa [expr {$y_bottom(x) - 1.0}] $xb $y_edge_top] pins $pins]
}

# M1G's two strings of nine and M2G in one compact p-well on en, M2G at the centre and the
# second string the first turned half round it; the pair's cascodes in a p-well on db beside
# it; both wells in one deep n-well
proc qr_gm {} {
    new_cell qr_gm
    set unit [mos_cell nfet 4 20 top]
    set pitch 5.0
    set row_pitch 22.8
    for {set r 0} {$r < 3} {incr r} {
        set y($r) [expr {-$r * $row_pitch}]
    }

    # units: s1 along row 0 then back on row 1, s2 its point image
    for {set c 0} {$c < 7} {incr c} {
        set u(0,$c) [vmos $unit m1g1_[expr {$c + 1}] [expr {$c * $pitch}] $y(0)]
        set u(2,[expr {6 - $c}]) [vmos $unit m1g2_[expr {$c + 1}] [expr {(6 - $c) * $pitch}] $y(2)]
    }
    set u(1,5) [vmos $unit m1g1_8 [expr {5 * $pitch}] $y(1)]
    set u(1,4) [vmos $unit m1g1_9 [expr {4 * $pitch}] $y(1)]
    set u(1,1) [vmos $unit m1g2_8 [expr {1 * $pitch}] $y(1)]
    set u(1,2) [vmos $unit m1g2_9 [expr {2 * $pitch}] $y(1)]
    set u(1,3) [vmos $unit m2g [expr {3 * $pitch}] $y(1)]
    set u(1,0) [vmos $unit md_1_0 0.0 $y(1)]
    set u(1,6) [vmos $unit md_1_6 [expr {6 * $pitch}] $y(1)]
    tie_dummy $u(1,0)
    tie_dummy $u(1,6)

    # strings: row 0 straps below at odd joints and above at even ones, row 2 the reverse
    for {set c 0} {$c < 6} {incr c} {
        set xa [expr {$c * $pitch}]
        set xb [expr {($c + 1) * $pitch}]
        if {$c % 2 == 0} {
            strap $xa $xb [dict get $u(0,$c) bottom] -1
            strap [expr {(5 - $c) * $pitch}] [expr {(6 - $c) * $pitch}] [dict get $u(2,0) top] 1
        } else {
            strap $xa $xb [dict get $u(0,$c) top] 1
            strap [expr {(5 - $c) * $pitch}] [expr {(6 - $c) * $pitch}] [dict get $u(2,0) bottom] -1
        }
    }
    # row 0 to row 1 and row 2 to row 1 between the rows, then the last joints of row 1
    set yd [expr {([dict get $u(0,6) bottom] + [dict get $u(1,5) top]) / 2.0}]
    ear [expr {6 * $pitch}] [dict get $u(0,6) bottom] $yd
    bar metal1 [expr {5 * $pitch}] $yd [expr {6 * $pitch}] $yd 0.3
    ear [expr {5 * $pitch}] $yd [dict get $u(1,5) top]
    set yd2 [expr {([dict get $u(2,0) top] + [dict get $u(1,1) bottom]) / 2.0}]
    ear 0.0 [dict get $u(2,0) top] $yd2
    bar metal1 0.0 $yd2 $pitch $yd2 0.3
    ear $pitch $yd2 [dict get $u(1,1) bottom]
    strap [expr {4 * $pitch}] [expr {5 * $pitch}] [dict get $u(1,5) bottom] -1
    strap $pitch [expr {2 * $pitch}] [dict get $u(1,1) top] 1

    # gate bars on ns, joined by a spine right of column 5
    set x_spine [expr {[dict get $u(1,5) gate]}]
    bar metal1 -2.0 $y(0) [dict get $u(0,6) gate] $y(0) 0.3
    bar metal1 [expr {$pitch - 2.0}] $y(1) $x_spine $y(1) 0.3
    bar metal1 -2.0 $y(2) [dict get $u(2,6) gate] $y(2) 0.3
    foreach r {0 1 2} {via1 $x_spine $y($r)}

    # tracks above (x, en) and below (ns, x, en) the array
    set y_a(x) [expr {[dict get $u(0,0) top] + 2.3}]
    set y_a(en) [expr {$y_a(x) + 0.8}]
    set y_b(ns) [expr {[dict get $u(2,0) bottom] - 2.3}]
    set y_b(x) [expr {$y_b(ns) - 0.8}]
    set y_b(en) [expr {$y_b(x) - 0.8}]
    foreach {net x0 y0} [list x 0.0 [dict get $u(0,0) top] \
                             x [expr {3 * $pitch}] [dict get $u(1,3) top] \
                             en [expr {4 * $pitch}] [dict get $u(1,4) top]] {
        via1 $x0 $y0
        stub $x0 $y0 $y_a($net)
    }
    foreach {net x0 y0} [list x [expr {6 * $pitch}] [dict get $u(2,6) bottom] \
                             ns [expr {3 * $pitch}] [dict get $u(1,3) bottom] \
                             en [expr {2 * $pitch}] [dict get $u(1,2) bottom]] {
        via1 $x0 $y0
        stub $x0 $y0 $y_b($net)
    }
    stub $x_spine $y(0) $y_b(ns)

    # p-well ring on en, the dummies tied to it
    set x1 -3.4
    set x2 [expr {6 * $pitch + 3.4}]
    set top [expr {[dict get $u(0,0) top] + 1.2}]
    set bottom [expr {[dict get $u(2,0) bottom] - 1.2}]
    set ring_en [ring mvpsubdiff mvpsubdiffcont [expr {$x1 - 0.205}] [expr {$bottom - 0.205}] \
                     [expr {$x2 + 0.205}] [expr {$top + 0.205}] 1]
    tap_strip mvpsubdiff mvpsubdiffcont $x1 $x2 $yd
    tap_strip mvpsubdiff mvpsubdiffcont $x1 $x2 $yd2
    foreach end {top bottom} {
        bar metal1 $x1 [dict get $u(1,0) $end] 0.0 [dict get $u(1,0) $end] 0.23
        bar metal1 [expr {6 * $pitch}] [dict get $u(1,6) $end] $x2 [dict get $u(1,6) $end] 0.23
    }
    rect metal1 [expr {6 * $pitch + 2.16}] [expr {[dict get $u(1,6) bottom] - 0.115}] \
        [expr {6 * $pitch + 2.39}] [expr {[dict get $u(1,6) top] + 0.115}]
    via1 [expr {$x2}] [expr {$top - 3.0}]
    bar metal2 $x2 [expr {$top - 3.0}] $x2 $y_a(en)
    via2 $x2 $y_a(en)
    set wells [list [list [expr {$x1 - 0.6}] [expr {$bottom - 0.6}] [expr {$x2 + 0.6}] [expr {$top + 0.6}]]]

    # the pair's cascodes: MAC1..MAC3 (da to ng) and MBC (db to pg), W10 L2, gates on ns,
    # in their own p-well on db under the en well
    set casc [mos_cell nfet 10 2 top]
    set cpitch 3.6
    set y_c [expr {$y_b(en) - 10.0}]
    set x_c0 [expr {3 * $pitch - 2.5 * $cpitch}]
    set y_g [expr {$y_c + 5.0 + 0.275}]
    set y_t(da) [expr {$y_c - 5.0 - 2.0}]
    set y_t(ng) [expr {$y_t(da) - 0.8}]
    set y_t(db) [expr {$y_t(ng) - 0.8}]
    set y_t(pg) [expr {$y_t(db) - 0.8}]
    foreach {c name s d} {0 mdc1 db db 1 mac1 da ng 2 mac2 da ng 3 mbc db pg 4 mac3 da ng 5 mdc2 db db} {
        set x [expr {$x_c0 + $c * $cpitch}]
        set t [mos $casc $name $x $y_c]
        if {$s eq "db" && $d eq "db"} {
            foreach side {left right} {
                set xs [dict get $t $side]
                rect metal1 [expr {$xs - 0.16}] [expr {$y_c + 4.0}] [expr {$xs + 0.16}] [expr {$y_g + 0.15}]
            }
            rect metal1 [expr {[dict get $t left] - 0.16}] [expr {$y_g - 0.15}] \
                [expr {[dict get $t right] + 0.16}] [expr {$y_g + 0.15}]
            stub [dict get $t left] $y_c $y_t(db)
            continue
        }
        stub [dict get $t left] $y_c $y_t($s)
        stub [dict get $t right] $y_c $y_t($d)
    }
    bar metal1 [expr {$x_c0 + $cpitch - 1.0}] $y_g [expr {$x_c0 + 4 * $cpitch + 1.0}] $y_g 0.2
    stub [expr {$x_c0 + 2 * $cpitch}] $y_g $y_b(ns)
    set cx1 [expr {$x_c0 - 3.0}]
    set cx2 [expr {$x_c0 + 5 * $cpitch + 3.0}]
    set ctop [expr {$y_g + 1.0}]
    set cbottom [expr {$y_c - 5.0 - 0.8}]
    set ring_db [ring mvpsubdiff mvpsubdiffcont [expr {$cx1 - 0.205}] [expr {$cbottom - 0.205}] \
                     [expr {$cx2 + 0.205}] [expr {$ctop + 0.205}] 1]
    via1 $cx2 $y_c
    stub $cx2 $y_c $y_t(db)
    lappend wells [list [expr {$cx1 - 0.6}] [expr {$cbottom - 0.6}] [expr {$cx2 + 0.6}] [expr {$ctop + 0.6}]]

    # deep n-well under both, its n-well ring on the bulk given by the core
    set dx1 [expr {$x1 - 0.6 - 2.2}]
    set dx2 [expr {$x2 + 0.6 + 2.2}]
    set dy1 [expr {$cbottom - 0.6 - 2.2}]
    set dy2 [expr {$top + 0.6 + 2.2}]
    rect dnwell $dx1 $dy1 $dx2 $dy2
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    foreach w $wells {rect pwell {*}$w}
    set ring_dn [ring mvnsubdiff mvnsubdiffcont [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}] \
                     [expr {$dx2 - 0.4}] [expr {$dy2 - 0.4}] 1]

    # tracks across the deep n-well's width
    set xa [expr {$dx1 - 1.5}]
    set xb [expr {$dx2 + 1.5}]
    foreach net {x en} {track $xa $xb $y_a($net)}
    foreach net {ns x en} {track $xa $xb $y_b($net)}
    foreach net {da ng db pg} {track $xa $xb $y_t($net)}

    set pins [list dnw [list [dict get $ring_dn x1] [dict get $ring_dn y2]]]
    foreach net {x en} {lappend pins $net/top [list $xa $y_a($net)] $net/top/right [list $xb $y_a($net)]}
    foreach net {ns x en} {lappend pins $net/mid [list $xa $y_b($net)] $net/mid/right [list $xb $y_b($net)]}
    foreach net {da ng db pg} {lappend pins $net [list $xa $y_t($net)] $net/right [list $xb $y_t($net)]}
    set wells_out {}
    foreach w $wells net {en xigen_db} {
        lassign $w a b c d
        lappend wells_out [list $net [expr {($c - $a) * ($d - $b)}] [expr {2 * (($c - $a) + ($d - $b))}]]
    }
    return [list well [list $xa [expr {min($dy1 - 0.4, $y_t(pg) - 0.5)}] $xb [expr {$dy2 + 0.4}]] \
                pins $pins pwells $wells_out]
}

# the start-up: injectors MINJ (into ns) and MINJG (into ng) on ub, the cascode bias MT on
# pc, the release inverters MUP/MUN/MUD and MUPB/MUNB with MCK, the hold MSTC and the
# diode string MD1..MD5 on st, and the deep n-wells' bias MDN (on ub) and MD (a diode) on dn;
# PMOS above, NMOS below, their nets on tracks between
proc qr_start {} {
    new_cell qr_start
    set p20 [mos_cell pfet 0.5 20 top]
    set p4 [mos_cell pfet 0.5 4 top]
    set pcap [mos_cell pfet 10 10 top]
    set n8 [mos_cell nfet 0.5 8 top]
    set n4 [mos_cell nfet 0.5 4 top]
    set ncap [mos_cell nfet 10 10 top]
    set pitch 1.6

    # PMOS row
    set minj [string_of $p20 minj 0.0 $pitch 0.0 12]
    set minjg [string_of $p20 minjg 21.2 $pitch 0.0 6]
    set mt [string_of $p20 mt 32.8 $pitch 0.0 3]
    set mup [vmos $p4 mup 39.6 0.0]
    set mupb [vmos $p4 mupb 41.6 0.0]
    set mck [mos $pcap mck 49.0 -1.0]
    set mdd [vmos $p20 mdd 57.0 0.0]
    set mdn [vmos [mos_cell pfet 2 2 top] mdn 59.5 0.0]

    set y_ring [expr {[dict get $p20 l] / 2.0 + 0.145 + 1.2}]
    set y_tracks [expr {-$y_ring - 1.65}]
    set i 0
    foreach net {ub pc ct u st} {
        set y($net) [expr {$y_tracks - 0.8 * $i}]
        incr i
    }
    set y_up(ns) [expr {$y_ring + 1.6}]
    set y_up(ng) [expr {$y_up(ns) + 0.8}]
    set y_up(dn) [expr {$y_up(ng) + 0.8}]

    # vbat on the first unit of each string, the inverters' sources and MCK
    foreach t [list [lindex $minj 0] [lindex $minjg 0] [lindex $mt 0] $mup $mupb] {
        ear [dict get $t x] [dict get $t top] $y_ring
    }
    foreach side {left right} {
        bar metal2 [dict get $mck $side] -1.0 [dict get $mck $side] $y_ring
        via1 [dict get $mck $side] $y_ring
    }

    # string ends: ns and ng up, ct down
    foreach {t net} [list [lindex $minj end] ns [lindex $minjg end] ng] {
        via1 [dict get $t x] [dict get $t top]
        bar metal2 [dict get $t x] [dict get $t top] [dict get $t x] $y_up($net)
        via2 [dict get $t x] $y_up($net)
    }
    set t [lindex $mt end]
    via1 [dict get $t x] [dict get $t bottom]
    stub [dict get $t x] [dict get $t bottom] $y(ct)

    # gate bars: ub over both injectors, pc over MT
    set g_ub [dict get [lindex $minjg end] gate]
    bar metal1 -0.3 0.0 $g_ub 0.0 0.3
    via1 $g_ub 0.0
    stub $g_ub 0.0 $y(ub)
    set g_pc [dict get [lindex $mt end] gate]
    bar metal1 [expr {32.8 - 0.3}] 0.0 $g_pc 0.0 0.3
    via1 $g_pc 0.0
    stub $g_pc 0.0 $y(pc)

    # inverters: MUP st to u, MUPB u to ub, MCK's gate on u
    via1 [dict get $mup gate] 0.0
    stub [dict get $mup gate] 0.0 $y(st)
    via1 [dict get $mup x] [dict get $mup bottom]
    stub [dict get $mup x] [dict get $mup bottom] $y(u)
    via1 [dict get $mupb gate] 1.0
    stub [dict get $mupb gate] 1.0 $y(u)
    via1 [dict get $mupb x] [dict get $mupb bottom]
    stub [dict get $mupb x] [dict get $mupb bottom] $y(ub)
    set x_u [expr {[dict get $mck x] + 2.0}]
    bar metal2 [dict get $mck x] [dict get $mck gate_y] $x_u [dict get $mck gate_y]
    stub $x_u [dict get $mck gate_y] $y(u)

    # dn: MD a diode from vbat, MDN from vbat with its gate on ub
    foreach t [list $mdd $mdn] {
        ear [dict get $t x] [dict get $t bottom] [expr {-$y_ring}]
        via1 [dict get $t x] [dict get $t top]
        bar metal2 [dict get $t x] [dict get $t top] [dict get $t x] $y_up(dn)
        via2 [dict get $t x] $y_up(dn)
    }
    tie_gate $mdd top
    via1 [dict get $mdn gate] 0.0
    stub [dict get $mdn gate] 0.0 $y(ub)

    # n-tap ring and well
    set x1 -2.0
    set x2 62.0
    set ntap [ring mvnsubdiff mvnsubdiffcont [expr {$x1 - 0.205}] [expr {-$y_ring - 0.205}] \
                  [expr {$x2 + 0.205}] [expr {$y_ring + 0.205}] 1]
    rect nwell [expr {$x1 - 0.6}] [expr {-$y_ring - 0.6}] [expr {$x2 + 0.6}] [expr {$y_ring + 0.6}]

    # NMOS row
    set y_n -25.0
    set md [string_of $n8 md 0.0 $pitch $y_n 5]
    foreach t $md end {top bottom top bottom top} {
        tie_gate $t $end
    }
    set mun [vmos $n4 mun 10.0 $y_n]
    set mud [vmos $n4 mud 11.6 $y_n]
    set munb [vmos $n4 munb 14.4 $y_n]
    set mstc [mos $ncap mstc 23.5 [expr {$y_n - 1.0}]]
    strap [dict get $mun x] [dict get $mud x] [dict get $mun bottom] -1
    tie_gate $mud bottom

    set y_pring_top [expr {$y(st) - 1.3}]
    set y_pring_bottom [expr {$y_n - 1.0 - 5.0 - 0.9}]
    # vss: the diode string's foot, MUD, MUNB, MSTC's terminals
    foreach {t end} [list [lindex $md end] bottom $mud top $munb bottom] {
        ear [dict get $t x] [dict get $t $end] [expr {$end eq "top" ? $y_pring_top : $y_pring_bottom}]
    }
    foreach side {left right} {
        bar metal1 [dict get $mstc $side] [expr {$y_n - 1.0}] [dict get $mstc $side] $y_pring_bottom 0.3
    }

    # st: the string's top, MUN's and MSTC's gates; u: MUN's drain, MUNB's gate; ub: MUNB
    set t [lindex $md 0]
    via1 [dict get $t x] [dict get $t top]
    stub [dict get $t x] [dict get $t top] $y(st)
    via1 [dict get $mun gate] $y_n
    stub [dict get $mun gate] $y_n $y(st)
    stub [dict get $mstc x] [dict get $mstc gate_y] $y(st)
    via1 [dict get $mun x] [dict get $mun top]
    stub [dict get $mun x] [dict get $mun top] $y(u)
    via1 [dict get $munb gate] $y_n
    stub [dict get $munb gate] $y_n $y(u)
    via1 [dict get $munb x] [dict get $munb top]
    stub [dict get $munb x] [dict get $munb top] $y(ub)

    set ptap [ring mvpsubdiff mvpsubdiffcont [expr {$x1 - 0.205}] [expr {$y_pring_bottom - 0.205}] \
                  [expr {31.0 + 0.205}] [expr {$y_pring_top + 0.205}] 1]

    # tracks
    set xa [expr {$x1 - 1.5}]
    set xb [expr {$x2 + 1.5}]
    foreach net {ub pc ct u st} {track $xa $xb $y($net)}
    foreach net {ns ng dn} {track $xa $xb $y_up($net)}
    set pins [list vbat [list [dict get $ntap x1] [dict get $ntap y2]] vbat/top [list 45.0 [dict get $ntap y2]] \
                  vss [list [dict get $ptap x1] [dict get $ptap y1]]]
    foreach net {pc ct st} {lappend pins $net [list $xa $y($net)] $net/right [list $xb $y($net)]}
    foreach net {ns ng dn} {lappend pins $net [list $xa $y_up($net)] $net/right [list $xb $y_up($net)]}
    return [list well [list $xa [expr {$y_pring_bottom - 1.0}] $xb [expr {$y_up(dn) + 1.0}]] pins $pins]
}

# SCM stack: each stage in its own p-well tapped to s_k, the four p-wells in one deep n-well
proc qr_scm {} {
    # unit of the stack schematic
    set w 2
    set l 8
    set pitch 10.0
    set stage_pitch 10.6
    # M1 units (A) and M2 units (B) of stages 1 to 4, each kind centred on its row
    set plans {BABABAB ABBAABBA ABAABBAABA AABAABAAABAABAA}

    new_cell qr_scm
    set unit [mos_cell nfet $w $l top]
    set edge [expr {$l / 2.0 + 0.35 + 1.0}]
    set wells {}

    for {set k 1} {$k <= 4} {incr k} {
        set plan [lindex $plans $k-1]
        set n [string length $plan]
        set y [expr {($k - 1) * $stage_pitch}]
        set y_gate [expr {$y + $w / 2.0 + 0.275 + 0.8}]
        set y_chain [expr {$y - $w / 2.0 - 0.9}]
        set y_x [expr {$y_chain - 0.8}]
        set y_s [expr {$y_x - 0.8}]
        set x_end [expr {($n - 1) * $pitch + $edge}]

        # units, M1 chained left to right from x_k to s_k
        set chain {}
        for {set j 0} {$j < $n} {incr j} {
            set t [mos $unit m${k}_$j [expr {$j * $pitch}] $y]
            stub [dict get $t x] [dict get $t gate_y] $y_gate
            if {[string index $plan $j] eq "B"} {
                stub [dict get $t left] $y $y_x
                stub [dict get $t right] $y $y_gate
            } else {
                lappend chain $t
            }
        }
        stub [dict get [lindex $chain 0] left] $y $y_x
        for {set j 0} {$j < [llength $chain] - 1} {incr j} {
            set a [dict get [lindex $chain $j] right]
            set b [dict get [lindex $chain $j+1] left]
            stub $a $y $y_chain
            stub $b $y $y_chain
            track $a $b $y_chain
        }
        stub [dict get [lindex $chain end] right] $y $y_s

        # p-tap ring on s_k
        set x1 [expr {-$edge - 0.41}]
        set y1 [expr {$y_s - 0.8 - 0.41}]
        set x2 [expr {$x_end + 0.41}]
        set y2 [expr {$y_gate + 0.8 + 0.41}]
        set r [ring mvpsubdiff mvpsubdiffcont $x1 $y1 $x2 $y2]
        ring_tap [dict get $r x2] $y_s
        lappend wells [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]

        # tracks: gate to the pin column, x_k out to the link with the next stage
        set x_pin($k) [expr {$x1 - 1.6 - 0.8 * ($k - 1)}]
        set x_link($k) [expr {$x2 + 1.5}]
        track $x_pin($k) [expr {($n - 1) * $pitch + $l / 2.0 + 0.19}] $y_gate
        stub $x_pin($k) $y_gate $y_gate
        track [expr {-$l / 2.0 - 0.19}] $x_link($k) $y_x
        via2 $x_link($k) $y_x
        track [expr {-$l / 2.0 - 0.19}] [dict get $r x2] $y_s
        set y_pin($k) $y_gate
        set y_xnode($k) $y_x
        set y_snode($k) $y_s
        set x_tap($k) [dict get $r x2]
    }

    # stage links x_k = s_(k+1)
    for {set k 1} {$k < 4} {incr k} {
        stub $x_link($k) $y_xnode($k) $y_snode([expr {$k + 1}])
    }

    # deep n-well with its n-well ring on dn
    set px1 [lindex $wells 0]
    set py1 [lindex $wells 1]
    set px2 [lindex $wells 2]
    set py2 [lindex $wells 3]
    foreach {a b c d} $wells {
        set px1 [expr {min($px1, $a)}]
        set py1 [expr {min($py1, $b)}]
        set px2 [expr {max($px2, $c)}]
        set py2 [expr {max($py2, $d)}]
    }
    set dx1 [expr {$px1 - 2.2}]
    set dy1 [expr {$py1 - 2.2}]
    set dx2 [expr {max($px2, $x_link(4)) + 2.2}]
    set dy2 [expr {$py2 + 2.2}]
    rect dnwell $dx1 $dy1 $dx2 $dy2
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    foreach {a b c d} $wells {
        rect pwell $a $b $c $d
    }
    set r [ring mvnsubdiff mvnsubdiffcont [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}] \
               [expr {$dx2 - 0.4}] [expr {$dy2 - 0.4}] 1]

    # pins: gates and vptat at the top edge, bot at the bottom edge
    set top [expr {$dy2 + 1.5}]
    set bottom [expr {$dy1 - 1.5}]
    for {set k 1} {$k <= 4} {incr k} {
        bar metal2 $x_pin($k) $y_pin($k) $x_pin($k) $top
    }
    bar metal2 $x_link(4) $y_xnode(4) $x_link(4) $top
    bar metal2 $x_tap(1) $y_snode(1) $x_tap(1) $bottom
    pin dn metal1 [dict get $r x1] [dict get $r y1] 1
    for {set k 1} {$k <= 4} {incr k} {
        pin i$k metal2 $x_pin($k) $top [expr {$k + 1}]
    }
    pin bot metal2 $x_tap(1) $bottom 6
    pin vptat metal2 $x_link(4) $top 7

    set pins [list vptat [list $x_link(4) $top] bot [list $x_tap(1) $bottom] \
                  dn [list [expr {($dx1 + $dx2) / 2.0}] [expr {$dy2 - 0.605}]]]
    for {set k 1} {$k <= 4} {incr k} {
        lappend pins i$k [list $x_pin($k) $top]
    }
    set pwells {}
    foreach {a b c d} $wells net {bot xscm_x1 xscm_x2 xscm_x3} {
        lappend pwells [list $net [expr {($c - $a) * ($d - $b)}] [expr {2 * (($c - $a) + ($d - $b))}]]
    }
    return [list well [list [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] \
                           [expr {$dy2 + 0.4}]] pins $pins pwells $pwells]
}

# pnp array with Q1 (e1) amid the N units (en), the stack's QE (e) below them and a ring
# of dummies, all collectors, bases and dummy emitters on vss
proc qr_pnp {} {
    set n 24
    set pitch 6.7
    set side [expr {int(round(sqrt($n + 1)))}]
    if {$side * $side != $n + 1 || $side % 2 == 0} {
        error "qr_pnp: N + 1 = [expr {$n + 1}] is not the square of an odd number"
    }
    set columns [expr {$side + 2}]
    set rows [expr {$side + 3}]
    set c0 [expr {($side + 1) / 2}]
    set r0 [expr {2 + ($side - 1) / 2}]
    set width [expr {$columns * $pitch}]
    set height [expr {$rows * $pitch}]

    new_cell qr_pnp
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 scratch
    set def [instance list celldef scratch]
    select cell scratch
    delete
    select clear

    # cells, each base strapped to its collector
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$c * $pitch}]
            set y [expr {$r * $pitch}]
            getcell $def child 0 0 parent [on_grid $x]um [on_grid $y]um
            identify q_${c}_$r
            select clear
            rect locali [expr {$x + 0.5}] [expr {$y + 3.2}] [expr {$x + 1.1}] [expr {$y + 3.5}]
            set inner [expr {$c >= 1 && $c <= $side && $r >= 2 && $r <= $side + 1}]
            if {!$inner && !($c == $c0 && $r == 1)} {
                rect metal1 [expr {$x + 0.96}] [expr {$y + 3.2}] [expr {$x + 1.9}] [expr {$y + 3.5}]
                mcon [expr {$x + 1.125}] [expr {$y + 3.35}]
            }
        }
    }

    # collector rings merged across the cell edges, substrate ring round the array
    for {set c 1} {$c < $columns} {incr c} {
        set x [expr {$c * $pitch}]
        rect psubdiff [expr {$x - 0.2}] 0.13 [expr {$x + 0.2}] [expr {$height - 0.13}]
        rect locali [expr {$x - 0.2}] 0.13 [expr {$x + 0.2}] [expr {$height - 0.13}]
    }
    for {set r 1} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch}]
        rect psubdiff 0.13 [expr {$y - 0.2}] [expr {$width - 0.13}] [expr {$y + 0.2}]
        rect locali 0.13 [expr {$y - 0.2}] [expr {$width - 0.13}] [expr {$y + 0.2}]
    }
    set tap [ring psubdiff psubdiffcont -0.6 -0.6 [expr {$width + 0.6}] [expr {$height + 0.6}] 1]
    set o 0.395
    foreach {a b c d} [list -$o -$o 0.2 [expr {$height + $o}] \
                           [expr {$width - 0.2}] -$o [expr {$width + $o}] [expr {$height + $o}] \
                           -$o -$o [expr {$width + $o}] 0.2 \
                           -$o [expr {$height - 0.2}] [expr {$width + $o}] [expr {$height + $o}]] {
        rect psubdiff $a $b $c $d
        rect locali $a $b $c $d
    }

    # en: one m2 track a row into m3 spines over the side dummies, joined over the top row
    set x_left 3.35
    set x_right [expr {($columns - 1) * $pitch + 3.35}]
    for {set r 2} {$r <= $side + 1} {incr r} {
        set y [expr {$r * $pitch + 4.2}]
        for {set c 1} {$c <= $side} {incr c} {
            if {$c == $c0 && $r == $r0} continue
            via1 [expr {$c * $pitch + 3.35}] $y
        }
        if {$r == $r0} {
            bar metal2 $x_left $y [expr {($c0 - 1) * $pitch + 3.35}] $y 0.4
            bar metal2 [expr {($c0 + 1) * $pitch + 3.35}] $y $x_right $y 0.4
        } else {
            bar metal2 $x_left $y $x_right $y 0.4
        }
        via2 $x_left $y
        via2 $x_right $y
    }
    set y_top [expr {($rows - 1) * $pitch + 3.35}]
    bar metal3 $x_left [expr {2 * $pitch + 4.2}] $x_left $y_top 0.4
    bar metal3 $x_right [expr {2 * $pitch + 4.2}] $x_right $y_top 0.4
    track $x_left $x_right $y_top

    # e1 and e down the middle column to the bottom edge
    set x_e1 [expr {$c0 * $pitch + 2.6}]
    set x_e [expr {$c0 * $pitch + 4.1}]
    set bottom -1.5
    foreach {x row} [list $x_e1 $r0 $x_e 1] {
        set y [expr {$row * $pitch}]
        via1 $x [expr {$y + 3.35}]
        bar metal2 $x [expr {$y + 3.35}] $x [expr {$y + 2.3}]
        via2 $x [expr {$y + 2.3}]
        bar metal3 $x [expr {$y + 2.3}] $x $bottom 0.4
    }

    pin e metal3 $x_e $bottom 1
    pin e1 metal3 $x_e1 $bottom 2
    pin en metal3 [expr {$width / 2.0}] $y_top 3
    pin vss metal1 [dict get $tap x1] [dict get $tap y1] 4

    set pins [list e [list $x_e $bottom] e1 [list $x_e1 $bottom] \
                  en [list [expr {$width / 2.0}] $y_top] \
                  en/spine [list $x_right [expr {2 * $pitch + 4.2}]] \
                  vss [list [dict get $tap x1] [dict get $tap y1]] \
                  vss/ring [list [expr {$width - 2.0}] [dict get $tap y1]]]
    return [list well [list -0.6 -0.6 [expr {$width + 0.6}] [expr {$height + 0.6}]] pins $pins]
}

# blocks placed by the lower left corner of their outer well
proc shift {block dx dy} {
    set x1 [expr {[lindex [dict get $block well] 0] + $dx}]
    set y1 [expr {[lindex [dict get $block well] 1] + $dy}]
    set x2 [expr {[lindex [dict get $block well] 2] + $dx}]
    set y2 [expr {[lindex [dict get $block well] 3] + $dy}]
    set pins {}
    dict for {name at} [dict get $block pins] {
        lappend pins $name [list [expr {[lindex $at 0] + $dx}] [expr {[lindex $at 1] + $dy}]]
    }
    return [list well [list $x1 $y1 $x2 $y2] pins $pins]
}

proc place {cell block x y} {
    set dx [expr {$x - [lindex [dict get $block well] 0]}]
    set dy [expr {$y - [lindex [dict get $block well] 1]}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $dx]um [on_grid $dy]um
    identify x[string range $cell 3 end]
    select clear
    return [shift $block $dx $dy]
}

proc at {block name} {
    return [dict get $block pins $name]
}

# m2 between two m3 tracks, a via at each end
proc riser {x y1 y2} {
    via2 $x $y1
    bar metal2 $x $y1 $x $y2
    via2 $x $y2
}

# a track from a block's pin out to x, ending on a via
proc reach {pin x} {
    lassign $pin x0 y0
    track $x0 $x $y0
    via2 $x $y0
}

# core: the stack and the pnp array side by side at the bottom; above them the PMOS array at
# the left, the pair and the start-up in the middle and the en and db wells at the right;
# nets between them on m2 risers in two narrow buses
proc qr_core {scm pnp parray pair start gm} {
    new_cell qr_core
    set scm [place qr_scm $scm 0 0]
    set pnp [place qr_pnp $pnp 180.0 0]
    set parray [place qr_parray $parray 0 56.0]
    set pair [place qr_pair $pair 87.0 67.0]
    set start [place qr_start $start 87.0 120.0]
    set gm [place qr_gm $gm 178.0 65.6]
    set edge -2.5

    # mirror legs down onto the stack's gates
    foreach net {i1 i2 i3 i4} {
        lassign [at $scm $net] xs ys
        lassign [at $parray $net] xt yt
        track $xs $xt $yt
        stub $xs $ys $yt
    }

    # vptat and ib out at the left edge
    lassign [at $scm vptat] xs ys
    set y_vptat 50.0
    stub $xs $ys $y_vptat
    track $edge $xs $y_vptat
    lassign [at $parray ib] xt yt
    track $edge $xt $yt

    # bot: the stack's foot, the pnp's QE emitter and the iq leg under the blocks
    set y_bot -3.0
    set y_e1 -3.8
    set y_vss -5.0
    lassign [at $scm bot] xs ys
    stub $xs $ys $y_bot
    lassign [at $pnp e] xe ye
    via2 $xe $ye
    stub $xe $ye $y_bot
    track $xs $xe $y_bot
    set x_iq 162.0
    reach [at $parray iq/right] $x_iq
    bar metal2 $x_iq [lindex [at $parray iq/right] 1] $x_iq $y_bot
    via2 $x_iq $y_bot

    # e1: both source tracks of the pair, down the gap between the stack and the pnp to Q1
    set x_e1 170.0
    set x_join [expr {[lindex [at $pair e1/top] 0] - 3.1}]
    via2 $x_join [lindex [at $pair e1/top] 1]
    bar metal2 $x_join [lindex [at $pair e1/top] 1] $x_join [lindex [at $pair e1/bottom] 1]
    via2 $x_join [lindex [at $pair e1/bottom] 1]
    via2 $x_e1 [lindex [at $pair e1/bottom] 1]
    bar metal2 $x_e1 [lindex [at $pair e1/bottom] 1] $x_e1 $y_e1
    via2 $x_e1 $y_e1
    lassign [at $pnp e1] xq yq
    via2 $xq $yq
    stub $xq $yq $y_e1
    track $x_e1 $xq $y_e1

    # right bus: x, da, db, ng, ns, pg between the pair and the wells
    set i 0
    foreach net {x da db ng ns pg} {
        set xb($net) [expr {172.5 + 0.8 * $i}]
        incr i
    }
    set y_ng_over [expr {[lindex [dict get $pair well] 3] + 0.6}]
    set ends(x) [list [at $pair x/top] [at $pair x/bottom] [at $gm x/top] [at $gm x/mid]]
    set ends(da) [list [at $pair da] [at $gm da]]
    set ends(db) [list [at $pair db] [at $gm db]]
    set ends(ng) [list [at $parray ng/right] [at $gm ng] [at $start ng/right]]
    set ends(ns) [list [at $parray ns/right] [at $gm ns/mid] [at $start ns/right]]
    set ends(pg) [list [at $parray pg/right] [at $gm pg]]
    foreach net {x da db ng ns pg} {
        set lo 1e9
        set hi -1e9
        foreach pin $ends($net) {
            reach $pin $xb($net)
            set lo [expr {min($lo, [lindex $pin 1])}]
            set hi [expr {max($hi, [lindex $pin 1])}]
        }
        if {$net eq "ng"} {
            lassign [at $pair ng] xn yn
            stub $xn $yn $y_ng_over
            track $xn $xb(ng) $y_ng_over
            via2 $xb(ng) $y_ng_over
            set hi [expr {max($hi, $y_ng_over)}]
        }
        bar metal2 $xb($net) $lo $xb($net) $hi
    }

    # left bus: st, pc, ct between the PMOS array and the middle column
    lassign [at $parray st] xs ys
    set y_st [expr {$ys + 0.8}]
    via2 $xs $y_st
    bar metal2 $xs $ys $xs $y_st
    set i 0
    foreach net {st pc ct} {
        set xl($net) [expr {83.5 + 0.8 * $i}]
        incr i
    }
    track $xs $xl(st) $y_st
    set ends(st) [list [list $xl(st) $y_st] [at $start st]]
    set ends(pc) [list [at $parray pc/right] [at $pair pc/left] [at $start pc]]
    set ends(ct) [list [at $parray ct/right] [at $start ct]]
    foreach net {st pc ct} {
        set lo 1e9
        set hi -1e9
        foreach pin $ends($net) {
            reach $pin $xl($net)
            set lo [expr {min($lo, [lindex $pin 1])}]
            set hi [expr {max($hi, [lindex $pin 1])}]
        }
        bar metal2 $xl($net) $lo $xl($net) $hi
    }

    # en: the en well's two tracks at its right, down to the pnp's N units
    lassign [at $gm en/top/right] xg yg_top
    lassign [at $gm en/mid/right] xg yg_mid
    set y_en_over [expr {[lindex [dict get $pnp well] 3] + 1.2}]
    lassign [at $pnp en] xp yp
    via2 $xg $yg_top
    via2 $xg $yg_mid
    bar metal2 $xg $yg_top $xg $y_en_over
    via2 $xg $y_en_over
    track $xp $xg $y_en_over
    riser $xp $yp $y_en_over

    # vbat over the top, down onto each n-well ring
    set y_vbat [expr {[lindex [dict get $parray well] 3] + 2.0}]
    track $edge [lindex [dict get $gm well] 2] $y_vbat
    lassign [at $parray vbat] xr yr
    set drops [list [list [expr {$xr + 10.0}] $yr] [at $start vbat/top]]
    foreach drop $drops {
        lassign $drop xd yd
        via1 $xd $yd
        via2 $xd $y_vbat
        bar metal2 $xd $yd $xd $y_vbat
    }

    # dn from the start-up to both deep n-well rings: right over the bus to the en well's,
    # left and down the left bus, under the PMOS array to the stack's
    lassign [at $gm dnw] xd yd
    lassign [at $start dn/right] xs ys
    track $xs $xd $ys
    via2 $xd $ys
    bar metal2 $xd $yd $xd $ys
    via1 $xd $yd
    set xl(dn) 85.9
    set y_dn 53.0
    reach [at $start dn] $xl(dn)
    bar metal2 $xl(dn) $y_dn $xl(dn) [lindex [at $start dn] 1]
    via2 $xl(dn) $y_dn
    set xs 75.9
    set ys [lindex [at $scm dn] 1]
    track $xs $xl(dn) $y_dn
    via1 $xs $ys
    bar metal2 $xs $ys $xs $y_dn
    via2 $xs $y_dn

    # vss: the pnp's ring, the pair's and the start-up's rings, and a guard round the stack
    lassign [dict get $scm well] x1 y1 x2 y2
    set guard [ring psubdiff psubdiffcont [expr {$x1 - 1.91}] [expr {$y1 - 1.91}] \
                   [expr {$x2 + 1.91}] [expr {$y2 + 1.91}] 1]
    set y_bridge [expr {($y1 + $y2) / 2.0}]
    bar metal1 [dict get $guard x2] $y_bridge [lindex [at $pnp vss] 0] $y_bridge 1.0
    bar metal1 140.0 [dict get $guard y2] 140.0 [lindex [at $pair vss] 1] 0.5
    lassign [at $start vss] xs ys
    bar metal1 [expr {$xs + 1.0}] $ys [expr {$xs + 1.0}] [lindex [at $pair vss/top] 1] 0.5
    set x_vss [expr {[lindex [dict get $pnp well] 0] + 30.0}]
    set y_ring [lindex [at $pnp vss/ring] 1]
    via1 $x_vss $y_ring
    stub $x_vss $y_ring $y_vss
    track $edge $x_vss $y_vss

    # ports at the left edge, labels on the internal nets
    pin vbat metal3 $edge $y_vbat 1
    pin vss metal3 $edge $y_vss 2
    pin vptat metal3 $edge $y_vptat 3
    pin ib metal3 $edge [lindex [at $parray ib] 1] 4
    foreach net {pg pc ng ns} {
        lassign [at $parray $net] xt yt
        name_at $net metal3 [expr {$xt + 1.0}] $yt
    }
    foreach net {i1 i2 i3 i4} {
        lassign [at $parray $net] xt yt
        name_at $net metal3 [expr {$xt + 1.0}] $yt
    }
    name_at e1 metal3 [expr {$x_e1 + 1.0}] $y_e1
    name_at dn metal3 [expr {$xl(dn) - 1.0}] $y_dn
    name_at en metal3 [expr {$xp + 1.0}] $y_en_over
    name_at bot metal3 [expr {$x_iq - 1.0}] $y_bot
}

# A Tcl error must fail the batch run, which otherwise ends with status 0. Only the cells
# drawn here are saved: writeall would also write the kit's pnp cell back into the PDK.
set devices {}
set cells {qr_scm qr_pnp qr_parray qr_pair qr_start qr_gm}
if {[catch {
    set blocks {}
    foreach cell $cells {
        lappend blocks [$cell]
        gds write $cell.gds
    }
    qr_core {*}$blocks
    gds write qr_core.gds

    # p-well islands in the deep n-wells: net, area (um2), perimeter (um)
    set out [open qr_core.wells w]
    puts $out "dnwell dn"
    foreach block $blocks {
        if {![dict exists $block pwells]} continue
        foreach island [dict get $block pwells] {
            lassign $island net area perimeter
            puts $out [format "pwell %s %.2f %.2f" $net $area $perimeter]
        }
    }
    close $out
    foreach cell [list {*}$devices {*}$cells qr_core] {
        load $cell
        save $cell
    }
} message]} {
    puts stderr "qr_core.tcl: $message"
    exit 1
}
quit -noprompt
