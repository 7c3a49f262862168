#!/usr/bin/env tclsh
# Figures of the array's supply bench from its record: tclsh tools/supply.tcl [FOLDER]

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here transfer.tcl]

namespace eval supply {
    variable units 255
}

proc supply::check {currents} {
    variable units
    if {[llength $currents] != $units} {
        error "[llength $currents] unit currents, not $units"
    }
    foreach current $currents {
        if {![string is double -strict $current] || $current <= 0.0} {
            error "unit current '$current' is not a positive number"
        }
    }
}

# Output level of every code from 0 to 255. Code c turns on units 0 to c - 1.
proc supply::levels {currents} {
    check $currents
    set level 0.0
    set result [list $level]
    foreach current $currents {
        set level [expr {$level + $current}]
        lappend result $level
    }
    return $result
}

# Mean unit current over the replica's, minus one, in percent.
proc supply::ratio_pct {currents replica} {
    check $currents
    if {![string is double -strict $replica] || $replica <= 0.0} {
        error "replica current '$replica' is not a positive number"
    }
    return [expr {100.0 * ([measure::mean $currents] / $replica - 1.0)}]
}

# Largest endpoint INL in LSB of the units in code order.
proc supply::inl_lsb {currents} {
    transfer::largest [transfer::inl [levels $currents]]
}

# MAIN

proc supply::main {arguments} {
    lassign $arguments folder
    if {$folder eq {}} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "usage: tclsh tools/supply.tcl \[FOLDER\] (or set SIGNOFF_DIR)"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    set record [measure::read_record [file join $folder supply_currents.txt]]

    # The deck writes currents into its drain sources, so they come out positive.
    set currents [measure::column $record drain_a]
    set replicas [lsort -unique -real [measure::column $record replica_a]]
    if {[llength $replicas] != 1} {
        error "record holds [llength $replicas] different replica currents, not one"
    }
    puts [format "ratio_pct = %.6g" [ratio_pct $currents [lindex $replicas 0]]]
    puts [format "inl_lsb = %.6g" [inl_lsb $currents]]
}

if {[info script] eq $::argv0} {
    if {[catch {supply::main $argv} message]} {
        puts stderr "supply: $message"
        exit 1
    }
}
