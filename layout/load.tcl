set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
set output [file join $root build layout load.gds]

# SEGMENTS
# Positions 1 to 16 hold the two sides as ABBA ABBA ABBA ABBA, so both sides have
# the same centroid and see a gradient alike. Positions 0 and 17 are dummies.
set width 2.0
set length 24.42                ;# 713 ohm a side at tt with every head, spice/load.spice
set pitch 3.0
set order {dummy p n n p p n n p p n n p p n n p dummy}

set cell [magic::gencell_makecell sg13g2::rsil w $width l $length nx 1 \
    guard 0 bar 0 doports 0]
load load_drawn

# Heads carry six contacts, a Via1 row and a Metal2 cap 0.29 um high, centred
# 0.2 um past each end of the body.
set head_y [expr {$length / 2.0 + 0.2}]
set head_half 0.93

proc segment_x {position} {
    global pitch
    return [expr {$position * $pitch}]
}

set position 0
foreach side $order {
    box values [snap [segment_x $position]]um 0um [snap [segment_x $position]]um 0um
    getcell $cell child 0 0
    incr position
}

# SERIES LINKS
# A side's segments take turns joining at the top and at the bottom. Neighbours
# join in Metal2; a link that passes the other side's pair goes up to Metal3.
# Both are 0.6 um wide for the 0.70 mA of full scale, and a jump lands on two
# Via2 cuts a head (0.4 mA a cut).
proc bridge {from to end} {
    global head_y head_half
    set y [expr {$end eq "top" ? $head_y : -$head_y}]
    set outward [expr {$end eq "top" ? 1 : -1}]
    set y1 [expr {$y - 0.145 * $outward}]
    set y2 [expr {$y + 0.455 * $outward}]
    rect metal2 [expr {[segment_x $from] - $head_half}] [expr {min($y1, $y2)}] \
        [expr {[segment_x $to] + $head_half}] [expr {max($y1, $y2)}]
}

proc jump {from to end} {
    global head_y
    set y [expr {$end eq "top" ? $head_y : -$head_y}]
    foreach position [list $from $to] {
        set x [segment_x $position]
        cuts via2 [expr {$x - 0.6}] [expr {$y - 0.1}] [expr {$x + 0.6}] [expr {$y + 0.1}]
    }
    rect metal3 [expr {[segment_x $from] - 0.66}] [expr {$y - 0.3}] \
        [expr {[segment_x $to] + 0.66}] [expr {$y + 0.3}]
}

set chain [dict create p {} n {}]
set position 0
foreach side $order {
    if {$side ne "dummy"} {
        dict lappend chain $side $position
    }
    incr position
}

# Each side starts at the bottom of its first segment, so the links alternate
# top, bottom, top and the last segment ends at the bottom as well.
dict for {side positions} $chain {
    set end top
    foreach from [lrange $positions 0 end-1] to [lrange $positions 1 end] {
        if {$to - $from == 1} {
            bridge $from $to $end
        } else {
            jump $from $to $end
        }
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
}

# SUBSTRATE TIE
# A ring of p+ diffusion 1 um outside the segments' EXTBlock, which is vss.
set left [expr {[segment_x 0] - 1.18 - 1.0}]
set right [expr {[segment_x [expr {[llength $order] - 1}]] + 1.18 + 1.0}]
set bottom [expr {-$length / 2.0 - 0.53 - 1.0}]
set top [expr {$length / 2.0 + 0.53 + 1.0}]
set tie_width 0.8
foreach {layer half} {psd 0.4 metal1 0.3 psc 0.25} {
    set inset [expr {$tie_width / 2.0 - $half}]
    set x1 [expr {$left - $tie_width + $inset}]
    set x2 [expr {$right + $tie_width - $inset}]
    set y1 [expr {$bottom - $tie_width + $inset}]
    set y2 [expr {$top + $tie_width - $inset}]
    set x3 [expr {$left - $inset}]
    set x4 [expr {$right + $inset}]
    set y3 [expr {$bottom - $inset}]
    set y4 [expr {$top + $inset}]
    rect $layer $x1 $y1 $x2 $y3
    rect $layer $x1 $y4 $x2 $y2
    rect $layer $x1 $y1 $x3 $y2
    rect $layer $x4 $y1 $x2 $y2
}

# VSS ENDS AND DUMMIES
# Both ends of each dummy and the last segment of each side go to the ring in
# Metal2, through a row of Via1 cuts on the ring's Metal1.
set ring_middle [expr {$bottom - $tie_width / 2.0}]
set last [expr {[llength $order] - 1}]
foreach end {top bottom} {
    set y [expr {$end eq "top" ? $head_y : -$head_y}]
    rect metal2 [expr {$left - $tie_width / 2.0 - 0.3}] [expr {$y - 0.145}] [segment_x 0] [expr {$y + 0.145}]
    cuts via1 [expr {$left - $tie_width / 2.0 - 0.1}] [expr {$y - 0.1}] [expr {$left - $tie_width / 2.0 + 0.1}] [expr {$y + 0.1}]
    rect metal2 [segment_x $last] [expr {$y - 0.145}] [expr {$right + $tie_width / 2.0 + 0.3}] [expr {$y + 0.145}]
    cuts via1 [expr {$right + $tie_width / 2.0 - 0.1}] [expr {$y - 0.1}] [expr {$right + $tie_width / 2.0 + 0.1}] [expr {$y + 0.1}]
}
set ends [list [lindex [dict get $chain p] end] [lindex [dict get $chain n] end]]
set first_end [tcl::mathfunc::min {*}$ends]
set last_end [tcl::mathfunc::max {*}$ends]
bridge $first_end $last_end bottom
set x [expr {([segment_x $first_end] + [segment_x $last_end]) / 2.0}]
rect metal2 [expr {$x - 0.6}] [expr {$ring_middle - 0.3}] [expr {$x + 0.6}] [expr {-$head_y}]
cuts via1 [expr {$x - 0.5}] [expr {$ring_middle - 0.1}] [expr {$x + 0.5}] [expr {$ring_middle + 0.1}]

# FLAT TOP CELL AND PORTS
flatten load
load load
set port_count 0
foreach side {p n} {
    set x [segment_x [lindex [dict get $chain $side] 0]]
    pin out$side metal2 [expr {$x - 0.5}] [expr {-$head_y - 0.1}] [expr {$x + 0.5}] [expr {-$head_y + 0.1}]
}
pin vss metal1 [expr {$left - $tie_width + 0.1}] [expr {$bottom - $tie_width + 0.1}] [expr {$left - 0.1}] [expr {$bottom - 0.1}]

file mkdir [file dirname $output]
gds write $output
puts "load [snap [expr {$right - $left + 2 * $tie_width}]] x [snap [expr {$top - $bottom + 2 * $tie_width}]] um"
quit -noprompt
