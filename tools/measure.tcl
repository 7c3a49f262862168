namespace eval measure {
    namespace export *
}

# RECORDS

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict from vector name to its list of values.
proc measure::read_record {path} {
    if {![file readable $path]} {
        error "record $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "record $path has no header of vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "record $path line $row has [llength $values] values for [llength $names] names"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "record $path line $row holds '$value', not a number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
    }
    if {$row < 3} {
        error "record $path holds fewer than two points"
    }
    set time [dict get $columns [lindex $names 0]]
    set previous -Inf
    foreach t $time {
        if {$t < $previous} {
            error "record $path has a time axis that runs backwards"
        }
        set previous $t
    }
    return $columns
}

proc measure::column {record name} {
    if {![dict exists $record $name]} {
        error "record has no vector $name (it has [dict keys $record])"
    }
    return [dict get $record $name]
}

# BASIC STATISTICS

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc measure::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# The value of largest magnitude, with its sign.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "worst of no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# WAVEFORMS

# Linear interpolation of v at time t.
proc measure::value_at {time values t} {
    set count [llength $time]
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "time $t lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Points of the record inside [from, to], with both ends interpolated.
proc measure::window {time values from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set times [list $from]
    set points [list [value_at $time $values $from]]
    foreach t $time v $values {
        if {$t > $from && $t < $to} {
            lappend times $t
            lappend points $v
        }
    }
    lappend times $to
    lappend points [value_at $time $values $to]
    return [list $times $points]
}

proc measure::trapezoids {times points} {
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $points 0 end-1] v1 [lrange $points 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return $sum
}

# Time integral of v over [from, to].
proc measure::integral {time values from to} {
    return [trapezoids {*}[window $time $values $from $to]]
}

proc measure::average {time values from to} {
    return [expr {[integral $time $values $from $to] / ($to - $from)}]
}

# First time after `after` at which v crosses level in the given direction (rise, fall or either).
proc measure::crossing {time values level after {direction either}} {
    set previous_t {}
    foreach t $time v $values {
        if {$t < $after} {
            set previous_t $t
            set previous_v $v
            continue
        }
        if {$previous_t ne {}} {
            set rising [expr {$previous_v < $level && $v >= $level}]
            set falling [expr {$previous_v > $level && $v <= $level}]
            if {($direction ne "fall" && $rising) || ($direction ne "rise" && $falling)} {
                return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    error "no $direction crossing of $level after $after"
}

# Every crossing of level in one direction (rise or fall).
proc measure::edges {time values level direction} {
    set result {}
    set previous_t {}
    foreach t $time v $values {
        if {$previous_t ne {}} {
            if {($direction eq "rise" && $previous_v < $level && $v >= $level)
                    || ($direction eq "fall" && $previous_v > $level && $v <= $level)} {
                lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# SETTLING AND FULL SCALE

# Time from the edge until v last leaves final +- band, looked for up to `until`.
proc measure::settle_time {time values edge until final band} {
    if {$band <= 0} {
        error "settling band must be positive"
    }
    set last_out {}
    set previous_t {}
    foreach t $time v $values {
        if {$t < $edge || $t > $until} {
            continue
        }
        set outside [expr {abs($v - $final) > $band}]
        if {$outside} {
            set last_out $t
        } elseif {$previous_t ne {} && $previous_outside} {
            # enter the band between the two points
            set side [expr {$previous_v > $final ? $final + $band : $final - $band}]
            set last_out [expr {$previous_t + ($side - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
        set previous_outside $outside
    }
    if {$previous_t eq {}} {
        error "no points between $edge and $until"
    }
    if {$previous_outside} {
        error "the signal is still outside the band at $until"
    }
    if {$last_out eq {}} {
        error "the signal never left the band after the edge at $edge, so there was no step"
    }
    return [expr {$last_out - $edge}]
}

# Full-scale error in percent of each side, from the step of that side's output voltage
# and the voltage that the ideal full-scale current makes in a replica load.
proc measure::full_scale_error {swings replicas} {
    if {[llength $swings] == 0 || [llength $swings] != [llength $replicas]} {
        error "full-scale error needs one replica voltage for each swing"
    }
    set errors {}
    foreach swing $swings replica $replicas {
        if {$replica <= 0} {
            error "replica voltage $replica is not positive"
        }
        lappend errors [expr {100.0 * ($swing / $replica - 1.0)}]
    }
    return [worst $errors]
}

# GLITCH

# Time constant of a settling tail, from a least-squares line through ln|v - final|
# over the points where |v - final| lies between `high` and `low` times the step.
proc measure::fit_tau {time values from to initial final {high 0.3} {low 0.02}} {
    set step [expr {abs($final - $initial)}]
    if {$step == 0} {
        error "no step to fit a time constant to"
    }
    set xs {}
    set ys {}
    foreach t $time v $values {
        if {$t < $from || $t > $to} {
            continue
        }
        set distance [expr {abs($v - $final)}]
        if {$distance <= $high * $step && $distance >= $low * $step && ($v - $final) * ($initial - $final) > 0} {
            lappend xs $t
            lappend ys [expr {log($distance)}]
        }
    }
    if {[llength $xs] < 3} {
        error "too few points on the settling tail to fit a time constant"
    }
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0} {
        error "the tail does not decay"
    }
    return [expr {-1.0 / $slope}]
}

# Area of |v - v_ref| over [from, to]. The reference holds the old value until start,
# then moves to the new value as a single pole of time constant tau.
proc measure::glitch_impulse {time values from to start tau old new} {
    if {$tau <= 0} {
        error "time constant must be positive"
    }
    lassign [window $time $values $from $to] times points
    set errors {}
    foreach t $times v $points {
        if {$t < $start} {
            set reference $old
        } else {
            set reference [expr {$new + ($old - $new) * exp(-($t - $start) / $tau)}]
        }
        lappend errors [expr {abs($v - $reference)}]
    }
    return [trapezoids $times $errors]
}

# Largest |v - reference| over [from, to].
proc measure::excursion {time values from to reference} {
    lassign [window $time $values $from $to] times points
    set largest 0.0
    foreach v $points {
        set largest [expr {max($largest, abs($v - $reference))}]
    }
    return $largest
}

# STATIC TRANSFER

# Largest |error| in LSB after the line through the first and last points.
proc measure::endpoint_error {codes values} {
    if {[llength $codes] < 3 || [llength $codes] != [llength $values]} {
        error "endpoint fit needs three or more codes, each with a value"
    }
    set c0 [lindex $codes 0]
    set c1 [lindex $codes end]
    set v0 [lindex $values 0]
    set v1 [lindex $values end]
    if {$c1 == $c0 || $v1 == $v0} {
        error "endpoints give no gain"
    }
    set lsb [expr {($v1 - $v0) / double($c1 - $c0)}]
    set largest 0.0
    foreach c $codes v $values {
        set largest [expr {max($largest, abs(($v - $v0) / $lsb - ($c - $c0)))}]
    }
    return $largest
}

# Largest |error| in LSB after a least-squares gain and offset fit.
proc measure::fit_error {codes values} {
    if {[llength $codes] < 3 || [llength $codes] != [llength $values]} {
        error "gain and offset fit needs three or more codes, each with a value"
    }
    set mc [mean $codes]
    set mv [mean $values]
    set scv 0.0
    set scc 0.0
    foreach c $codes v $values {
        set scv [expr {$scv + ($c - $mc) * ($v - $mv)}]
        set scc [expr {$scc + ($c - $mc) * ($c - $mc)}]
    }
    if {$scc == 0 || $scv == 0} {
        error "codes give no gain"
    }
    set gain [expr {$scv / $scc}]
    set largest 0.0
    foreach c $codes v $values {
        set largest [expr {max($largest, abs(($v - $mv) / $gain - ($c - $mc)))}]
    }
    return $largest
}

# MISMATCH

# Standard deviation over the mean, in percent.
proc measure::sigma_pct {currents} {
    set count [llength $currents]
    if {$count < 2} {
        error "sigma needs two or more currents"
    }
    set average [mean $currents]
    if {$average == 0} {
        error "currents average to zero"
    }
    set sum 0.0
    foreach current $currents {
        set sum [expr {$sum + ($current - $average) ** 2}]
    }
    return [expr {100.0 * sqrt($sum / ($count - 1)) / abs($average)}]
}

# STEP EXCURSIONS

# Largest excursion of v beyond the old level against the step from old to new, over
# [from, to]; zero when v never goes the wrong way.
proc measure::preshoot {time values from to old new} {
    if {$new == $old} {
        error "no step from $old to $new to judge a pre-shoot against"
    }
    set sign [expr {$new > $old ? 1.0 : -1.0}]
    lassign [window $time $values $from $to] times points
    set largest 0.0
    foreach v $points {
        set largest [expr {max($largest, $sign * ($old - $v))}]
    }
    return $largest
}

# Largest value over [from, to].
proc measure::peak {time values from to} {
    lassign [window $time $values $from $to] times points
    return [tcl::mathfunc::max {*}$points]
}
