namespace eval transfer {
    namespace export inl dnl largest percentile sfdr spectrum analyse generator gaussian

    # 4-term Blackman-Harris, periodic form
    variable terms {0.35875 0.48829 0.14128 0.01168}

    # Half width of a window lobe in bins. The periodic window is a sum of four
    # cosines, so a coherent tone has no power beyond 3 bins. We exclude the whole
    # main lobe of the continuous window (4 bins) so that a record a little off
    # coherence does not report its own skirt as a spur.
    variable lobe 4

    # Windows, bit-reversal orders and twiddles, by length
    variable windows
    variable orders
    variable twiddles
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

# FFT

# Complex radix-2 FFT in place on two lists, length a power of two.
proc transfer::fft {reVar imVar} {
    upvar 1 $reVar re $imVar im
    variable orders
    variable twiddles
    set count [llength $re]
    if {![info exists orders($count)]} {
        prepare $count
    }

    set order $orders($count)
    set re [lmap index $order {lindex $re $index}]
    set im [lmap index $order {lindex $im $index}]
    lassign $twiddles($count) cosines sines

    set half 1
    while {$half < $count} {
        set span [expr {2 * $half}]
        set stride [expr {$count / $span}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [lindex $cosines [expr {$j * $stride}]]
            set wi [lindex $sines [expr {$j * $stride}]]
            for {set i $j} {$i < $count} {incr i $span} {
                set k [expr {$i + $half}]
                set xr [lindex $re $k]
                set xi [lindex $im $k]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $i]
                set ui [lindex $im $i]
                lset re $k [expr {$ur - $tr}]
                lset im $k [expr {$ui - $ti}]
                lset re $i [expr {$ur + $tr}]
                lset im $i [expr {$ui + $ti}]
            }
        }
        set half $span
    }
    return
}

proc transfer::prepare {count} {
    variable orders
    variable twiddles
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {(1 << $bits) != $count} {
        error "FFT length $count is not a power of two"
    }

    set order {}
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($i >> $b) & 1)}]
        }
        lappend order $reversed
    }
    set orders($count) $order

    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set j 0} {$j < $count / 2} {incr j} {
        lappend cosines [expr {cos(2.0 * $pi * $j / $count)}]
        lappend sines [expr {-sin(2.0 * $pi * $j / $count)}]
    }
    set twiddles($count) [list $cosines $sines]
}

# Power |X[k]|^2 of bins 0 to N/2 of a real record. The even and odd samples go
# through one complex FFT of half the length and are separated afterwards.
proc transfer::powers {samples} {
    set count [llength $samples]
    set half [expr {$count / 2}]
    set re [lmap {even odd} $samples {set even}]
    set im [lmap {even odd} $samples {set odd}]
    fft re im

    set pi [expr {acos(-1.0)}]
    set result {}
    for {set k 0} {$k <= $half} {incr k} {
        set m [expr {$k % $half}]
        set n [expr {($half - $k) % $half}]
        set ar [lindex $re $m]
        set ai [lindex $im $m]
        set br [lindex $re $n]
        set bi [lindex $im $n]

        # even part (Z[k] + Z*[M-k]) / 2, odd part (Z[k] - Z*[M-k]) / 2i
        set er [expr {($ar + $br) / 2.0}]
        set ei [expr {($ai - $bi) / 2.0}]
        set dr [expr {($ai + $bi) / 2.0}]
        set di [expr {-($ar - $br) / 2.0}]
        set angle [expr {-2.0 * $pi * $k / $count}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        set xr [expr {$er + $c * $dr - $s * $di}]
        set xi [expr {$ei + $c * $di + $s * $dr}]
        lappend result [expr {$xr * $xr + $xi * $xi}]
    }
    return $result
}

proc transfer::window {count} {
    variable windows
    variable terms
    if {![info exists windows($count)]} {
        lassign $terms a0 a1 a2 a3
        set pi [expr {acos(-1.0)}]
        set window {}
        for {set n 0} {$n < $count} {incr n} {
            set x [expr {2.0 * $pi * $n / $count}]
            lappend window [expr {$a0 - $a1 * cos($x) + $a2 * cos(2.0 * $x) - $a3 * cos(3.0 * $x)}]
        }
        set windows($count) $window
    }
    return $windows($count)
}

# SPURIOUS-FREE DYNAMIC RANGE

# Tone, largest spur and SFDR of a coherent record. Both are read as single bins,
# which is exact when both lie on a bin. Returns a dict: powers (one-sided, bins
# 0 to N/2), tone_bin, spur_bin, sfdr_dbc.
proc transfer::analyse {samples} {
    variable lobe
    set count [llength $samples]
    if {$count < 1024 || ($count & ($count - 1)) != 0} {
        error "a coherent record needs a power of two of at least 1024 samples, not $count"
    }
    set samples [numbers $samples "record"]
    if {[tcl::mathfunc::max {*}$samples] == [tcl::mathfunc::min {*}$samples]} {
        error "record holds no tone, every sample is equal"
    }

    # One-sided power: every bin but DC and Nyquist also carries its negative frequency
    set half [expr {$count / 2}]
    set powers [powers [lmap x $samples w [window $count] {expr {$x * $w}}]]
    for {set k 1} {$k < $half} {incr k} {
        lset powers $k [expr {2.0 * [lindex $powers $k]}]
    }

    set tone -1
    set peak -1.0
    for {set k [expr {$lobe + 1}]} {$k <= $half} {incr k} {
        if {[lindex $powers $k] > $peak} {
            set peak [lindex $powers $k]
            set tone $k
        }
    }

    # A record whose largest bin is leakage or noise has no tone to refer to. The
    # peak must also top its neighbours, because a tone inside the DC lobe shows
    # only its skirt past the lobe.
    if {[lindex $powers $tone-1] > $peak || ($tone < $half && [lindex $powers $tone+1] > $peak)} {
        error "record holds no tone outside DC, bin $tone is no peak"
    }
    set total 0.0
    set carried 0.0
    for {set k [expr {$lobe + 1}]} {$k <= $half} {incr k} {
        set total [expr {$total + [lindex $powers $k]}]
        if {abs($k - $tone) <= $lobe} {
            set carried [expr {$carried + [lindex $powers $k]}]
        }
    }
    if {$carried <= 0.5 * $total} {
        error "record holds no tone outside DC, bin $tone carries under half of the power"
    }

    set spur -1
    set largest -1.0
    for {set k [expr {$lobe + 1}]} {$k <= $half} {incr k} {
        if {abs($k - $tone) > $lobe && [lindex $powers $k] > $largest} {
            set largest [lindex $powers $k]
            set spur $k
        }
    }
    if {$largest <= 0.0} {
        error "record holds no spur, so its SFDR is unbounded"
    }
    return [dict create powers $powers tone_bin $tone spur_bin $spur \
        sfdr_dbc [expr {10.0 * log10($peak / $largest)}]]
}

proc transfer::sfdr {samples} {
    dict get [analyse $samples] sfdr_dbc
}

# Power of bins 0 to N/2 in dB relative to the tone. Empty bins read -300 dB.
proc transfer::spectrum {samples} {
    set result [analyse $samples]
    set peak [lindex [dict get $result powers] [dict get $result tone_bin]]
    lmap power [dict get $result powers] {
        expr {10.0 * log10(max($power / $peak, 1e-30))}
    }
}

# GAUSSIAN SOURCE
# Integer arithmetic is exact in Tcl, so the stream is the same on every
# version: splitmix64 turns the seed into a state, xorshift64* steps it, and
# Box-Muller turns pairs of 53-bit uniforms into deviates. The state is a list
# of the 64-bit word and the spare deviate of the last pair, if any.

proc transfer::generator {seed} {
    if {![string is entier -strict $seed] || $seed < 0 || $seed >= 2**64} {
        error "seed '$seed' is not an integer from 0 to 2^64 - 1"
    }
    set mask 0xFFFFFFFFFFFFFFFF
    set z [expr {($seed + 0x9E3779B97F4A7C15) & $mask}]
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    set z [expr {$z ^ ($z >> 31)}]

    # xorshift never leaves a zero state
    if {$z == 0} {
        set z 1
    }
    return [list $z {}]
}

# Next 64-bit output of the stream.
proc transfer::next {stateVar} {
    upvar 1 $stateVar state
    if {[llength $state] != 2 || ![string is entier -strict [lindex $state 0]]
            || [lindex $state 0] <= 0 || [lindex $state 0] >= 2**64} {
        error "'$state' is not a generator state"
    }
    set mask 0xFFFFFFFFFFFFFFFF
    set x [lindex $state 0]
    set x [expr {$x ^ ($x >> 12)}]
    set x [expr {$x ^ (($x << 25) & $mask)}]
    set x [expr {$x ^ ($x >> 27)}]
    lset state 0 $x
    return [expr {($x * 0x2545F4914F6CDD1D) & $mask}]
}

proc transfer::gaussian {stateVar} {
    upvar 1 $stateVar state
    set spare [lindex $state 1]
    if {$spare ne ""} {
        if {![string is double -strict $spare]} {
            error "'$state' is not a generator state"
        }
        lset state 1 {}
        return $spare
    }

    # u1 in (0, 1] keeps the logarithm finite
    set u1 [expr {(([next state] >> 11) + 1) * 2.0**-53}]
    set u2 [expr {([next state] >> 11) * 2.0**-53}]
    set radius [expr {sqrt(-2.0 * log($u1))}]
    set angle [expr {2.0 * acos(-1.0) * $u2}]
    lset state 1 [expr {$radius * sin($angle)}]
    return [expr {$radius * cos($angle)}]
}
