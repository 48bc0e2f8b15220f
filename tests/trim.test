package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches trim.tcl]

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

proc rate {code32 step_max step_min up down power reference} {
    dict create code32_ps $code32 step_max_ps $step_max step_min_ps $step_min \
        span_up_ps $up span_down_ps $down replica_mw $power reference_ps $reference
}

set slow [rate 1500.0 6.0 2.0 180.0 170.0 0.9 1200.0]
set fast [rate 1400.0 7.5 1.5 160.0 175.0 1.1 1250.0]

test figures-known {worst of each figure and the replica less its reference} -body {
    set result [trim::figures $slow $fast]
    list [dict get $result step_max_ps] [dict get $result step_min_ps] \
        [dict get $result span_up_ps] [dict get $result span_down_ps] \
        [near [dict get $result replica_ns] 0.3] [near [dict get $result replica_600_ns] 0.15] \
        [dict get $result replica_mw]
} -result {7.5 1.5 160.0 170.0 1 1 1.1}

test figures-swapped {the worst follows the values, not the rate} -body {
    set result [trim::figures $fast $slow]
    list [dict get $result step_max_ps] [dict get $result step_min_ps] \
        [dict get $result span_up_ps] [dict get $result span_down_ps] \
        [near [dict get $result replica_ns] 0.15] [near [dict get $result replica_600_ns] 0.3] \
        [dict get $result replica_mw]
} -result {7.5 1.5 160.0 170.0 1 1 0.9}

test figures-negative-step {a falling step is the smallest} -body {
    set result [trim::figures [rate 1500.0 6.0 -0.4 180.0 170.0 0.9 1200.0] $fast]
    dict get $result step_min_ps
} -result -0.4

test figures-missing {a run that printed no reference fails} -body {
    trim::figures $slow [dict remove $fast reference_ps]
} -returnCodes error -result {the 600 MHz run printed no reference_ps}

test figures-garbled {a figure that is not a number fails} -body {
    trim::figures [dict replace $slow step_max_ps 6.0.1] $fast
} -returnCodes error -result {the 300 MHz run printed step_max_ps = '6.0.1', not a number}

test figures-empty {no values at all fails} -body {
    trim::figures {} $fast
} -returnCodes error -match glob -result {the 300 MHz run printed no *}

cleanupTests
