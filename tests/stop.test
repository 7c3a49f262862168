package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools stop.tcl]

test descendants-order {the deepest processes come first and others are left out} -body {
    stop::descendants {2 1 3 2 4 2 5 3 9 8 10 9} 1
} -result {5 3 4 2}

test descendants-none {a process without children has none} -body {
    stop::descendants {2 1 3 2} 3
} -result {}

test tree-bad-id {a missing or garbled id fails} -body {
    stop::tree abc
} -returnCodes error -result {'abc' is not a process id}

# A shell with a child in a session of its own, as signoff starts a bench command,
# and a grandchild below that, as the deck runner starts ngspice.
test tree-own-session {every process below the root ends, a child in its own session too} -body {
    set shell [exec sh -c {setsid sh -c 'sleep 60 & wait' & sleep 60 & wait} &]
    for {set poll 0} {$poll < 50 && [llength [stop::descendants [stop::parents] $shell]] < 3} {incr poll} {
        after 100
    }
    set found [llength [stop::descendants [stop::parents] $shell]]
    set pids [stop::tree $shell]
    list $found [llength [stop::alive $pids]]
} -result {3 0}

cleanupTests
