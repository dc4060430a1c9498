# ==================================================================
# ppf_rcpf.tcl: drawn three-stage RC polyphase core
# ==================================================================

# Magic writes rppd without EXTBlock; layout/add_extblock.py adds it
# to the GDS written here.

file mkdir build/layout
load ppf_rcpf
tech unlock *

# ------------------------------------------------------------------
# Placement tables
# ------------------------------------------------------------------

# Entry = output phase p of the unit (0 1 2 3 = 0 90 180 270 deg).
# Every row and column holds each phase once, and each phase's four
# units form two pairs mirrored through the array centre: the pair in
# the top and bottom rows is the fixed half, the pair in the middle
# rows the bank, so both halves keep their centroid at the centre.
# Side by side and above and below alike, every phase touches each
# other phase twice and never itself, and every phase meets the ring
# four times (twice at the top and bottom, twice at the sides), which
# balances band 1, where each bank joins its output. Above and below,
# every fixed unit lies between the ring and the bank of the phase 90
# deg behind, and every bank unit between the bank of the opposite
# phase and the fixed unit of the phase 90 deg ahead, so band 2 is
# balanced there too. Side by side no arrangement with both halves
# centred can be: here the fixed units of 0 and 180 take the corners.
# Stages 1 and 2 therefore have a vss shield between their columns
# (stage table), and stage 3's columns stand too far apart to couple.
set pattern {
    {0 1 3 2}
    {3 0 2 1}
    {1 2 0 3}
    {2 3 1 0}
}
set fixed_rows {0 3}

# Unit of output p: top plate on input p-1, bottom plate on output p
# (fixed) or on bank node p (bank).
set top_shift 3

# Resistor row, left to right: dummy, halves a of 0 90 180 270, halves
# b of 270 180 90 0, dummy. Both halves of a phase sit at mirrored
# places, so their centroid is the row centre.
set row_phases {0 1 2 3 3 2 1 0}

# Stage  inputs  outputs  unit MIM w x l (a quarter of the schematic C)
#        column gap  side strip gap  R halves (sum = schematic l)
#        lift of the stage
# In stages 1 and 2 a 0.3 um vss Metal5 shield runs up the middle of
# every column gap, 0.6 um from the plates (M5.f) as the side strips
# are, so every unit has vss beside it on both sides. Stage 3's
# columns stand 5.4 um apart so that its TopMetal2 tracks stay over
# 8 um from the next column's plates and from the ring.
set stages {
    {1 {ph0 ph90 ph180 ph270} {a0 a90 a180 a270}  42.13 42.13  1.5  0.6  14.34 14.35   0.0}
    {2 {a0 a90 a180 a270}     {b0 b90 b180 b270}  27.73 27.72  1.5  0.6  20.14 20.14   5.8}
    {3 {b0 b90 b180 b270}     {o0 o90 o180 o270}  18.06 18.05  5.4  5.4  28.83 28.83  14.5}
}

# Stage  bank nodes  switch fingers  finger w  hold l  rail of the
# switch gates. The switch and hold sizes are the schematic's (w =
# fingers x finger w).
set banks {
    {1 {ka0 ka90 ka180 ka270}  8 11.0   6  band}
    {2 {kb0 kb90 kb180 kb270}  4 10.0  12  band}
    {3 {ko0 ko90 ko180 ko270}  2  8.0  28  band}
}

# Metal3 rails over stages 2 and 3, shared by every group
set rails {vdd 158.0 band 159.2 bandb 160.4}

# ------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic centres the cuts and can leave 45 nm of metal where 50 nm is
# needed, so the metals around small vias are painted 0.1 um wider.
# Every such via sits on a Metal3 band line, which runs on past it and
# gets no pad: pads of two vias side by side on one line leave notches.
proc via {layers x y} {
    foreach layer $layers {
        switch $layer {
            via2 {square m2 $x $y 0.245}
            via3 {square m4 $x $y 0.245}
            via4 {square m4 $x $y 0.245; square m5 $x $y 0.245}
            via5 {square m5 $x $y 0.31; square m6 $x $y 0.95}
            via6 {square m6 $x $y 0.95; square m7 $x $y 0.95}
        }
    }
    foreach layer $layers {
        switch $layer {
            via5    {square via5 $x $y 0.31}
            via6    {square via6 $x $y 0.95}
            default {square $layer $x $y 0.145}
        }
    }
}

# Device wiring gets pads 0.1 um wider than the via box (0.39 um)
proc device_via {layers x y} {
    foreach layer $layers {
        switch $layer {
            via1 {square m1 $x $y 0.195; square m2 $x $y 0.195}
            via2 {square m2 $x $y 0.195}
            via3 {square m4 $x $y 0.195}
        }
    }
    foreach layer $layers {
        square $layer $x $y 0.145
    }
}

proc place {device name x y args} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$device $name {*}$args
}

proc port_label {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ------------------------------------------------------------------
# Band of shielded lines under a stage
# ------------------------------------------------------------------

# Slots 0 to 8 carry the inputs (S I0 S I1 S I2 S I3 S) below the ring,
# slots 9 to 17 the outputs (S O0 S O1 S O2 S O3 S) under the bottom
# dummy strip. Every line has a vss shield on both sides, so every
# phase sees the same neighbours.
proc slot_y {yr slot} {
    if {$slot < 9} {
        return [expr {$yr - 6.8 + 0.7 * $slot}]
    }
    return [expr {$yr - 5.9 + 0.7 * $slot}]
}

proc in_slot {phase}  {return [expr {1 + 2 * $phase}]}
proc out_slot {phase} {return [expr {10 + 2 * $phase}]}

proc line {yr slot x0 x1} {
    set y [slot_y $yr $slot]
    rect m3 $x0 [expr {$y - 0.175}] $x1 [expr {$y + 0.175}]
}

# ------------------------------------------------------------------
# Band of bank lines under the top dummy strip
# ------------------------------------------------------------------

# Slots 0 to 8 carry the bank nodes (S K0 S K1 S K2 S K3 S) under the
# top dummy strip, shielded like the outputs under the bottom one.
# Only bank nodes run here: in band 2 a bank node beside its own
# output would add to the fixed C. The lines are 0.2 um wide to keep
# down the bank nodes' capacitance, which loads the outputs in band 1,
# so every via onto them gets a Metal3 pad.
proc top_slot_y {y1 slot} {
    return [expr {$y1 + 0.9 + 0.7 * $slot}]
}

proc bank_slot {phase} {return [expr {1 + 2 * $phase}]}
set top_shields {0 2 4 6 8}

proc top_line {y1 slot x0 x1} {
    set y [top_slot_y $y1 $slot]
    rect m3 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
}

# Metal3 pad for a via onto a top band line
proc top_pad {x y} {
    square m3 $x $y 0.195
}

# Ties to the strip's Metal5 frame, away from the corner pads
proc top_tie {x y1} {
    global top_shields
    rect m2 [expr {$x - 0.3}] [expr {[top_slot_y $y1 0] - 0.245}] [expr {$x + 0.3}] [expr {[top_slot_y $y1 8] + 0.245}]
    foreach slot $top_shields {
        top_pad $x [top_slot_y $y1 $slot]
        via {via2} $x [top_slot_y $y1 $slot]
    }
    via {via3 via4} $x [top_slot_y $y1 4]
}

# ------------------------------------------------------------------
# Unit array with its tracks
# ------------------------------------------------------------------

# Every column carries four TopMetal2 tracks (top plates, inputs) over
# its whole height, in an order rotated back by one per column, so
# every unit lies under one of every phase and every phase takes every
# track place once. Below them each column has one Metal4 track for
# each row's bottom plate: the fixed units' outputs run down to the
# bottom band, the banks up to the top one, outputs on the left and
# banks on the right of the column centre. Each phase has one fixed
# unit in the top row and one in the bottom row, and one bank in each
# middle row, so every phase gets the same track lengths and every
# track passes under the same units of every phase. The top row's
# output track runs on to the top of the array for the switches. The
# tracks are packed at the column centre, because Magic couples edges
# within 8 um and a track near the array edge would otherwise see the
# vss ring where the others see units.
set top_pitch 4.5
set row_track {-2.4 1.2 3.6 -1.2}

proc track_x {cx pitch track count} {
    return [grid [expr {$cx + ($track - ($count - 1) / 2.0) * $pitch}]]
}

proc column_x {x0 w gap column} {
    return [expr {$x0 + $column * ($w + 1.2 + $gap) + $w / 2 + 0.6}]
}

proc unit_array {stage x0 y0 w l yr gap} {
    global pattern fixed_rows top_shift top_pitch row_track
    set pitch_x [expr {$w + 1.2 + $gap}]
    set pitch_y [expr {$l + 1.8}]
    set top [expr {$y0 + 4 * $pitch_y - 0.6 + 6.8}]
    set y1 [expr {$top - 6.8}]

    for {set column 0} {$column < 4} {incr column} {
        set cx [column_x $x0 $w $gap $column]
        for {set track 0} {$track < 4} {incr track} {
            set phase [expr {($track - $column + 4) % 4}]
            set x [track_x $cx $top_pitch $track 4]
            rect m7 [expr {$x - 1.0}] [expr {[slot_y $yr 0] - 0.6}] [expr {$x + 1.0}] $top
            via {via3 via4 via5 via6} $x [slot_y $yr [in_slot $phase]]
        }

        for {set row 0} {$row < 4} {incr row} {
            set phase [lindex $pattern $row $column]
            set ux [expr {$x0 + $column * $pitch_x}]
            set uy [expr {$y0 + (3 - $row) * $pitch_y}]
            place cap_cmim C${stage}_${row}${column} $ux $uy w $w l $l wmax 80 lmax 80
            set cy [expr {$uy + $l / 2 + 0.6}]
            set xb [grid [expr {$cx + [lindex $row_track $row]}]]
            set xt [track_x $cx $top_pitch [expr {($phase + $top_shift + $column) % 4}] 4]
            rect via4 [expr {$xb - 0.2}] [expr {$cy - $l / 4}] [expr {$xb + 0.2}] [expr {$cy + $l / 4}]
            rect via6 [expr {$xt - 0.95}] [expr {$cy - $l / 4}] [expr {$xt + 0.95}] [expr {$cy + $l / 4}]

            if {$row in $fixed_rows} {
                set end [expr {$row == 0 ? $top - 0.3 : $uy + $l + 1.2}]
                rect m4 [expr {$xb - 0.3}] [expr {[slot_y $yr 9] - 0.175}] [expr {$xb + 0.3}] $end
                via {via3} $xb [slot_y $yr [out_slot $phase]]
            } else {
                rect m4 [expr {$xb - 0.3}] $uy [expr {$xb + 0.3}] [expr {$top - 0.3}]
                top_pad $xb [top_slot_y $y1 [bank_slot $phase]]
                via {via3} $xb [top_slot_y $y1 [bank_slot $phase]]
            }
        }
    }
}

# ------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------

# Four 5 um MIM strips, both plates on vss, 0.6 um above and below the
# units (their own row spacing) and at the side strip gap beside them:
# a Metal5 frame joins the bottom plates, and a TopVia1 pad in each
# corner ties one strip's top plate to it.
proc dummy_ring {stage x0 y0 x1 y1 gap} {
    set left  [expr {$x0 - $gap - 6.2}]
    set right [expr {$x1 + $gap + 6.2}]
    set long_x [expr {$x1 - $x0 - 1.2}]
    set long_y [expr {$y1 - $y0 - 1.2}]
    place cap_cmim D${stage}_bottom $x0 [expr {$y0 - 6.8}] w $long_x l 5 wmax 200 lmax 200
    place cap_cmim D${stage}_top    $x0 [expr {$y1 + 0.6}] w $long_x l 5 wmax 200 lmax 200
    place cap_cmim D${stage}_left   $left $y0 w 5 l $long_y wmax 200 lmax 200
    place cap_cmim D${stage}_right  [expr {$x1 + $gap}] $y0 w 5 l $long_y wmax 200 lmax 200

    rect m5 $left [expr {$y0 - 6.8}] $right [expr {$y0 - 0.6}]
    rect m5 $left [expr {$y1 + 0.6}] $right [expr {$y1 + 6.8}]
    rect m5 $left [expr {$y0 - 0.6}] [expr {$x0 - $gap}] [expr {$y1 + 0.6}]
    rect m5 [expr {$x1 + $gap}] [expr {$y0 - 0.6}] $right [expr {$y1 + 0.6}]

    # corner pads, 1 um inside the ring's outer edge
    foreach {qx qy} [list $left [expr {$y0 - 6.8}] $left [expr {$y1 + 0.6}] \
                          [expr {$right - 6.2}] [expr {$y1 + 0.6}] [expr {$right - 6.2}] [expr {$y0 - 6.8}]] {
        rect m6 [expr {$qx + 1.0}] [expr {$qy + 1.0}] [expr {$qx + 5.2}] [expr {$qy + 5.2}]
        rect via5 [expr {$qx + 1.5}] [expr {$qy + 1.5}] [expr {$qx + 4.7}] [expr {$qy + 4.7}]
    }
    rect m6 [expr {$left + 1.0}] [expr {$y0 - 6.0}] [expr {$x0 + 1.0}] [expr {$y0 - 1.4}]
    rect m6 [expr {$left + 1.0}] [expr {$y1 - 1.0}] [expr {$x0 - $gap - 0.8}] [expr {$y1 + 5.8}]
    rect m6 [expr {$x1 - 1.0}] [expr {$y1 + 1.4}] [expr {$right - 1.0}] [expr {$y1 + 6.0}]
    rect m6 [expr {$x1 + $gap + 0.8}] [expr {$y0 - 5.8}] [expr {$right - 1.0}] [expr {$y0 + 1.0}]
}

# ------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------

# Ten bars at 4 um pitch hang below the band. Halves a take the input
# at their top, halves b give the output at their top, and nested
# Metal2 straps under the row join each phase's two bottoms. A vss
# stub runs up between every two bars, so every rising stub has the
# same neighbours whatever the row order.
proc shield_stub {x yr bottom} {
    rect m2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {[slot_y $yr 16] + 0.3}]
    foreach slot {0 2 4 6 8 9 11 13 15} {
        via {via2} $x [slot_y $yr $slot]
    }
}

proc resistor_row {stage xm yr half_a half_b} {
    global row_phases
    set xm [grid $xm]
    set pitch 4.0
    set head [expr {$yr - 7.7}]
    set long [expr {max($half_a, $half_b)}]
    set bottom_head [expr {$head - $long - 0.85}]

    for {set bar 0} {$bar < 10} {incr bar} {
        set x [expr {$xm + ($bar - 4.5) * $pitch}]
        set length [expr {$bar < 5 ? $half_a : $half_b}]
        set cy [expr {$head - 0.425 - $length / 2}]
        place rppd R${stage}_$bar [expr {$x - 1.5}] [expr {$cy - $length / 2 - 0.43}] \
            w 3 l $length bar 0 guard 0
        set top_y [expr {$cy + $length / 2 + 0.1}]

        if {$bar == 0 || $bar == 9} {
            rect m2 [expr {$x - 0.3}] [expr {$cy - $length / 2 - 0.4}] [expr {$x + 0.3}] $head
            shield_stub $x $yr [expr {$head - 0.37}]
            continue
        }
        shield_stub [expr {$x - $pitch / 2}] $yr [expr {$head - 0.37}]
        set phase [lindex $row_phases [expr {$bar - 1}]]
        if {$bar < 5} {
            set slot [in_slot $phase]
            rect m2 [expr {$x - 0.3}] $top_y [expr {$x + 0.3}] [expr {[slot_y $yr 7] + 0.3}]
        } else {
            set slot [out_slot $phase]
            rect m2 [expr {$x - 0.3}] $top_y [expr {$x + 0.3}] [expr {[slot_y $yr 16] + 0.3}]
        }
        via {via2} $x [slot_y $yr $slot]

        if {$bar < 5} {
            set partner [expr {$xm + (4.5 - $bar) * $pitch}]
            set y [expr {$bottom_head - (5 - $bar) * 0.9}]
            rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$cy - $length / 2 - 0.1}]
            rect m2 [expr {$partner - 0.3}] [expr {$y - 0.3}] [expr {$partner + 0.3}] [expr {$cy - $length / 2 - 0.1}]
            rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$partner + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# ------------------------------------------------------------------
# Shield ties
# ------------------------------------------------------------------

proc shield_tie {x yr {first 0}} {
    rect m2 [expr {$x - 0.3}] [expr {[slot_y $yr $first] - 0.3}] [expr {$x + 0.3}] [expr {[slot_y $yr 17] + 0.3}]
    foreach slot {0 2 4 6 8 9 11 13 15} {
        if {$slot >= $first} {via {via2} $x [slot_y $yr $slot]}
    }
    via {via2 via3 via4} $x [slot_y $yr 17]
}

# ------------------------------------------------------------------
# Bank switches and holds
# ------------------------------------------------------------------

# A group is drawn in a frame whose y runs away from its band: world
# y = frame_y + frame_dir * y. A group under its band is drawn upside
# down.
proc frame {y dir} {
    global frame_y frame_dir
    set frame_y $y
    set frame_dir $dir
}

proc fy {y} {
    global frame_y frame_dir
    return [expr {$frame_y + $frame_dir * $y}]
}

proc local_y {y} {
    global frame_y frame_dir
    return [expr {($y - $frame_y) * $frame_dir}]
}

proc frect {layer x0 y0 x1 y1} {
    set a [fy $y0]
    set b [fy $y1]
    rect $layer $x0 [expr {min($a, $b)}] $x1 [expr {max($a, $b)}]
}

proc fvia {layers x y} {
    device_via $layers $x [fy $y]
}

proc rail_y {name} {
    global rails
    return [local_y [dict get $rails $name]]
}

# A MOS is placed by its prBoundary (lower left at x, y in the frame),
# which lies 0.46 um inside Magic's bounding box of the device on every
# side; turn 1 stands a device on end, drain up.
proc fplace {device name x y height turn args} {
    global frame_dir
    set wy [expr {$frame_dir > 0 ? [fy $y] : [fy $y] - $height}]
    place $device $name $x $wy {*}$args
    select cell $name
    if {$turn} {clockwise 90}
    if {$frame_dir < 0} {upsidedown}
    select cell $name
    move to [grid [expr {$x - 0.46}]]um [grid [expr {$wy - 0.46}]]um
    select clear
}

# Riser from the band into the group, over the whole band, with its
# via at its own slot
proc riser {x far near slot_y} {
    frect m2 [expr {$x - 0.15}] $far [expr {$x + 0.15}] $near
    top_pad $x [fy $slot_y]
    fvia {via2} $x $slot_y
}

# A single finger gets conn_gates 0: with 1 the generator lays a gate
# bar along the whole device, 0.12 um from a narrow hold's source and
# drain pads (M1.b). The holds' gate contacts are shortened to the
# middle of the gate as well (polycov 50).
set switch_options {guard 1 conn_gates 1 topc 1 botc 1 viagate 0 full_metal 0 gtc 0}
set single_options {guard 1 conn_gates 0 topc 1 botc 1 viagate 0 full_metal 0 gtc 0}

# One unit a phase: the switch (gate bar up over the bare top of its
# ring), then its hold standing on end (drain up, gate out of the bare
# right side). Tops are level, so the drains meet on a Metal3 bar
# above; the sources meet on a Metal2 bar along the switch's lower
# edge. Gates and rings reach the rails in Metal2. Returns the extent
# of the unit's n-well.
proc switch_unit {stage phase x ws hs hh top nf finger hold_l hold_x gate_rail} {
    global switch_options single_options
    set ys [expr {$top - $hs}]
    set hx [expr {$x + $hold_x}]
    set yh [expr {$top - $hh}]
    fplace sg13_lv_pmos MS${stage}$phase $x $ys $hs 0 w $finger l 0.13 nf $nf {*}$switch_options
    fplace sg13_lv_pmos MH${stage}$phase $hx $yh $hh 1 w 0.15 l $hold_l nf 1 polycov 50 {*}$single_options

    # switch gate
    frect m1 [expr {$x + 0.51}] [expr {$top - 0.45}] [expr {$x + $ws - 0.51}] [expr {$top + 0.45}]
    frect m1 [expr {$x - 1.195}] [expr {$top + 0.06}] [expr {$x + 0.6}] [expr {$top + 0.45}]
    fvia {via1} [expr {$x - 1.0}] [expr {$top + 0.255}]
    frect m2 [expr {$x - 1.15}] [expr {$top + 0.255}] [expr {$x - 0.85}] [rail_y $gate_rail]
    fvia {via2} [expr {$x - 1.0}] [rail_y $gate_rail]

    # drains of switch and hold to the bank node bar
    for {set strip 0} {$strip <= $nf} {incr strip 2} {
        set xs [expr {$x + 0.51 * ($strip + 1)}]
        frect m2 [expr {$xs - 0.1}] [expr {$top - 0.62}] [expr {$xs + 0.1}] [expr {$top + 1.0}]
        fvia {via2} $xs [expr {$top + 1.0}]
    }
    set xd [expr {$hx + 0.675}]
    frect m1 [expr {$hx + 0.57}] [expr {$top - 0.9}] [expr {$hx + 0.78}] [expr {$top - 0.36}]
    frect m2 [expr {$hx + 0.53}] [expr {$top - 0.61}] [expr {$hx + 0.82}] [expr {$top + 1.0}]
    fvia {via2} $xd [expr {$top + 1.0}]
    frect m3 [expr {$x + 0.31}] [expr {$top + 0.8}] [expr {$xd + 0.2}] [expr {$top + 1.2}]

    # switch sources
    for {set strip 1} {$strip < $nf} {incr strip 2} {
        set xs [expr {$x + 0.51 * ($strip + 1)}]
        frect m2 [expr {$xs - 0.1}] [expr {$ys - 0.7}] [expr {$xs + 0.1}] [expr {$ys + 0.62}]
    }
    frect m2 [expr {$x + 0.92}] [expr {$ys - 0.7}] [expr {$x + $ws - 0.92}] [expr {$ys - 0.4}]

    # rings: switch to hold in Metal1, switch to the vdd rail
    frect m1 [expr {$x + $ws - 0.08}] [expr {$top - 1.5}] [expr {$hx + 0.08}] [expr {$top - 1.1}]
    set xv [expr {$x + $ws + 0.165}]
    fvia {via1} $xv [expr {$top - 1.3}]
    frect m2 [expr {$xv - 0.15}] [expr {$top - 1.3}] [expr {$xv + 0.15}] [rail_y vdd]
    fvia {via2} $xv [rail_y vdd]

    # hold source to its ring; its Metal2 pad grown to the minimum area
    frect m1 [expr {$hx + 0.57}] [expr {$yh - 0.08}] [expr {$hx + 0.78}] [expr {$yh + 0.66}]
    frect m2 [expr {$hx + 0.53}] [expr {$yh - 0.3}] [expr {$hx + 0.82}] [expr {$yh + 0.61}]

    # hold gate
    set yc [expr {$yh + $hh / 2}]
    frect m1 [expr {$hx + 0.9}] [expr {$yc - 0.2}] [expr {$hx + 2.095}] [expr {$yc + 0.2}]
    fvia {via1} [expr {$hx + 1.9}] $yc
    frect m2 [expr {$hx + 1.75}] $yc [expr {$hx + 2.05}] [rail_y bandb]
    fvia {via2} [expr {$hx + 1.9}] [rail_y bandb]

    return [list [expr {$x - 0.46}] [expr {$hx + 1.81}] [expr {$top - max($hs, $hh) - 0.46}] [expr {$top + 0.46}]]
}

# Bank node riser from the drain bar into the top band
proc bank_riser {x y1 top phase} {
    set far [expr {min([local_y [top_slot_y $y1 0]], [local_y [top_slot_y $y1 8]]) - 0.3}]
    riser $x $far [expr {$top + 1.0}] [local_y [top_slot_y $y1 [bank_slot $phase]]]
    fvia {via2} $x [expr {$top + 1.0}]
}

proc unit_size {nf finger hold_l} {
    set ws [expr {0.51 * $nf + 1.02}]
    set hs [expr {$finger + 1.18}]
    set hh [expr {$hold_l + 1.46}]
    return [list $ws $hs $hh [expr {max($hs + 1.2, $hh + 0.96)}]]
}

# The groups of stages 2 and 3 stand on their own rings, one unit
# over each column: unit p over the column whose top row holds p, so
# that its output comes straight up the top row's track to the source
# bar. The units stand in the order of the pattern's top row.
proc track_group {stage geometry nf finger hold_l gate_rail} {
    global pattern row_track
    lassign $geometry x0 x1 y1 w gap
    lassign [unit_size $nf $finger $hold_l] ws hs hh top
    set wells {}
    for {set phase 0} {$phase < 4} {incr phase} {
        set cx [column_x $x0 $w $gap [lsearch [lindex $pattern 0] $phase]]
        set xo [grid [expr {$cx + [lindex $row_track 0]}]]
        set x [expr {$xo - $ws / 2}]
        set ys [expr {$top - $hs}]
        lappend wells [switch_unit $stage $phase $x $ws $hs $hh $top $nf $finger $hold_l [expr {$ws + 3.0}] $gate_rail]

        frect m4 [expr {$xo - 0.3}] -0.3 [expr {$xo + 0.3}] [expr {$ys - 0.35}]
        square m3 $xo [fy [expr {$ys - 0.55}]] 0.195
        fvia {via2 via3} $xo [expr {$ys - 0.55}]
        bank_riser [expr {$x + $ws + 1.65}] $y1 $top $phase
    }
    return [list $wells $top]
}

# Stage 1's group hangs under its top band, which runs on over stage
# 2, one unit over each column of stage 2. Unit p takes its output
# from stage 2's first top-plate track where it carries p, carried on
# up from stage 2's ring in TopMetal2 to the source bar.
proc riser_group {stage geometry next nf finger hold_l gate_rail} {
    global top_pitch
    lassign $geometry x0 x1 y1
    lassign $next next_x0 next_x1 next_y1 next_w next_gap
    lassign [unit_size $nf $finger $hold_l] ws hs hh top
    set wells {}
    for {set phase 0} {$phase < 4} {incr phase} {
        set cx [column_x $next_x0 $next_w $next_gap [expr {(4 - $phase) % 4}]]
        set xt [track_x $cx $top_pitch 0 4]
        set x [expr {$xt - $ws / 2}]
        set ys [expr {$top - $hs}]
        lappend wells [switch_unit $stage $phase $x $ws $hs $hh $top $nf $finger $hold_l [expr {$ws + 3.0}] $gate_rail]

        set y [expr {$ys - 0.55}]
        square m3 $xt [fy $y] 0.245
        fvia {via2} $xt $y
        via {via3 via4 via5 via6} $xt [fy $y]
        rect m7 [expr {$xt - 1.0}] [expr {$next_y1 + 6.8}] [expr {$xt + 1.0}] [expr {[fy $y] + 0.95}]
        bank_riser [expr {$x + $ws + 1.65}] $y1 $top $phase
    }
    return [list $wells $top]
}

# One n-well under the group's units
proc group_well {wells} {
    set left 1e9
    set right -1e9
    foreach well $wells {
        lassign $well x0 x1 y0 y1
        set left [expr {min($left, $x0)}]
        set right [expr {max($right, $x1)}]
    }
    frect nwell $left $y0 $right $y1
    return $right
}

# Band inverter, gates to band, drains to bandb, drawn like the
# switches; the NMOS ring takes vss from the band's shields.
proc band_inverter {x y1 top} {
    global single_options
    set far [expr {min([local_y [top_slot_y $y1 0]], [local_y [top_slot_y $y1 8]]) - 0.3}]
    fplace sg13_lv_pmos MI1 $x [expr {$top - 2.18}] 2.18 0 w 1 l 0.13 nf 1 {*}$single_options
    fplace sg13_lv_nmos MI2 [expr {$x + 5.0}] [expr {$top - 1.68}] 1.68 0 w 0.5 l 0.13 nf 1 {*}$single_options

    foreach xd [list $x [expr {$x + 5.0}]] height {2.18 1.68} {
        set yd [expr {$top - $height}]
        frect m1 [expr {$xd + 0.635}] [expr {$top - 0.45}] [expr {$xd + 0.895}] [expr {$top + 0.45}]
        frect m1 [expr {$xd - 1.195}] [expr {$top + 0.06}] [expr {$xd + 0.895}] [expr {$top + 0.45}]
        fvia {via1} [expr {$xd - 1.0}] [expr {$top + 0.255}]
        frect m2 [expr {$xd - 1.15}] [expr {$top + 0.255}] [expr {$xd - 0.85}] [rail_y band]
        fvia {via2} [expr {$xd - 1.0}] [rail_y band]

        # unused lower gate contact grown to the minimum area
        frect m1 [expr {$xd + 0.46}] [expr {$yd + 0.29}] [expr {$xd + 1.07}] [expr {$yd + 0.45}]

        frect m2 [expr {$xd + 0.41}] [expr {$top - 0.62}] [expr {$xd + 0.61}] [rail_y bandb]
        fvia {via2} [expr {$xd + 0.51}] [rail_y bandb]

        frect m1 [expr {$xd + 1.17}] [expr {$top - 1.0}] [expr {$xd + 1.45}] [expr {$top - 0.7}]
        frect m2 [expr {$xd + 0.92}] [expr {$top - 1.06}] [expr {$xd + 1.12}] [expr {$top - 0.3}]
        fvia {via1} [expr {$xd + 1.695}] [expr {$top - 0.85}]
    }

    frect m2 [expr {$x + 1.545}] [expr {$top - 0.85}] [expr {$x + 1.845}] [rail_y vdd]
    fvia {via2} [expr {$x + 1.695}] [rail_y vdd]
    riser [expr {$x + 6.695}] $far [expr {$top - 0.85}] [local_y [top_slot_y $y1 0]]
}

# ------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------

set ring_left 0.0
set previous {}
foreach stage $stages {
    lassign $stage index inputs outputs w l gap strip half_a half_b yr
    set x0 [expr {$ring_left + $strip + 6.2}]
    set y0 [expr {$yr + 6.8}]
    set x1 [expr {$x0 + 4 * ($w + 1.2 + $gap) - $gap}]
    set y1 [expr {$y0 + 4 * ($l + 1.8) - 0.6}]
    set ring_right [expr {$x1 + $strip + 6.2}]

    unit_array $index $x0 $y0 $w $l $yr $gap
    dummy_ring $index $x0 $y0 $x1 $y1 $strip
    if {$strip < $gap} {
        for {set column 1} {$column < 4} {incr column} {
            set x [expr {$x0 + $column * ($w + 1.2 + $gap) - $gap / 2}]
            rect m5 [expr {$x - 0.15}] [expr {$y0 - 0.6}] [expr {$x + 0.15}] [expr {$y1 + 0.6}]
        }
    }
    resistor_row $index [expr {($x0 + $x1) / 2}] $yr $half_a $half_b
    shield_tie [expr {$x0 - 3.0}] $yr

    # input band: from the left edge of stage 1, else from the previous stage
    set in_start [expr {$index == 1 ? $ring_left : $x0 - 6.0}]
    for {set slot 0} {$slot < 9} {incr slot} {
        line $yr $slot $in_start [expr {$x1 + 0.5}]
    }

    # output band, continued into the next stage's input band
    set out_end [expr {$index == 3 ? $ring_right : $x1 + 1.5}]
    for {set slot 9} {$slot < 18} {incr slot} {
        line $yr $slot [expr {$x0 - 5.5}] $out_end
    }

    if {$previous ne {}} {
        lassign $previous last_x1 last_yr
        for {set slot 0} {$slot < 9} {incr slot} {
            set from [slot_y $last_yr [expr {$slot + 9}]]
            set to [slot_y $yr $slot]
            set step [expr {$to < $from ? $slot : 8 - $slot}]
            set x [expr {$last_x1 + 1.5 + 0.7 * $step}]
            rect m3 [expr {$last_x1 + 1.0}] [expr {$from - 0.175}] [expr {$x + 0.175}] [expr {$from + 0.175}]
            rect m3 [expr {$x - 0.175}] [expr {min($from, $to) - 0.175}] [expr {$x + 0.175}] [expr {max($from, $to) + 0.175}]
            rect m3 [expr {$x - 0.175}] [expr {$to - 0.175}] [expr {$x0 - 6.0}] [expr {$to + 0.175}]
        }

        # rings 0.2 um apart, so the side strips' top plates keep
        # 1.64 um (TM1.b); Metal5 bridges the gap
        rect m5 [expr {$ring_left - 0.2}] [expr {$y0 - 6.8}] $ring_left [expr {$y1 + 6.8}]
    }

    # net names on the inner nodes, for probing and the extracted netlist
    if {$index < 3} {
        for {set phase 0} {$phase < 4} {incr phase} {
            set y [grid [slot_y $yr [out_slot $phase]]]
            set x [grid [expr {$x0 - 5.0}]]
            box values ${x}um ${y}um ${x}um ${y}um
            label [lindex $outputs $phase] c m3
        }
    }

    set geometry($index) [list $x0 $x1 $y1 $w $gap $ring_right]
    set previous [list $x1 $yr]
    set ring_left [expr {$ring_right + 0.2}]
}
shield_tie [expr {$x1 + 3.0}] $yr 9

# ------------------------------------------------------------------
# Bank groups, band inverter and rails
# ------------------------------------------------------------------

set rails_left [expr {[lindex $geometry(1) end] + 0.5}]
foreach bank $banks {
    lassign $bank index nodes nf finger hold_l gate_rail
    lassign $geometry($index) x0 x1 y1
    if {$index == 1} {
        frame [expr {$y1 + 0.5}] -1
        lassign [riser_group $index $geometry(1) $geometry(2) $nf $finger $hold_l $gate_rail] wells top
        band_inverter [expr {$rails_left + 1.5}] $y1 $top
        set band_end [expr {[group_well $wells] + 0.6}]
    } else {
        frame [expr {$y1 + 6.8}] 1
        lassign [track_group $index $geometry($index) $nf $finger $hold_l $gate_rail] wells top
        group_well $wells
        set band_end [expr {$x1 + 1.5}]
    }

    # bank lines only as far as the tracks and risers reach, shields on
    lassign $geometry($index) x0 x1 y1 w gap
    set bank_end [expr {$index == 1 ? $band_end : [column_x $x0 $w $gap 3] + 4.2}]
    foreach slot $top_shields {
        top_line $y1 $slot [expr {$x0 - 5.5}] $band_end
    }
    for {set phase 0} {$phase < 4} {incr phase} {
        top_line $y1 [bank_slot $phase] [expr {[column_x $x0 $w $gap 0] - 0.6}] $bank_end
    }
    top_tie [expr {$x0 - 0.9}] $y1
    top_tie [expr {$x1 + 0.9}] $y1

    for {set phase 0} {$phase < 4} {incr phase} {
        set y [grid [top_slot_y $y1 [bank_slot $phase]]]
        set x [grid [expr {[column_x $x0 $w $gap 0] - 0.3}]]
        box values ${x}um ${y}um ${x}um ${y}um
        label [lindex $nodes $phase] c m3
    }
}

foreach {name y} $rails {
    rect m3 $rails_left [expr {$y - 0.3}] $ring_right [expr {$y + 0.3}]
}
set y [grid [dict get $rails bandb]]
box values [grid [expr {$rails_left + 0.3}]]um ${y}um [grid [expr {$rails_left + 0.3}]]um ${y}um
label bandb c m3

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

set first_yr [lindex $stages 0 end]
for {set phase 0} {$phase < 4} {incr phase} {
    set y [slot_y $first_yr [in_slot $phase]]
    port_label [lindex $stages 0 1 $phase] m3 0.0 [expr {$y - 0.175}] 0.35 [expr {$y + 0.175}] [expr {$phase + 1}]
}
for {set phase 0} {$phase < 4} {incr phase} {
    set y [slot_y $yr [out_slot $phase]]
    port_label [lindex $outputs $phase] m3 [expr {$ring_right - 0.35}] [expr {$y - 0.175}] $ring_right [expr {$y + 0.175}] [expr {$phase + 5}]
}
set y [expr {$first_yr + 20.0}]
port_label vss m5 0.5 $y 5.5 [expr {$y + 2.0}] 9
foreach {name index} {vdd 10 band 11} {
    set y [dict get $rails $name]
    port_label $name m3 [expr {$ring_right - 0.35}] [expr {$y - 0.3}] $ring_right [expr {$y + 0.3}] $index
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
gds write build/layout/ppf_rcpf.gds
quit -noprompt
