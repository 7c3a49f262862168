package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
set cases [file join $root tests cases flow]

proc case {name} {
    flowreport::read_text [file join $::cases $name]
}

# ROUTING

test route-last {the last iteration's count is taken, not the first or the largest} -body {
    flowreport::route_violations [case route.log]
} -result 3

test antenna-last {the antenna check after the last routing counts} -body {
    flowreport::antenna_violations [case route.log]
} -result 2

test route-unfinished {a log that never gives a count fails} -body {
    flowreport::route_violations [case route_unfinished.log]
} -returnCodes error -match glob -result {*no detailed-routing*}

test report-missing {a missing report fails} -body {
    case no_such_report.rpt
} -returnCodes error -match glob -result {*missing report*}

# FINAL REPORT

test final-counts {each count is read from its own line} -body {
    flowreport::final_counts [case finish.rpt]
} -result {max_slew 2 max_fanout 0 max_cap 1 setup 7 hold 4}

test final-setup-negative {a negative worst slack keeps its sign} -body {
    flowreport::final_setup_slack [case finish.rpt]
} -result -0.05

test final-garbled {a slack given twice fails} -body {
    flowreport::final_setup_slack [case finish_garbled.rpt]
} -returnCodes error -match glob -result {*expected one worst setup slack line, found 2*}

test final-missing-count {a missing hold count fails} -body {
    flowreport::final_counts [case finish_garbled.rpt]
} -returnCodes error -match glob -result {*one hold violation count line, found 0*}

# CORNER SLACK

test corner-values {each corner keeps its own figures} -body {
    set slack [flowreport::corner_slack [case corner_slow_worse.rpt] {slow fast}]
    list [dict get $slack slow setup] [dict get $slack slow hold] [dict get $slack fast setup] [dict get $slack fast hold]
} -result {47.0178 -0.0520 48.7807 0.1254}

test corner-worst-slow {the worse corner is picked when it is slow} -body {
    set slack [flowreport::corner_slack [case corner_slow_worse.rpt] {slow fast}]
    list [flowreport::worst_slack $slack setup] [flowreport::worst_slack $slack hold]
} -result {47.0178 -0.0520}

test corner-worst-fast {the worse corner is picked when it is fast} -body {
    set slack [flowreport::corner_slack [case corner_fast_worse.rpt] {slow fast}]
    list [flowreport::worst_slack $slack setup] [flowreport::worst_slack $slack hold]
} -result {47.1000 -0.0520}

test corner-garbled {a slack that is no number fails} -body {
    flowreport::corner_slack [case corner_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {*not a number*}

test corner-missing {a corner without its hold slack fails} -body {
    flowreport::corner_slack [case corner_missing.rpt] {slow fast}
} -returnCodes error -match glob -result {*no hold slack for corner fast*}

test corner-untimed {the slack of an untimed design fails} -body {
    flowreport::corner_slack [case corner_untimed.rpt] {slow fast}
} -returnCodes error -match glob -result {*no path was timed*}

test corner-unknown {a corner that the flow was not given fails} -body {
    flowreport::corner_slack [case corner_unknown.rpt] {slow fast}
} -returnCodes error -match glob -result {*unknown corner 'typical'*}

# LAYOUT RULES

test layout-counts {rule items and density items are counted apart} -body {
    flowreport::layout_violations [case layout.lyrdb]
} -result {rules 2 density 3}

test layout-clean {a report without items counts none} -body {
    flowreport::layout_violations [case layout_clean.lyrdb]
} -result {rules 0 density 0}

test layout-truncated {a cut-off report fails} -body {
    flowreport::layout_violations [case layout_truncated.lyrdb]
} -returnCodes error -match glob -result {*not a KLayout report database*}

# The kit deck's fifteen density and coverage rules, and rules of the same
# layers that are not about density.
test density-rules {only the density and coverage rules are set apart} -body {
    set density {}
    foreach rule {AFil.g/g1 AFil.g2/g3 GFil.g M1.j/k M2.j/k M3.j/k M4.j/k M5.j/k
            M1Fil.h/k M2Fil.h/k M3Fil.h/k M4Fil.h/k M5Fil.h/k TM1.c/d TM2.c/d
            Act.a Gat.a M1.b M5.e TM1.a TM2.b LBE.i M1.j} {
        lappend density [flowreport::density_rule $rule]
    }
    set density
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0}

# POWER

test power-total {the total is read from the Total line, in watts} -body {
    format %.6e [flowreport::total_power [case power.rpt]]
} -result 2.426527e-05

test power-truncated {a report without its Total line fails} -body {
    flowreport::total_power [case power_truncated.rpt]
} -returnCodes error -match glob -result {*one Total line*found 0*}

test power-unbalanced {a total that is not the sum of its parts fails} -body {
    flowreport::total_power [case power_unbalanced.rpt]
} -returnCodes error -match glob -result {*not the sum*}

test power-annotation {annotated and unannotated pin counts} -body {
    flowreport::annotation [case power.rpt]
} -result {vcd 2861 unannotated 12}

test power-annotation-missing {a report without the unannotated count fails} -body {
    flowreport::annotation [case power_unannotated_missing.rpt]
} -returnCodes error -match glob -result {*unannotated pin*}

# CELL MODELS

test models-zero-delay {specify blocks go and each delayed input follows its pin} -body {
    set text [flowreport::zero_delay_models [case cell_models.v]]
    list [regexp {specify|setuphold} $text] [regexp -all -line {^\s*assign (delayed_\w+) = (\w+);$} $text]
} -result {0 3}

test models-zero-delay-pins {delayed_RESET_B follows RESET_B} -body {
    regexp -line {^\s*assign delayed_RESET_B = RESET_B;$} [flowreport::zero_delay_models [case cell_models.v]]
} -result 1

test models-truncated {models that end inside a specify block fail} -body {
    flowreport::zero_delay_models [case cell_models_truncated.v]
} -returnCodes error -match glob -result {*inside a specify block*}

cleanupTests
