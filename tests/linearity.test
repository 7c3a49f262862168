package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools linearity.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# MODEL AGAINST TRANSISTORS
# A 4 mV staircase of codes 0, 85, 170 and 255, and a model that is off at one code.

set codes {0 85 170 255}
set steps {-0.51 -0.17 0.17 0.51}

test agreement-equal {equal staircases agree to zero} -body {
    linearity::largest_difference $codes $steps $steps
} -match near -result {0.0 1e-12}

test agreement-high {a model 1 mV high at one code reads 0.25 LSB} -body {
    linearity::largest_difference $codes {-0.51 -0.169 0.17 0.51} $steps
} -match near -result {0.25 1e-9}

test agreement-low {a model 2 mV low reads 0.5 LSB, whatever its sign} -body {
    linearity::largest_difference $codes {-0.51 -0.17 0.168 0.51} $steps
} -match near -result {0.5 1e-9}

test agreement-largest {the largest of two differences counts, in either order} -body {
    list [linearity::largest_difference $codes {-0.509 -0.17 0.168 0.51} $steps] \
        [linearity::largest_difference $codes {-0.508 -0.17 0.169 0.51} $steps]
} -match glob -result {0.5* 0.5*}

test agreement-falling {a falling staircase uses the size of its LSB} -body {
    linearity::largest_difference $codes {0.51 0.169 -0.17 -0.51} {0.51 0.17 -0.17 -0.51}
} -match near -result {0.25 1e-9}

test agreement-short {a model with a level missing fails} -body {
    linearity::largest_difference $codes {-0.51 -0.17 0.17} $steps
} -returnCodes error -match glob -result {*levels for 4 codes*}

test agreement-flat {a flat staircase fails} -body {
    linearity::largest_difference $codes $steps {0.1 0.1 0.1 0.1}
} -returnCodes error -match glob -result {*no span*}

# INSTANCES

test instances-count {500 instances of 255 units} -body {
    set draws [linearity::instances [lrepeat 255 2.75e-6] 1]
    list [llength $draws] [llength [lindex $draws 0]] [llength [lindex $draws end]]
} -result {500 255 255}

test instances-spread {the draws keep the measured mean and sigma} -body {
    set currents {}
    for {set k 0} {$k < 255} {incr k} {
        lappend currents [expr {2.75e-6 * (1.0 + 0.01 * (($k % 2) ? 1 : -1))}]
    }
    set all [concat {*}[linearity::instances $currents 3]]
    set mean [expr {[measure::mean $all] / 2.75e-6}]
    set ratio [expr {[measure::sigma_pct $all] / [measure::sigma_pct $currents]}]
    expr {abs($mean - 1.0) < 2e-4 && abs($ratio - 1.0) < 0.02}
} -result 1

test instances-seeded {one seed repeats its draws, and another differs} -body {
    set currents [lrepeat 255 2.75e-6]
    lset currents 0 2.8e-6
    set a [lindex [linearity::instances $currents 5] 7]
    set b [lindex [linearity::instances $currents 5] 7]
    set c [lindex [linearity::instances $currents 6] 7]
    list [expr {$a eq $b}] [expr {$a eq $c}]
} -result {1 0}

# SINE

test sine-codes {a coherent full-scale sine of 41 cycles in 2048 samples} -body {
    set codes [linearity::sine_codes]
    list [llength $codes] [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes] [lindex $codes 0]
} -result {2048 0 255 128}

test sine-spectrum {the sine's only large bin is its 41st} -body {
    dict get [transfer::analyse [linearity::sine_codes]] tone_bin
} -result 41

cleanupTests
