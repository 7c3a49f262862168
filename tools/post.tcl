#!/usr/bin/env tclsh
# Figures of the macro decks from the records they write: tclsh tools/post.tcl BENCH [FOLDER]

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here .. benches schedule.tcl]

namespace eval post {
    variable settle_from 80e-9   ;# settled window after the falling edge
    variable settle_to 98e-9
    variable kick_span 20e-9     ;# window after a falling edge that holds a capture's kick
}

proc post::figure {name value} {
    variable results
    dict set results $name $value
}

# Figures of one bench from its record, as a dict. A bench that runs as segments
# gives one record a segment, in order, or one record of the whole schedule.
proc post::run {bench args} {
    variable results [dict create]
    $bench {*}$args
    return $results
}

# The segments that a list of records stands for: {} for one whole record.
proc post::segments_of {bench records} {
    set count [schedule::segment_count $bench]
    if {[llength $records] == 1} {
        return [list {}]
    }
    if {[llength $records] != $count} {
        error "bench $bench runs as $count segments, and [llength $records] records were given"
    }
    set result {}
    for {set segment 0} {$segment < $count} {incr segment} {
        lappend result $segment
    }
    return $result
}

# Falling clock edges at half the clock swing, one for each cycle of the schedule.
proc post::falling_edges {record bench {segment {}}} {
    set time [measure::column $record time]
    set clock [measure::column $record v(clk)]
    set level [expr {([tcl::mathfunc::max {*}$clock] + [tcl::mathfunc::min {*}$clock]) / 2.0}]
    set falls [measure::edges $time $clock $level fall]
    set cycles [llength [schedule::codes $bench $segment]]
    if {[llength $falls] < $cycles} {
        error "record has [llength $falls] falling clock edges for $cycles cycles"
    }
    return [lrange $falls 0 $cycles-1]
}

proc post::rising_edges {record} {
    set time [measure::column $record time]
    set clock [measure::column $record v(clk)]
    set level [expr {([tcl::mathfunc::max {*}$clock] + [tcl::mathfunc::min {*}$clock]) / 2.0}]
    return [measure::edges $time $clock $level rise]
}

proc post::difference {record} {
    set result {}
    foreach p [measure::column $record v(outp)] n [measure::column $record v(outn)] {
        lappend result [expr {$p - $n}]
    }
    return $result
}

# Settled value of a vector in each cycle.
proc post::settled {record values falls} {
    variable settle_from
    variable settle_to
    set time [measure::column $record time]
    set result {}
    foreach fall $falls {
        lappend result [measure::average $time $values [expr {$fall + $settle_from}] [expr {$fall + $settle_to}]]
    }
    return $result
}

# STEP

# Largest |v - settled level| in LSB over the captures whose code equals the one before,
# from each falling edge over kick_span. Returns one figure for each code that has such a
# capture, as a dict from code to kick.
proc post::quiet_kicks {time values falls codes levels lsb} {
    variable kick_span
    if {$lsb == 0} {
        error "no LSB to scale the kick by"
    }
    set kicks [dict create]
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set code [lindex $codes $k]
        if {$code != [lindex $codes $k-1]} {
            continue
        }
        set fall [lindex $falls $k]
        set excursion [measure::excursion $time $values $fall [expr {$fall + $kick_span}] [lindex $levels $k]]
        set kick [expr {$excursion / abs($lsb)}]
        if {![dict exists $kicks $code] || $kick > [dict get $kicks $code]} {
            dict set kicks $code $kick
        }
    }
    return $kicks
}

proc post::settle_after {time values edge lsb} {
    set final [measure::average $time $values [expr {$edge + 40e-9}] [expr {$edge + 48e-9}]]
    return [measure::settle_time $time $values $edge [expr {$edge + 48e-9}] $final [expr {0.5 * abs($lsb)}]]
}

proc post::step {record} {
    set time [measure::column $record time]
    set falls [falling_edges $record step]
    set codes [schedule::codes step]
    set low [lsearch -exact -integer -start $schedule::leadin $codes 0]
    set rise [lsearch -exact -integer $codes 255]
    set high [expr {$rise + 1}]
    set fall [lsearch -exact -integer -start $high $codes 0]
    set last [expr {[llength $codes] - 1}]

    set outp [settled $record [measure::column $record v(outp)] $falls]
    set outn [settled $record [measure::column $record v(outn)] $falls]
    set replicap [settled $record [measure::column $record v(replicap)] $falls]
    set replican [settled $record [measure::column $record v(replican)] $falls]
    set swings [list [expr {[lindex $outp $high] - [lindex $outp $low]}] [expr {[lindex $outn $low] - [lindex $outn $high]}]]
    set replicas [list [lindex $replicap $high] [lindex $replican $high]]
    figure fs_error_pct_outp [measure::full_scale_error [lrange $swings 0 0] [lrange $replicas 0 0]]
    figure fs_error_pct_outn [measure::full_scale_error [lrange $swings 1 1] [lrange $replicas 1 1]]
    figure fs_error_pct [measure::full_scale_error $swings $replicas]

    # Settling is judged up to the next clock edge, half a period after the update, against
    # the level just before it. Feedthrough of later edges counts as glitch, not settling.
    set difference [difference $record]
    set levels [settled $record $difference $falls]
    set lsb [expr {([lindex $levels $high] - [lindex $levels $low]) / 255.0}]
    set up [settle_after $time $difference [lindex $falls $rise] $lsb]
    set down [settle_after $time $difference [lindex $falls $fall] $lsb]
    figure settle_rise_ns [expr {$up * 1e9}]
    figure settle_fall_ns [expr {$down * 1e9}]
    figure settle_ns [expr {max($up, $down) * 1e9}]

    # The kick is a sum over every cell and grows as 2 code - 255, so it is judged at both ends.
    set kicks [quiet_kicks $time $difference $falls $codes $levels $lsb]
    foreach {code name} {0 kick_low_lsb 255 kick_high_lsb} {
        if {![dict exists $kicks $code]} {
            error "the step schedule has no capture at code $code that changes no bit"
        }
        figure $name [dict get $kicks $code]
    }
    figure kick_lsb [expr {max([dict get $kicks 0], [dict get $kicks 255])}]

    # Pre-shoot of the large steps
    set span 20e-9
    set preshoots {}
    foreach {index name} [list $rise preshoot_rise_lsb $fall preshoot_fall_lsb] {
        set edge [lindex $falls $index]
        set old [lindex $levels $index-1]
        set new [lindex $levels $index]
        lappend preshoots [expr {[measure::preshoot $time $difference $edge [expr {$edge + $span}] $old $new] / abs($lsb)}]
        figure $name [lindex $preshoots end]
    }
    figure preshoot_lsb [tcl::mathfunc::max {*}$preshoots]

    # Supply draw from the first figure cycle on. The sources report the current into
    # their positive node, so a supply's draw is its negative.
    set from [expr {[lindex $falls $schedule::leadin] - $schedule::period / 2.0}]
    set to [lindex $time end]
    foreach {supply name} {vavdd avdd vdvdd dvdd} {
        set draw($name) [lmap current [measure::column $record $supply#branch] {expr {-$current}}]
        figure ${name}_peak_ma [expr {1e3 * [measure::peak $time $draw($name) $from $to]}]
    }

    # Charge that avdd delivers over 10 ns after each large step's capture edge, above its
    # quiet draw in the 8 ns before the edge
    set charges {}
    foreach index [list $rise $fall] {
        set edge [lindex $falls $index]
        set quiet [measure::average $time $draw(avdd) [expr {$edge - 10e-9}] [expr {$edge - 2e-9}]]
        lappend charges [expr {[measure::integral $time $draw(avdd) $edge [expr {$edge + 10e-9}]] - $quiet * 10e-9}]
    }
    figure avdd_charge_pc [expr {1e12 * [tcl::mathfunc::max {*}$charges]}]

    set vbp [settled $record [measure::column $record v(xbench.xdut.vbp)] $falls]
    figure vbp_leadin_mv [expr {1e3 * abs([lindex $vbp $low] - [lindex $vbp $last])}]
    figure lsb_mv [expr {$lsb * 1e3}]

    # Switch rail at each full-scale capture: the largest drop below the level settled in
    # the cycle before, and how far the rail still is from that level, either way, in the
    # settled window before the next capture
    set vsw [measure::column $record v(xbench.xdut.vsw)]
    set rail [settled $record $vsw $falls]
    figure vsw_v [lindex $rail $low]
    set droops {}
    set residuals {}
    foreach index [list $rise $fall] {
        set edge [lindex $falls $index]
        set before [lindex $rail $index-1]
        set lowest [lowest $time $vsw $edge [expr {$edge + $schedule::period / 2.0}]]
        lappend droops [expr {$before - $lowest}]
        lappend residuals [expr {abs($before - [lindex $rail $index])}]
    }
    figure vsw_droop_mv [expr {1e3 * [tcl::mathfunc::max {*}$droops]}]
    figure vsw_residual_mv [expr {1e3 * [tcl::mathfunc::max {*}$residuals]}]
}

proc post::lowest {time values from to} {
    lassign [measure::window $time $values $from $to] times points
    return [tcl::mathfunc::min {*}$points]
}

# GLITCH

# Delay from the falling edge to the crossing of the switch gates of the cell that turns on.
proc post::crossing_delay {record cell fall} {
    set time [measure::column $record time]
    set gap {}
    foreach p [measure::column $record v(xbench.xdut.xcell$cell.gp)] n [measure::column $record v(xbench.xdut.xcell$cell.gn)] {
        lappend gap [expr {$p - $n}]
    }
    return [expr {[measure::crossing $time $gap 0.0 $fall fall] - $fall}]
}

proc post::glitch {record} {
    set time [measure::column $record time]
    set falls [falling_edges $record glitch]
    set rises [rising_edges $record]
    set codes [schedule::codes glitch]
    set difference [difference $record]
    set levels [settled $record $difference $falls]
    set first $schedule::leadin
    set lsb [expr {([lindex $levels end] - [lindex $levels $first]) / double([lindex $codes end] - [lindex $codes $first])}]

    set delays {}
    set taus {}
    set singles {}
    set carries {}
    for {set k [expr {$first + 1}]} {$k < [llength $codes]} {incr k} {
        set old [lindex $codes $k-1]
        set new [lindex $codes $k]
        set fall [lindex $falls $k]
        if {$new == $old + 1 && $new % 16 != 0} {
            lappend singles $k
            lappend delays [crossing_delay $record $old $fall]
        } elseif {$new == $old + 1} {
            lappend carries $k
        } else {
            lappend taus [measure::fit_tau $time $difference $fall [expr {$fall + 60e-9}] [lindex $levels $k-1] [lindex $levels $k]]
        }
    }
    if {[llength $singles] == 0 || [llength $carries] != 2 || [llength $taus] == 0} {
        error "the glitch schedule lacks one-LSB steps, both carries or a large step"
    }
    set delay [measure::median $delays]
    set tau [measure::median $taus]

    set impulses [dict create]
    foreach k [list {*}$singles {*}$carries] {
        set fall [lindex $falls $k]
        dict set impulses $k [measure::glitch_impulse $time $difference [expr {$fall - 5e-9}] [expr {$fall + 35e-9}] \
            [expr {$fall + $delay}] $tau [lindex $levels $k-1] [lindex $levels $k]]
    }
    set median [measure::median [lmap k $singles {dict get $impulses $k}]]
    foreach k $carries {
        set name [lindex $codes $k-1]_[lindex $codes $k]
        figure impulse_${name}_pvs [expr {[dict get $impulses $k] * 1e12}]
        figure ratio_$name [expr {[dict get $impulses $k] / $median}]
    }
    figure median_impulse_pvs [expr {$median * 1e12}]
    figure delay_median_ns [expr {$delay * 1e9}]
    figure tau_ns [expr {$tau * 1e9}]

    # Before the capture pulse the latches hold, so the hazard at the launch edge must not reach the output.
    set largest 0.0
    foreach k $carries {
        set fall [lindex $falls $k]
        set launch [lindex [lmap rise $rises {expr {$rise < $fall ? $rise : [continue]}}] end]
        set excursion [measure::excursion $time $difference $launch [expr {$fall - 0.1e-9}] [lindex $levels $k-1]]
        set largest [expr {max($largest, $excursion / abs($lsb))}]
    }
    figure excursion_lsb $largest
}

# SINE AND STAIRCASE

# Settled differential levels of the figure cycles, joined over the segments.
proc post::joined_levels {bench records} {
    set levels {}
    foreach record $records segment [segments_of $bench $records] {
        set falls [falling_edges $record $bench $segment]
        lappend levels {*}[lrange [settled $record [difference $record] $falls] $schedule::leadin end]
    }
    return $levels
}

proc post::sine {args} {
    set levels [joined_levels sine $args]
    set codes [schedule::figure_codes sine]
    figure error_lsb [measure::fit_error $codes $levels]

    # Power over the figure cycles of every segment, each weighted by its length.
    set energy 0.0
    set span 0.0
    foreach record $args segment [segments_of sine $args] {
        set time [measure::column $record time]
        set start [lindex [falling_edges $record sine $segment] $schedule::leadin]
        set length [expr {[llength [schedule::segment_codes sine $segment]] * $schedule::period}]
        set power [measure::average $time [measure::column $record power] $start [expr {$start + $length}]]
        set energy [expr {$energy + $power * $length}]
        set span [expr {$span + $length}]
    }
    figure power_mw [expr {1e3 * $energy / $span}]
}

proc post::staircase {args} {
    set levels [joined_levels staircase $args]
    figure error_lsb [measure::endpoint_error [schedule::figure_codes staircase] $levels]
}

# MISMATCH

proc post::mismatch {record} {
    set currents [lmap current [measure::column $record drain_a] {expr {abs($current)}}]
    if {[llength $currents] != 255} {
        error "record holds [llength $currents] drain currents, not 255"
    }
    figure sigma_pct [measure::sigma_pct $currents]
}

# MODES

source [file join [file dirname [file normalize [info script]]] .. benches modes.tcl]

proc post::window_mean {record name window} {
    return [measure::average [measure::column $record time] [measure::column $record $name] {*}$window]
}

proc post::modes {record} {
    dict for {level window} $modes::level_windows {
        figure outp_${level}_v [window_mean $record v(outp) $window]
        figure outn_${level}_v [window_mean $record v(outn) $window]
    }

    # Supply currents exclude the reference, which enters at iref.
    dict for {mode window} $modes::supply_windows {
        figure ${mode}_avdd_ua [expr {1e6 * [window_mean $record avdd_current $window]}]
        figure ${mode}_dvdd_ua [expr {1e6 * [window_mean $record dvdd_current $window]}]
        figure ${mode}_iref_ua [expr {1e6 * [window_mean $record iref_current $window]}]
    }
    figure iref_v [window_mean $record v(iref) [dict get $modes::supply_windows normal]]

    # Capture pulses on row clock 0, at half swing. None may start in pd or after its
    # release before clk has been high once.
    set time [measure::column $record time]
    set clock [measure::column $record row_clock]
    set first [modes::first_capture]
    if {[lindex $time end] < $first} {
        error "the record ends at [lindex $time end] s, before the first capture after release at $first s"
    }
    set stray 0
    foreach edge [measure::edges $time $clock 0.5 rise] {
        if {$edge >= $modes::pd_high_at && $edge < $first} {
            incr stray
        }
    }
    figure pd_pulses $stray
    set rise [measure::crossing $time $clock 0.5 $first rise]
    figure release_pulse_ns [expr {1e9 * ([measure::crossing $time $clock 0.5 $rise fall] - $rise)}]
}

# MAIN

proc post::main {arguments} {
    lassign $arguments bench folder
    if {$folder eq {}} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "usage: tclsh tools/post.tcl BENCH \[FOLDER\] (or set SIGNOFF_DIR)"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {$bench ni {step glitch sine staircase mismatch modes}} {
        error "no figures defined for bench '$bench'"
    }
    set name [expr {$bench eq "mismatch" ? "drain_currents" : $bench}]
    dict for {name value} [run $bench [measure::read_record [file join $folder $name.txt]]] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {post::main $argv} message]} {
        puts stderr "post: $message"
        exit 1
    }
}
