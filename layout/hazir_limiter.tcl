# Devices stand in rows. Every terminal leaves its device as a Metal3 riser,
# up into the channel above its row or down into the one below, and lands on
# its net's Metal4 track there. A net in more than one channel also has a
# Metal3 trunk beside the rows, on the side where most of its pins are, which
# each of its tracks reaches. The device lines name their nets as the
# schematic does, so a rewire is an edit of one line.

cellname create hazir_limiter
load hazir_limiter

# HELPERS

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

set dry 0
set survey 0

proc rect {layer x0 y0 x1 y1} {
    global dry survey
    if {$dry || $survey} return
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Generates a kit device and centres its bounding box on (x, y). The device
# carries no port labels, because layout/resistor_layers.py flattens the GDS
# and the labels of every device would then join their nets by name.
proc device {name cell x y args} {
    global dry survey
    if {$dry || $survey} return
    set turn 0
    if {[dict exists $args rotate]} {
        set turn [dict get $args rotate]
        dict unset args rotate
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$cell $name {*}$args doports 0
    select cell $name
    if {$turn} {
        rotate $turn
    }
    set bounds [box values]
    move e [snap [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]]um
    move n [snap [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]um
    select clear
}

proc tag {name layer x y {port 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$port > 0} {
        select area label
        port make $port
        select clear
    }
}

# Via1 and Via2 from Metal1 at (x, y) up to a Metal3 riser
proc stack12 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    global dry survey
    if {$dry || $survey} return
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# PINS AND CHANNELS
# A pin is a riser start: net, x, y and side (up, down, or down5 for a
# Metal5 riser from a capacitor).

set pins {}
set device_gap 1.8
set stub 1.6                           ;# between a row and its channels
set wide_nets {vout gnd}

proc pin {net x y side} {
    global pins
    lappend pins [list $net $x $y $side]
}

proc track_width {net} {
    global wide_nets
    return [expr {$net in $wide_nets ? 1.0 : 0.3}]
}

# Lays out the tracks of one channel from y upward, draws the risers of its
# pins and returns the y above it. A net with a trunk runs its track out to
# that side. Nets share a track where their spans do not overlap.
set segments {}
set spans {}
set reach {}
set trunk_side {}
set local_x {}
set tabs {}
set row_index 0
proc channel {side y} {
    global pins segments dry survey spans reach tabs row_index trunk_side local_x
    set xs {}
    foreach p $pins {
        lassign $p net x y0 s
        if {[string match down* $s]} {set s down}
        if {$s eq $side} {
            dict lappend xs $net $x
        }
    }
    if {$survey} {
        foreach net [dict keys $xs] {
            dict lappend spans $net [expr {2 * $row_index + ($side eq "up")}]
            dict lappend reach $net [dict get $xs $net]
        }
        foreach p $pins {
            if {[lindex $p 3] eq "down5"} {
                lappend tabs [lindex $p 1]
            }
        }
        return $y
    }

    # Tracks
    set order {}
    foreach net [dict keys $xs] {
        set x0 [expr {[tcl::mathfunc::min {*}[dict get $xs $net]] - 0.5}]
        set x1 [expr {[tcl::mathfunc::max {*}[dict get $xs $net]] + 0.5}]
        if {[dict exists $local_x $net]} {
            set x0 [expr {min($x0, [dict get $local_x $net] - 0.5)}]
            set x1 [expr {max($x1, [dict get $local_x $net] + 0.5)}]
        }
        set start $x0
        set end $x1
        if {[dict exists $trunk_side $net]} {
            if {[dict get $trunk_side $net] < 0} {
                set start -1e9
            } else {
                set end 1e9
            }
        }
        set rank [expr {[track_width $net] > 0.5 ? 0 : 1}]
        lappend order [list $rank $start $x0 $x1 $net $end]
    }
    set tracks {}
    set sorted [lsort -index 0 -integer [lsort -index 1 -real [lsort -index 4 $order]]]
    foreach entry $sorted {
        lassign $entry rank start x0 x1 net end
        set placed 0
        if {$rank == 1} {
            for {set k 0} {$k < [llength $tracks]} {incr k} {
                lassign [lindex $tracks $k] width last members
                if {$width < 0.5 && $last + 0.5 < $start} {
                    lappend members [list $net $x0 $x1]
                    lset tracks $k [list $width $end $members]
                    set placed 1
                    break
                }
            }
        }
        if {!$placed} {
            lappend tracks [list [track_width $net] $end [list [list $net $x0 $x1]]]
        }
    }

    # Risers onto the tracks
    foreach track $tracks {
        lassign $track width end members
        set yt [expr {$y + $width / 2.0}]
        foreach member $members {
            lassign $member net x0 x1
            foreach p $pins {
                lassign $p pnet x y0 s
                if {$pnet ne $net} continue
                if {$s eq "down5" && $side eq "down"} {
                    rect metal5 [expr {$x - 0.5}] [expr {$yt - 0.3}] [expr {$x + 0.5}] $y0
                    rect via4 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
                    continue
                }
                if {$s ne $side} continue
                if {$side eq "up"} {
                    rect metal3 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$yt + 0.15}]
                } else {
                    rect metal3 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] $y0
                }
                rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
            }
            if {!$dry} {
                lappend segments [list $net $yt $x0 $x1]
            }
        }
        set y [expr {$y + $width + 0.6}]
    }
    return $y
}

proc net_order {a b} {
    set rank {vout 0 gnd 1}
    set ra [expr {[dict exists $rank $a] ? [dict get $rank $a] : 2}]
    set rb [expr {[dict exists $rank $b] ? [dict get $rank $b] : 2}]
    if {$ra != $rb} {return [expr {$ra - $rb}]}
    return [string compare $a $b]
}

# DEVICES
# Each item proc returns {width height} with mode measure, and draws itself
# centred on (x, y) and registers its pins with mode draw.

# MOS with its guard ring: drains and gates rise, sources and the ring
# fall. Drain and source columns are joined by Metal3 bars, gate contacts by
# a Metal1 row, and each gate pad is lengthened in Metal2 to the area minimum.
proc mos {mode x y name type d g s b w l {nf 1}} {
    set pitch [expr {$l + 0.38}]
    set ring_x [expr {$nf * $pitch / 2.0 + 0.51}]
    set ring_y [expr {$w / 2.0 + 0.59}]
    set margin [expr {$type eq "p" ? 0.8 : 0.5}]
    if {$mode eq "measure"} {
        return [list [expr {2 * ($ring_x + $margin)}] [expr {2 * ($ring_y + 0.5)}]]
    }
    device $name sg13_hv_${type}mos $x $y w $w l $l nf $nf guard 1
    set first [expr {$x - $nf * $pitch / 2.0}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]

    # Drain and source bars
    set columns_d {}
    set columns_s {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {
            lappend columns_d $cx
            via2 $cx [expr {$top - 0.2}]
        } else {
            lappend columns_s $cx
            via2 $cx [expr {$bottom + 0.2}]
        }
    }
    rect metal3 [expr {[lindex $columns_d 0] - 0.1}] [expr {$top - 0.35}] [expr {[lindex $columns_d end] + 0.1}] [expr {$top - 0.05}]
    rect metal3 [expr {[lindex $columns_s 0] - 0.1}] [expr {$bottom + 0.05}] [expr {[lindex $columns_s end] + 0.1}] [expr {$bottom + 0.35}]
    pin $d [lindex $columns_d 0] [expr {$top - 0.35}] up
    pin $s [lindex $columns_s 0] [expr {$bottom + 0.35}] down

    # Gate pads
    set half_pad [expr {min(0.14, ($l - 0.22) / 2.0)}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$first + ($k + 0.5) * $pitch}]
        rect metal2 [expr {$gx - $half_pad}] [expr {$top + 0.075}] [expr {$gx + $half_pad}] [expr {$top + 0.815}]
        rect metal2 [expr {$gx - $half_pad}] [expr {$bottom - 0.815}] [expr {$gx + $half_pad}] [expr {$bottom - 0.075}]
    }
    set gx0 [expr {$first + 0.5 * $pitch}]
    set gx1 [expr {$first + ($nf - 0.5) * $pitch}]
    if {$nf > 1} {
        rect metal1 [expr {$gx0 - 0.215}] [expr {$top + 0.115}] [expr {$gx1 + 0.215}] [expr {$top + 0.325}]
        rect metal1 [expr {$gx0 - 0.215}] [expr {$bottom - 0.325}] [expr {$gx1 + 0.215}] [expr {$bottom - 0.115}]
    }
    via2 $gx0 [expr {$top + 0.6}]
    pin $g $gx0 [expr {$top + 0.45}] up

    # Ring
    set rx [expr {$x - $ring_x}]
    set ry [expr {$y - $ring_y}]
    rect metal1 [expr {$rx - 0.08}] [expr {$ry - 1.0}] [expr {$rx + 0.2}] $ry
    stack12 [expr {$rx + 0.1}] [expr {$ry - 0.9}]
    pin $b [expr {$rx + 0.1}] [expr {$ry - 0.75}] down
}

# pnpMPA units on a shared collector ring, {name emitter} given row by row
# from the bottom. Each emitter rises at its own offset in its column, so
# that the risers of a column pass each other.
set pnp_pitch_x 5.39
set pnp_pitch_y 4.39
proc pnps {mode x y grid} {
    global pnp_pitch_x pnp_pitch_y
    set ny [llength $grid]
    set nx [llength [lindex $grid 0]]
    if {$mode eq "measure"} {
        return [list [expr {$nx * $pnp_pitch_x + 1.0}] [expr {$ny * $pnp_pitch_y + 1.0}]]
    }
    set x0 [expr {$x - ($nx - 1) * $pnp_pitch_x / 2.0}]
    set y0 [expr {$y - ($ny - 1) * $pnp_pitch_y / 2.0}]
    for {set row 0} {$row < $ny} {incr row} {
        for {set col 0} {$col < $nx} {incr col} {
            lassign [lindex $grid $row $col] name net
            set cx [expr {$x0 + $col * $pnp_pitch_x}]
            set cy [expr {$y0 + $row * $pnp_pitch_y}]
            device $name pnpMPA $cx $cy w 2 l 1
            # base ring to collector ring
            rect metal1 [expr {$cx - 1.05}] [expr {$cy + 0.78}] [expr {$cx + 1.05}] [expr {$cy + 2.3}]
            set ex [expr {$cx + ($row - ($ny - 1) / 2.0) * 0.6}]
            via2 $ex $cy
            pin $net $ex [expr {$cy - 0.15}] up
        }
    }
    set rx [expr {$x0 - 2.695}]
    set ry [expr {$y0 - 2.195}]
    rect metal1 [expr {$rx - 0.1}] [expr {$ry - 1.0}] [expr {$rx + 0.2}] $ry
    stack12 [expr {$rx + 0.1}] [expr {$ry - 0.9}]
    pin gnd [expr {$rx + 0.1}] [expr {$ry - 0.75}] down
}

# rhigh units standing side by side on shared rings, each {name top bottom}:
# the top end rises and the bottom end falls.
set res_pitch 1.62
proc res_bank {mode x y l units} {
    global res_pitch
    set n [llength $units]
    if {$mode eq "measure"} {
        return [list [expr {$n * $res_pitch + 1.0}] [expr {$l + 4.0}]]
    }
    set x0 [expr {$x - ($n - 1) * $res_pitch / 2.0}]
    set k 0
    foreach unit $units {
        lassign $unit name top bottom
        set cx [expr {$x0 + $k * $res_pitch}]
        device $name rhigh $cx $y w 0.5 l $l bar 0
        rect metal2 [expr {$cx - 0.18}] [expr {$y + $l / 2.0 + 0.055}] [expr {$cx + 0.18}] [expr {$y + $l / 2.0 + 0.85}]
        rect metal2 [expr {$cx - 0.18}] [expr {$y - $l / 2.0 - 0.85}] [expr {$cx + 0.18}] [expr {$y - $l / 2.0 - 0.055}]
        via2 $cx [expr {$y + $l / 2.0 + 0.65}]
        via2 $cx [expr {$y - $l / 2.0 - 0.65}]
        pin $top $cx [expr {$y + $l / 2.0 + 0.5}] up
        pin $bottom $cx [expr {$y - $l / 2.0 - 0.5}] down
        incr k
    }
    set rx [expr {$x0 - 0.81}]
    set ry [expr {$y - $l / 2.0 - 0.99}]
    rect metal1 [expr {$rx - 0.1}] [expr {$ry - 1.0}] [expr {$rx + 0.2}] $ry
    stack12 [expr {$rx + 0.1}] [expr {$ry - 0.9}]
    pin gnd [expr {$rx + 0.1}] [expr {$ry - 0.75}] down
}

# rhigh units lying one above the other, each {name left right}: the left
# ends fall and the right ends rise, each on a Metal2 stub of its own length.
proc res_stack {mode x y l units} {
    global res_pitch
    set n [llength $units]
    set reach [expr {1.2 + $n * 0.6}]
    if {$mode eq "measure"} {
        return [list [expr {$l + 2.5 + 2 * $reach}] [expr {$n * $res_pitch + 3.0}]]
    }
    set y0 [expr {$y - ($n - 1) * $res_pitch / 2.0}]
    set k 0
    foreach unit $units {
        lassign $unit name left right
        set cy [expr {$y0 + $k * $res_pitch}]
        device $name rhigh $x $cy w 0.5 l $l bar 0 rotate 90
        set pad [expr {$l / 2.0 + 0.24}]
        set xl [expr {$x - $pad - 1.2 - $k * 0.6}]
        set xr [expr {$x + $pad + 1.2 + ($n - 1 - $k) * 0.6}]
        rect metal2 [expr {$xl - 0.15}] [expr {$cy - 0.15}] [expr {$x - $pad}] [expr {$cy + 0.15}]
        rect metal2 [expr {$x + $pad}] [expr {$cy - 0.15}] [expr {$xr + 0.15}] [expr {$cy + 0.15}]
        via2 $xl $cy
        via2 $xr $cy
        pin $left $xl [expr {$cy + 0.15}] down
        pin $right $xr [expr {$cy - 0.15}] up
        incr k
    }
    set ry [expr {$y0 - 0.81}]
    rect metal1 [expr {$x - 0.1}] [expr {$ry - 1.0}] [expr {$x + 0.2}] $ry
    stack12 [expr {$x + 0.1}] [expr {$ry - 0.9}]
    pin gnd [expr {$x + 0.1}] [expr {$ry - 0.75}] down
}

# MIM capacitor with both plates taken down: the Metal5 bottom plate on its
# left, the top plate through TopMetal1 and a Metal5 landing on its right.
set mim_units 0
set mim_area 0.0
set cap_spans {}
proc cap {mode x y name side top bottom} {
    global mim_units mim_area pins dry survey cap_spans row_index
    set half [expr {$side / 2.0 + 0.6}]
    if {$mode eq "measure"} {
        return [list [expr {2 * $half + 1.0}] [expr {2 * $half + 6.0}]]
    }
    if {$survey} {
        lappend cap_spans [list [expr {$x - $half - 0.6}] [expr {$x + $half + 0.6}] $row_index]
    }
    if {!$dry && !$survey} {
        incr mim_units
        set mim_area [expr {$mim_area + $side * $side}]
    }
    device $name cap_cmim $x [expr {$y + 2.5}] w $side l $side
    set yc [expr {$y + 2.5}]
    set edge [expr {$yc - $half}]
    rect metal6 [expr {$x + $half - 2.6}] [expr {$edge - 3.2}] [expr {$x + $half - 0.6}] $yc
    rect metal5 [expr {$x + $half - 2.6}] [expr {$edge - 3.2}] [expr {$x + $half - 0.6}] [expr {$edge - 1.2}]
    rect via5 [expr {$x + $half - 1.91}] [expr {$edge - 2.51}] [expr {$x + $half - 1.29}] [expr {$edge - 1.89}]
    lappend pins [list $top [expr {$x + $half - 1.6}] [expr {$edge - 2.2}] down5]
    lappend pins [list $bottom [expr {$x - $half + 0.5}] $edge down5]
}

# ROWS
# A row takes the channel below it from y and returns the top of the channel
# above it. It is drawn twice: dry, for the nets of its lower channel, then in
# place.

proc place {items y} {
    global device_gap
    set width [expr {-$device_gap}]
    set height 0.0
    set sizes {}
    foreach item $items {
        set size [[lindex $item 0] measure 0 0 {*}[lrange $item 1 end]]
        lappend sizes $size
        set width [expr {$width + [lindex $size 0] + $device_gap}]
        set height [expr {max($height, [lindex $size 1])}]
    }
    set x [expr {-$width / 2.0}]
    foreach item $items size $sizes {
        set w [lindex $size 0]
        [lindex $item 0] draw [expr {$x + $w / 2.0}] [expr {$y + $height / 2.0}] {*}[lrange $item 1 end]
        set x [expr {$x + $w + $device_gap}]
    }
    return $height
}

proc row {y items} {
    global dry pins stub row_index
    incr row_index
    set dry 1
    set pins {}
    place $items 0
    set below [channel down 0]
    set dry 0
    set pins {}
    set height [place $items [expr {$y + $below + $stub}]]
    channel down $y
    return [channel up [expr {$y + $below + 2 * $stub + $height}]]
}

# TRUNKS AND LABELS
# Internal nodes of the resistor chains start with n_ and carry no label.

proc trunks {ports} {
    global segments trunk_side local_x
    set left 0.0
    set right 0.0
    set nets {}
    foreach segment $segments {
        lassign $segment net yt x0 x1
        set left [expr {min($left, $x0)}]
        set right [expr {max($right, $x1)}]
        dict lappend nets $net $segment
    }

    # Columns on each side: nets whose trunks do not overlap in y share one
    set column_x {}
    foreach side {-1 1} edge [list $left $right] {
        set order {}
        foreach net [dict keys $trunk_side] {
            if {[dict get $trunk_side $net] != $side} continue
            set ys [lmap segment [dict get $nets $net] {lindex $segment 1}]
            lappend order [list [track_width $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $net]
        }
        set columns {}
        set column_of {}
        foreach entry [lsort -index 0 -real -decreasing [lsort -index 1 -real [lsort -index 3 $order]]] {
            lassign $entry width y0 y1 net
            set placed 0
            for {set k 0} {$k < [llength $columns]} {incr k} {
                lassign [lindex $columns $k] column_width top
                if {$width < 0.5 && $column_width < 0.5 && $top + 1.0 < $y0} {
                    lset columns $k [list $column_width $y1]
                    dict set column_of $net $k
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                dict set column_of $net [llength $columns]
                lappend columns [list $width $y1]
            }
        }
        set x [expr {$edge + $side * 1.5}]
        set xs {}
        foreach column $columns {
            set half [expr {[lindex $column 0] / 2.0}]
            lappend xs [expr {$x + $side * $half}]
            set x [expr {$x + $side * (2 * $half + 0.5)}]
        }
        foreach net [dict keys $column_of] {
            dict set column_x $net [lindex $xs [dict get $column_of $net]]
        }
    }

    foreach net [lsort -command net_order [dict keys $nets]] {
        set list [dict get $nets $net]
        set half [expr {[track_width $net] / 2.0}]
        if {[dict exists $local_x $net]} {
            set x [dict get $local_x $net]
            set ys {}
            foreach segment $list {
                lassign $segment - yt x0 x1
                lappend ys $yt
                rect metal4 $x0 [expr {$yt - $half}] $x1 [expr {$yt + $half}]
                rect via4 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
            }
            rect metal5 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        } elseif {[dict exists $column_x $net]} {
            set x [dict get $column_x $net]
            set ys {}
            foreach segment $list {
                lassign $segment - yt x0 x1
                lappend ys $yt
                if {$x < $x0} {
                    rect metal4 [expr {$x - $half}] [expr {$yt - $half}] $x1 [expr {$yt + $half}]
                } else {
                    rect metal4 $x0 [expr {$yt - $half}] [expr {$x + $half}] [expr {$yt + $half}]
                }
                rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
            }
            rect metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
        } else {
            lassign [lindex $list 0] - yt x0 x1
            rect metal4 $x0 [expr {$yt - $half}] $x1 [expr {$yt + $half}]
        }
        if {![string match n_* $net]} {
            lassign [lindex $list 0] - yt x0 x1
            set port [lsearch -exact $ports $net]
            tag $net metal4 [expr {($x0 + $x1) / 2.0}] $yt [expr {$port + 1}]
        }
    }
}

# Resistor units of one device in series, {name top bottom} each, so that
# neighbours in the chain share a side.
proc chain {name count top bottom} {
    set units {}
    set upper $top
    for {set k 0} {$k < $count} {incr k} {
        set next [expr {$k == $count - 1 ? $bottom : "n_${name}_$k"}]
        if {$k % 2 == 0} {
            lappend units [list ${name}_$k $upper $next]
        } else {
            lappend units [list ${name}_$k $next $upper]
        }
        set upper $next
    }
    return $units
}

# Spreads the units of several chains evenly across one bank.
proc interleave {chains} {
    set keyed {}
    foreach units $chains {
        set count [llength $units]
        set k 0
        foreach unit $units {
            lappend keyed [list [expr {($k + 0.5) / $count}] $unit]
            incr k
        }
    }
    set bank {}
    foreach entry [lsort -real -index 0 $keyed] {
        lappend bank [lindex $entry 1]
    }
    return $bank
}

# FLOORPLAN
# Rows from the bottom: the shunt and large nMOS, the other nMOS, the long
# pMOS, the other pMOS with the divider and pnp arrays, R1 with R2, and Rb
# with the MIM capacitors.

proc floorplan {} {
    set y 0.0

    # Shunt and large nMOS
    set y [row $y {
        {mos xshunt n vout gate gnd gnd 10 0.5 40}
        {mos xgd n gate gate gs gnd 10 0.5 8}
        {mos xcsk1 n gate cn sr gnd 8 2 8}
        {mos xmn1 n pb e1 tc gnd 10 5 4}
        {mos xmn2 n oa sb tc gnd 10 5 4}
    }]

    # Other nMOS: the floor test and valid logic, then the bias mirrors
    set y [row $y {
        {mos xfl2 n vb vref fs gnd 4 4}
        {mos xvi2 n valid vb gnd gnd 1 1}
        {mos xvi4 n validn valid gnd gnd 1 1}
        {mos xfh n fh valid gnd gnd 2 1}
        {mos xcsk2 n ck validn gnd gnd 2 0.5}
        {mos xccs n gnd cs gnd gnd 4 4}
        {mos xcn1 n cn cn gnd gnd 2 2}
        {mos xcn2 n cp cn cr gnd 8 2 2}
        {mos xmt1 n tc cn gnd gnd 4 2}
        {mos xms4 n fok cn gnd gnd 1 5}
        {mos xms1 n pb cn sk gnd 6 2}
        {mos xms2 n sk fdead gnd gnd 2 1}
        {mos xms6 n fdead fok gnd gnd 1 1}
        {mos xmnd n nb nb gnd gnd 4 20}
        {mos xmt2 n tg nb ten gnd 1.6 20}
        {mos xmt3 n ten valid gnd gnd 2 0.5}
        {mos xmg1 n g1 tap tg gnd 9 9 2}
        {mos xmg2 n g2 vref tg gnd 9 9 2}
        {mos xmg7 n nm nm gnd gnd 4 4}
        {mos xmg8 n gs nm gnd gnd 4 4}
    }]

    # Core mirror and long loads
    set y [row $y {
        {mos xmpa p e1 pb vout vout 4 20}
        {mos xmpb p sb pb vout vout 4 20}
        {mos xmpc p vref pb vout vout 4 20}
        {mos xmpd p nb pb vout vout 4 20}
        {mos xms3 p fok pb vout vout 1 20}
        {mos xml1 p pb oa vout vout 1 16}
        {mos xml2 p oa oa vout vout 1 16}
    }]

    # Other pMOS with the coarse bias mirror first, the divider between two
    # dummies, the PTAT pair in common centroid and the VBE units
    set y [row $y {
        {mos xcp1 p cp cp vout vout 2 2}
        {mos xcp2 p cn cp vout vout 2 2}
        {mos xcpg1 p ng cp vout vout 2 2}
        {mos xcpg2 p ng cp vout vout 2 2}
        {mos xcsc p cs cp vout vout 4 2}
        {mos xfl1 p vb cp vout vout 2 2}
        {mos xvi1 p valid vb vout vout 1 1}
        {mos xvi3 p validn valid vout vout 1 1}
        {mos xcst p cn cs vout vout 1 1}
        {mos xcen p ce cp vout vout 8 0.5}
        {mos xmc p cd ng ce vout 10 2}
        {mos xcsw p gate valid cd vout 4 0.5}
        {mos xmg3 p g1 g1 vout vout 4 4}
        {mos xmg4 p gate g1 vout vout 4 4}
        {mos xmg5 p g2 g2 vout vout 4 4}
        {mos xmg6 p nm g2 vout vout 4 4}
        {mos xms5 p fdead fok vout vout 1 1}
        {mos xdummy1 p vout vout vout vout 10 0.5 4}
        {mos xd1 p tap tap vout tap 10 0.5 4}
        {mos xd2 p d2 d2 tap d2 10 0.5 4}
        {mos xd3 p d3 d3 d2 d3 10 0.5 4}
        {mos xd4 p d4 d4 d3 d4 10 0.5 4}
        {mos xd5 p d5 d5 d4 d5 10 0.5 4}
        {mos xd6 p gnd gnd d5 gnd 10 0.5 4}
        {mos xdummy2 p vout vout vout vout 10 0.5 4}
        {pnps {{{xq2a e2} {xq2b e2} {xq2c e2}} {{xq2d e2} {xq1 e1} {xq2e e2}} {{xq2f e2} {xq2g e2} {xq2h e2}}}}
        {pnps {{{xq3a e3} {xq3b e3} {xq3c e3} {xq3d e3}} {{xq3e e3} {xq3f e3} {xq3g e3} {xq3h e3}} {{xq3i e3} {xq3j e3} {xq3k e3} {xq3l e3}}}}
    }]

    # R1 in the middle of the eleven R2 units
    set r2 {}
    set node vref
    for {set k 1} {$k <= 11} {incr k} {
        set next [expr {$k == 11 ? "e3" : "r2n$k"}]
        if {$k % 2} {
            lappend r2 [list xr2$k $node $next]
        } else {
            lappend r2 [list xr2$k $next $node]
        }
        set node $next
    }
    set y [row $y [list [list res_stack 190 [concat [lrange $r2 0 4] {{xr1 sb e2}} [lrange $r2 5 end]]]]]

    # Rb and the ratioed resistors of 84 um units between the MIM capacitors
    set bank [interleave [list [chain xcrb 4 cr gnd] [chain xrg 24 ng gnd] [chain xrf 12 fs fh] \
        [chain xrh 4 fh gnd] [chain xcsr 1 sr ck]]]
    set y [row $y [list {cap xcvb 6 vout vb} {cap xcfh 5 fh gnd} {cap xcng 4 ng gnd} [list res_bank 84 $bank] \
        {cap xcc 26 vout gate} {cap xcg 10 gate gnd} {cap xcpb 26 vout pb} {cap xctap 28.5 vout tap} {cap xcref 13 vref gnd}]]
}

# A survey run of the floorplan finds the nets that need a trunk and their
# side, then the rows are drawn.
set survey 1
floorplan
set placed {}
foreach net [lsort [dict keys $spans]] {
    set channels [lsort -unique -integer [dict get $spans $net]]
    if {[llength $channels] < 2} continue
    set groups [dict get $reach $net]
    set xs [lsort -real [concat {*}$groups]]
    if {$net in $wide_nets} {
        dict set trunk_side $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs] < 0 ? -1 : 1}]
        continue
    }
    # Metal5 trunk at the pin that gives the least track, clear of other
    # trunks that share a channel with it and of the capacitor tabs
    set low [lindex $channels 0]
    set high [lindex $channels end]
    set best 1e9
    foreach candidate $xs {
        set length 0.0
        foreach group $groups {
            set length [expr {$length + max($candidate, [tcl::mathfunc::max {*}$group]) - min($candidate, [tcl::mathfunc::min {*}$group])}]
        }
        if {$length < $best - 1e-6} {
            set best $length
            set x [snap $candidate]
        }
    }
    for {set k 1} {1} {incr k} {
        set clear 1
        foreach other $placed {
            lassign $other other_x other_low other_high
            if {abs($other_x - $x) < 1.0 && $other_low <= $high && $low <= $other_high} {
                set clear 0
            }
        }
        foreach tab $tabs {
            if {abs($tab - $x) < 1.6} {
                set clear 0
            }
        }
        foreach span $cap_spans {
            lassign $span x0 x1 row
            if {$x > $x0 && $x < $x1 && $low < 2 * $row + 1 && $high >= 2 * $row + 1} {
                set clear 0
            }
        }
        if {$clear} break
        set x [expr {$x + ($k % 2 ? $k : -$k) * 1.0}]
    }
    lappend placed [list $x $low $high]
    dict set local_x $net $x
}
set survey 0
set row_index 0
floorplan
trunks {vout gnd}

# The pnpMPA generator labels its terminals even with doports 0
foreach child [cellname list children hazir_limiter] {
    if {[string match pnpMPA* $child]} {
        load $child
        select top cell
        erase labels
    }
}
load hazir_limiter

# MIM TOTAL
puts [format "MIM total: %d units, %.0f um2 (MIM.gR: 174800 um2 a chip)" $mim_units $mim_area]

# WRITE
select top cell
file mkdir build/layout
gds write build/layout/hazir_limiter.gds
quit -noprompt
