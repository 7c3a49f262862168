#!/usr/bin/env tclsh
# Runs a macro deck of benches/ at the corner that signoff gives, and prints its figures:
# tclsh tools/run_deck.tcl BENCH
#
# The macro decks run as commands because ngspice 45 loses the lv device parameters of
# every cell below a subcircuit of about 90 ports or more when a .param follows the kit's
# .lib lines, as the deck runs of signoff always have. The command's own deck has none.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here post.tcl]
source [file join $root benches schedule.tcl]

namespace eval deck {}

proc deck::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this through signoff"
    }
    return $::env($name)
}

proc deck::slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Deck text with every project include written out and $ROOT replaced.
proc deck::expand {path} {
    global root
    set lines {}
    foreach line [split [slurp $path] \n] {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> file] && [string match $root/* $file]} {
            lappend lines "* from [string range $file [string length $root/] end]" [expand $file]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# A run whose log shows any of these has no usable result.
proc deck::check_log {path} {
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|unable to open|no such vector} $line]} {
            error "ngspice failed: [string trim $line] (see $path)"
        }
    }
}

# Writes the deck of a bench into the run folder, runs it there, and returns its record.
# Substitutions are pairs of a line of the deck and the line that replaces it.
proc deck::run {bench {substitutions {}}} {
    global root
    set folder [environment SIGNOFF_DIR]
    set text [expand [file join $root benches $bench.sp]]
    foreach {line replacement} $substitutions {
        set lines [split $text \n]
        set index [lsearch -exact $lines $line]
        if {$index < 0} {
            error "deck $bench has no line '$line' to replace"
        }
        set text [join [lreplace $lines $index $index $replacement] \n]
    }
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    set path [file join $folder $bench.sp]
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include [environment SIGNOFF_HEADER]"
    puts $channel ".include [environment SIGNOFF_NETLIST]"
    puts $channel $body
    close $channel

    set log [file join $folder $bench.log]
    set previous [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path >& $log} message]
    cd $previous
    if {$failed} {
        error "ngspice exited with an error: $message (see $log)"
    }
    check_log $log
    set record [file join $folder $bench.txt]
    if {![file exists $record]} {
        error "ngspice wrote no record $record"
    }
    return $record
}

proc deck::main {arguments} {
    set bench [lindex $arguments 0]
    if {$bench ni {step glitch sine modes}} {
        error "usage: tclsh tools/run_deck.tcl step|glitch|sine"
    }
    dict for {name value} [post::run $bench [measure::read_record [run $bench]]] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {deck::main $argv} message]} {
        puts stderr "run_deck: $message"
        exit 1
    }
}
