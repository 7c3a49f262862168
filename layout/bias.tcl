set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spice unit_sizes.tcl]
source [file join $root layout draw.tcl]
set output [file join $root build layout bias.gds]

# DEVICES
# Every finger is a device of its own with its own guard ring, which ties the
# substrate or the well, and LVS merges the fingers of one instance again. The
# generator draws no vias and no labels. Rings are bridged in Metal1 as in the
# array, and every other terminal is reached through a via of our own.
proc device {model width length} {
    global shapes
    set key "$model $width $length"
    if {[info exists shapes($key)]} {
        return $shapes($key)
    }
    set cell [magic::gencell_makecell sg13g2::$model w $width l $length nf 1 \
        guard 1 doports 0 viasrc 0 viadrn 0 viagate 0]
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2

    # The hv PMOS outline is its well, 0.62 um past the ring's diffusion; the
    # others end at the ring's select layer, 0.31 um past it. Ring Metal1 is
    # 0.16 um wide on the diffusion's centre line.
    set well [expr {$model eq "sg13_hv_pmos" ? 0.62 : 0.31}]
    dict set shape cell $cell
    dict set shape model $model
    dict set shape width $width
    dict set shape half_x [expr {($x2 - $x1) / 2.0}]
    dict set shape half_y [expr {($y2 - $y1) / 2.0}]
    dict set shape ring_x [expr {($x2 - $x1) / 2.0 - $well}]
    dict set shape ring_y [expr {($y2 - $y1) / 2.0 - $well}]
    dict set shape rail_x [expr {($x2 - $x1) / 2.0 - $well - 0.15}]
    dict set shape rail_y [expr {($y2 - $y1) / 2.0 - $well - 0.15}]
    dict set shape strip_x [expr {$length / 2.0 + 0.19}]
    dict set shape strip_y [expr {max($width / 2.0 - 0.07, 0.08)}]
    dict set shape bar_y [expr {$width / 2.0 + 0.22}]
    set shapes($key) $shape
    return $shape
}

proc place {shape x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell [dict get $shape cell] child 0 0
}

# Metal1 from a terminal to its own ring. Narrow devices have a single contact,
# so the tie keeps to its height there.
proc tie {shape x y terminal} {
    set strip_x [dict get $shape strip_x]
    set rail_x [dict get $shape rail_x]
    set bar_y [dict get $shape bar_y]
    set rail_y [dict get $shape rail_y]
    set half [expr {[dict get $shape width] < 0.5 ? 0.08 : 0.13}]
    switch $terminal {
        left   {rect metal1 [expr {$x - $rail_x}] [expr {$y - $half}] [expr {$x - $strip_x}] [expr {$y + $half}]}
        right  {rect metal1 [expr {$x + $strip_x}] [expr {$y - $half}] [expr {$x + $rail_x}] [expr {$y + $half}]}
        top    {rect metal1 [expr {$x - 0.13}] [expr {$y + $bar_y}] [expr {$x + 0.13}] [expr {$y + $rail_y}]}
        bottom {rect metal1 [expr {$x - 0.13}] [expr {$y - $rail_y}] [expr {$x + 0.13}] [expr {$y - $bar_y}]}
    }
}

# Via3 and Via4 as a single cut, with both metals around it
proc cut {kind x y} {
    cuts $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ROWS
# Each finger: instance, model, width, length, drain, gate, source, bulk. The
# big diodes and their copies share two rows in a common centroid (A B C B A
# over B A C A B), the cascode diodes alternate in pairs, and the pd logic
# sits beside the cut switches. Each row sends its terminals up on Metal2 to
# Metal3 tracks in the channel above it.
proc fingers {count name model width length drain gate source bulk} {
    set result {}
    for {set finger 0} {$finger < $count} {incr finger} {
        lappend result [list $name $model $width $length $drain $gate $source $bulk]
    }
    return $result
}

set input_diode {xmn_in sg13_hv_nmos 8 16 nb nb ns vss}
set copy_diode {xmn_ref sg13_hv_nmos 8 16 nr nb nrs vss}
set cascode_copy {xmn_cas sg13_hv_nmos 8 16 vcp nb ncs vss}
set input_cascode {xmnc_in sg13_hv_nmos 5 1 iref iref nb vss}
set copy_cascode {xmnc_ref sg13_hv_nmos 5 1 vbp iref nr vss}

set rows {}
lappend rows [list $input_diode $copy_diode $cascode_copy $copy_diode $input_diode]
lappend rows [list $copy_diode $input_diode $cascode_copy $input_diode $copy_diode]
set row {}
foreach pick {0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0} {
    lappend row [expr {$pick ? $copy_cascode : $input_cascode}]
}
lappend row {xmn_clamp sg13_hv_nmos 0.15 16 clamp nb vss vss}
lappend rows $row
lappend rows [concat \
    [fingers 8 xmsw_in sg13_hv_nmos 5 0.6 ns dvdd vss vss] \
    [fingers 8 xmsw_ref sg13_hv_nmos 5 0.6 nrs pdb vss vss] \
    [fingers 2 xmsw_cas sg13_hv_nmos 5 0.6 ncs pdb vss vss] \
    [list \
        {xmn_ls1 sg13_hv_nmos 4 0.6 ls_in1 pd vss vss} \
        {xmnc_ls1 sg13_hv_nmos 4 0.6 ls_mid1 dvdd ls_in1 vss} \
        {xmn_ls2 sg13_hv_nmos 4 0.6 ls_in2 pdb vss vss} \
        {xmnc_ls2 sg13_hv_nmos 4 0.6 ls_mid2 dvdd ls_in2 vss} \
        {xmn_drive sg13_hv_nmos 4 0.6 drive_in pd vss vss} \
        {xmnc_drive sg13_hv_nmos 4 0.6 drive_mid dvdd drive_in vss} \
        {xmn_hold1 sg13_hv_nmos 0.3 1 avdd clamp_b ls_top1 vss} \
        {xmn_hold2 sg13_hv_nmos 0.3 1 avdd clamp_b ls_top2 vss} \
        {xmn_hold_pull sg13_hv_nmos 0.3 1 avdd clamp_b pull_gate vss} \
        {xmn_inv sg13_lv_nmos 1 0.13 pdb pd vss vss}]]
set reference_row [llength $rows]
lappend rows reference
lappend rows [concat \
    [fingers 5 xmp_cgs sg13_hv_pmos 10 4 ncg ncg avdd avdd] \
    [fingers 4 xmp_cgc sg13_hv_pmos 5 1 vcp vcp ncg avdd] \
    [fingers 8 xmp_pu_bp sg13_hv_pmos 4 0.5 vbp pull_gate avdd avdd] \
    [fingers 4 xmp_pu_cp sg13_hv_pmos 4 0.5 vcp pull_gate avdd avdd] \
    [fingers 2 xmp_release sg13_hv_pmos 4 0.5 pull_gate ls_top2 avdd avdd] \
    [list \
        {xmpc_drive sg13_hv_pmos 4 0.5 drive_mid clamp pull_gate avdd} \
        {xmpc_ls1 sg13_hv_pmos 2 0.5 ls_mid1 clamp ls_top1 avdd} \
        {xmpc_ls2 sg13_hv_pmos 2 0.5 ls_mid2 clamp ls_top2 avdd} \
        {xmp_ls1 sg13_hv_pmos 0.5 2 ls_top1 ls_top2 avdd avdd} \
        {xmp_ls2 sg13_hv_pmos 0.5 2 ls_top2 ls_top1 avdd avdd} \
        {xmp_clamp1 sg13_hv_pmos 1 2 clamp_a clamp_a avdd avdd} \
        {xmp_clamp2 sg13_hv_pmos 1 2 clamp_b clamp_b clamp_a clamp_a} \
        {xmp_clamp3 sg13_hv_pmos 1 2 clamp clamp clamp_b clamp_b} \
        {xmp_inv sg13_lv_pmos 2 0.13 pdb pd dvdd dvdd}]]

# CAPACITORS
# Top plate (TopMetal1) first, bottom plate (Metal5) second. The generator is
# called without guard, which would make an rfcmim. Its parameter check stops
# a cmim at 30 um, but that check runs only from the dialog, and the kit's DRC
# deck sets no upper size, so the schematic's plates are drawn whole.
set capacitors {
    {xc_bp 45 vbp avdd}
    {xc_nr 36 nr vss}
    {xc_cp 26 vcp avdd}
    {xc_clamp 18 clamp avdd}
}

# REFERENCE
# The array's unit, a source stacked on its cascode in a shared well at avdd,
# on a grid of two rows with a ring of dummies. Units fill the grid from the
# centre out, alternating sides, so that the units share one centroid; places
# beyond the unit count are drawn as dummies.
set unit_source [device $unit_model $source_width $source_length]
set unit_cascode [device $unit_model $cascode_width $cascode_length]
set reference_rows 2
set reference_columns [expr {($reference_units + 1) / 2}]
set order {}
set left [expr {($reference_columns - 1) / 2}]
set right [expr {$left + 1}]
while {[llength $order] < $reference_columns} {
    lappend order $left
    incr left -1
    if {[llength $order] < $reference_columns} {
        lappend order $right
        incr right
    }
}
set units_left $reference_units
foreach column $order {
    foreach unit_row {0 1} {
        set is_unit([list $unit_row $column]) [expr {$units_left > 0}]
        incr units_left -1
    }
}

set ring_gap 0.6
set half_device [expr {max([dict get $unit_source ring_x], [dict get $unit_cascode ring_x])}]
set device_x [expr {$ring_gap / 2.0 + $half_device}]
set pitch_x [expr {2 * $device_x}]
set cascode_y [expr {$ring_gap / 2.0 + [dict get $unit_cascode ring_y]}]
set source_y [expr {$cascode_y + [dict get $unit_cascode ring_y] + $ring_gap + [dict get $unit_source ring_y]}]
set pitch_y [expr {$source_y + [dict get $unit_source ring_y] + $ring_gap / 2.0}]
set gap_y [expr {$cascode_y + [dict get $unit_cascode ring_y] + $ring_gap / 2.0}]
set vbp_y [expr {$source_y + [dict get $unit_source bar_y]}]
set vcp_y [expr {$cascode_y - [dict get $unit_cascode bar_y]}]
set middle_x [expr {([dict get $unit_source strip_x] + [dict get $unit_cascode strip_x]) / 2.0}]
set reference_width [expr {($reference_columns + 2) * $pitch_x}]
set reference_height [expr {($reference_rows + 2) * $pitch_y}]

# Straps on the array's side, over the well: avdd innermost and wide enough
# for the stack to the TopMetal1 pin, then vcp and vbp.
set supply_strap 2.6
set strap_pitch 0.6
set avdd_strap [expr {$reference_width + 0.3 + $supply_strap / 2.0}]
set vcp_strap [expr {$reference_width + 0.3 + $supply_strap + 0.4 + 0.15}]
set vbp_strap [expr {$vcp_strap + $strap_pitch}]
set well_margin 1.0
set reference_outline [expr {$vbp_strap + 0.15 + $well_margin}]

# FLOOR PLAN
# Capacitors in a column at the left, then one Metal4 trunk for each net that
# leaves its channel, then the rows. The reference sits at the right end of
# its band, facing the array.
set cap_right [expr {[tcl::mathfunc::max {*}[lmap capacitor $capacitors {lindex $capacitor 1}]] + 1.2}]
set trunk_pitch 0.8
set track_pitch 0.6
set channel_margin 1.2
set pmos_gap 3.0            ;# NMOS select to n-well, rows of different kinds

# Row contents and their x places; every net that a row sends up
set row_width {}
set row_height {}
set row_nets {}
for {set index 0} {$index < [llength $rows]} {incr index} {
    set items [lindex $rows $index]
    if {$items eq "reference"} {
        lappend row_width $reference_outline
        lappend row_height [expr {$reference_height + 2 * $well_margin}]
        lappend row_nets {}
        continue
    }
    set x 0.0
    set height 0.0
    set nets {}
    set previous {}
    set placed {}
    foreach item $items {
        lassign $item name model width length drain gate source bulk
        set shape [device $model $width $length]
        set half_x [dict get $shape half_x]
        if {$previous ne ""} {
            lassign $previous previous_model previous_bulk
            if {$model ne $previous_model} {
                set gap 2.5
            } elseif {$model eq "sg13_hv_pmos" && $bulk eq $previous_bulk} {
                # Rings 0.6 um apart, wells merged
                set gap [expr {0.6 - 2 * 0.62}]
            } elseif {$model eq "sg13_hv_pmos"} {
                set gap 2.5
            } else {
                set gap [expr {0.6 - 2 * 0.31}]
            }
            set x [expr {$x + $gap}]
        }
        set center [expr {$x + $half_x}]
        set x [expr {$center + $half_x}]
        set height [expr {max($height, 2 * [dict get $shape half_y])}]
        lappend placed [list $center $shape $item]
        foreach net [list $drain $gate $source $bulk] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        set previous [list $model $bulk]
    }
    lappend row_width $x
    lappend row_height $height
    lappend row_nets $nets
    set placed_row($index) $placed
}

load bias_drawn

# Trunk nets: every net found in more than one place
set places {}
for {set index 0} {$index < [llength $rows]} {incr index} {
    foreach net [lindex $row_nets $index] {
        dict lappend places $net row$index
    }
}
foreach net {vbp vcp avdd} {
    dict lappend places $net reference
}
foreach capacitor $capacitors {
    lassign $capacitor name size top bottom
    dict lappend places $top cap
    dict lappend places $bottom cap
}
foreach net {iref pd dvdd vss} {
    dict lappend places $net pin
}
set trunks {}
dict for {net where} $places {
    if {[llength [lsort -unique $where]] > 1} {
        lappend trunks $net
    }
}
set trunk_left [expr {$cap_right + 2.5}]
set index 0
foreach net $trunks {
    set trunk_x($net) [expr {$trunk_left + $index * $trunk_pitch}]
    incr index
}
set rows_left [expr {$trunk_left + [llength $trunks] * $trunk_pitch + 2.0}]

# Row and channel heights, bottom up
set y 1.0
set previous_kind {}
for {set index 0} {$index < [llength $rows]} {incr index} {
    set items [lindex $rows $index]
    set kind [expr {$items eq "reference" ? "pmos" : [string match *pmos* [lindex $items 0 1]] ? "pmos" : "nmos"}]
    if {$previous_kind ne "" && $kind ne $previous_kind} {
        set y [expr {$y + $pmos_gap}]
    }
    set row_bottom($index) $y
    set y [expr {$y + [lindex $row_height $index]}]
    set channel_bottom($index) $y
    set count [llength [lindex $row_nets $index]]
    set y [expr {$y + 2 * $channel_margin + max($count - 1, 0) * $track_pitch}]
    set previous_kind $kind
}

# Metal3 track of each net in each channel
for {set index 0} {$index < [llength $rows]} {incr index} {
    set slot 0
    foreach net [lindex $row_nets $index] {
        set track($index,$net) [expr {$channel_bottom($index) + $channel_margin + $slot * $track_pitch}]
        incr slot
    }
}

# STUBS
# Drain on the left strip, source on the right, gate at the top bar, bulk at
# the ring's top left corner; a terminal at the bulk's net is tied to the ring
# in Metal1 and needs no stub. A gate of 0.13 um leaves no room for the
# Metal2 of both its neighbours, so the drain jogs out to the left and the
# bulk goes up at the right corner.
proc stub {row net x y} {
    global track reach
    set top $track($row,$net)
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$top + 0.15}]
    via via2 $x $top y x
    dict lappend reach $net,$row $x
}

set reach {}
for {set index 0} {$index < [llength $rows]} {incr index} {
    if {![info exists placed_row($index)]} {
        continue
    }
    foreach entry $placed_row($index) {
        lassign $entry offset shape item
        lassign $item name model width length drain gate source bulk
        set x [expr {$rows_left + $offset}]
        set y [expr {$row_bottom($index) + [dict get $shape half_y]}]
        place $shape $x $y
        set strip_x [dict get $shape strip_x]
        set rail_x [dict get $shape rail_x]
        set rail_y [dict get $shape rail_y]
        set bar_y [dict get $shape bar_y]
        set narrow [expr {$width < 0.5}]
        set short [expr {$length < 0.45}]

        # Gate, its bars widened where they would be under the Metal1 area rule
        if {$length <= 0.6} {
            foreach bar [list [expr {$y + $bar_y}] [expr {$y - $bar_y}]] {
                rect metal1 [expr {$x - 0.3}] [expr {$bar - 0.08}] [expr {$x + 0.3}] [expr {$bar + 0.08}]
            }
        }
        via via1 $x [expr {$y + $bar_y}] x y
        stub $index $gate $x [expr {$y + $bar_y}]

        # Drain and source
        foreach net [list $drain $source] side {-1 1} terminal {left right} {
            if {$net eq $bulk} {
                tie $shape $x $y $terminal
                continue
            }
            set strip [expr {$x + $side * $strip_x}]
            if {$narrow} {
                # A single contact: the cut sits off the strip, away from the
                # gate, on a pad that meets the Metal1 area rule.
                set at [expr {$strip + $side * 0.095}]
                via via1 $at $y x y
                set inner [expr {$strip - $side * 0.05}]
                set outer [expr {$strip + $side * 0.25}]
                rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.14}] [expr {max($inner, $outer)}] [expr {$y + 0.14}]
            } else {
                set at $strip
                via via1 $at $y y y
            }
            if {$short} {
                set out [expr {$strip + $side * 0.365}]
                rect metal2 [expr {min($at, $out) - 0.1}] [expr {$y - 0.15}] [expr {max($at, $out) + 0.1}] [expr {$y + 0.15}]
                set at $out
            }
            stub $index $net $at $y
        }

        # Bulk
        set corner [expr {$short ? $x + $rail_x : $x - $rail_x}]
        via via1 $corner [expr {$y + $rail_y}] x y
        stub $index $bulk $corner [expr {$y + $rail_y}]
    }
}

# Rings of one row bridged in Metal1 where their wells or select layers meet
for {set index 0} {$index < [llength $rows]} {incr index} {
    if {![info exists placed_row($index)]} {
        continue
    }
    set previous {}
    foreach entry $placed_row($index) {
        lassign $entry offset shape item
        set bulk [lindex $item 7]
        set model [lindex $item 1]
        set x [expr {$rows_left + $offset}]
        set link_y [expr {$row_bottom($index) + [dict get $shape half_y] - [dict get $shape rail_y]}]
        if {$previous ne ""} {
            lassign $previous previous_x previous_rail previous_bulk previous_model
            if {$bulk eq $previous_bulk && $model eq $previous_model} {
                rect metal1 [expr {$previous_x + $previous_rail}] [expr {$link_y - 0.08}] \
                    [expr {$x - [dict get $shape rail_x]}] [expr {$link_y + 0.08}]
            }
        }
        set previous [list $x [dict get $shape rail_x] $bulk $model]
    }
}

# CHANNEL TRACKS
# A track spans its stubs, and reaches left to its net's trunk where it has one.
foreach key [dict keys $reach] {
    lassign [split $key ,] net index
    set xs [dict get $reach $key]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set at $track($index,$net)
    if {[info exists trunk_x($net)]} {
        set left $trunk_x($net)
        cut via3 $trunk_x($net) $at
        lappend trunk_y($net) $at
    }
    rect metal3 [expr {$left - 0.15}] [expr {$at - 0.12}] [expr {$right + 0.15}] [expr {$at + 0.12}]
}

# REFERENCE UNITS
set block_right [expr {$rows_left + [tcl::mathfunc::max {*}$row_width]}]
set reference_x [expr {$block_right - $reference_outline}]
foreach name {avdd vcp vbp} {
    set ${name}_strap [expr {$reference_x + [set ${name}_strap]}]
}
set reference_y [expr {$row_bottom($reference_row) + $well_margin}]
for {set row -1} {$row <= $reference_rows} {incr row} {
    for {set column -1} {$column <= $reference_columns} {incr column} {
        set x [expr {$reference_x + ($column + 1) * $pitch_x + $device_x}]
        set y [expr {$reference_y + ($row + 1) * $pitch_y}]
        set source_at [expr {$y + $source_y}]
        set cascode_at [expr {$y + $cascode_y}]
        place $unit_source $x $source_at
        place $unit_cascode $x $cascode_at

        # Rings bridged to each other, to the unit above and to the next column
        rect metal1 [expr {$x - 0.13}] [expr {$cascode_at + [dict get $unit_cascode rail_y]}] \
            [expr {$x + 0.13}] [expr {$source_at - [dict get $unit_source rail_y]}]
        if {$row < $reference_rows} {
            rect metal1 [expr {$x - 0.13}] [expr {$source_at + [dict get $unit_source rail_y]}] \
                [expr {$x + 0.13}] [expr {$y + $pitch_y + $cascode_y - [dict get $unit_cascode rail_y]}]
        }
        set right [expr {$column < $reference_columns ? $x + $pitch_x - [dict get $unit_source rail_x] : $avdd_strap + 0.65}]
        rect metal1 [expr {$x + [dict get $unit_source rail_x]}] [expr {$source_at - 0.13}] $right [expr {$source_at + 0.13}]
        if {$column == $reference_columns} {
            via via1 [expr {$avdd_strap - 0.5}] $source_at x y
            via via1 [expr {$avdd_strap + 0.5}] $source_at x y
        }

        # The left column's rings carry avdd to its trunk.
        if {$column == -1} {
            set link_left [expr {$trunk_x(avdd) - 0.15}]
            rect metal1 $link_left [expr {$source_at - 0.13}] [expr {$x - [dict get $unit_source rail_x]}] [expr {$source_at + 0.13}]
            stack $trunk_x(avdd) $source_at x
            cut via3 $trunk_x(avdd) $source_at
            rect metal3 [expr {$trunk_x(avdd) - 0.16}] [expr {$source_at - 0.25}] [expr {$trunk_x(avdd) + 0.16}] [expr {$source_at + 0.25}]
            lappend trunk_y(avdd) $source_at
        }

        tie $unit_source $x $source_at left
        set inner [expr {$row >= 0 && $row < $reference_rows && $column >= 0 && $column < $reference_columns}]
        if {!$inner || !$is_unit([list $row $column])} {
            # Every terminal at avdd
            tie $unit_source $x $source_at top
            tie $unit_source $x $source_at right
            foreach terminal {left right bottom} {
                tie $unit_cascode $x $cascode_at $terminal
            }
            continue
        }

        # Source drain to cascode source, as in the array
        set source_drain [expr {$x + [dict get $unit_source strip_x]}]
        set cascode_source [expr {$x + [dict get $unit_cascode strip_x]}]
        set upper [expr {$source_at - [dict get $unit_source strip_y] + 0.15}]
        set lower [expr {$cascode_at + [dict get $unit_cascode strip_y] - 0.15}]
        via via1 $source_drain $upper y y
        via via1 $cascode_source $lower y y
        rect metal2 [expr {$source_drain - 0.1}] [expr {$gap_y + $y - 0.1}] [expr {$source_drain + 0.1}] $upper
        rect metal2 [expr {$cascode_source - 0.1}] [expr {$gap_y + $y - 0.1}] [expr {$source_drain + 0.1}] [expr {$gap_y + $y + 0.1}]
        rect metal2 [expr {$cascode_source - 0.1}] $lower [expr {$cascode_source + 0.1}] [expr {$gap_y + $y + 0.1}]
        via via2 [expr {$x + $middle_x}] [expr {$gap_y + $y}] x x

        # Gates to their lines, and the cascode's drain up to the vbp line
        stack $x [expr {$y + $vcp_y}] x
        stack $x [expr {$y + $vbp_y}] x
        set cascode_drain [expr {$x - [dict get $unit_cascode strip_x]}]
        via via1 $cascode_drain $cascode_at y y
        rect metal2 [expr {$cascode_drain - 0.1}] $cascode_at [expr {$cascode_drain + 0.1}] [expr {$y + $vbp_y}]
        via via2 $cascode_drain [expr {$y + $vbp_y}] y x
    }
}

# The units share one middle node, as in the schematic: a Metal3 line in the
# gap of each unit row, the rows joined in Metal4.
set first [expr {$reference_x + $pitch_x + $device_x + $middle_x}]
set last [expr {$first + ($reference_columns - 1) * $pitch_x}]
for {set row 0} {$row < $reference_rows} {incr row} {
    set line_y [expr {$reference_y + ($row + 1) * $pitch_y + $gap_y}]
    rect metal3 [expr {$first - 0.15}] [expr {$line_y - 0.15}] [expr {$last + 0.15}] [expr {$line_y + 0.15}]
    cut via3 $first $line_y
    lappend middle_at $line_y
}
rect metal4 [expr {$first - 0.15}] [expr {[lindex $middle_at 0] - 0.15}] [expr {$first + 0.15}] [expr {[lindex $middle_at end] + 0.15}]

# Gate lines of each unit row, from the trunks to the array's edge, with
# straps at the right
for {set row 0} {$row < $reference_rows} {incr row} {
    foreach name {vbp vcp} offset [list $vbp_y $vcp_y] {
        set line_y [expr {$reference_y + ($row + 1) * $pitch_y + $offset}]
        rect metal3 [expr {$trunk_x($name) - 0.15}] [expr {$line_y - 0.15}] $block_right [expr {$line_y + 0.15}]
        cut via3 $trunk_x($name) $line_y
        lappend trunk_y($name) $line_y
        set strap [set ${name}_strap]
        via via2 $strap $line_y y x
        lappend line_at($name) $line_y
    }
}
foreach name {vbp vcp} {
    set strap [set ${name}_strap]
    rect metal2 [expr {$strap - 0.15}] [expr {[tcl::mathfunc::min {*}$line_at($name)] - 0.15}] \
        [expr {$strap + 0.15}] [expr {[tcl::mathfunc::max {*}$line_at($name)] + 0.15}]
}
set strap_bottom [expr {$reference_y + 0.3}]
set strap_top [expr {$reference_y + $reference_height - 0.3}]
rect metal2 [expr {$avdd_strap - $supply_strap / 2.0}] $strap_bottom [expr {$avdd_strap + $supply_strap / 2.0}] $strap_top

# The avdd pin on TopMetal1 sits in the lower unit row, between its two gate
# lines, where the stack meets no Metal3 line.
set tap_y [expr {$reference_y + $pitch_y + ($vcp_y + $vbp_y) / 2.0}]
set tap_low [expr {$tap_y - 2.5}]
set tap_high [expr {$tap_y + 2.5}]
set near [expr {$avdd_strap - $supply_strap / 2.0 + 0.2}]
set far [expr {$avdd_strap + $supply_strap / 2.0 - 0.2}]
foreach kind {via2 via3 via4} {
    cuts $kind $near $tap_low $far $tap_high
}
cuts via5 [expr {$near + 0.2}] [expr {$tap_low + 0.2}] [expr {$far - 0.2}] [expr {$tap_high - 0.2}]
rect metal6 [expr {$near - 0.4}] [expr {$tap_low - 0.4}] [expr {$block_right}] [expr {$tap_high + 0.4}]

rect nwell [expr {$reference_x - $well_margin}] [expr {$reference_y - $well_margin}] \
    $block_right [expr {$reference_y + $reference_height + $well_margin}]

# CAPACITORS
# Each plate reaches its trunk: the bottom plate through a Metal5 tab, the top
# plate through TopMetal1 to a Metal5 island clear of the plate.
set y 1.0
foreach capacitor $capacitors {
    lassign $capacitor name size top bottom
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size doports 0]
    load bias_drawn
    set half [expr {$size / 2.0 + 0.6}]
    set x [expr {$cap_right - $half}]
    set center [expr {$y + $half}]
    box values [snap $x]um [snap $center]um [snap $x]um [snap $center]um
    getcell $cell child 0 0

    set tab_low [expr {$center - $half + 0.4}]
    set tab_high [expr {$tab_low + 2.0}]
    rect metal5 [expr {$cap_right - 1.0}] $tab_low [expr {$trunk_x($bottom) + 0.4}] $tab_high
    cuts via4 [expr {$trunk_x($bottom) - 0.1}] [expr {$tab_low + 0.3}] [expr {$trunk_x($bottom) + 0.1}] [expr {$tab_high - 0.3}]
    lappend trunk_y($bottom) $tab_low $tab_high

    set plate_high [expr {$center + $size / 2.0 - 1.0}]
    set plate_low [expr {$plate_high - 2.4}]
    set island [expr {$trunk_x($top)}]
    cuts via4 [expr {$island - 0.1}] [expr {$plate_low + 0.4}] [expr {$island + 0.1}] [expr {$plate_high - 0.4}]
    cuts via5 [expr {$island - 0.4}] [expr {$plate_low + 0.4}] [expr {$island + 0.4}] [expr {$plate_high - 0.4}]
    rect metal6 [expr {$cap_right - 4.0}] $plate_low [expr {$island + 1.0}] $plate_high
    lappend trunk_y($top) $plate_low $plate_high

    set y [expr {$y + 2 * $half + 3.0}]
}

# TRUNKS
foreach net $trunks {
    set low [tcl::mathfunc::min {*}$trunk_y($net)]
    set high [tcl::mathfunc::max {*}$trunk_y($net)]
    if {$net in {iref pd dvdd vss}} {
        set low 0.16
    }
    rect metal4 [expr {$trunk_x($net) - 0.16}] [expr {$low - 0.16}] [expr {$trunk_x($net) + 0.16}] [expr {$high + 0.16}]
}

# FLAT TOP CELL AND PORTS
flatten bias
load bias
set port_count 0
foreach net {iref pd dvdd vss} {
    pin $net metal4 [expr {$trunk_x($net) - 0.15}] 0.0 [expr {$trunk_x($net) + 0.15}] 0.5
}
foreach name {vbp vcp} {
    set line_y [lindex $line_at($name) 0]
    pin $name metal3 [expr {$block_right - 0.4}] [expr {$line_y - 0.15}] $block_right [expr {$line_y + 0.15}]
}
pin avdd metal6 [expr {$block_right - 2.0}] [expr {$tap_y - 1.0}] $block_right [expr {$tap_y + 1.0}]

file mkdir [file dirname $output]
gds write $output
select top cell
lassign [box values] left bottom right top
puts "bias [snap [expr {$right - $left}]] x [snap [expr {$top - $bottom}]] um, reference centre at y [snap [expr {$reference_y + $reference_height / 2.0}]], avdd pin at y [snap $tap_y]"
quit -noprompt
