#!/usr/bin/env tclsh
# Runs a macro deck of benches/ at the corner that signoff gives, and prints its figures:
# tclsh tools/run_deck.tcl BENCH
#
# The macro decks run as commands because ngspice 45 loses the lv device parameters of
# every cell below a subcircuit of about 90 ports or more when a .param follows the kit's
# .lib lines, as the deck runs of signoff always have. The command's own deck has none.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here post.tcl]
source [file join $root benches schedule.tcl]

namespace eval deck {}

proc deck::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this through signoff"
    }
    return $::env($name)
}

proc deck::slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Deck text with every project include written out and $ROOT replaced.
proc deck::expand {text} {
    global root
    set lines {}
    foreach line [split $text \n] {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> file] && [string match $root/* $file]} {
            lappend lines "* from [string range $file [string length $root/] end]" [expand [slurp $file]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# A run whose log shows any of these has no usable result.
proc deck::check_log {path} {
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|unable to open|no such vector} $line]} {
            error "ngspice failed: [string trim $line] (see $path)"
        }
    }
}

# Writes the deck of a bench into a folder and returns its path. Substitutions are
# pairs of a line of the deck and the line that replaces it.
proc deck::write {bench folder {substitutions {}}} {
    global root
    set text [slurp [file join $root benches $bench.sp]]
    foreach {line replacement} $substitutions {
        set lines [split $text \n]
        set index [lsearch -exact $lines $line]
        if {$index < 0} {
            error "deck $bench has no line '$line' to replace"
        }
        set text [join [lreplace $lines $index $index $replacement] \n]
    }
    set text [expand $text]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    file mkdir $folder
    set path [file join $folder $bench.sp]
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include [environment SIGNOFF_HEADER]"
    puts $channel ".include [environment SIGNOFF_NETLIST]"
    puts $channel $body
    close $channel
    return $path
}

# Starts ngspice on a deck in its folder and returns the pipe. ngspice in batch mode
# ignores an interrupt, so a shell passes it on as a terminate. The shell writes the
# run's CPU time beside the deck (the second line of its times).
proc deck::start {path} {
    set folder [file dirname $path]
    set log [file rootname $path].log
    set cpu [file rootname $path].cpu
    set script {stdbuf -o0 ngspice -b "$1" > "$2" 2>&1 & child=$!; trap 'kill -TERM $child 2>/dev/null; exit 130' INT TERM HUP; wait $child; status=$?; times > "$3"; exit $status}
    set environment {}
    if {[file exists [file join $folder .spiceinit]]} {
        set environment [list env SPICE_USERINIT_DIR=$folder]
    }
    set previous [pwd]
    cd $folder
    set pipe [open [list | {*}$environment sh -c $script sh $path $log $cpu 2>@1] r]
    cd $previous
    return $pipe
}

# A copy of signoff's ngspice start-up file in the folder, less the line that keeps
# ngspice from reporting its time points, which tools/progress.tcl reads.
proc deck::report_time {folder} {
    set source [file join [environment SPICE_USERINIT_DIR] .spiceinit]
    set lines [lsearch -all -inline -not -regexp [split [slurp $source] \n] {^\s*set\s+norefvalue\s*$}]
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# Waits for a started run and returns its record.
proc deck::finish {pipe path} {
    read $pipe
    set log [file rootname $path].log
    if {[catch {close $pipe} message]} {
        error "ngspice exited with an error: $message (see $log)"
    }
    check_log $log
    set record [file rootname $path].txt
    if {![file exists $record]} {
        error "ngspice wrote no record $record"
    }
    return $record
}

# Writes the deck of a bench into the run folder, runs it there, and returns its record.
proc deck::run {bench {substitutions {}}} {
    set path [write $bench [environment SIGNOFF_DIR] $substitutions]
    return [finish [start $path] $path]
}

# The deck's tran line for the whole record, whatever step limit follows its stop time.
proc deck::whole_record {bench whole} {
    global root
    set lines [lsearch -all -inline -regexp [split [slurp [file join $root benches $bench.sp]] \n] "^tran 2n ${whole}( |\$)"]
    if {[llength $lines] != 1} {
        error "deck $bench has [llength $lines] tran lines for its whole record of $whole, not 1"
    }
    return [lindex $lines 0]
}

# Starts every segment of a bench side by side, each in a folder of its own, and
# returns the runs for deck::wait.
proc deck::start_segments {bench} {
    set count [schedule::segment_count $bench]
    set runs {}
    for {set segment 0} {$segment < $count} {incr segment} {
        set folder [file join [environment SIGNOFF_DIR] segment_$segment]
        file mkdir $folder
        set codes [file join $folder codes.spice]
        set channel [open $codes w]
        puts $channel [join [schedule::source_lines $bench $segment] \n]
        close $channel
        set stop [schedule::stop_time $bench $segment]
        set whole [format %.0fn [expr {[schedule::stop_time $bench] * 1e9}]]
        report_time $folder
        set tran [whole_record $bench $whole]
        set path [write $bench $folder [list \
            ".include \$ROOT/benches/${bench}_codes.spice" ".include $codes" \
            $tran [regsub {^tran 2n \S+} $tran [format "tran 2n %.0fn" [expr {$stop * 1e9}]]]]]
        lappend runs [list [start $path] $path]
    }
    return $runs
}

# Ends started runs, for a command that fails while they run.
proc deck::stop {runs} {
    foreach run $runs {
        catch {exec kill -TERM {*}[pid [lindex $run 0]]}
    }
}

# Waits for the runs of a bench's segments and returns their records in order. A
# failed run ends the others.
proc deck::wait {runs} {
    set records {}
    foreach run $runs {
        if {[catch {lappend records [finish {*}$run]} message options]} {
            stop $runs
            return -options $options $message
        }
    }
    return $records
}

proc deck::main {arguments} {
    set bench [lindex $arguments 0]
    if {$bench ni {step glitch sine modes}} {
        error "usage: tclsh tools/run_deck.tcl step|glitch|sine|modes"
    }
    if {[schedule::segment_count $bench] > 1} {
        set records [lmap record [wait [start_segments $bench]] {measure::read_record $record}]
    } else {
        set records [list [measure::read_record [run $bench]]]
    }
    dict for {name value} [post::run $bench {*}$records] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {deck::main $argv} message]} {
        puts stderr "run_deck: $message"
        exit 1
    }
}
