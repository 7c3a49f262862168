set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spice unit_sizes.tcl]
source [file join $root layout draw.tcl]
set output [file join $root build layout unit_array.gds]

# PLACEMENT
# Logical row or column to physical one, centre-out and alternating sides, so
# that a linear gradient in either direction alternates in sign from unit to
# unit instead of accumulating along the code.
set placement {8 7 9 6 10 5 11 4 12 3 13 2 14 1 15 0}
set grid 16
set spare 255

set logical 0
foreach physical $placement {
    set logical_of($physical) $logical
    incr logical
}

# DEVICES
# Both devices come from the kit's generator with their own guard ring, which
# is the unit's n-well tie. The generator draws no vias and no labels, and
# every terminal is reached from its ring or through a via of our own.
proc device {width length} {
    global unit_model
    set cell [magic::gencell_makecell sg13g2::$unit_model w $width l $length nf 1 \
        guard 1 doports 0 viasrc 0 viadrn 0 viagate 0]
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2

    # The well reaches 0.62 um past the ring's diffusion, whose rails are
    # 0.3 um wide with 0.16 um of Metal1 on their centre lines. Source and
    # drain contacts are centred 0.19 um off the gate, gate contacts 0.22 um
    # off the channel.
    dict set shape cell $cell
    dict set shape ring_x [expr {($x2 - $x1) / 2.0 - 0.62}]
    dict set shape ring_y [expr {($y2 - $y1) / 2.0 - 0.62}]
    dict set shape rail_x [expr {($x2 - $x1) / 2.0 - 0.77}]
    dict set shape rail_y [expr {($y2 - $y1) / 2.0 - 0.77}]
    dict set shape strip_x [expr {$length / 2.0 + 0.19}]
    dict set shape strip_y [expr {max($width / 2.0 - 0.07, 0.08)}]
    dict set shape bar_y [expr {$width / 2.0 + 0.22}]
    return $shape
}

set source [device $source_width $source_length]
set cascode [device $cascode_width $cascode_length]
load unit_array_drawn

# Metal1 ties of 0.26 um, narrow enough to stay clear of the wide-metal
# spacing rule, join a terminal to its own ring.
proc tie {shape x y terminal} {
    set strip_x [dict get $shape strip_x]
    set rail_x [dict get $shape rail_x]
    set bar_y [dict get $shape bar_y]
    set rail_y [dict get $shape rail_y]
    switch $terminal {
        left   {rect metal1 [expr {$x - $rail_x}] [expr {$y - 0.13}] [expr {$x - $strip_x}] [expr {$y + 0.13}]}
        right  {rect metal1 [expr {$x + $strip_x}] [expr {$y - 0.13}] [expr {$x + $rail_x}] [expr {$y + 0.13}]}
        top    {rect metal1 [expr {$x - 0.13}] [expr {$y + $bar_y}] [expr {$x + 0.13}] [expr {$y + $rail_y}]}
        bottom {rect metal1 [expr {$x - 0.13}] [expr {$y - $rail_y}] [expr {$x + 0.13}] [expr {$y - $bar_y}]}
    }
}

# UNIT PITCH
# Rings sit 0.6 um apart, diffusion to diffusion, and are bridged in Metal1.
# Each physical column has a channel of 16 Metal2 tracks to its right, 0.2 um
# lines with 0.22 um spaces, kept 0.45 um clear of the rings and so of the
# units' own Metal2.
set ring_gap 0.6
set track_pitch 0.42
set track_clear 0.45
set half_device [expr {max([dict get $source ring_x], [dict get $cascode ring_x])}]
set device_x [expr {$ring_gap / 2.0 + $half_device}]
set first_track [expr {$device_x + $half_device + $track_clear}]
set pitch_x [expr {$first_track + ($grid - 1) * $track_pitch + $track_clear - $ring_gap / 2.0}]
set cascode_y [expr {$ring_gap / 2.0 + [dict get $cascode ring_y]}]
set source_y [expr {$cascode_y + [dict get $cascode ring_y] + $ring_gap + [dict get $source ring_y]}]
set pitch_y [expr {$source_y + [dict get $source ring_y] + $ring_gap / 2.0}]
set width [expr {($grid + 2) * $pitch_x}]
set height [expr {($grid + 2) * $pitch_y}]

# Drains leave each cascode at its middle, and the source's drain meets the
# cascode's source through Metal2 across the gap between the rings.
set drain_y $cascode_y
set gap_y [expr {$cascode_y + [dict get $cascode ring_y] + $ring_gap / 2.0}]
set vbp_y [expr {$source_y + [dict get $source bar_y]}]
set vcp_y [expr {$cascode_y - [dict get $cascode bar_y]}]

# EDGES
# Gate-line straps run up both sides over the well, 0.3 um of Metal2 with
# 0.25 um spaces, below the 0.39 um of the wide-line rule. The avdd strap is
# the innermost and widens inwards over the dummy column, whose channel holds
# no track. It stays under the 10 um of the wider rule, so 0.25 um still
# clears the vcp strap. The well reaches past the straps, well over the
# 0.62 um that it must keep from every hv diffusion. The substrate tie is a
# ring of p+ diffusion 1 um outside the well, with a contact strip of 0.5 um,
# which always holds a row of cuts on Magic's contact grid.
set strap_pitch 0.55
set strap {avdd 1 vcp 2 vbp 3}
set supply_width 9.5
set well_margin [expr {4 * $strap_pitch}]
set tie_gap 1.0
set tie_width 0.8
set pin_y [expr {-$well_margin - $tie_gap - $tie_width - 0.6}]

proc strap_x {name side} {
    global strap strap_pitch width
    set offset [expr {[dict get $strap $name] * $strap_pitch}]
    return [expr {$side eq "left" ? -$offset : $width + $offset}]
}

# Outer and inner edge of the avdd strap
proc supply_edges {side} {
    global supply_width
    set outer [expr {[strap_x avdd $side] + ($side eq "left" ? -0.15 : 0.15)}]
    set inner [expr {$side eq "left" ? $outer + $supply_width : $outer - $supply_width}]
    return [list $outer $inner]
}

# UNITS
for {set row -1} {$row <= $grid} {incr row} {
    for {set column -1} {$column <= $grid} {incr column} {
        set x [expr {($column + 1) * $pitch_x + $device_x}]
        set y [expr {($row + 1) * $pitch_y}]
        set source_at [expr {$y + $source_y}]
        set cascode_at [expr {$y + $cascode_y}]

        foreach shape [list $source $cascode] at [list $source_at $cascode_at] {
            box values [snap $x]um [snap $at]um [snap $x]um [snap $at]um
            getcell [dict get $shape cell] child 0 0
        }

        # Rings bridged to each other and to the unit above
        rect metal1 [expr {$x - 0.13}] [expr {$cascode_at + [dict get $cascode rail_y]}] \
            [expr {$x + 0.13}] [expr {$source_at - [dict get $source rail_y]}]
        if {$row < $grid} {
            rect metal1 [expr {$x - 0.13}] [expr {$source_at + [dict get $source rail_y]}] \
                [expr {$x + 0.13}] [expr {$y + $pitch_y + $cascode_y - [dict get $cascode rail_y]}]
        }

        # Ring to the next column's ring, or to the avdd strap at the edges
        set link_y $source_at
        set right [expr {$column < $grid ? $x + $pitch_x - [dict get $source rail_x] : [strap_x avdd right]}]
        rect metal1 [expr {$x + [dict get $source rail_x]}] [expr {$link_y - 0.13}] $right [expr {$link_y + 0.13}]
        # A row of cuts along the link under the avdd strap
        if {$column == $grid} {
            via via1 [strap_x avdd right] $link_y x y
            set from [expr {max($x + [dict get $source rail_x], [lindex [supply_edges right] 1]) + 0.15}]
            rect via1 $from [expr {$link_y - 0.1}] [expr {[strap_x avdd right] - 0.35}] [expr {$link_y + 0.1}]
        }
        if {$column == -1} {
            rect metal1 [strap_x avdd left] [expr {$link_y - 0.13}] [expr {$x - [dict get $source rail_x]}] [expr {$link_y + 0.13}]
            via via1 [strap_x avdd left] $link_y x y
            rect via1 [expr {$x + [dict get $source rail_x] + 0.15}] [expr {$link_y - 0.1}] \
                [expr {[lindex [supply_edges left] 1] - 0.15}] [expr {$link_y + 0.1}]
        }

        tie $source $x $source_at left
        set dummy [expr {$row < 0 || $row >= $grid || $column < 0 || $column >= $grid}]
        if {$dummy} {
            # Every terminal at avdd
            tie $source $x $source_at top
            tie $source $x $source_at right
            foreach terminal {left right bottom} {
                tie $cascode $x $cascode_at $terminal
            }
            continue
        }

        set unit [expr {$grid * $logical_of($row) + $logical_of($column)}]

        # Source drain to cascode source
        set source_drain [expr {$x + [dict get $source strip_x]}]
        set cascode_source [expr {$x + [dict get $cascode strip_x]}]
        set upper [expr {$source_at - [dict get $source strip_y] + 0.15}]
        set lower [expr {$cascode_at + [dict get $cascode strip_y] - 0.15}]
        via via1 $source_drain $upper y y
        via via1 $cascode_source $lower y y
        rect metal2 [expr {$source_drain - 0.1}] [expr {$gap_y + $y - 0.1}] [expr {$source_drain + 0.1}] $upper
        rect metal2 [expr {$cascode_source - 0.1}] [expr {$gap_y + $y - 0.1}] [expr {$source_drain + 0.1}] [expr {$gap_y + $y + 0.1}]
        rect metal2 [expr {$cascode_source - 0.1}] $lower [expr {$cascode_source + 0.1}] [expr {$gap_y + $y + 0.1}]

        # Cascode gate to vcp
        stack $x [expr {$y + $vcp_y}] x

        if {$unit == $spare} {
            # Source gate and cascode drain at avdd
            tie $source $x $source_at top
            tie $cascode $x $cascode_at left
            continue
        }

        # Source gate to vbp
        stack $x [expr {$y + $vbp_y}] x

        # Cascode drain down its own track
        set track [expr {($column + 1) * $pitch_x + $first_track + $row * $track_pitch}]
        set drain_at [expr {$y + $drain_y}]
        stack [expr {$x - [dict get $cascode strip_x]}] $drain_at y
        rect metal3 [expr {$x - [dict get $cascode strip_x] - 0.15}] [expr {$drain_at - 0.1}] \
            [expr {$track + 0.15}] [expr {$drain_at + 0.1}]
        via via2 $track $drain_at y x
        rect metal2 [expr {$track - 0.1}] $pin_y [expr {$track + 0.1}] [expr {$drain_at + 0.15}]
        set track_of($unit) $track
    }
}

# GATE LINES AND STRAPS
# The lines carry no current in steady state, so 0.3 um of Metal3 is enough,
# and the straps at both sides hold every row at the bias.
set line_top [expr {$grid * $pitch_y}]
for {set row 0} {$row < $grid} {incr row} {
    foreach name {vbp vcp} offset [list $vbp_y $vcp_y] {
        set line_y [expr {($row + 1) * $pitch_y + $offset}]
        rect metal3 [expr {[strap_x $name left] - 0.15}] [expr {$line_y - 0.15}] \
            [expr {[strap_x $name right] + 0.15}] [expr {$line_y + 0.15}]
        foreach side {left right} {
            via via2 [strap_x $name $side] $line_y y x
        }
        set line_top [expr {max($line_top, $line_y + 0.15)}]
    }
}
foreach name {vbp vcp} {
    foreach side {left right} {
        set x [strap_x $name $side]
        rect metal2 [expr {$x - 0.15}] $pin_y [expr {$x + 0.15}] $line_top
    }
}

# SUPPLY
# Each avdd strap is fed at both ends from a TopMetal1 ring over the dummy
# units, through a stack at each end, and meets the mesh only in the rows.
# The straps set the bowl of the supply from the ends to the middle rows, which
# the centre-out placement turns into INL, so they are as wide as the dummy
# column allows. The ring carries the whole current from the tap and is on
# the thick metal.
set ring_width 7.0
set supply_bottom 0.3
set supply_top [expr {$height - 0.3}]
set stack_height 6.0
foreach side {left right} {
    lassign [supply_edges $side] outer inner
    rect metal2 $outer $supply_bottom $inner $supply_top
    set near [expr {$side eq "left" ? $outer + 0.2 : $outer - 0.2}]
    set far [expr {$side eq "left" ? $inner - 0.2 : $inner + 0.2}]
    set ring_inner [expr {$side eq "left" ? $outer + $ring_width : $outer - $ring_width}]
    rect metal6 $outer $supply_bottom $ring_inner $supply_top
    foreach {low high} [list [expr {$supply_bottom + 0.3}] [expr {$supply_bottom + 0.3 + $stack_height}] \
            [expr {$supply_top - 0.3 - $stack_height}] [expr {$supply_top - 0.3}]] {
        foreach kind {via2 via3 via4} {
            cuts $kind [expr {min($near, $far)}] $low [expr {max($near, $far)}] $high
        }
        set top_near [expr {$side eq "left" ? $outer + 0.5 : $outer - 0.5}]
        set top_far [expr {$side eq "left" ? $ring_inner - 0.5 : $ring_inner + 0.5}]
        cuts via5 [expr {min($top_near, $top_far)}] [expr {$low + 0.2}] [expr {max($top_near, $top_far)}] [expr {$high - 0.2}]
    }
}
rect metal6 [lindex [supply_edges left] 0] $supply_bottom [lindex [supply_edges right] 0] [expr {$supply_bottom + $ring_width}]
rect metal6 [lindex [supply_edges left] 0] [expr {$supply_top - $ring_width}] [lindex [supply_edges right] 0] $supply_top

# WELL AND SUBSTRATE TIE
rect nwell -$well_margin -$well_margin [expr {$width + $well_margin}] [expr {$height + $well_margin}]
set inner [expr {$well_margin + $tie_gap}]
set outer [expr {$inner + $tie_width}]
set middle [expr {($inner + $outer) / 2.0}]
foreach {layer half} {psd 0.4 metal1 0.3 psc 0.25} {
    set low [expr {-$middle - $half}]
    set high [expr {-$middle + $half}]
    set far_x [expr {$width + $middle}]
    set far_y [expr {$height + $middle}]
    rect $layer $low $low [expr {$far_x + $half}] $high
    rect $layer $low [expr {$far_y - $half}] [expr {$far_x + $half}] [expr {$far_y + $half}]
    rect $layer $low $low $high [expr {$far_y + $half}]
    rect $layer [expr {$far_x - $half}] $low [expr {$far_x + $half}] [expr {$far_y + $half}]
}

if {[array size track_of] != $spare} {
    error "[array size track_of] drains drawn, $spare expected"
}

# FLAT TOP CELL AND PORTS
flatten unit_array
load unit_array
set port_count 0
for {set unit 0} {$unit < $spare} {incr unit} {
    set x $track_of($unit)
    pin d$unit metal2 [expr {$x - 0.1}] $pin_y [expr {$x + 0.1}] [expr {$pin_y + 0.4}]
}
foreach name {vbp vcp avdd} {
    # The bias sits beside the left edge with its reference sources level
    # with the middle rows, so the one avdd pin is the ring's tap there.
    if {$name eq "avdd"} {
        set x [lindex [supply_edges left] 0]
        set y [expr {$height / 2.0}]
        pin avdd metal6 $x [expr {$y - 1.0}] [expr {$x + 2.0}] [expr {$y + 1.0}]
        continue
    }
    set x [strap_x $name left]
    pin $name metal2 [expr {$x - 0.15}] $pin_y [expr {$x + 0.15}] [expr {$pin_y + 0.4}]
}
pin vss metal1 [expr {-$middle - 0.3}] [expr {-$middle - 0.3}] [expr {-$middle + 0.3}] [expr {-$middle + 0.3}]

file mkdir [file dirname $output]
gds write $output
puts "unit pitch [snap $pitch_x] x [snap $pitch_y] um, array [snap $width] x [snap $height] um"
quit -noprompt
