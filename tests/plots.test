package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools plots.tcl]
source [file join $root tests cases records.tcl]
source [file join $root tests cases models.tcl]
set scratch [makeDirectory plots]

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

# Column of a plot's rows
proc column {rows index} {
    lmap row $rows {lindex $row $index}
}

# Trace of rows at a time in ns
proc trace_at {rows index t} {
    measure::value_at [column $rows 0] [column $rows $index] $t
}

# STEP

test step-series-known {LSB from the full-scale swing, each edge at its own delay, from 0 to 255 and back} -body {
    set series [plots::step_series [measure::read_record [records::step_record [file join $scratch step.txt] 1.02 0.97 3e-9 4e-9]]]
    set rise [dict get $series rise rows]
    set fall [dict get $series fall rows]
    list [expr {[dict get $series lsb] / (2.75e-6 * 713.0)}] \
        [measure::crossing [column $rise 0] [column $rise 2] 127.5 -10 rise] \
        [measure::crossing [column $fall 0] [column $fall 2] 127.5 -10 fall] \
        [trace_at $rise 2 -5] [trace_at $rise 2 45] [trace_at $fall 2 -5] [trace_at $fall 2 45] \
        [dict get $series rise final] [dict get $series fall final]
} -match within -result {{1.99 4.109 5.109 0 255 255 0 255 0} 0.01}

test step-series-error {the error column is the distance from the final value, zero once settled} -body {
    set series [plots::step_series [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9]]]
    set rise [dict get $series rise rows]
    set fall [dict get $series fall rows]
    list [trace_at $rise 3 -5] [trace_at $rise 3 45] [trace_at $fall 3 -5] [trace_at $fall 3 45]
} -match within -result {{-255 0 255 0} 0.01}

test step-series-clock {the clock column falls through half swing at time zero} -body {
    set rows [dict get [plots::step_series [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9]]] rise rows]
    measure::crossing [column $rows 0] [column $rows 1] 0.6 -10 fall
} -match within -result {0 0.01}

test step-series-inverted {an output that falls as the code rises fails} -body {
    plots::step_series [measure::read_record [records::step_record [file join $scratch step.txt] -1 -1 3e-9 3e-9]]
} -returnCodes error -match glob -result {*does not rise*}

test step-record-missing {a missing step record fails} -body {
    plots::step_series [measure::read_record [file join $scratch no_such_step.txt]]
} -returnCodes error -match glob -result {*missing*}

# GLITCH

test glitch-series-known {each trace from 0 to 1 LSB, with its own triangle at 1 ns after the crossing} -body {
    set series [plots::glitch_series [measure::read_record [records::glitch_record [file join $scratch glitch.txt] \
        {1.0e-12 1.0e-12 1.0e-12 1.0e-12} {3.0e-12 1.5e-12} 0.0]]]
    set result [list [expr {[dict get $series lsb] / $records::lsb}]]
    foreach step {62_63 63_64 127_128} {
        set rows [dict get $series $step]
        lappend result [trace_at $rows 1 -4] [trace_at $rows 1 4] [trace_at $rows 1 34]
    }
    set result
} -match within -result {{1 0 0.720 1 0 1.230 1 0 0.847 1} 0.005}

test glitch-series-swapped {the carries keep their own traces when the larger is the second} -body {
    set series [plots::glitch_series [measure::read_record [records::glitch_record [file join $scratch glitch.txt] \
        {1.0e-12 1.0e-12 1.0e-12 1.0e-12} {1.5e-12 3.0e-12} 0.0]]]
    list [trace_at [dict get $series 63_64] 1 4] [trace_at [dict get $series 127_128] 1 4]
} -match within -result {{0.847 1.230} 0.005}

test glitch-record-garbled {a record without the clock fails} -body {
    set record [measure::read_record [records::glitch_record [file join $scratch glitch.txt] \
        {1.0e-12 1.0e-12 1.0e-12 1.0e-12} {1.5e-12 3.0e-12} 0.0]]
    plots::glitch_series [dict remove $record v(clk)]
} -returnCodes error -match glob -result {*no vector v(clk)*}

# WORST AND MEDIAN

test worst-instance-first {the larger magnitude wins, negative and first} -body {
    plots::worst_instance {{0.1 -0.3 0.0} {0.2 0.25 -0.1}}
} -result 0

test worst-instance-second {the larger magnitude wins, positive and second} -body {
    plots::worst_instance {{0.2 0.25 -0.1} {0.1 -0.3 0.0}}
} -result 1

test worst-instance-none {no instance has no worst} -body {
    plots::worst_instance {}
} -returnCodes error -match glob -result {*no instances*}

test median-instance-odd {the middle of three} -body {
    plots::median_instance {70 60 65}
} -result 2

test median-instance-even {the lower middle of four, in both orders} -body {
    list [plots::median_instance {60 70 65 80}] [plots::median_instance {80 65 70 60}]
} -result {2 1}

test median-instance-garbled {a figure that is no number fails} -body {
    plots::median_instance {60 nan 65}
} -returnCodes error -match glob -result {*not a number*}

test envelope-known {the worst instance's own errors and the percentiles of the magnitudes} -body {
    set envelope [plots::envelope {{0.1 -0.4} {-0.2 0.1} {0.3 0.0}} 1]
    list [dict get $envelope worst] [dict get $envelope largest] {*}[concat {*}[dict get $envelope rows]]
} -match within -result {{0 0.4 1 0.1 0.2 0.298 2 -0.4 0.1 0.394} 1e-9}

# MODEL

# Instance 1 has INL +0.3 LSB at code 100 and instance 2 -0.2 LSB at code 50; the sines'
# third harmonics sit at -60, -75 and -70 dBc.
proc instances {} {
    list [list {*}[models::curve {}] {*}[models::sine -60]] \
        [list {*}[models::curve {100 0.3}] {*}[models::sine -75]] \
        [list {*}[models::curve {50 -0.2}] {*}[models::sine -70]]
}

test model-linearity-known {worst INL and DNL instance, and the codes of their errors} -body {
    set series [plots::linearity_series [plots::model_instances [measure::read_record [models::write [file join $scratch model_levels.txt] [instances]]]]]
    set inl [dict get $series inl]
    set dnl [dict get $series dnl]
    list [dict get $series count] [dict get $inl worst] [format %.3f [dict get $inl largest]] \
        {*}[lindex [dict get $inl rows] 100] {*}[lindex [dict get $inl rows] 50] \
        [dict get $dnl worst] [llength [dict get $dnl rows]] {*}[lindex [dict get $dnl rows] 99] {*}[lindex [dict get $dnl rows] 100]
} -match within -result {{3 1 0.300 100 0.3 0 0.294 50 0 0 0.196 1 255 100 0.3 0 0.294 101 -0.3 0 0.294} 1e-6}

test model-spectrum-known {the median-SFDR instance, its tone at 41 bins of fs/2048, and its harmonic} -body {
    set series [plots::spectrum_series [plots::model_instances [measure::read_record [models::write [file join $scratch model_levels.txt] [instances]]]]]
    set rows [dict get $series rows]
    list [dict get $series instance] [dict get $series sfdr_dbc] [llength $rows] \
        {*}[lindex $rows 41] {*}[lindex $rows 123]
} -match within -result {{2 70 1025 0.2001953125 0 0.6005859375 -70} 1e-6}

test model-spectrum-order {the median follows its instance when the instances are reordered} -body {
    lassign [instances] first second third
    set series [plots::spectrum_series [plots::model_instances [measure::read_record [models::write [file join $scratch model_levels.txt] [list $third $second $first]]]]]
    dict get $series instance
} -result 0

test model-record-missing {a missing model record fails} -body {
    measure::read_record [file join $scratch no_such_model.txt]
} -returnCodes error -match glob -result {*missing*}

test model-record-short {a record one sine sample short fails} -body {
    set instances [lmap instance [instances] {lrange $instance 0 end-1}]
    plots::model_instances [measure::read_record [models::write [file join $scratch model_levels.txt] $instances]]
} -returnCodes error -match glob -result {*2303 rows*}

test model-record-codes {a curve whose codes skip one fails} -body {
    set record [measure::read_record [models::write [file join $scratch model_levels.txt] [instances]]]
    dict set record code [lreplace [dict get $record code] 5 5 6]
    plots::model_instances $record
} -returnCodes error -match glob -result {*row 5 holds code 6*}

test model-record-columns {an instance column out of order fails} -body {
    set record [measure::read_record [models::write [file join $scratch model_levels.txt] [instances]]]
    set renamed [dict create]
    dict for {name values} $record {
        dict set renamed [string map {i1 i7} $name] $values
    }
    plots::model_instances $renamed
} -returnCodes error -match glob -result {*'i7', not i1*}

# RUN FOLDERS

test conditions-known {corner, temperature, supplies and sample from a seeded run folder} -body {
    plots::conditions [models::folder [file join $scratch tt_sample_3] tt]
} -result {tt, 27 C, avdd 3.3 V, dvdd 1.2 V, sample 3}

test conditions-missing {a folder without a header fails} -body {
    plots::conditions [file join $scratch no_such_folder]
} -returnCodes error -match glob -result {*header.spice is missing*}

test source-extracted {a folder whose array was extracted} -body {
    list [plots::source_of [models::folder [file join $scratch extracted] ss_cold unit_array]] \
        [plots::source_of [models::folder [file join $scratch schematic] ss_cold]]
} -result {{schematic with the extracted array} schematic}

# MAIN

test main-missing-record {a missing record fails before any PNG is written, even beside a good one} -body {
    set model [models::folder [file join $scratch tt_sample_1] tt]
    models::write [file join $model model_levels.txt] [instances]
    set out [file join $scratch out]
    file delete -force $out
    list [catch {plots::main [list -model $model -step [file join $scratch no_such_folder] -out $out linearity step]} message] \
        [string match {step: record *step.txt is missing} $message] [glob -nocomplain -directory $out *.png]
} -result {1 1 {}}

test main-garbled-record {a garbled model record fails before any PNG is written} -body {
    set model [models::folder [file join $scratch tt_sample_2] tt]
    set channel [open [file join $model model_levels.txt] w]
    puts $channel "sample code i0 i1\n0 0 -0.5 -0.5\n1 1 -0.49 zero"
    close $channel
    set out [file join $scratch out]
    file delete -force $out
    list [catch {plots::main [list -model $model -out $out spectrum]} message] \
        [string match {*not a number*} $message] [glob -nocomplain -directory $out *.png]
} -result {1 1 {}}

test main-unknown-plot {a plot name that is not known fails} -body {
    plots::main {-out /nonexistent noise}
} -returnCodes error -match glob -result {no plot 'noise'*}

test gnuplot-absent {a missing gnuplot fails with its name} -body {
    plots::find_gnuplot no_such_gnuplot
} -returnCodes error -match glob -result {no_such_gnuplot is not installed*}

cleanupTests
