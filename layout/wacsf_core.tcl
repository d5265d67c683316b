# Sampler core layout

# Device sizes
set sampler_w 2
set sampler_l 0.15
set replica_w 2.0
set replica_l 0.15
set track_w 1
set track_units 2
set hold_w 0.84
set hold_units 1
set steer_l 0.15
set tail_w 2
set tail_l 2
set tail_units 24
set tail_columns 12
set cap_w 11
set cap_l 11
set cap_units 4

# Placement pitches and gaps
set out_dir build/layout
set tail_pitch 3.5
set tail_row_pitch 7
set steer_pitch 3
set cap_gap 3.5

# Cross-coupling finger lengths, set from the extracted couplings (see below)
set cross_tail_hp 14.3
set cross_tail_hn 6.5
set cross_gate_hp 9.2
set cross_gate_hn 9.3

if {$tail_columns % 2 != 0 || (2 * $tail_units) % $tail_columns != 0} {
    error "tail_columns must be even and divide both halves' tail units"
}

file mkdir $out_dir
cd $out_dir
snap internal

# Drawing helpers in um

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Straight wire, centred width
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Via sizes and pads
set via_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
set via_margin {mcon 0.06 via1 0.06 via2 0.06 via3 0.06 via4 0.13}
set via_pad {mcon {li met1} via1 {met1 met2} via2 {met2 met3} via3 {met3 met4} via4 {met4 met5}}
set metal_order {li met1 met2 met3 met4 met5}
set via_between {li mcon met1 via1 met2 via2 met3 via3 met4 via4}

proc via {name x y} {
    global via_size via_pad via_margin
    set half [expr {[dict get $via_size $name] / 2.0}]
    set pad [expr {$half + [dict get $via_margin $name]}]
    foreach layer [dict get $via_pad $name] {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $name [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack between metals
proc stack {from to x y} {
    global metal_order via_between
    set first [lsearch $metal_order $from]
    set last [lsearch $metal_order $to]
    for {set index $first} {$index < $last} {incr index} {
        via [dict get $via_between [lindex $metal_order $index]] $x $y
    }
}

proc label_port {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    label $name c $layer
    port make $index
}

# Tap ring from outer box
proc tap_ring {diffusion contact x1 y1 x2 y2 width} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    set sides [list \
        [list $left $bottom $right [expr {$bottom + $width}]] \
        [list $left [expr {$top - $width}] $right $top] \
        [list $left $bottom [expr {$left + $width}] $top] \
        [list [expr {$right - $width}] $bottom $right $top]]
    set inset [expr {($width - 0.17) / 2.0}]
    foreach layers [list [list $diffusion 0] {li 0.08} {met1 0.06} [list $contact 0] {mcon 0}] {
        lassign $layers layer grow
        foreach side $sides {
            lassign $side side_left side_bottom side_right side_top
            if {$layer ne $diffusion} {
                set side_left [expr {$side_left + $inset - $grow}]
                set side_bottom [expr {$side_bottom + $inset - $grow}]
                set side_right [expr {$side_right - $inset + $grow}]
                set side_top [expr {$side_top - $inset + $grow}]
            }
            rect $layer $side_left $side_bottom $side_right $side_top
        }
    }
}

# Device cells

# Read each generated cell's saved file back for its terminals, so that the
# wiring follows the sizes above without hand-kept offsets.
proc device_cell {name device parameters} {
    load $name
    set merged [dict merge [sky130::${device}_defaults] $parameters]
    sky130::${device}_draw $merged
    save $name
    return [read_shapes $name.mag]
}

proc read_shapes {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set scale 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $shapes
}

proc bounds {rects} {
    set left 1e9
    set bottom 1e9
    set right -1e9
    set top -1e9
    foreach item $rects {
        lassign $item x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# One-finger MOS terminals
proc mos_terminals {shapes} {
    set gate {}
    set left {}
    set right {}
    lassign [bounds [concat {*}[lmap layer {ndiff ndiffc nmoslvt nmos} {
        if {[dict exists $shapes $layer]} {dict get $shapes $layer} else {continue}
    }]]] - diff_bottom - diff_top
    foreach item [dict get $shapes metal1] {
        lassign $item x1 y1 x2 y2
        if {$y1 >= $diff_top - 0.001 || $y2 <= $diff_bottom + 0.001} {
            lappend gate $item
        } elseif {$x2 <= 0} {
            lappend left $item
        } else {
            lappend right $item
        }
    }
    return [dict create gate [bounds $gate] left [bounds $left] right [bounds $right] \
        bottom $diff_bottom top $diff_top]
}

proc place {cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

set mos_options {guard 0 nf 1 m 1 topc 1 botc 0}
set sampler [mos_terminals [device_cell wacsf_core_sampler sky130_fd_pr__nfet_01v8_lvt \
    [dict merge $mos_options [list w $sampler_w l $sampler_l]]]]
set replica [mos_terminals [device_cell wacsf_core_replica sky130_fd_pr__nfet_01v8_lvt \
    [dict merge $mos_options [list w $replica_w l $replica_l]]]]
set track [mos_terminals [device_cell wacsf_core_track sky130_fd_pr__nfet_01v8 \
    [dict merge $mos_options [list w $track_w l $steer_l]]]]
set hold [mos_terminals [device_cell wacsf_core_hold sky130_fd_pr__nfet_01v8 \
    [dict merge $mos_options [list w $hold_w l $steer_l topc 0 botc 1]]]]
set tail [mos_terminals [device_cell wacsf_core_tail sky130_fd_pr__nfet_01v8 \
    [dict merge $mos_options [list w $tail_w l $tail_l]]]]

# Lead each top plate out in metal 4 to a via in the channel above or below,
# because Magic can't stack via4 on the MIM contact.
set cap_parameters [list w $cap_w l $cap_l]
set cap_shapes [device_cell wacsf_core_cap sky130_fd_pr__cap_mim_m3_1 $cap_parameters]
lassign [bounds [dict get $cap_shapes mimcapcontact]] plate_left plate_low plate_right plate_high
lassign [bounds [dict get $cap_shapes metal3]] cap_left cap_low cap_right cap_high
set lead_x [expr {($plate_left + $plate_right) / 2.0}]
set channel_reach [expr {$cap_high + $cap_gap / 2.0}]
foreach {direction sign} {up 1 down -1} {
    load wacsf_core_cap_$direction
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $cap_parameters]
    rect met4 [expr {$lead_x - 1.0}] [expr {$sign * $plate_high}] [expr {$lead_x + 1.0}] \
        [expr {$sign * ($channel_reach + 0.72)}]
    via via4 $lead_x [expr {$sign * $channel_reach}]
    save wacsf_core_cap_$direction
}

load wacsf_core
select top cell
edit

# Terminal helpers

proc terminal {device side x y} {
    lassign [dict get $device $side] x1 y1 x2 y2
    return [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + ($y1 + $y2) / 2.0}]]
}

# Via beside a diffusion strip
proc strip_via {device side x y {offset 0}} {
    lassign [terminal $device $side $x $y] center_x center_y
    set direction [expr {$side eq "left" ? -1 : 1}]
    set via_x [expr {$center_x + 0.25 * $direction}]
    set via_y [expr {$center_y + $offset}]
    rect met1 $center_x [expr {$via_y - 0.19}] $via_x [expr {$via_y + 0.19}]
    via via1 $via_x $via_y
    return [list $via_x $via_y]
}

# Raised gate contact pad
proc gate_via {device x y} {
    lassign [dict get $device gate] x1 y1 x2 y2
    set center_x [expr {$x + ($x1 + $x2) / 2.0}]
    if {$y1 > 0} {
        set via_y [expr {$y + $y1 + 0.22}]
    } else {
        set via_y [expr {$y + $y2 - 0.22}]
    }
    via via1 $center_x $via_y
    return [list $center_x $via_y]
}

# Shorted dummy terminals
proc short_dummy {device x y} {
    lassign [dict get $device gate] gate_x1 gate_y1 gate_x2 gate_y2
    lassign [dict get $device left] left_x1 left_y1 left_x2 left_y2
    lassign [dict get $device right] right_x1 right_y1 right_x2 right_y2
    rect met1 [expr {$x + $left_x1}] [expr {$y + $left_y1}] [expr {$x + $right_x2}] [expr {$y + $left_y1 + 0.3}]
    rect met1 [expr {$x + $left_x1}] [expr {$y + min($left_y1, $gate_y1)}] [expr {$x + $left_x2}] [expr {$y + max($left_y2, $gate_y2)}]
    rect met1 [expr {$x + $left_x1}] [expr {$y + $gate_y1}] [expr {$x + $gate_x2}] [expr {$y + $gate_y2}]
}

# Hold capacitor array

# Units alternate between the halves (A B A B over B A B A), which is
# common-centroid and maps each half onto the other under the mirror. The outer
# channels carry the HP straps and the middle one the HN strap.
set cap_pitch_x [expr {$cap_right - $cap_left + $cap_gap}]
set cap_pitch_y [expr {$cap_high - $cap_low + $cap_gap}]
set cap_columns $cap_units
set cap_rows 2
set sheet_margin 1.5
set array_left [expr {-$cap_columns * $cap_pitch_x / 2.0}]
set array_right [expr {-$array_left}]
set array_top $cap_pitch_y
set array_bottom [expr {-$cap_pitch_y}]

rect met3 [expr {$array_left - $sheet_margin}] [expr {$array_bottom - $sheet_margin}] \
    [expr {$array_right + $sheet_margin}] [expr {$array_top + $sheet_margin}]

set cell_offset_x [expr {($cap_left + $cap_right) / 2.0}]
foreach y [list $array_bottom 0 $array_top] {
    wire met5 1.6 [expr {$array_left + 0.5}] $y [expr {$array_right - 0.5}] $y
}
for {set row 0} {$row < $cap_rows} {incr row} {
    set center_y [expr {($row - 0.5) * $cap_pitch_y}]
    for {set column 0} {$column < $cap_columns} {incr column} {
        set center_x [expr {$array_left + ($column + 0.5) * $cap_pitch_x}]
        set on_hp [expr {($row + $column) % 2 == 1}]
        set direction [expr {$on_hp == ($row == 1) ? "up" : "down"}]
        place wacsf_core_cap_$direction [expr {$center_x - $cell_offset_x}] $center_y
    }
}

# Hold node spines
set spine_x $cap_pitch_x
set island_u $spine_x
foreach {sign channels} [list -1 [list $array_bottom $array_top] 1 [list 0]] {
    set x [expr {$sign * $spine_x}]
    wire met4 1.4 $x [expr {$array_bottom - 4}] $x [expr {$array_top + 3}]
    foreach y $channels {
        via via4 $x $y
    }
}

# Sampler wells

# Draw the sampler's gate wire and the replica's wire from the other half alike,
# so that both enter the shared p-well the same way.
set well_y [expr {$array_top + 12}]
set port_y [expr {$well_y + 10}]
set vdd_y [expr {$port_y - 2}]
set sampler_u [expr {$island_u + 1.5}]
set replica_u [expr {$island_u - 1.5}]
set replica_shift [expr {[lindex [dict get $sampler gate] 1] - [lindex [dict get $replica gate] 1]}]
set outer_edge [expr {$array_right + $sheet_margin + 2.5}]
set vss_edge [expr {$outer_edge + 3}]

foreach {sign gate_net cross_net} {-1 GP LN 1 GN LP} {
    set sampler_x [expr {$sign * $sampler_u}]
    set replica_x [expr {$sign * $replica_u}]
    set replica_y [expr {$well_y + $replica_shift}]
    place wacsf_core_sampler $sampler_x $well_y
    place wacsf_core_replica $replica_x $replica_y

    # Well rings and deep n-well
    set inner [expr {$island_u - 4.2}]
    set outer [expr {$island_u + 4.2}]
    set low [expr {$well_y - 3.2}]
    set high [expr {$well_y + 3.2}]
    tap_ring psd psc [expr {$sign * $inner}] $low [expr {$sign * $outer}] $high 0.5
    set ring_x1 [expr {min($sign * $inner, $sign * $outer)}]
    set ring_x2 [expr {max($sign * $inner, $sign * $outer)}]
    set well_x1 [expr {$ring_x1 - 1.6}]
    set well_x2 [expr {$ring_x2 + 1.6}]
    set well_y1 [expr {$low - 1.6}]
    set well_y2 [expr {$high + 1.6}]
    rect dnwell [expr {$well_x1 - 0.2}] [expr {$well_y1 - 0.2}] [expr {$well_x2 + 0.2}] [expr {$well_y2 + 0.2}]
    foreach {x1 y1 x2 y2} [list \
        [expr {$well_x1 - 0.6}] [expr {$well_y1 - 0.6}] [expr {$well_x2 + 0.6}] [expr {$well_y1 + 1.4}] \
        [expr {$well_x1 - 0.6}] [expr {$well_y2 - 1.4}] [expr {$well_x2 + 0.6}] [expr {$well_y2 + 0.6}] \
        [expr {$well_x1 - 0.6}] [expr {$well_y1 - 0.6}] [expr {$well_x1 + 1.4}] [expr {$well_y2 + 0.6}] \
        [expr {$well_x2 - 1.4}] [expr {$well_y1 - 0.6}] [expr {$well_x2 + 0.6}] [expr {$well_y2 + 0.6}]] {
        rect nwell $x1 $y1 $x2 $y2
    }
    tap_ring nsd nsc [expr {$well_x1 - 0.1}] [expr {$well_y1 - 0.1}] [expr {$well_x2 + 0.1}] [expr {$well_y2 + 0.1}] 0.7

    # Sampler drain to VDD
    set drain_side [expr {$sign < 0 ? "left" : "right"}]
    set source_side [expr {$sign < 0 ? "right" : "left"}]
    lassign [strip_via $sampler $drain_side $sampler_x $well_y] drain_x drain_y
    set ring_vdd_x [expr {$sign > 0 ? $well_x2 + 0.1 - 0.35 : $well_x1 - 0.1 + 0.35}]
    wire met2 0.32 $drain_x $drain_y $ring_vdd_x $drain_y
    via via1 $ring_vdd_x $drain_y

    # Sources and replica on H
    set bar_y [expr {$well_y + [dict get $sampler bottom] - 0.7}]
    foreach {device x y sides} [list $sampler $sampler_x $well_y [list $source_side] \
            $replica $replica_x $replica_y {left right}] {
        foreach side $sides {
            lassign [terminal $device $side $x $y] strip_x strip_y
            wire met1 0.23 $strip_x $strip_y $strip_x $bar_y
        }
    }
    lassign [terminal $sampler $source_side $sampler_x $well_y] source_x
    lassign [terminal $replica [expr {$sign < 0 ? "right" : "left"}] $replica_x $replica_y] inner_x
    wire met1 0.3 $source_x $bar_y $inner_x $bar_y
    set hold_x [expr {$sign * $spine_x}]
    wire met1 0.3 $hold_x $bar_y $hold_x [expr {$low + 0.25}]

    # H down to its spine
    via via1 $hold_x [expr {$low + 0.25}]
    via via2 $hold_x [expr {$low + 0.25}]
    wire met3 0.6 $hold_x [expr {$low + 0.25}] $hold_x [expr {$array_top + 2.5}]
    via via3 $hold_x [expr {$array_top + 2.5}]

    # Matched gate and cross wires
    foreach {device x y net} [list $sampler $sampler_x $well_y $gate_net $replica $replica_x $replica_y $cross_net] {
        lassign [gate_via $device $x $y] via_x via_y
        wire met2 0.3 $via_x $via_y $via_x $port_y
        label_port $net met2 [expr {$via_x - 0.15}] [expr {$port_y - 0.3}] \
            [expr {$via_x + 0.15}] $port_y [expr {[lsearch {VDD VSS GP GN LP LN HP HN HLD HLDB VBNS} $net] + 1}]
    }

    # VDD rings joined on top
    set ring_top_x [expr {$sign * $island_u}]
    stack met1 met3 $ring_top_x [expr {$well_y2 + 0.1 - 0.35}]
    wire met3 0.6 $ring_top_x [expr {$well_y2 + 0.1 - 0.35}] $ring_top_x $vdd_y

    # Gate branch to steering row
    set gate_wire_x [expr {$sign * $sampler_u}]
    wire met2 0.3 $gate_wire_x [expr {$port_y - 0.15}] [expr {$sign * $outer_edge}] [expr {$port_y - 0.15}]
}
label_port VDD met3 [expr {-$island_u}] [expr {$vdd_y - 0.3}] $island_u [expr {$vdd_y + 0.3}] 1

# Steering row

# Mirror-interdigitated (D THP THN TGP TGN THP THN D for the present sizes). The
# track-side drains go up to the H tracks, and every source and the hold-side drains
# go down, so that no H wire crosses a G wire.
set steer_y [expr {$array_bottom - 8}]
set steer_left {}
for {set unit 0} {$unit < $track_units} {incr unit} {
    lappend steer_left [expr {$unit % 2 == 0 ? "THP" : "THN"}]
}
for {set unit 0} {$unit < $hold_units} {incr unit} {
    lappend steer_left [expr {$unit % 2 == 0 ? "TGP" : "TGN"}]
}
set steer_order [concat dummy $steer_left \
    [lreverse [string map {P N N P} $steer_left]] dummy]
set steer_count [llength $steer_order]
set track_hp_y [expr {$steer_y + 3.0}]
set track_hn_y [expr {$steer_y + 4.2}]
set tail_tp_y [expr {$steer_y - 3.0}]
set tail_tn_y [expr {$steer_y - 5.0}]
set steer_shields [list [expr {$steer_y - 4.0}] [expr {$steer_y - 6.0}]]
set gate_track_y [expr {$steer_y - 7.0}]
set steer_ring_x [expr {($steer_count / 2.0) * $steer_pitch + 0.8}]

set hldb_y [expr {$steer_y + [lindex [dict get $track gate] 3] - 0.115}]
# Hold-side devices sit lower when they are taller than the track-side ones, so that
# their strips stay clear of the HLDB rail.
set hold_y [expr {$steer_y + min(0, [dict get $track top] - [dict get $hold top])}]
set hld_y [expr {$hold_y + [lindex [dict get $hold gate] 1] + 0.115}]
set hldb_span {}
set hld_span {}
set hp_span {}
set hn_span {}
set tp_span {}
set tn_span {}
for {set index 0} {$index < $steer_count} {incr index} {
    set name [lindex $steer_order $index]
    set x [expr {($index - ($steer_count - 1) / 2.0) * $steer_pitch}]
    set drain_side [expr {$x < 0 ? "left" : "right"}]
    set source_side [expr {$x < 0 ? "right" : "left"}]
    switch $name {
        dummy {
            place wacsf_core_track $x $steer_y
            short_dummy $track $x $steer_y
            set ring_x [expr {$x < 0 ? -$steer_ring_x + 0.25 : $steer_ring_x - 0.25}]
            rect met1 $x [expr {$steer_y - 0.3 + [dict get $track bottom]}] $ring_x \
                [expr {$steer_y + 0.3 + [dict get $track bottom]}]
        }
        THP - THN {
            place wacsf_core_track $x $steer_y
            lappend hldb_span $x
            lassign [strip_via $track $drain_side $x $steer_y 0.2] via_x via_y
            set track_y [expr {$name eq "THP" ? $track_hp_y : $track_hn_y}]
            wire met2 0.32 $via_x $via_y $via_x $track_y
            via via2 $via_x $track_y
            lappend [expr {$name eq "THP" ? "hp_span" : "hn_span"}] $via_x
            lassign [strip_via $track $source_side $x $steer_y -0.2] via_x via_y
            set track_y [expr {$name eq "THP" ? $tail_tp_y : $tail_tn_y}]
            wire met2 0.32 $via_x $via_y $via_x $track_y
            via via2 $via_x $track_y
            lappend [expr {$name eq "THP" ? "tp_span" : "tn_span"}] $via_x
        }
        TGP - TGN {
            place wacsf_core_hold $x $hold_y
            lappend hld_span $x
            lassign [strip_via $hold $drain_side $x $hold_y] via_x via_y
            wire met2 0.32 $via_x $via_y $via_x $gate_track_y
            via via2 $via_x $gate_track_y
            set gate_end($name) $via_x
            lassign [strip_via $hold $source_side $x $hold_y] via_x via_y
            set track_y [expr {$name eq "TGP" ? $tail_tp_y : $tail_tn_y}]
            wire met2 0.32 $via_x $via_y $via_x $track_y
            via via2 $via_x $track_y
            lappend [expr {$name eq "TGP" ? "tp_span" : "tn_span"}] $via_x
        }
    }
}

# Gate rails inside the ring
wire met1 0.23 [tcl::mathfunc::min {*}$hldb_span] $hldb_y [tcl::mathfunc::max {*}$hldb_span] $hldb_y
wire met1 0.23 [tcl::mathfunc::min {*}$hld_span] $hld_y [tcl::mathfunc::max {*}$hld_span] $hld_y
label_port HLDB met1 -0.3 [expr {$hldb_y - 0.115}] 0.3 [expr {$hldb_y + 0.115}] 10
label_port HLD met1 -0.3 [expr {$hld_y - 0.115}] 0.3 [expr {$hld_y + 0.115}] 9

tap_ring psd psc [expr {-$steer_ring_x}] [expr {$steer_y - 1.6}] $steer_ring_x [expr {$steer_y + 1.8}] 0.5

# H and gate tracks
wire met3 0.4 [expr {-$spine_x}] $track_hp_y [tcl::mathfunc::max {*}$hp_span] $track_hp_y
wire met3 0.4 [tcl::mathfunc::min {*}$hn_span] $track_hn_y $spine_x $track_hn_y
wire met4 1.4 [expr {-$spine_x}] [expr {$array_bottom - 4}] [expr {-$spine_x}] $track_hp_y
wire met4 1.4 $spine_x [expr {$array_bottom - 4}] $spine_x $track_hn_y
via via3 [expr {-$spine_x}] $track_hp_y
via via3 $spine_x $track_hn_y

# VSS shields between tracks
foreach shield_y $steer_shields {
    wire met3 0.4 [expr {-$vss_edge}] $shield_y $vss_edge $shield_y
}

wire met3 0.4 [expr {-$outer_edge}] $gate_track_y $gate_end(TGP) $gate_track_y
wire met3 0.4 $gate_end(TGN) $gate_track_y $outer_edge $gate_track_y
foreach sign {-1 1} {
    set x [expr {$sign * $outer_edge}]
    wire met2 0.3 $x [expr {$port_y - 0.15}] $x $gate_track_y
    via via2 $x $gate_track_y
}

# Cross couplings onto H
# In hold, G and T of each half reach their own H through the sampler's gate wiring,
# the track-side device's strips and the H track (about 0.4 and 0.4 to 0.65 fF), and
# the replica can't cancel that while G and T are still falling after a multiplexer
# step, because L hardly moves. Each H therefore gets met4 fingers over the other
# half's tail and gate tracks, long enough that both halves' T and G reach it equally,
# so the coupling cancels in the difference. Re-tune the lengths from the extraction
# whenever the steering row or its tracks move.
set cross_x 6.0
foreach {sign own_y own_end tail_y tail_length gate_length} [list \
        1 $track_hp_y [tcl::mathfunc::max {*}$hp_span] $tail_tn_y $cross_tail_hp $cross_gate_hp \
        -1 $track_hn_y [tcl::mathfunc::min {*}$hn_span] $tail_tp_y $cross_tail_hn $cross_gate_hn] {
    set x [expr {$sign * $cross_x}]
    wire met3 0.4 $own_end $own_y $x $own_y
    via via3 $x $own_y
    wire met4 0.4 $x $own_y $x $gate_track_y
    wire met4 0.4 $x $tail_y [expr {$x + $sign * $tail_length}] $tail_y
    wire met4 0.4 $x $gate_track_y [expr {$x + $sign * $gate_length}] $gate_track_y
}

# Tail sinks

# Columns alternate between the halves and every row starts with the other
# half (A B A B over B A B A), with one dummy at each end of every row. One tail
# track runs above a row and the other below it, and they swap from row to row.
# Each row is then the next one with the halves exchanged, and facing tracks of
# neighbouring rows belong to the same half, so tp and tn never run side by side.
set tail_rows [expr {2 * $tail_units / $tail_columns}]
set tail_top [expr {$gate_track_y - 4}]
set tail_half_width [expr {($tail_columns + 1) / 2.0 * $tail_pitch}]
set tail_gate_top [lindex [dict get $tail gate] 3]
set tail_ring_x [expr {$tail_half_width + [lindex [dict get $tail right] 2] + 1.0}]
set vbns_x [expr {-$tail_ring_x - 1.0}]
set tp_x [expr {-$tail_ring_x - 2.6}]
set tn_x [expr {$tail_ring_x + 2.6}]
set tail_bottom 0
for {set row 0} {$row < $tail_rows} {incr row} {
    set y [expr {$tail_top - 4 - $row * $tail_row_pitch}]
    set row_above [expr {$y + $tail_gate_top + 0.8}]
    set row_below [expr {$y + [dict get $tail bottom] - 2.05}]
    if {$row % 2 == 0} {
        set row_tp $row_above
        set row_tn $row_below
    } else {
        set row_tp $row_below
        set row_tn $row_above
    }
    set row_vss [expr {$y + [dict get $tail bottom] - 1.0}]
    set tail_bottom [expr {$row_vss - 1.5}]
    set vbns_y [expr {$y + $tail_gate_top - 0.115}]
    set first_x [expr {-$tail_half_width + $tail_pitch}]
    wire met1 0.23 $first_x $vbns_y [expr {-$first_x}] $vbns_y
    via via1 $first_x [expr {$vbns_y + 0.075}]
    wire met2 0.32 $vbns_x [expr {$vbns_y + 0.075}] $first_x [expr {$vbns_y + 0.075}]
    wire met3 0.4 $tp_x $row_tp [expr {$tail_half_width - $tail_pitch + 1.6}] $row_tp
    wire met3 0.4 [expr {-$tail_half_width + $tail_pitch - 1.6}] $row_tn $tn_x $row_tn
    via via3 $tp_x $row_tp
    via via3 $tn_x $row_tn
    wire met3 0.4 [expr {-$vss_edge}] $row_vss $vss_edge $row_vss
    for {set column 0} {$column < $tail_columns + 2} {incr column} {
        set x [expr {($column - ($tail_columns + 1) / 2.0) * $tail_pitch}]
        place wacsf_core_tail $x $y
        if {$column == 0 || $column == $tail_columns + 1} {
            short_dummy $tail $x $y
            lassign [strip_via $tail left $x $y] via_x via_y
            wire met2 0.32 $via_x $via_y $via_x $row_vss
            via via2 $via_x $row_vss
            continue
        }
        lassign [strip_via $tail left $x $y -0.3] via_x via_y
        wire met2 0.32 $via_x $via_y $via_x $row_vss
        via via2 $via_x $row_vss
        set track_y [expr {($column + $row) % 2 == 1 ? $row_tp : $row_tn}]
        lassign [strip_via $tail right $x $y [expr {$track_y > $y ? 0.3 : -0.3}]] via_x via_y
        wire met2 0.32 $via_x $via_y $via_x $track_y
        via via2 $via_x $track_y
    }
}
wire met2 0.32 $vbns_x $vbns_y $vbns_x [expr {$tail_top - 4 + $tail_gate_top}]
label_port VBNS met2 [expr {$vbns_x - 0.16}] [expr {$tail_top - 4 + $tail_gate_top - 0.3}] \
    [expr {$vbns_x + 0.16}] [expr {$tail_top - 4 + $tail_gate_top}] 11
tap_ring psd psc [expr {-$tail_ring_x}] [expr {$tail_bottom + 0.5}] \
    $tail_ring_x [expr {$tail_top + 0.2}] 0.5

# Tail drains to steering sources
wire met4 1.4 $tp_x [expr {$tail_bottom + 0.2}] $tp_x $tail_tp_y
wire met4 1.4 $tn_x [expr {$tail_bottom + 0.2}] $tn_x $tail_tn_y
wire met3 0.4 $tp_x $tail_tp_y [tcl::mathfunc::max {*}$tp_span] $tail_tp_y
wire met3 0.4 [tcl::mathfunc::min {*}$tn_span] $tail_tn_y $tn_x $tail_tn_y
via via3 $tp_x $tail_tp_y
via via3 $tn_x $tail_tn_y

# VSS spines at outer edges
foreach sign {-1 1} {
    set x [expr {$sign * $vss_edge}]
    wire met3 0.8 $x $tail_bottom $x [expr {$array_top + $sheet_margin}]
    wire met3 0.8 $x [expr {$array_top + $sheet_margin - 0.4}] [expr {$sign * ($array_right + $sheet_margin)}] \
        [expr {$array_top + $sheet_margin - 0.4}]
    wire met1 0.4 [expr {$sign * ($steer_ring_x - 0.25)}] $steer_y $x $steer_y
    stack met1 met3 $x $steer_y
    wire met1 0.4 [expr {$sign * ($tail_ring_x - 0.25)}] [expr {$tail_bottom + 0.75}] $x [expr {$tail_bottom + 0.75}]
    stack met1 met3 $x [expr {$tail_bottom + 0.75}]
}
label_port VSS met3 [expr {-$vss_edge - 0.4}] $tail_bottom [expr {-$vss_edge + 0.4}] [expr {$tail_bottom + 0.6}] 2

# Hold node ports
label_port HP met4 [expr {-$spine_x - 0.7}] [expr {$array_top + 2}] [expr {-$spine_x + 0.7}] [expr {$array_top + 3}] 7
label_port HN met4 [expr {$spine_x - 0.7}] [expr {$array_top + 2}] [expr {$spine_x + 0.7}] [expr {$array_top + 3}] 8

# Save and write GDS
select top cell
save wacsf_core
gds write wacsf_core.gds
quit -noprompt
