# Minimal GDSII stream writer for rule test layouts: one cell of rectangles,
# 1 nm database unit, coordinates given in um.

namespace eval gds {}

proc gds::record {type payload} {
    return [binary format S [expr {[string length $payload] + 4}]][binary format S $type]$payload
}

proc gds::text {type value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return [record $type $value]
}

# Excess-64 base-16 real with a 56-bit mantissa
proc gds::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16.0} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($value * 2.0 ** 56))}]
    set word [expr {(($sign | ($exponent + 64)) << 56) | $mantissa}]
    return [binary format W $word]
}

proc gds::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

# Each rectangle: {layer datatype x1 y1 x2 y2}
proc gds::write {path cell rectangles} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [record 0x0002 [binary format S 600]]
    append data [record 0x0102 $stamp]
    append data [text 0x0206 rules_test]
    append data [record 0x0305 [real8 1e-3][real8 1e-9]]
    append data [record 0x0502 $stamp]
    append data [text 0x0606 $cell]
    foreach rectangle $rectangles {
        lassign $rectangle layer datatype x1 y1 x2 y2
        lassign [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]] x1 y1 x2 y2
        append data [record 0x0800 ""]
        append data [record 0x0D02 [binary format S $layer]]
        append data [record 0x0E02 [binary format S $datatype]]
        append data [record 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [record 0x1100 ""]
    }
    append data [record 0x0700 ""]
    append data [record 0x0400 ""]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}
