# SIZES
# Resistor w and l, tail fingers of 4 um at l = 0.5 um, emitters per device
array set size {
    latch_load_w 2  latch_load_l 1.66  latch_tail 10  latch_nx 1  latch_keep_l 4.35
    shift_w 8       shift_l 0.51
    tap_load_w 4    tap_load_l 2.82    tap_tail 15    tap_nx 2    tap_keep_l 2.05
    tap_degen_w 8   tap_degen_l 1.74
    main_load_w 4   main_load_l 1.28   main_tail 30   main_nx 2   main_keep_l 1.3
    main_degen_w 8  main_degen_l 0.51  main_emitters 20
    buffer_load_w 4 buffer_load_l 1.58 buffer_tail 25 buffer_nx 2
    follower_nx 2   drop_w 6           drop_l 5.14    sink_tail 33
    finger_w 4      tail_l 0.5         keep_w 1
}

# ROWS
# Every cell shares these heights, so cells abut into one row with continuous rails and tracks.
array set row {
    vss_bottom 0    vss_top 3.0     tap_bottom 1.0  tap_top 2.0
    tail 4.6        low 7.6         vbn 9.2         high 10.8
    degen 14.7      lower 15.1      side 20.0       second 24.9
    second_low 27.8 jog 31.8       upper 34.4
    qn 39.3         qp 40.9         load_bottom 42.0 shift 45.8
    vcc_bottom 45.5 vcc 46.5        vcc_top 48.5    top 49.0
}
set track_width 0.3
set signal_width 0.4
set pitch 7.1
set main_gap 14.0

set build [file join [file dirname [file dirname [file normalize [info script]]]] build layout]

# DRAWING HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc metal {level} {
    return [lindex {- m1 m2 m3 m4 m5 metal6} $level]
}

# Stacked vias from metal level low to high, each with 0.05 um of metal around it
proc via {x y low high {width 0.4} {height 0.4}} {
    for {set level $low} {$level < $high} {incr level} {
        set w $width
        set h $height
        if {$level == 5} {
            set w [expr {max($w, 1.0)}]
            set h [expr {max($h, 1.0)}]
        }
        foreach layer [list [metal $level] [metal [expr {$level + 1}]]] {
            set grow [expr {$layer eq "metal6" ? 0.4 : 0.05}]
            rect $layer [expr {$x - $w / 2 - $grow}] [expr {$y - $h / 2 - $grow}] \
                [expr {$x + $w / 2 + $grow}] [expr {$y + $h / 2 + $grow}]
        }
        rect via$level [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    label $name c $layer
}

proc track_pin {name track x1 x2 {layer m4}} {
    global row track_width
    pin $name $layer $x1 [expr {$row($track) - $track_width / 2}] $x2 [expr {$row($track) + $track_width / 2}]
}

# A pin at the top edge, recorded for the routing above the cells
proc top_pin {cell name x {layer m3}} {
    global row top_pins pin_layer signal_width
    set half [expr {$signal_width / 2}]
    pin $name $layer [expr {$x - $half}] [expr {$row(top) - 0.6}] [expr {$x + $half}] $row(top)
    set top_pins($cell,$name) $x
    set pin_layer($cell,$name) $layer
}

proc place {cell name x y {orientation {}}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$orientation eq {}} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify $name
}

# One generated cell for each parameter set
proc generated {device args} {
    global made
    set key "$device $args"
    if {![info exists made($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device scratch {*}$args
        set made($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $made($key)
}

# DEVICES
# An npn is placed by its emitter centre. Its collector bar is above and its base bar below,
# 0.925 um to each side of the centre for each emitter.
proc npn {name nx x y {orientation {}}} {
    if {$nx == 1} {
        place npn13G2 $name $x $y $orientation
    } else {
        place npn13G2_nx$nx $name [expr {$x - 0.925 * ($nx - 1)}] $y $orientation
    }
}

proc npn_half {nx} {
    return [expr {0.925 * $nx}]
}

proc npn_extent {nx} {
    return [expr {3.35 + 0.925 * ($nx - 1)}]
}

proc rppd {name w l x y {orientation {}}} {
    place [generated rppd w $w l $l bar 0 guard 0] $name $x $y $orientation
}

# Resistor terminals: bottom metal1 and top metal2, relative to the body centre
proc rppd_bottom {l} {
    return [expr {-$l / 2.0 - 0.24}]
}

proc rppd_top {l} {
    return [expr {$l / 2.0 + 0.24}]
}

# An nmos with its drains joined on metal3 over the device, its sources taken down to the
# substrate tap bar, and its gates joined on the generator's bar. Metal3 jumpers at both ends
# take the gates over the low clock track to vbn.
proc tail {name fingers x} {
    global size row
    set w $size(finger_w)
    set y $row(tail)
    place [generated sg13_lv_nmos w $w l $size(tail_l) nf $fingers guard 0 botc 0 conn_gates 1 viagate 0] $name $x $y
    set half [expr {$fingers * 0.44}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xk [expr {$x - $half + 0.88 * $k}]
        if {$k % 2 == 0} {
            rect via2 [expr {$xk - 0.1}] [expr {$y - 1.0}] [expr {$xk + 0.1}] [expr {$y + 1.0}]
        } else {
            vwire m1 $xk [expr {($row(tap_bottom) + $row(tap_top)) / 2}] [expr {$y - 1.9}] 0.3
        }
    }
    rect m3 [expr {$x - $half - 0.15}] [expr {$y - 1.2}] [expr {$x + $half + 0.15}] [expr {$y + 1.2}]
    foreach sign {-1 1} {
        set xg [expr {$x + $sign * ($half - 0.3)}]
        set yg [expr {$y + 2.4}]
        rect m1 [expr {$xg - 0.3}] [expr {$y + 2.1}] [expr {$xg + 0.3}] [expr {$yg + 0.25}]
        via $xg $yg 1 3 0.3 0.3
        vwire m3 $xg $yg $row(vbn) 0.4
        via $xg $row(vbn) 2 3 0.3 0.3
    }
}

# CELL FRAME
# Tap bar, rails and the vbn and clock tracks across the whole cell width
proc frame {width {twist {}}} {
    global row track_width
    rect ptap 0.3 $row(tap_bottom) [expr {$width - 0.3}] $row(tap_top)
    rect ptapc 0.5 [expr {$row(tap_bottom) + 0.1}] [expr {$width - 0.5}] [expr {$row(tap_top) - 0.1}]
    rect metal6 0 $row(vss_bottom) $width $row(vss_top)
    rect metal6 0 $row(vcc_bottom) $width $row(vcc_top)
    for {set x 2.0} {$x < $width - 1.5} {set x [expr {$x + 6.0}]} {
        via $x [expr {($row(tap_bottom) + $row(tap_top)) / 2}] 1 6 0.6 0.6
    }
    hwire m2 0 $width $row(vbn) $track_width
    if {$twist eq {}} {
        foreach track {low high} {
            hwire m4 0 $width $row($track) $track_width
        }
        return
    }

    # The two clocks change rows at the twist, so each has the same neighbours over the row.
    # One crosses on metal5 and the other on TopMetal1. The low rows reach 1.5 um from the
    # twist, where the main mux takes its clock on each side.
    set x $twist
    hwire m4 0 [expr {$x - 1.5}] $row(low) $track_width
    via [expr {$x - 2.6}] $row(low) 4 5 0.3 0.3
    vwire m5 [expr {$x - 2.6}] $row(low) $row(high) $track_width
    hwire m5 [expr {$x - 2.6}] [expr {$x + 2.6}] $row(high) $track_width
    via [expr {$x + 2.6}] $row(high) 4 5 0.3 0.3
    hwire m4 [expr {$x + 2.4}] $width $row(high) $track_width

    hwire m4 0 [expr {$x - 3.4}] $row(high) $track_width
    via [expr {$x - 3.6}] $row(high) 4 6 1.0 1.0
    vwire metal6 [expr {$x - 3.6}] [expr {$row(vbn) - 0.9}] $row(high) 1.8
    hwire metal6 [expr {$x - 4.5}] [expr {$x + 4.5}] $row(vbn) 1.8
    vwire metal6 [expr {$x + 3.6}] $row(low) [expr {$row(vbn) + 0.9}] 1.8
    via [expr {$x + 3.6}] $row(low) 4 6 1.0 1.0
    hwire m4 [expr {$x + 1.5}] $width $row(low) $track_width
}

# Clock base stub from a device's base bar down to its track. Both sides of a pair reach the
# farther track, so each stub crosses the other clock once and the pair stays balanced.
proc clock_stub {x base_y track far_track} {
    global row
    set end [expr {min($row($track), $row($far_track)) - 0.2}]
    if {$base_y < $row($track)} {
        set end [expr {max($row($track), $row($far_track)) + 0.2}]
    }
    vwire m1 $x $base_y $end 0.3
    via $x $row($track) 1 4 0.3 0.3
}

# Base bar of an upper-row device down to the jog row, along it on metal2 and up to metal3 at xv.
proc base_jog {x xv} {
    global row
    vwire m1 $x [expr {$row(upper) - 1.1}] [expr {$row(jog) - 0.2}] 0.5
    via $x $row(jog) 1 2 0.3 0.3
    hwire m2 $x $xv $row(jog) 0.4
    via $xv $row(jog) 2 3 0.3 0.3
}

# SELECT PAIR RESISTORS
# Each side's emitters reach the tail through their own degeneration resistor, turned on its
# side in the gap between the two sides. Both inner ends meet on one metal2 bar over the tail
# vertical.
proc degeneration {centre aend bend offset w l} {
    global row
    foreach sign {-1 1} end [list $aend $bend] side {a b} {
        set x [expr {$centre + $sign * $offset}]
        rppd xdegen$side $w $l $x $row(degen) 90
        hwire m2 $end [expr {$x + $sign * ($l / 2 + 0.1)}] $row(lower) 1.5
    }
    set bar [expr {$row(degen) - 2.0}]
    hwire m2 [expr {$centre - $offset + $l / 2 + 0.1}] [expr {$centre + $offset - $l / 2 - 0.1}] $bar 1.0
    vwire m3 $centre $row(tail) $bar 1.5
    via $centre $bar 2 3 1.2 0.8
}

# The resistor that holds the idle side's emitters lies across the centre at the side row.
proc keep {centre aend bend l} {
    global row size
    rppd xkeep $size(keep_w) $l $centre $row(side) 90
    hwire m2 $aend [expr {$centre - $l / 2 - 0.1}] $row(side) 0.8
    hwire m2 [expr {$centre + $l / 2 + 0.1}] $bend $row(side) 0.8
}

# CML CELL
# Upper row from left: a+ a- b- b+, so the b input is the mirror image of a. Collectors of a+
# and b+ go to qn, of a- and b- to qp. With cross set, b- and b+ take their bases from qn and
# qp (the latch's hold pair).
proc cml {name kind selp seln} {
    global size row signal_width pitch main_gap
    load $name -silent
    set nx $size(${kind}_nx)
    set step [expr {$nx == 1 ? $pitch : 9.0}]
    set half [npn_half $nx]
    set reach [expr {$nx == 1 ? 1.5 : 2.6}]
    set cross [expr {$kind eq "latch"}]

    # columns
    if {$kind eq "main"} {
        set gap $main_gap
        set width [expr {2 * ($gap / 2 + $pitch * ($size(main_emitters) / 2 - 0.5) + 3.35 + 0.3)}]
        set centre [expr {$width / 2}]
        set x0 [expr {$centre - 1.5 * $step}]
    } else {
        set x0 [expr {[npn_extent $nx] + 0.3}]
        set centre [expr {$x0 + 1.5 * $step}]
        set width [expr {2 * $centre}]
    }
    set columns [list $x0 [expr {$x0 + $step}] [expr {$x0 + 2 * $step}] [expr {$x0 + 3 * $step}]]
    set amid [expr {$x0 + 0.5 * $step}]
    set bmid [expr {$x0 + 2.5 * $step}]
    if {$kind eq "main"} {
        frame $width $centre
    } else {
        frame $width
    }

    # tail
    tail tail $size(${kind}_tail) $centre

    # upper row
    set names {ap an bn bp}
    set outputs {qn qp qp qn}
    set reaches [list [expr {-$reach}] $reach [expr {-$reach}] $reach]
    foreach x $columns device $names out $outputs offset $reaches {
        npn x$device $nx $x $row(upper)
        set top [expr {$row(upper) + 1.1}]
        vwire m1 $x $top [expr {$row($out) + 0.4}] [expr {2 * $half - 0.3}]
        via $x $row($out) 1 2 [expr {2 * $half - 0.4}] 0.3
        set xv [expr {$x + $offset}]
        base_jog $x $xv
        if {$cross && $device eq "bn"} {
            vwire m3 $xv $row(jog) [expr {$row(qn) + 0.2}] $signal_width
            via $xv $row(qn) 2 3 0.3 0.3
        } elseif {$cross && $device eq "bp"} {
            vwire m3 $xv $row(jog) [expr {$row(qp) + 0.2}] $signal_width
            via $xv $row(qp) 2 3 0.3 0.3
        } else {
            vwire m3 $xv $row(jog) $row(top) $signal_width
            top_pin $name $device $xv
        }
    }
    hwire m2 [lindex $columns 0] [lindex $columns 1] $row(upper) 1.5
    hwire m2 [lindex $columns 2] [lindex $columns 3] $row(upper) 1.5

    # output tracks, equal in length
    foreach out {qn qp} {
        hwire m2 [expr {$x0 - $reach - 0.5}] [expr {[lindex $columns 3] + $reach + 0.5}] $row($out) 1.0
    }
    # The main outputs leave at the centre, qp on metal3 under qn on metal5, so each input
    # of the pair lies as close to one as to the other.
    if {$kind eq "main"} {
        via $centre $row(qp) 2 3 0.3 0.3
        vwire m3 $centre $row(qp) $row(top) $signal_width
        top_pin $name qp $centre
        via $centre $row(qn) 2 5 0.3 0.3
        vwire m5 $centre $row(qn) $row(top) $signal_width
        top_pin $name qn $centre m5
    } else {
        foreach out {qn qp} xv [list [expr {$centre - 1.0}] [expr {$centre + 1.0}]] {
            via $xv $row($out) 2 3 0.3 0.3
            vwire m3 $xv $row($out) $row(top) $signal_width
            top_pin $name $out $xv
        }
    }

    # loads
    set w $size(${kind}_load_w)
    set l $size(${kind}_load_l)
    set centre_y [expr {$row(load_bottom) + 0.61 + $l / 2}]
    foreach xr [list $amid $bmid] load {loadn loadp} out {qn qp} {
        rppd $load $w $l $xr $centre_y
        set stub [expr {min($w - 0.4, 3.0)}]
        vwire m1 $xr [expr {$centre_y + [rppd_bottom $l]}] [expr {$row($out) - 0.4}] $stub
        via $xr $row($out) 1 2 [expr {$stub - 0.1}] 0.3
        set top [expr {$centre_y + [rppd_top $l]}]
        if {$kind eq "latch"} {
            vwire m2 $xr $top [expr {$row(shift) - 0.5}] $stub
        } else {
            vwire m2 $xr $top [expr {$row(vcc) + 0.5}] $stub
            via $xr $row(vcc) 2 6 [expr {$stub - 0.1}] 0.6
        }
    }

    # The latch loads share a small drop from vcc, joined on a metal2 bar under it.
    if {$kind eq "latch"} {
        set l $size(shift_l)
        hwire m2 [expr {$amid - $stub / 2}] [expr {$bmid + $stub / 2}] [expr {$row(shift) + [rppd_bottom $l]}] 0.6
        rppd xshift $size(shift_w) $l $centre $row(shift)
        foreach sign {-1 1} {
            via [expr {$centre + $sign * 3.2}] [expr {$row(shift) + [rppd_top $l]}] 2 6 0.6 0.3
        }
    }

    # select pair and its path up to the upper emitters
    if {$kind eq "main"} {
        main_array $centre $width
        foreach xmid [list $amid $bmid] {
            via $xmid $row(side) 2 3 1.0 0.6
        }
    } else {
        foreach xmid [list $amid $bmid] device {selecta selectb} track [list $selp $seln] {
            npn x$device $nx $xmid $row(lower)
            vwire m1 $xmid [expr {$row(lower) + 1.1}] [expr {$row(side) + 0.5}] [expr {2 * $half - 0.3}]
            via $xmid $row(side) 1 3 [expr {2 * $half - 0.4}] 0.8
            clock_stub $xmid [expr {$row(lower) - 1.1}] $track [expr {$track eq "low" ? "high" : "low"}]
        }
        if {$kind eq "tap"} {
            degeneration $centre $amid $bmid 2.3 $size(tap_degen_w) $size(tap_degen_l)
        } else {
            hwire m2 $amid $bmid $row(lower) 1.5
            vwire m3 $centre $row(tail) $row(lower) 1.5
            via $centre $row(lower) 2 3 1.2 1.2
        }
    }
    keep $centre $amid $bmid $size(${kind}_keep_l)
    foreach xmid [list $amid $bmid] {
        vwire m3 $xmid $row(side) $row(upper) 1.5
        via $xmid $row(upper) 2 3 1.2 1.2
    }

    # cell pins
    pin vss metal6 0 $row(vss_bottom) 2 $row(vss_top)
    pin vcc metal6 0 $row(vcc_bottom) 2 $row(vcc_top)
    track_pin vbn vbn 0 0.4 m2
    if {$kind eq "main"} {
        track_pin selp low 0 0.4
    } else {
        track_pin selp $selp [expr {$width - 0.4}] $width
    }
    track_pin seln $seln [expr {$width - 0.4}] $width
    return $width
}

# MAIN SELECT ARRAY
# Two rows of separate emitters, a side left and b side right as mirror images. The lower row
# stands upright and the upper row is flipped, so both rows send collectors into the side
# tracks between them. The clocks twist at the centre of this cell, so every clock base on
# either side reaches the low row, which carries lckn on the left and lckp on the right.
proc main_array {centre width} {
    global size row pitch main_gap track_width
    set count [expr {$size(main_emitters) / 2}]
    set gap $main_gap
    foreach side {a b} sign {-1 1} {
        set far [expr {$sign * ($gap / 2 + $pitch * ($count - 0.5))}]
        hwire m2 [expr {$centre + $sign * ($gap / 2 + 1.5)}] [expr {$centre + $far + $sign * 0.925}] $row(side) 1.0
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {$centre + $sign * ($gap / 2 + $pitch * ($k + 0.5))}]
            npn xselect${side}$k 1 $x $row(lower)
            vwire m1 $x [expr {$row(lower) + 1.1}] [expr {$row(side) + 0.5}] 1.55
            via $x $row(side) 1 2 1.45 0.6
            clock_stub $x [expr {$row(lower) - 1.1}] low low
            npn xselect${side}[expr {$k + $count}] 1 $x $row(second) v
            vwire m1 $x [expr {$row(second) - 1.1}] [expr {$row(side) - 0.5}] 1.55
            via $x $row(side) 1 2 1.45 0.6
            clock_stub $x [expr {$row(second) + 1.1}] second_low second_low
        }
    }
    set span [expr {$gap / 2 + $pitch * ($count - 0.5) + 0.925}]
    foreach sign {-1 1} {
        hwire m4 [expr {$centre + $sign * 1.5}] [expr {$centre + $sign * $span}] $row(second_low) $track_width
    }

    # Each side's two emitter rows join at the inner end of the upper row, then go through
    # that side's degeneration resistor to the tail.
    degeneration $centre [expr {$centre - $span}] [expr {$centre + $span}] 3.5 \
        $size(main_degen_w) $size(main_degen_l)
    foreach sign {-1 1} {
        set x [expr {$centre + $sign * 5.2}]
        hwire m2 [expr {$centre + $sign * $span}] [expr {$x - $sign * 0.6}] $row(second) 1.5
        vwire m3 $x $row(lower) $row(second) 1.2
        via $x $row(lower) 2 3 0.8 1.2
        via $x $row(second) 2 3 0.8 1.2
    }

    # clock rows of the upper emitters joined to the cell's own on each side of the twist
    foreach sign {-1 1} {
        set x [expr {$centre + $sign * 1.7}]
        vwire m3 $x $row(low) $row(second_low) 0.4
        via $x $row(low) 3 4 0.3 0.3
        via $x $row(second_low) 3 4 0.3 0.3
    }
}

# CLOCK BUFFER
# Core in the middle with the cascodes over the input pair, and a follower, its level-shift
# resistor and its sink in each outer column. The p side is the left half throughout.
proc buffer {name prow nrow} {
    global size row signal_width
    load $name -silent
    set nx $size(buffer_nx)
    set reach 2.6
    set sink_half [expr {$size(sink_tail) * 0.44 + 0.15}]
    set core_half [expr {$size(buffer_tail) * 0.44 + 0.15}]
    set left [expr {$sink_half + 0.3}]
    set centre [expr {2 * $sink_half + 0.9 + $core_half}]
    set width [expr {2 * $centre}]
    set right [expr {$width - $left}]
    frame $width
    tail xbuftail $size(buffer_tail) $centre

    # core: n side of the pair drives bufp, on the left
    set step [expr {$size(buffer_nx) == 1 ? 7.1 : 9.0}]
    set xl [expr {$centre - $step / 2}]
    set xr [expr {$centre + $step / 2}]
    set half [npn_half $nx]
    foreach x [list $xl $xr] side {n p} out {bufp bufn} sign {-1 1} {
        npn xcasc$side $nx $x $row(upper)
        npn xin$side $nx $x $row(lower)

        # cascode collector to the load and the follower track
        vwire m1 $x [expr {$row(upper) + 1.1}] [expr {$row(qn) + 0.4}] [expr {2 * $half - 0.3}]
        via $x $row(qn) 1 2 [expr {2 * $half - 0.4}] 0.3

        # cascode base to vcc
        set xv [expr {$x + $sign * $reach}]
        base_jog $x $xv
        vwire m3 $xv $row(jog) $row(vcc) 0.6
        via $xv $row(vcc) 3 6 0.5 0.6

        # input collector up to the cascode emitter
        vwire m1 $x [expr {$row(lower) + 1.1}] [expr {$row(side) + 0.5}] [expr {2 * $half - 0.3}]
        via $x $row(side) 1 3 [expr {2 * $half - 0.4}] 0.8
        vwire m3 $x $row(side) $row(upper) 1.5
        via $x $row(upper) 2 3 1.2 1.2

        # input base out to its pin
        set xc [expr {$x - $sign * $reach}]
        set jog [expr {$row(lower) - 2.9}]
        vwire m1 $x [expr {$row(lower) - 1.1}] [expr {$jog - 0.2}] 0.5
        via $x $jog 1 2 0.3 0.3
        hwire m2 $x $xc $jog 0.4
        via $xc $jog 2 3 0.3 0.3
        vwire m3 $xc $jog $row(top) $signal_width
        top_pin $name ck$side $xc

        # load
        set l $size(buffer_load_l)
        set w $size(buffer_load_w)
        set centre_y [expr {$row(load_bottom) + 0.61 + $l / 2}]
        rppd xbufload[string index $out 3] $w $l $x $centre_y
        set stub [expr {min($w - 0.4, 3.0)}]
        vwire m1 $x [expr {$centre_y + [rppd_bottom $l]}] [expr {$row(qn) - 0.4}] $stub
        via $x $row(qn) 1 2 [expr {$stub - 0.1}] 0.3
        vwire m2 $x [expr {$centre_y + [rppd_top $l]}] [expr {$row(vcc) + 0.5}] $stub
        via $x $row(vcc) 2 6 [expr {$stub - 0.1}] 0.6
    }
    hwire m2 $xl $xr $row(lower) 1.5
    foreach sign {-1 1} {
        set x [expr {$centre + $sign * 3.4}]
        vwire m3 $x $row(tail) $row(lower) 1.2
        via $x $row(lower) 2 3 0.8 1.0
    }

    # followers, level shift and sinks
    set fx $size(follower_nx)
    set fhalf [npn_half $fx]
    foreach x [list $left $right] side {p n} core [list $xl $xr] sign {1 -1} track [list $prow $nrow] {
        npn xfollow$side $fx $x $row(upper)
        tail xsink$side $size(sink_tail) $x

        # collector to vcc
        vwire m1 $x [expr {$row(upper) + 1.1}] [expr {$row(vcc) + 0.5}] [expr {2 * $fhalf - 0.3}]
        via $x $row(vcc) 1 6 [expr {2 * $fhalf - 0.4}] 0.6

        # base from the core's output track
        set xv [expr {$x + $sign * $reach}]
        base_jog $x $xv
        vwire m3 $xv $row(jog) [expr {$row(qn) + 0.2}] $signal_width
        via $xv $row(qn) 2 3 0.3 0.3
        hwire m2 [expr {$xv - $sign * 0.5}] [expr {$core + $sign * 0.5}] $row(qn) 1.0

        # emitter to the clock track and the level-shift resistor
        set xe [expr {$x - $sign * 1.0}]
        via $xe $row(upper) 2 3 0.8 1.0
        vwire m3 $xe [expr {$row($track) - 0.2}] $row(upper) 1.5
        via $xe $row($track) 3 4 1.0 0.3
        set l $size(drop_l)
        rppd xdrop$side $size(drop_w) $l $x $row(lower)
        via $xe [expr {$row(lower) + [rppd_top $l]}] 2 3 1.0 0.3
        set xs [expr {$x + $sign * 2.0}]
        set bottom [expr {$row(lower) + [rppd_bottom $l]}]
        via $xs $bottom 2 3 1.0 0.3
        vwire m3 $xs $row(tail) $bottom 1.5
    }

    pin vss metal6 0 $row(vss_bottom) 2 $row(vss_top)
    pin vcc metal6 0 $row(vcc_bottom) 2 $row(vcc_top)
    track_pin vbn vbn 0 0.4 m2
    track_pin lckp $prow 0 0.4
    track_pin lckn $nrow 0 0.4
    return $width
}

# KIT CELLS
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read [file join $build npn13g2.gds]

# TOP CELL
# The main mux sits between the two latches that feed it, with the post latches outside them,
# so its a and b inputs are wired as mirror images. The clocks twist at its centre. Each entry
# is instance, kind and the clock that its select (or track) side takes.
set left_of_main {xclock buffer lckp  xposteven latch lckn  xevenhold latch lckp}
set right_of_main {
    xhalfcycle latch lckn  xpostodd latch lckp  xpostcursor tap lckn  xprecursor tap lckn
    xpre latch lckn
}

# One cell for each kind and clock row of its select side
proc variant {kind selp} {
    global width built
    set seln [expr {$selp eq "low" ? "high" : "low"}]
    set name mux_${kind}_$selp
    if {![info exists built($name)]} {
        if {$kind eq "buffer"} {
            set width($name) [buffer $name $selp $seln]
        } elseif {$kind eq "main"} {
            set width($name) [cml $name main low low]
        } else {
            set width($name) [cml $name $kind $selp $seln]
        }
        set built($name) 1
    }
    return $name
}

# Left of the twist lckp runs in the high row and lckn in the low row, right of it the reverse.
# A filler at the shorter end puts the twist at the middle of the row.
foreach part {left_of_main right_of_main} high {lckp lckn} {
    set length($part) [expr {$width([variant main low]) / 2}]
    set list {}
    foreach {instance kind clock} [set $part] {
        set cell [variant $kind [expr {$clock eq $high ? "high" : "low"}]]
        lappend list $instance $cell
        set length($part) [expr {$length($part) + $width($cell)}]
    }
    set placed($part) $list
}
load mux_filler -silent
set width(mux_filler) [expr {abs($length(left_of_main) - $length(right_of_main))}]
frame $width(mux_filler)
set cells [concat $placed(left_of_main) [list xmain [variant main low]] $placed(right_of_main)]
if {$length(left_of_main) < $length(right_of_main)} {
    set cells [linsert $cells 0 xfiller mux_filler]
} else {
    lappend cells xfiller mux_filler
}

# Cells right of the main mux are flipped, so the two latches that feed it, and their fanout,
# are mirror images of each other.
load mux_block -silent
set x 0
foreach {instance cell} $cells {
    set side($instance) 1
    if {[lsearch $placed(right_of_main) $instance] >= 0} {
        set side($instance) -1
    }
    if {$side($instance) < 0} {
        set origin($instance) [expr {$x + $width($cell)}]
        place $cell $instance $origin($instance) 0 h
    } else {
        set origin($instance) $x
        place $cell $instance $x 0
    }
    set cell_of($instance) $cell
    set x [expr {$x + $width($cell)}]
}
set block_width $x

# Nets between cells and out to the ports, each pin as instance and cell pin
set nets {
    e0p {xevenhold ap}              e0n {xevenhold an}
    ehp {xevenhold qp xmain ap xposteven ap} ehn {xevenhold qn xmain an xposteven an}
    o0p {xhalfcycle ap xprecursor ap} o0n {xhalfcycle an xprecursor an}
    enp {xpre ap}                   enn {xpre an}
    o1p {xhalfcycle qp xmain bp xpostodd ap} o1n {xhalfcycle qn xmain bn xpostodd an}
    epp {xpre qp xprecursor bp}     epn {xpre qn xprecursor bn}
    o2p {xpostodd qp xpostcursor ap} o2n {xpostodd qn xpostcursor an}
    e1p {xposteven qp xpostcursor bp} e1n {xposteven qn xpostcursor bn}
    mainp {xmain qp}    mainn {xmain qn}
    prep {xprecursor qp} pren {xprecursor qn}
    postp {xpostcursor qp} postn {xpostcursor qn}
    ckp {xclock ckp}    ckn {xclock ckn}
}
set ports {e0p e0n o0p o0n enp enn ckp ckn mainp mainn prep pren postp postn}

# ROUTING CHANNEL
# One metal4 track for each net with more than one pin, shared where spans do not overlap
set spans {}
foreach {net pins} $nets {
    set xs {}
    foreach {instance name} $pins {
        lappend xs [expr {$origin($instance) + $side($instance) * $top_pins($cell_of($instance),$name)}]
    }
    set pin_x($net) $xs
    if {[llength $xs] > 1} {
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}
# The main mux's inputs take the two lowest tracks, a and b at the same heights, and four empty
# tracks separate them from the nets that cross over the main mux.
set main_inputs {ehp 0 o1p 0 ehn 1 o1n 1}
set track_ends {1e9 1e9 1e9 1e9 1e9 1e9}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net low high
    set span_of($net) [list $low $high]
    if {[dict exists $main_inputs $net]} {
        set track_of($net) [dict get $main_inputs $net]
        continue
    }
    set track 6
    while {$track < [llength $track_ends] && [lindex $track_ends $track] > $low - 1.5} {
        incr track
    }
    if {$track == [llength $track_ends]} {
        lappend track_ends $high
    } else {
        lset track_ends $track $high
    }
    set track_of($net) $track
}
set channel_pitch 2.0
set channel_top [expr {$row(top) + $channel_pitch * ([llength $track_ends] + 1) + 0.6}]

foreach {net pins} $nets {
    set xs $pin_x($net)
    if {[info exists track_of($net)]} {
        set y [expr {$row(top) + $channel_pitch * ($track_of($net) + 1)}]
        lassign $span_of($net) low high
        hwire m4 [expr {$low - 0.3}] [expr {$high + 0.3}] $y $signal_width
        foreach x $xs {
            vwire m3 $x [expr {$row(top) - 0.6}] [expr {$y + 0.2}] $signal_width
            via $x $y 3 4 0.3 0.3
        }
    }
    if {[lsearch $ports $net] >= 0} {
        set x [lindex $xs 0]
        lassign [lrange $pins 0 1] instance name
        set layer $pin_layer($cell_of($instance),$name)
        vwire $layer $x [expr {$row(top) - 0.6}] $channel_top $signal_width
        pin $net $layer [expr {$x - $signal_width / 2}] [expr {$channel_top - 0.6}] [expr {$x + $signal_width / 2}] $channel_top
    }
}

# PORTS ON THE RAILS AND TRACKS
set xclock [expr {$origin(xclock) + $width($cell_of(xclock)) / 2}]
set lckp_row [expr {$origin(xclock) < $origin(xmain) ? "high" : "low"}]
set lckn_row [expr {$lckp_row eq "high" ? "low" : "high"}]
foreach net {lckp lckn vbn} track [list $lckp_row $lckn_row vbn] layer {m4 m4 m2} {
    track_pin $net $track [expr {$xclock - 0.3}] [expr {$xclock + 0.3}] $layer
}
pin vss metal6 0 $row(vss_bottom) $block_width $row(vss_top)
pin vcc metal6 0 $row(vcc_bottom) $block_width $row(vcc_top)

gds write [file join $build mux_block.gds]
quit -noprompt
