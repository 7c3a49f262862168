set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
set output [file join $root build layout clock_driver.gds]

# ROW PITCH
# Height of the drawn dac_cell, so that every row driver sits level with its row
set row_pitch 15.48

# DEVICES
# name, model, total width, length, fingers, drain, gate, source and tier.
# Tier 0 holds the delay resistor, tiers 1 and 2 the lv nmos, 3 and 4 the lv
# pmos, 5 the hv nmos of the replica and the pulse gate, 6 the replica's hv pmos.
set logic {
    xdelay_r        rppd         0.5  19.0 1 clk_b        ramp         vss          0
    xsense_n        sg13_lv_nmos 1.5  0.5  1 late         ramp         vss          1
    xpd_n           sg13_lv_nmos 0.3  0.13 1 pd_b         pd           vss          1
    xdelay_hold_n   sg13_lv_nmos 1.0  0.13 1 delay_stack  pd_b         vss          1
    xdelay_n        sg13_lv_nmos 1.0  0.13 1 clk_b        clk          delay_stack  1
    xlate_n         sg13_lv_nmos 0.9  0.13 1 late_b       late         vss          1
    xgate_late_n    sg13_lv_nmos 2.4  0.13 1 pulse        late_b       stack_end    1
    xrow_replica_n  sg13_lv_nmos 3.0  0.13 1 ck_replica   pulse_b      vss          2
    xgate_clk_n     sg13_lv_nmos 1.2  0.13 1 pulse        clk          vss          2
    xgate_pd_n      sg13_lv_nmos 1.2  0.13 1 pulse        pd           vss          2
    xbuffer1_n      sg13_lv_nmos 1.2  0.13 1 pulse_inv    pulse        vss          2
    xbuffer2_n      sg13_lv_nmos 3.0  0.13 1 pulse_buf    pulse_inv    vss          2
    xbuffer3_n      sg13_lv_nmos 8.0  0.13 2 pulse_b      pulse_buf    vss          2
    xsense_p        sg13_lv_pmos 8.0  0.13 2 late         ramp         dvdd         3
    xpd_p           sg13_lv_pmos 0.6  0.13 1 pd_b         pd           dvdd         3
    xdelay_hold_p   sg13_lv_pmos 0.6  0.13 1 clk_b        pd_b         dvdd         3
    xdelay_p        sg13_lv_pmos 4.0  0.13 1 clk_b        clk          dvdd         3
    xlate_p         sg13_lv_pmos 1.8  0.13 1 late_b       late         dvdd         3
    xgate_pd_p      sg13_lv_pmos 3.6  0.13 1 stack_pd     pd           dvdd         3
    xgate_late_p    sg13_lv_pmos 3.6  0.13 1 stack_late   late_b       stack_pd     3
    xrow_replica_p  sg13_lv_pmos 7.0  0.15 2 ck_replica   pulse_b      dvdd         4
    xgate_clk_p     sg13_lv_pmos 3.6  0.13 1 pulse        clk          stack_late   4
    xgate_keep_p    sg13_lv_pmos 0.15 1.0  1 pulse        pulse_inv    dvdd         4
    xbuffer1_p      sg13_lv_pmos 2.4  0.13 1 pulse_inv    pulse        dvdd         4
    xbuffer2_p      sg13_lv_pmos 6.0  0.13 2 pulse_buf    pulse_inv    dvdd         4
    xbuffer3_p      sg13_lv_pmos 16.0  0.13 4 pulse_b      pulse_buf    dvdd         4
    xreplica_clock  sg13_hv_nmos 3.0  0.45 1 replica_write ck_replica  vss          5
    xreplica_data   sg13_hv_nmos 3.0  0.45 1 replica_a    dvdd         replica_write 5
    xreplica_keep_a sg13_hv_nmos 0.5  0.45 1 replica_a    replica_rise vss          5
    xreplica_keep_rise sg13_hv_nmos 0.5 0.45 1 replica_rise replica_a  vss          5
    xreplica_done_n sg13_hv_nmos 1.0  0.45 1 replica_b    replica_a    vss          5
    xgate_end_n     sg13_hv_nmos 3.0  0.45 1 stack_end    replica_b    vss          5
    xreplica_reset  sg13_hv_nmos 1.0  0.45 1 replica_rise clk          vss          5
    xreplica_pre_n  sg13_hv_nmos 0.3  0.45 1 replica_pre  replica_rise vss          5
    xreplica_pull_a sg13_hv_pmos 0.3  1.5  1 replica_a    replica_rise vsw          6
    xreplica_pull_rise sg13_hv_pmos 0.3 1.5 1 replica_rise replica_a   vsw          6
    xreplica_done_p sg13_hv_pmos 0.5  0.45 1 replica_b    replica_a    vsw          6
    xreplica_pre_p  sg13_hv_pmos 0.6  0.45 1 replica_pre  replica_rise vsw          6
}

# The second device of each latch pair is mirrored about the latch's axis, so
# the replica's latch has the symmetry of the cell's. The write stack stands on
# one side of the axis and the reset device in the other stack's place.
set mirrored {xreplica_keep_rise xreplica_pull_rise}

# Capacitors: name, side, top plate net. Every bottom plate is at vss. The
# delay capacitor lies over the delay line, the others stand in a column above
# the replica.
set delay_capacitor {xdelay_c 14.0 ramp}
set capacitors {
    xreplica_load  4.2  replica_a
    xrow_replica_c 11.0 ck_replica
}

set tier_supply {0 vss 1 vss 2 vss 3 dvdd 4 dvdd 5 vss 6 vsw}

# Tap rows under the tiers: diffusion and contact types, and the well that a
# row of pmos needs around it
set tier_tap {0 {} 1 {psd psc 0} 2 {psd psc 0} 3 {nsd nsc 0.5} 4 {nsd nsc 0.5} 5 {hvpsd hvpsc 0} 6 {hvnsd hvnsc 0.9}}

# One generated cell for each size, its labels read and then erased, so that
# only the ports of the top cell are labelled. The logic's devices have no
# guard ring: the tap row under each tier ties its well or the substrate, and
# a single finger takes its drain and source out sideways in Metal1.
proc device_cell {model width length fingers} {
    global device_cache
    set key [list $model $width $length $fingers]
    if {[info exists device_cache($key)]} {
        return $device_cache($key)
    }
    if {$model eq "rppd"} {
        # No bar (CntB.h1) and no ring, so the EXTBlock added later keeps its
        # space to pSD. The substrate is tied by the tap rows.
        set cell [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0 guard 0 doports 1]
        load $cell
        findlabel R1
        set end [lindex [box values] 1]
        select top cell
        lassign [box values] x1 y1 x2 y2
        erase labels
        set shape [dict create cell $cell half_x [expr {($y2 - $y1) / 2.0}] half_y [expr {($x2 - $x1) / 2.0}] end $end]
        set device_cache($key) $shape
        return $shape
    }
    set vias [expr {$fingers > 1 ? 100 : 0}]
    set cell [magic::gencell_makecell sg13g2::$model w [expr {$width / $fingers}] l $length nf $fingers \
        guard 0 doports 1 conn_gates [expr {$fingers > 1}] topc 1 botc 1 \
        viasrc $vias viadrn $vias viagate 0]
    load $cell
    set first [expr {$fingers > 1 ? "D0" : "D"}]
    findlabel $first
    lassign [box values] strip_x strip_y
    findlabel G
    set gate_y [lindex [box values] 1]
    if {$fingers == 1} {
        findlabel S
        set pitch [expr {[lindex [box values] 0] - $strip_x}]
    } else {
        set pitch [expr {$length + 0.38}]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    erase labels
    set shape [dict create cell $cell half_x [expr {($x2 - $x1) / 2.0}] half_y [expr {($y2 - $y1) / 2.0}] \
        strip_x $strip_x strip_y $strip_y pitch $pitch gate_y $gate_y]
    set device_cache($key) $shape
    return $shape
}

# SHAPES OF OUR OWN
# A stack of one cut of Via1, Via2 or Via3, with 0.4 um pads on the metals
# between, which meet the minimum area of Metal2 and Metal3.
proc drop {x y from to} {
    set metals {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {$level < $to} {
            cut [lindex $cuts [expr {$level - 1}]] $x $y
        }
    }
}

proc cut {kind x y} {
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hline {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Places a cell with its origin at x, y
proc place {cell x y {orientation ""}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$orientation eq "turn"} {
        getcell $cell 90 child 0 0
    } else {
        getcell $cell child 0 0
    }
    if {$orientation eq "mirror"} {
        sideways
    }
}

# Gate contacts at both ends of the fingers. The kit's pads are below the
# least Metal1 area, so both get a pad of 0.44 x 0.21 um. The upper one rises
# in Metal1 to a Via1 just above the device, clear of the strips' Metal2.
proc gate_pads {shape x center_y} {
    set top [expr {$center_y + [dict get $shape gate_y]}]
    set bottom [expr {2.0 * ($center_y + [dict get $shape strip_y]) - $top}]
    foreach y [list $top $bottom] {
        rect metal1 [expr {$x - 0.22}] [expr {$y - 0.105}] [expr {$x + 0.22}] [expr {$y + 0.105}]
    }
    set via_y [expr {$center_y + [dict get $shape half_y] + 0.3}]
    vline metal1 $x $top [expr {$via_y + 0.2}] 0.13
    cut via1 $x $via_y
    rect metal2 [expr {$x - 0.15}] [expr {$via_y - 0.15}] [expr {$x + 0.15}] [expr {$via_y + 0.15}]
    return $via_y
}

load clock_driver_drawn

# ROUTING POINTS
# A terminal reaches the channel above its tier: a gate in Metal2 from its
# contact, a drain or source in Metal4 from a stack beside the device or on
# its strips. Each channel holds one Metal3 track for every net that it
# carries, and nets of several channels meet on Metal4 trunks to the left.
set points {}
proc point {channel net x y kind} {
    global points
    lappend points [list $channel $net $x $y $kind]
}

proc strip_x {shape x index mirror} {
    set offset [expr {[dict get $shape strip_x] + $index * [dict get $shape pitch]}]
    return [expr {$mirror ? $x - $offset : $x + $offset}]
}

set exit_reach 0.5

proc draw_device {name model width length fingers drain gate source tier x y mirror} {
    global tier_supply exit_reach
    set shape [device_cell $model $width $length $fingers]
    set half_x [dict get $shape half_x]
    set half_y [dict get $shape half_y]
    set center_y [expr {$y + $half_y}]
    set rail_y [expr {$y - 0.7}]
    load clock_driver_drawn
    set orientation [expr {$mirror ? "mirror" : ""}]
    if {$model eq "rppd"} {
        set orientation turn
    }
    place [dict get $shape cell] $x $center_y $orientation

    if {$model eq "rppd"} {
        set end [dict get $shape end]
        foreach side {-1 1} net [list $gate $drain] {
            set end_x [expr {$x + $side * $end}]
            rect metal2 [expr {$end_x - 0.2}] [expr {$center_y - 0.2}] [expr {$end_x + 0.2}] [expr {$center_y + 0.2}]
            cut via2 $end_x $center_y
            rect metal3 [expr {$end_x - 0.15}] [expr {$center_y - 0.25}] [expr {$end_x + 0.15}] [expr {$center_y + 0.25}]
            point $tier $net $end_x $center_y metal3
        }
        return $shape
    }

    set supply [dict get $tier_supply $tier]
    set strip_y [expr {$center_y + [dict get $shape strip_y]}]
    point $tier $gate $x [gate_pads $shape $x $center_y] gate

    if {$fingers == 1} {
        # Drain out on one side, source on the other
        set side [expr {$mirror ? 1 : -1}]
        foreach index {0 1} net [list $drain $source] {
            set strip [strip_x $shape $x $index $mirror]
            set out [expr {$x + $side * ($half_x + $exit_reach)}]
            hline metal1 $strip [expr {$out + $side * 0.13}] $strip_y 0.08
            if {$net eq $supply} {
                vline metal1 $out $rail_y [expr {$strip_y + 0.08}] 0.13
            } else {
                drop $out $strip_y 1 4
                point $tier $net $out $strip_y metal4
            }
            set side [expr {-$side}]
        }
        return $shape
    }

    # Drains on a Metal3 bar above the strips' middle, sources on one below,
    # which reaches past the device to a stack down to the tap row
    set drains {}
    set sources {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend [expr {$index % 2 ? "sources" : "drains"}] [strip_x $shape $x $index 0]
    }
    set drain_y [expr {$strip_y + 0.4}]
    set source_y [expr {$strip_y - 0.4}]
    foreach strip $drains {
        cut via2 $strip $drain_y
    }
    foreach strip $sources {
        cut via2 $strip $source_y
    }
    hline metal3 [expr {[lindex $drains 0] - 0.15}] [expr {[lindex $drains end] + 0.15}] $drain_y 0.15
    set out [expr {$x + $half_x + $exit_reach}]
    hline metal3 [expr {[lindex $sources 0] - 0.15}] $out $source_y 0.15
    drop $out $source_y 1 3
    vline metal1 $out $rail_y $source_y 0.13
    point $tier $drain [lindex $drains 0] $drain_y metal3
    return $shape
}

# TIERS
# Each tier stands on its supply rail, with its channel above it. The channel
# heights follow from the nets of each tier, so the nets are counted first.
set track_pitch 0.5
set channel_margin 0.8
foreach {name model width length fingers drain gate source tier} $logic {
    set supply [dict get $tier_supply $tier]
    foreach net [list $drain $gate $source] {
        if {$net eq $source && ($source eq $supply || $model eq "rppd")} continue
        dict set channel_nets($tier) $net 1
    }
}
set tiers {0 1 2 3 4 5 6}
set capacitor_channel 7
foreach {name side net} $capacitors {
    dict set channel_nets($capacitor_channel) $net 1
}

# Signal trunks, one for each net of more than one channel or with a pin.
# The replica's own nets are linked beside the replica instead, and ramp has
# the trunk nearest the devices, so that the latch nodes and the ramp carry
# little wire. ramp's trunk stands apart, room for the capacitor's island.
set column_nets {dvdd vss vsw pulse_b}
set local_nets {replica_a replica_rise replica_b replica_pre}
set trunk_nets {}
foreach channel [concat $tiers $capacitor_channel] {
    foreach net [dict keys $channel_nets($channel)] {
        incr channel_count($net)
    }
}
# ck_replica stands between pd and pd_b, which are still during a capture,
# because a trunk beside clk coupled 10 fF into it.
foreach net [concat {pd ck_replica pd_b} [lsort [array names channel_count]]] {
    if {$net in $column_nets || $net in $local_nets || $net eq "ramp" || $net in $trunk_nets} continue
    if {$channel_count($net) > 1 || $net in {clk pd}} {
        lappend trunk_nets $net
    }
}
set trunk_pitch 0.6
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {0.6 + $index * $trunk_pitch}]
    incr index
}
lappend trunk_nets ramp
set trunk_x(ramp) [expr {0.6 + $index * $trunk_pitch + 0.4}]
set logic_x [expr {$trunk_x(ramp) + 1.4}]

# Devices stand 1.8 um apart, room for the stacks beside them.
set device_gap 1.8
set y 1.5
set logic_right $logic_x
foreach tier $tiers {
    set tier_bottom($tier) $y
    set x [expr {$logic_x + $device_gap / 2.0}]
    if {$tier == 6} {
        set pull [device_cell sg13_hv_pmos 0.3 1.5 1]
        set x [expr {$latch_axis - $device_gap / 2.0 - 2.0 * [dict get $pull half_x]}]
    }
    set top $y
    foreach {name model width length fingers drain gate source device_tier} $logic {
        if {$device_tier != $tier} continue
        set shape [device_cell $model $width $length $fingers]
        set half_x [dict get $shape half_x]
        set x [expr {$x + $half_x}]
        draw_device $name $model $width $length $fingers $drain $gate $source $tier $x $y [expr {$name in $mirrored}]
        set top [expr {max($top, $y + 2.0 * [dict get $shape half_y])}]
        set x [expr {$x + $half_x + $device_gap}]
        if {$name eq "xreplica_keep_a"} {
            set latch_axis [expr {$x - $device_gap / 2.0}]
        }
    }
    set x [expr {$x - $device_gap / 2.0}]
    set tier_right($tier) $x
    set tier_top($tier) $top
    set logic_right [expr {max($logic_right, $x)}]
    # clk takes the last track, away from ck_replica, which sorts first
    set nets [lsort [dict keys $channel_nets($tier)]]
    if {"clk" in $nets} {
        set nets [concat [lsearch -all -inline -not -exact $nets clk] clk]
    }
    set track 0
    foreach net $nets {
        set track_y($tier,$net) [expr {$top + $channel_margin + $track * $track_pitch}]
        incr track
    }
    set y [expr {$top + 2.0 * $channel_margin + $track * $track_pitch + 1.8}]
}

# REPLICA LINKS
# Each of the replica's nets joins its channels on a Metal4 link of its own,
# the latch nodes at the latch's axis, the others where no Metal4 of the
# replica's tiers stands.
set taken {}
foreach item $points {
    lassign $item channel net point_x point_y kind
    if {$channel >= 5 && $kind ne "gate"} {
        lappend taken $point_x
    }
}
foreach net $local_nets {
    if {$net eq "replica_a"} {
        set link_x [expr {$latch_axis - 0.3}]
    } elseif {$net eq "replica_rise"} {
        set link_x [expr {$latch_axis + 0.3}]
    } else {
        set link_x [expr {max($tier_right(5), $tier_right(6)) + 0.6}]
        while {[lsearch -exact [lmap other $taken {expr {abs($other - $link_x) < 0.8}}] 1] >= 0} {
            set link_x [expr {$link_x + 0.2}]
        }
    }
    set trunk_x($net) $link_x
    lappend trunk_nets $net
    lappend taken $link_x
    set logic_right [expr {max($logic_right, $link_x + 0.5)}]
}

# CAPACITOR CHANNEL
set nets [lsort [dict keys $channel_nets($capacitor_channel)]]
set track 0
foreach net $nets {
    set track_y($capacitor_channel,$net) [expr {$y + $channel_margin + $track * $track_pitch}]
    incr track
}
set capacitor_y [expr {$y + 2.0 * $channel_margin + $track * $track_pitch + 1.5}]

# The capacitors stand in a column with their islands on the left, the
# replica's load first, its island near the latch's axis.
set plate_x [expr {max($logic_x + 5.4, $latch_axis + 1.6)}]
set widest 0
foreach {name side net} $capacitors {
    set widest [expr {max($widest, $side + 1.2)}]
}
set logic_right [expr {max($logic_right, $plate_x + $widest)}]

# COLUMN
# Trunks beside the logic, then the row drivers and a second dvdd trunk on the
# side of the cells
set column_x [expr {$logic_right + 1.5}]
set dvdd_x [expr {$column_x + 0.5}]
set vsw_x [expr {$column_x + 2.0}]
set vss_x [expr {$column_x + 3.5}]
set pulse_x [expr {$column_x + 4.8}]
set driver_x [expr {$column_x + 5.6}]
set trunk_x(dvdd) $dvdd_x
set trunk_x(vsw) $vsw_x
set trunk_x(vss) $vss_x
set trunk_x(pulse_b) $pulse_x

# CAPACITORS
# Each top plate leaves through a TopMetal1 tab to a Metal5 island on the
# left and drops in Metal4 to the capacitor channel below the column. Every
# bottom plate reaches the vss trunk in Metal5.
set y $capacitor_y
set index 0
foreach {name side net} $capacitors {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 0]
    load clock_driver_drawn
    set half [expr {$side / 2.0 + 0.6}]
    set center_x [expr {$plate_x + $half}]
    set center_y [expr {$y + $half}]
    place $cell $center_x $center_y
    set island_x [expr {$plate_x - 3.1 - $index * 1.1}]
    rect metal6 [expr {$island_x - 1.0}] [expr {$center_y - 0.5}] $center_x [expr {$center_y + 1.5}]
    rect metal5 [expr {$island_x - 0.8}] [expr {$center_y - 1.2}] [expr {$island_x + 0.8}] [expr {$center_y + 1.2}]
    cuts via5 [expr {$island_x - 0.4}] [expr {$center_y + 0.1}] [expr {$island_x + 0.4}] [expr {$center_y + 0.9}]
    cuts via4 [expr {$island_x - 0.3}] [expr {$center_y - 0.8}] [expr {$island_x + 0.3}] [expr {$center_y - 0.2}]
    point $capacitor_channel $net $island_x $center_y island
    rect metal5 [expr {$center_x + $half - 0.5}] $y [expr {$vss_x + 0.5}] [expr {$y + 4.0}]
    cuts via4 [expr {$vss_x - 0.35}] [expr {$y + 0.5}] [expr {$vss_x + 0.35}] [expr {$y + 3.5}]
    set y [expr {$y + 2.0 * $half + 3.0}]
    incr index
}

# DELAY CAPACITOR
# Over the delay line, with its island on the ramp trunk
lassign $delay_capacitor name side net
set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 0]
load clock_driver_drawn
set half [expr {$side / 2.0 + 0.6}]
set center_x [expr {$trunk_x(ramp) + 2.6 + $half}]
set center_y [expr {$tier_bottom(0) + $half}]
place $cell $center_x $center_y
set island_x $trunk_x(ramp)
rect metal6 [expr {$island_x - 1.0}] [expr {$center_y - 0.5}] $center_x [expr {$center_y + 1.5}]
rect metal5 [expr {$island_x - 0.8}] [expr {$center_y - 1.2}] [expr {$island_x + 0.8}] [expr {$center_y + 1.2}]
cuts via5 [expr {$island_x - 0.4}] [expr {$center_y + 0.1}] [expr {$island_x + 0.4}] [expr {$center_y + 0.9}]
cuts via4 [expr {$island_x - 0.3}] [expr {$center_y - 0.8}] [expr {$island_x + 0.3}] [expr {$center_y - 0.2}]
lappend trunk_ys(ramp) [expr {$center_y - 0.8}] [expr {$center_y + 1.2}]
rect metal5 [expr {$center_x + $half - 0.5}] [expr {$tier_bottom(0)}] [expr {$vss_x + 0.5}] [expr {$tier_bottom(0) + 4.0}]
cuts via4 [expr {$vss_x - 0.35}] [expr {$tier_bottom(0) + 0.5}] [expr {$vss_x + 0.35}] [expr {$tier_bottom(0) + 3.5}]

# TAP ROWS
# Each tier's tap row is also its supply rail, which runs on to its trunk.
foreach tier [lrange $tiers 1 end] {
    set supply [dict get $tier_supply $tier]
    lassign [dict get $tier_tap $tier] diffusion contact well
    set rail_y [expr {$tier_bottom($tier) - 0.7}]
    set left [expr {$logic_x - 0.2}]
    set right [expr {$tier_right($tier) + 0.2}]
    hline $diffusion $left $right $rail_y 0.4
    hline $contact [expr {$left + 0.2}] [expr {$right - 0.2}] $rail_y 0.25
    hline metal1 $left $right $rail_y 0.3
    hline metal1 $left $trunk_x($supply) $rail_y 0.15
    drop $trunk_x($supply) $rail_y 1 4
    if {$well > 0} {
        rect nwell [expr {$left - $well}] [expr {$rail_y - 0.4 - $well}] [expr {$right + $well}] $tier_top($tier)
    }
}

# POINTS TO TRACKS
foreach item $points {
    lassign $item channel net x y kind
    set track $track_y($channel,$net)
    switch $kind {
        gate {
            vline metal2 $x $y [expr {$track + 0.15}] 0.11
            via via2 $x $track y x
        }
        metal3 {
            cut via3 $x $y
            vline metal4 $x [expr {$y - 0.15}] [expr {$track + 0.15}] 0.11
            cuts via3 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
        }
        metal4 {
            vline metal4 $x $y [expr {$track + 0.15}] 0.11
            cuts via3 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
        }
        island {
            vline metal4 $x [expr {$y - 0.8}] [expr {$track - 0.15}] 0.11
            cuts via3 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
        }
    }
    lappend track_points($channel,$net) $x
}

foreach name [array names track_points] {
    lassign [split $name ,] channel net
    set xs $track_points($name)
    if {[info exists trunk_x($net)]} {
        lappend xs $trunk_x($net)
        cuts via3 [expr {$trunk_x($net) - 0.1}] [expr {$track_y($name) - 0.1}] \
            [expr {$trunk_x($net) + 0.1}] [expr {$track_y($name) + 0.1}]
        lappend trunk_ys($net) $track_y($name)
    }
    set xs [lsort -real $xs]
    hline metal3 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $track_y($name) 0.11
}

# Signal trunks, and the pins of clk and pd at the bottom edge
foreach net $trunk_nets {
    set ys [lsort -real $trunk_ys($net)]
    set low [expr {$net in {clk pd} ? 0.0 : [lindex $ys 0] - 0.2}]
    vline metal4 $trunk_x($net) $low [expr {[lindex $ys end] + 0.2}] 0.11
}

# ROW DRIVERS
# The nmos is mirrored, so that its drain leaves towards the pmos and its
# source towards the vss trunk, over a substrate tap of its own. The pmos has
# a well tap of its own on the cells' side.
set driver_p [device_cell sg13_lv_pmos 7.0 0.15 2]
set driver_n [device_cell sg13_lv_nmos 3.0 0.13 1]
load clock_driver_drawn
set tap_x [expr {$driver_x + 0.4}]
set n_x [expr {$tap_x + 0.4 + 0.6 + $exit_reach + [dict get $driver_n half_x]}]
set p_x [expr {$n_x + [dict get $driver_n half_x] + $exit_reach + 1.0 + [dict get $driver_p half_x]}]
set well_tap_x [expr {$p_x + [dict get $driver_p half_x] + 0.9}]
set right_dvdd_x [expr {$well_tap_x + 1.6}]
set width [expr {$right_dvdd_x + 1.5}]
set height [expr {16 * $row_pitch}]

# Tracks that cross the vss trunk and the stacks of the tap rows on it, which
# the row straps must miss
set crossing {}
foreach name [array names track_y] {
    lassign [split $name ,] channel net
    if {$net eq "pulse_b"} {
        lappend crossing $track_y($name)
    }
}
foreach tier [lrange $tiers 1 end] {
    lappend crossing [expr {$tier_bottom($tier) - 0.7}]
}

set pulse_top 0
set pulse_bottom $height
for {set row 0} {$row < 16} {incr row} {
    set row_y [expr {($row + 0.5) * $row_pitch}]
    set clock_y($row) $row_y
    set n_y [expr {$row_y - [dict get $driver_n strip_y]}]
    set p_y [expr {$row_y - [dict get $driver_p strip_y]}]
    place [dict get $driver_n cell] $n_x $n_y mirror
    place [dict get $driver_p cell] $p_x $p_y
    set n_gate [gate_pads $driver_n $n_x $n_y]
    set p_gate [gate_pads $driver_p $p_x $p_y]

    # Substrate tap and nmos source to the vss trunk, clear of the tracks
    # that cross it
    set out [expr {$n_x - [dict get $driver_n half_x] - $exit_reach}]
    hline metal1 [strip_x $driver_n $n_x 1 1] $tap_x $row_y 0.08
    rect psd [expr {$tap_x - 0.4}] [expr {$row_y - 0.6}] [expr {$tap_x + 0.4}] [expr {$row_y + 0.6}]
    rect psc [expr {$tap_x - 0.25}] [expr {$row_y - 0.45}] [expr {$tap_x + 0.25}] [expr {$row_y + 0.45}]
    rect metal1 [expr {$tap_x - 0.3}] [expr {$row_y - 0.5}] [expr {$tap_x + 0.3}] [expr {$row_y + 0.5}]
    foreach offset {0 0.8 -0.8 1.6 -1.6} {
        set strap_y [expr {$row_y + $offset}]
        set clear 1
        foreach track $crossing {
            if {abs($track - $strap_y) < 0.7} {set clear 0}
        }
        if {$clear} break
    }
    vline metal1 $tap_x $row_y $strap_y 0.3
    hline metal1 $vss_x [expr {$tap_x + 0.15}] $strap_y 0.15
    drop $vss_x $strap_y 1 4

    # Drains to the row clock, on Metal3 at the row's height
    set out [expr {$n_x + [dict get $driver_n half_x] + $exit_reach}]
    hline metal1 [strip_x $driver_n $n_x 0 1] $out $row_y 0.08
    drop $out $row_y 1 3
    foreach index {0 2} {
        cut via2 [strip_x $driver_p $p_x $index 0] $row_y
    }
    hline metal3 [expr {$out - 0.2}] $width $row_y 0.15

    # pmos source and well to the dvdd trunk on the cells' side
    set source_y [expr {$row_y - 0.6}]
    cut via2 [strip_x $driver_p $p_x 1 0] $source_y
    rect nsd [expr {$well_tap_x - 0.4}] [expr {$source_y - 0.6}] [expr {$well_tap_x + 0.4}] [expr {$source_y + 0.6}]
    rect nsc [expr {$well_tap_x - 0.25}] [expr {$source_y - 0.45}] [expr {$well_tap_x + 0.25}] [expr {$source_y + 0.45}]
    rect metal1 [expr {$well_tap_x - 0.3}] [expr {$source_y - 0.5}] [expr {$well_tap_x + 0.3}] [expr {$source_y + 0.5}]
    set well_left [expr {$p_x - [dict get $driver_p half_x]}]
    rect nwell $well_left [expr {$p_y - [dict get $driver_p half_y]}] [expr {$well_tap_x + 0.7}] [expr {$p_y + [dict get $driver_p half_y]}]
    drop $well_tap_x $source_y 1 3
    hline metal3 [expr {[strip_x $driver_p $p_x 1 0] - 0.15}] $right_dvdd_x $source_y 0.15
    cuts via3 [expr {$right_dvdd_x - 0.1}] [expr {$source_y - 0.1}] [expr {$right_dvdd_x + 0.1}] [expr {$source_y + 0.1}]

    # Gates to the pulse_b trunk
    set gate_y [expr {max($n_y + [dict get $driver_n half_y], $p_y + [dict get $driver_p half_y]) + 0.6}]
    foreach x [list $n_x $p_x] y [list $n_gate $p_gate] {
        vline metal2 $x $y [expr {$gate_y + 0.15}] 0.11
        via via2 $x $gate_y y x
    }
    hline metal3 [expr {$pulse_x - 0.2}] [expr {$p_x + 0.2}] $gate_y 0.11
    cuts via3 [expr {$pulse_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$pulse_x + 0.1}] [expr {$gate_y + 0.1}]
    set pulse_top [expr {max($pulse_top, $gate_y + 0.2)}]
    set pulse_bottom [expr {min($pulse_bottom, $gate_y - 0.2)}]
}

# SUPPLY TRUNKS
# The two dvdd trunks meet below the first row.
vline metal4 $dvdd_x 0 $height 0.5
vline metal4 $right_dvdd_x 0 $height 0.5
vline metal4 $vss_x 0 $height 0.5
vline metal4 $vsw_x 0 [expr {$tier_bottom(6) - 0.2}] 0.5
vline metal4 $pulse_x [expr {min([lindex [lsort -real $trunk_ys(pulse_b)] 0] - 0.2, $pulse_bottom)}] $pulse_top 0.15
hline metal1 $dvdd_x $right_dvdd_x 0.8 0.15
drop $dvdd_x 0.8 1 4
drop $right_dvdd_x 0.8 1 4

# FLAT TOP CELL AND PORTS
flatten clock_driver
load clock_driver
set port_count 0
foreach net {clk pd} {
    pin $net metal4 [expr {$trunk_x($net) - 0.11}] 0 [expr {$trunk_x($net) + 0.11}] 0.4
}
pin vsw metal4 [expr {$vsw_x - 0.5}] 0 [expr {$vsw_x + 0.5}] 0.4
pin dvdd metal4 [expr {$dvdd_x - 0.5}] 0 [expr {$dvdd_x + 0.5}] 0.4
pin vss metal4 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] 0.4
for {set row 0} {$row < 16} {incr row} {
    pin ck$row metal3 [expr {$width - 0.4}] [expr {$clock_y($row) - 0.15}] $width [expr {$clock_y($row) + 0.15}]
}
# avdd reaches no device of the driver and is a port of the block only.
rect metal4 [expr {$column_x - 1.0}] 0 [expr {$column_x - 0.6}] 1.0
pin avdd metal4 [expr {$column_x - 1.0}] 0 [expr {$column_x - 0.6}] 0.4

file mkdir [file dirname $output]
gds write $output

# EXTBLOCK
# Magic writes no EXTBlock (111/0) over rppd, which the kit's DRC and LVS need,
# so it is added to the GDS over the resistor's poly, 0.18 um past it. Should
# that step fail, the GDS is removed, so that the build fails too.
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
for body in db.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged().each():
    resistor = poly.interacting(db.Region(body)) + db.Region(body)
    top.shapes(layout.layer(111, 0)).insert(resistor.bbox().enlarged(round(0.18 / layout.dbu)))
layout.write(sys.argv[1])
}
if {[catch {exec $env(PYTHON_EXE) -c $extblock $output 2>@1} message]} {
    file delete $output
    puts "no EXTBlock added, so no GDS is left: $message"
}
puts "clock driver [snap $width] x [snap $height] um, row pitch $row_pitch um"
quit -noprompt
