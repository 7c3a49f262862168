package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases gds.tcl]
set scratch [makeDirectory layouts]

# Figures in order, each within 3 nm of its expected value
customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 0.003} {
            return 0
        }
    }
    return 1
}}}

# KIT LAYERS
# Typed from the kit's layer table rather than looked up, so that a layer
# swapped in the script shows here.
array set kit {
    activ {1 0} gatpoly {5 0} cont {6 0} psd {14 0} nwell {31 0}
    metal1 {8 0} metal2 {10 0} metal3 {30 0} metal4 {50 0} metal5 {67 0} topmetal2 {134 0}
}

proc box {layer x1 y1 x2 y2} {
    return [list {*}$::kit($layer) $x1 $y1 $x2 $y2]
}

# Contacted substrate tie, 1 um of P+ Activ from (x, y)
proc tie {x y} {
    list [box activ $x $y [expr {$x + 1}] [expr {$y + 1}]] \
        [box psd [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]] \
        [box cont [expr {$x + 0.42}] [expr {$y + 0.42}] [expr {$x + 0.58}] [expr {$y + 0.58}]]
}

proc nplus {x1 y1 x2 y2} {
    list [box activ $x1 $y1 $x2 $y2]
}

# A wide line from the origin and a line beside it, on its right, that runs
# alongside from y = 0 for the given run
proc beside {layer width space run narrow} {
    set length [expr {max($run, $width) + 4.0}]
    set left [expr {$width + $space}]
    list [box $layer 0 0 $width $length] [box $layer $left 0 [expr {$left + $narrow}] $run]
}

# RUNNING THE SCRIPT

# Outside signoff unless a netlist is given
proc run_rules {args} {
    run_rules_under {-u SIGNOFF_NETLIST} {*}$args
}

proc run_rules_under {environment args} {
    set stdout [file join $::scratch stdout.txt]
    set stderr [file join $::scratch stderr.txt]
    set script [file join $::root layout rules.tcl]
    set status [catch {exec env {*}$environment [info nameofexecutable] $script {*}$args >$stdout 2>$stderr}]
    set output [list $status]
    foreach path [list $stdout $stderr] {
        set channel [open $path]
        lappend output [string trim [read $channel]]
        close $channel
    }
    return $output
}

# Items are rectangles or lists of rectangles
proc layout {name items} {
    set rectangles [list]
    foreach item $items {
        if {[llength [lindex $item 0]] > 1} {
            lappend rectangles {*}$item
        } else {
            lappend rectangles $item
        }
    }
    return [gds::write [file join $::scratch $name.gds] case $rectangles]
}

proc figures {name rectangles} {
    lassign [run_rules [layout $name $rectangles] case] status output errors
    if {$status} {
        error "rules failed on $name: $errors"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "not a figure line: $line"
        }
        dict set result $name $value
    }
    return $result
}

proc figure {name rectangles key} {
    return [dict get [figures $name $rectangles] $key]
}

proc pick {figures args} {
    lmap key $args {dict get $figures $key}
}

# LU.B

test lub-inside {N+ whose far end is 19.9 um from the tie passes} -body {
    pick [figures lub_inside [list [tie 0 0] [nplus 18.9 0 20.9 1]]] lub_worst_um lub_far_areas lub_areas
} -match close -result {19.9 0 1}

test lub-outside {N+ whose far end is 20.1 um from the tie fails} -body {
    pick [figures lub_outside [list [tie 0 0] [nplus 19.1 0 21.1 1]]] lub_worst_um lub_far_areas lub_untied_areas
} -match close -result {20.1 1 0}

test lub-diagonal {distance is euclidean, 12 by 15.9 um corner to corner} -body {
    figure lub_diagonal [list [tie 0 0] [nplus 12 15.9 13 16.9]] lub_worst_um
} -match close -result [expr {hypot(12.0, 15.9)}]

test lub-every-part {an N+ strip that starts near the tie counts at its far end} -body {
    pick [figures lub_strip [list [tie 0 0] [nplus 2 0 30 1]]] lub_worst_um lub_far_areas
} -match close -result {29.0 1}

test lub-inside-ring {N+ in the middle of a tie ring reads the distance of its centre} -body {
    set ring [list]
    foreach {x1 y1 x2 y2} {-1 -1 39 0  -1 38 39 39  -1 0 0 38  38 0 39 38} {
        lappend ring [box activ $x1 $y1 $x2 $y2] [box psd $x1 $y1 $x2 $y2]
    }
    lappend ring [box cont 18.92 -0.58 19.08 -0.42]
    figure lub_ring [list $ring [nplus 18 18 20 20]] lub_worst_um
} -match close -result 19.0

test lub-worst-order-1 {the farther of two N+ areas sets the figure, near one first} -body {
    pick [figures lub_order_1 [list [tie 0 0] [nplus 10 0 11 1] [nplus 0 18.5 1 19.5]]] lub_worst_um lub_areas
} -match close -result {18.5 2}

test lub-worst-order-2 {the farther of two N+ areas sets the figure, far one first} -body {
    pick [figures lub_order_2 [list [nplus 0 18.5 1 19.5] [nplus 10 0 11 1] [tie 0 0]]] lub_worst_um lub_areas
} -match close -result {18.5 2}

test lub-nearest-tie-1 {the nearer of two ties counts, far tie first} -body {
    figure lub_nearest_1 [list [tie 0 0] [tie 35 0] [nplus 20 0 21 1]] lub_worst_um
} -match close -result 15.0

test lub-nearest-tie-2 {the nearer of two ties counts, near tie first} -body {
    figure lub_nearest_2 [list [tie 35 0] [tie 0 0] [nplus 20 0 21 1]] lub_worst_um
} -match close -result 15.0

test lub-no-tie {N+ with no tie at all reads the 100 um cap and counts as untied} -body {
    pick [figures lub_untied [list [nplus 0 0 2 1] [box metal1 0 0 1 1]]] lub_worst_um lub_untied_areas lub_far_areas
} -match close -result {100.000 1 1}

test lub-not-ties {P+ without a contact, or in an n-well, is no tie} -body {
    figure lub_not_ties [list [tie 0 0] [nplus 25 0 26 1] \
        [box activ 22 0 23 1] [box psd 21.8 -0.2 23.2 1.2] \
        [tie 22 3] [box nwell 21 2 24 5]] lub_worst_um
} -match close -result 25.0

test lub-well-tap {N+ inside an n-well is no N+ area} -body {
    pick [figures lub_well_tap [list [tie 0 0] [nplus 10 0 11 1] \
        [nplus 50 0 51 1] [box nwell 49 -1 52 2]]] lub_worst_um lub_areas
} -match close -result {10.0 1}

# WIDE-LINE SPACING

test m1e-inside {0.23 um beside a 0.35 um Metal1 line passes} -body {
    pick [figures m1e_inside [list [beside metal1 0.35 0.23 5 0.16]]] m1_e_space_um m1_e_violations wide_space_violations
} -match close -result {0.230 0 0}

test m1e-outside {0.21 um beside a 0.35 um Metal1 line fails} -body {
    pick [figures m1e_outside [list [beside metal1 0.35 0.21 5 0.16]]] m1_e_space_um m1_e_violations wide_space_violations
} -match close -result {0.210 1 1}

test m1e-width-at-limit {a Metal1 line exactly 0.3 um wide is not wide} -body {
    pick [figures m1e_width_limit [list [beside metal1 0.30 0.20 5 0.16]]] m1_e_pairs m1_e_violations
} -match close -result {0 0}

test m1e-width-over {a Metal1 line 0.31 um wide is wide} -body {
    pick [figures m1e_width_over [list [beside metal1 0.31 0.20 5 0.16]]] m1_e_space_um m1_e_violations
} -match close -result {0.200 1}

test m1e-short-run {a run of 0.9 um does not count} -body {
    pick [figures m1e_short_run [list [beside metal1 0.5 0.20 0.9 0.16]]] m1_e_pairs m1_e_violations wide_space_violations
} -match close -result {0 0 0}

test m1e-long-run {a run of 1.1 um counts} -body {
    pick [figures m1e_long_run [list [beside metal1 0.5 0.20 1.1 0.16]]] m1_e_violations wide_space_violations
} -match close -result {1 1}

test m1e-both-wide {two wide lines too close are one violation} -body {
    pick [figures m1e_both_wide [list [box metal1 0 0 0.5 5] [box metal1 0.71 0 1.21 5]]] m1_e_space_um m1_e_violations
} -match close -result {0.210 1}

test m1e-worst-order-1 {the closer of two neighbours sets the figure, closer one on the right} -body {
    figure m1e_order_1 [list [box metal1 -0.41 0 -0.25 5] [box metal1 0 0 0.5 5] [box metal1 0.73 0 0.89 5]] m1_e_space_um
} -match close -result 0.230

test m1e-worst-order-2 {the closer of two neighbours sets the figure, closer one on the left} -body {
    figure m1e_order_2 [list [box metal1 0.75 0 0.91 5] [box metal1 -0.39 0 -0.23 5] [box metal1 0 0 0.5 5]] m1_e_space_um
} -match close -result 0.230

test mne-outside {0.23 um beside a 0.5 um line fails on each of Metal2 to Metal5, not on Metal1} -body {
    set pairs [list]
    foreach layer {metal2 metal3 metal4 metal5} offset {0 20 40 60} {
        lappend pairs [list [box $layer $offset 0 [expr {$offset + 0.5}] 9] \
            [box $layer [expr {$offset + 0.73}] 0 [expr {$offset + 0.93}] 5]]
    }
    pick [figures mne_outside $pairs] mn_e_space_um mn_e_violations m1_e_violations wide_space_violations
} -match close -result {0.230 4 0 4}

test mne-inside {0.25 um beside a 0.5 um Metal2 line passes} -body {
    pick [figures mne_inside [list [beside metal2 0.5 0.25 5 0.2]]] mn_e_space_um mn_e_violations
} -match close -result {0.250 0}

test mne-narrow {a 0.35 um Metal2 line is not wide, although Metal1 of that width is} -body {
    pick [figures mne_narrow [list [beside metal2 0.35 0.22 5 0.2]]] mn_e_pairs mn_e_violations
} -match close -result {0 0}

test m1f-outside {0.55 um beside a 10.5 um Metal1 line over 12 um fails} -body {
    pick [figures m1f_outside [list [beside metal1 10.5 0.55 12 0.16]]] m1_f_space_um m1_f_violations m1_e_violations
} -match close -result {0.550 1 0}

test m1f-inside {0.65 um beside a 10.5 um Metal1 line over 12 um passes} -body {
    pick [figures m1f_inside [list [beside metal1 10.5 0.65 12 0.16]]] m1_f_space_um m1_f_violations
} -match close -result {0.650 0}

test m1f-short-run {0.55 um over a run of 9.5 um is not the 0.6 um rule} -body {
    pick [figures m1f_short_run [list [beside metal1 10.5 0.55 9.5 0.16]]] m1_f_pairs m1_f_violations
} -match close -result {0 0}

test m1f-narrow {0.55 um beside a 9.9 um line is not the 0.6 um rule} -body {
    pick [figures m1f_narrow [list [beside metal1 9.9 0.55 12 0.16]]] m1_f_pairs m1_f_violations
} -match close -result {0 0}

test mnf-outside {0.55 um beside a 10.5 um Metal3 line over 12 um fails} -body {
    pick [figures mnf_outside [list [beside metal3 10.5 0.55 12 0.2]]] mn_f_space_um mn_f_violations mn_e_violations
} -match close -result {0.550 1 0}

test tm2-outside {4.8 um beside a 6 um TopMetal2 line over 55 um fails} -body {
    pick [figures tm2_outside [list [beside topmetal2 6 4.8 55 2]]] tm2_br_space_um tm2_br_violations wide_space_violations
} -match close -result {4.800 1 1}

test tm2-inside {5.2 um beside a 6 um TopMetal2 line over 55 um passes} -body {
    pick [figures tm2_inside [list [beside topmetal2 6 5.2 55 2]]] tm2_br_space_um tm2_br_violations
} -match close -result {5.200 0}

test tm2-short-run {4.8 um over a run of 45 um does not count} -body {
    pick [figures tm2_short_run [list [beside topmetal2 6 4.8 45 2]]] tm2_br_pairs tm2_br_violations
} -match close -result {0 0}

test tm2-narrow {4.8 um beside a 4.9 um TopMetal2 line does not count} -body {
    pick [figures tm2_narrow [list [beside topmetal2 4.9 4.8 55 2]]] tm2_br_pairs tm2_br_violations
} -match close -result {0 0}

# INPUTS THAT MUST FAIL

test input-missing {a missing layout fails and prints no figure} -body {
    run_rules [file join $scratch no_such_layout.gds] case
} -match glob -result {1 {} {*layout*missing*}}

test input-empty-file {an empty layout file fails and prints no figure} -body {
    close [open [file join $scratch empty.gds] w]
    run_rules [file join $scratch empty.gds] case
} -match glob -result {1 {} {*layout*empty*}}

test input-empty-cell {a layout with no shapes fails and prints no figure} -body {
    run_rules [layout empty_cell {}] case
} -match glob -result {1 {} {*holds no shapes*}}

test input-garbled {a file that is no GDS fails and prints no figure} -body {
    run_rules [file join $root tests cases garbled.txt] case
} -match glob -result {1 {} {*KLayout failed*}}

test input-wrong-cell {a cell that the layout lacks fails} -body {
    run_rules [layout wrong_cell [list [tie 0 0]]] unit_array
} -match glob -result {1 {} {*KLayout failed*not found*}}

test input-no-layer-map {a missing layer map fails and prints no figure} -body {
    run_rules -layers [file join $scratch nokit sg13g2.lyp] [layout no_map [list [tie 0 0]]] case
} -match glob -result {1 {} {*layer map*missing*}}

test input-layer-map-without-metal2 {a layer map that lacks Metal2 fails} -body {
    set channel [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]]
    set text [read $channel]
    close $channel
    set channel [open [file join $scratch short.lyp] w]
    puts $channel [string map {<name>Metal2.drawing</name> <name>Metal2.removed</name>} $text]
    close $channel
    run_rules -layers [file join $scratch short.lyp] [layout short_map [list [tie 0 0]]] case
} -match glob -result {1 {} {*Metal2.drawing is not in the layer map*}}

# NETLIST UNDER SIGNOFF

proc netlist {name subcircuit} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "* rules test netlist\n.subckt $subcircuit a b\nr1 a b 1k\n.ends"
    close $channel
    return $path
}

test netlist-same-cell {a netlist that defines the measured cell lets the figures through} -body {
    lassign [run_rules_under [list SIGNOFF_NETLIST=[netlist same.spice case]] \
        [layout netlist_same [list [tie 0 0] [nplus 10 0 11 1]]] case] status output
    list $status [regexp -line {^lub_worst_um = 10\.0} $output]
} -result {0 1}

test netlist-other-cell {a netlist of another cell fails and prints no figure} -body {
    run_rules_under [list SIGNOFF_NETLIST=[netlist other.spice unit_array]] \
        [layout netlist_other [list [tie 0 0] [nplus 10 0 11 1]]] case
} -match glob -result {1 {} {*defines no subcircuit case*}}

cleanupTests
