set root [file dirname [file dirname [file normalize [info script]]]]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build decoder]
}
file mkdir $work

proc fail {message} {
    puts stderr "decoder bench: $message"
    exit 1
}

# TOOLS
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

# Runs one program, keeps its output in a log and returns that output.
proc run_logged {log args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        set channel [open $log w]
        puts $channel $output
        close $channel
        fail "[lindex $args 0] failed, see $log"
    }
    set channel [open $log w]
    puts $channel $output
    close $channel
    return $output
}

# A figure line must appear exactly once and carry a whole number.
proc figure {output name log} {
    set lines [regexp -all -inline -line "^$name = .*\$" $output]
    if {[llength $lines] != 1} {
        fail "expected one '$name' line, found [llength $lines], see $log"
    }
    set line [string trimright [lindex $lines 0]]
    if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
        fail "garbled figure line '$line', see $log"
    }
    return "$name = $value"
}

# BENCHES
set decoder [file join $root rtl decoder.sv]
set model [file join $root model surestair.sv]
set results {}
foreach {bench name} {decoder_tb failures decoder_reset_tb reset_unknowns} {
    set image [file join $work $bench.vvp]
    file delete $image
    run_logged [file join $work $bench.compile.log] \
        iverilog -g2012 -o $image -s $bench $decoder $model [file join $root benches $bench.sv]
    set log [file join $work $bench.log]
    set output [run_logged $log vvp -n $image]
    lappend results [figure $output $name $log]
}

foreach line $results {
    puts $line
}
