package require tcltest
namespace import ::tcltest::*
set scripts [file join [file dirname [info script]] .. scripts]
source [file join $scripts measure.tcl]
source [file join $scripts selection.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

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

test case-loop2 {a set LSEL with EN2 reads as loop 2 with both preset delays} -body {
    set wave [wave_from 20e-9 10e-12 {
        v(refclk) {5e-9 6e-9 8e-9 9e-9}
        v(lclk) {6.2e-9 7.2e-9 9.2e-9 10.2e-9}
        v(lclkb) {0 6.2e-9 7.1e-9 9.2e-9}
        v(lsel) {12e-9 {}}
        v(en1) {}
        v(en2) {14e-9 {}}
        v(vbp) {0 {}}
    }]
    set result [selection::case $wave 0.6 4e-9 1e-9]
    list [dict get $result loop] [near [dict get $result d0] 1.2e-9 2e-11] \
        [near [dict get $result d0_loop2] 1.1e-9 2e-11] [dict get $result enable_ok]
} -result {2 1 1 1}

test case-wrong-enable {loop 1 with EN2 high is flagged} -body {
    set wave [wave_from 20e-9 10e-12 {
        v(refclk) {5e-9 6e-9}
        v(lclk) {6.1e-9 7.1e-9}
        v(lclkb) {}
        v(lsel) {}
        v(en1) {}
        v(en2) {14e-9 {}}
        v(vbp) {}
    }]
    dict get [selection::case $wave 0.6 4e-9 1e-9] enable_ok
} -result 0

test case-no-reference {no REFCLK edge after the release fails} -body {
    set wave [wave_from 5e-9 10e-12 {v(refclk) {} v(lclk) {} v(lclkb) {} v(lsel) {} v(en1) {} v(en2) {} v(vbp) {}}]
    selection::case $wave 0.6 1e-9 1e-9
} -returnCodes error -match glob -result {no REFCLK edge*}

test case-stalled-line {a line that passes no edge leaves the preset delay empty} -body {
    set wave [wave_from 10e-9 10e-12 {v(refclk) {2e-9 3e-9} v(lclk) {} v(lclkb) {} v(lsel) {} v(en1) {} v(en2) {} v(vbp) {}}]
    list [dict get [selection::case $wave 0.6 1e-9 1e-9] d0] [dict get [selection::case $wave 0.6 1e-9 1e-9] d0_loop2]
} -result {{} {}}

test reach-top {the reach is read at the top of the window} -body {
    expr {abs([selection::reach {0.7 2e-9 0.8 3e-9 0.9 5e-9} 0.8] - 3e-9) < 1e-15}
} -result 1

test reach-stalled {a curve that stops below the top gives its last point} -body {
    expr {abs([selection::reach {0.6 2e-9 0.7 2.5e-9} 0.8] - 2.5e-9) < 1e-15}
} -result 1


test case-both-enables {loop 1 with both enables high is flagged} -body {
    set result [selection::case [measure::read_wave [file join $cases select_both_enables.txt]] 0.6 4e-9 1.5e-9]
    list [dict get $result loop] [near [dict get $result d0] 1.2e-9 2e-11] [dict get $result enable_ok]
} -result {1 1 0}

test window-known {floor and ceiling from a sweep file} -body {
    set sweep [selection::read_sweep [file join $cases window_sweep.txt]]
    lassign [selection::window [measure::column $sweep v(vbp)] [measure::column $sweep v(xwindow.vbp_ok)] 0.6] \
        floor ceiling
    list [near $floor 0.275 1e-6] [near $ceiling 0.725 1e-6]
} -result {1 1}

test window-garbled {a sweep file with a bad number fails} -body {
    selection::read_sweep [file join $cases window_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test window-missing-node {a sweep without the detector node fails} -body {
    set sweep [selection::read_sweep [file join $cases window_sweep.txt]]
    measure::column $sweep v(xwindow.vbp_missing)
} -returnCodes error -match glob -result {no waveform named*}

test window-missing-file {a missing sweep file fails} -body {
    selection::read_sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {no sweep file*}

test window-never-open {a detector that never opens fails} -body {
    selection::window {0.1 0.2 0.3 0.4} {0 0 0 0} 0.6
} -returnCodes error -result {the window never opens}

test window-open-bottom {a window open at the start of the sweep has no floor} -body {
    selection::window {0.1 0.2 0.3 0.4} {1.2 1.2 0 0} 0.6
} -returnCodes error -match glob -result {*open at the bottom*}

test window-open-top {a window open at the end of the sweep has no ceiling} -body {
    selection::window {0.1 0.2 0.3 0.4} {0 0 1.2 1.2} 0.6
} -returnCodes error -match glob -result {*open at the top*}

test window-twice {a detector that opens twice fails} -body {
    selection::window {0.1 0.2 0.3 0.4 0.5 0.6} {0 1.2 0 1.2 0 0} 0.6
} -returnCodes error -result {the window opens more than once}

test monotonic-rising {a rising curve passes} -body {
    selection::monotonic {0.35 1.0e-9 0.40 1.2e-9 0.45 1.6e-9 0.50 2.5e-9}
} -result 1

test monotonic-dip {a dip fails wherever it lies} -body {
    list [selection::monotonic {0.35 1.0e-9 0.40 0.9e-9 0.45 1.6e-9}] \
        [selection::monotonic {0.35 1.0e-9 0.40 1.6e-9 0.45 1.5e-9}]
} -result {0 0}

test monotonic-flat {a flat step fails} -body {
    selection::monotonic {0.35 1.0e-9 0.40 1.0e-9}
} -result 0

test monotonic-garbled {a curve with a bad point fails} -body {
    selection::monotonic {0.35 1.0e-9 0.40 x}
} -returnCodes error -match glob -result {*is not a curve point}

test monotonic-short {a single point is no curve} -body {
    selection::monotonic {0.35 1.0e-9}
} -returnCodes error -match glob -result {a curve needs*}

test boundary-flat {a fixed preset delay and guard give twice their sum} -body {
    near [selection::boundary_period {3.333e-9 1.0e-9} {1.667e-9 1.0e-9}] 2.0e-9 1e-15
} -result 1

test boundary-slope {a lead that grows with the period, both orders} -body {
    set first [list 3.333e-9 [expr {0.9e-9 + 0.05 * 3.333e-9}]]
    set second [list 1.667e-9 [expr {0.9e-9 + 0.05 * 1.667e-9}]]
    list [near [selection::boundary_period $first $second] 2.0e-9 1e-15] \
        [near [selection::boundary_period $second $first] 2.0e-9 1e-15]
} -result {1 1}

test boundary-garbled {a period that is not a number fails} -body {
    selection::boundary_period {abc 1e-9} {1.667e-9 1e-9}
} -returnCodes error -match glob -result {*is not a period or delay}

test boundary-no-crossing {a lead that grows as fast as the low time has no boundary} -body {
    selection::boundary_period {3.333e-9 2.0e-9} {1.667e-9 1.0e-9}
} -returnCodes error -match glob -result {*too fast*}

test codes-known {the codes around the boundary on either side of code 32} -body {
    list [selection::boundary_codes {0 0.8e-9 32 1.0e-9 63 1.2e-9} 0.9e-9] \
        [selection::boundary_codes {0 0.8e-9 32 1.0e-9 63 1.2e-9} 1.1e-9]
} -result {{16 17} {47 48}}

test codes-outside {a limit beyond the trim range fails} -body {
    selection::boundary_codes {0 0.8e-9 32 1.0e-9 63 1.2e-9} 1.3e-9
} -returnCodes error -match glob -result {*outside the measured codes}

test codes-falling {a preset delay that falls with the code fails} -body {
    selection::boundary_codes {0 1.0e-9 32 0.8e-9 63 1.2e-9} 0.9e-9
} -returnCodes error -match glob -result {*does not rise*}

test reach-code {the reach moves with the trim offset, up and down} -body {
    list [near [selection::reach_at_code 3.0e-9 1.2e-9 1.0e-9] 3.2e-9 1e-15] \
        [near [selection::reach_at_code 3.0e-9 0.8e-9 1.0e-9] 2.8e-9 1e-15]
} -result {1 1}

test reach-code-empty {a stalled code-32 case leaves no reach} -body {
    selection::reach_at_code 3.0e-9 1.2e-9 {}
} -returnCodes error -match glob -result {*is not a delay}

test curve-point {delay and bias at the first rise of a line that keeps switching} -body {
    set wave [wave_from 20e-9 10e-12 {
        v(refclk) {5e-9 6.5e-9 8e-9 9.5e-9 11e-9 12.5e-9}
        v(lclk) {7.5e-9 9e-9 10.5e-9 12e-9}
        v(vbp) {0 {}}
        v(vbn) {}
    }]
    set point [selection::curve_point $wave 0.6 4e-9 3e-9 8e-9]
    list [near [dict get $point delay] 2.5e-9 2e-11] [dict get $point vbp] [dict get $point vbn]
} -result {1 1.2 0.0}

test curve-point-swallowed {a line that passes its first rise and swallows the next has stalled} -body {
    set wave [wave_from 20e-9 10e-12 {
        v(refclk) {5e-9 6.5e-9 8e-9 9.5e-9 11e-9 12.5e-9}
        v(lclk) {7.5e-9 9e-9 13.5e-9 15e-9}
        v(vbp) {}
        v(vbn) {}
    }]
    dict get [selection::curve_point $wave 0.6 4e-9 3e-9 8e-9] delay
} -result {}

test curve-point-no-reference {a curve run without REFCLK fails} -body {
    set wave [wave_from 10e-9 10e-12 {v(refclk) {} v(lclk) {5e-9 6e-9} v(vbp) {} v(vbn) {}}]
    selection::curve_point $wave 0.6 1e-9 3e-9 8e-9
} -returnCodes error -match glob -result {no REFCLK edge*}

test settled-held {a run that ends with the enables held passes} -body {
    set wave [wave_from 8e-9 10e-12 {
        v(refclk) {2e-9 3e-9 4e-9 5e-9 6e-9 7e-9}
        v(lsel) {2.5e-9 {}}
        v(en1) {}
        v(en2) {6.5e-9 {}}
    }]
    selection::settled $wave 0.6 1e-9 1e-9 0.4e-9
} -result {}

test settled-short {a run that ends too soon after the third REFCLK rise fails with its margin} -body {
    set wave [wave_from 6.605e-9 10e-12 {
        v(refclk) {2.005e-9 3e-9 4.005e-9 5e-9 6.005e-9 {}}
        v(lsel) {}
        v(en1) {}
        v(en2) {}
    }]
    selection::settled $wave 0.6 1e-9 1e-9 0.4e-9
} -returnCodes error -result {the run ended 595 ps after REFCLK's third rise}

test settled-two-rises {a run with two REFCLK rises after the release fails} -body {
    set wave [wave_from 8e-9 10e-12 {
        v(refclk) {0.5e-9 1e-9 2e-9 3e-9 4e-9 {}}
        v(lsel) {}
        v(en1) {}
        v(en2) {}
    }]
    selection::settled $wave 0.6 1.5e-9 1e-9 0.4e-9
} -returnCodes error -result {the run ended before REFCLK's third rise}

test settled-moving {an enable that rises or LSEL that falls near the end fails} -body {
    set rising [wave_from 8.005e-9 10e-12 {
        v(refclk) {2e-9 3e-9 4e-9 5e-9 6e-9 7e-9}
        v(lsel) {}
        v(en1) {7.795e-9 {}}
        v(en2) {}
    }]
    set falling [wave_from 8.005e-9 10e-12 {
        v(refclk) {2e-9 3e-9 4e-9 5e-9 6e-9 7e-9}
        v(lsel) {0 7.695e-9}
        v(en1) {}
        v(en2) {}
    }]
    list [catch {selection::settled $rising 0.6 1e-9 1e-9 0.4e-9} first] $first \
        [catch {selection::settled $falling 0.6 1e-9 1e-9 0.4e-9} second] $second
} -result {1 {v(en1) moved 205 ps before the end of the run} 1 {v(lsel) moved 305 ps before the end of the run}}

test settled-missing-enable {a run without EN2 fails} -body {
    set wave [wave_from 8e-9 10e-12 {
        v(refclk) {2e-9 3e-9 4e-9 5e-9 6e-9 7e-9}
        v(lsel) {}
        v(en1) {}
    }]
    selection::settled $wave 0.6 1e-9 1e-9 0.4e-9
} -returnCodes error -match glob -result {no waveform named v(en2)}

test curve-complete {two LCLK rises after the release complete a curve run, earlier ones do not count} -body {
    set two [wave_from 10e-9 10e-12 {v(refclk) {5e-9 6.5e-9} v(lclk) {7.5e-9 9e-9 9.5e-9 {}}}]
    set one [wave_from 10e-9 10e-12 {v(refclk) {5e-9 6.5e-9} v(lclk) {1e-9 2e-9 7.5e-9 {}}}]
    list [selection::curve_complete $two 0.6 4e-9] [selection::curve_complete $one 0.6 4e-9]
} -result {1 0}

test curve-complete-missing {a curve run without LCLK fails} -body {
    set wave [wave_from 10e-9 10e-12 {v(refclk) {5e-9 6.5e-9}}]
    selection::curve_complete $wave 0.6 4e-9
} -returnCodes error -match glob -result {no waveform named v(lclk)}

# runs the search against a made-up circuit whose codes up to last pick loop 2,
# and returns the result and the codes run, ends included
proc search_with {last low high} {
    set seen {}
    set runs {}
    while 1 {
        lassign [selection::code_search $seen $low $high] state code
        if {$state eq "found"} {
            return [list $code $runs]
        }
        if {$state eq "wait"} {
            foreach code [list $low $high] {
                if {![dict exists $seen $code]} {
                    dict set seen $code [expr {$code <= $last ? 2 : 1}]
                    lappend runs $code
                }
            }
            continue
        }
        dict set seen $code [expr {$code <= $last ? 2 : 1}]
        lappend runs $code
    }
}

test code-search-known {last loop-2 code 8 of 0 to 32 in five runs, both sides of the boundary read} -body {
    search_with 8 0 32
} -result {8 {16 8 12 10 9}}

test code-search-next {the code above the boundary is found, not the boundary itself} -body {
    list [lindex [search_with 9 0 32] 0] [lindex [search_with 7 0 32] 0]
} -result {9 7}

test code-search-ends {the boundary at either end of the range} -body {
    list [lindex [search_with 0 0 32] 0] [lindex [search_with 31 0 32] 0]
} -result {0 31}

test code-search-wait {a closed bracket waits for its unread end} -body {
    selection::code_search {16 1 8 1 4 1 2 1 1 1} 0 32
} -result {wait {}}

test code-search-low-end {a low end that picks loop 1 fails} -body {
    selection::code_search {0 1 16 1 8 1 4 1 2 1 1 1} 0 32
} -returnCodes error -result {code 0 picks loop 1, so no code of the range picks loop 2}

test code-search-high-end {a high end that picks loop 2 fails} -body {
    selection::code_search {32 2 16 2 24 2 28 2 30 2 31 2} 0 32
} -returnCodes error -result {code 32 picks loop 2, so the range holds no loop-1 code above the last loop-2 code}

test code-search-monotonic {loop 2 above a loop-1 code fails, in either order of reading} -body {
    list [catch {selection::code_search {16 1 8 2 12 2 20 2} 0 32} a] $a \
        [catch {selection::code_search {20 2 12 2 8 2 16 1} 0 32} b] $b
} -result {1 {the selection is not monotonic: code 16 picks loop 1 and code 20 loop 2} 1 {the selection is not monotonic: code 16 picks loop 1 and code 20 loop 2}}

test code-search-garbled {a loop other than 1 or 2 fails} -body {
    list [catch {selection::code_search {16 {}} 0 32} a] $a [catch {selection::code_search {16 3} 0 32} b] $b
} -result {1 {code 16 read '' where loop 1 or 2 was expected} 1 {code 16 read '3' where loop 1 or 2 was expected}}

test code-search-range {a range that is empty or not of codes fails} -body {
    list [catch {selection::code_search {} 32 32} a] $a [catch {selection::code_search {} x 32} b] $b
} -result {1 {the search needs a low code under its high code, not 32 and 32} 1 {'x' is not a code}}

# runs the guided search against a step after last, with both ends read before,
# and returns the last value on the low side and the values run
proc guided_with {last low high guess} {
    set runs {}
    while {[set value [selection::guided_probe $low $high $guess]] ne {}} {
        lappend runs $value
        if {$value <= $last} {
            set low $value
        } else {
            set high $value
        }
    }
    list $low $runs
}

test guided-exact {a right guess closes in two runs, the guess and the value past it} -body {
    guided_with 21 0 32 21
} -result {21 {21 22}}

test guided-above {a step above the guess is bracketed at distances 1, 3 and 7, then halved} -body {
    list [guided_with 24 0 32 21] [guided_with 22 0 32 21]
} -result {{24 {21 22 24 28 26 25}} {22 {21 22 24 23}}}

test guided-below {a step below the guess is searched downwards the same way} -body {
    list [guided_with 17 0 32 21] [guided_with 20 0 32 21]
} -result {{17 {21 20 18 14 16 17}} {20 {21 20}}}

test guided-ends {a guess beyond either end still finds a step at that end or away from it} -body {
    list [guided_with 0 0 32 40] [guided_with 31 0 32 -5] [guided_with 5 0 32 40] [guided_with 29 0 32 -5]
} -result {{0 {23 11 5 2 1}} {31 {6 18 25 28 30 31}} {5 {23 11 5 8 6}} {29 {6 18 25 28 30 29}}}

test guided-bisects {a far guess costs no more than about twice a bisection} -body {
    set worst 0
    foreach last {0 7 13 31} {
        foreach guess {0 10 20 31} {
            lassign [guided_with $last 0 32 $guess] found runs
            if {$found != $last} {
                error "step after $last found after $found from guess $guess"
            }
            set worst [expr {max($worst, [llength $runs])}]
        }
    }
    expr {$worst <= 10}
} -result 1

test guided-closed {neighbouring ends need no run} -body {
    selection::guided_probe 20 21 5
} -result {}

test guided-garbled {ends out of order, or a guess that is not a whole number, fail} -body {
    list [catch {selection::guided_probe 32 0 5} a] $a [catch {selection::guided_probe 0 32 20.5} b] $b
} -result {1 {the search needs a low end under its high end, not 32 and 0} 1 {'20.5' is not a whole number}}

test boundary-duty {at 53 % duty the loop-2 edge pair meets its guard at 0.47 of the period} -body {
    set first [list 3.333e-9 [expr {0.9e-9 + 0.05 * 3.333e-9}]]
    set second [list 1.667e-9 [expr {0.9e-9 + 0.05 * 1.667e-9}]]
    list [near [selection::boundary_period $first $second 0.47] [expr {0.9e-9 / 0.42}] 1e-15] \
        [near [selection::boundary_period $second $first 0.47] [expr {0.9e-9 / 0.42}] 1e-15]
} -result {1 1}

test boundary-bad-share {a low share outside 0 to 1 fails} -body {
    selection::boundary_period {3.333e-9 1e-9} {1.667e-9 1e-9} 1.2
} -returnCodes error -match glob -result {*not a share of the period}

test held-loop1 {loop 1 reads the LCLK rise from the input's second rise against REFCLK's second} -body {
    set wave [wave_from 20e-9 10e-12 {
        v(refclk) {5e-9 6.5e-9 8e-9 9.5e-9 11e-9 12.5e-9}
        v(lclk) {7.5e-9 9e-9 10.5e-9 12e-9 13.5e-9 15e-9}
        v(lclkb) {4.5e-9 7.5e-9 9e-9 10.5e-9}
    }]
    near [selection::held_delay $wave 0.6 4e-9 1.5e-9 1 8e-9] 2.5e-9 2e-11
} -result 1

test held-loop1-high {LCLK held high through the reset shifts the count by one rise} -body {
    set wave [wave_from 20e-9 10e-12 {
        v(refclk) {5e-9 6.5e-9 8e-9 9.5e-9 11e-9 12.5e-9}
        v(lclk) {0 9e-9 10.5e-9 12e-9 13.5e-9 15e-9}
        v(lclkb) {}
    }]
    near [selection::held_delay $wave 0.6 4e-9 1.5e-9 1 8e-9] 2.5e-9 2e-11
} -result 1

test held-loop2 {loop 2 reads the second LCLKB rise, less the high time} -body {
    set wave [wave_from 20e-9 10e-12 {
        v(refclk) {5e-9 6.5e-9 8e-9 9.5e-9 11e-9 12.5e-9}
        v(lclk) {7.5e-9 9e-9 10.5e-9 12e-9}
        v(lclkb) {0 6.0e-9 7.7e-9 9.5e-9 10.7e-9 13e-9}
    }]
    near [selection::held_delay $wave 0.6 4e-9 1.0e-9 2 8e-9] 1.7e-9 2e-11
} -result 1

test held-stalled {a missing edge, or one past the limit, is a stall} -body {
    set wave [wave_from 20e-9 10e-12 {
        v(refclk) {5e-9 6.5e-9 8e-9 9.5e-9}
        v(lclk) {7.5e-9 9e-9}
        v(lclkb) {}
    }]
    set running [wave_from 20e-9 10e-12 {
        v(refclk) {5e-9 6.5e-9 8e-9 9.5e-9}
        v(lclk) {7.5e-9 9e-9 10.5e-9 12e-9}
    }]
    list [selection::held_delay $wave 0.6 4e-9 1.5e-9 1 8e-9] \
        [selection::held_delay $running 0.6 4e-9 1.5e-9 1 2e-9] \
        [selection::held_delay $wave 0.6 4e-9 1.5e-9 2 8e-9]
} -result {{} {} {}}

test held-missing {a run without LCLKB, with one REFCLK rise, or an unknown loop fails} -body {
    set wave [wave_from 20e-9 10e-12 {v(refclk) {5e-9 6.5e-9 8e-9 9.5e-9} v(lclk) {7.5e-9 9e-9 10.5e-9 12e-9}}]
    set short [wave_from 20e-9 10e-12 {v(refclk) {5e-9 6.5e-9} v(lclk) {7.5e-9 9e-9}}]
    list [catch {selection::held_delay $wave 0.6 4e-9 1.5e-9 2 8e-9} a] $a \
        [catch {selection::held_delay $short 0.6 4e-9 1.5e-9 1 8e-9} b] $b \
        [catch {selection::held_delay $wave 0.6 4e-9 1.5e-9 3 8e-9} c] $c
} -result {1 {no waveform named v(lclkb)} 1 {fewer than two REFCLK edges after the release} 1 {no loop 3}}

# runs the level search against a made-up delay curve and returns the level found
# and the number of runs
proc level_with {curve goal guess} {
    set points {}
    for {set run 0} {$run < 20} {incr run} {
        lassign [selection::level_search $points $goal $guess 0.5e-3] state level
        if {$state eq "found"} {
            return [list $level $run]
        }
        lappend points $level [{*}$curve $level]
    }
    error "no level found"
}

proc straight {level} {
    expr {1e-9 + 10e-9 * ($level - 0.5)}
}

# steep near a stall at 0.75 V, where no edge comes
proc steep {level} {
    if {$level >= 0.75} {
        return {}
    }
    expr {1e-9 + 0.1e-9 / (0.76 - $level)}
}

test level-straight {a straight curve gives its level from either side of the guess} -body {
    lassign [level_with straight 2.5e-9 0.62] low runs_low
    lassign [level_with straight 2.5e-9 0.68] high runs_high
    list [near $low 0.65 1e-4] [near $high 0.65 1e-4] [expr {$runs_low <= 4 && $runs_high <= 4}]
} -result {1 1 1}

test level-steep {a curve that steepens towards a stall is met within 0.2 % of the goal} -body {
    lassign [level_with steep 4e-9 0.70] level runs
    list [expr {abs([steep $level] - 4e-9) <= 0.01e-9}] [expr {$runs <= 6}]
} -result {1 1}

test level-stall {a goal beyond the stall ends at the stalled level} -body {
    lassign [level_with steep 20e-9 0.70] level runs
    expr {$level >= 0.75 && $level <= 0.7505}
} -result 1

test level-falling {a delay that falls with VBP fails} -body {
    selection::level_search {0.60 2e-9 0.65 1e-9} 1.5e-9 0.6 1e-3
} -returnCodes error -match glob -result {the delay falls with VBP*}

test level-garbled {a search point that is not a number, or an odd list, fails} -body {
    list [catch {selection::level_search {0.60 abc} 1.5e-9 0.6 1e-3} a] $a \
        [catch {selection::level_search {0.60} 1.5e-9 0.6 1e-3} b] $b \
        [catch {selection::level_search {} x 0.6 1e-3} c] $c
} -result {1 {'0.60 abc' is not a search point} 1 {the search points are not level and delay pairs} 1 {'x' is not a number}}

test level-floor {a goal under the lowest level's delay fails} -body {
    selection::level_search {0.40 2e-9} 1.5e-9 0.4 1e-3 0.05 0.38
} -returnCodes error -match glob -result {the goal lies under*}

test least-both-orders {the smaller margin is picked in either order} -body {
    list [selection::least {loop1 12.5 loop2 30.0}] [selection::least {loop2 30.0 loop1 12.5}] \
        [selection::least {loop1 -4.0 loop2 3.0}]
} -result {{loop1 12.5} {loop1 12.5} {loop1 -4.0}}

test least-garbled {a missing or garbled figure fails} -body {
    list [catch {selection::least {}} a] $a [catch {selection::least {loop1 {} loop2 3.0}} b] $b
} -result {1 {no named figures to compare} 1 {loop1 reads '', not a number}}

cleanupTests
