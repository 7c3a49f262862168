namespace eval transfer {
    namespace export inl dnl largest percentile
}

# INPUT CHECKS

proc transfer::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$what holds '$value', not a number"
        }
    }
    return [lmap value $values {expr {double($value)}}]
}

# STATIC TRANSFER

# Endpoint LSB of a transfer curve, checked.
proc transfer::lsb {values} {
    if {[llength $values] < 3} {
        error "a transfer curve needs at least 3 codes, not [llength $values]"
    }
    set values [numbers $values "transfer curve"]
    set lsb [expr {([lindex $values end] - [lindex $values 0]) / ([llength $values] - 1)}]
    if {$lsb == 0.0} {
        error "transfer curve has no span between its end codes"
    }
    return $lsb
}

# Error of each code in LSB against the line through the end codes.
proc transfer::inl {values} {
    set lsb [lsb $values]
    set first [lindex $values 0]
    set code 0
    lmap value $values {
        set error [expr {($value - $first) / $lsb - $code}]
        incr code
        set error
    }
}

# Each step in LSB minus one.
proc transfer::dnl {values} {
    set lsb [lsb $values]
    lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {
        expr {($high - $low) / $lsb - 1.0}
    }
}

proc transfer::largest {values} {
    if {[llength $values] == 0} {
        error "largest of no values"
    }
    set result 0.0
    foreach value [numbers $values "list"] {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

# Linear interpolation between order statistics at rank p/100 (n - 1).
proc transfer::percentile {values p} {
    if {[llength $values] == 0} {
        error "percentile of no values"
    }
    set sorted [lsort -real [numbers $values "list"]]
    if {![string is double -strict $p] || !($p >= 0.0 && $p <= 100.0)} {
        error "percentile '$p' lies outside 0 to 100"
    }
    set rank [expr {$p / 100.0 * ([llength $sorted] - 1)}]
    set low [expr {int(floor($rank))}]
    set high [expr {min($low + 1, [llength $sorted] - 1)}]
    set fraction [expr {$rank - $low}]
    return [expr {[lindex $sorted $low] + $fraction * ([lindex $sorted $high] - [lindex $sorted $low])}]
}
