#!/usr/bin/env tclsh
# Static linearity of the macro at one corner. Plain runs simulate the 64-code staircase
# on transistors; seeded runs belong to the real-number model.

set here [file dirname [file normalize [info script]]]
source [file join $here run_deck.tcl]

proc main {} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        error "seeded runs draw instances of the real-number model, which is not built"
    }
    dict for {name value} [post::run staircase [measure::read_record [deck::run staircase]]] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch main message]} {
    puts stderr "linearity: $message"
    exit 1
}
