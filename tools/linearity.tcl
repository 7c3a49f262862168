#!/usr/bin/env tclsh
# Static linearity of the macro at one corner. Plain runs simulate the 64-code staircase
# on transistors; seeded runs belong to the real-number model.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here post.tcl]
source [file join $root benches schedule.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this through signoff"
    }
    return $::env($name)
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DECK

proc staircase_deck {folder} {
    global root
    set codes [open [file join $folder staircase_codes.spice] w]
    puts $codes [join [schedule::source_lines staircase] \n]
    close $codes

    # The co-simulation wrapper names its library from the project root, as decks see it.
    set wrapper [string map [list {$ROOT} $root] [slurp [file join $root benches decoder_cosim.spice]]]
    set channel [open [file join $folder decoder_cosim.spice] w]
    puts $channel $wrapper
    close $channel

    set stop [expr {[schedule::stop_time staircase] * 1e9}]
    set lines [list "Surestair 64-code staircase" \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        ".include [file join $root spice surestair.spice]" \
        ".include [file join $folder decoder_cosim.spice]" \
        ".include [file join $root benches harness.spice]" \
        ".include [file join $root benches fixture.spice]" \
        ".include [file join $folder staircase_codes.spice]" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(outp) v(outn) v(clk)" \
        [format "tran 0.2n %.1fn" $stop] \
        "wrdata staircase.txt v(outp) v(outn) v(clk)" \
        ".endc" \
        ".end"]
    set path [file join $folder staircase.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A run whose log shows any of these has no usable result.
proc check_log {path} {
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|unable to open} $line]} {
            error "ngspice failed: [string trim $line] (see $path)"
        }
    }
}

proc staircase_figures {folder} {
    set record [measure::read_record [file join $folder staircase.txt]]
    set falls [post::falling_edges $record staircase]
    set codes [schedule::codes staircase]
    set first $schedule::leadin
    set levels [lrange [post::settled $record [post::difference $record] $falls] $first end]
    return [dict create error_lsb [measure::endpoint_error [lrange $codes $first end] $levels]]
}

proc main {} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        error "seeded runs draw instances of the real-number model, which is not built"
    }
    set folder [environment SIGNOFF_DIR]
    set deck [staircase_deck $folder]
    set log [file join $folder staircase.log]
    cd $folder
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice exited with an error: $message (see $log)"
    }
    check_log $log
    dict for {name value} [staircase_figures $folder] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch main message]} {
    puts stderr "linearity: $message"
    exit 1
}
