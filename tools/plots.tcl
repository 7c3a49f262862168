#!/usr/bin/env tclsh
# Datasheet plots from the records of a sign-off run:
# tclsh tools/plots.tcl [-step FOLDER] [-glitch FOLDER] [-model FOLDER] [-out FOLDER] [PLOT ...]

source [file join [file dirname [file normalize [info script]]] run_deck.tcl]
source [file join [file dirname [file normalize [info script]]] transfer.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {step glitch linearity spectrum}
    variable folders [dict create \
        step [file join $root build signoff surestair.sim.step spec step tt] \
        glitch [file join $root build signoff surestair.sim.glitch spec glitch tt] \
        model [file join $root build signoff surestair.sim.linearity spec linearity tt_sample_1]]
    variable work [file join $root build plots]
    variable out [file join $root doc]
    variable records [dict create]
    variable largest_png 60000
    variable curve_codes 256     ;# rows of the transfer curve in the model record
    variable sine_samples 2048   ;# rows of the sine that follow it
}

# RUN FOLDERS

# Corner, temperature and supplies from the header that signoff writes into every run folder.
proc plots::conditions {folder} {
    set path [file join $folder header.spice]
    set text [deck::slurp $path]
    if {![regexp {^\*\s*(\S+)} $text -> corner]} {
        error "$path does not name its corner on its first line"
    }
    set items [list $corner]
    if {[regexp -line {^\.temp\s+(\S+)} $text -> temperature]} {
        lappend items "$temperature C"
    }
    foreach {parameter name} {vdd avdd dvdd dvdd} {
        if {[regexp -line "^\\.param\\s+$parameter\\s*=\\s*(\[0-9.eE+-\]+)\\s*\$" $text -> value]} {
            lappend items "$name $value V"
        }
    }
    if {[regexp {_sample_(\d+)$} [file tail [file normalize $folder]] -> sample]} {
        lappend items "sample $sample"
    }
    return [join $items ", "]
}

# What the macro benches simulated: the schematic, with any cell that signoff extracted.
proc plots::source_of {folder} {
    set extracted [regexp -all -inline -line {^\*\s*(\S+), extracted by} [deck::slurp [file join $folder cells.spice]]]
    set cells [lmap {match cell} $extracted {set cell}]
    if {$cells eq {unit_array}} {
        return "schematic with the extracted array"
    } elseif {[llength $cells] > 0} {
        return "schematic with extracted [join $cells {, }]"
    }
    return "schematic"
}

# STEP

# Differential output in LSB over the full-scale steps of the step bench. The LSB is the
# settled full-scale swing over 255, as in post::step, and the final value of each step is
# its average over the window that post::settle_after uses.
proc plots::step_series {record} {
    set time [measure::column $record time]
    set clock [measure::column $record v(clk)]
    set falls [post::falling_edges $record step]
    set codes [schedule::codes step]
    set low [lsearch -exact -integer -start $schedule::leadin $codes 0]
    set rise [lsearch -exact -integer $codes 255]
    set fall [lsearch -exact -integer -start [expr {$rise + 1}] $codes 0]
    set difference [post::difference $record]
    set levels [post::settled $record $difference $falls]
    set base [lindex $levels $low]
    set lsb [expr {([lindex $levels $rise+1] - $base) / 255.0}]
    if {$lsb <= 0.0} {
        error "the differential output does not rise from code 0 to code 255"
    }

    set result [dict create lsb $lsb]
    foreach name {rise fall} k [list $rise $fall] {
        set edge [lindex $falls $k]
        set final [measure::average $time $difference [expr {$edge + 40e-9}] [expr {$edge + 48e-9}]]
        set from [expr {$edge - 10e-9}]
        set to [expr {$edge + 50e-9}]
        lassign [measure::window $time $clock $from $to] times clocks
        lassign [measure::window $time $difference $from $to] times values
        set rows [lmap t $times c $clocks d $values {
            list [expr {($t - $edge) * 1e9}] $c [expr {($d - $base) / $lsb}] [expr {($d - $final) / $lsb}]
        }]
        dict set result $name final [expr {($final - $base) / $lsb}]
        dict set result $name rows $rows
    }
    return $result
}

# GLITCH

# Differential output in LSB from the level before each update, from 5 ns before the
# falling edge to 35 ns after it, the window of the glitch impulse.
proc plots::glitch_series {record} {
    set time [measure::column $record time]
    set falls [post::falling_edges $record glitch]
    set codes [schedule::codes glitch]
    set difference [post::difference $record]
    set levels [post::settled $record $difference $falls]
    set first $schedule::leadin
    set lsb [expr {([lindex $levels end] - [lindex $levels $first]) / double([lindex $codes end] - [lindex $codes $first])}]
    if {$lsb <= 0.0} {
        error "the differential output does not rise with the code"
    }

    set result [dict create lsb $lsb]
    foreach {old new} {62 63 63 64 127 128} {
        set k [lsearch -exact -integer $codes $new]
        if {$k < 1 || [lindex $codes $k-1] != $old} {
            error "the glitch schedule has no step from $old to $new"
        }
        set edge [lindex $falls $k]
        set before [lindex $levels $k-1]
        lassign [measure::window $time $difference [expr {$edge - 5e-9}] [expr {$edge + 35e-9}]] times values
        dict set result ${old}_$new [lmap t $times d $values {
            list [expr {($t - $edge) * 1e9}] [expr {($d - $before) / $lsb}]
        }]
    }
    return $result
}

# MODEL

# Instance columns of a model record, each a list of the curve's and the sine's levels.
proc plots::model_instances {record} {
    variable curve_codes
    variable sine_samples
    set names [dict keys $record]
    if {[lrange $names 0 1] ne {sample code} || [llength $names] < 4} {
        error "model record has columns '[lrange $names 0 3] ...', not sample, code and two or more instances"
    }
    set index 0
    foreach name [lrange $names 2 end] {
        if {$name ne "i$index"} {
            error "model record names instance column $index '$name', not i$index"
        }
        incr index
    }
    set rows [llength [dict get $record code]]
    if {$rows != $curve_codes + $sine_samples} {
        error "model record holds $rows rows, not $curve_codes codes and $sine_samples sine samples"
    }
    set code 0
    foreach value [lrange [dict get $record code] 0 $curve_codes-1] {
        if {$value != $code} {
            error "model record row $code holds code $value, not $code"
        }
        incr code
    }
    return [lmap name [lrange $names 2 end] {dict get $record $name}]
}

# Index of the list that holds the largest magnitude, the first one among equals.
proc plots::worst_instance {lists} {
    if {[llength $lists] == 0} {
        error "worst of no instances"
    }
    set worst 0
    set largest -1.0
    set index 0
    foreach values $lists {
        set value [transfer::largest $values]
        if {$value > $largest} {
            set largest $value
            set worst $index
        }
        incr index
    }
    return $worst
}

# Index of the median figure, the lower of the middle two for an even count.
proc plots::median_instance {figures} {
    if {[llength $figures] == 0} {
        error "median of no instances"
    }
    set order [lsort -real -indices [transfer::numbers $figures "figures"]]
    return [lindex $order [expr {([llength $order] - 1) / 2}]]
}

# Rows of {code worst p50 p99} for one kind of error, the worst instance's own error
# with its sign and the percentiles of the magnitude over every instance.
proc plots::envelope {errors first} {
    set worst [worst_instance $errors]
    set rows {}
    set count [llength [lindex $errors 0]]
    for {set i 0} {$i < $count} {incr i} {
        set magnitudes [lmap values $errors {expr {abs([lindex $values $i])}}]
        lappend rows [list [expr {$first + $i}] [lindex $errors $worst $i] \
            [transfer::percentile $magnitudes 50] [transfer::percentile $magnitudes 99]]
    }
    return [dict create worst $worst largest [transfer::largest [lindex $errors $worst]] rows $rows]
}

proc plots::linearity_series {instances} {
    variable curve_codes
    set curves [lmap values $instances {lrange $values 0 $curve_codes-1}]
    dict create count [llength $curves] \
        inl [envelope [lmap curve $curves {transfer::inl $curve}] 0] \
        dnl [envelope [lmap curve $curves {transfer::dnl $curve}] 1]
}

# Spectrum of the instance with the median SFDR, in dBc against MHz.
proc plots::spectrum_series {instances} {
    variable curve_codes
    set sines [lmap values $instances {lrange $values $curve_codes end}]
    set figures [lmap sine $sines {transfer::sfdr $sine}]
    set median [median_instance $figures]
    set sine [lindex $sines $median]
    set step [expr {1.0 / ($schedule::period * [llength $sine]) / 1e6}]
    set rows {}
    set bin 0
    foreach level [transfer::spectrum $sine] {
        lappend rows [list [expr {$bin * $step}] $level]
        incr bin
    }
    return [dict create instance $median sfdr_dbc [lindex $figures $median] count [llength $sines] rows $rows]
}

# DATA AND SCRIPTS

proc plots::write_data {path heading rows} {
    set channel [open $path w]
    puts $channel "# $heading"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9g $value}] " "]
    }
    close $channel
    return $path
}

proc plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

proc plots::preamble {png} {
    return [join [list \
        "set terminal pngcairo noenhanced size 640,400 font 'sans,8'" \
        "set output [quote $png]" \
        "set grid lc rgb '#d8d8d8'" \
        "set key right center box opaque samplen 2 spacing 0.9"] \n]
}

proc plots::step_script {series title png} {
    variable work
    set lines [list [preamble $png] "set multiplot layout 2,2 title [quote $title]" "set offsets 0, 0, graph 0.05, graph 0.05"]
    set figures [dict get $series figures]
    foreach name {rise fall} label {{0 -> 255} {255 -> 0}} {
        set data [write_data [file join $work step_$name.dat] "time_ns clk_v out_lsb error_lsb" [dict get $series $name rows]]
        set settle [dict get $figures settle_${name}_ns]
        lappend lines \
            "set title [quote "Code $label, settled to 0.5 LSB in [format %.2f $settle] ns"]" \
            "unset xlabel" \
            "set ylabel 'v(outp) - v(outn) (LSB)'" \
            "set y2label 'clk (V)'" \
            "set yrange \[*:*\]" \
            "set y2range \[-0.2:5\]" \
            "set ytics autofreq nomirror" \
            "set y2tics 0,0.6,1.2" \
            "plot [quote $data] using 1:3 with lines lw 1.5 lc rgb '#1f4e9c' title 'output', \\" \
            "     '' using 1:2 axes x1y2 with lines lc rgb '#909090' title 'clk'"
    }
    foreach name {rise fall} {
        set data [file join $work step_$name.dat]
        lappend lines \
            "unset title" \
            "set xlabel 'time from the falling clock edge (ns)'" \
            "set ylabel 'error from final value (LSB)'" \
            "unset y2label" \
            "unset y2tics" \
            "set yrange \[-4:4\]" \
            "set ytics -4,1,4" \
            "set key bottom right" \
            "plot [quote $data] using 1:4 with lines lw 1.5 lc rgb '#1f4e9c' title 'output', \\" \
            "     0.5 with lines dt 2 lc rgb '#c03020' title '0.5 LSB band', \\" \
            "     -0.5 with lines dt 2 lc rgb '#c03020' notitle"
    }
    lappend lines "unset multiplot"
    return [join $lines \n]
}

proc plots::glitch_script {series title png} {
    variable work
    set figures [dict get $series figures]
    set plots {}
    foreach {step label colour} [list \
            62_63 "62 -> 63, one LSB" "#b8b8b8" \
            63_64 "63 -> 64 carry, [format %.2f [dict get $figures ratio_63_64]] x median one-LSB impulse" "#1f4e9c" \
            127_128 "127 -> 128 carry, [format %.2f [dict get $figures ratio_127_128]] x median one-LSB impulse" "#c03020"] {
        set data [write_data [file join $work glitch_$step.dat] "time_ns out_lsb" [dict get $series $step]]
        set width [expr {$step eq "62_63" ? 5 : 1.2}]
        lappend plots "[quote $data] using 1:2 with lines lw $width lc rgb '$colour' title [quote $label]"
    }
    return [join [list [preamble $png] \
        "set title [quote $title]" \
        "set key bottom right" \
        "set xlabel 'time from the falling clock edge (ns)'" \
        "set ylabel 'output from the level before the update (LSB)'" \
        "set xrange \[-5:35\]" \
        "plot [join $plots ", \\\n     "]"] \n]
}

proc plots::linearity_script {series title png} {
    variable work
    set lines [list [preamble $png] "set multiplot layout 2,1 title [quote $title\n]" \
        "set key outside top center horizontal Left reverse samplen 1.5 noopaque nobox" "set xrange \[0:255\]" "set xtics 0,32,255"]
    foreach kind {inl dnl} label {INL DNL} {
        set envelope [dict get $series $kind]
        set data [write_data [file join $work $kind.dat] "code worst p50 p99" [dict get $envelope rows]]
        set worst "worst instance i[dict get $envelope worst], [format %.3f [dict get $envelope largest]] LSB"
        lappend lines \
            "set xlabel [quote [expr {$kind eq "inl" ? "" : "code"}]]" \
            "set ylabel '$label (LSB)'" \
            "plot [quote $data] using 1:4 with histeps lc rgb '#c03020' title '99th percentile of |$label|', \\" \
            "     '' using 1:(-\$4) with histeps lc rgb '#c03020' notitle, \\" \
            "     '' using 1:3 with histeps lc rgb '#2a8a3a' title '50th percentile of |$label|', \\" \
            "     '' using 1:(-\$3) with histeps lc rgb '#2a8a3a' notitle, \\" \
            "     '' using 1:2 with histeps lc rgb '#1f4e9c' title [quote $worst]"
    }
    lappend lines "unset multiplot"
    return [join $lines \n]
}

proc plots::spectrum_script {series title png} {
    variable work
    set data [write_data [file join $work spectrum.dat] "frequency_mhz level_dbc" [dict get $series rows]]
    set fs [expr {1.0 / $schedule::period / 1e6}]
    return [join [list [preamble $png] \
        "set title [quote $title]" \
        "set key top right" \
        "set xlabel 'frequency (MHz)'" \
        "set ylabel 'level (dBc)'" \
        "set xrange \[0:[format %g [expr {$fs / 2.0}]]\]" \
        "set yrange \[-140:5\]" \
        "plot [quote $data] using 1:2 with histeps lc rgb '#1f4e9c' title [quote "instance i[dict get $series instance], SFDR [format %.1f [dict get $series sfdr_dbc]] dBc"]"] \n]
}

# GNUPLOT

proc plots::find_gnuplot {program} {
    set path [auto_execok $program]
    if {$path eq ""} {
        error "$program is not installed, so no plot can be drawn (apt-get install gnuplot-nox)"
    }
    return $path
}

# Runs a script and checks its PNG. A warning from gnuplot fails, because it marks an
# empty range or a bad column that would leave a blank plot.
proc plots::draw {gnuplot script png} {
    variable largest_png
    file delete $png
    if {[catch {exec {*}$gnuplot $script 2>@1} output] || [string trim $output] ne ""} {
        error "gnuplot failed on $script: [string trim $output]"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    if {[file size $png] > $largest_png} {
        error "$png holds [file size $png] bytes, more than $largest_png"
    }
    return $png
}

# MAIN

# Records are read once, since two plots share the model's.
proc plots::record {path} {
    variable records
    if {![dict exists $records $path]} {
        dict set records $path [measure::read_record $path]
    }
    return [dict get $records $path]
}

# Series and title of one plot, from its run folder.
proc plots::prepare {name folders} {
    switch -- $name {
        step {
            set folder [dict get $folders step]
            set record [record [file join $folder step.txt]]
            set series [step_series $record]
            dict set series figures [post::run step $record]
            set title "Full-scale step, [source_of $folder], [conditions $folder]"
        }
        glitch {
            set folder [dict get $folders glitch]
            set record [record [file join $folder glitch.txt]]
            set series [glitch_series $record]
            dict set series figures [post::run glitch $record]
            set title "Carry glitches, [source_of $folder], [conditions $folder]"
        }
        linearity {
            set folder [dict get $folders model]
            set series [linearity_series [model_instances [record [file join $folder model_levels.txt]]]]
            set title "INL and DNL of [dict get $series count] model instances, [conditions $folder]"
        }
        spectrum {
            set folder [dict get $folders model]
            set series [spectrum_series [model_instances [record [file join $folder model_levels.txt]]]]
            set title "Sine near fs/50, model instance of median SFDR of [dict get $series count], [conditions $folder]"
        }
    }
    return [list $series $title]
}

proc plots::main {arguments} {
    variable names
    variable records [dict create]
    set folders $plots::folders
    variable work
    set out $plots::out
    set chosen {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -step - -glitch - -model {
                if {[llength $arguments] == 0} {
                    error "$argument needs a run folder"
                }
                set arguments [lassign $arguments folder]
                dict set folders [string range $argument 1 end] $folder
            }
            -out {
                if {[llength $arguments] == 0} {
                    error "-out needs a folder"
                }
                set arguments [lassign $arguments out]
            }
            default {
                if {$argument ni $names} {
                    error "no plot '$argument' (plots: $names)"
                }
                lappend chosen $argument
            }
        }
    }
    if {[llength $chosen] == 0} {
        set chosen $names
    }

    # Every record is read and every series computed before anything is drawn, so that a
    # missing or garbled record leaves the PNGs as they were.
    set prepared [dict create]
    foreach name $chosen {
        if {[catch {prepare $name $folders} result]} {
            error "$name: $result"
        }
        dict set prepared $name $result
    }

    set gnuplot [find_gnuplot gnuplot]
    file mkdir $work $out
    set drawn {}
    dict for {name item} $prepared {
        lassign $item series title
        set png [file join $work $name.png]
        set script [file join $work $name.gp]
        set channel [open $script w]
        puts $channel [${name}_script $series $title [file normalize $png]]
        close $channel
        lappend drawn [draw $gnuplot $script $png]
    }
    foreach png $drawn {
        file copy -force $png [file join $out [file tail $png]]
        puts [format "%s %d bytes" [file join $out [file tail $png]] [file size $png]]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
