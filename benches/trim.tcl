# replica trim over all 64 codes at 300 and 600 MHz
#   tclsh benches/trim.tcl      (SPICE_JOBS sets the ngspice processes run at once, 4 by default)

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]

namespace eval trim {
    variable keys {step_max_ps step_min_ps span_up_ps span_down_ps replica_ns replica_mw}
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

# worst steps and spans over both rates, the replica at each and its power at 600 MHz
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
    dict set result replica_ns $replica_ns(300)
    dict set result replica_600_ns $replica_ns(600)
    dict set result replica_mw $replica_mw(600)
    return $result
}

if {[info script] ne $::argv0} {
    return
}

# rate, period, periods a code and the code counter's offset in periods
set rates {
    300 3.3333e-9 1 0.9
    600 1.6667e-9 2 0.3
}

# one process a rate for the codes, and a short one a rate for the replica against the
# reference path, which the code runs leave out to halve their devices
set dir [spicerun::prepare trim]
set deck [spicerun::slurp [file join $here trim.sp]]
set reference_deck [spicerun::slurp [file join $here trim_reference.sp]]
set jobs {}
foreach {rate period periods shift} $rates {
    set fields [list PERIOD $period PERIODS $periods SHIFT [format %.10g [expr {$shift * $period}]]]
    lappend jobs [list [spicerun::subfolder $dir rate_$rate] trim $deck $fields]
    lappend jobs [list [spicerun::subfolder $dir reference_$rate] trim_reference $reference_deck [list PERIOD $period]]
}
if {[catch {spicerun::parallel $jobs} logs]} {
    puts stderr $logs
    exit 1
}

set runs {}
foreach {rate period periods shift} $rates {code_log reference_log} $logs {
    set values [dict merge [spicerun::values $code_log] [spicerun::values $reference_log]]
    foreach key {code0_ps code32_ps code63_ps step_min_ps step_max_ps} {
        if {[dict exists $values $key]} {
            puts "${key}_$rate = [dict get $values $key]"
        }
    }
    dict set runs $rate $values
}
if {[catch {trim::figures [dict get $runs 300] [dict get $runs 600]} figures]} {
    puts stderr $figures
    exit 1
}
dict for {key value} $figures {
    puts "$key = $value"
}
