package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches trim.tcl]

proc rate {step_max step_min up down replica power} {
    dict create step_max_ps $step_max step_min_ps $step_min span_up_ps $up span_down_ps $down \
        replica_ns $replica replica_mw $power
}

set slow [rate 6.0 2.0 180.0 170.0 0.30 0.9]
set fast [rate 7.5 1.5 160.0 175.0 0.15 1.1]

test figures-known {worst of each step and span, the power at 600 MHz} -body {
    trim::figures $slow $fast
} -result {step_max_ps 7.5 step_min_ps 1.5 span_up_ps 160.0 span_down_ps 170.0 replica_mw 1.1}

test figures-swapped {the worst follows the values, not the rate} -body {
    trim::figures $fast $slow
} -result {step_max_ps 7.5 step_min_ps 1.5 span_up_ps 160.0 span_down_ps 170.0 replica_mw 0.9}

test figures-spans-swapped {each span takes its own worst rate} -body {
    trim::figures [rate 6.0 2.0 150.0 190.0 0.30 0.9] [rate 6.0 2.0 170.0 160.0 0.15 1.1]
} -result {step_max_ps 6.0 step_min_ps 2.0 span_up_ps 150.0 span_down_ps 160.0 replica_mw 1.1}

test figures-no-reference {the code runs alone give every judged figure} -body {
    trim::figures [dict remove $slow replica_ns] [dict remove $fast replica_ns]
} -result {step_max_ps 7.5 step_min_ps 1.5 span_up_ps 160.0 span_down_ps 170.0 replica_mw 1.1}

test replica-known {the replica of each rate} -body {
    trim::replica $slow $fast
} -result {replica_ns 0.30 replica_600_ns 0.15}

test replica-swapped {each rate keeps its own replica} -body {
    trim::replica $fast $slow
} -result {replica_ns 0.15 replica_600_ns 0.30}

test figures-negative-step {a falling step is the smallest} -body {
    set result [trim::figures [rate 6.0 -0.4 180.0 170.0 0.30 0.9] $fast]
    dict get $result step_min_ps
} -result -0.4

test figures-missing {a run that printed no step fails} -body {
    trim::figures $slow [dict remove $fast step_min_ps]
} -returnCodes error -result {the 600 MHz run printed no step_min_ps}

test replica-missing {a reference run that printed no replica fails} -body {
    trim::replica $slow [dict remove $fast replica_ns]
} -returnCodes error -result {the 600 MHz run printed no replica_ns}

test figures-garbled {a figure that is not a number fails} -body {
    trim::figures [dict replace $slow step_max_ps 6.0.1] $fast
} -returnCodes error -result {the 300 MHz run printed step_max_ps = '6.0.1', not a number}

test figures-empty {no values at all fails} -body {
    trim::figures {} $fast
} -returnCodes error -match glob -result {the 300 MHz run printed no *}

cleanupTests
