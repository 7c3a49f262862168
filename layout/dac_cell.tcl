set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
set output [file join $root build layout dac_cell.gds]

# FLOORPLAN
# The p half of the cell lies left of the axis and the n half is its mirror
# image. Offsets are taken from the axis, outwards. Bands from the bottom:
# write stacks with the lv inverter between them, the vss tie, the pull-downs
# of the latch and drivers, the vsw well, and the avdd well with the switch pair.
set width 12.9
set axis [expr {$width / 2.0}]

proc at {side offset} {
    global axis
    return [expr {$side eq "p" ? $axis - $offset : $axis + $offset}]
}

# A rectangle between two offsets on one side
proc span {layer side offset1 offset2 y1 y2} {
    set x1 [at $side $offset1]
    set x2 [at $side $offset2]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# A gate contact alone is under the least Metal1 area, so its via gets a
# longer pad along the gate row.
proc gate_via {x y} {
    via via1 $x $y x x
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
}

# A via on a 0.3 um device's contact strip, with its Metal1 lengthened away
# from the gate contact for the least area
proc strip_via {x y away} {
    via via1 $x $y x y
    set end [expr {$y + 0.25 * $away}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y - 0.105, $end)}] [expr {$x + 0.13}] [expr {max($y + 0.105, $end)}]
}

proc other {side} {
    return [expr {$side eq "p" ? "n" : "p"}]
}

# DEVICES
# The generator centres a device on its outline, so with the gate contacts on
# one end only the diffusion sits 0.095 um off the origin, away from them.
# Source, drain and gate contacts get our own vias.
set device_count 0
proc device {model w l nf contact x diffusion_y} {
    global device_count
    set top [expr {$contact eq "top"}]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf guard 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0 topc $top botc [expr {!$top}]]
    load dac_cell_drawn
    set origin_y [expr {$diffusion_y + ($top ? 0.095 : -0.095)}]
    box values [snap $x]um [snap $origin_y]um [snap $x]um [snap $origin_y]um
    getcell $cell child 0 0
    incr device_count
}

load dac_cell_drawn

# Write band: data and clock devices share the write node's diffusion.
set write_bottom 0.75
set write_w 3.0
set write_middle [expr {$write_bottom + $write_w / 2.0}]
set gate_row [expr {$write_bottom - 0.22}]
set data_offset 2.685
set clock_offset 3.515

# Tie and pull-down band
set tie_low 4.25
set tie_high 4.65
set down_bottom 5.15

# vsw band
set up_bottom 7.4
set vsw_tie_low 8.36
set vsw_tie_high 8.86
set vsw_well_low [expr {$up_bottom - 0.62}]
set vsw_well_high [expr {$vsw_tie_high + 0.62}]

# avdd band, 1.8 um of p-substrate above the vsw well
set avdd_well_low [expr {$vsw_well_high + 1.8}]
set switch_bottom [expr {$avdd_well_low + 0.62}]
set switch_w 2.0
set switch_top [expr {$switch_bottom + $switch_w}]
set avdd_tie_low [expr {$switch_top + 0.36}]
set avdd_tie_high [expr {$avdd_tie_low + 0.5}]
set avdd_well_high [expr {$avdd_tie_high + 0.72}]
set height $avdd_well_high

# Column offsets shared by the pull-down and vsw bands
set keep_offset 1.855
set pull_offset 1.33
set pre_offset 3.24
set drive_down_offset 5.17
set drive_up_offset 4.895
set latch_track 2.27
set pre_track 3.655
set gate_track 5.585
set gate_feed 1.95
set cross_offset 1.09

foreach side {p n} {
    device sg13_hv_nmos 3 0.45 1 bottom [at $side $data_offset] $write_middle
    device sg13_hv_nmos 3 0.45 1 bottom [at $side $clock_offset] $write_middle
    device sg13_hv_nmos 0.5 0.45 1 top [at $side $keep_offset] [expr {$down_bottom + 0.25}]
    device sg13_hv_nmos 0.3 0.45 1 top [at $side $pre_offset] [expr {$down_bottom + 0.15}]
    device sg13_hv_nmos 1 0.45 1 top [at $side $drive_down_offset] [expr {$down_bottom + 0.5}]
    device sg13_hv_pmos 0.3 1.5 1 bottom [at $side $pull_offset] [expr {$up_bottom + 0.15}]
    device sg13_hv_pmos 0.6 0.45 1 bottom [at $side $pre_offset] [expr {$up_bottom + 0.3}]
    device sg13_hv_pmos 0.3 1 1 bottom [at $side $drive_up_offset] [expr {$up_bottom + 0.15}]
    device sg13_hv_pmos 2 0.4 2 bottom [at $side 0.78] [expr {$switch_bottom + $switch_w / 2.0}]
}

# Input inverter on the axis, its pmos in a dvdd well on the p side
set inverter_offset 0.72
device sg13_lv_pmos 0.6 0.13 1 bottom [at p $inverter_offset] [expr {$write_bottom + 0.3}]
device sg13_lv_nmos 0.3 0.13 1 bottom [at n $inverter_offset] [expr {$write_bottom + 0.15}]

# WELLS AND TIES
# The thick-oxide marker grows 0.27 um around hv diffusion and must keep
# 0.86 um from a neighbour's, so every hv diffusion, ties included, stays
# 0.7 um inside the cell's sides, and the avdd well reaches 0.7 um past its
# tie for rows flipped about their top edge.
rect nwell 0 $vsw_well_low $width $vsw_well_high
rect nwell 0 $avdd_well_low $width $avdd_well_high
foreach {diffusion contact low high} [list \
        hvpsd hvpsc $tie_low $tie_high \
        hvnsd hvnsc $vsw_tie_low $vsw_tie_high \
        hvnsd hvnsc $avdd_tie_low $avdd_tie_high] {
    set middle [expr {($low + $high) / 2.0}]
    set inset 0.72
    rect $diffusion $inset $low [expr {$width - $inset}] $high
    rect $contact [expr {$inset + 0.3}] [expr {$middle - 0.08}] [expr {$width - $inset - 0.3}] [expr {$middle + 0.08}]
    rect metal1 0 [expr {$middle - 0.15}] $width [expr {$middle + 0.15}]
}
set vss_y [expr {($tie_low + $tie_high) / 2.0}]
set vsw_y [expr {($vsw_tie_low + $vsw_tie_high) / 2.0}]
set avdd_y [expr {($avdd_tie_low + $avdd_tie_high) / 2.0}]

# dvdd well and its tie above the inverter's pmos
set pmos_x [at p $inverter_offset]
set nmos_x [at n $inverter_offset]
set dvdd_tie_y 2.05
rect nwell [expr {$pmos_x - 0.715}] [expr {$write_bottom - 0.31}] [expr {$pmos_x + 0.715}] [expr {$dvdd_tie_y + 0.22 + 0.31}]
rect nsd [expr {$pmos_x - 0.25}] [expr {$dvdd_tie_y - 0.22}] [expr {$pmos_x + 0.25}] [expr {$dvdd_tie_y + 0.22}]
rect nsc [expr {$pmos_x - 0.08}] [expr {$dvdd_tie_y - 0.08}] [expr {$pmos_x + 0.08}] [expr {$dvdd_tie_y + 0.08}]

# RAILS
# Metal3 rails for ck, dvdd and the outputs, Metal1 on the ties for the rest.
# All run edge to edge, so neighbours join by abutment.
proc rail {layer y} {
    global width
    rect $layer 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}
set ck_y $gate_row
set dvdd_y $dvdd_tie_y
# The output rails sit apart in the p-substrate between the two wells, and
# the switch gates cross both at right angles, so each output sees the same
# neighbours.
set gap_middle [expr {($vsw_well_high + $avdd_well_low) / 2.0}]
set outp_y [expr {$gap_middle - 0.7}]
set outn_y [expr {$gap_middle + 0.7}]
foreach y [list $ck_y $dvdd_y $outp_y $outn_y] {
    rail metal3 $y
}

# INPUT INVERTER
# The pmos source climbs to its tie, the nmos source to the vss tie, and the
# drains meet on the axis.
set pmos_top [expr {$write_bottom + 0.6}]
set nmos_middle [expr {$write_bottom + 0.15}]
rect metal1 [expr {$pmos_x - 0.385}] [expr {$pmos_top - 0.3}] [expr {$pmos_x - 0.125}] [expr {$dvdd_tie_y + 0.15}]
rect metal1 [expr {$pmos_x - 0.385}] [expr {$dvdd_tie_y - 0.15}] [expr {$pmos_x + 0.15}] [expr {$dvdd_tie_y + 0.15}]
stack $pmos_x $dvdd_tie_y x
rect metal1 [expr {$nmos_x + 0.125}] $nmos_middle [expr {$nmos_x + 0.385}] [expr {$vss_y - 0.15}]
rect metal1 [expr {$axis - 0.595}] [expr {$nmos_middle - 0.05}] [expr {$axis + 0.595}] [expr {$nmos_middle + 0.15}]

# t to the p data gate and the inverter, tb to the n data gate
set t_y $gate_row
foreach x [list [at p $data_offset] $pmos_x $nmos_x] {
    gate_via $x $t_y
}
rect metal2 [expr {[at p $data_offset] - 0.15}] [expr {$t_y - 0.1}] [expr {$nmos_x + 0.15}] [expr {$t_y + 0.1}]
set tb_y [expr {$nmos_middle + 0.1}]
via via1 $axis $tb_y x x
rect metal2 [expr {$axis - 0.15}] [expr {$tb_y - 0.1}] [expr {[at n $data_offset] + 0.105}] [expr {$tb_y + 0.1}]
rect metal2 [expr {[at n $data_offset] - 0.105}] [expr {$t_y - 0.1}] [expr {[at n $data_offset] + 0.105}] [expr {$tb_y + 0.1}]
gate_via [at n $data_offset] $t_y

# t pin: a Metal3 pad between the ck and dvdd rails
set t_x [at p 1.75]
set t_pad_y 1.3
rect metal2 [expr {$t_x - 0.105}] [expr {$t_y - 0.1}] [expr {$t_x + 0.105}] [expr {$t_pad_y + 0.15}]
via via2 $t_x $t_pad_y y x
rect metal3 [expr {$t_x - 0.2}] [expr {$t_pad_y - 0.2}] [expr {$t_x + 0.2}] [expr {$t_pad_y + 0.2}]

# LATCH, DRIVERS AND SWITCH GATES
set keep_middle [expr {$down_bottom + 0.25}]
set pre_down_middle [expr {$down_bottom + 0.15}]
set drive_down_middle [expr {$down_bottom + 0.5}]
set up_row [expr {$up_bottom - 0.22}]
set keep_row [expr {$down_bottom + 0.5 + 0.22}]
set pre_down_row [expr {$down_bottom + 0.3 + 0.22}]
set drive_down_row [expr {$down_bottom + 1.0 + 0.22}]
set cross_heights [dict create n [expr {$down_bottom + 0.75}] p [expr {$down_bottom + 2.0}]]
set latch_stub [expr {$down_bottom + 1.3}]
set pre_stub [expr {$down_bottom + 1.55}]
set gate_route [expr {$vsw_tie_low - 0.15}]
set switch_row [expr {$switch_bottom - 0.22}]

foreach side {p n} {
    # ck to the clock gate
    stack [at $side $clock_offset] $ck_y x
    rect metal1 [expr {[at $side $clock_offset] - 0.23}] [expr {$ck_y - 0.105}] [expr {[at $side $clock_offset] + 0.23}] [expr {$ck_y + 0.105}]

    # Sources to vss: clock, keep, pre-driver and driver pull-downs
    set x [at $side [expr {$clock_offset + 0.415}]]
    rect metal1 [expr {$x - 0.13}] [expr {$write_bottom + 0.07}] [expr {$x + 0.13}] $vss_y
    foreach offset [list [expr {$keep_offset - 0.415}] [expr {$pre_offset - 0.415}] [expr {$drive_down_offset - 0.415}]] {
        set x [at $side $offset]
        rect metal1 [expr {$x - 0.13}] $vss_y [expr {$x + 0.13}] [expr {$down_bottom + 0.2}]
    }

    # Sources to vsw: pull-up, pre-driver and driver
    foreach offset [list [expr {$pull_offset - 0.94}] [expr {$pre_offset - 0.415}] [expr {$drive_up_offset - 0.69}]] {
        set x [at $side $offset]
        rect metal1 [expr {$x - 0.13}] [expr {$up_bottom + 0.1}] [expr {$x + 0.13}] $vsw_y
    }

    # Latch node: data, keep and pull drains on one Metal2 track
    set x [at $side $latch_track]
    set data_via [expr {$write_bottom + $write_w - 0.25}]
    via via1 $x $data_via y y
    via via1 $x $keep_middle x y
    strip_via $x [expr {$up_bottom + 0.15}] 1
    rect metal2 [expr {$x - 0.105}] $data_via [expr {$x + 0.105}] [expr {$up_bottom + 0.15}]
    # to the pre-driver gates
    via via1 $x $latch_stub x y
    span metal1 $side [expr {$latch_track - 0.15}] [expr {$pre_offset + 0.03}] [expr {$latch_stub - 0.105}] [expr {$latch_stub + 0.105}]
    # across the axis to the other half's latch gates, on Metal3
    set cross_y [dict get $cross_heights $side]
    via via2 $x $cross_y y x
    set far [at [other $side] $cross_offset]
    rect metal3 [expr {min($x, $far) - 0.15}] [expr {$cross_y - 0.15}] [expr {max($x, $far) + 0.15}] [expr {$cross_y + 0.15}]
    stack $far $cross_y x

    # Latch gates of this half: keep and pull-up joined on the cross track
    span metal1 $side [expr {$cross_offset - 0.15}] [expr {$keep_offset + 0.205}] [expr {$keep_row - 0.08}] [expr {$keep_row + 0.08}]
    span metal1 $side [expr {$cross_offset - 0.15}] [expr {$cross_offset + 0.15}] [expr {$keep_row - 0.08}] [expr {$up_row + 0.08}]

    # Pre-driver: gates on Metal1, drains on Metal2
    span metal1 $side [expr {$pre_offset - 0.2}] [expr {$pre_offset + 0.03}] [expr {$pre_down_row - 0.08}] [expr {$up_row + 0.08}]
    set x [at $side $pre_track]
    strip_via $x $pre_down_middle -1
    via via1 $x [expr {$up_bottom + 0.3}] x y
    rect metal2 [expr {$x - 0.105}] $pre_down_middle [expr {$x + 0.105}] [expr {$up_bottom + 0.3}]
    via via1 $x $pre_stub x y
    span metal1 $side [expr {$pre_track - 0.15}] [expr {$drive_down_offset - 0.205}] [expr {$pre_stub - 0.105}] [expr {$pre_stub + 0.105}]

    # Driver: gates on Metal1, drains on Metal2 up to the switch gates
    span metal1 $side [expr {$drive_down_offset - 0.205}] [expr {$drive_down_offset + 0.025}] [expr {$drive_down_row - 0.08}] [expr {$up_row + 0.08}]
    set x [at $side $gate_track]
    via via1 $x $drive_down_middle x y
    strip_via $x [expr {$up_bottom + 0.15}] 1
    set inner [at $side $gate_feed]
    rect metal2 [expr {$x - 0.105}] $drive_down_middle [expr {$x + 0.105}] [expr {$gate_route + 0.1}]
    span metal2 $side [expr {$gate_feed - 0.105}] [expr {$gate_track + 0.1}] [expr {$gate_route - 0.1}] [expr {$gate_route + 0.1}]
    rect metal2 [expr {$inner - 0.105}] [expr {$gate_route - 0.1}] [expr {$inner + 0.105}] $switch_row
    via via1 $inner $switch_row x y

    # Switch gates: both fingers' contacts on one bar
    span metal1 $side 0.21 [expr {$gate_feed + 0.15}] [expr {$switch_row - 0.08}] [expr {$switch_row + 0.08}]

    # Output: a stub that passes both rails and drops to its own
    set x [at $side 0.78]
    set drain_via [expr {$switch_bottom + 0.4}]
    via via1 $x $drain_via y y
    rect metal2 [expr {$x - 0.105}] [expr {$outp_y - 0.15}] [expr {$x + 0.105}] $drain_via
    via via2 $x [expr {$side eq "p" ? $outp_y : $outn_y}] y x
}

# Common source: the shared finger on the axis and both outer fingers
set d_y [expr {$switch_top - 0.4}]
foreach x [list [at p 1.56] $axis [at n 1.56]] {
    via via1 $x $d_y y x
}
rect metal2 [expr {[at p 1.56] - 0.15}] [expr {$d_y - 0.105}] [expr {[at n 1.56] + 0.15}] [expr {$d_y + 0.105}]
via via2 $axis $d_y x x
rect metal3 [expr {$axis - 0.2}] [expr {$d_y - 0.2}] [expr {$axis + 0.2}] [expr {$d_y + 0.2}]

# FLAT TOP CELL, NETS AND PORTS
flatten dac_cell
load dac_cell
set port_count 0
pin t metal3 [expr {$t_x - 0.2}] [expr {$t_pad_y - 0.2}] [expr {$t_x + 0.2}] [expr {$t_pad_y + 0.2}]
pin ck metal3 0 [expr {$ck_y - 0.15}] 0.3 [expr {$ck_y + 0.15}]
pin d metal3 [expr {$axis - 0.2}] [expr {$d_y - 0.2}] [expr {$axis + 0.2}] [expr {$d_y + 0.2}]
pin outp metal3 0 [expr {$outp_y - 0.15}] 0.3 [expr {$outp_y + 0.15}]
pin outn metal3 0 [expr {$outn_y - 0.15}] 0.3 [expr {$outn_y + 0.15}]
pin vsw metal1 0 [expr {$vsw_y - 0.15}] 0.3 [expr {$vsw_y + 0.15}]
pin avdd metal1 0 [expr {$avdd_y - 0.15}] 0.3 [expr {$avdd_y + 0.15}]
pin dvdd metal3 0 [expr {$dvdd_y - 0.15}] 0.3 [expr {$dvdd_y + 0.15}]
pin vss metal1 0 [expr {$vss_y - 0.15}] 0.3 [expr {$vss_y + 0.15}]

# Inner nets named for the benches' probes
foreach side {p n} {
    foreach {name offset y} [list latch_$side $latch_track [expr {$write_bottom + 3.2}] \
            pre_$side $pre_track [expr {$up_bottom - 0.6}] \
            g$side $gate_track [expr {$up_bottom - 0.6}]] {
        set x [at $side $offset]
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $name c metal2
    }
}

file mkdir [file dirname $output]
gds write $output
puts "dac_cell [snap $width] x [snap $height] um, $device_count devices"
quit -noprompt
