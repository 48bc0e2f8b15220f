# replica trim over all 64 codes at 300 and 600 MHz
#   tclsh benches/trim.tcl [--reference]      (SPICE_JOBS sets the ngspice processes run at once, 4 by default)

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]

namespace eval trim {
    variable keys {step_max_ps step_min_ps span_up_ps span_down_ps replica_mw}
}

proc trim::number {values rate key} {
    if {![dict exists $values $key]} {
        error "the $rate MHz run printed no $key"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value]} {
        error "the $rate MHz run printed $key = '$value', not a number"
    }
    return $value
}

# worst steps and spans over both rates and the replica's power at 600 MHz
proc trim::figures {slow fast} {
    variable keys
    foreach {rate values} [list 300 $slow 600 $fast] {
        foreach key $keys {
            set $key\($rate) [number $values $rate $key]
        }
    }
    dict set result step_max_ps [expr {max($step_max_ps(300), $step_max_ps(600))}]
    dict set result step_min_ps [expr {min($step_min_ps(300), $step_min_ps(600))}]
    dict set result span_up_ps [expr {min($span_up_ps(300), $span_up_ps(600))}]
    dict set result span_down_ps [expr {min($span_down_ps(300), $span_down_ps(600))}]
    dict set result replica_mw $replica_mw(600)
    return $result
}

# replica at code 32 against the reference path at each rate
proc trim::replica {slow fast} {
    dict create replica_ns [number $slow 300 replica_ns] replica_600_ns [number $fast 600 replica_ns]
}

if {[info script] ne $::argv0} {
    return
}

# The replica against the reference path judges no row, so it runs only when asked.
set reference 0
foreach option $argv {
    switch -- $option {
        --reference {set reference 1}
        default {
            puts stderr "unknown option $option"
            exit 2
        }
    }
}

# rate, period, periods a code and the code counter's offset in periods
set rates {
    300 3.3333e-9 1 0.9
    600 1.6667e-9 2 0.3
}

# one process a rate for the codes, and on request a short one a rate for the replica
# against the reference path, which the code runs leave out to halve their devices
set dir [spicerun::prepare trim]
set deck [spicerun::slurp [file join $here trim.sp]]
set reference_deck [spicerun::slurp [file join $here trim_reference.sp]]
set jobs {}
foreach {rate period periods shift} $rates {
    set fields [list PERIOD $period PERIODS $periods SHIFT [format %.10g [expr {$shift * $period}]]]
    lappend jobs [list [spicerun::subfolder $dir rate_$rate] trim $deck $fields]
    if {$reference} {
        lappend jobs [list [spicerun::subfolder $dir reference_$rate] trim_reference $reference_deck \
            [list PERIOD $period]]
    }
}
if {[catch {spicerun::parallel $jobs} logs]} {
    puts stderr $logs
    exit 1
}

set runs {}
foreach {rate period periods shift} $rates {
    set logs [lassign $logs code_log]
    set values [spicerun::values $code_log]
    if {$reference} {
        set logs [lassign $logs reference_log]
        set values [dict merge $values [spicerun::values $reference_log]]
    }
    foreach key {code0_ps code32_ps code63_ps step_min_ps step_max_ps} {
        if {[dict exists $values $key]} {
            puts "${key}_$rate = [dict get $values $key]"
        }
    }
    dict set runs $rate $values
}
if {[catch {
    set figures [trim::figures [dict get $runs 300] [dict get $runs 600]]
    if {$reference} {
        set figures [dict merge $figures [trim::replica [dict get $runs 300] [dict get $runs 600]]]
    }
} message]} {
    puts stderr $message
    exit 1
}
dict for {key value} $figures {
    puts "$key = $value"
}
