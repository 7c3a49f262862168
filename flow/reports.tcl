namespace eval flowreport {}

proc flowreport::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "empty report $path"
    }
    return $text
}

# Returns the number of the last match of a pattern with one whole-number
# group. A report that never prints the line fails.
proc flowreport::last_count {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        error "no $what line"
    }
    return [lindex $matches end]
}

# Returns the number of a line that must appear exactly once.
proc flowreport::only_value {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] != 2} {
        error "expected one $what line, found [expr {[llength $matches] / 2}]"
    }
    return [lindex $matches 1]
}

# ROUTING
# The detailed router prints its count after every iteration, and the
# antenna check runs once more after the last one, so the last line counts.
proc flowreport::route_violations {text} {
    last_count $text {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} "detailed-routing violation"
}

proc flowreport::antenna_violations {text} {
    last_count $text {^\[INFO ANT-0002\] Found (\d+) net violations\.$} "antenna violation"
}

# FINAL REPORT
# Returns the design-rule and timing violation counts of the flow's final
# report as a dictionary.
proc flowreport::final_counts {text} {
    set counts {}
    foreach {name label} {
        max_slew {max slew}
        max_fanout {max fanout}
        max_cap {max cap}
        setup setup
        hold hold
    } {
        dict set counts $name [only_value $text "^$label violation count (\\d+)\$" "$label violation count"]
    }
    return $counts
}

proc flowreport::final_setup_slack {text} {
    set value [only_value $text {^worst slack max (\S+)$} "worst setup slack"]
    slack_value $value
}

proc flowreport::slack_value {value} {
    if {![string is double -strict $value]} {
        error "slack '$value' is not a number"
    }
    # STA reports an unconstrained design with a slack of about 1e30.
    if {abs($value) > 1e6} {
        error "slack $value ns means that no path was timed"
    }
    return $value
}

# CORNER SLACK
# Reads the lines "CORNER setup|hold SLACK" that flow/corner_slack.tcl
# writes and returns a dictionary keyed by corner and check. Every corner
# must have both checks exactly once, and no other line is accepted.
proc flowreport::corner_slack {text corners} {
    set slack {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) (setup|hold) (\S+)$} $line -> corner check value]} {
            error "garbled corner slack line '$line'"
        }
        if {$corner ni $corners} {
            error "unknown corner '$corner'"
        }
        if {[dict exists $slack $corner $check]} {
            error "$check slack of corner $corner given twice"
        }
        dict set slack $corner $check [slack_value $value]
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slack $corner $check]} {
                error "no $check slack for corner $corner"
            }
        }
    }
    return $slack
}

proc flowreport::worst_slack {slack check} {
    set values {}
    dict for {corner checks} $slack {
        lappend values [dict get $checks $check]
    }
    tcl::mathfunc::min {*}$values
}

# LAYOUT RULES
# Counts the items of a KLayout report database by rule. The deck's rules of
# global density and of coverage in 800 um windows are counted apart,
# because the fill of the chip that holds the macro meets them.
namespace eval flowreport {
    variable density_rules {
        AFil.g/g1 AFil.g2/g3 GFil.g M1.j/k M2.j/k M3.j/k M4.j/k M5.j/k
        M1Fil.h/k M2Fil.h/k M3Fil.h/k M4Fil.h/k M5Fil.h/k TM1.c/d TM2.c/d
    }
}

proc flowreport::density_rule {rule} {
    variable density_rules
    expr {$rule in $density_rules}
}

proc flowreport::layout_violations {text} {
    if {![regexp {<report-database>.*</report-database>} $text]} {
        error "not a KLayout report database"
    }
    if {![regexp {<items>(.*)</items>|<items/>} $text -> items]} {
        error "report database without items"
    }
    set counts [dict create rules 0 density 0]
    foreach item [lrange [split [string map {<item> \x01} $items] \x01] 1 end] {
        if {[regexp -all {<category>} $item] != 1
                || ![regexp {<category>'?([^<']+)'?</category>} $item -> rule]} {
            error "report database item without one rule"
        }
        if {[density_rule $rule]} {
            dict incr counts density
        } else {
            dict incr counts rules
        }
    }
    return $counts
}

# POWER
# Returns the total power in watts from the Total line of OpenSTA's
# report_power, which must appear once, with four numbers and the share.
proc flowreport::total_power {text} {
    set number {[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?}
    set matches [regexp -all -inline -line "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+\[\\d.\]+%\\s*\$" $text]
    if {[llength $matches] != 5} {
        error "expected one Total line of report_power, found [expr {[llength $matches] / 5}]"
    }
    lassign $matches -> internal switching leakage total
    if {abs($internal + $switching + $leakage - $total) > 0.02 * abs($total) + 1e-12} {
        error "report_power's total $total W is not the sum of its parts"
    }
    return [expr {double($total)}]
}

# Returns the pins that report_activity_annotation counts as annotated from the
# VCD and as unannotated, as a dictionary. A record read under the wrong scope
# annotates nothing, and the power would then come from default activities.
proc flowreport::annotation {text} {
    dict create \
        vcd [only_value $text {^vcd\s+(\d+)\s*$} "vcd annotation"] \
        unannotated [only_value $text {^unannotated\s+(\d+)\s*$} "unannotated pin"]
}

# CELL MODELS
# Icarus cannot read the kit's specify blocks (ifnone with an edge-sensitive
# path), and without them the flops' delayed_ inputs are never driven. The
# blocks are removed and each delayed_X is assigned from its pin X, which
# gives a zero-delay model of every cell.
proc flowreport::zero_delay_models {text} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*specify\s*$} $line]} {
            set inside 1
            continue
        }
        if {$inside} {
            if {[regexp {^\s*endspecify\s*$} $line]} {
                set inside 0
            }
            continue
        }
        lappend lines $line
        if {[regexp {^\s*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;} $line -> names]} {
            foreach name [split [string map {" " ""} $names] ,] {
                lappend lines "\tassign $name = [string range $name 8 end];"
            }
        }
    }
    if {$inside} {
        error "cell models end inside a specify block"
    }
    return [join $lines \n]
}
