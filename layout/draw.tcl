source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tcl

scalegrid 1 2
units microns
drc off
crashbackups stop

# SHAPES
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Via1 and Via2 cuts are 0.19 um. The metal around a cut reaches 0.055 um past
# it along that metal's direction (the endcap rules) and 0.01 um across it.
proc via {kind x y lower upper} {
    switch $kind {
        via1 {set metals {metal1 metal2}}
        via2 {set metals {metal2 metal3}}
    }
    foreach metal $metals along [list $lower $upper] {
        if {$along eq "x"} {
            lassign {0.15 0.105} half_x half_y
        } else {
            lassign {0.105 0.15} half_x half_y
        }
        rect $metal [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 between a Via1 and a Via2 must cover 0.144 um2, so a stack gets a pad.
proc stack {x y along} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y $along y
    via via2 $x $y y x
}

# A field of cuts of one via kind, with both metals reaching 0.06 um past it.
# TopVia1 cuts sit 0.1 um inside their field, so TopMetal1 is left to the
# caller, which must reach 0.42 um past them.
proc cuts {kind x1 y1 x2 y2} {
    switch $kind {
        via1 {set metals {metal1 metal2}}
        via2 {set metals {metal2 metal3}}
        via3 {set metals {metal3 metal4}}
        via4 {set metals {metal4 metal5}}
        via5 {set metals {metal5}}
    }
    foreach metal $metals {
        rect $metal [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $kind $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    global port_count
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make [incr port_count]
}
