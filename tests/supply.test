package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools supply.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

proc planted {formula} {
    set currents {}
    for {set k 0} {$k < 255} {incr k} {
        lappend currents [expr $formula]
    }
    return $currents
}

# GRADIENTS IN CODE ORDER
# Linear, I_k = 1 + g (k - 127) for k = 0 to 254. The currents average to 1, so
# the endpoint LSB is 1 and code c sits at c + g c (c - 255) / 2. The error
# is deepest at c = 127 and 128, where it is g 127 128 / 2 = 8128 g in size.

test linear-gradient {a linear gradient of 1e-5 a code gives 0.08128 LSB} -body {
    supply::inl_lsb [planted {1.0 + 1e-5 * ($k - 127)}]
} -match near -result {0.08128 1e-9}

test linear-sign {a falling gradient gives the same size} -body {
    supply::inl_lsb [planted {1.0 - 1e-5 * ($k - 127)}]
} -match near -result {0.08128 1e-9}

# Quadratic, I_k = 1 + q k^2. With N = 255 and K = (N - 1)(2N - 1) = 129286,
# code c sits at c + q (c - 1) c (2c - 1) / 6, the endpoint LSB is
# 1 + q K / 6, and the error at code c is q c (K - (c - 1)(2c - 1)) / 6 over
# that LSB. It is deepest where 6c^2 - 6c + 1 = K, near c = 147.3, and of the
# two codes beside it c = 147 is the deeper, with 147 (129286 - 146 293) =
# 12716676.

set q 6e-8
set bowl [expr {$q * 12716676 / 6.0 / (1.0 + $q * 129286 / 6.0)}]

test quadratic-gradient {a bowl of 6e-8 a code squared gives 0.127003 LSB} -body {
    supply::inl_lsb [planted "1.0 + $q * \$k * \$k"]
} -match near -result [list $bowl 1e-12]

test quadratic-value {the closed form itself} -body {
    set bowl
} -match near -result {0.1270026 1e-7}

test uniform-currents {equal units give no INL} -body {
    supply::inl_lsb [planted {2.75e-6}]
} -match near -result {0.0 1e-12}

test scale-free {the INL does not depend on the unit current} -body {
    supply::inl_lsb [planted {2.75e-6 * (1.0 + 1e-5 * ($k - 127))}]
} -match near -result {0.08128 1e-9}

# SUPPLY RATIO

test ratio-low {units 0.2 % below the replica read -0.2 %} -body {
    supply::ratio_pct [planted {2.75e-6 * 0.998}] 2.75e-6
} -match near -result {-0.2 1e-9}

# 127 odd units at 2.76 uA and 128 even ones at 2.74 uA average 0.01 / 255 uA
# below 2.75 uA, which is -100 0.01 / (255 2.75) = -0.0014260 %.
test ratio-mean {the ratio takes the mean of the units} -body {
    supply::ratio_pct [planted {$k % 2 ? 2.76e-6 : 2.74e-6}] 2.75e-6
} -match near -result {-0.0014260 1e-7}

# CHECKS

test short-list {254 currents fail} -body {
    supply::inl_lsb [lrange [planted {1.0}] 1 end]
} -returnCodes error -result {254 unit currents, not 255}

test negative-current {a negative unit current fails} -body {
    supply::ratio_pct [lreplace [planted {1.0}] 3 3 -1.0] 1.0
} -returnCodes error -result {unit current '-1.0' is not a positive number}

test missing-replica {a replica current of zero fails} -body {
    supply::ratio_pct [planted {1.0}] 0.0
} -returnCodes error -result {replica current '0.0' is not a positive number}

test missing-record {a folder without the record fails} -body {
    supply::main [list [file join [temporaryDirectory] no_such_run]]
} -returnCodes error -match glob -result {record * is missing}

test two-replicas {a record with two replica currents fails} -setup {
    set lines [list "unit drain_a replica_a"]
    for {set k 0} {$k < 255} {incr k} {
        lappend lines "$k 2.75e-06 [expr {$k ? 2.75e-06 : 2.76e-06}]"
    }
    set folder [file join [temporaryDirectory] supply_two]
    file mkdir $folder
    set channel [open [file join $folder supply_currents.txt] w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    supply::main [list $folder]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {record holds 2 different replica currents, not one}

test figures {a record prints both figures} -setup {
    set lines [list "unit drain_a replica_a"]
    for {set k 0} {$k < 255} {incr k} {
        lappend lines "$k [expr {2.75e-6 * 0.999 * (1.0 + 1e-5 * ($k - 127))}] 2.75e-06"
    }
    set folder [file join [temporaryDirectory] supply_figures]
    file mkdir $folder
    set channel [open [file join $folder supply_currents.txt] w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    supply::main [list $folder]
} -cleanup {
    file delete -force $folder
} -output "ratio_pct = -0.1\ninl_lsb = 0.08128\n"

cleanupTests
