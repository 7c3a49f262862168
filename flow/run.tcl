set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

# TOOLS
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set"
}
set makefile [file join $env(FLOW_HOME) Makefile]
if {![file isfile $makefile]} {
    fail "no flow Makefile at $makefile"
}
foreach tool {make openroad yosys klayout iverilog vvp sta} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

# FLOW
# Two threads, because CI runs other benches beside the flow. Earlier
# results are removed first, so that make redoes every step and no stale
# report is read. A calling make's job flags are kept out of the flow.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
set log [file join $work flow.log]
set command [list make -f $makefile DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2 finish drc]
if {[catch {exec {*}$command >& $log}]} {
    fail "the flow failed, see $log"
}

# REPORTS
set design ihp-sg13g2/decoder/base
set logs [file join $work logs $design]
set reports [file join $work reports $design]
set corners {slow fast}

# violations counts the detailed router's last count, the antenna check
# after routing, the final report's slew, capacitance, fanout, setup and
# hold violations, and the layout rules of the flow's KLayout deck on the
# final GDS except the chip-level density rules (printed apart below).
if {[catch {
    set route [flowreport::read_text [file join $logs 5_2_route.log]]
    set final [flowreport::read_text [file join $reports 6_finish.rpt]]
    set layout [flowreport::layout_violations [flowreport::read_text [file join $reports 6_drc.lyrdb]]]
    set counts [flowreport::final_counts $final]
    set violations [expr {[flowreport::route_violations $route] + [flowreport::antenna_violations $route]
        + [tcl::mathop::+ {*}[dict values $counts]] + [dict get $layout rules]}]

    set slack [flowreport::corner_slack [flowreport::read_text [file join $reports 6_corner_slack.rpt]] $corners]
    set setup [flowreport::worst_slack $slack setup]
    set hold [flowreport::worst_slack $slack hold]

    # The final report gives the worst setup slack to 10 ps.
    set reported [flowreport::final_setup_slack $final]
    if {abs($setup - $reported) > 0.006} {
        error "worst setup slack $setup ns differs from the final report's $reported ns"
    }
} message]} {
    fail $message
}

# POWER
# The routed netlist runs a testbench in Icarus with the kit's cell models at zero delay,
# so every net's toggles are counted and glitches are not. OpenSTA weighs that activity
# with the typical library and the routed parasitics. The sine testbench runs one period
# of the sine bench's codes, and the pd testbench holds pd high with the clock running.
set results [file join $work results $design]
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set netlist [file join $results 6_final.v]

proc activity_power {name} {
    global root work results platform netlist
    set bench ${name}_activity
    set previous [pwd]
    cd $work
    set failed [catch {
        exec iverilog -g2012 -o $bench.vvp -s ${bench}_tb \
            [file join $root flow ${bench}_tb.sv] $netlist cell_models.v >& $bench.log
        exec vvp -n $bench.vvp >>& $bench.log
    } message]
    cd $previous
    if {$failed} {
        error "the $name activity run failed: $message (see [file join $work $bench.log])"
    }
    flowreport::read_text [file join $work $bench.vcd]

    set script [file join $work ${name}_power.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty [file join $platform lib sg13g2_stdcell_typ_1p20V_25C.lib]" \
        "read_verilog $netlist" \
        "link_design decoder" \
        "read_sdc [file join $results 6_final.sdc]" \
        "read_spef [file join $results 6_final.spef]" \
        "read_vcd -scope ${bench}_tb/dut [file join $work $bench.vcd]" \
        "report_activity_annotation" \
        "report_power -digits 6"] \n]
    close $channel
    set power_log [file join $work ${name}_power.log]
    if {[catch {exec sta -no_init -exit $script >& $power_log}]} {
        error "OpenSTA failed, see $power_log"
    }
    set power_text [flowreport::read_text $power_log]
    if {[regexp -line {^Error:.*$} $power_text line]} {
        error "OpenSTA: $line"
    }
    set annotation [flowreport::annotation $power_text]
    if {[dict get $annotation vcd] == 0 || [dict get $annotation unannotated] > [dict get $annotation vcd] / 10} {
        error "the $name activity record annotates [dict get $annotation vcd] pins and leaves [dict get $annotation unannotated]"
    }
    return [flowreport::total_power $power_text]
}

if {[catch {
    source [file join $root benches schedule.tcl]
    set channel [open [file join $work sine_codes.mem] w]
    foreach code [schedule::sine_codes] {
        puts $channel [format %02x $code]
    }
    close $channel

    set channel [open [file join $work cell_models.v] w]
    puts $channel [flowreport::zero_delay_models [flowreport::read_text [file join $platform verilog sg13g2_stdcell.v]]]
    close $channel

    flowreport::read_text $netlist
    set power [activity_power sine]
    set pd_power [activity_power pd]
} message]} {
    fail $message
}

foreach corner $corners {
    puts stderr [format "flow bench: %s corner, setup slack %.4f ns, hold slack %.4f ns" $corner \
        [dict get $slack $corner setup] [dict get $slack $corner hold]]
}
# Chip-level density and coverage items of the layout report, met by the fill of the
# chip around the macro, are printed apart and gate nothing.
puts "density_items = [dict get $layout density]"

puts "violations = $violations"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "power_uw = %.4f" [expr {$power * 1e6}]]
puts [format "pd_power_uw = %.4f" [expr {$pd_power * 1e6}]]
