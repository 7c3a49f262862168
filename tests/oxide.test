package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools oxide.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# A block with an inverter and a nested pair, a deck that watches it as xcell0, and
# an unwatched instance of the same block.
set netlist {
.subckt pair a b top vss
xup a b top top sg13_hv_pmos w=1u l=1u
xdown a b vss vss sg13_hv_nmos w=1u
+ l=1u ; continued
.ends pair
.subckt block in out top vss
xinv_p out in top top sg13_hv_pmos w=1u l=0.5u
xinv_n out in vss vss sg13_hv_nmos w=1u l=0.5u
xlogic out in vss vss sg13_lv_nmos w=1u l=0.13u
xinner mid out top vss pair
rload mid vss 1k
.ends block
}
set deck {
* title
xcell0 a y avdd 0 block
xcell1 a z avdd 0 block
}

proc record {columns} {
    set record [dict create]
    dict for {name values} $columns {
        dict set record $name $values
    }
    return $record
}

test devices-hierarchy {nested devices take their parents' nets and dotted names} -body {
    dict get [oxide::watched_devices [oxide::subcircuits "$netlist\n$deck"]] xcell0
} -result {{xcell0.xinv_p sg13_hv_pmos y a avdd} {xcell0.xinv_n sg13_hv_nmos y a 0} {xcell0.xinner.xup sg13_hv_pmos xcell0.mid y avdd} {xcell0.xinner.xdown sg13_hv_nmos xcell0.mid y 0}}

test devices-unwatched {an instance that is not watched is left out} -body {
    dict keys [oxide::watched_devices [oxide::subcircuits "$netlist\n$deck"]]
} -result xcell0

test devices-none {a deck without a watched instance fails} -body {
    oxide::watched_devices [oxide::subcircuits "$netlist\nxother a y avdd 0 block\n"]
} -returnCodes error -match glob -result {*none of the watched*}

test devices-missing-block {a watched instance of an unknown block fails} -body {
    oxide::watched_devices [oxide::subcircuits "xcell0 a y avdd 0 other\n"]
} -returnCodes error -match glob -result {no subcircuit other*}

test devices-port-count {a watched instance with too few nodes fails} -body {
    oxide::watched_devices [oxide::subcircuits "$netlist\nxcell0 a y avdd block\n"]
} -returnCodes error -match glob -result {*3 nodes to block of 4 ports}

test devices-short {an hv device with three nodes fails} -body {
    oxide::watched_devices [oxide::subcircuits ".subckt block in out\nxbad out in 0 sg13_hv_nmos w=1u\n.ends\nxcell0 a y block\n"]
} -returnCodes error -match glob -result {*3 nodes, not drain*}

test subcircuits-unclosed {a subcircuit without .ends fails} -body {
    oxide::subcircuits ".subckt block in out\nxinv out in 0 0 sg13_hv_nmos\n"
} -returnCodes error -match glob -result {*has no .ends}

# STRESS
# Gate 3.6 V with the source at 0 and the drain at 0.2 V: Vgs 3.6, Vgd 3.4, Vds 0.2.
# The second device sees a gate 1 V below its source and 3.5 V below its drain.
set devices {{first sg13_hv_nmos d g 0} {second sg13_hv_pmos d2 g2 s2}}
set signals [record {
    time {0 1e-9 2e-9}
    v(d) {0.1 0.2 0.0}
    v(g) {0.0 3.6 1.0}
    v(d2) {3.0 3.5 0.0}
    v(g2) {0.5 0.0 2.0}
    v(s2) {1.0 1.0 1.0}
}]

test stress-first {gate to source of a device with its source at ground} -body {
    lindex [oxide::stress $signals $devices] 0 2
} -match near -result {3.6 1e-12}

test stress-values {each device's three maxima} -body {
    lmap entry [oxide::stress $signals $devices] {
        lmap value [lrange $entry 2 end] {format %.3f $value}
    }
} -result {{3.600 3.400 0.200} {1.000 3.500 2.500}}

test figures-worst {the worst of gate to source and gate to drain over every device} -body {
    lassign [oxide::figures $signals [dict create xcell0 $devices]] figures
    list [dict get $figures oxide_stress_v] [dict get $figures oxide_gs_v] [dict get $figures oxide_gd_v] [dict get $figures oxide_cell_v] [dict get $figures oxide_devices]
} -result {3.6 3.6 3.5 3.6 2}

test figures-order {the same devices in the other order give the same worst} -body {
    lassign [oxide::figures $signals [dict create xcell0 [lreverse $devices]]] figures
    dict get $figures oxide_stress_v
} -result 3.6

test figures-blocks {each watched block has its own figure} -body {
    lassign [oxide::figures $signals [dict create xcell0 [lrange $devices 0 0] xbias [lrange $devices 1 1]]] figures
    list [dict get $figures oxide_cell_v] [dict get $figures oxide_bias_v] [dict get $figures oxide_ds_over]
} -result {3.6 3.5 0}

test stress-missing-node {a node missing from the record fails} -body {
    oxide::stress $signals {{third sg13_hv_nmos d nowhere 0}}
} -returnCodes error -match glob -result {record has no vector v(nowhere)*}

cleanupTests
