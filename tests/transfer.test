package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools transfer.tcl]
set cases [file join $root tests cases]

# Expected {values tolerance}: same length, each value within the tolerance
customMatch within {apply {{expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# Coherent record of sines, each {bin level_dbc phase}, with an optional offset
proc tones {count components {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set x $offset
        foreach component $components {
            lassign $component bin level phase
            if {$phase eq ""} {
                set phase 0.0
            }
            set x [expr {$x + 10.0 ** ($level / 20.0) * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend samples $x
    }
    return $samples
}

proc figures {samples} {
    set result [transfer::analyse $samples]
    list [dict get $result tone_bin] [dict get $result spur_bin] [format %.3f [dict get $result sfdr_dbc]]
}

# STATIC TRANSFER
# Steps of 4 5 4 3 3 5 4 mV: an endpoint LSB of 4 mV with steps of 1.25 and
# 0.75 LSB in both orders.
set curve {-0.014 -0.010 -0.005 -0.001 0.002 0.005 0.010 0.014}

test inl-known {endpoint INL of a curve with designed steps} -body {
    transfer::inl $curve
} -match within -result {{0 0 0.25 0.25 0 -0.25 0 0} 1e-9}

test dnl-known {DNL of a curve with designed steps} -body {
    transfer::dnl $curve
} -match within -result {{0 0.25 0 -0.25 -0.25 0.25 0} 1e-9}

test inl-gain-offset {gain and offset leave the endpoint INL alone} -body {
    set designed {0 0.1 -0.2 0.35 0.5 0.3 -0.4 -0.1 0.05 0.2 -0.3 0.15 0.4 -0.05 0.1 0}
    set code 0
    transfer::inl [lmap error $designed {
        set value [expr {0.3 + 1.07 * 3.92e-3 * ($code + $error)}]
        incr code
        set value
    }]
} -match within -result {{0 0.1 -0.2 0.35 0.5 0.3 -0.4 -0.1 0.05 0.2 -0.3 0.15 0.4 -0.05 0.1 0} 1e-9}

test dnl-falling {a falling curve reads the same DNL} -body {
    transfer::dnl [lmap value $curve {expr {-$value}}]
} -match within -result {{0 0.25 0 -0.25 -0.25 0.25 0} 1e-9}

test inl-record {INL of a curve read from a record} -body {
    transfer::inl [measure::column [measure::read_record [file join $cases transfer_curve.txt]] vdiff]
} -match within -result {{0 0 0.25 0.25 0 -0.25 0 0} 1e-9}

test record-missing {a missing curve record fails} -body {
    measure::read_record [file join $cases no_such_curve.txt]
} -returnCodes error -match glob -result {*missing*}

test record-garbled {a garbled curve record fails} -body {
    measure::read_record [file join $cases transfer_garbled.txt]
} -returnCodes error -match glob -result {*'0.002x', not a number*}

test inl-short {two codes are too few} -body {
    transfer::inl {0.0 1.0}
} -returnCodes error -match glob -result {*at least 3 codes*}

test inl-garbled {a word in the curve fails} -body {
    transfer::inl {0.0 0.1 abc 0.3}
} -returnCodes error -match glob -result {*'abc', not a number*}

test inl-nan {NaN in the curve fails} -body {
    transfer::inl {0.0 0.1 NaN 0.3}
} -returnCodes error -match glob -result {*not a number*}

test inl-flat {a curve without span fails} -body {
    transfer::inl {0.2 0.3 0.2}
} -returnCodes error -match glob -result {*no span*}

test dnl-short {two codes are too few} -body {
    transfer::dnl {0.0 1.0}
} -returnCodes error -match glob -result {*at least 3 codes*}

test dnl-garbled {a word in the curve fails} -body {
    transfer::dnl {0.0 0.1 0.2 x}
} -returnCodes error -match glob -result {*'x', not a number*}

test dnl-flat {a curve without span fails} -body {
    transfer::dnl {1.0 1.0 1.0 1.0}
} -returnCodes error -match glob -result {*no span*}

# LARGEST AND PERCENTILE

test largest-negative {a negative value can be the largest} -body {
    list [transfer::largest {0.1 -0.4 0.3}] [transfer::largest {0.3 -0.4 0.1}] [transfer::largest {-0.1 0.4 -0.3}]
} -result {0.4 0.4 0.4}

test largest-empty {no values fail} -body {
    transfer::largest {}
} -returnCodes error -match glob -result {*no values*}

test largest-garbled {a word fails} -body {
    transfer::largest {0.1 0.2x}
} -returnCodes error -match glob -result {*not a number*}

test percentile-ascending {interpolated ranks, values ascending} -body {
    lmap p {0 50 90 99 100} {transfer::percentile {1 2 3 4 5 10} $p}
} -match within -result {{1 3.5 7.5 9.75 10} 1e-12}

test percentile-descending {interpolated ranks, values descending} -body {
    lmap p {0 50 90 99 100} {transfer::percentile {10 5 4 3 2 1} $p}
} -match within -result {{1 3.5 7.5 9.75 10} 1e-12}

test percentile-shuffled {interpolated ranks, values shuffled} -body {
    lmap p {0 50 90 99 100} {transfer::percentile {4 10 1 3 5 2} $p}
} -match within -result {{1 3.5 7.5 9.75 10} 1e-12}

test percentile-single {one value is every percentile} -body {
    list [transfer::percentile {0.7} 0] [transfer::percentile {0.7} 99]
} -result {0.7 0.7}

test percentile-empty {no values fail} -body {
    transfer::percentile {} 50
} -returnCodes error -match glob -result {*no values*}

test percentile-garbled {a word fails} -body {
    transfer::percentile {1 2 three} 50
} -returnCodes error -match glob -result {*'three', not a number*}

test percentile-above {p above 100 fails} -body {
    transfer::percentile {1 2 3} 100.5
} -returnCodes error -match glob -result {*outside 0 to 100*}

test percentile-below {p below 0 fails} -body {
    transfer::percentile {1 2 3} -1
} -returnCodes error -match glob -result {*outside 0 to 100*}

test percentile-word {p that is no number fails} -body {
    transfer::percentile {1 2 3} p99
} -returnCodes error -match glob -result {*outside 0 to 100*}

# FFT

test fft-direct {the real FFT agrees with a direct DFT} -body {
    set samples [lmap n {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {sin(1.3 * $n) + 0.2 * $n - 0.01 * $n * $n}}]
    set pi [expr {acos(-1.0)}]
    set direct {}
    for {set k 0} {$k <= 8} {incr k} {
        set re 0.0
        set im 0.0
        for {set n 0} {$n < 16} {incr n} {
            set re [expr {$re + [lindex $samples $n] * cos(2.0 * $pi * $k * $n / 16)}]
            set im [expr {$im - [lindex $samples $n] * sin(2.0 * $pi * $k * $n / 16)}]
        }
        lappend direct [expr {$re * $re + $im * $im}]
    }
    lmap fast [transfer::powers $samples] slow $direct {expr {abs($fast - $slow) < 1e-9 * max(1.0, $slow)}}
} -result {1 1 1 1 1 1 1 1 1}

test fft-impulse {an impulse has a flat spectrum} -body {
    transfer::powers {0 0 0 2.0 0 0 0 0}
} -match within -result {{4 4 4 4 4} 1e-12}

# SFDR

test sfdr-1024 {a spur 60 dB down, 1024 samples} -body {
    figures [tones 1024 {{41 0} {123 -60 0.7}}]
} -result {41 123 60.000}

test sfdr-2048 {a spur 54 dB down, 2048 samples} -body {
    figures [tones 2048 {{41 0 0.2} {82 -54}}]
} -result {41 82 54.000}

test sfdr-spur-first {the spur listed first and placed lower reads the same} -body {
    list [figures [tones 1024 {{17 -60} {301 0}}]] [figures [tones 1024 {{301 0} {17 -60}}]]
} -result {{301 17 60.000} {301 17 60.000}}

test sfdr-amplitude {a tone of any amplitude reads the same SFDR} -body {
    figures [lmap x [tones 2048 {{41 0} {123 -60}}] {expr {0.25 * $x}}]
} -result {41 123 60.000}

test sfdr-lobe-edge-above {a spur on the first bin past the tone's lobe counts} -body {
    figures [tones 1024 {{100 0} {105 -60} {300 -70}}]
} -result {100 105 60.000}

test sfdr-lobe-edge-below {a spur on the first bin below the tone's lobe counts} -body {
    figures [tones 1024 {{100 0} {95 -60} {300 -70}}]
} -result {100 95 60.000}

test sfdr-inside-lobe {a spur inside the tone's lobe is not a spur} -body {
    figures [tones 1024 {{100 0} {102 -40 1.5707963267948966} {300 -70}}]
} -result {100 300 70.000}

# The leak of a spur on the lobe's last bin into the next bin is a1/2 over a0 of its peak
test sfdr-lobe-width {the tone's lobe ends 4 bins out} -body {
    figures [tones 1024 {{100 0} {104 -40 1.5707963267948966} {300 -70}}]
} -result [list 100 105 [format %.3f [expr {40.0 + 20.0 * log10(0.35875 / (0.48829 / 2.0))}]]]

test sfdr-alias {a harmonic above Nyquist folds back} -body {
    figures [tones 1024 {{301 0} {602 -60 1.1}}]
} -result {301 422 60.000}

test sfdr-nyquist {a spur on the Nyquist bin counts with its whole power} -body {
    figures [tones 1024 {{301 0} {512 -60 1.5707963267948966}}]
} -result [list 301 512 [format %.3f [expr {60.0 - 10.0 * log10(2.0)}]]]

test sfdr-offset {a large offset stays in the DC lobe} -body {
    figures [tones 2048 {{41 0} {123 -60}} 5.0]
} -result {41 123 60.000}

test sfdr-number {sfdr returns the figure alone} -body {
    transfer::sfdr [tones 2048 {{41 0} {205 -48.5}}]
} -match within -result {48.5 1e-6}

test spectrum-known {bin powers relative to the tone} -body {
    set spectrum [transfer::spectrum [tones 1024 {{41 0} {123 -60}}]]
    list [llength $spectrum] [lindex $spectrum 41] [lindex $spectrum 123] [expr {[lindex $spectrum 300] < -250}]
} -match within -result {{513 0 -60 1} 1e-6}

test sfdr-length {a length that is no power of two fails} -body {
    transfer::sfdr [tones 1000 {{41 0}}]
} -returnCodes error -match glob -result {*power of two of at least 1024*}

test sfdr-short {a record under 1024 samples fails} -body {
    transfer::sfdr [tones 512 {{41 0}}]
} -returnCodes error -match glob -result {*power of two of at least 1024*}

test sfdr-empty {an empty record fails} -body {
    transfer::sfdr {}
} -returnCodes error -match glob -result {*power of two of at least 1024*}

test sfdr-garbled {a word in the record fails} -body {
    transfer::sfdr [lreplace [tones 1024 {{41 0}}] 10 10 0.3.1]
} -returnCodes error -match glob -result {*'0.3.1', not a number*}

test sfdr-constant {a record without a tone fails} -body {
    transfer::sfdr [lrepeat 1024 0.25]
} -returnCodes error -match glob -result {*no tone*}

test sfdr-low-tone {a tone on the first bin past the DC lobe is found} -body {
    figures [tones 1024 {{5 0} {123 -60}} 0.5]
} -result {5 123 60.000}

test sfdr-slow {a tone inside the DC lobe is no tone} -body {
    transfer::sfdr [tones 1024 {{3 0} {123 -60}}]
} -returnCodes error -match glob -result {*no tone outside DC*}

test sfdr-noise {noise without a tone fails} -body {
    set state [transfer::generator 5]
    transfer::sfdr [lmap n [lrepeat 2048 0] {transfer::gaussian state}]
} -returnCodes error -match glob -result {*no tone outside DC*}

test spectrum-short {a record under 1024 samples fails} -body {
    transfer::spectrum [tones 512 {{41 0}}]
} -returnCodes error -match glob -result {*power of two of at least 1024*}

test spectrum-garbled {a word in the record fails} -body {
    transfer::spectrum [lreplace [tones 1024 {{41 0}}] 0 0 Inf]
} -returnCodes error -match glob -result {*'Inf', not a number*}

test spectrum-constant {a record without a tone fails} -body {
    transfer::spectrum [lrepeat 2048 0.0]
} -returnCodes error -match glob -result {*no tone*}

# GAUSSIAN SOURCE
# The integers are those of the reference splitmix64 and xorshift64* in C, and
# the deviates those of Box-Muller on them in C doubles.

test generator-splitmix {seed 0 starts from the first splitmix64 output} -body {
    format %llx [lindex [transfer::generator 0] 0]
} -result e220a8397b1dcdaf

test generator-integers {the first integers of seed 1} -body {
    set state [transfer::generator 1]
    list [transfer::next state] [transfer::next state] [transfer::next state]
} -result {5424204624148110235 15555979849632202484 6851360858507811590}

test gaussian-known {the first deviates of seed 1} -body {
    set state [transfer::generator 1]
    lmap n {1 2 3 4 5 6} {transfer::gaussian state}
} -match within -result {{0.86550329746866606 -1.3034328731174369 0.16633011750222287 1.3975748494668692
    0.55120036889187918 0.00709611911530537} 1e-12}

test gaussian-moments {mean and sigma of 20000 deviates} -body {
    set state [transfer::generator 20]
    set sum 0.0
    set squares 0.0
    for {set n 0} {$n < 20000} {incr n} {
        set x [transfer::gaussian state]
        set sum [expr {$sum + $x}]
        set squares [expr {$squares + $x * $x}]
    }
    set mean [expr {$sum / 20000}]
    list $mean [expr {sqrt($squares / 20000 - $mean * $mean)}]
} -match within -result {{0 1} 0.025}

test gaussian-seeds {two seeds give different streams} -body {
    set first [transfer::generator 1]
    set second [transfer::generator 2]
    set same 0
    for {set n 0} {$n < 100} {incr n} {
        if {[transfer::gaussian first] == [transfer::gaussian second]} {
            incr same
        }
    }
    set same
} -result 0

test gaussian-repeat {one seed gives one stream} -body {
    set first [transfer::generator 7]
    set second [transfer::generator 7]
    set same 0
    for {set n 0} {$n < 100} {incr n} {
        if {[transfer::gaussian first] == [transfer::gaussian second]} {
            incr same
        }
    }
    set same
} -result 100

test generator-negative {a negative seed fails} -body {
    transfer::generator -1
} -returnCodes error -match glob -result {*not an integer from 0*}

test generator-word {a seed that is no integer fails} -body {
    transfer::generator 1.5
} -returnCodes error -match glob -result {*not an integer from 0*}

test generator-wide {a seed above 64 bits fails} -body {
    transfer::generator [expr {2**64}]
} -returnCodes error -match glob -result {*not an integer from 0*}

test gaussian-garbled {a garbled state fails} -body {
    set state {abc {}}
    transfer::gaussian state
} -returnCodes error -match glob -result {*not a generator state*}

test gaussian-spare-garbled {a garbled spare deviate fails} -body {
    set state [list 12345 half]
    transfer::gaussian state
} -returnCodes error -match glob -result {*not a generator state*}

cleanupTests
