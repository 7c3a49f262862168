# Synthetic records in the layout of the macro decks' wrdata files, with known answers.
source [file join [file dirname [file normalize [info script]]] .. .. benches schedule.tcl]

namespace eval records {
    variable step 0.1e-9
    variable lsb 3.92e-3
}

proc records::write {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.9e $value}] {  }]"
    }
    close $channel
    return $path
}

# Clock of the decks: rises at every period, falls half a period later, 200 ps edges.
proc records::clock {t {high 1.2}} {
    set phase [expr {fmod($t, $schedule::period)}]
    set edge $schedule::edge
    set half [expr {$schedule::period / 2.0}]
    if {$phase < $edge} {
        return [expr {$high * $phase / $edge}]
    } elseif {$phase < $half} {
        return $high
    } elseif {$phase < $half + $edge} {
        return [expr {$high * (1.0 - ($phase - $half) / $edge)}]
    }
    return 0.0
}

# Falling edge of cycle k at half swing.
proc records::fall {k} {
    return [expr {$k * $schedule::period + $schedule::period / 2.0 + $schedule::edge / 2.0}]
}

# Single-pole response to a sum of steps: each step is {time size tau}.
proc records::response {t steps} {
    set v 0.0
    foreach step $steps {
        lassign $step start size tau
        if {$t > $start} {
            set v [expr {$v + $size * (1.0 - exp(-($t - $start) / $tau))}]
        }
    }
    return $v
}

# Triangles of {start width area}.
proc records::triangles {t pulses} {
    set v 0.0
    foreach pulse $pulses {
        lassign $pulse start width area
        set height [expr {2.0 * $area / $width}]
        set x [expr {($t - $start) / $width}]
        if {$x > 0 && $x < 1} {
            set v [expr {$v + $height * (1.0 - abs(2.0 * $x - 1.0))}]
        }
    }
    return $v
}

proc records::times {stop} {
    variable step
    set result {}
    for {set i 0} {$i * $step <= $stop + 1e-15} {incr i} {
        lappend result [expr {$i * $step}]
    }
    return $result
}

# Full-scale step record: outp gains gain_p, outn gains gain_n, edges delayed by the given delays.
# Each bump is {cycle offset size}, a 4 ns triangle on outp that starts `offset` after the
# cycle's falling edge and peaks at `size` differential LSB. The supplies draw a steady
# 0.8 mA (avdd) and 0.05 mA (dvdd), and each spike is {supply cycle offset peak_ma}, a 1 ns
# triangle of extra draw that starts `offset` after the cycle's falling edge. The switch
# rail sits at 2.2 V, and each sag is {cycle depth left}: 1 ns after the cycle's falling
# edge it falls by `depth` volts within 2 ns, climbs back to `left` below 2.2 V by 40 ns
# and stays there until the next cycle's falling edge.
proc records::step_record {path gain_p gain_n delay_rise delay_fall {tau 1.6e-9} {bumps {}} {spikes {}} {sags {}}} {
    variable lsb
    set unit [expr {2.75e-6 * 713.0}]
    set codes [schedule::codes step]
    set steps_p {}
    set steps_n {}
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set change [expr {[lindex $codes $k] - [lindex $codes $k-1]}]
        if {$change == 0} {
            continue
        }
        set delay [expr {$change > 0 ? $delay_rise : $delay_fall}]
        set start [expr {[fall $k] + $delay}]
        lappend steps_p [list $start [expr {$change * $unit * $gain_p}] $tau]
        lappend steps_n [list $start [expr {-$change * $unit * $gain_n}] $tau]
    }
    set pulses {}
    foreach bump $bumps {
        lassign $bump cycle offset size
        lappend pulses [list [expr {[fall $cycle] + $offset}] 4e-9 [expr {$size * $lsb * 2e-9}]]
    }
    set draws {avdd {} dvdd {}}
    foreach spike $spikes {
        lassign $spike supply cycle offset peak
        dict lappend draws $supply [list [expr {[fall $cycle] + $offset}] 1e-9 [expr {$peak * 1e-3 * 0.5e-9}]]
    }
    set rows {}
    foreach t [times [schedule::stop_time step]] {
        lappend rows [list $t [expr {[response $t $steps_p] + [triangles $t $pulses]}] [expr {255 * $unit * $gain_n + [response $t $steps_n]}] \
            [clock $t] [expr {701.25e-6 * 713.0}] [expr {701.25e-6 * 713.0}] 2.0 \
            [expr {-0.8e-3 - [triangles $t [dict get $draws avdd]]}] [expr {-0.05e-3 - [triangles $t [dict get $draws dvdd]]}] \
            [expr {2.2 - [sag $t $sags]}]]
    }
    return [write $path {time v(outp) v(outn) v(clk) v(replicap) v(replican) v(xbench.xdut.vbp) vavdd#branch vdvdd#branch v(xbench.xdut.vsw)} $rows]
}

# Drop of the switch rail below its level at time t, for the sags of step_record.
proc records::sag {t sags} {
    foreach sag $sags {
        lassign $sag cycle depth left
        set x [expr {$t - [fall $cycle] - 1e-9}]
        if {$x <= 0 || $t >= [fall [expr {$cycle + 1}]]} {
            continue
        }
        if {$x < 2e-9} {
            return [expr {$depth * $x / 2e-9}]
        } elseif {$x < 40e-9} {
            return [expr {$depth + ($left - $depth) * ($x - 2e-9) / 38e-9}]
        }
        return $left
    }
    return 0.0
}

# Glitch record: one-LSB steps with triangles of the given areas after the crossing, carries with their own areas,
# a bump of `excursion` LSB at the launch edge of each carry, and a fixed crossing delay.
proc records::glitch_record {path single_areas carry_areas excursion {delay 3e-9} {tau 1.6e-9}} {
    variable lsb
    set codes [schedule::codes glitch]
    set steps {}
    set pulses {}
    set crossings [dict create]
    set singles $single_areas
    set carries $carry_areas
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set old [lindex $codes $k-1]
        set new [lindex $codes $k]
        if {$new == $old} {
            continue
        }
        set start [expr {[fall $k] + $delay}]
        lappend steps [list $start [expr {($new - $old) * $lsb}] $tau]
        if {$new == $old + 1} {
            dict set crossings $old $start
            if {$new % 16} {
                set singles [lassign $singles area]
            } else {
                set carries [lassign $carries area]
                set launch [expr {$k * $schedule::period + $schedule::edge / 2.0}]
                lappend pulses [list [expr {$launch + 0.5e-9}] 2e-9 [expr {$excursion * $lsb * 1e-9}]]
            }
            lappend pulses [list $start 2e-9 $area]
        }
    }
    set names {time v(outp) v(outn) v(clk)}
    set cells [lsort -integer [dict keys $crossings]]
    foreach cell $cells {
        lappend names v(xbench.xdut.xcell$cell.gp) v(xbench.xdut.xcell$cell.gn)
    }
    set base [expr {[lindex $codes 0] * $lsb}]
    set rows {}
    foreach t [times [schedule::stop_time glitch]] {
        set difference [expr {$base + [response $t $steps] + [triangles $t $pulses]}]
        set row [list $t [expr {0.3 + $difference / 2.0}] [expr {0.3 - $difference / 2.0}] [clock $t]]
        foreach cell $cells {
            # gates cross at the crossing time, both ramps 1 ns long
            set x [expr {min(1.0, max(0.0, ($t - [dict get $crossings $cell]) / 1e-9 + 0.5))}]
            lappend row [expr {3.3 * (1.0 - $x)}] [expr {3.3 * $x}]
        }
        lappend rows $row
    }
    return [write $path $names $rows]
}

# Sine record: settled codes with the given errors in LSB on given samples, power with a known mean
# and a ripple at the clock.
# With a segment, the record of that segment alone, its errors still keyed by sample of the whole sine.
proc records::sine_record {path errors power_mean {segment {}}} {
    variable lsb
    set codes [schedule::codes sine $segment]
    set offset 0
    if {$segment ne {}} {
        for {set earlier 0} {$earlier < $segment} {incr earlier} {
            incr offset [llength [schedule::segment_codes sine $earlier]]
        }
    }
    set steps {}
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set n [expr {$k - $schedule::leadin}]
        set old [expr {[lindex $codes $k-1] + ($n > 0 && [dict exists $errors [expr {$offset + $n - 1}]] ? [dict get $errors [expr {$offset + $n - 1}]] : 0)}]
        set new [expr {[lindex $codes $k] + ($n >= 0 && [dict exists $errors [expr {$offset + $n}]] ? [dict get $errors [expr {$offset + $n}]] : 0)}]
        if {$new != $old} {
            lappend steps [list [expr {[fall $k] + 3e-9}] [expr {($new - $old) * $lsb}] 1.6e-9]
        }
    }
    set base [expr {[lindex $codes 0] * $lsb}]
    set rows {}
    foreach t [times [schedule::stop_time sine $segment]] {
        set difference [expr {$base + [response $t $steps]}]
        set power [expr {$power_mean + 0.4e-3 * sin(2 * acos(-1) * ($t - [fall $schedule::leadin]) / $schedule::period)}]
        lappend rows [list $t [expr {0.3 + $difference / 2.0}] [expr {0.3 - $difference / 2.0}] [clock $t] $power]
    }
    return [write $path {time v(outp) v(outn) v(clk) power} $rows]
}

# Modes record: currents that hold a level in each mode. The clocked ones (avdd, dvdd and
# the delay line) carry a 10 ns pulse after every falling clock edge, so their mean over a
# period is the level plus a tenth of the pulse.
# Levels are dicts from mode to {avdd dvdd iref diode copies delay_line cell_avdd cell_dvdd},
# and outputs are {outp outn} at code 0 and code 255. Row clock 0 pulses for 4 ns from 1 ns
# after each falling clock edge before pd, for `width` (none if 0) after the first one due
# after release, and for 2 ns from each time in `early`.
# The mode times are those of benches/modes.tcl, and the record stops at its end unless
# `stop` is given.
proc records::modes_record {path levels outputs pulse {stop {}} {width 4.5e-9} {early {}}} {
    if {$stop eq ""} {
        set stop $modes::stop
    }
    set pulses {}
    for {set k 0} {$k < 8} {incr k} {
        lappend pulses [list [expr {($k * 100 + 51) * 1e-9}] 4e-9]
    }
    if {$width > 0} {
        lappend pulses [list [expr {[modes::first_capture] + 1e-9}] $width]
    }
    foreach start $early {
        lappend pulses [list $start 2e-9]
    }

    set rows {}
    for {set i 0} {$i * 0.5e-9 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 0.5e-9}]
        if {$t < 350e-9} {
            set mode normal
            lassign [dict get $outputs code0] outp outn
        } elseif {$t < 550e-9} {
            set mode normal
            lassign [dict get $outputs code255] outp outn
        } elseif {$t < 760e-9} {
            set mode en_low
            lassign [dict get $outputs code0] outp outn
        } else {
            set mode [expr {$t < $modes::pd_low_at ? "pd" : "waking"}]
            lassign {0.0 0.0} outp outn
        }
        set phase [expr {fmod($t, 100e-9)}]
        set extra [expr {$phase >= 50e-9 && $phase < 60e-9 ? $pulse : 0.0}]
        set row [list $t $outp $outn 1.5]
        if {$mode eq "waking"} {
            lappend row {*}[lrepeat 8 1e-3]
        } else {
            foreach value [dict get $levels $mode] clocked {1 1 0 0 0 1 0 0} {
                lappend row [expr {$clocked ? $value + $extra : $value}]
            }
        }

        # 1 ns edges centred on the pulse's ends
        set clock 0.0
        foreach item $pulses {
            lassign $item start length
            set rising [expr {0.5 + ($t - $start) / 1e-9}]
            set falling [expr {0.5 - ($t - $start - $length) / 1e-9}]
            set clock [expr {max($clock, min(1.0, max(0.0, min($rising, $falling))))}]
        }
        lappend row $clock
        lappend rows $row
    }
    return [write $path {time v(outp) v(outn) v(iref) avdd_current dvdd_current iref_current diode copies delay_line cell_avdd cell_dvdd row_clock} $rows]
}
