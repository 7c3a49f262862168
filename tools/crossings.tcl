#!/usr/bin/env tclsh
# Runs each block's shortest bench once at every corner of signoff/crossings.toml and
# writes the figures, misses included, to doc/crossings.md.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set config signoff/crossings.toml

# Bench of each block, and the whole macro's step bench at the corners that hold its rows.
set benches {
    cell        {clock_driver, dac_cell and switch_rail}
    switch_rail {switch_rail}
    unit_op     {bias and unit_array}
    wake        {bias and unit_array}
    mismatch    {bias and unit_array}
}
set shown {
    cell        {delay_rise_ns delay_fall_ns pulse_ns write_ns pulse_margin replica_ratio replica_ended flipped}
    switch_rail {vsw_v droop_mv residual_mv overshoot_mv oxide_v pd_avdd_na}
    unit_op     {src_vov cas_vov cas_vsd headroom_v vbp_v vcp_v zout_mohm}
    wake        {wake_us}
    mismatch    {sigma_pct}
    step        {fs_error_pct settle_ns kick_lsb vsw_v vsw_droop_mv vsw_residual_mv}
}
set macro_corners {ss_cold_fastpass}

proc corners {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            error "a corner of $path has no name"
        }
        lappend result $name
    }
    if {[llength $result] == 0} {
        error "$path has no corners"
    }
    return $result
}

# Figures and row verdicts of one signoff sim call, as printed.
proc simulate {bench corners samples} {
    # Rows with samples would otherwise run their mismatch set at every corner given.
    set command [list signoff sim $::config $bench -j 2 --corner [join $corners ,] --samples $samples]
    set failed [catch {exec {*}$command 2>@1} output]
    set figures [dict create]
    set rows {}
    set netlist {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) (\S+)(?: mismatch)?: (.*)$} $line -> name corner values] && $name eq $bench} {
            dict set figures $corner [select $bench $values]
        } elseif {[string match "row *" $line]} {
            lappend rows [string trim $line]
        } else {
            regexp {^Not a sign-off\. (.*?);} $line -> netlist
        }
    }
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            dict set figures $corner "no figures (signoff sim [expr {$failed ? {failed} : {printed none}}])"
        }
    }
    return [list $figures $rows $failed $output $netlist]
}

# The figures of a printed line that the record shows, in the order of the list.
proc select {bench values} {
    set printed [dict create]
    foreach pair [split $values ,] {
        if {[regexp {^\s*(\w+)=(.*)$} $pair -> name value]} {
            dict set printed $name [string trim $value]
        }
    }
    set result {}
    foreach name [dict get $::shown $bench] {
        lappend result "$name=[expr {[dict exists $printed $name] ? [dict get $printed $name] : {absent}}]"
    }
    return [join $result {, }]
}

proc main {} {
    global root benches macro_corners config
    cd $root
    set all [corners $config]
    set commit [exec git rev-parse --short HEAD]
    set dirty [expr {[exec git status --porcelain --untracked-files=no] ne "" ? " with uncommitted changes" : ""}]
    set lines [list "# Crossings" "" \
        "Each block's shortest bench, run once at every corner of `$config` by `make crossings` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] at commit $commit$dirty. Each section says which blocks were simulated from their schematic and which from their extracted layout. The mismatch bench uses three fixed-seed samples, and the other benches run without mismatch; the cell bench's mismatch set is a row of the configuration, run by CI." ""]
    set misses 0
    foreach {bench block} [concat $benches [list step {whole macro}]] {
        set corners [expr {$bench eq "step" ? $macro_corners : $all}]
        lassign [simulate $bench $corners [expr {$bench eq "mismatch" ? 3 : 0}]] figures rows failed output netlist
        lappend lines "## $bench ($block)" "" "Netlists, as signoff sim printed them: [expr {$netlist eq {} ? {not printed} : $netlist}]. Blocks of the bench that are not named there were simulated from their extracted layout." "" "| Corner | Figures |" "|---|---|"
        dict for {corner values} $figures {
            lappend lines "| $corner | [string map {| /} $values] |"
        }
        lappend lines ""
        foreach row $rows {
            lappend lines "- $row"
            if {[regexp {missed|fail} $row]} {
                incr misses
            }
        }
        if {$failed} {
            incr misses
            lappend lines "- signoff sim failed: [lindex [split [string trim $output] \n] end]"
        }
        lappend lines ""
    }
    set channel [open [file join $root doc crossings.md] w]
    puts $channel [join $lines \n]
    close $channel
    puts "doc/crossings.md written, $misses misses or failures"
}

if {[catch main message]} {
    puts stderr "crossings: $message"
    exit 1
}
