#!/usr/bin/env tclsh
# Static linearity of the macro at one corner. Every run first measures the real-number
# model's parameters on transistors. Plain runs then simulate the 64-code staircase and
# compare the model with it; seeded runs draw model instances with this run's mismatch.

set here [file dirname [file normalize [info script]]]
source [file join $here run_deck.tcl]
source [file join $here transfer.tcl]

namespace eval linearity {
    variable instances 500
    variable sine_length 2048
    variable sine_cycles 41     ;# prime, so every code phase is visited once
    variable sample_after 45.0  ;# ns after the capture edge, just ahead of the next rising clk edge
    variable drain_step 0.1     ;# V above the common node, for the conductance
}

proc linearity::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# TIME CONSTANT, LATENCY AND COMMON NODE
# Row bench: the cells switch off at the second capture and on at the third. The
# time constant is fitted on the side that loses the current, whose tail is the
# output pole alone. The side that gains it overshoots while both switches conduct,
# and in the difference the two tails partly cancel.
proc linearity::row {} {
    set record [measure::read_record [deck::run model_row]]
    set time [measure::column $record time]
    set clock [measure::column $record v(clk)]
    set drain [measure::column $record v(d0)]
    set output [post::difference $record]
    set level [expr {([tcl::mathfunc::max {*}$clock] + [tcl::mathfunc::min {*}$clock]) / 2.0}]
    set falls [measure::edges $time $clock $level fall]
    if {[llength $falls] < 3} {
        error "row record has [llength $falls] falling clock edges, not 3"
    }

    set taus {}
    set latencies {}
    foreach fall [lrange $falls 1 2] side {v(outp) v(outn)} {
        set losing [measure::column $record $side]
        set before [measure::average $time $losing [expr {$fall - 20e-9}] [expr {$fall - 2e-9}]]
        set after [measure::average $time $losing [expr {$fall + 60e-9}] [expr {$fall + 95e-9}]]
        set tau [measure::fit_tau $time $losing $fall [expr {$fall + 60e-9}] $before $after]

        set initial [measure::average $time $output [expr {$fall - 20e-9}] [expr {$fall - 2e-9}]]
        set final [measure::average $time $output [expr {$fall + 60e-9}] [expr {$fall + 95e-9}]]
        set middle [measure::crossing $time $output [expr {($initial + $final) / 2.0}] $fall]
        lappend taus $tau
        lappend latencies [expr {$middle - $fall - $tau * log(2.0)}]
    }
    set on [lindex $falls 2]
    set common [measure::average $time $drain [expr {$on + 60e-9}] [expr {$on + 95e-9}]]
    return [dict create tau [measure::mean $taus] latency [measure::mean $latencies] common $common]
}

# UNIT CURRENTS, CONDUCTANCES AND LOADS
proc linearity::units {common} {
    variable drain_step
    set substitutions [list \
        ".param vcom=1.15" [format ".param vcom=%.6f" $common] \
        "alterparam vcom=1.25" [format "alterparam vcom=%.6f" [expr {$common + $drain_step}]]]
    set record [measure::read_record [deck::run model_units $substitutions]]
    set low [measure::column $record drain_low]
    set high [measure::column $record drain_high]
    if {[llength $low] != 255} {
        error "units record holds [llength $low] currents, not 255"
    }
    set currents [lmap current $low {expr {abs($current)}}]
    set conductances [lmap a $low b $high {expr {(abs($a) - abs($b)) / $drain_step}}]
    return [dict create currents $currents conductances $conductances \
        load_p [lindex [measure::column $record load_p] 0] \
        load_n [lindex [measure::column $record load_n] 0]]
}

# MODEL RUNS
# The model and its bench are built once a run in the run folder, with Verilator.
proc linearity::build {folder} {
    global root
    set output [file join $folder model_build]
    file delete -force $output
    set log [file join $folder model_build.log]
    set sources [lmap file {rtl/decoder.sv model/surestair.sv benches/model_tb.sv} {file join $root $file}]
    if {[catch {exec verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -Wno-lint -Wno-style \
            --top-module model_tb -Mdir $output -j 1 {*}$sources >& $log} message]} {
        error "verilator failed to build the model: $message (see $log)"
    }
    set binary [file join $output Vmodel_tb]
    if {![file executable $binary]} {
        error "verilator wrote no model binary (see $log)"
    }
    return $binary
}

# Runs the model over a list of codes for each instance, a list of unit current lists,
# and returns the record: one row a code, one column an instance.
proc linearity::model {binary parameters instances codes} {
    variable sample_after
    set folder [deck::environment SIGNOFF_DIR]

    set path [file join $folder model_parameters.txt]
    set channel [open $path w]
    puts $channel [format "%.9g %.9g %.9g %.9g %d" [dict get $parameters load_p] [dict get $parameters load_n] \
        [expr {1e9 * [dict get $parameters tau]}] [expr {1e9 * [dict get $parameters latency]}] [llength $instances]]
    set conductances [join [lmap g [dict get $parameters conductances] {format %.9g $g}]]
    foreach currents $instances {
        puts $channel [join [lmap current $currents {format %.9g $current}]]
        puts $channel $conductances
    }
    close $channel

    set codes_path [file join $folder model_codes.txt]
    set channel [open $codes_path w]
    puts $channel [llength $codes]
    puts $channel [join $codes \n]
    close $channel

    set record [file join $folder model_levels.txt]
    file delete $record
    set log [file join $folder model.log]
    if {[catch {exec $binary +parameters=$path +codes=$codes_path +record=$record +sample=$sample_after >& $log} message]} {
        error "the model bench failed: $message (see $log)"
    }
    return [measure::read_record $record]
}

proc linearity::instance_levels {record instance} {
    return [measure::column $record i$instance]
}

# PLAIN RUN
# The model with the nominal array against the transistor staircase, code by code.
proc linearity::agreement {binary parameters staircase} {
    set codes [schedule::figure_codes staircase]
    set record [model $binary $parameters [list [dict get $parameters currents]] $codes]
    set model [instance_levels $record 0]

    set records [lmap path [deck::wait $staircase] {measure::read_record $path}]
    dict for {name value} [post::run staircase {*}$records] {
        figure $name $value
    }
    figure agreement_lsb [largest_difference $codes $model [post::joined_levels staircase $records]]
}

# Largest difference of two settled staircases in the LSB of the second, taken
# through its end codes.
proc linearity::largest_difference {codes model transistors} {
    if {[llength $codes] < 2 || [llength $model] != [llength $codes] || [llength $transistors] != [llength $codes]} {
        error "staircases of [llength $model] and [llength $transistors] levels for [llength $codes] codes"
    }
    set span [expr {[lindex $codes end] - [lindex $codes 0]}]
    if {$span == 0} {
        error "the staircase's end codes are equal"
    }
    set lsb [expr {([lindex $transistors end] - [lindex $transistors 0]) / double($span)}]
    if {$lsb == 0} {
        error "the staircase has no span"
    }
    set largest 0.0
    foreach a $model b $transistors {
        set largest [expr {max($largest, abs($a - $b) / abs($lsb))}]
    }
    return $largest
}

# SEEDED RUN
# Instances are drawn around the mean of this run's unit currents with their measured
# sigma, from a generator seeded by the run's seed.
proc linearity::instances {currents seed} {
    variable instances
    set mean [measure::mean $currents]
    set sigma [expr {[measure::sigma_pct $currents] / 100.0}]
    set state [transfer::generator $seed]
    set result {}
    for {set i 0} {$i < $instances} {incr i} {
        set draw {}
        for {set k 0} {$k < 255} {incr k} {
            lappend draw [expr {$mean * (1.0 + $sigma * [transfer::gaussian state])}]
        }
        lappend result $draw
    }
    return $result
}

proc linearity::sine_codes {} {
    variable sine_length
    variable sine_cycles
    set codes {}
    for {set n 0} {$n < $sine_length} {incr n} {
        lappend codes [expr {int(round(127.5 + 127.5 * sin(2 * acos(-1) * $sine_cycles * $n / double($sine_length))))}]
    }
    return $codes
}

proc linearity::statistics {binary parameters seed} {
    variable instances
    set currents [dict get $parameters currents]
    figure sigma_pct [measure::sigma_pct $currents]

    set transfer_codes {}
    for {set code 0} {$code < 256} {incr code} {
        lappend transfer_codes $code
    }
    set record [model $binary $parameters [linearity::instances $currents $seed] [concat $transfer_codes [sine_codes]]]

    set inls {}
    set dnls {}
    set sfdrs {}
    for {set i 0} {$i < $instances} {incr i} {
        set levels [instance_levels $record $i]
        set curve [lrange $levels 0 255]
        lappend inls [transfer::largest [transfer::inl $curve]]
        lappend dnls [transfer::largest [transfer::dnl $curve]]
        lappend sfdrs [transfer::sfdr [lrange $levels 256 end]]
    }
    figure inl_p99_lsb [transfer::percentile $inls 99]
    figure dnl_p99_lsb [transfer::percentile $dnls 99]
    figure inl_worst_lsb [transfer::largest $inls]
    figure dnl_worst_lsb [transfer::largest $dnls]
    # SFDR that 99 of 100 instances reach or pass
    figure sfdr_dbc [transfer::percentile $sfdrs 1]
    figure sfdr_median_dbc [transfer::percentile $sfdrs 50]
}

proc linearity::main {} {
    set seeded [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
    if {$seeded && ![string is entier -strict $::env(SIGNOFF_SEED)]} {
        error "SIGNOFF_SEED '$::env(SIGNOFF_SEED)' is not a whole number"
    }
    set folder [deck::environment SIGNOFF_DIR]

    # The staircase's segments start first and run beside the parameter decks.
    if {!$seeded} {
        set staircase [deck::start_segments staircase]
    }
    if {[catch {
        set parameters [row]
        set parameters [dict merge $parameters [units [dict get $parameters common]]]
    } message options]} {
        if {!$seeded} {
            deck::stop $staircase
        }
        return -options $options $message
    }
    figure tau_ns [expr {1e9 * [dict get $parameters tau]}]
    figure latency_ns [expr {1e9 * [dict get $parameters latency]}]
    figure common_v [dict get $parameters common]
    figure unit_ua [expr {1e6 * [measure::mean [dict get $parameters currents]]}]
    figure conductance_ns [expr {1e9 * [measure::mean [dict get $parameters conductances]]}]
    figure load_p_ohm [dict get $parameters load_p]
    figure load_n_ohm [dict get $parameters load_n]

    set binary [build $folder]
    if {$seeded} {
        statistics $binary $parameters $::env(SIGNOFF_SEED)
    } else {
        agreement $binary $parameters $staircase
    }
}

if {[info script] eq $::argv0} {
    if {[catch linearity::main message]} {
        puts stderr "linearity: $message"
        exit 1
    }
}
