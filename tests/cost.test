package require tcltest
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tools cost.tcl]

set scratch [makeDirectory cost_scratch]

proc put {path text {time {}}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    if {$time ne {}} {
        file mtime $path $time
    }
}

test seconds-known {minutes and seconds of the shell's times} -body {
    cost::seconds 2m3.500000s
} -result 123.5

test seconds-garbled {a word that is no time} -body {
    cost::seconds 12.3
} -returnCodes error -match glob -result {*not a time*}

test table-known {two segments of a command run and a deck run with no CPU file} -setup {
    set root [file join $scratch surestair]
    file delete -force $root
    put $root/spec/sine/tt/command.log "" 1000
    put $root/spec/sine/tt/segment_0/sine.cpu "0m0.000000s 0m0.000000s\n10m0.000000s 0m5.000000s\n" 1600
    put $root/spec/sine/tt/segment_1/sine.cpu "0m0.000000s 0m0.000000s\n9m30.000000s 0m4.500000s\n" 1580
    put $root/spec/cell/tt/run.log "" 2040
    put $root/spec/cell/tt/cells.spice "" 2000
} -body {
    cost::table $root
} -result {{spec cell 1 0 0.0 40} {spec sine 1 2 1179.5 600}}

test cpu-garbled {a CPU file of one line} -setup {
    put [file join $scratch one.cpu] "0m1.000000s 0m0.000000s\n"
} -body {
    cost::cpu [file join $scratch one.cpu]
} -returnCodes error -match glob -result {*two lines*}

cleanupTests
