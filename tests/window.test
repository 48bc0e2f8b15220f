package require tcltest
namespace import ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [file normalize [info script]]] .. benches window.tcl]

# a detector open from 0.30 to 0.73 V on the way up and back in below 0.725 V on the way down,
# swept in 1 mV steps across each edge
proc sweep {from to top} {
    set step [expr {$to > $from ? 0.001 : -0.001}]
    set count [expr {int(round(($to - $from) / $step))}]
    set levels {}
    set flags {}
    for {set k 0} {$k <= $count} {incr k} {
        set level [expr {$from + $k * $step}]
        lappend levels $level
        lappend flags [expr {$level > 0.30 && $level < $top ? 1.2 : 0.0}]
    }
    list $levels $flags
}
set floor_sweep [sweep 0.285 0.315 0.73]
set up_sweep [sweep 0.705 0.755 0.73]
set down_sweep [sweep 0.755 0.705 0.725]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test window-known {floor, ceiling and a release 5 mV below the ceiling} -body {
    lassign [window::ends $floor_sweep $up_sweep $down_sweep 0.6] floor ceiling release hysteresis
    list [near $floor 0.30 0.001] [near $ceiling 0.73 0.001] [near $release 0.725 0.001] \
        [near $hysteresis 5.0 0.5]
} -result {1 1 1 1}

test window-no-hysteresis {a release at the ceiling gives no hysteresis} -body {
    lassign [window::ends $floor_sweep $up_sweep [sweep 0.755 0.705 0.73] 0.6] floor ceiling release hysteresis
    near $hysteresis 0.0 0.5
} -result 1

test window-release-above {a release above the ceiling reads as negative hysteresis} -body {
    lassign [window::ends $floor_sweep $up_sweep [sweep 0.755 0.705 0.74] 0.6] floor ceiling release hysteresis
    expr {$hysteresis < -5.0}
} -result 1

test window-swapped {the ceiling sweeps given in each other's place fail} -body {
    window::ends $floor_sweep $down_sweep $up_sweep 0.6
} -returnCodes error -match glob -result {the rising VBP sweep turns at*}

test window-floor-down {a falling sweep given for the floor fails} -body {
    window::ends [sweep 0.315 0.285 0.73] $up_sweep $down_sweep 0.6
} -returnCodes error -match glob -result {the rising VBP sweep turns at*}

test window-floor-for-ceiling {the floor's sweep given for the ceiling fails} -body {
    window::ends $floor_sweep $floor_sweep $down_sweep 0.6
} -returnCodes error -match glob -result {the ceiling sweep starts outside the window}

test window-no-edge {a sweep that never crosses fails} -body {
    window::ends $floor_sweep [sweep 0.60 0.65 0.73] $down_sweep 0.6
} -returnCodes error -match glob -result {the flag crosses 0 times on the rising sweep}

test window-no-flag {a sweep without the detector node fails} -body {
    window::ends $floor_sweep $up_sweep [list [lindex $down_sweep 0] {}] 0.6
} -returnCodes error -match glob -result {*matching VBP and flag lists}

test window-garbled {a sweep file with text in place of a number fails} -body {
    window::sweep $cases window_garbled.txt
} -returnCodes error -match glob -result {*is not a number}

test window-missing {a missing sweep file fails} -body {
    window::sweep $cases nowhere.wave
} -returnCodes error -match glob -result {no sweep file*}

cleanupTests
