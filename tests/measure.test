package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools post.tcl]
source [file join $root tests cases records.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory records]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# RECORDS

test record-missing {a missing record fails} -body {
    measure::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*missing*}

test record-garbled {a value that is no number fails} -body {
    measure::read_record [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test record-ragged {a short line fails} -body {
    measure::read_record [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*values for 3 names*}

test record-headless {a record without names fails} -body {
    measure::read_record [file join $cases headless.txt]
} -returnCodes error -match glob -result {*no header*}

test record-vector-missing {asking for a vector the record lacks fails} -body {
    set record [measure::read_record [records::step_record [file join $scratch nothing.txt] 1 1 3e-9 3e-9]]
    measure::column $record v(absent)
} -returnCodes error -match glob -result {*no vector*}

# WORST PICKS

test worst-order-1 {the larger magnitude wins, negative second} -body {
    measure::worst {3.0 -5.0}
} -result -5.0

test worst-order-2 {the larger magnitude wins, negative first} -body {
    measure::worst {-5.0 3.0}
} -result -5.0

test full-scale-sign {a side that carries too little current reads negative} -body {
    measure::full_scale_error {0.97} {1.0}
} -match near -result {-3.0 1e-9}

test full-scale-worst-both-orders {both orders give the worse side} -body {
    list [measure::full_scale_error {1.02 0.97} {1.0 1.0}] [measure::full_scale_error {0.97 1.02} {1.0 1.0}]
} -match glob -result {-3.0000000000000027 -3.0000000000000027}

# SETTLING

test settle-known {an RC step settles to 0.5 LSB of 255 after its delay plus tau ln 510} -body {
    set time [records::times 100e-9]
    set values [lmap t $time {expr {$t > 10e-9 ? 255.0 * (1 - exp(-($t - 10e-9) / 1.6e-9)) : 0.0}}]
    measure::settle_time $time $values 7e-9 99e-9 255.0 0.5
} -match near -result [list [expr {3e-9 + 1.6e-9 * log(510)}] 0.02e-9]

test settle-falling {a falling step settles in the same time} -body {
    set time [records::times 100e-9]
    set values [lmap t $time {expr {$t > 10e-9 ? 255.0 * exp(-($t - 10e-9) / 1.6e-9) : 255.0}}]
    measure::settle_time $time $values 7e-9 99e-9 0.0 0.5
} -match near -result [list [expr {3e-9 + 1.6e-9 * log(510)}] 0.02e-9]

test settle-unsettled {a signal still outside the band at the end fails} -body {
    set time [records::times 20e-9]
    set values [lmap t $time {expr {$t > 10e-9 ? 255.0 * (1 - exp(-($t - 10e-9) / 1.6e-9)) : 0.0}}]
    measure::settle_time $time $values 7e-9 12e-9 255.0 0.5
} -returnCodes error -match glob -result {*still outside*}

test step-bench-known {step figures: each side's gain, and the slower edge} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1.02 0.97 3e-9 4e-9]]
    set result [post::run step $record]
    list [format %.3f [dict get $result fs_error_pct_outp]] [format %.3f [dict get $result fs_error_pct_outn]] \
        [format %.3f [dict get $result fs_error_pct]] [format %.2f [dict get $result settle_rise_ns]] \
        [format %.2f [dict get $result settle_fall_ns]] [format %.2f [dict get $result settle_ns]]
} -result [list 2.000 -3.000 -3.000 [format %.2f [expr {3 + 1.6 * log(510)}]] [format %.2f [expr {4 + 1.6 * log(510)}]] \
    [format %.2f [expr {4 + 1.6 * log(510)}]]]

test step-bench-slow-rise {the slower edge wins when it is the rising one} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 0.99 1.01 5e-9 3e-9]]
    set result [post::run step $record]
    list [format %.3f [dict get $result fs_error_pct]] [format %.2f [dict get $result settle_ns]]
} -result [list -1.000 [format %.2f [expr {5 + 1.6 * log(510)}]]]

# CAPTURE KICK

test kick-known {the kick of a quiet capture in LSB, each code on its own} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9 1.6e-9 \
        {{2 1e-9 0.3} {4 1e-9 -0.8}}]]
    set result [post::run step $record]
    lmap name {kick_low_lsb kick_high_lsb kick_lsb} {format %.3f [dict get $result $name]}
} -result {0.300 0.800 0.800}

test kick-both-orders {the larger kick wins when it is at code 0} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9 1.6e-9 \
        {{6 1e-9 -0.8} {4 1e-9 0.3}}]]
    set result [post::run step $record]
    lmap name {kick_low_lsb kick_high_lsb kick_lsb} {format %.3f [dict get $result $name]}
} -result {0.800 0.300 0.800}

test kick-window {bumps at the launch edge and after the window do not count} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9 1.6e-9 \
        {{2 -49e-9 2.0} {2 25e-9 2.0} {4 1e-9 0.3} {6 -49e-9 -2.0}}]]
    set result [post::run step $record]
    lmap name {kick_low_lsb kick_high_lsb kick_lsb} {format %.3f [dict get $result $name]}
} -result {0.000 0.300 0.300}

test kick-quiet-only {captures that change the code are not kicks} -body {
    set time [records::times 400e-9]
    set values [lmap t $time {expr {$t > 160e-9 ? 1.0 : 0.0}}]
    post::quiet_kicks $time $values {50e-9 150e-9 250e-9} {0 255 255} {0.0 1.0 1.0} [expr {1.0 / 255}]
} -result {255 0.0}

test kick-no-lsb {a kick with no LSB to scale it fails} -body {
    set time [records::times 100e-9]
    post::quiet_kicks $time [lmap t $time {expr 0.0}] {10e-9 50e-9} {0 0} {0.0 0.0} 0.0
} -returnCodes error -match glob -result {*no LSB*}

test kick-short-record {a record that ends inside a kick window fails} -body {
    set time [records::times 60e-9]
    post::quiet_kicks $time [lmap t $time {expr 0.0}] {10e-9 50e-9} {0 0} {0.0 0.0} 1e-3
} -returnCodes error -match glob -result {*outside the record*}

# PRE-SHOOT AND SUPPLY

set bench_lsb [expr {2 * 2.75e-6 * 713.0}]

test preshoot-known {each large step's swing the wrong way, in the bench's LSB} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9 1.6e-9 \
        {{3 0 -80} {5 0 40}}]]
    set result [post::run step $record]
    lmap name {preshoot_rise_lsb preshoot_fall_lsb preshoot_lsb} {format %.3f [dict get $result $name]}
} -result [lmap size {80 40 80} {format %.3f [expr {$size * $records::lsb / $bench_lsb}]}]

test preshoot-fall-larger {the larger pre-shoot wins when it is the falling step's} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9 1.6e-9 \
        {{3 0 -20} {5 0 60}}]]
    format %.3f [dict get [post::run step $record] preshoot_lsb]
} -result [format %.3f [expr {60 * $records::lsb / $bench_lsb}]]

test preshoot-direction {bumps along the step's own direction are no pre-shoot} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9 1.6e-9 \
        {{3 0 80} {5 0 -40}}]]
    set result [post::run step $record]
    lmap name {preshoot_rise_lsb preshoot_fall_lsb} {format %.3f [dict get $result $name]}
} -result {0.000 0.000}

test preshoot-falling {a falling step that first rises by 0.3 reads 0.3} -body {
    set time [records::times 40e-9]
    set values [lmap t $time {expr {1.0 + [records::triangles $t {{10e-9 2e-9 0.3e-9}}] - ($t > 12e-9 ? 1.0 : 0.0)}}]
    measure::preshoot $time $values 5e-9 30e-9 1.0 0.0
} -match near -result {0.3 1e-9}

test preshoot-no-step {equal levels give no direction to judge against} -body {
    set time [records::times 40e-9]
    measure::preshoot $time [lmap t $time {expr 0.0}] 5e-9 30e-9 1.0 1.0
} -returnCodes error -match glob -result {*no step*}

test supply-peaks {peak draws in mA, with a larger spike in a lead-in cycle left out} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9 1.6e-9 {} \
        {{avdd 0 0.5e-9 90.0} {avdd 3 0.5e-9 62.6} {avdd 5 0.5e-9 30.0} {dvdd 0 0.5e-9 20.0} {dvdd 4 0.5e-9 4.5}}]]
    set result [post::run step $record]
    lmap name {avdd_peak_ma dvdd_peak_ma} {format %.3f [dict get $result $name]}
} -result {63.400 4.550}

test supply-charge {the avdd charge of a step is the spike's area above the quiet draw} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9 1.6e-9 {} \
        {{avdd 3 0.5e-9 62.6} {avdd 5 0.5e-9 30.0} {avdd 4 0.5e-9 80.0}}]]
    format %.3f [dict get [post::run step $record] avdd_charge_pc]
} -result 31.300

test supply-missing {a step record without the supply currents fails} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9]]
    post::run step [dict remove $record vdvdd#branch]
} -returnCodes error -match glob -result {*no vector vdvdd#branch*}

# SWITCH RAIL

test rail-known {the rail's level, its deeper drop and the larger drop left at the next capture} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9 1.6e-9 {} {} \
        {{3 0.30 0.02} {5 0.25 0.05}}]]
    set result [post::run step $record]
    lmap name {vsw_v vsw_droop_mv vsw_residual_mv} {format %.3f [dict get $result $name]}
} -result {2.200 300.000 50.000}

test rail-both-orders {the same figures with the captures' sags swapped} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9 1.6e-9 {} {} \
        {{3 0.25 0.05} {5 0.30 0.02}}]]
    set result [post::run step $record]
    lmap name {vsw_v vsw_droop_mv vsw_residual_mv} {format %.3f [dict get $result $name]}
} -result {2.200 300.000 50.000}

test rail-overshoot {a rail still above its level before the next capture counts as not recovered} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9 1.6e-9 {} {} \
        {{3 0.30 -0.04} {5 0.25 0.01}}]]
    set result [post::run step $record]
    lmap name {vsw_droop_mv vsw_residual_mv} {format %.3f [dict get $result $name]}
} -result {300.000 40.000}

test rail-quiet {a steady rail reads no drop} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9]]
    set result [post::run step $record]
    lmap name {vsw_droop_mv vsw_residual_mv} {format %.3f [dict get $result $name]}
} -result {0.000 0.000}

test rail-missing {a step record without the rail fails} -body {
    set record [measure::read_record [records::step_record [file join $scratch step.txt] 1 1 3e-9 3e-9]]
    post::run step [dict remove $record v(xbench.xdut.vsw)]
} -returnCodes error -match glob -result {*no vector v(xbench.xdut.vsw)*}

# GLITCH

test tau-known {the tail of an RC step gives its time constant} -body {
    set time [records::times 80e-9]
    set values [lmap t $time {expr {$t > 10e-9 ? 0.2 * (1 - exp(-($t - 10e-9) / 1.6e-9)) : 0.0}}]
    measure::fit_tau $time $values 10e-9 70e-9 0.0 0.2
} -match near -result {1.6e-9 0.02e-9}

test impulse-known {a triangle after the crossing is the whole impulse} -body {
    set time [records::times 80e-9]
    set values [lmap t $time {expr {($t > 13e-9 ? 3.92e-3 * (1 - exp(-($t - 13e-9) / 1.6e-9)) : 0.0)
        + [records::triangles $t {{13e-9 2e-9 2e-12}}]}}]
    measure::glitch_impulse $time $values 5e-9 45e-9 13e-9 1.6e-9 0.0 3.92e-3
} -match near -result {2e-12 0.02e-12}

test impulse-sign {a negative triangle counts the same} -body {
    set time [records::times 80e-9]
    set values [lmap t $time {expr {($t > 13e-9 ? 3.92e-3 * (1 - exp(-($t - 13e-9) / 1.6e-9)) : 0.0)
        - [records::triangles $t {{13e-9 2e-9 2e-12}}]}}]
    measure::glitch_impulse $time $values 5e-9 45e-9 13e-9 1.6e-9 0.0 3.92e-3
} -match near -result {2e-12 0.02e-12}

test impulse-latency {a step 3 ns late against a reference at the edge adds LSB x 3 ns} -body {
    set time [records::times 80e-9]
    set values [lmap t $time {expr {$t > 13e-9 ? 3.92e-3 * (1 - exp(-($t - 13e-9) / 1.6e-9)) : 0.0}}]
    measure::glitch_impulse $time $values 5e-9 45e-9 10e-9 1.6e-9 0.0 3.92e-3
} -match near -result {11.76e-12 0.1e-12}

test glitch-bench-known {carry ratios against the median one-LSB impulse, and the launch-edge excursion} -body {
    set singles {1.0e-12 1.2e-12 0.8e-12 1.0e-12}
    set record [measure::read_record [records::glitch_record [file join $scratch glitch.txt] $singles {3.0e-12 1.5e-12} 0.2]]
    set result [post::run glitch $record]
    lmap name {ratio_63_64 ratio_127_128 median_impulse_pvs delay_median_ns tau_ns excursion_lsb} {
        format %.2f [dict get $result $name]
    }
} -result {3.00 1.50 1.00 3.00 1.60 0.20}

test glitch-bench-swapped {the carries keep their own ratios when the larger is the second} -body {
    set singles {1.0e-12 1.2e-12 0.8e-12 1.0e-12}
    set record [measure::read_record [records::glitch_record [file join $scratch glitch.txt] $singles {1.5e-12 3.0e-12} 0.0]]
    set result [post::run glitch $record]
    lmap name {ratio_63_64 ratio_127_128 excursion_lsb} {format %.2f [dict get $result $name]}
} -result {1.50 3.00 0.00}

# STATIC TRANSFER

test endpoint-known {a bow of 0.3 LSB that is zero at both ends} -body {
    set codes {}
    set values {}
    for {set c 0} {$c < 256} {incr c} {
        lappend codes $c
        lappend values [expr {0.1 + 3.92e-3 * ($c + 0.3 * sin(acos(-1) * $c / 255.0))}]
    }
    measure::endpoint_error $codes $values
} -match near -result {0.3 1e-4}

test endpoint-sign {a negative gain gives the same error} -body {
    set codes {}
    set values {}
    for {set c 0} {$c < 256} {incr c} {
        lappend codes $c
        lappend values [expr {0.1 - 3.92e-3 * ($c + 0.3 * sin(acos(-1) * $c / 255.0))}]
    }
    measure::endpoint_error $codes $values
} -match near -result {0.3 1e-4}

test fit-known {a quadratic residual orthogonal to gain and offset} -body {
    set codes {0 1 2 3 4}
    set values [lmap c $codes {expr {0.01 + 3.92e-3 * ($c + 0.1 * (($c - 2) ** 2 - 2))}}]
    measure::fit_error $codes $values
} -match near -result {0.2 1e-9}

test fit-too-few {two codes are no fit} -body {
    measure::fit_error {0 1} {0.0 1.0}
} -returnCodes error -match glob -result {*three or more*}

test sine-bench-known {sine error and power from a record with known errors} -body {
    set record [measure::read_record [records::sine_record [file join $scratch sine.txt] {11 0.3 13 -0.3} 2.9e-3]]
    set result [post::run sine $record]
    list [format %.3f [dict get $result error_lsb]] [format %.3f [dict get $result power_mw]]
} -result {0.300 2.900}

test sine-segments-known {errors on both sides of a segment boundary give the whole record's figure, and the power weighs each segment by its length} -body {
    set count [schedule::segment_count sine]
    set first [llength [schedule::segment_codes sine 0]]
    set errors [dict create [expr {$first - 1}] 0.3 $first -0.2]
    set whole [post::run sine [measure::read_record [records::sine_record [file join $scratch sine.txt] $errors 2.9e-3]]]
    set records {}
    set energy 0.0
    for {set segment 0} {$segment < $count} {incr segment} {
        set power [expr {2.8e-3 + 0.1e-3 * $segment}]
        set energy [expr {$energy + $power * [llength [schedule::segment_codes sine $segment]]}]
        lappend records [measure::read_record [records::sine_record [file join $scratch sine_$segment.txt] $errors $power $segment]]
    }
    set joined [post::run sine {*}$records]
    list [expr {abs([dict get $joined error_lsb] - [dict get $whole error_lsb]) < 1e-6}] \
        [expr {abs([dict get $joined power_mw] - 1e3 * $energy / 50) < 1e-6}] [format %.3f [dict get $whole error_lsb]]
} -result {1 1 0.298}

test sine-segments-count {records that are neither the whole sine nor every segment} -body {
    set record [measure::read_record [records::sine_record [file join $scratch sine_0.txt] {} 2.9e-3 0]]
    post::run sine $record $record $record
} -returnCodes error -match glob -result {*runs as 2 segments, and 3 records were given*}

test segments-cover {the segments of each long record join into its figure codes} -body {
    lmap bench {staircase sine} {
        set joined {}
        for {set segment 0} {$segment < [schedule::segment_count $bench]} {incr segment} {
            lappend joined {*}[schedule::segment_codes $bench $segment]
        }
        expr {$joined eq [schedule::figure_codes $bench]}
    }
} -result {1 1}

test segment-codes-lead-in {a segment repeats its first code over its lead-in cycles} -body {
    set codes [schedule::codes staircase 1]
    list [lrange $codes 0 2] [schedule::stop_time staircase 1]
} -result [list [lrepeat 3 [lindex [schedule::staircase_codes] 32]] [expr {(32 + 2 + 0.6) * 100e-9}]]

test segment-unknown {a segment past the last} -body {
    schedule::segment_codes staircase 2
} -returnCodes error -match glob -result {*no segment '2' of 2*}

source [file join $root tools run_deck.tcl]

test segment-tran-line {each segmented deck has one tran line for its whole record, and keeps its step limit} -body {
    lmap bench {staircase sine} {
        set tran [deck::whole_record $bench [format %.0fn [expr {[schedule::stop_time $bench] * 1e9}]]]
        lrange $tran 3 end
    }
} -result {{0 10n} {0 10n}}

test segment-tran-missing {a stop time that no tran line holds} -body {
    deck::whole_record step 999n
} -returnCodes error -match glob -result {*0 tran lines*}

# MISMATCH

test sigma-known {sample sigma of 1 to 5 over their mean} -body {
    measure::sigma_pct {1 2 3 4 5}
} -match near -result [list [expr {100 * sqrt(2.5) / 3}] 1e-9]

test sigma-too-few {one current has no sigma} -body {
    measure::sigma_pct {2.75e-6}
} -returnCodes error -match glob -result {*two or more*}

test mismatch-record {sigma of the drain currents in a record, whatever their sign} -body {
    set rows {}
    for {set k 0} {$k < 255} {incr k} {
        lappend rows [list $k [expr {-2.75e-6 * (1.0 + ($k % 2 ? 0.01 : -0.01))}]]
    }
    set record [measure::read_record [records::write [file join $scratch drain_currents.txt] {unit drain_a} $rows]]
    dict get [post::run mismatch $record] sigma_pct
} -match near -result {1.0 0.01}

test mismatch-short {a record with fewer than 255 currents fails} -body {
    set record [measure::read_record [records::write [file join $scratch drain_currents.txt] {unit drain_a} {{0 1e-6} {1 2e-6}}]]
    post::run mismatch $record
} -returnCodes error -match glob -result {*not 255*}

# MODES

set mode_levels {
    normal   {800e-6 60e-6 22.05e-6 22e-6 33e-6 4e-6 0.0 0.0}
    en_low   {790e-6 55e-6 22.04e-6 22e-6 33e-6 4e-6 0.0 0.0}
    pd       {0.2e-6 3e-6 22.03e-6 21.9e-6 1e-9 2.5e-6 2e-9 3e-9}
}
set mode_outputs {code0 {0.002 0.5} code255 {0.5 0.002}}

test modes-bench-known {mean currents of each mode over a whole period, the settled outputs and the first pulse after release} -body {
    set record [measure::read_record [records::modes_record [file join $scratch modes.txt] $mode_levels $mode_outputs 10e-6]]
    set result [post::run modes $record]
    lmap name {normal_avdd_ua en_low_avdd_ua pd_avdd_ua normal_dvdd_ua en_low_dvdd_ua pd_dvdd_ua
        normal_iref_ua en_low_iref_ua pd_iref_ua iref_v
        outp_code0_v outn_code0_v outp_code255_v outn_code255_v pd_pulses release_pulse_ns} {
        format %.4g [dict get $result $name]
    }
} -result {801 791 1.2 61 56 4 22.05 22.04 22.03 1.5 0.002 0.5 0.5 0.002 0 4.5}

test modes-stray-pulses {pulses in pd and before clk has been high after release are counted, the first due one is not} -body {
    set record [measure::read_record [records::modes_record [file join $scratch modes.txt] $mode_levels $mode_outputs 10e-6 {} 3.5e-9 [list 900e-9 [expr {$modes::pd_low_at + 5e-9}]]]]
    set result [post::run modes $record]
    list [dict get $result pd_pulses] [format %.4g [dict get $result release_pulse_ns]]
} -result {2 3.5}

test modes-no-pulse-after-release {a record whose pulses do not return after release fails} -body {
    set record [measure::read_record [records::modes_record [file join $scratch modes.txt] $mode_levels $mode_outputs 10e-6 {} 0.0]]
    post::run modes $record
} -returnCodes error -match glob -result {*no rise crossing*}

test modes-short {a record that ends before the first capture after release fails} -body {
    set record [measure::read_record [records::modes_record [file join $scratch modes.txt] $mode_levels $mode_outputs 10e-6 [expr {[modes::first_capture] - 30e-9}]]]
    post::run modes $record
} -returnCodes error -match glob -result {*before the first capture*}

test modes-pd-missing {a record that ends before the pd window fails} -body {
    set record [measure::read_record [records::modes_record [file join $scratch modes.txt] $mode_levels $mode_outputs 10e-6 [expr {[lindex [dict get $modes::supply_windows pd] 0] - 50e-9}]]]
    post::run modes $record
} -returnCodes error -match glob -result {*outside the record*}

test modes-vector-missing {a record without the row clock fails} -body {
    set rows {}
    foreach t [list 0 1e-6 1.1e-6 $modes::stop] {
        lappend rows [list $t 0.1 0.1 1.5 1e-3 1e-4 22e-6]
    }
    set record [measure::read_record [records::write [file join $scratch modes.txt] {time v(outp) v(outn) v(iref) avdd_current dvdd_current iref_current} $rows]]
    post::run modes $record
} -returnCodes error -match glob -result {*no vector row_clock*}

cleanupTests
