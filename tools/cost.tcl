#!/usr/bin/env tclsh
# Cost of every bench of one or more signoff runs, from their run folders:
# tclsh tools/cost.tcl build/signoff/surestair [FOLDER ...]
#
# A run folder is one under spec/BENCH that holds signoff's log of a deck (run.log) or
# of a command (command.log). Its wall time runs from its oldest file to its newest. The CPU time
# is that of the ngspice runs that tools/run_deck.tcl started, from the .cpu files
# that its shell leaves beside each deck; deck benches, which signoff runs itself,
# have none.

namespace eval cost {}

# Run folders sit two levels below a folder named spec: spec/BENCH/POINT.
proc cost::run_folders {folder} {
    set found {}
    if {([file exists [file join $folder run.log]] || [file exists [file join $folder command.log]])
            && [file tail [file dirname [file dirname $folder]]] eq "spec"} {
        lappend found $folder
    }
    foreach child [lsort [glob -nocomplain -directory $folder -type d *]] {
        lappend found {*}[run_folders $child]
    }
    return $found
}

proc cost::files {folder} {
    set result [glob -nocomplain -directory $folder -type f *]
    foreach child [glob -nocomplain -directory $folder -type d *] {
        lappend result {*}[files $child]
    }
    return $result
}

# Seconds of "XmY.Zs", as the shell's times prints them.
proc cost::seconds {word} {
    if {![regexp {^(\d+)m([\d.]+)s$} $word -> minutes seconds]} {
        error "'$word' is not a time of the shell's times"
    }
    return [expr {60.0 * $minutes + $seconds}]
}

# CPU seconds of the children in one .cpu file: its second line, user and system.
proc cost::cpu {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 2 || [llength [lindex $lines 1]] != 2} {
        error "$path does not hold the two lines of the shell's times"
    }
    lassign [lindex $lines 1] user system
    return [expr {[seconds $user] + [seconds $system]}]
}

# Rows of {group bench runs ngspice_runs cpu wall} under one signoff run.
proc cost::table {root} {
    set totals [dict create]
    foreach folder [run_folders $root] {
        set bench [file tail [file dirname $folder]]
        set group [file dirname [file dirname [string range $folder [string length $root/] end]]]
        set key [list $group $bench]
        set times [lmap path [files $folder] {file mtime $path}]
        set wall [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
        set cpus [lmap path [files $folder] {expr {[file extension $path] eq ".cpu" ? [cpu $path] : [continue]}}]
        set cpu [expr {[llength $cpus] ? [tcl::mathop::+ {*}$cpus] : 0.0}]
        if {![dict exists $totals $key]} {
            dict set totals $key {0 0 0.0 0}
        }
        lassign [dict get $totals $key] runs decks total_cpu total_wall
        dict set totals $key [list [incr runs] [expr {$decks + [llength $cpus]}] \
            [expr {$total_cpu + $cpu}] [expr {$total_wall + $wall}]]
    }
    set rows {}
    dict for {key value} $totals {
        lappend rows [list {*}$key {*}$value]
    }
    return $rows
}

proc cost::main {arguments} {
    if {[llength $arguments] == 0} {
        error "usage: tclsh tools/cost.tcl RUN_FOLDER ..."
    }
    puts "| Run | Part | Bench | Runs | ngspice runs | ngspice CPU (s) | Wall, summed over runs (s) |"
    puts "|---|---|---|---|---|---|---|"
    foreach root $arguments {
        set root [file normalize $root]
        if {![file isdirectory $root]} {
            error "$root is no folder"
        }
        set rows [table $root]
        if {[llength $rows] == 0} {
            error "$root holds no run folder"
        }
        foreach row $rows {
            lassign $row group bench runs decks cpu wall
            puts [format "| %s | %s | %s | %d | %d | %s | %d |" [file tail $root] $group $bench $runs $decks \
                [expr {$decks ? [format %.0f $cpu] : "-"}] $wall]
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {cost::main $argv} message]} {
        puts stderr "cost: $message"
        exit 1
    }
}
