package require tcltest
namespace import ::tcltest::*
set scripts [file join [file dirname [info script]] .. scripts]
source [file join $scripts measure.tcl]
source [file join $scripts selection.tcl]

# waveform dict from edge lists: each signal a clean 0/1.2 V step train
proc wave_from {stop step signals} {
    set times {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend times $t
    }
    dict set wave time $times
    foreach {name spec} $signals {
        set values {}
        foreach t $times {
            set level 0.0
            foreach {rise fall} $spec {
                if {$t >= $rise && ($fall eq {} || $t < $fall)} {
                    set level 1.2
                }
            }
            lappend values $level
        }
        dict set wave $name $values
    }
    return $wave
}

test judge-loop1-ok {loop 1 at 600 MHz with room on both sides} -body {
    selection::judge 1.667e-9 0.5 1 1.0e-9 2.8e-9
} -result 1

test judge-loop1-too-long {loop 1 whose period is beyond the curve's top with margin} -body {
    selection::judge 3.333e-9 0.5 1 1.0e-9 3.4e-9
} -result 0

test judge-loop2-low-time {loop 2 aims at the low time, not the period} -body {
    list [selection::judge 3.333e-9 0.53 2 1.0e-9 1.8e-9] [selection::judge 3.333e-9 0.47 2 1.0e-9 1.8e-9]
} -result {1 0}

test judge-loop2-below-preset {loop 2 whose target lies under the preset delay} -body {
    selection::judge 1.667e-9 0.5 2 0.9e-9 2.8e-9
} -result 0

test judge-bad-loop {an unknown loop fails} -body {
    selection::judge 1e-9 0.5 3 0.5e-9 2e-9
} -returnCodes error -result {no loop 3}

test interpolate-known {halfway between two points} -body {
    expr {abs([selection::interpolate {0.3 1e-9 0.4 2e-9} 0.35] - 1.5e-9) < 1e-15}
} -result 1

test interpolate-outside {a point beyond the curve fails} -body {
    selection::interpolate {0.3 1e-9 0.4 2e-9} 0.5
} -returnCodes error -match glob -result {*outside the curve}

test case-loop2 {a set LSEL with EN2 reads as loop 2 with the preset delay} -body {
    set wave [wave_from 20e-9 10e-12 {
        v(refclk) {5e-9 6e-9 8e-9 9e-9}
        v(lclk) {6.2e-9 7.2e-9 9.2e-9 10.2e-9}
        v(lsel) {12e-9 {}}
        v(en1) {}
        v(en2) {14e-9 {}}
        v(vbp) {0 {}}
    }]
    set result [selection::case $wave 0.6 4e-9]
    list [dict get $result loop] [expr {abs([dict get $result d0] - 1.2e-9) < 2e-11}] [dict get $result enable_ok]
} -result {2 1 1}

test case-wrong-enable {loop 1 with EN2 high is flagged} -body {
    set wave [wave_from 20e-9 10e-12 {
        v(refclk) {5e-9 6e-9}
        v(lclk) {6.1e-9 7.1e-9}
        v(lsel) {}
        v(en1) {}
        v(en2) {14e-9 {}}
        v(vbp) {}
    }]
    dict get [selection::case $wave 0.6 4e-9] enable_ok
} -result 0

test case-no-reference {no REFCLK edge after the release fails} -body {
    set wave [wave_from 5e-9 10e-12 {v(refclk) {} v(lclk) {} v(lsel) {} v(en1) {} v(en2) {} v(vbp) {}}]
    selection::case $wave 0.6 1e-9
} -returnCodes error -match glob -result {no REFCLK edge*}

test case-stalled-line {a line that passes no edge leaves the preset delay empty} -body {
    set wave [wave_from 10e-9 10e-12 {v(refclk) {2e-9 3e-9} v(lclk) {} v(lsel) {} v(en1) {} v(en2) {} v(vbp) {}}]
    dict get [selection::case $wave 0.6 1e-9] d0
} -result {}

test reach-top {the reach is read at the top of the window} -body {
    expr {abs([selection::reach {0.7 2e-9 0.8 3e-9 0.9 5e-9} 0.8] - 3e-9) < 1e-15}
} -result 1

test reach-stalled {a curve that stops below the top gives its last point} -body {
    expr {abs([selection::reach {0.6 2e-9 0.7 2.5e-9} 0.8] - 2.5e-9) < 1e-15}
} -result 1

cleanupTests
