# Synthetic records in the layout of the model's seeded linearity runs, with known answers.
namespace eval models {
    variable lsb 3.92e-3
}

# Transfer curve of 256 codes with INL errors in LSB at given codes, as a dict from code to error.
proc models::curve {errors} {
    variable lsb
    set curve {}
    for {set code 0} {$code < 256} {incr code} {
        set error [expr {[dict exists $errors $code] ? [dict get $errors $code] : 0.0}]
        lappend curve [expr {-0.5 + ($code + $error) * $lsb}]
    }
    return $curve
}

# Coherent sine of 2048 samples, 41 cycles, with its third harmonic at a level in dBc.
proc models::sine {harmonic_dbc} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < 2048} {incr n} {
        set phase [expr {2.0 * $pi * 41 * $n / 2048.0}]
        lappend samples [expr {0.5 * sin($phase) + 0.5 * 10.0 ** ($harmonic_dbc / 20.0) * sin(3.0 * $phase)}]
    }
    return $samples
}

# Record of instances, each the list of its curve's and its sine's levels. The code column
# holds the curve's codes and then the sine's own codes.
proc models::write {path instances} {
    set channel [open $path w]
    set names {sample code}
    for {set i 0} {$i < [llength $instances]} {incr i} {
        lappend names i$i
    }
    puts $channel [join $names " "]
    set rows [llength [lindex $instances 0]]
    for {set row 0} {$row < $rows} {incr row} {
        set code [expr {$row < 256 ? $row : int(round(127.5 + 255.0 * [lindex $instances 0 $row]))}]
        set line [list $row $code]
        foreach instance $instances {
            lappend line [format %.12e [lindex $instance $row]]
        }
        puts $channel [join $line " "]
    }
    close $channel
    return $path
}

# Header and cell list of a run folder, as signoff writes them.
proc models::folder {path corner {extracted {}}} {
    file mkdir $path
    set channel [open [file join $path header.spice] w]
    puts $channel "* $corner\n.lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n.param dvdd=1.2"
    close $channel
    set channel [open [file join $path cells.spice] w]
    puts $channel "* The cells of bench step"
    foreach cell $extracted {
        puts $channel "* $cell, extracted by Magic\n.subckt $cell a b\n.ends $cell"
    }
    puts $channel ".subckt load outp outn vss\n.ends load"
    close $channel
    return $path
}
