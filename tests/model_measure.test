package require tcltest
namespace import ::tcltest::*
set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. model measure.tcl]

set cases [file join $here cases]

# errors that shrink by gain every cycle towards offset
proc decay {first gain offset count} {
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        lappend errors [expr {$offset + $first * pow(1.0 - $gain, $k)}]
    }
    return $errors
}

proc near {a b {tolerance 1e-13}} {
    expr {abs($a - $b) < $tolerance}
}

# loop gain
test gain-known {a geometric decay gives its own gain} -body {
    near [model::loop_gain [decay 400e-12 0.25 0.0 60] 10e-12 100e-12] 0.25 1e-4
} -result 1

test gain-slow {a slower loop gives the smaller gain, not one minus it} -body {
    near [model::loop_gain [decay 400e-12 0.1 0.0 200] 10e-12 100e-12] 0.1 1e-4
} -result 1

test gain-offset {a static offset is removed before the ratio} -body {
    list [near [model::loop_gain [decay 400e-12 0.25 20e-12 60] 10e-12 100e-12] 0.25 1e-4] \
        [near [model::loop_gain [decay 400e-12 0.25 -35e-12 60] 10e-12 100e-12] 0.25 1e-4]
} -result {1 1}

test gain-negative {a decay from an early feedback edge gives the same gain} -body {
    near [model::loop_gain [decay -400e-12 0.25 5e-12 60] 10e-12 100e-12] 0.25 1e-4
} -result 1

test gain-first-edge {an unpaired first reference edge is ignored} -body {
    set errors [linsert [decay -400e-12 0.25 0.0 60] 0 1e-9]
    near [model::loop_gain $errors 10e-12 100e-12] 0.25 1e-4
} -result 1

test gain-ringing {errors that change sign every cycle give no gain} -body {
    model::loop_gain [decay 400e-12 1.5 0.0 60] 10e-12 100e-12
} -returnCodes error -match glob -result {only 0 cycles between*}

test gain-too-few {fewer than 20 errors fail} -body {
    model::loop_gain [decay 400e-12 0.25 0.0 10] 10e-12 100e-12
} -returnCodes error -result {only 10 phase errors}

test gain-empty {no errors fail} -body {
    model::loop_gain {} 10e-12 100e-12
} -returnCodes error -result {only 0 phase errors}

test gain-garbled {a garbled error fails} -body {
    model::loop_gain [lreplace [decay 400e-12 0.25 0.0 60] 30 30 4.2ps] 10e-12 100e-12
} -returnCodes error -result {errors: '4.2ps' is not a number}

# final delay
test delay-short {a delay below one period is read directly} -body {
    near [model::final_delay {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0.4e-9 1.4e-9 2.4e-9 3.4e-9 4.4e-9}] 0.4e-9
} -result 1

test delay-beyond-period {a delay above one period is not folded back by a period} -body {
    near [model::final_delay {0 1e-9 2e-9 3e-9 4e-9 5e-9} {1.6e-9 2.6e-9 3.6e-9 4.6e-9}] 1.6e-9
} -result 1

test delay-last-pair {the last output edge is used, not the first} -body {
    near [model::final_delay {0 1e-9 2e-9 3e-9} {1.0e-9 2.1e-9 3.2e-9}] 1.2e-9
} -result 1

test delay-no-output {no output edge fails} -body {
    model::final_delay {0 1e-9} {}
} -returnCodes error -result {no output edges}

test delay-extra-output {more output edges than input edges fail} -body {
    model::final_delay {0} {0.5e-9 1.5e-9}
} -returnCodes error -result {more output edges than input edges}

test delay-garbled {a garbled input edge fails} -body {
    model::final_delay {0 x 2e-9} {0.5e-9}
} -returnCodes error -result {inputs: 'x' is not a number}

# low time
test low-long-high {a 70 % clock is low for 30 % of the period} -body {
    near [model::low_time {0.5e-9 2.5e-9 4.5e-9} {1.9e-9 3.9e-9}] 0.6e-9
} -result 1

test low-short-high {a 30 % clock is low for 70 % of the period} -body {
    near [model::low_time {0.5e-9 2.5e-9 4.5e-9} {1.1e-9 3.1e-9}] 1.4e-9
} -result 1

test low-fall-order {the latest fall before the last rise is used in either order} -body {
    list [near [model::low_time {0.5e-9 2.5e-9} {0.9e-9 2.1e-9}] 0.4e-9] \
        [near [model::low_time {0.5e-9 2.5e-9} {2.1e-9 0.9e-9}] 0.4e-9]
} -result {1 1}

test low-late-fall {a fall after the last rise is ignored} -body {
    near [model::low_time {0.5e-9 2.5e-9} {1.1e-9 3.1e-9}] 1.4e-9
} -result 1

test low-no-rise {no rising edge fails} -body {
    model::low_time {} {1e-9}
} -returnCodes error -result {no rising edge}

test low-no-fall {no fall before the last rise fails} -body {
    model::low_time {1e-9} {1.5e-9}
} -returnCodes error -result {no falling edge before the last rise}

test low-garbled {a garbled fall fails} -body {
    model::low_time {1e-9 3e-9} {2e-9 {}}
} -returnCodes error -result {falls: '' is not a number}

# from a waveform file
test wave-delay-and-low {a 30 % clock delayed by 1.3 periods read from wrdata} -body {
    set wave [measure::read_wave [file join $cases model_delay.txt]]
    set time [measure::column $wave time]
    set input [measure::column $wave v(iclk)]
    set rises [measure::crossings $time $input 0.6 rise]
    set falls [measure::crossings $time $input 0.6 fall]
    set outputs [measure::crossings $time [measure::column $wave v(lclk)] 0.6 rise]
    list [near [model::final_delay $rises $outputs] 1.3e-9] [near [model::low_time $rises $falls] 0.7e-9]
} -result {1 1}

cleanupTests
