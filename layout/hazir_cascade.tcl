# SIZES
# Every coordinate of a stage follows these, and cells/hazir_stage.sch,
# hazir_stage3.sch and hazir_bodysel.sch must match them. Stage 3 draws its
# three parallel 1 um selectors as one 3 um device, which LVS merges.

set p_fingers 48                       ;# pMOS switch fingers of 5 um (240u)
set p_length 0.2                       ;# pMOS switch length
set sel_widths {2 2 6}                 ;# body selector width in stages 1 to 3, one finger

cellname create hazir_cascade
load hazir_cascade

# HELPERS

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Paints a shape and its mirror about x = 0.
proc pair {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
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

# DEVICE GEOMETRY
# Offsets inside the generated cells, measured from their centres. A source or
# drain column takes its 0.16 um contact and 0.11 um to the gate on each side.

set n_fingers 16                       ;# nMOS switch fingers of 5 um (80u)
set n_length 0.3

set pitch_p [expr {$p_length + 0.38}]  ;# pMOS source/drain column pitch
set first_p [expr {-$p_fingers / 2 * $pitch_p}]
set pitch_n [expr {$n_length + 0.38}]  ;# nMOS column pitch
set first_n [expr {-$n_fingers / 2 * $pitch_n}]
set ring_p [expr {0.59 - $first_p}]    ;# outer edge of the pMOS guard ring
set ring_n [expr {0.59 - $first_n}]
set nwell_p [expr {0.97 - $first_p}]

# Gate contact rows: the outer edges of the end pads in Metal1 and Metal2
set gate_m1_p [expr {-$first_p - $pitch_p / 2.0 + 0.215}]
set gate_m2_p [expr {-$first_p - $pitch_p / 2.0 + 0.1}]
set gate_m1_n [expr {-$first_n - $pitch_n / 2.0 + 0.215}]
set gate_m2_n [expr {-$first_n - $pitch_n / 2.0 + 0.1}]

# Stage columns: each switch 7.79 um clear of the centre trunks, the selectors
# outside its well, the gnd trunk over the tie of the nMOS guard ring
set xd [expr {$nwell_p + 7.79}]        ;# centre of each switch
set xs2 [expr {$xd + $nwell_p + 1.79}] ;# selector device on the hi side
set xs1 [expr {$xs2 + 3.0}]            ;# selector device on the input side
set xg [expr {$xd + $ring_n + 1.1}]    ;# centre of each gnd trunk
set stage_half [expr {$xs1 + 1.3}]     ;# outer edge of the selector wells

# Columns of even index are drains, odd ones sources (both are only names here).
proc columns {first pitch count parity} {
    set list {}
    for {set i $parity} {$i <= $count} {incr i 2} {
        lappend list [expr {$first + $i * $pitch}]
    }
    return $list
}

# Via2 cuts on the M2 stripes of one group of columns, under an M3 bar.
proc stripes {x_centre list y0 y1 mirror} {
    foreach column $list {
        set x [expr {$mirror * ($x_centre + $column)}]
        rect via2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    }
}

# Gate contact rows: joins the pads so that no M1 notch or small M2 piece
# is left, and reaches out over the guard ring as a plate when taken out.
proc gate_row {x half_m1 half_m2 y side out} {
    if {$side > 0} {
        rect metal1 [expr {$x - $half_m1}] [expr {$y + 2.615}] [expr {$x + $half_m1}] [expr {$y + 2.825}]
        set top [expr {$out ? $y + 4.9 : $y + 2.865}]
        rect metal2 [expr {$x - $half_m2}] [expr {$y + 2.575}] [expr {$x + $half_m2}] $top
        if {$out} {
            rect via2 [expr {$x - $half_m2 + 0.1}] [expr {$y + 3.6}] [expr {$x + $half_m2 - 0.1}] [expr {$y + 4.8}]
        }
    } else {
        rect metal1 [expr {$x - $half_m1}] [expr {$y - 2.825}] [expr {$x + $half_m1}] [expr {$y - 2.615}]
        set bottom [expr {$out ? $y - 4.9 : $y - 2.865}]
        rect metal2 [expr {$x - $half_m2}] $bottom [expr {$x + $half_m2}] [expr {$y - 2.575}]
        if {$out} {
            rect via2 [expr {$x - $half_m2 + 0.1}] [expr {$y - 4.8}] [expr {$x + $half_m2 - 0.1}] [expr {$y - 3.6}]
        }
    }
}

# STAGE
# pMOS row at yp, nMOS row 12 um above it. M3 bars collect the terminals and
# M4 trunks in the centre carry inp (x = -6), inn (x = +6) and lo/hi (x = 0).
# The gates cross over: the inp-side devices take their gate out on top, the
# inn-side ones at the bottom, so that the two crossing bars never meet.

proc stage {k yp} {
    global p_fingers p_length n_fingers n_length sel_widths
    global pitch_p first_p pitch_n first_n ring_p ring_n nwell_p
    global gate_m1_p gate_m2_p gate_m1_n gate_m2_n xd xs1 xs2 xg
    set yn [expr {$yp + 12}]
    set sel_width [lindex $sel_widths [expr {$k - 1}]]

    # Switches
    device mp1_$k sg13_lv_pmos -$xd $yp w 5 l $p_length nf $p_fingers guard 1
    device mp2_$k sg13_lv_pmos $xd $yp w 5 l $p_length nf $p_fingers guard 1
    device mn2_$k sg13_lv_nmos -$xd $yn w 5 l $n_length nf $n_fingers guard 1
    device mn1_$k sg13_lv_nmos $xd $yn w 5 l $n_length nf $n_fingers guard 1

    # Body selectors, 1.2 um below (bp1, bn1) and above (bp2, bn2) the stage
    # centre, so that each source faces its bar. Their gate pads lie half the
    # width and 0.075 to 0.365 um beyond the device centre.
    set ys1 [expr {$yp - 1.2}]
    set ys2 [expr {$yp + 1.2}]
    set pad [expr {$sel_width / 2.0 + 0.075}]
    device bp1_$k sg13_lv_pmos -$xs1 $ys1 w $sel_width l 0.13 nf 1 guard 1
    device bp2_$k sg13_lv_pmos -$xs2 $ys2 w $sel_width l 0.13 nf 1 guard 1
    device bn1_$k sg13_lv_pmos $xs1 $ys1 w $sel_width l 0.13 nf 1 guard 1
    device bn2_$k sg13_lv_pmos $xs2 $ys2 w $sel_width l 0.13 nf 1 guard 1

    # One well for each switch and its selector
    set well_y [expr {max(3.55, 1.2 + $sel_width / 2.0 + 1.05)}]
    pair nwell [expr {-$xs1 - 1.3}] [expr {$yp - $well_y}] [expr {-$xd - $nwell_p + 0.1}] [expr {$yp + $well_y}]

    # Selector wiring: drains and rings tied to the well in M1
    pair metal1 [expr {-$xs1 - 0.845}] [expr {$yp - 1.5}] [expr {-$xs1 - 0.125}] [expr {$yp - 1.0}]
    pair metal1 [expr {-$xs2 - 0.845}] [expr {$yp + 1.0}] [expr {-$xs2 - 0.125}] [expr {$yp + 1.5}]
    pair metal1 [expr {-$xs1 + 0.685}] [expr {$yp - 1.0}] [expr {-$xs2 - 0.685}] [expr {$yp + 1.0}]
    pair metal1 [expr {-$xs2 + 0.685}] [expr {$yp + 0.6}] [expr {-$xd - $ring_p + 0.16}] [expr {$yp + 1.8}]

    # Selector sources onto the input bar and the hi bar
    pair via2 [expr {-$xs1 + 0.155}] [expr {$yp - 1.4}] [expr {-$xs1 + 0.355}] [expr {$yp - 1.0}]
    pair via2 [expr {-$xs2 + 0.155}] [expr {$yp + 1.0}] [expr {-$xs2 + 0.355}] [expr {$yp + 1.4}]

    # Selector gates: bp1 up to the top bar, bn1 down to the bottom bar,
    # bp2 and bn2 down to the input bar of their own side. The unused gate
    # pad of each is lengthened to the M2 minimum area. The selector's source and
    # drain run in M2 along its width, so a wide selector takes its gate via2
    # below its lower pad, and a short M2 piece there is widened to the M2
    # minimum area.
    rect metal2 [expr {-$xs1 - 0.1}] [expr {$ys1 + $pad}] [expr {-$xs1 + 0.1}] [expr {$yp + 4.9}]
    rect via2 [expr {-$xs1 - 0.1}] [expr {$yp + 3.6}] [expr {-$xs1 + 0.1}] [expr {$yp + 4.8}]
    rect metal2 [expr {-$xs1 - 0.1}] [expr {$ys1 - $pad - 1.125}] [expr {-$xs1 + 0.1}] [expr {$ys1 - $pad}]
    set half [expr {$ys1 - $pad - ($yp - 4.9) < 0.72 ? 0.15 : 0.1}]
    rect metal2 [expr {$xs1 - $half}] [expr {$yp - 4.9}] [expr {$xs1 + $half}] [expr {$ys1 - $pad}]
    rect via2 [expr {$xs1 - 0.1}] [expr {$yp - 4.8}] [expr {$xs1 + 0.1}] [expr {min($yp - 3.6, $ys1 - $pad - 0.15)}]
    rect metal2 [expr {$xs1 - 0.1}] [expr {$ys1 + $pad}] [expr {$xs1 + 0.1}] [expr {$ys1 + $pad + 1.125}]
    set via_top [expr {min($yp - 1.0, $ys2 - $pad - 0.15)}]
    set via_bottom [expr {min($yp - 1.9, $via_top - 0.4)}]
    pair metal2 [expr {-$xs2 - 0.1}] [expr {min($yp - 2.1, $via_bottom - 0.2)}] [expr {-$xs2 + 0.1}] [expr {$ys2 - $pad}]
    pair via2 [expr {-$xs2 - 0.1}] $via_bottom [expr {-$xs2 + 0.1}] $via_top
    pair metal2 [expr {-$xs2 - 0.1}] [expr {$ys2 + $pad}] [expr {-$xs2 + 0.1}] [expr {$ys2 + $pad + 1.125}]

    # pMOS drains (hi) and sources (inputs)
    set drains [columns $first_p $pitch_p $p_fingers 0]
    set sources [columns $first_p $pitch_p $p_fingers 1]
    foreach mirror {-1 1} {
        stripes [expr {-$xd}] $drains [expr {$yp + 0.3}] [expr {$yp + 2.1}] $mirror
        stripes [expr {-$xd}] $sources [expr {$yp - 2.1}] [expr {$yp - 0.3}] $mirror
    }
    rect metal3 [expr {-$xs2 - 0.3}] [expr {$yp + 0.2}] [expr {$xs2 + 0.3}] [expr {$yp + 2.2}]
    pair metal3 [expr {-$xs1 - 0.3}] [expr {$yp - 2.2}] -5 [expr {$yp - 0.2}]

    # pMOS gates: mp1 (gate inn) on top, mp2 (gate inp) at the bottom
    gate_row -$xd $gate_m1_p $gate_m2_p $yp 1 1
    gate_row -$xd $gate_m1_p $gate_m2_p $yp -1 0
    gate_row $xd $gate_m1_p $gate_m2_p $yp 1 0
    gate_row $xd $gate_m1_p $gate_m2_p $yp -1 1
    rect metal3 [expr {-$xs1 - 0.3}] [expr {$yp + 3.5}] 7 [expr {$yp + 4.9}]
    rect metal3 -7 [expr {$yp - 4.9}] [expr {$xs1 + 0.3}] [expr {$yp - 3.5}]

    # nMOS sources (lo) and drains (inputs)
    set drains [columns $first_n $pitch_n $n_fingers 0]
    set sources [columns $first_n $pitch_n $n_fingers 1]
    foreach mirror {-1 1} {
        stripes [expr {-$xd}] $sources [expr {$yn + 0.3}] [expr {$yn + 2.1}] $mirror
        stripes [expr {-$xd}] $drains [expr {$yn - 2.1}] [expr {$yn - 0.3}] $mirror
    }
    set bar_n [expr {$xd - $first_n + 0.16}]
    set lo_end [expr {$k == 1 ? $xg + 1.0 : $bar_n}]
    rect metal3 -$lo_end [expr {$yn + 0.2}] $lo_end [expr {$yn + 2.2}]
    pair metal3 -$bar_n [expr {$yn - 2.2}] -5 [expr {$yn - 0.2}]

    # nMOS gates: mn2 (gate inn) on top, mn1 (gate inp) at the bottom
    gate_row -$xd $gate_m1_n $gate_m2_n $yn 1 1
    gate_row -$xd $gate_m1_n $gate_m2_n $yn -1 0
    gate_row $xd $gate_m1_n $gate_m2_n $yn 1 0
    gate_row $xd $gate_m1_n $gate_m2_n $yn -1 1
    rect metal3 [expr {-$xd - $gate_m2_n - 0.1}] [expr {$yn + 3.5}] 7 [expr {$yn + 4.9}]
    rect metal3 -7 [expr {$yn - 4.9}] [expr {$xd + $gate_m2_n + 0.1}] [expr {$yn - 3.5}]

    # Substrate rings of the nMOS to the gnd trunks
    pair metal1 [expr {-$xd - $ring_n - 2.2}] [expr {$yn - 2}] [expr {-$xd - $ring_n + 0.16}] [expr {$yn + 2}]
    pair via1 [expr {-$xd - $ring_n - 2.0}] [expr {$yn - 1.8}] [expr {-$xd - $ring_n - 0.2}] [expr {$yn + 1.8}]
    pair via2 [expr {-$xd - $ring_n - 2.0}] [expr {$yn - 1.8}] [expr {-$xd - $ring_n - 0.2}] [expr {$yn + 1.8}]
    pair via3 [expr {-$xd - $ring_n - 2.0}] [expr {$yn - 1.8}] [expr {-$xd - $ring_n - 0.2}] [expr {$yn + 1.8}]
    if {$k == 1} {
        pair via3 [expr {-$xg - 0.8}] [expr {$yn + 0.3}] [expr {-$xg + 0.8}] [expr {$yn + 2.1}]
    }

    # Input trunks in M4 and their vias to the bars
    pair metal4 -7 [expr {$yp - 4.9}] -5 [expr {$yn + 4.9}]
    foreach y [list [expr {$yp - 2.1}] [expr {$yp - 4.8}] [expr {$yn - 2.1}] [expr {$yn - 4.8}]] {
        rect via3 -6.8 $y -5.2 [expr {$y + 1.2}]
    }
    foreach y [list [expr {$yp - 2.1}] [expr {$yp + 3.6}] [expr {$yn - 2.1}] [expr {$yn + 3.6}]] {
        rect via3 5.2 $y 6.8 [expr {$y + 1.2}]
    }

    # hi and lo onto the centre trunk
    rect via3 -1.3 [expr {$yp + 0.3}] 1.3 [expr {$yp + 2.1}]
    if {$k > 1} {
        rect via3 -1.3 [expr {$yn + 0.3}] 1.3 [expr {$yn + 2.1}]
    }

    # Probed wells
    # Magic refuses a slash in a label, so each takes the name that xs1/wp has
    # in the flattened netlist, which is where the conv probe xcas.xs1.wp lands.
    tag xs${k}_wp metal1 [expr {-($xs1 + $xs2) / 2.0}] $yp
    tag xs${k}_wn metal1 [expr {($xs1 + $xs2) / 2.0}] $yp
}

# Via stack from an M4 trunk up to TopMetal1, through a Metal5 landing.
proc riser {x0 y0 x1 y1} {
    rect via4 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect metal5 [expr {$x0 - 0.5}] $y0 [expr {$x1 + 0.5}] $y1
    rect via5 [expr {$x0 - 0.3}] [expr {$y0 + 0.2}] [expr {$x1 + 0.3}] [expr {$y1 - 0.2}]
}

# CAPACITOR ARRAYS
# Units in an nx by ny generated array, top plates strapped row by row in
# TopMetal1 and bottom plates merged into one Metal5 sheet. The generator stops
# at 30 um unless its limits are raised; 75 um is the kit's rule (MIM.g).
# Every unit is counted into the MIM total, which the kit's deck holds to
# 174800 um2 for a whole chip (MIM.gR).

set mim_units 0
set mim_area 0.0

proc cap_array {name x y nx ny side} {
    global mim_units mim_area
    device $name cap_cmim $x $y w $side l $side nx $nx ny $ny wmax 75 lmax 75 tconnect 1 bconnect 1
    incr mim_units [expr {$nx * $ny}]
    set mim_area [expr {$mim_area + $nx * $ny * $side * $side}]
    set pitch [expr {$side + 1.2 + 0.6}]
    set half_x [expr {($nx * $pitch - 0.6) / 2.0}]
    set half_y [expr {($ny * $pitch - 0.6) / 2.0}]
    for {set row 0} {$row < $ny} {incr row} {
        set yc [expr {$y - $half_y + $pitch * ($row + 0.5) - 0.3}]
        rect metal6 [expr {$x - $half_x + 1}] [expr {$yc - 5}] [expr {$x + $half_x - 1}] [expr {$yc + 5}]
    }
    return [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

# FLOORPLAN
# Coordinates are in um. The rfp half lies at negative x and the rfn half is
# its mirror about x = 0.
# Cc2p (4 by 2 units) above Cc3p (4 by 2) on the rfp side, Cc2n and Cc3n
# mirrored on the rfn side. The stages stack in the centre between Cs1 (top)
# and Cs2 (bottom), one unit each.

set cc_side 70.62
set cs_side 70.62
set cc_nx 4
set cc_ny 2
set cc_pitch [expr {$cc_side + 1.8}]
set inner [expr {$stage_half + 2.0}]   ;# inner edge of the Cc sheets
set gap 4.8                            ;# between Cc2 and Cc3 arrays
set cc_x [expr {-$inner - ($cc_nx * $cc_pitch - 0.6) / 2.0}]
set cc_half_y [expr {($cc_ny * $cc_pitch - 0.6) / 2.0}]

set yp1 34.0
set yp2 8.0
set yp3 -18.0

# STAGES
stage 1 $yp1
stage 2 $yp2
stage 3 $yp3

# lo/hi trunks: v1 from stage 1 hi to stage 2 lo, v2 from stage 2 hi to stage 3 lo
rect metal4 -1.5 [expr {$yp2 + 12.2}] 1.5 [expr {$yp1 + 2.2}]
rect metal4 -1.5 [expr {$yp3 + 12.2}] 1.5 [expr {$yp2 + 2.2}]

# COUPLING CAPACITORS
foreach mirror {-1 1} suffix {p n} {
    set x [expr {$mirror * -$cc_x}]
    cap_array cc2$suffix $x [expr {$gap / 2.0 + $cc_half_y}] $cc_nx $cc_ny $cc_side
    cap_array cc3$suffix $x [expr {-$gap / 2.0 - $cc_half_y}] $cc_nx $cc_ny $cc_side
}

# Bottom plates: one Metal5 sheet a side, the coil terminal
set sheet_x [expr {$inner + $cc_nx * $cc_pitch - 0.6}]
set sheet_y [expr {$gap / 2.0 + $cc_ny * $cc_pitch - 0.6}]
pair metal5 -$sheet_x -$sheet_y -$inner $sheet_y

# Stage 1 inputs straight from the sheets
pair metal5 -$inner [expr {$yp1 + 4}] -4.5 [expr {$yp1 + 8}]
foreach mirror {-1 1} {
    set x [expr {$mirror * 6}]
    rect via4 [expr {$x - 0.8}] [expr {$yp1 + 4.2}] [expr {$x + 0.8}] [expr {$yp1 + 7.8}]
}

# Stage 2 and 3 inputs: top plates of the inner column to the input trunks
foreach stage_y [list $yp2 $yp3] {
    pair metal6 [expr {-$inner - 1.5}] [expr {$stage_y + 4}] -4.5 [expr {$stage_y + 8}]
}
riser -7 [expr {$yp2 + 4}] -5 [expr {$yp2 + 8}]   ;# a2p
riser 5 [expr {$yp2 + 4}] 7 [expr {$yp2 + 8}]     ;# a2n
riser -7 [expr {$yp3 + 4}] -5 [expr {$yp3 + 8}]   ;# a3p
riser 5 [expr {$yp3 + 4}] 7 [expr {$yp3 + 8}]     ;# a3n

# STORAGE CAPACITORS
# Each Metal5 sheet reaches the gnd trunks, which lie outside the unit once
# the switches are wide.
set cs_pitch [expr {$cs_side + 1.8}]
set cs_half [expr {($cs_pitch - 0.6) / 2.0}]
set cs_sheet [expr {max($cs_half, $xg + 1.5)}]
set cs1_y [expr {$yp1 + 22 + $cs_half}]
set cs2_y [expr {$yp3 - 10 - $cs_half}]
cap_array cs1 0 $cs1_y 1 1 $cs_side
cap_array cs2 0 $cs2_y 1 1 $cs_side
rect metal5 -$cs_sheet [expr {$cs1_y - $cs_half}] $cs_sheet [expr {$cs1_y + $cs_half}]
rect metal5 -$cs_sheet [expr {$cs2_y - $cs_half}] $cs_sheet [expr {$cs2_y + $cs_half}]

# Top plates down to the lo/hi trunks between the stages
set v1_y [expr {$yp1 - 8.5}]
set v2_y [expr {$yp2 - 7.5}]
riser -1.5 $v1_y 1.5 [expr {$v1_y + 3}]
riser -1.5 $v2_y 1.5 [expr {$v2_y + 3}]
rect metal6 -2 $v1_y 2 [expr {$cs1_y - $cs_half + 10}]
rect metal6 -2 [expr {$cs2_y + $cs_half - 10}] 2 [expr {$v2_y + 3}]

# Bottom plates to the gnd trunks, which run past every stage
pair metal4 [expr {-$xg - 1}] [expr {$cs2_y - $cs_half + 4}] [expr {-$xg + 1}] [expr {$cs1_y + $cs_half - 4}]
foreach cs_y [list $cs1_y $cs2_y] {
    pair via4 [expr {-$xg - 0.8}] [expr {$cs_y - $cs_half + 5}] [expr {-$xg + 0.8}] [expr {$cs_y + $cs_half - 5}]
}

# PORTS AND PROBES
tag rfp metal5 [expr {-$inner - 20}] 0 1
tag rfn metal5 [expr {$inner + 20}] 0 2
tag v1 metal4 0 [expr {$yp2 + 16}] 3
tag v2 metal4 0 [expr {$yp3 + 16}] 4
tag vout metal3 [expr {$xs2 - 1}] [expr {$yp3 + 1.2}] 5
tag gnd metal4 -$xg [expr {$yp2 + 6}] 6
tag a2p metal6 [expr {-$inner + 5}] [expr {$yp2 + 6}]
tag a2n metal6 [expr {$inner - 5}] [expr {$yp2 + 6}]
tag a3p metal6 [expr {-$inner + 5}] [expr {$yp3 + 6}]
tag a3n metal6 [expr {$inner - 5}] [expr {$yp3 + 6}]

# MIM TOTAL
puts [format "MIM total: %d units, %.0f um2 (MIM.gR: 174800 um2 a chip)" $mim_units $mim_area]

# WRITE
select top cell
file mkdir build/layout
gds write build/layout/hazir_cascade.gds
quit -noprompt
