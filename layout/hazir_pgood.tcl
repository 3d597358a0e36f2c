# PITCHES
# Every device terminal is brought out in Metal2 to a Metal3 track in the
# channel above or below its row. Nets that leave a channel go on Metal4
# trunks in the bus between the transistor rows and the resistor array.

set track_pitch 1.0
set row_gap 0.6                        ;# row edge to its first track
set trunk_pitch 1.6
set res_pitch 1.62                     ;# rhigh units with their rings overlapping
set res_half_x [expr {12 * $res_pitch + 1.27}]
set res_half_y 43.45

cellname create hazir_pgood_cells
load hazir_pgood_cells

# HELPERS

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# One via cut, 0.2 um square
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Generates a kit device and centres its bounding box on (x, y).
proc device {name cell x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$cell $name {*}$args
    select cell $name
    set bounds [box values]
    move e [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]um
    move n [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]um
    select clear
}

proc tag {name layer x y {port 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port > 0} {
        select area label
        port make $port
        select clear
    }
}

# ROWS
# Each entry: name, model, w, l, drain, gate, source, bulk, all single
# fingers with the drain on the left. Men is five such units, since the
# gate bars of a multi-finger device leave no room for Metal2 to pass down
# from its inner columns. "gap" leaves room between two wells.
# The generator's cells are placed so that their ThickGateOx boxes abut,
# which makes one marker over each group and ties the guard rings in a row.

# Matched pair in two rows on one source/drain channel: the lower row faces
# up and sits half a unit to the right, so that no two stubs meet. Mn2 (A)
# and the replica Mnr (B) share one centroid, in the column of xmn1.
# Upper: A B A B xmn1 B A B A. Lower: A B B A A B B A.
proc unit {type index} {
    if {$type eq "A"} {
        return [list xmn2_$index sg13_hv_nmos 10 5 vp vn nr gnd]
    }
    return [list xmnr_$index sg13_hv_nmos 10 5 det vn nrr gnd]
}
set matched_upper {}
foreach type {A B A B X B A B A} index {0 1 2 3 - 5 6 7 8} {
    if {$type eq "X"} {
        lappend matched_upper {xmn1 sg13_hv_nmos 10 5 vn vn gnd gnd}
    } else {
        lappend matched_upper [unit $type $index]
    }
}
set matched_lower {}
foreach type {A B B A A B B A} index {9 10 11 12 13 14 15 16} {
    lappend matched_lower [unit $type $index]
}

# The devices on det, pgb and pg sit at the right-hand end of their rows,
# next to the bus, because every femtofarad on these slow, high-impedance
# nodes moves the thresholds. The keeper's middle node mk takes the long way.
set logic_n {
    {xmcs sg13_hv_nmos 10 10 gnd cs gnd gnd}
    {xmk2 sg13_hv_nmos 0.3 60 mk vp det gnd}
    {xmi1n sg13_hv_nmos 1 1 pgb det ni1 gnd}
    {xmi1s sg13_hv_nmos 5 5 ni1 vn gnd gnd}
    {xmi2n sg13_hv_nmos 1 1 pg pgb gnd gnd}
    {xmk1 sg13_hv_nmos 0.3 10 mk pgb gnd gnd}
}

set mirrors_p {
    {xmp1 sg13_hv_pmos 10 5 vp vp vout vout}
    {xmp3 sg13_hv_pmos 10 5 vn vp vout vout}
}
for {set unit 0} {$unit < 5} {incr unit} {
    lappend mirrors_p [list xmen_$unit sg13_hv_pmos 10 5 ntop vp vout vout]
}
lappend mirrors_p {*}{
    {xmsc sg13_hv_pmos 2.5 5 cs vp vout vout}
    {xmi2s sg13_hv_pmos 2.5 5 ps vp vout vout}
    {xmst sg13_hv_pmos 1 1 vn cs vout vout}
    {xmh sg13_hv_pmos 2 1 nh pgb ntop vout}
    {xmi2p sg13_hv_pmos 1 1 pg pgb ps vout}
    {xmi1p sg13_hv_pmos 1 1 pgb det vout vout}
    {gap 4}
    {xmdet sg13_hv_pmos 10 10 det gnd nsp nsp}
}

set rows [list N0 $matched_lower N1 $matched_upper N2 $logic_n P $mirrors_p]
set facing_up {N0}                     ;# rows whose terminals face the row above

# PINS
# A pin is {channel net x y side row}, with y relative to the centre of its
# row, and side the way a source or drain column faces (-1 drain, 1 source).
# In the generated cell the columns lie l/2 + 0.19 um from the centre, the
# gate bar centres 0.22 um beyond the active edge, and the ring's Metal1
# 0.34 um inside the ThickGateOx box and 0.67 um beyond the active.

set pins {}
array set row_half {}
array set row_devices {}

# Rows end flush on the right, at the end of the widest one.
proc row_width {devices} {
    set width 0.0
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {
            set width [expr {$width + [lindex $entry 1]}]
        } else {
            set width [expr {$width + [lindex $entry 3] + 2.24}]
        }
    }
    return $width
}
set rows_end 0.0
foreach {row devices} $rows {
    set rows_end [expr {max($rows_end, [row_width $devices])}]
}

foreach {row devices} $rows {
    set x [expr {$rows_end - [row_width $devices]}]
    set terminals $row.below
    set gates $row.above
    set sign 1
    if {$row in $facing_up} {
        set x [expr {$x - 3.62}]
        set terminals N1.below
        set gates $row.below
        set sign -1
    }
    set half 0.0
    set placed {}
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        lassign $entry name model w l drain gate source bulk
        set column [expr {$l / 2.0 + 0.19}]
        set oxide [expr {$column + 0.93}]
        set x0 [expr {$x + $oxide}]
        set x [expr {$x0 + $oxide}]
        set margin [expr {$model eq "sg13_hv_pmos" ? 1.36 : 1.05}]
        set half [expr {max($half, $w / 2.0 + $margin)}]
        lappend placed [list $name $model $w $l $x0]

        lappend pins [list $terminals $drain [expr {$x0 - $column}] 0.0 -1 $row]
        lappend pins [list $terminals $source [expr {$x0 + $column}] 0.0 1 $row]
        lappend pins [list $gates $gate $x0 [expr {$sign * ($w / 2.0 + 0.22)}] gate $row]
        lappend pins [list $terminals $bulk [expr {$x0 - $oxide}] [expr {-$sign * ($w / 2.0 + 0.27)}] tie $row]
    }
    set row_half($row) $half
    set row_devices($row) $placed
}

# RESISTOR ARRAY
# Rb (xrb1..3), its replica (xrr1..3) and Rs (xrh1..5, xra1..12) in one row
# of 84 um units, Rb and the replica both centred on column 12, a dummy at
# each end. Rs runs left to right through the columns that are left.
# Each unit is generated alone with its own ring, the rings overlapping. At
# the generator's own 0.98 um pitch the EXTBlock that resistor_layers.py
# draws around each head leaves 0.12 um gaps (EXTB.b).

set rb_columns {5 13 18}
set rr_columns {6 11 19}
set rs_columns {1 2 3 4 7 8 9 10 12 14 15 16 17 20 21 22 23}
set rs_nets {ntop rh1 rh2 rh3 rh4 nh}
for {set k 1} {$k <= 11} {incr k} {
    lappend rs_nets ra$k
}
lappend rs_nets nsp

# Each column: {top bottom}
array set heads {0 {gnd gnd} 24 {gnd gnd}}
foreach column $rb_columns ends {{nr rb1} {rb2 rb1} {rb2 gnd}} {
    set heads($column) $ends
}
foreach column $rr_columns ends {{nrr rr1} {rr2 rr1} {rr2 gnd}} {
    set heads($column) $ends
}
set k 0
foreach column $rs_columns {
    set first [lindex $rs_nets $k]
    set second [lindex $rs_nets [expr {$k + 1}]]
    set heads($column) [expr {$k % 2 == 0 ? [list $first $second] : [list $second $first]}]
    incr k
}

foreach column [lsort -integer [array names heads]] {
    lassign $heads($column) top bottom
    set x [expr {($column - 12) * $res_pitch}]
    if {$top ne "gnd"} {
        lappend pins [list R.above $top $x 42.24 head R]
    }
    if {$bottom ne "gnd"} {
        lappend pins [list R.below $bottom $x -42.24 head R]
    }
}
lappend pins [list R.below gnd [expr {-12 * $res_pitch - 1.19}] -42.65 ring R]

# CHANNELS
# Tracks are packed left to right, one net a track unless two spans leave
# 0.6 um between them.

foreach pin $pins {
    lassign $pin channel net
    dict lappend channel_nets $net $channel
}
set trunk_order {vn vp det pgb pg cs nr nrr ntop nh nsp}
set trunks {}
foreach net $trunk_order {
    if {[llength [lsort -unique [dict get $channel_nets $net]]] > 1} {
        lappend trunks $net
    }
}

# Bus: thin trunks, then vout and gnd 2 um wide
set bus_x [expr {$rows_end + 2.0}]
array set trunk_x {}
set x $bus_x
foreach net $trunks {
    set trunk_x($net) $x
    set x [expr {$x + $trunk_pitch}]
}
set trunk_x(vout) [expr {$x + 0.9}]
set trunk_x(gnd) [expr {$x + 3.6}]
set bus_end [expr {$x + 4.6}]
set res_x [expr {$bus_end + 1.5 + $res_half_x}]

# Span and packed track of each net in one channel
proc pack {channel} {
    global pins trunk_x res_x
    set spans {}
    foreach pin $pins {
        lassign $pin pin_channel net x
        if {$pin_channel ne $channel} continue
        if {[string match R.* $channel]} {
            set x [expr {$x + $res_x}]
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach net [dict keys $spans] {
        if {[info exists trunk_x($net)]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $trunk_x($net))}] [expr {max($high, $trunk_x($net))}]]
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    set ends {}
    set tracks {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.6 > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set tracks $net [list $track $low $high]
    }
    return [list [llength $ends] $tracks]
}

array set channel_tracks {}
array set channel_count {}
foreach channel {N0.below N0.above N1.below N1.above N2.below N2.above P.below P.above R.below R.above} {
    lassign [pack $channel] channel_count($channel) channel_tracks($channel)
}

# FLOORPLAN
# Rows stack upwards from N0 at y = 0, each channel one track taller than its
# tracks.

array set row_y {N0 0.0}
set previous N0
foreach row {N1 N2 P} {
    set tracks [expr {$channel_count($previous.above) + $channel_count($row.below)}]
    set row_y($row) [expr {$row_y($previous) + $row_half($previous) + $row_half($row)
                           + 2 * $row_gap + $tracks * $track_pitch}]
    set previous $row
}
proc track_y {channel track} {
    global row_y row_half row_gap track_pitch
    lassign [split $channel .] row side
    if {$side eq "below"} {
        return [expr {$row_y($row) - $row_half($row) - $row_gap - $track * $track_pitch}]
    }
    return [expr {$row_y($row) + $row_half($row) + $row_gap + $track * $track_pitch}]
}

# The array's own tracks run out to the bus above and below every track of
# the rows, so that none of them cross.
set rows_low [track_y N0.below [expr {$channel_count(N0.below) - 1}]]
set rows_high [track_y P.above [expr {$channel_count(P.above) - 1}]]
set res_y [expr {($rows_low + $rows_high) / 2.0}]
set row_y(R) $res_y
set row_half(R) $res_half_y
if {$res_half_y + $row_gap < ($rows_high - $rows_low) / 2.0 + $track_pitch} {
    error "rows taller than the resistor array"
}

# DEVICES
foreach row {N0 N1 N2 P} {
    foreach entry $row_devices($row) {
        lassign $entry name model w l x0
        device $name $model $x0 $row_y($row) w $w l $l nf 1 guard 1 doports 0

        # Source and drain pads of a 0.3 um device are widened to the M1
        # minimum area, clear of the gate bars and the ring.
        if {$w < 0.5} {
            set y $row_y($row)
            foreach side {-1 1} {
                set column [expr {$x0 + $side * ($l / 2.0 + 0.19)}]
                set inner [expr {$column - 0.07 * $side}]
                set outer [expr {$column + 0.25 * $side}]
                rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.3}] [expr {max($inner, $outer)}] [expr {$y + 0.3}]
            }
        }
    }
}
foreach column [lsort -integer [array names heads]] {
    device r$column rhigh [expr {$res_x + ($column - 12) * $res_pitch}] $res_y w 0.5 l 84 nx 1 bar 0 guard 1 doports 0
}

# Dummy and grounded heads go straight to the array's ring in Metal1. Their
# Metal2 pads are lengthened to the M2 minimum area.
foreach column [array names heads] {
    lassign $heads($column) top bottom
    set x [expr {$res_x + ($column - 12) * $res_pitch}]
    if {$top eq "gnd"} {
        rect metal1 [expr {$x - 0.23}] [expr {$res_y + 42.2}] [expr {$x + 0.23}] [expr {$res_y + 43.0}]
        rect metal2 [expr {$x - 0.18}] [expr {$res_y + 41.75}] [expr {$x + 0.18}] [expr {$res_y + 42.425}]
    }
    if {$bottom eq "gnd"} {
        rect metal1 [expr {$x - 0.23}] [expr {$res_y - 43.0}] [expr {$x + 0.23}] [expr {$res_y - 42.2}]
        rect metal2 [expr {$x - 0.18}] [expr {$res_y - 42.425}] [expr {$x + 0.18}] [expr {$res_y - 41.75}]
    }
}

# WIRING
# Stubs in Metal2 from each pin to its track, Via2 onto the track. A column
# stub is shifted 0.03 um outwards, which keeps it 0.21 um (M2.b) from the
# end of the lower gate bar. Ring ties bridge the gap to the next ring in
# Metal1 and drop through Via1.

foreach pin $pins {
    lassign $pin channel net x y side row
    if {$row eq "R"} {
        set x [expr {$x + $res_x}]
    }
    set y [expr {$y + $row_y($row)}]
    set track [lindex [dict get $channel_tracks($channel) $net] 0]
    set yt [track_y $channel $track]
    set toward [expr {$yt < $y ? -1 : 1}]
    set start $y
    set half 0.1
    if {$side eq "tie"} {
        rect metal1 [expr {$x - 0.34}] [expr {min($y + 0.4 * $toward, $row_y($row))}] [expr {$x + 0.5}] [expr {max($y + 0.4 * $toward, $row_y($row))}]
        cut via1 $x $y
        set start [expr {$y - 0.15 * $toward}]
    } elseif {$side eq "ring"} {
        rect metal1 [expr {$x - 0.3}] [expr {$y - 0.42}] [expr {$x + 0.46}] [expr {$y + 0.45}]
        cut via1 $x $y
        set start [expr {$y - 0.15 * $toward}]
    } elseif {$side in {-1 1}} {
        set x [expr {$x + 0.03 * $side}]
        set half 0.11
    }
    set end [expr {$yt + 0.15 * $toward}]
    rect metal2 [expr {$x - $half}] [expr {min($start, $end)}] [expr {$x + $half}] [expr {max($start, $end)}]
    cut via2 $x $yt
}

# Tracks and trunks
array set trunk_low {}
array set trunk_high {}
array set labelled {}
foreach channel [array names channel_tracks] {
    dict for {net track} $channel_tracks($channel) {
        lassign $track index low high
        set yt [track_y $channel $index]
        rect metal3 [expr {$low - 0.15}] [expr {$yt - 0.15}] [expr {$high + 0.15}] [expr {$yt + 0.15}]
        if {[info exists trunk_x($net)]} {
            cut via3 $trunk_x($net) $yt
            set trunk_low($net) [expr {min([info exists trunk_low($net)] ? $trunk_low($net) : $yt, $yt)}]
            set trunk_high($net) [expr {max([info exists trunk_high($net)] ? $trunk_high($net) : $yt, $yt)}]
        } elseif {![info exists labelled($net)]} {
            tag $net metal3 [expr {$low + 0.1}] $yt
            set labelled($net) 1
        }
    }
}
foreach net [array names trunk_low] {
    set half [expr {$net in {vout gnd} ? 1.0 : 0.15}]
    set x $trunk_x($net)
    rect metal4 [expr {$x - $half}] [expr {$trunk_low($net) - 0.15}] [expr {$x + $half}] [expr {$trunk_high($net) + 0.15}]
}

# PORTS AND NETS
tag vout metal4 $trunk_x(vout) $trunk_low(vout) 1
tag pg metal4 $trunk_x(pg) $trunk_low(pg) 2
tag gnd metal4 $trunk_x(gnd) $trunk_low(gnd) 3
foreach net $trunks {
    if {$net ne "pg"} {
        tag $net metal4 $trunk_x($net) $trunk_low($net)
    }
}

# MIM TOTAL
puts "MIM total: 0 units, 0 um2 (MIM.gR: 174800 um2 a chip)"

# WRITE
select top cell
flatten hazir_pgood
load hazir_pgood
file mkdir build/layout
gds write build/layout/hazir_pgood.gds
quit -noprompt
