#!/usr/bin/env tclsh
# Prints how far the macro decks under a run folder have got, once a minute, while a
# process runs: tclsh tools/progress.tcl FOLDER BENCH PID

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches schedule.tcl]

# Decks of the bench under the folder, at any depth.
proc decks {folder bench} {
    set found [glob -nocomplain -directory $folder -type f $bench.sp]
    foreach child [glob -nocomplain -directory $folder -type d *] {
        lappend found {*}[decks $child $bench]
    }
    return $found
}

# Simulated time of one deck, from the last time point that ngspice reported.
proc simulated {deck} {
    set log [file rootname $deck].log
    if {![file readable $log]} {
        return 0.0
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set times [regexp -all -inline {Reference value\s*:\s*(\S+)} $text]
    if {[llength $times] == 0 || ![string is double -strict [lindex $times end]]} {
        return 0.0
    }
    return [lindex $times end]
}

proc planned {bench} {
    set count [schedule::segment_count $bench]
    if {$count == 1} {
        return [expr {[schedule::stop_time $bench] / $schedule::period}]
    }
    set cycles 0.0
    for {set segment 0} {$segment < $count} {incr segment} {
        set cycles [expr {$cycles + [schedule::stop_time $bench $segment] / $schedule::period}]
    }
    return $cycles
}

proc main {arguments} {
    lassign $arguments folder bench pid
    if {$pid eq {} || ![string is integer -strict $pid]} {
        error "usage: tclsh tools/progress.tcl FOLDER BENCH PID"
    }
    set total [planned $bench]
    set last [clock seconds]
    while {[file exists /proc/$pid]} {
        after 1000
        if {[clock seconds] - $last < 60} {
            continue
        }
        set last [clock seconds]
        set done 0.0
        foreach deck [decks $folder $bench] {
            set done [expr {$done + [simulated $deck] / $schedule::period}]
        }
        puts [format "%s: %.1f of %.1f cycles simulated" $bench $done $total]
        flush stdout
    }
}

if {[catch {main $argv} message]} {
    puts stderr "progress: $message"
    exit 1
}
