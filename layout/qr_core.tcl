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

# kit transistors
# With one gate contact the generator centres the device on its box, so the diffusion sits
# off the cell origin by shift, and the contact centre lies gate beyond the diffusion edge.
set mos_offsets {nfet {gate 0.275 shift 0.155} pfet {gate 0.32 shift 0.18}}

proc mos_cell {type w l contact} {
    global devices
    if {$contact eq "top"} {set c {topc 1 botc 0}} else {set c {topc 0 botc 1}}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 scratch w $w l $l nf 1 guard 0 {*}$c
    set def [instance list celldef scratch]
    lappend devices $def
    select cell scratch
    delete
    select clear
    return [list def $def type $type w $w l $l contact $contact]
}

# place a unit by the centre of its diffusion, with via1 pads on its terminals
proc mos {unit name x y} {
    global mos_offsets
    set type [dict get $unit type]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set shift [dict get $mos_offsets $type shift]
    set gate [dict get $mos_offsets $type gate]
    if {[dict get $unit contact] eq "top"} {
        set origin_y [expr {$y + $shift}]
        set gate_y [expr {$y + $w / 2.0 + $gate}]
    } else {
        set origin_y [expr {$y - $shift}]
        set gate_y [expr {$y - $w / 2.0 - $gate}]
    }
    getcell [dict get $unit def] child 0 0 parent [on_grid $x]um [on_grid $origin_y]um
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

# rows of kit transistors routed on m3 tracks to m2 bus columns at the right
# A device is {type w l name left gate right}; a net shared by the right terminal of one
# device and the left of the next only is joined in m2 between them, any other net gets a
# track under each row that uses it and a bus column. A region is {kind bulk rows}, kind
# n (n-well on vbat), p (substrate) or dp (p-well in the deep n-well), a row a device list.
proc unit_of {type w l} {
    global units
    set key $type/$w/$l
    if {![info exists units($key)]} {
        set units($key) [mos_cell $type $w $l top]
    }
    return $units($key)
}

# width of a row of devices placed gap apart
proc row_width {row gap} {
    set x 0.0
    set prev 0.0
    foreach d $row {
        set l [lindex $d 2]
        set x [expr {$x + $prev + $gap + $l / 2.0}]
        set prev [expr {$l / 2.0}]
    }
    return [expr {$x + $prev}]
}

proc block {cell regions dnw_bulk} {
    global mos_offsets
    new_cell $cell
    set gap 2.0

    # net use across the block: local m2 links and global nets
    array set count {}
    foreach region $regions {
        lassign $region kind bulk rows
        set count($bulk) [expr {[info exists count($bulk)] ? $count($bulk) + 2 : 2}]
        foreach row $rows {
            foreach d $row {
                foreach net [lrange $d 4 6] {
                    set count($net) [expr {[info exists count($net)] ? $count($net) + 1 : 1}]
                }
            }
        }
    }
    if {$dnw_bulk ne ""} {set count($dnw_bulk) 99}
    # a net of two uses is a link only where they are neighbours in one row
    array set link {}
    foreach region $regions {
        foreach row [lindex $region 2] {
            for {set j 0} {$j < [llength $row] - 1} {incr j} {
                set net [lindex $row $j 6]
                if {$net eq [lindex $row $j+1 4]} {set link($net) 1}
            }
        }
    }

    # x of every row from the widest one, bus columns after it
    set xmax 0.0
    foreach region $regions {
        foreach row [lindex $region 2] {
            set xmax [expr {max($xmax, [row_width $row $gap])}]
        }
    }
    set globals {}
    foreach net [lsort [array names count]] {
        if {$count($net) != 2 || ![info exists link($net)] || $net in {vbat vss}} {lappend globals $net}
    }
    set x_ring2 [expr {$xmax + 2.5}]
    set i 0
    foreach net $globals {
        set x_bus($net) [expr {$x_ring2 + 3.0 + 0.8 * $i}]
        set y_lo($net) 1e9
        set y_hi($net) -1e9
        incr i
    }

    # rows top down
    set y_top 0.0
    set wells {}
    foreach region $regions {
        lassign $region kind bulk rows
        # each region's ring as narrow as its own rows: a small p-well couples less of vbat in
        set region_xmax 0.0
        foreach row $rows {
            set region_xmax [expr {max($region_xmax, [row_width $row $gap])}]
        }
        set x_region2 [expr {$region_xmax + 2.5}]
        set y_region_top $y_top
        set strips {}
        set first 1
        foreach row $rows {
            set wmax 0.0
            foreach d $row {set wmax [expr {max($wmax, [lindex $d 1])}]}
            lappend strips [expr {$y_top - 0.6}]
            set y [expr {$y_top - 2.2 - $wmax / 2.0}]
            set x 0.0
            set prev 0.0
            set placed {}
            foreach d $row {
                lassign $d type w l name left gate right
                set x [expr {$x + $prev + $gap + $l / 2.0}]
                set prev [expr {$l / 2.0}]
                set t [mos [unit_of $type $w $l] $name $x $y]
                lappend placed [list $t $left $gate $right]
            }
            # tracks of the row's global nets, the region's bulk on its first row
            set row_nets {}
            if {$first} {lappend row_nets $bulk}
            foreach p $placed {
                foreach net [lrange $p 1 3] {
                    if {$net in $globals && $net ni $row_nets} {lappend row_nets $net}
                }
            }
            # a tall row gets a second strip right under its diffusion
            set drop 1.0
            if {$wmax >= 10} {
                lappend strips [expr {$y - $wmax / 2.0 - 1.2}]
                set drop 2.2
            }
            set k 0
            foreach net $row_nets {
                set y_track($net) [expr {$y - $wmax / 2.0 - $drop - 0.8 * $k}]
                set x_from($net) [expr {$x_region2 - 0.5}]
                incr k
            }
            # links, stubs, tracks
            set n [llength $placed]
            for {set j 0} {$j < $n} {incr j} {
                lassign [lindex $placed $j] t left gate right
                foreach {net px py} [list $left [dict get $t left] $y \
                                         $gate [dict get $t x] [dict get $t gate_y] \
                                         $right [dict get $t right] $y] {
                    if {$net in $globals} {
                        stub $px $py $y_track($net)
                        set x_from($net) [expr {min($x_from($net), $px)}]
                    }
                }
                if {$j < $n - 1 && $right ni $globals} {
                    set u [lindex [lindex $placed $j+1] 0]
                    bar metal2 [dict get $t right] $y [dict get $u left] $y
                }
            }
            foreach net $row_nets {
                track $x_from($net) $x_bus($net) $y_track($net)
                via2 $x_bus($net) $y_track($net)
                set y_lo($net) [expr {min($y_lo($net), $y_track($net))}]
                set y_hi($net) [expr {max($y_hi($net), $y_track($net))}]
            }
            if {$first} {set y_bulk_track $y_track($bulk)}
            set first 0
            set y_top [expr {$y - $wmax / 2.0 - $drop - 0.8 * $k - 0.6}]
        }
        # tap ring of the region on its bulk, and its well
        set x1 -1.2
        set y1 [expr {$y_top - 0.41}]
        set y2 [expr {$y_region_top + 0.41}]
        set x2 $x_region2
        if {$kind eq "n"} {set diff mvnsubdiff; set cont mvnsubdiffcont} else {set diff mvpsubdiff; set cont mvpsubdiffcont}
        # a tap strip over every row but the first keeps each diffusion within 15 um of a tap
        foreach ys [lrange $strips 1 end] {
            bar $diff [expr {$x1 + 0.205}] $ys [expr {$x2 - 0.205}] $ys 0.41
            bar locali [expr {$x1 + 0.205}] $ys [expr {$x2 - 0.205}] $ys 0.17
            bar $cont [expr {$x1 + 0.6}] $ys [expr {$x2 - 0.6}] $ys 0.17
        }
        if {$kind eq "n"} {
            set r [ring mvnsubdiff mvnsubdiffcont $x1 $y1 $x2 $y2 1]
            rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
        } else {
            set r [ring mvpsubdiff mvpsubdiffcont $x1 $y1 $x2 $y2]
        }
        if {$kind eq "dp"} {
            lappend wells [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
        }
        ring_tap [dict get $r x2] $y_bulk_track
        set next [lindex $regions [expr {[lsearch -exact $regions $region] + 1}] 0]
        set y_top [expr {$y1 - (($kind eq "n" || ($next eq "dp" && $kind ne "dp")) ? 7.0 : 3.0)}]
    }

    # deep n-well round the p-wells, its n-well ring on the given bulk
    if {[llength $wells]} {
        set px1 1e9; set py1 1e9; set px2 -1e9; set py2 -1e9
        foreach {a b c d} $wells {
            set px1 [expr {min($px1, $a)}]; set py1 [expr {min($py1, $b)}]
            set px2 [expr {max($px2, $c)}]; set py2 [expr {max($py2, $d)}]
        }
        set dx1 [expr {$px1 - 2.2}]; set dy1 [expr {$py1 - 2.2}]
        set dx2 [expr {$px2 + 2.2}]; set dy2 [expr {$py2 + 2.2}]
        rect dnwell $dx1 $dy1 $dx2 $dy2
        rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
        foreach {a b c d} $wells {rect pwell $a $b $c $d}
        set r [ring mvnsubdiff mvnsubdiffcont [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}] \
                   [expr {$dx2 - 0.4}] [expr {$dy2 - 0.4}] 1]
        set y_dnw [expr {$dy2 - 1.2}]
        track [dict get $r x2] $x_bus($dnw_bulk) $y_dnw
        ring_tap [dict get $r x2] $y_dnw
        via2 $x_bus($dnw_bulk) $y_dnw
        set y_lo($dnw_bulk) [expr {min($y_lo($dnw_bulk), $y_dnw)}]
        set y_hi($dnw_bulk) [expr {max($y_hi($dnw_bulk), $y_dnw)}]
        set y_top [expr {min($y_top, $dy1 - 1.0)}]
    }

    # bus columns over the whole height, ports at either end (NET at the top, NET/bottom)
    set pins {}
    set top 3.0
    set bottom [expr {$y_top - 1.0}]
    foreach net $globals {
        if {$y_lo($net) > $y_hi($net)} continue
        bar metal2 $x_bus($net) $bottom $x_bus($net) $top
        lappend pins $net [list $x_bus($net) $top] $net/bottom [list $x_bus($net) $bottom]
    }
    set x_right [expr {$x_bus([lindex $globals end]) + 1.0}]
    return [list well [list -5.0 [expr {$bottom - 1.0}] $x_right [expr {$top + 1.0}]] pins $pins]
}

proc chain {type w l prefix from gate to n {sep _}} {
    set out {}
    set a $from
    for {set j 1} {$j <= $n} {incr j} {
        set b [expr {$j == $n ? $to : "${prefix}_n$j"}]
        lappend out [list $type $w $l ${prefix}${sep}$j $a $gate $b]
        set a $b
    }
    return $out
}

proc unit_branch {tag out} {
    set r [chain pfet 2 20 mp$tag vbat pg c$tag 4]
    lappend r [list pfet 8 4 mk$tag c$tag pc $out]
    return $r
}

proc qr_igen {} {
    set p1 [concat [unit_branch a1 ng] [unit_branch a2 ng]]
    set p2 [concat [unit_branch a3 ng] [unit_branch b pg]]
    set p3 [concat [unit_branch c ns] [chain pfet 0.5 20 mt vbat pc ct 3] [list {pfet 8 4 mkt ct pc pc}]]
    set n1 {{nfet 20 20 ma1 da ng e1} {nfet 20 20 mb db ng x} {nfet 20 20 ma2 da ng e1} \
                {nfet 20 20 ms pc ng e1} {nfet 20 20 ma3 da ng e1}}
    set c1 {{nfet 10 2 mac1 da ns ng} {nfet 10 2 mac2 da ns ng} {nfet 10 2 mbc db ns pg} {nfet 10 2 mac3 da ns ng}}
    set s1 [chain nfet 4 20 m1g1 x ns en 9]
    set s2 [concat [list {nfet 4 20 m2g x ns ns}] [chain nfet 4 20 m1g2 x ns en 9]]

    # start-up
    set p4 [concat [chain pfet 0.5 20 msn vbat pg st 8 ""] \
                [list {pfet 0.5 4 mup vbat st u} {pfet 0.5 4 mupb vbat u ub}]]
    set p5 [chain pfet 0.5 20 minj vbat ub ns 12 ""]
    set p6 [concat [chain pfet 0.5 20 minjg vbat ub ng 6 ""] [list {pfet 10 10 mck vbat u vbat}]]
    set n2 [list {nfet 0.5 8 md1 st st sd1} {nfet 0.5 8 md2 sd1 sd1 sd2} {nfet 0.5 8 md3 sd2 sd2 sd3} \
                {nfet 0.5 8 md4 sd3 sd3 sd4} {nfet 0.5 8 md5 sd4 sd4 vss} {nfet 10 10 mstc vss st vss} \
                {nfet 0.5 4 mun u st ud} {nfet 0.5 4 mud ud ud vss} {nfet 0.5 4 munb ub u vss}]

    set regions [list [list n vbat [list $p1 $p2 $p3 $p4 $p5 $p6]] \
                     [list p vss [list $n1 $n2]] \
                     [list dp db [list $c1]] \
                     [list dp en [list $s1 $s2]]]
    set b [block qr_igen $regions vbat]
    set i 1
    foreach net {vbat vss pg pc e1 en} {
        lassign [dict get $b pins $net] x y
        pin $net metal2 $x $y $i
        incr i
    }
    return $b
}

# cascoded PMOS mirror: six legs of the generator's unit in two rows, a dummy at each row end
proc qr_mirror {} {
    set dummy {pfet 2 20 md vbat vbat vbat}
    set r1 [list [lreplace $dummy 3 3 mdl1]]
    set r2 [list [lreplace $dummy 3 3 mdl2]]
    foreach leg {i1 i2 i3} {set r1 [concat $r1 [unit_branch $leg $leg]]}
    foreach leg {ib iq i4} {set r2 [concat $r2 [unit_branch $leg $leg]]}
    lappend r1 [lreplace $dummy 3 3 mdr1]
    lappend r2 [lreplace $dummy 3 3 mdr2]
    set b [block qr_mirror [list [list n vbat [list $r1 $r2]]] ""]
    set i 1
    set pins [dict get $b pins]
    foreach net {vbat pg pc i1 i2 i3 i4 iq ib} {
        lassign [dict get $pins $net/bottom] x y
        pin $net metal2 $x $y $i
        dict set pins $net [list $x $y]
        dict set pins $net/top [dict get [dict get $b pins] $net]
        incr i
    }
    return [list well [dict get $b well] pins $pins]
}

# SCM stack: each stage in its own p-well tapped to s_k, the four p-wells in one deep n-well
proc qr_scm {} {
    # unit of the stack schematic
    set w 2
    set l 8
    set pitch 10.0
    set stage_pitch 10.6
    # M1 units (A) and M2 units (B) of stages 1 to 4, each kind centred on its row
    set plans {BABABAB ABBAABBA ABAABBAABA AABAABAABAABAA}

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

    # deep n-well with its n-well ring on vbat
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
    pin vbat metal1 [dict get $r x1] [dict get $r y1] 1
    for {set k 1} {$k <= 4} {incr k} {
        pin i$k metal2 $x_pin($k) $top [expr {$k + 1}]
    }
    pin bot metal2 $x_tap(1) $bottom 6
    pin vptat metal2 $x_link(4) $top 7

    set pins [list vptat [list $x_link(4) $top] bot [list $x_tap(1) $bottom] \
                  vbat [list [expr {($dx1 + $dx2) / 2.0}] [expr {$dy2 - 0.605}]]]
    for {set k 1} {$k <= 4} {incr k} {
        lappend pins i$k [list $x_pin($k) $top]
    }
    return [list well [list [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] \
                           [expr {$dy2 + 0.4}]] pins $pins]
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

# core: stack and pnp side by side, the mirror above them over a routing channel, the
# generator at the right; pg, pc and vbat run over the top, e1, en and vss under the blocks
proc qr_core {scm mirror pnp igen} {
    set track_pitch 1.6
    new_cell qr_core
    set scm [place qr_scm $scm 0 0]
    set x_pnp [expr {[lindex [dict get $scm well] 2] + 9.0}]
    set pnp [place qr_pnp $pnp $x_pnp 0]

    # substrate rings round the wells, joined to the pnp's ring
    lassign [dict get $scm well] x1 y1 x2 y2
    set guard [ring psubdiff psubdiffcont [expr {$x1 - 1.91}] [expr {$y1 - 1.91}] \
                   [expr {$x2 + 1.91}] [expr {$y2 + 1.91}] 1]
    set y_bridge [expr {($y1 + $y2) / 2.0}]
    bar metal1 [dict get $guard x2] $y_bridge [lindex [at $pnp vss] 0] $y_bridge 1.0

    # channel tracks, bottom up
    # iq is the lowest track because it leaves the channel downwards in m3.
    set nets {iq vptat i4 i3 i2 i1 ib vbat}
    set y_channel [expr {max($y2, [lindex [dict get $pnp well] 3]) + 3.0}]
    set i 0
    foreach net $nets {
        set y_net($net) [expr {$y_channel + $track_pitch * $i}]
        incr i
    }
    set y_mirror [expr {max($y_net(vbat) + 4.0, [lindex [dict get $pnp well] 3] + 4.0)}]
    set mirror [place qr_mirror $mirror 0 $y_mirror]
    lassign [dict get $mirror well] mx1 my1 mx2 my2
    set ring_mirror [ring psubdiff psubdiffcont [expr {$mx1 - 1.91}] [expr {$my1 - 1.91}] \
                         [expr {$mx2 + 1.91}] [expr {$my2 + 1.91}] 1]
    bar metal1 [dict get $guard x1] [dict get $guard y2] \
        [dict get $ring_mirror x1] [dict get $ring_mirror y1] 1.0

    # mirror legs down, stack gates and vptat up, both onto the channel
    set x_left [expr {[dict get $guard x1] - 3.0}]
    set x_gap [expr {$x2 + 5.0}]
    foreach net {i1 i2 i3 i4} {
        lassign [at $mirror $net] xm ym
        lassign [at $scm $net] xs ys
        stub $xm $ym $y_net($net)
        stub $xs $ys $y_net($net)
        track $xs $xm $y_net($net)
    }
    lassign [at $scm vptat] xs ys
    stub $xs $ys $y_net(vptat)
    track $x_left $xs $y_net(vptat)
    lassign [at $mirror ib] xm ym
    stub $xm $ym $y_net(ib)
    track $x_left $xm $y_net(ib)

    # vbat from ring to ring over the channel
    lassign [at $scm vbat] xs ys
    lassign [at $mirror vbat] xm ym
    via1 $xs $ys
    stub $xs $ys $y_net(vbat)
    via1 $xm $ym
    stub $xm $ym $y_net(vbat)
    set x_vbat [expr {min($xs, $xm)}]
    track $x_vbat [expr {max($xs, $xm)}] $y_net(vbat)

    # bot: stack bottom, pnp emitter e and the mirror's iq leg, under the blocks
    set y_bot [expr {[lindex [at $pnp e] 1] - 1.5}]
    lassign [at $scm bot] x_bot ys
    stub $x_bot $ys $y_bot
    lassign [at $pnp e] xe ye
    bar metal3 $xe $ye $xe $y_bot 0.4
    track $x_bot $xe $y_bot
    lassign [at $mirror iq] xm ym
    stub $xm $ym $y_net(iq)
    track $xm $x_gap $y_net(iq)
    bar metal3 $x_gap $y_net(iq) $x_gap $y_bot 0.4

    # labels
    pin vbat metal3 [expr {$x_vbat + 1.0}] $y_net(vbat) 1
    pin vss metal1 [expr {([dict get $guard x2] + [lindex [at $pnp vss] 0]) / 2.0}] $y_bridge 2
    pin vptat metal3 $x_left $y_net(vptat) 3
    pin ib metal3 $x_left $y_net(ib) 4
    # generator right of the mirror and the pnp, bottom aligned with the stack
    lassign [dict get $mirror well] mx1 my1 mx2 my2
    set x_igen [expr {max($mx2, [lindex [dict get $pnp well] 2]) + 12.0}]
    set igen [place qr_igen $igen $x_igen 0]
    lassign [dict get $igen well] gx1 gy1 gx2 gy2

    # over the top: pg, pc and vbat from the mirror's bus tops to the generator's
    set y_over [expr {max($my2, $gy2) + 2.0}]
    set i 0
    foreach net {pg pc vbat} {
        set y [expr {$y_over + $track_pitch * $i}]
        lassign [at $mirror $net/top] xm ym
        lassign [at $igen $net] xg yg
        stub $xm $ym $y
        stub $xg $yg $y
        track $xm $xg $y
        set y_top($net) $y
        set x_top($net) $xm
        incr i
    }

    # under the blocks: e1 and en from the pnp, vss from its substrate ring
    set y_e1 [expr {$y_bot - $track_pitch}]
    set y_en [expr {$y_e1 - $track_pitch}]
    lassign [at $pnp e1] xp yp
    via2 $xp $yp
    bar metal2 $xp $yp $xp $y_e1
    via2 $xp $y_e1
    lassign [at $pnp en/spine] xp yp
    via2 $xp $yp
    bar metal2 $xp $yp $xp $y_en
    via2 $xp $y_en
    set x_e1 [lindex [at $pnp e1] 0]
    foreach {net y x_from} [list e1 $y_e1 $x_e1 en $y_en $xp] {
        lassign [at $igen $net/bottom] xg yg
        track $x_from $xg $y
        bar metal2 $xg $y $xg $yg
        via2 $xg $y
    }
    lassign [at $pnp vss/ring] xr yr
    via1 $xr $yr
    via2 $xr $yr
    lassign [at $igen vss/bottom] xg yg
    track $xr $xg $yr
    bar metal2 $xg $yr $xg $yg
    via2 $xg $yr

    # labels
    name_at pg metal3 [expr {$x_top(pg) + 1.0}] $y_top(pg)
    name_at pc metal3 [expr {$x_top(pc) + 1.0}] $y_top(pc)
    name_at e1 metal3 [expr {$x_e1 + 1.0}] $y_e1
    name_at en metal3 [expr {$xp + 1.0}] $y_en
    foreach net {i1 i2 i3 i4} {
        name_at $net metal3 [expr {[lindex [at $scm $net] 0] + 1.0}] $y_net($net)
    }
    name_at bot metal3 [expr {$x_bot + 1.0}] $y_bot
}

# A Tcl error must fail the batch run, which otherwise ends with status 0. Only the cells
# drawn here are saved: writeall would also write the kit's pnp cell back into the PDK.
set devices {}
if {[catch {
    set blocks {}
    foreach cell {qr_scm qr_mirror qr_pnp qr_igen} {
        lappend blocks [$cell]
        gds write $cell.gds
    }
    qr_core {*}$blocks
    gds write qr_core.gds
    foreach cell [list {*}$devices qr_scm qr_mirror qr_pnp qr_igen qr_core] {
        load $cell
        save $cell
    }
} message]} {
    puts stderr "qr_core.tcl: $message"
    exit 1
}
quit -noprompt
