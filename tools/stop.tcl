#!/usr/bin/env tclsh
# Ends a process and every process below it, the deepest first: tclsh tools/stop.tcl PID
#
# signoff starts a bench command in a process group of its own, so an interrupt from
# the terminal never reaches the deck runner or ngspice. The make recipes that start
# signoff call this on an interrupt, with signoff's own id.

namespace eval stop {
    variable polls 50      ;# checks before the survivors are killed
    variable poll_ms 100
}

# Parent of every process, as a dict from process id to parent id, read from /proc.
proc stop::parents {} {
    set result [dict create]
    foreach path [glob -nocomplain -directory /proc -type d {[0-9]*}] {
        if {[catch {
            set channel [open $path/stat r]
            set line [read $channel]
            close $channel
        }]} {
            continue
        }
        # The command name may hold spaces and parentheses, so the fields are read
        # after its last closing parenthesis.
        set fields [string range $line [string last ) $line]+2 end]
        dict set result [file tail $path] [lindex $fields 1]
    }
    return $result
}

# Every process below a process in a parent table, the deepest first.
proc stop::descendants {parents root} {
    set levels {}
    set level [list $root]
    while {[llength $level]} {
        set next {}
        dict for {child parent} $parents {
            if {$parent in $level && $child ni $next} {
                lappend next $child
            }
        }
        if {[llength $next]} {
            lappend levels $next
        }
        set level $next
    }
    set result {}
    foreach level [lreverse $levels] {
        lappend result {*}$level
    }
    return $result
}

# The processes of a list that still run; a zombie has ended.
proc stop::alive {pids} {
    lmap pid $pids {
        if {[catch {
            set channel [open /proc/$pid/stat r]
            set line [read $channel]
            close $channel
        }]} continue
        if {[lindex [string range $line [string last ) $line]+2 end] 0] eq "Z"} continue
        set pid
    }
}

proc stop::signal {name pids} {
    foreach pid $pids {
        catch {exec kill -$name $pid}
    }
}

# Sends a terminate to the tree below the root and to the root, waits a bounded
# number of polls, and kills what is left. Returns the ids that were signalled.
proc stop::tree {root} {
    variable polls
    variable poll_ms
    if {![string is integer -strict $root] || $root <= 1} {
        error "'$root' is not a process id"
    }
    set pids [descendants [parents] $root]
    lappend pids $root
    signal TERM $pids
    for {set poll 0} {$poll < $polls && [llength [alive $pids]]} {incr poll} {
        after $poll_ms
    }
    signal KILL [alive $pids]
    return $pids
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1 || [catch {stop::tree [lindex $argv 0]} message]} {
        puts stderr "stop: [expr {[info exists message] ? $message : {usage: tclsh tools/stop.tcl PID}}]"
        exit 1
    }
}
