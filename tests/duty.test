package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set cases [file join [file dirname [info script]] cases]

set period 1.6667e-9
set pi 3.14159265358979

# a control preset to 0.75 V, released at 10 ns, falling 10 mV a period for count periods
# and then flat at 0.75 V less 10 mV times count, with 5 mV of ripple at the clock period;
# a kick of 3 mV after kick periods when kick is given
proc control {count periods {kick {}}} {
    global period pi
    set release 10e-9
    set times {}
    set values {}
    set steps [expr {50 * ($periods + 6)}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$release - 6 * $period + $i * $period / 50.0}]
        set k [expr {($t - $release) / $period}]
        set v 0.75
        if {$k > 0} {
            set v [expr {0.75 - 0.01 * min($k, $count)}]
            if {$kick ne {} && $k > $kick} {
                set v [expr {$v + 0.003}]
            }
            set v [expr {$v + 0.005 * sin(2 * $pi * $k)}]
        }
        lappend times $t
        lappend values $v
    }
    list $times $values $release
}

# a clock with given high share in each period, rising at delay
proc clock {high cycles {delay 0.2e-9}} {
    global period
    set times {}
    set values {}
    for {set k 0} {$k < $cycles} {incr k} {
        set rise [expr {$delay + $k * $period}]
        set fall [expr {$rise + [lindex $high [expr {min($k, [llength $high] - 1)}]] * $period}]
        foreach {t v} [list [expr {$rise - 20e-12}] 0.0 [expr {$rise + 20e-12}] 1.2 \
                [expr {$fall - 20e-12}] 1.2 [expr {$fall + 20e-12}] 0.0] {
            lappend times $t
            lappend values $v
        }
    }
    list $times $values
}

proc near {a b tolerance} {
    expr {abs($a - $b) < $tolerance}
}

test averages-ripple {whole periods average the ripple out} -body {
    lassign [control 10 30] t v release
    set averages [measure::cycle_averages $t $v $release $period 12]
    list [near [lindex $averages 0] 0.745 1e-5] [near [lindex $averages 9] 0.655 1e-5] \
        [near [lindex $averages 11] 0.65 1e-5]
} -result {1 1 1}

test averages-short {a trace shorter than the periods asked fails} -body {
    lassign [control 10 30] t v release
    measure::cycle_averages $t $v $release $period 40
} -returnCodes error -match glob -result {*does not hold 40 periods*}

test settled-known {a control that stops after 20 periods settles at 20 periods} -body {
    lassign [control 20 50] t v release
    set r [measure::settling $t $v $release $period 16 1e-3]
    list [near [dict get $r settle] [expr {20 * $period}] 1e-15] [near [dict get $r preset] 0.75 1e-9] \
        [near [dict get $r settled] 0.55 1e-5] [expr {[dict get $r spread] < 1e-4}]
} -result {1 1 1 1}

test settled-fast {a control that stops after 5 periods is not read as 20} -body {
    lassign [control 5 50] t v release
    near [dict get [measure::settling $t $v $release $period 16 1e-3] settle] [expr {5 * $period}] 1e-15
} -result 1

test settled-kick {a control that moves again after it was still settles after the move} -body {
    lassign [control 10 60 35] t v release
    set r [measure::settling $t $v $release $period 16 1e-3]
    list [near [dict get $r settle] [expr {35 * $period}] 1e-15] [near [dict get $r settled] 0.653 1e-5]
} -result {1 1}

test unsettled-ramp {a control still falling at the end fails} -body {
    lassign [control 100 50] t v release
    measure::settling $t $v $release $period 16 1e-3
} -returnCodes error -match glob -result {the control still moves by 0.15 over the last 16 periods*}

test unsettled-short {a trace that ends within the window after the release fails} -body {
    lassign [control 2 10] t v release
    measure::settling $t $v $release $period 16 1e-3
} -returnCodes error -match glob -result {the trace ends 10 periods after the release, 16 wanted}

test unsettled-no-release {a release outside the trace fails} -body {
    lassign [control 2 30] t v release
    list [catch {measure::settling $t $v -1e-9 $period 16 1e-3} message] $message \
        [catch {measure::settling $t $v 1e-6 $period 16 1e-3} message] $message
} -result {1 {the release at '-1e-9' s is not inside the trace} 1 {the release at '1e-6' s is not inside the trace}}

test duty-known {a 47 % clock reads 47 %} -body {
    lassign [clock 0.47 20] t v
    near [measure::duty $t $v 0.6 16] 47.0 1e-6
} -result 1

test duty-swapped {the low share is not taken for the high share} -body {
    lassign [clock 0.3 20] t v
    set inverted {}
    foreach value $v {
        lappend inverted [expr {1.2 - $value}]
    }
    list [near [measure::duty $t $v 0.6 16] 30.0 1e-6] [near [measure::duty $t $inverted 0.6 16] 70.0 1e-6]
} -result {1 1}

test duty-last {only the last periods count} -body {
    lassign [clock {0.6 0.6 0.6 0.6 0.4} 12] t v
    near [measure::duty $t $v 0.6 6] 40.0 1e-6
} -result 1

test duty-runt {a runt pulse that splits a period fails} -body {
    lassign [clock 0.5 10] t v
    set at [expr {4 * 8 + 2}]
    set rise [expr {0.2e-9 + 8 * $period}]
    set t [linsert $t $at [expr {$rise + 0.2e-9}] [expr {$rise + 0.22e-9}] [expr {$rise + 0.3e-9}] [expr {$rise + 0.32e-9}]]
    set v [linsert $v $at 1.2 0.0 0.0 1.2]
    measure::duty $t $v 0.6 4
} -returnCodes error -match glob -result {the period from * lasts *}

test duty-too-few {fewer periods than asked fails} -body {
    lassign [clock 0.5 5] t v
    measure::duty $t $v 0.6 16
} -returnCodes error -result {only 5 rising edges, 17 wanted}

test duty-garbled {a garbled value fails} -body {
    lassign [clock 0.5 20] t v
    measure::duty $t [lreplace $v 7 7 1.2x] 0.6 4
} -returnCodes error -result {values: '1.2x' is not a number}

test duty-missing {a missing trace fails} -body {
    measure::duty {} {} 0.6 4
} -returnCodes error -match glob -result {a trace needs*}

test settling-garbled {a garbled control fails} -body {
    lassign [control 10 30] t v release
    measure::settling $t [lreplace $v 40 40 nan] $release $period 16 1e-3
} -returnCodes error -result {values: 'nan' is not a number}

test settling-mismatched {a control shorter than its time list fails} -body {
    lassign [control 10 30] t v release
    measure::settling $t [lrange $v 0 end-1] $release $period 16 1e-3
} -returnCodes error -match glob -result {a trace needs*}

# a corrector run as the bench writes it: IRESET falling at 10 ns (falls of them given),
# the control of the control proc, FCLK with the given high share and DOUT with another
proc run_file {name count periods {falls 1} {high 0.48} {outhigh 0.51}} {
    global period
    lassign [control $count $periods] times values release
    set path [file join [temporaryDirectory] $name]
    set f [open $path w]
    puts $f "time v(fclk) v(dout) v(xcorrector.vc) v(ireset)"
    foreach t $times v $values {
        set phase [expr {fmod($t + 100 * $period - 0.3e-9, $period)}]
        set reset [expr {$t < $release ? 1.2 : 0.0}]
        if {$falls == 0} {
            set reset 1.2
        } elseif {$falls == 2 && $t > $release + 5 * $period && $t < $release + 6 * $period} {
            set reset 1.2
        }
        puts $f [format "%.12e %.6f %.6f %.6f %.3f" $t [edge $phase $high] [edge $phase $outhigh] $v $reset]
    }
    close $f
    return $path
}

# a clock level at a phase of its period, with 80 ps ramps centred on its crossings, so
# that the samples on both sides of a crossing lie on its ramp
proc edge {phase high} {
    global period
    set fall [expr {$high * $period}]
    if {$phase < 40e-12} {
        return [expr {0.6 + 0.6 * $phase / 40e-12}]
    } elseif {$phase < $fall - 40e-12} {
        return 1.2
    } elseif {$phase < $fall + 40e-12} {
        return [expr {0.6 - 0.6 * ($phase - $fall) / 40e-12}]
    } elseif {$phase < $period - 40e-12} {
        return 0.0
    }
    expr {0.6 * ($phase - $period + 40e-12) / 40e-12}
}

test run-known {a run read from its file gives the settling, control and both duties} -body {
    set r [measure::corrector_run [run_file settled.txt 20 50] 0.6 $period 16 1e-3 15]
    list [near [dict get $r settle] [expr {20 * $period}] 1e-15] [near [dict get $r preset] 0.75 1e-6] \
        [near [dict get $r settled] 0.55 1e-4] [near [dict get $r duty] 48.0 1e-3] \
        [near [dict get $r output_duty] 51.0 1e-3]
} -result {1 1 1 1 1}

test run-no-release {a run whose IRESET never falls fails} -body {
    measure::corrector_run [run_file held.txt 20 50 0] 0.6 $period 16 1e-3 15
} -returnCodes error -result {IRESET falls 0 times, once wanted}

test run-two-releases {a run whose IRESET falls twice fails} -body {
    measure::corrector_run [run_file twice.txt 20 50 2] 0.6 $period 16 1e-3 15
} -returnCodes error -result {IRESET falls 2 times, once wanted}

test run-unsettled {a run that ends with its control still moving fails} -body {
    measure::corrector_run [run_file moving.txt 60 50] 0.6 $period 16 1e-3 15
} -returnCodes error -match glob -result {the control still moves by*}

test run-duty-early {a duty window that reaches back before the settling fails} -body {
    measure::corrector_run [run_file late.txt 30 50] 0.6 $period 16 1e-3 25
} -returnCodes error -match glob -result {the duty's 25 periods begin before the control settled*}

test run-missing {a missing file fails} -body {
    measure::corrector_run [file join $cases no_such_run.txt] 0.6 $period 16 1e-3 15
} -returnCodes error -match glob -result {no waveform file*}

test run-garbled {a garbled file fails} -body {
    measure::corrector_run [file join $cases wave_garbled.txt] 0.6 $period 16 1e-3 15
} -returnCodes error -match glob -result {*is not a number}

test run-no-control {a file without the control fails} -body {
    measure::corrector_run [file join $cases wave_ok.txt] 0.6 $period 16 1e-3 15
} -returnCodes error -result {no waveform named v(ireset)}


foreach name {settled held twice moving late} {
    file delete [file join [temporaryDirectory] $name.txt]
}
cleanupTests
