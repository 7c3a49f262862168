# Code sequences of the macro benches, one code a clock cycle. The decoder registers
# code k on the rising edge at k periods, and the cells take it on the falling edge half
# a period later.
namespace eval schedule {
    variable period 100e-9
    variable edge 200e-12
    variable leadin 2          ;# cycles before any figure, so vbp settles
    variable code_change 60e-9 ;# code inputs change this long after a rising edge
    # Long records run as segments side by side, each from its own operating point
    # and lead-in, and their figures are taken over the joined levels.
    variable segments {staircase 2 sine 2}
}

proc schedule::sine_codes {} {
    set codes {}
    for {set n 0} {$n < 50} {incr n} {
        lappend codes [expr {int(round(127.5 + 127.5 * sin(2 * acos(-1) * ($n + 0.5) / 50.0)))}]
    }
    return $codes
}

proc schedule::staircase_codes {} {
    set codes {}
    for {set k 0} {$k < 64} {incr k} {
        lappend codes [expr {int(round(255.0 * $k / 63))}]
    }
    return $codes
}

# Figure codes of a bench, without lead-in cycles.
proc schedule::figure_codes {bench} {
    switch -- $bench {
        step      { return {0 255 255 0 0} }
        glitch    { return {62 63 64 65 126 127 128 129} }
        sine      { return [sine_codes] }
        staircase { return [staircase_codes] }
        default   { error "no schedule for bench $bench" }
    }
}

proc schedule::segment_count {bench} {
    variable segments
    if {[dict exists $segments $bench]} {
        return [dict get $segments $bench]
    }
    return 1
}

# Figure codes of one segment, the record cut into nearly equal runs of codes. With no
# segment, the whole record.
proc schedule::segment_codes {bench {segment {}}} {
    set figures [figure_codes $bench]
    if {$segment eq {}} {
        return $figures
    }
    set count [segment_count $bench]
    if {![string is integer -strict $segment] || $segment < 0 || $segment >= $count} {
        error "bench $bench has no segment '$segment' of $count"
    }
    set first [expr {$segment * [llength $figures] / $count}]
    set last [expr {($segment + 1) * [llength $figures] / $count - 1}]
    return [lrange $figures $first $last]
}

# Every cycle's code, with lead-in cycles that repeat the first figure code.
proc schedule::codes {bench {segment {}}} {
    variable leadin
    set figures [segment_codes $bench $segment]
    return [list {*}[lrepeat $leadin [lindex $figures 0]] {*}$figures]
}

# Cycles whose launch edge gets the decoder hazard: the row carries of the glitch bench.
proc schedule::hazard_cycles {bench} {
    set result {}
    if {$bench ne "glitch"} {
        return $result
    }
    set codes [codes $bench]
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set old [lindex $codes $k-1]
        set new [lindex $codes $k]
        if {$new == $old + 1 && ($new % 16) == 0} {
            lappend result $k
        }
    }
    return $result
}

proc schedule::stop_time {bench {segment {}}} {
    variable period
    return [expr {([llength [codes $bench $segment]] + 0.6) * $period}]
}

proc schedule::high_or_low {bit} {
    return [expr {$bit ? "{dvdd}" : "0"}]
}

# PWL points of one logic input: a list of cycle values, changing at code_change after
# the rising edge before the cycle that takes them.
proc schedule::pwl {values offset} {
    variable period
    variable edge
    set level [lindex $values 0]
    set points "0 [high_or_low $level]"
    for {set k 1} {$k < [llength $values]} {incr k} {
        set next [lindex $values $k]
        if {$next == $level} {
            continue
        }
        set start [expr {($k - 1) * $period + $offset}]
        append points [format " %.2fn %s %.2fn %s" [expr {$start * 1e9}] [high_or_low $level] \
            [expr {($start + $edge) * 1e9}] [high_or_low $next]]
        set level $next
    }
    return $points
}

# Source lines for the code bits and the hazard input, each through 50 ohm.
proc schedule::source_lines {bench {segment {}}} {
    variable period
    variable edge
    variable code_change
    set codes [codes $bench $segment]
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set values {}
        foreach code $codes {
            lappend values [expr {($code >> $bit) & 1}]
        }
        lappend lines "vcode$bit code${bit}_source 0 pwl([pwl $values $code_change])"
        lappend lines "rcode$bit code${bit}_source code$bit 50"
    }
    set points "0 0"
    foreach k [hazard_cycles $bench] {
        set launch [expr {$k * $period * 1e9}]
        append points [format " %.2fn 0 %.2fn {dvdd} %.2fn {dvdd} %.2fn 0" $launch \
            [expr {$launch + $edge * 1e9}] [expr {$launch + 1}] [expr {$launch + 1 + $edge * 1e9}]]
    }
    lappend lines "vhazard hazard_source 0 pwl($points)"
    lappend lines "rhazard hazard_source hazard 50"
    return $lines
}
