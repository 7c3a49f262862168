#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set required {lub_areas lub_far_areas lub_untied_areas lub_worst_um wide_space_violations}

proc fail {message} {
    puts stderr "rules: $message"
    exit 1
}

# ARGUMENTS
set layers ""
if {[lindex $argv 0] eq "-layers"} {
    set layers [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh layout/rules.tcl ?-layers FILE? LAYOUT.gds ?CELL?"
}
lassign $argv layout cell
if {$layers eq ""} {
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the kit's layer map cannot be found"
    }
    set layers [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
}
if {![file isfile $layout]} {
    fail "layout $layout is missing"
}
if {[file size $layout] == 0} {
    fail "layout $layout is empty"
}
if {![file isfile $layers]} {
    fail "layer map $layers is missing"
}

# SIGNOFF NETLIST
# Under signoff the netlist handed to the bench must define the cell that is
# measured, so that the figures stand for the circuit being judged.
if {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
    if {![regexp {^\w+$} $cell]} {
        fail "cell \"$cell\" is no plain name, so the layout cannot be matched with $env(SIGNOFF_NETLIST)"
    }
    if {[catch {open $env(SIGNOFF_NETLIST)} channel]} {
        fail "netlist $env(SIGNOFF_NETLIST) cannot be read"
    }
    set netlist [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $netlist]} {
        fail "netlist $env(SIGNOFF_NETLIST) defines no subcircuit $cell"
    }
}

# MEASUREMENT
# KLayout's output is held back until it has exited cleanly, so a run that
# stops half way prints no figure.
set command [list klayout -b -r [file join $here rules.drc] \
    -rd gds=[file normalize $layout] -rd top=$cell -rd layers=[file normalize $layers]]
if {[catch {exec {*}$command 2>@1} output]} {
    fail "KLayout failed on $layout:\n$output"
}

set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^figure ([a-z0-9_]+) = ([-0-9.eE+]+)$} $line -> name value]} {
        if {![string is double -strict $value]} {
            fail "figure $name is no number: $value"
        }
        dict set figures $name $value
    }
}
foreach name $required {
    if {![dict exists $figures $name]} {
        fail "KLayout printed no $name:\n$output"
    }
}
dict for {name value} $figures {
    puts "$name = $value"
}
