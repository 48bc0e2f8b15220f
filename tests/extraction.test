package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. scripts extraction.tcl]
source $script

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected) + 1e-21}
}

# reduced netlist of a case, read back as devices by name and capacitors by sorted net pair
proc reduced {source} {
    close [file tempfile target .spice]
    try {
        extraction::reduce $source $target
        set netlist [extraction::parse $target]
    } finally {
        file delete $target
    }
    set devices {}
    foreach group {mos resistors capacitors} {
        foreach device [dict get $netlist $group] {
            dict set devices [dict get $device name] $device
        }
    }
    set caps {}
    foreach cap [dict get $netlist caps] {
        lassign $cap a b value
        set pair [lsort [list $a $b]]
        if {[dict exists $caps $pair]} {
            error "two capacitors between $a and $b"
        }
        dict set caps $pair $value
    }
    return [dict create devices $devices caps $caps]
}

proc value {device name} {
    extraction::number [dict get $device values $name]
}

# a case copied with some of its text replaced
proc variant {source map} {
    set f [open $source r]
    set text [read $f]
    close $f
    set channel [file tempfile path .spice]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $path
}

# a reduction that fails here fails every test that reads it, not the whole file
set cell {}
catch {set cell [reduced [file join $cases extraction_cell.spice]]}

test extraction-fingers {swapped fingers merge into one instance with their areas summed by net} -body {
    set device [dict get $cell devices X0]
    list [dict get $device nets] [near [value $device w] 2e-6] [dict get $device values m] \
        [near [value $device ad] 0.3e-12] [near [value $device as] 0.35e-12] \
        [near [value $device pd] 2e-6] [near [value $device ps] 2.25e-6] \
        [dict get $device values pre_layout] [dict exists $cell devices X1]
} -result {{OUT A TAIL VSS} 1 2 1 1 1 1 0 0}

test extraction-fingers-ng {devices that already have fingers merge with their ng kept} -body {
    set device [dict get $cell devices X2]
    list [dict get $device nets] [near [value $device w] 4e-6] [dict get $device values ng] [dict get $device values m] \
        [near [value $device ad] 0.5e-12] [near [value $device as] 0.8e-12] \
        [near [value $device pd] 3.25e-6] [near [value $device ps] 5e-6] [dict exists $cell devices X11]
} -result {{OUT A TAIL VSS} 1 2 2 1 1 1 1 0}

test extraction-inert-dummy {a device with every terminal on one net is dropped} -body {
    dict exists $cell devices X3
} -result 0

test extraction-tail-dummy {dummies on TAIL with their bulk on VSS are kept and merged} -body {
    set device [dict get $cell devices X4]
    list [dict get $device nets] [near [value $device w] 1e-6] [dict get $device values m] [near [value $device as] 0.6e-12] \
        [near [value $device ps] 3.2e-6] [value $device ad] [value $device pd] [dict exists $cell devices X5]
} -result {{TAIL TAIL TAIL VSS} 1 2 1 1 0.0 0.0 0}

test extraction-zero-source {a device with its junctions all on the drain side is turned round} -body {
    set path [variant [file join $cases extraction_cell.spice] {{X6 TAIL BIAS VSS VSS sg13_lv_nmos ad=0.6p pd=3.2u as=0.6p ps=3.2u} {X6 TAIL BIAS VSS VSS sg13_lv_nmos ad=0.6p pd=3.2u as=0 ps=0}}]
    try {
        set device [dict get [reduced $path] devices X6]
    } finally {
        file delete $path
    }
    list [dict get $device nets] [near [value $device as] 0.6e-12] [near [value $device ps] 3.2e-6] \
        [value $device ad] [value $device pd] [dict exists $device values m]
} -result {{VSS BIAS TAIL VSS} 1 1 0.0 0.0 0}

test extraction-multiple {a device that already has m counts as that many} -body {
    set path [variant [file join $cases extraction_cell.spice] {{w=1u l=0.13u pre_layout=0} {w=1u l=0.13u pre_layout=0 m=3}}]
    try {
        set device [dict get [reduced $path] devices X7]
    } finally {
        file delete $path
    }
    list [dict get $device values m] [near [value $device as] 0.3e-12] [near [value $device pd] 2e-6]
} -result {3 1 1}

test extraction-sizes {fingers of unequal width, length or ng stay apart} -body {
    list [near [value [dict get $cell devices X7] l] 0.13e-6] [near [value [dict get $cell devices X8] l] 0.26e-6] \
        [lsort -dictionary [dict keys [dict get $cell devices]]]
} -result {1 1 {X0 X2 X4 X6 X7 X8 X9 X10 X12}}

test extraction-passives {the resistor and the MIM capacitor pass unchanged} -body {
    list [dict get $cell devices X9 nets] [dict get $cell devices X9 values] [dict get $cell devices X10 nets]
} -result {{R1 OUT VSS} {l 10u w 0.5u b 0} {BIAS VSS}}

test extraction-body-split {a resistor body's capacitance lands half on each terminal} -body {
    set caps [dict get $cell caps]
    list [near [dict get $caps {OUT VSS}] 2e-15] [near [dict get $caps {R1 VSS}] 1e-15] \
        [near [dict get $caps {OUT R1}] 6e-16] [near [dict get $caps {R1 VDD}] 3e-17] \
        [near [dict get $caps {A OUT}] 3e-16] [near [dict get $caps {A B}] 1e-16] \
        [llength [dict keys $caps]]
} -result {1 1 1 1 1 1 6}

test extraction-totals {the reduced netlist holds all of Magic's capacitance} -body {
    close [file tempfile target .spice]
    set figures [extraction::reduce [file join $cases extraction_cell.spice] $target]
    file delete $target
    list [near [dict get $figures cap_in] 4.03e-15] [near [dict get $figures cap_out] 4.03e-15] \
        [near [dict get $figures moved] 2.6e-15] [dict get $figures bodies] [dict get $figures dropped]
} -result {1 1 1 {net_5_0_2_0 X9} 1}

test extraction-pairing {each body goes to the resistor whose terminals it couples to} -body {
    set pair [reduced [file join $cases extraction_two_bodies.spice]]
    set caps [dict get $pair caps]
    list [near [dict get $caps {TOP VSS}] 3.5e-15] [near [dict get $caps {MID VSS}] 4.5e-15] \
        [near [dict get $caps {BOTTOM VSS}] 2e-15] [near [dict get $caps {MID TOP}] 6.9e-16] \
        [near [dict get $caps {BOTTOM MID}] 3.9e-16] [near [dict get $caps {BOTTOM VDD}] 5e-17] \
        [near [dict get $caps {MID VDD}] 5e-17] [near [dict get $caps {BOTTOM TOP}] 4e-17]
} -result {1 1 1 1 1 1 1 1}

test extraction-pairing-swapped {the pairing follows the coupling, not the names or the order of the bodies} -body {
    set path [variant [file join $cases extraction_two_bodies.spice] {net_1_0_3_0 net_2_0_1_0 net_2_0_1_0 net_1_0_3_0}]
    try {
        set caps [dict get [reduced $path] caps]
    } finally {
        file delete $path
    }
    list [near [dict get $caps {TOP VSS}] 3.5e-15] [near [dict get $caps {BOTTOM VSS}] 2e-15] \
        [near [dict get $caps {MID TOP}] 6.9e-16] [near [dict get $caps {BOTTOM MID}] 3.9e-16]
} -result {1 1 1 1}

test extraction-pairing-unclear {bodies that couple alike to both resistors fail} -body {
    set path [variant [file join $cases extraction_two_bodies.spice] {{TOP net_1_0_3_0 6e-16} {VDD net_1_0_3_0 6e-16} {BOTTOM net_2_0_1_0 3e-16} {VDD net_2_0_1_0 3e-16}}]
    try {
        reduced $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {cannot tell which resistor each of *}

test extraction-floating {a floating net that is no resistor body fails} -body {
    reduced [file join $cases extraction_floating.spice]
} -returnCodes error -result {floating net net_3_0_4_0 is no resistor body: its largest capacitance is to OUT}

test extraction-floating-no-resistor {a floating net in a cell without resistors fails} -body {
    set path [variant [file join $cases extraction_floating.spice] {{X2 OUT VDD VSS rppd l=10u w=0.5u b=0} {} {8e-16} {1e-16}}]
    try {
        reduced $path
    } finally {
        file delete $path
    }
} -returnCodes error -result {floating net net_3_0_4_0 is no resistor body: its largest capacitance is to VSS}

test extraction-disagree {parallel fingers with different parameters fail} -body {
    set path [variant [file join $cases extraction_cell.spice] {{w=4u l=0.2u ng=2} {w=4u l=0.2u ng=2 nf=3}}]
    try {
        reduced $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*: nf differs between X2 and X11, which are parallel}

test extraction-garbled {an unparsed line fails} -body {
    reduced [file join $cases extraction_garbled.spice]
} -returnCodes error -match glob -result {*extraction_garbled.spice:5: unparsed line: Cw0 A OUT 1e-16 x}

test extraction-missing {a missing netlist fails} -body {
    reduced [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {no netlist *no_such_netlist.spice}

test extraction-command-fails {the command exits non-zero and writes nothing on a garbled netlist} -body {
    close [file tempfile scratch]
    file delete $scratch
    set target $scratch.spice
    set code [catch {exec tclsh $script [file join $cases extraction_garbled.spice] $target} message]
    list $code [string match {*unparsed line*} $message] [file exists $target]
} -result {1 1 0}

test extraction-command-figures {the command prints the capacitance in and out} -body {
    close [file tempfile target .spice]
    set out [exec tclsh $script [file join $cases extraction_cell.spice] $target]
    file delete $target
    list [regexp -line {^cap_in_fF = 4\.0300$} $out] [regexp -line {^cap_out_fF = 4\.0300$} $out] \
        [regexp -line {^body net_5_0_2_0 lies on X9$} $out] [regexp -line {^devices = 13 in, 9 out, 1 dummies dropped$} $out]
} -result {1 1 1 1}

cleanupTests
