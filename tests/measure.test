package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set cases [file join [file dirname [info script]] cases]

# square wave with given period, high time and delay, 1 ps samples around edges
proc square {period high delay cycles} {
    set times {}
    set values {}
    for {set k 0} {$k < $cycles} {incr k} {
        set rise [expr {$delay + $k * $period}]
        set fall [expr {$rise + $high}]
        foreach {t v} [list [expr {$rise - 10e-12}] 0.0 [expr {$rise + 10e-12}] 1.2 \
                [expr {$fall - 10e-12}] 1.2 [expr {$fall + 10e-12}] 0.0] {
            lappend times $t
            lappend values $v
        }
    }
    return [list $times $values]
}

proc near {a b {tolerance 1e-13}} {
    expr {abs($a - $b) < $tolerance}
}

test crossing-rise-known {rising crossings of a known clock} -body {
    lassign [square 2e-9 0.94e-9 0.5e-9 3] t v
    set edges [measure::crossings $t $v 0.6 rise]
    list [llength $edges] [near [lindex $edges 0] 0.5e-9] [near [lindex $edges 2] 4.5e-9]
} -result {3 1 1}

test crossing-fall-not-rise {falling edges sit one high time after the rising ones} -body {
    lassign [square 2e-9 0.7e-9 0.5e-9 2] t v
    set fall [lindex [measure::crossings $t $v 0.6 fall] 0]
    near $fall 1.2e-9
} -result 1

test crossing-bad-edge {an unknown edge name fails} -body {
    measure::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {edge must be*}

test phase-error-sign {a late feedback edge gives a positive error of the right size} -body {
    set errors [measure::phase_errors {1e-9 3e-9} {1.037e-9 3.037e-9}]
    list [near [lindex $errors 0] 37e-12] [near [lindex $errors 1] 37e-12]
} -result {1 1}

test phase-error-early {an early feedback edge gives a negative error} -body {
    near [lindex [measure::phase_errors {1e-9} {0.975e-9}] 0] -25e-12
} -result 1

test hold-worst-first {the worst error is found when it comes first} -body {
    near [measure::hold_error {1e-9 3e-9} {1.010e-9 2.975e-9} 2] 25e-12
} -result 1

test hold-worst-last {the worst error is found when it comes last} -body {
    near [measure::hold_error {1e-9 3e-9} {0.975e-9 3.010e-9} 2] 25e-12
} -result 1

test hold-window {only the last edges count} -body {
    near [measure::hold_error {1e-9 3e-9 5e-9} {1.3e-9 3.010e-9 5.004e-9} 2] 10e-12
} -result 1

test hold-too-few {fewer reference edges than asked fails} -body {
    measure::hold_error {1e-9} {1e-9} 2
} -returnCodes error -match glob -result {only 1 reference edges*}

test hold-no-feedback {no feedback edge fails} -body {
    measure::hold_error {1e-9 2e-9} {} 2
} -returnCodes error -result {no feedback edges}

test settle-known {settling is the first edge after which all errors stay small} -body {
    set ref {1e-9 2e-9 3e-9 4e-9 5e-9}
    set fb {1.2e-9 2.001e-9 3.05e-9 4.002e-9 5.001e-9}
    near [measure::settle_time $ref $fb 30e-12] 4e-9
} -result 1

test settle-never {an error outside at the end gives -1} -body {
    measure::settle_time {1e-9 2e-9} {1.001e-9 2.2e-9} 30e-12
} -result -1

test count-edges-window {edges are counted inside the window only} -body {
    lassign [square 4e-9 2e-9 1e-9 5] t v
    measure::count_edges $t $v 0.6 4e-9 14e-9
} -result 3

test high-fraction-duty {a 30 % clock is high 30 % of the time} -body {
    lassign [square 2e-9 0.6e-9 0.5e-9 10] t v
    expr {abs([measure::high_fraction $t $v 0.6 2.5e-9 16.5e-9] - 0.3) < 0.02}
} -result 1

test value-at-interpolates {value between samples is interpolated} -body {
    near [measure::value_at {0 1e-9} {0 1.2} 0.25e-9] 0.3 1e-9
} -result 1

test read-ok {a well-formed file reads into named columns} -body {
    set wave [measure::read_wave [file join $cases wave_ok.txt]]
    list [llength [measure::column $wave time]] [lindex [measure::column $wave v(lclk)] 2]
} -result {5 1.2}

test read-missing {a missing file fails} -body {
    measure::read_wave [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no waveform file*}

test read-garbled {a garbled number fails} -body {
    measure::read_wave [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test read-short-line {a line with a missing field fails} -body {
    measure::read_wave [file join $cases wave_missing_field.txt]
} -returnCodes error -match glob -result {*2 fields for 3 names}

test read-no-time {a file without a time column fails} -body {
    measure::read_wave [file join $cases wave_no_time.txt]
} -returnCodes error -match glob -result {*time column}

test column-unknown {an unknown column fails} -body {
    measure::column [measure::read_wave [file join $cases wave_ok.txt]] v(nothing)
} -returnCodes error -result {no waveform named v(nothing)}

test paired-known {feedback edge k is held against reference edge k + 1} -body {
    set errors [measure::paired_errors {1e-9 3e-9 5e-9 7e-9} {2.98e-9 5.03e-9 7.0e-9} 1]
    list [llength $errors] [near [lindex $errors 0] -20e-12] [near [lindex $errors 1] 30e-12]
} -result {3 1 1}

test paired-harmonic {a lock one period late reads as a whole period} -body {
    set errors [measure::paired_errors {0 2e-9 4e-9 6e-9 8e-9} {4e-9 6e-9 8e-9} 1]
    near [lindex $errors 0] 2e-9
} -result 1

test paired-none {no feedback edge fails} -body {
    measure::paired_errors {1e-9 2e-9} {} 1
} -returnCodes error -result {no feedback edges}

test worst-last-both-orders {the worst of unequal values is found first or last} -body {
    list [near [measure::worst_last {1.0 -3e-11 1e-11} 2] 3e-11] [near [measure::worst_last {1.0 1e-11 -3e-11} 2] 3e-11]
} -result {1 1}

test worst-last-too-few {fewer values than asked fails} -body {
    measure::worst_last {1e-12} 2
} -returnCodes error -match glob -result {only 1 values*}

test settle-index-known {settling index is the first of the final run inside the tolerance} -body {
    measure::settle_index {1e-10 1e-12 5e-11 2e-12 -3e-12} 30e-12
} -result 3

test settle-index-never {a last value outside gives -1} -body {
    measure::settle_index {1e-12 1e-10} 30e-12
} -result -1

# response to a reference phase step: errors settled at e0 before the step, the
# stepped comparison late by the step, then a decay by ratio every comparison; the
# control voltage jumps by kick and falls back by the same ratio
proc stepped_loop {e0 kick ratio {first 20e-12} {drift 0.0} {before 10} {after 30} {step 100e-12}} {
    set errors {}
    set vbps {}
    for {set k 0} {$k < $before} {incr k} {
        lappend errors $e0
        lappend vbps [expr {0.68 + $drift * ($k - $before)}]
    }
    lappend errors [expr {$e0 - $step}]
    lappend vbps [expr {0.68 + $kick}]
    for {set k 1} {$k <= $after} {incr k} {
        lappend errors [expr {$e0 + $first * pow($ratio, $k - 1)}]
        lappend vbps [expr {0.68 + $drift * $k + $kick * pow($ratio, $k)}]
    }
    list $errors $vbps $before
}

test step-known {a kick of 1.5 mV falling by 0.8 a cycle} -body {
    lassign [stepped_loop 5e-12 1.5e-3 0.8] errors vbps stepped
    set r [measure::step_response $errors $vbps $stepped 100e-12]
    list [near [dict get $r kick] 1.5e-3 1e-9] [near [dict get $r tenth] [expr {log(0.1) / log(0.8)}] 1e-6] \
        [near [dict get $r stepped_error] -100e-12 1e-15] [near [dict get $r first_error] 20e-12 1e-15]
} -result {1 1 1 1}

test step-excess {the excess is given from the stepped comparison on, less the trend} -body {
    lassign [stepped_loop 5e-12 1.5e-3 0.8 20e-12 20e-6] errors vbps stepped
    set excess [dict get [measure::step_response $errors $vbps $stepped 100e-12] excess]
    list [llength $excess] [near [lindex $excess 0] 1.5e-3 1e-9] [near [lindex $excess 2] [expr {1.5e-3 * 0.64}] 1e-9]
} -result {26 1 1}

test step-fast {a faster loop takes fewer cycles, not the same count} -body {
    lassign [stepped_loop 5e-12 1.5e-3 0.5] errors vbps stepped
    near [dict get [measure::step_response $errors $vbps $stepped 100e-12] tenth] [expr {log(0.1) / log(0.5)}] 1e-6
} -result 1

test step-drift {a control drifting 20 uV a cycle before the step is taken out} -body {
    lassign [stepped_loop 5e-12 1.5e-3 0.8 20e-12 20e-6] errors vbps stepped
    set r [measure::step_response $errors $vbps $stepped 100e-12]
    list [near [dict get $r kick] 1.5e-3 1e-9] [near [dict get $r tenth] [expr {log(0.1) / log(0.8)}] 1e-6]
} -result {1 1}

test step-sign {a step of the wrong sign does not pass as the step} -body {
    lassign [stepped_loop 5e-12 1.5e-3 0.8] errors vbps stepped
    measure::step_response $errors $vbps $stepped -100e-12
} -returnCodes error -result {the stepped comparison's error of -100.0 ps is not the step of 100.0 ps}

test step-off-by-one {the comparison before the step is not taken for it} -body {
    lassign [stepped_loop 5e-12 1.5e-3 0.8] errors vbps stepped
    measure::step_response $errors $vbps [expr {$stepped - 1}] 100e-12
} -returnCodes error -match glob -result {the stepped comparison's error of*}

test step-no-decay {a control that never returns fails} -body {
    lassign [stepped_loop 5e-12 1.5e-3 1.0] errors vbps stepped
    measure::step_response $errors $vbps $stepped 100e-12
} -returnCodes error -result {the control's excess did not fall to a tenth of the kick within 25 comparisons}

test step-short {a run that ends too soon after the step fails} -body {
    lassign [stepped_loop 5e-12 1.5e-3 0.8 20e-12 0.0 10 10] errors vbps stepped
    measure::step_response $errors $vbps $stepped 100e-12
} -returnCodes error -result {the run ends less than 25 comparisons after the step}

test step-early {a step with too few comparisons before it fails} -body {
    lassign [stepped_loop 5e-12 1.5e-3 0.8 20e-12 0.0 5] errors vbps stepped
    measure::step_response $errors $vbps $stepped 100e-12
} -returnCodes error -result {the step comes after only 5 comparisons, 8 wanted before it}

test step-garbled {a garbled control value fails} -body {
    lassign [stepped_loop 5e-12 1.5e-3 0.8] errors vbps stepped
    measure::step_response $errors [lreplace $vbps 12 12 0.68V] $stepped 100e-12
} -returnCodes error -result {vbps: '0.68V' is not a number}

test agree-known {a model 10 % low on the kick and 30 % long on the tenth gives 30 %} -body {
    near [measure::agreement {kick 0.9e-3 tenth 13} {kick 1e-3 tenth 10} {kick tenth}] 30.0 1e-9
} -result 1

test agree-order {the worst is found in either order of the names} -body {
    list [near [measure::agreement {kick 1.3e-3 tenth 11} {kick 1e-3 tenth 10} {tenth kick}] 30.0 1e-9] \
        [near [measure::agreement {kick 1.1e-3 tenth 13} {kick 1e-3 tenth 10} {kick tenth}] 30.0 1e-9]
} -result {1 1}

test agree-reference {the difference is taken against the transistors, not the model} -body {
    near [measure::agreement {kick 2e-3} {kick 1e-3} {kick}] 100.0 1e-9
} -result 1

test agree-sign {a kick of the other sign reads over 100 %} -body {
    expr {[measure::agreement {kick -1e-3} {kick 1e-3} {kick}] > 100}
} -result 1

test agree-missing {a missing figure fails} -body {
    measure::agreement {kick 1e-3} {kick 1e-3 tenth 10} {kick tenth}
} -returnCodes error -result {the model give no tenth}

test agree-zero {a transistor figure of zero fails} -body {
    measure::agreement {kick 1e-3} {kick 0} {kick}
} -returnCodes error -result {the transistors give zero for kick}

# a clock on a common 5 ps grid with 20 ps ramps: rising at delay + k period,
# high for the given time
proc clock_on {times delay high period} {
    set values {}
    foreach time $times {
        set phase [expr {fmod($time - $delay + 10 * $period, $period)}]
        if {$phase < 20e-12} {
            set v [expr {1.2 * $phase / 20e-12}]
        } elseif {$phase < $high} {
            set v 1.2
        } elseif {$phase < $high + 20e-12} {
            set v [expr {1.2 - 1.2 * ($phase - $high) / 20e-12}]
        } else {
            set v 0.0
        }
        lappend values $v
    }
    return $values
}

# DCLK rises at 1.0 ns, DCLKB at 1.8 ns, and the output rises 100 ps after DCLK
# and falls 40 ps after DCLKB
proc combined {} {
    set times {}
    for {set k 0} {$k <= 1600} {incr k} {
        lappend times [expr {$k * 5e-12}]
    }
    list $times [clock_on $times 1.0e-9 0.8e-9 1.6e-9] [clock_on $times 1.8e-9 0.8e-9 1.6e-9] \
        [clock_on $times 1.1e-9 0.74e-9 1.6e-9]
}

test edge-delays-known {set and reset delays of a combined output} -body {
    lassign [combined] t a b y
    lassign [measure::edge_delays $t $a $b $y 0.6 2] set reset
    list [near $set 100e-12 1e-14] [near $reset 40e-12 1e-14]
} -result {1 1}

test edge-delays-swapped {the clocks swapped pair other edges} -body {
    lassign [combined] t a b y
    lassign [measure::edge_delays $t $b $a $y 0.6 2] set reset
    list [near $set 900e-12 1e-14] [near $reset 840e-12 1e-14]
} -result {1 1}

test edge-delays-too-few {too few selected edges fail} -body {
    lassign [square 1.6e-9 0.8e-9 1e-9 2] t a
    measure::edge_delays $t $a $a $a 0.6 3
} -returnCodes error -match glob -result {the selected clock rises 2 times*}

test reset-range-worst-first {the worst loop is found when it comes first} -body {
    set cases [dict create 1 [dict create 0 {100e-12 260e-12} 1 {101e-12 50e-12}] \
        2 [dict create 0 {100e-12 280e-12} 1 {100e-12 30e-12}]]
    lassign [measure::reset_range $cases] low high shift
    list [near $low -51e-12] [near $high 160e-12] [near $shift 1e-12]
} -result {1 1 1}

test reset-range-worst-last {the worst loop is found when it comes last} -body {
    set cases [dict create 2 [dict create 0 {100e-12 280e-12} 1 {100e-12 30e-12}] \
        1 [dict create 0 {100e-12 260e-12} 1 {103e-12 50e-12}]]
    lassign [measure::reset_range $cases] low high shift
    list [near $low -53e-12] [near $high 160e-12] [near $shift 3e-12]
} -result {1 1 1}

test reset-range-missing-end {a loop without both control ends fails} -body {
    measure::reset_range [dict create 1 [dict create 1 {100e-12 50e-12}]]
} -returnCodes error -match glob -result {loop 1 has no case at control end 0}

test reset-range-empty {no cases fail} -body {
    measure::reset_range {}
} -returnCodes error -result {no cases}

cleanupTests
