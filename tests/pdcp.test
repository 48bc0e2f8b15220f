package require tcltest
namespace import ::tcltest::*
set benches [file join [file dirname [file normalize [info script]]] .. benches]
source [file join $benches pdcp.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set sweep [selection::read_sweep [file join $cases window_sweep.txt]]
set levels [measure::column $sweep v(vbp)]
set flags [measure::column $sweep v(xwindow.vbp_ok)]

test window-known {the window runs from VBP0 to the detector's ceiling} -body {
    lassign [pdcp::window 0.35 $levels $flags 0.6] bottom top
    list $bottom [expr {abs($top - 0.725) < 1e-6}]
} -result {0.35 1}

test window-below-floor {VBP0 below the detector's floor fails} -body {
    pdcp::window 0.20 $levels $flags 0.6
} -returnCodes error -match glob -result {VBP0 of 0.20 V lies outside*}

test window-above-ceiling {VBP0 above the detector's ceiling fails} -body {
    pdcp::window 0.80 $levels $flags 0.6
} -returnCodes error -match glob -result {VBP0 of 0.80 V lies outside*}

test window-no-detector {a sweep without the detector node fails} -body {
    pdcp::window 0.35 $levels {} 0.6
} -returnCodes error -match glob -result {*matching VBP and flag lists}

cleanupTests
