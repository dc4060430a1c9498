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
# Every row, column and 2 x 2 quadrant holds each phase once, and each
# phase's centroid is the array centre. Side by side, a phase touches
# each neighbouring phase three times; above and below, each
# neighbouring phase once and the opposite phase four times. Every
# pair thus touches four times, and every phase meets the ring four
# times.
set pattern {
    {0 1 2 3}
    {2 3 0 1}
    {1 2 3 0}
    {3 0 1 2}
}

# Unit of output p: top plate on input p-1, bottom plate on output p.
set top_shift 3

# Resistor row, left to right: dummy, halves a of 0 90 180 270, halves
# b of 270 180 90 0, dummy. Both halves of a phase sit at mirrored
# places, so their centroid is the row centre.
set row_phases {0 1 2 3 3 2 1 0}

# Stage  inputs  outputs  unit MIM w x l (a quarter of the schematic C)
#        column gap  R halves (sum = schematic l)  lift of the stage
# Stage 3's columns stand 5.4 um apart so that its TopMetal2 tracks
# stay over 8 um from the next column's plates and from the ring.
set stages {
    {1 {ph0 ph90 ph180 ph270} {a0 a90 a180 a270}  42.13 42.13  0.6  14.34 14.35   0.0}
    {2 {a0 a90 a180 a270}     {b0 b90 b180 b270}  27.73 27.72  0.6  20.14 20.14   5.8}
    {3 {b0 b90 b180 b270}     {o0 o90 o180 o270}  18.06 18.05  5.4  28.83 28.83  14.5}
}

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
# Unit array with its tracks
# ------------------------------------------------------------------

# Every column carries four TopMetal2 tracks (top plates, inputs) and
# four Metal4 tracks (bottom plates, outputs) over its whole height,
# in an order rotated back by one per column. Every unit lies under
# one track of every phase, every phase takes every track place once,
# and tracks that face each other across two columns are one net.
# The tracks are packed at the column centre, because Magic couples
# edges within 8 um and a track near the array edge would otherwise
# see the vss ring where the others see units.
set top_pitch    4.5
set bottom_pitch 1.2

proc track_x {cx pitch track} {
    return [grid [expr {$cx + ($track - 1.5) * $pitch}]]
}

proc unit_array {stage x0 y0 w l yr gap} {
    global pattern top_shift top_pitch bottom_pitch
    set pitch_x [expr {$w + 1.2 + $gap}]
    set pitch_y [expr {$l + 1.8}]
    set top [expr {$y0 + 4 * $pitch_y - 0.6 + 6.8}]

    for {set column 0} {$column < 4} {incr column} {
        set cx [expr {$x0 + $column * $pitch_x + $w / 2 + 0.6}]
        for {set track 0} {$track < 4} {incr track} {
            set phase [expr {($track - $column + 4) % 4}]
            set x [track_x $cx $top_pitch $track]
            rect m7 [expr {$x - 1.0}] [expr {[slot_y $yr 0] - 0.6}] [expr {$x + 1.0}] $top
            via {via3 via4 via5 via6} $x [slot_y $yr [in_slot $phase]]
            set x [track_x $cx $bottom_pitch $track]
            rect m4 [expr {$x - 0.3}] [expr {[slot_y $yr 9] - 0.175}] [expr {$x + 0.3}] [expr {$top - 0.3}]
            via {via3} $x [slot_y $yr [out_slot $phase]]
        }

        for {set row 0} {$row < 4} {incr row} {
            set phase [lindex $pattern $row $column]
            set ux [expr {$x0 + $column * $pitch_x}]
            set uy [expr {$y0 + (3 - $row) * $pitch_y}]
            place cap_cmim C${stage}_${row}${column} $ux $uy w $w l $l wmax 80 lmax 80
            set cy [expr {$uy + $l / 2 + 0.6}]
            set xb [track_x $cx $bottom_pitch [expr {($phase + $column) % 4}]]
            set xt [track_x $cx $top_pitch [expr {($phase + $top_shift + $column) % 4}]]
            rect via4 [expr {$xb - 0.2}] [expr {$cy - $l / 4}] [expr {$xb + 0.2}] [expr {$cy + $l / 4}]
            rect via6 [expr {$xt - 0.95}] [expr {$cy - $l / 4}] [expr {$xt + 0.95}] [expr {$cy + $l / 4}]
        }
    }
}

# ------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------

# Four 5 um MIM strips at the units' own spacing (gap in x, 0.6 um in
# y), both plates on vss: a Metal5 frame joins the bottom plates, and
# a TopVia1 pad in each corner ties one strip's top plate to it.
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
# Stages
# ------------------------------------------------------------------

set ring_left 0.0
set previous {}
foreach stage $stages {
    lassign $stage index inputs outputs w l gap half_a half_b yr
    set x0 [expr {$ring_left + $gap + 6.2}]
    set y0 [expr {$yr + 6.8}]
    set x1 [expr {$x0 + 4 * ($w + 1.2 + $gap) - $gap}]
    set y1 [expr {$y0 + 4 * ($l + 1.8) - 0.6}]
    set ring_right [expr {$x1 + $gap + 6.2}]

    unit_array $index $x0 $y0 $w $l $yr $gap
    dummy_ring $index $x0 $y0 $x1 $y1 $gap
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

    set previous [list $x1 $yr]
    set ring_left [expr {$ring_right + 0.2}]
}
shield_tie [expr {$x1 + 3.0}] $yr 9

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

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
gds write build/layout/ppf_rcpf.gds
quit -noprompt
