namespace eval netlist {
    namespace export names wrapped write
}

proc netlist::names {prefix count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result $prefix$i
    }
    return $result
}

# Breaks a long node list into SPICE continuation lines.
proc netlist::wrapped {words} {
    set lines {}
    set line {}
    foreach word $words {
        if {[string length "$line $word"] > 100} {
            lappend lines $line
            set line {}
        }
        append line " $word"
    }
    lappend lines $line
    return [join $lines "\n+"]
}

proc netlist::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
