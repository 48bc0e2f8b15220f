package require tcltest
namespace import ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [file normalize [info script]]] .. benches supply.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 1 ns clock sampled every 5 ps, rising at 0.2 ns past each whole nanosecond; the output is the
# input delayed by 0.70 ns and shifted down, so that it rises 50 ps later and falls 50 ps earlier
# than the bare delay
set period 1e-9
set pi [expr {acos(-1)}]
set shift [expr {sin(2 * $pi * 0.05)}]
proc clock_wave {stop delay {offset 0.0} {stepat {}} {later {}}} {
    global period pi
    set wave {}
    for {set k 0} {$k * 5e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k * 5e-12}]
        set d [expr {$stepat ne {} && $t >= $stepat ? $later : $delay}]
        dict lappend wave time $t
        dict lappend wave input [expr {sin(2 * $pi * ($t / $period - 0.2))}]
        dict lappend wave output [expr {sin(2 * $pi * (($t - $d) / $period - 0.2)) - $offset}]
    }
    return $wave
}
proc columns {wave} {
    list [dict get $wave time] [dict get $wave input] [dict get $wave output]
}
lassign [columns [clock_wave 8e-9 0.7e-9 $shift]] times input output

test supply-delays-known {rising and falling delays are told apart} -body {
    set delays [supply::delays $times $input $output 2e-9 5e-9]
    set rise [dict get $delays rise]
    set fall [dict get $delays fall]
    list [llength $rise] [llength $fall] \
        [near [tcl::mathfunc::min {*}$rise] 0.75e-9 0.5e-12] [near [tcl::mathfunc::max {*}$rise] 0.75e-9 0.5e-12] \
        [near [tcl::mathfunc::min {*}$fall] 0.65e-9 0.5e-12] [near [tcl::mathfunc::max {*}$fall] 0.65e-9 0.5e-12]
} -result {3 3 1 1 1 1}

test supply-line-delay-known {the mean of both edges is the bare delay} -body {
    near [supply::line_delay $times $input $output 2e-9 5e-9] 0.70e-9 0.5e-12
} -result 1

test supply-swapped {input and output given in each other's place read the complement} -body {
    set delays [supply::delays $times $output $input 2e-9 5e-9]
    list [near [lindex [dict get $delays rise] 0] 0.25e-9 0.5e-12] [near [lindex [dict get $delays fall] 0] 0.35e-9 0.5e-12]
} -result {1 1}

test supply-stalled {an output that stops toggling fails} -body {
    set stalled [lmap t $times value $output {expr {$t > 3.2e-9 ? -0.5 : $value}}]
    supply::delays $times $input $stalled 2e-9 5e-9
} -returnCodes error -match glob -result {the input's rise at * has no output rise before the next}

test supply-no-edges {a window without an input edge fails} -body {
    supply::delays $times $input $output 2.25e-9 2.6e-9
} -returnCodes error -result {no input rise between 2.25e-9 and 2.6e-9 s}

test supply-empty-window {a window that ends before it starts fails} -body {
    supply::line_delay $times $input $output 5e-9 2e-9
} -returnCodes error -match glob -result {the delay window from * is empty}

test supply-half-period {a window of half periods fails} -body {
    supply::delays $times $input $output 2e-9 4.6e-9
} -returnCodes error -match glob -result {*unequal numbers of rising and falling edges}

test supply-mean-known {the mean over whole periods and of a ramp} -body {
    set ramp [lmap t $times {expr {1.0 + 1e8 * $t}}]
    list [near [supply::mean $times $input 1e-9 4e-9] 0.0 1e-4] [near [supply::mean $times $ramp 2e-9 4e-9] 1.3 1e-9]
} -result {1 1}

test supply-mean-outside {a window past the waveform fails} -body {
    supply::mean $times $input 7e-9 9e-9
} -returnCodes error -match glob -result {*lies outside the waveform}

test supply-spread {a delay that moves by 10 ps inside the window spreads by that much} -body {
    lassign [columns [clock_wave 8e-9 0.70e-9 0.0 3.95e-9 0.71e-9]] t in out
    list [near [supply::spread $t $in $out 2e-9 1e-9 3] 10e-12 0.5e-12] \
        [near [supply::spread $times $input $output 2e-9 1e-9 3] 0.0 0.5e-12]
} -result {1 1}

test supply-found {a level within the tolerance ends the search, the nearer of two in either order} -body {
    list [supply::next_level {0.68 1.3720e-9 0.69 1.3726e-9} 1.3725e-9 0.68 0.001] \
        [supply::next_level {0.69 1.3726e-9 0.68 1.3720e-9} 1.3725e-9 0.68 0.001]
} -result {{found 0.69} {found 0.69}}

test supply-probe {with no level near the goal the search probes on} -body {
    list [supply::next_level {} 1.3725e-9 0.68 0.001] \
        [lindex [supply::next_level {0.68 1.30e-9} 1.3725e-9 0.68 0.001] 0]
} -result {{probe 0.68} probe}

test supply-probe-direction {a delay short of the goal probes higher, a long one lower} -body {
    set up [lindex [supply::next_level {0.68 1.30e-9} 1.3725e-9 0.68 0.001] 1]
    set down [lindex [supply::next_level {0.68 1.45e-9} 1.3725e-9 0.68 0.001] 1]
    list [expr {$up > 0.68}] [expr {$down < 0.68}]
} -result {1 1}

test supply-garbled-point {a delay that is not a number fails} -body {
    supply::next_level {0.68 1.3725e-9 0.69 oops} 1.3725e-9 0.68 0.001
} -returnCodes error -result {'0.69 oops' is not a search point}

test supply-odd-points {an unpaired level fails} -body {
    supply::next_level {0.68 1.3725e-9 0.69} 1.3725e-9 0.68 0.001
} -returnCodes error -result {the search points are not level and delay pairs}

# a delay from 0.70 to 0.69 ns at 12 ns and, clear of the grid point there, the supply up 20 mV, VBP up
# 19.8 mV and VBN down 0.5 mV
proc step_wave {stop} {
    set wave [clock_wave $stop 0.70e-9 0.0 12e-9 0.69e-9]
    foreach t [dict get $wave time] {
        set after [expr {$t >= 12.2e-9}]
        dict lappend wave supply [expr {1.2 + 0.02 * $after}]
        dict lappend wave control [expr {0.68 + 0.0198 * $after}]
        dict lappend wave tail [expr {0.29 - 0.0005 * $after}]
    }
    return $wave
}
set stepped [step_wave 24e-9]

test supply-figures-known {delays, changes and the worst edge of a step} -body {
    set figures [supply::figures $stepped 1e-9 12e-9 24e-9 3]
    dict with figures {}
    list [near $before 0.70e-9 0.5e-12] [near $after 0.69e-9 0.5e-12] [near $supply 0.02 1e-6] \
        [near $control 0.0198 1e-6] [near $tail -0.0005 1e-6] [near $worst -10e-12 0.5e-12] \
        [near $before_spread 0.0 0.5e-12] [near $after_spread 0.0 0.5e-12]
} -result {1 1 1 1 1 1 1 1}

test supply-figures-short {a run that ends short of its stop time fails} -body {
    supply::figures $stepped 1e-9 12e-9 26e-9 3
} -returnCodes error -match glob -result {the run ends at *, short of 26e-9 s}

test supply-figures-no-room {windows that do not fit before the step fail} -body {
    supply::figures $stepped 1e-9 3e-9 24e-9 3
} -returnCodes error -result {the windows of 3 periods do not fit before and after the step}

test supply-figures-missing {a waveform without VBN fails} -body {
    supply::figures [dict remove $stepped tail] 1e-9 12e-9 24e-9 3
} -returnCodes error -result {no waveform named tail}

test supply-garbled-file {a garbled waveform file fails} -body {
    measure::read_wave [file join $cases supply_garbled.wave]
} -returnCodes error -match glob -result {*line 3: 'x' is not a number}

# 1.37 ns before and 1.366 ns after a 20 mV step: 4 ps over 20 mV
set settled {before 1.37e-9 after 1.366e-9 before_spread 0.1e-12 after_spread 0.05e-12
    supply 0.020 control 0.0198 tail -0.0005 worst -15e-12}

test supply-report-known {the settled sensitivity, the worst edge and the changes in mV} -body {
    set report [supply::report $settled 0.02]
    list [dict get $report sens_ps_per_mv] [dict get $report worst_edge_ps_per_mv] \
        [dict get $report delay_change_ps] [dict get $report vbp_change_mv] [dict get $report vbn_change_mv]
} -result {0.2000 0.7500 -4.000 19.800 -0.500}

test supply-report-sign {a delay that rises with the supply counts the same} -body {
    dict get [supply::report [dict merge $settled {after 1.374e-9}] 0.02] sens_ps_per_mv
} -result 0.2000

test supply-report-unsettled {a window that still moves fails, before the step or after it} -body {
    list [catch {supply::report [dict merge $settled {before_spread 0.8e-12}] 0.02} first] $first \
        [catch {supply::report [dict merge $settled {after_spread 0.8e-12}] 0.02} second] $second
} -result {1 {the delay before the step spreads by 0.800 ps over its window} 1 {the delay after the step spreads by 0.800 ps over its window}}

test supply-report-no-step {a supply that did not step fails} -body {
    supply::report [dict merge $settled {supply 0.0002}] 0.02
} -returnCodes error -result {the line's supply moved by 0.200 mV for a 20 mV step}

test supply-report-missing {figures without the supply change fail} -body {
    supply::report [dict remove $settled supply] 0.02
} -returnCodes error -match glob -result {*supply*}

cleanupTests
