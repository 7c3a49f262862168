#!/usr/bin/env tclsh
# Largest gate-to-source, gate-to-drain and drain-to-source voltage of every hv MOS in
# the watched blocks of the oxide deck, at the corner that signoff gives:
# tclsh tools/oxide.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here run_deck.tcl]

namespace eval oxide {
    variable models {sg13_hv_nmos sg13_hv_pmos}
    variable rating 3.3   ;# the kit's stated V_GS and V_DS maximum
    # Instance of the deck and the figure that its devices give
    variable watched {xbias bias xdriver clock xcell0 cell xrail rail}
}

# NETLISTS

# Lines of a SPICE text with continuations joined and comments dropped.
proc oxide::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {;.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation line with nothing before it: $line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Subcircuits of a text, as a dict from lower-case name to {ports body}, and the
# top-level lines under the key {}.
proc oxide::subcircuits {text} {
    set result [dict create {} {{} {}}]
    set current {}
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "subcircuit $current holds another: $line"
                }
                set current [lindex $words 1]
                set ports [lsearch -all -inline -not -regexp [lrange $words 2 end] {=|^params:$}]
                dict set result $current [list $ports {}]
            }
            .ends {
                if {$current eq ""} {
                    error ".ends outside a subcircuit"
                }
                set current {}
            }
            default {
                lassign [dict get $result $current] ports body
                lappend body $words
                dict set result $current [list $ports $body]
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $result
}

# Nodes and model of an x line: {nodes model}.
proc oxide::instance {words} {
    set names [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
    if {[llength $names] < 2} {
        error "instance [lindex $words 0] has no nodes"
    }
    return [list [lrange $names 0 end-1] [lindex $names end]]
}

# The hv MOS devices below one instance, each as {path model drain gate source},
# with every node named as ngspice names it in the deck.
proc oxide::devices {subcircuits path nodes model} {
    variable models
    if {![dict exists $subcircuits $model]} {
        error "no subcircuit $model for $path"
    }
    lassign [dict get $subcircuits $model] ports body
    if {[llength $ports] != [llength $nodes]} {
        error "$path connects [llength $nodes] nodes to $model of [llength $ports] ports"
    }
    set map [dict create 0 0]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set result {}
    foreach words $body {
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        lassign [instance $words] inner child
        set inner [lmap node $inner {
            if {[dict exists $map $node]} {dict get $map $node} else {string cat $path . $node}
        }]
        set name $path.[lindex $words 0]
        if {$child in $models} {
            if {[llength $inner] != 4} {
                error "$name has [llength $inner] nodes, not drain, gate, source and bulk"
            }
            lassign $inner drain gate source
            lappend result [list $name $child $drain $gate $source]
        } elseif {[dict exists $subcircuits $child]} {
            lappend result {*}[devices $subcircuits $name $inner $child]
        }
    }
    return $result
}

# The watched instances of a deck and their devices, as a dict from instance to its
# device list. Every watched instance that the deck holds must hold a device.
proc oxide::watched_devices {subcircuits} {
    variable watched
    lassign [dict get $subcircuits {}] ports top
    set result [dict create]
    foreach words $top {
        set name [lindex $words 0]
        if {![dict exists $watched $name]} {
            continue
        }
        lassign [instance $words] nodes model
        set found [devices $subcircuits $name $nodes $model]
        if {![llength $found]} {
            error "instance $name holds no hv MOS"
        }
        dict set result $name $found
    }
    if {![dict size $result]} {
        error "the deck holds none of the watched instances [dict keys $watched]"
    }
    return $result
}

proc oxide::nodes {devices} {
    set nodes {}
    foreach device $devices {
        foreach node [lrange $device 2 4] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# STRESS

proc oxide::voltages {record node} {
    if {$node eq "0"} {
        return [lrepeat [llength [measure::column $record time]] 0.0]
    }
    return [measure::column $record v($node)]
}

# Largest |Vgs|, |Vgd| and |Vds| of each device over the record: {path model gs gd ds}.
proc oxide::stress {record devices} {
    set result {}
    foreach device $devices {
        lassign $device path model drain gate source
        set gs 0.0
        set gd 0.0
        set ds 0.0
        foreach d [voltages $record $drain] g [voltages $record $gate] s [voltages $record $source] {
            set gs [expr {max($gs, abs($g - $s))}]
            set gd [expr {max($gd, abs($g - $d))}]
            set ds [expr {max($ds, abs($d - $s))}]
        }
        lappend result [list $path $model $gs $gd $ds]
    }
    return $result
}

# Figures of the watched blocks, as a dict.
proc oxide::figures {record watched_devices} {
    variable watched
    variable rating
    set figures [dict create]
    set all {}
    dict for {name devices} $watched_devices {
        set stresses [stress $record $devices]
        lappend all {*}$stresses
        set worst 0.0
        foreach entry $stresses {
            set worst [expr {max($worst, [lindex $entry 2], [lindex $entry 3])}]
        }
        dict set figures oxide_[dict get $watched $name]_v $worst
    }
    set gs 0.0
    set gd 0.0
    set ds 0.0
    set over 0
    foreach entry $all {
        lassign $entry path model entry_gs entry_gd entry_ds
        set gs [expr {max($gs, $entry_gs)}]
        set gd [expr {max($gd, $entry_gd)}]
        set ds [expr {max($ds, $entry_ds)}]
        if {$entry_ds > $rating} {
            incr over
        }
    }
    dict set figures oxide_stress_v [expr {max($gs, $gd)}]
    dict set figures oxide_gs_v $gs
    dict set figures oxide_gd_v $gd
    dict set figures oxide_ds_v $ds
    dict set figures oxide_ds_over $over
    dict set figures oxide_devices [llength $all]
    return [list $figures $all]
}

# A table of every device, worst first, for the datasheet.
proc oxide::write_table {path stresses} {
    set channel [open $path w]
    puts $channel [format "%-40s %-13s %8s %8s %8s" device model vgs_max vgd_max vds_max]
    foreach entry [lsort -decreasing -command {apply {{a b} {
        expr {max([lindex $a 2], [lindex $a 3]) < max([lindex $b 2], [lindex $b 3]) ? -1 :
              max([lindex $a 2], [lindex $a 3]) > max([lindex $b 2], [lindex $b 3]) ? 1 : 0}
    }}} $stresses] {
        lassign $entry device model gs gd ds
        puts $channel [format "%-40s %-13s %8.4f %8.4f %8.4f" $device $model $gs $gd $ds]
    }
    close $channel
}

proc oxide::main {} {
    global root
    set template [deck::expand [deck::slurp [file join $root benches oxide.sp]]]
    set netlist [deck::slurp [deck::environment SIGNOFF_NETLIST]]
    set watched_devices [watched_devices [subcircuits "$netlist\n$template"]]
    set nodes {}
    dict for {name devices} $watched_devices {
        foreach node [nodes $devices] {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set vectors [join [lmap node $nodes {string cat v( $node )}]]
    set record [deck::run oxide [list \
        {.save @nodes} ".save $vectors" \
        {wrdata oxide.txt @nodes} "wrdata oxide.txt $vectors"]]
    lassign [figures [measure::read_record $record] $watched_devices] figures stresses
    write_table [file join [deck::environment SIGNOFF_DIR] oxide_devices.txt] $stresses
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    if {[catch oxide::main message]} {
        puts stderr "oxide: $message"
        exit 1
    }
}
