# line delay sensitivity to a step on its own supply, with VBP held by the loop filter at
# the corner's 533 MHz lock point
#   tclsh benches/supply.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts selection.tcl]

namespace eval supply {}

# delay from each crossing of the input through zero, in the window from start to stop, to
# the output's next crossing the same way, as lists of rising and falling delays; every delay
# must be shorter than the time to the input's next crossing the same way
proc supply::delays {times input output start stop} {
    if {$start >= $stop} {
        error "the delay window from $start to $stop is empty"
    }
    set result {}
    foreach edge {rise fall} {
        set inputs [measure::crossings $times $input 0.0 $edge]
        set outputs [measure::crossings $times $output 0.0 $edge]
        set delays {}
        foreach crossing $inputs next [lrange $inputs 1 end] {
            if {$crossing < $start || $crossing >= $stop} {
                continue
            }
            set found {}
            foreach arrival $outputs {
                if {$arrival > $crossing} {
                    set found $arrival
                    break
                }
            }
            if {$found eq {} || ($next ne {} && $found >= $next)} {
                error "the input's $edge at [format %.4g $crossing] s has no output $edge before the next"
            }
            lappend delays [expr {$found - $crossing}]
        }
        if {[llength $delays] == 0} {
            error "no input $edge between $start and $stop s"
        }
        dict set result $edge $delays
    }
    if {[llength [dict get $result rise]] != [llength [dict get $result fall]]} {
        error "the window from $start to $stop s holds unequal numbers of rising and falling edges"
    }
    return $result
}

# mean of the rising and falling delays in a window
proc supply::line_delay {times input output start stop} {
    set delays [supply::delays $times $input $output $start $stop]
    set all [concat [dict get $delays rise] [dict get $delays fall]]
    expr {[tcl::mathop::+ {*}$all] / [llength $all]}
}

# time average of a signal over a window inside the waveform
proc supply::mean {times values start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $start >= $stop} {
        error "the window from $start to $stop s lies outside the waveform"
    }
    set area 0.0
    set t0 $start
    set v0 [measure::value_at $times $values $start]
    foreach t1 $times v1 $values {
        if {$t1 <= $start} {
            continue
        }
        if {$t1 >= $stop} {
            set v1 [measure::value_at $times $values $stop]
            set area [expr {$area + 0.5 * ($v0 + $v1) * ($stop - $t0)}]
            break
        }
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    expr {$area / ($stop - $start)}
}

# the rising and falling delays of each period of a window, averaged period by period,
# as the largest less the smallest
proc supply::spread {times input output start period count} {
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + $k * $period}]
        lappend means [supply::line_delay $times $input $output $from [expr {$from + $period}]]
    }
    expr {[tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]}
}

# next VBP of the lock point search: a level whose delay lies within the tolerance of the
# goal ends it, otherwise the bracketing search on the reciprocal delay goes on
proc supply::next_level {points goal guess tolerance} {
    if {[llength $points] % 2} {
        error "the search points are not level and delay pairs"
    }
    set best {}
    foreach {level delay} $points {
        if {$delay ne {} && ![string is double -strict $delay]} {
            error "'$level $delay' is not a search point"
        }
        if {$delay eq {}} {
            continue
        }
        set error [expr {abs($delay - $goal)}]
        if {$error <= $tolerance * $goal && ($best eq {} || $error < [lindex $best 1])} {
            set best [list $level $error]
        }
    }
    if {$best ne {}} {
        return [list found [lindex $best 0]]
    }
    selection::level_search $points $goal $guess 0.0005 0.01
}

# delay before the step and after it has settled, with the supply, VBP and VBN averaged over
# the same periods; the windows hold whole periods, the later one ending a period before the
# run so that its last input edge has arrived
proc supply::figures {wave period stepat stop count} {
    set times [measure::column $wave time]
    set input [measure::column $wave input]
    set output [measure::column $wave output]
    if {$stop > [lindex $times end] + 1e-15} {
        error "the run ends at [lindex $times end] s, short of $stop s"
    }
    set stop [expr {min($stop, [lindex $times end])}]
    set before [expr {$stepat - ($count + 1) * $period}]
    set after [expr {$stop - ($count + 1) * $period}]
    if {$before < 0 || $after < $stepat} {
        error "the windows of $count periods do not fit before and after the step"
    }
    set result {}
    dict set result before [supply::line_delay $times $input $output $before [expr {$before + $count * $period}]]
    dict set result after [supply::line_delay $times $input $output $after [expr {$after + $count * $period}]]
    dict set result before_spread [supply::spread $times $input $output $before $period $count]
    dict set result after_spread [supply::spread $times $input $output $after $period $count]
    foreach name {supply control tail} {
        set values [measure::column $wave $name]
        set early [supply::mean $times $values [expr {$before + $period}] [expr {$before + ($count + 1) * $period}]]
        set late [supply::mean $times $values [expr {$after + $period}] $stop]
        dict set result $name [expr {$late - $early}]
    }

    # worst single edge from the step on, against the delay before it
    set worst 0.0
    set delays [supply::delays $times $input $output [expr {$stepat - $period}] [expr {$stop - $period}]]
    foreach delay [concat [dict get $delays rise] [dict get $delays fall]] {
        set change [expr {$delay - [dict get $result before]}]
        if {abs($change) > abs($worst)} {
            set worst $change
        }
    }
    dict set result worst $worst
    return $result
}

# printed figures of a step run; the sensitivity is the settled delay change over the
# settled supply change at the line, as a magnitude, since either sign counts against the limit
proc supply::report {figures step} {
    dict with figures {}

    # a window that moves by more than a tenth of the limit's 6 ps at 20 mV has not settled
    foreach {name spread} [list before $before_spread after $after_spread] {
        if {$spread > 0.6e-12} {
            error [format "the delay %s the step spreads by %.3f ps over its window" $name [expr {$spread * 1e12}]]
        }
    }
    if {$supply <= 0.5 * $step} {
        error [format "the line's supply moved by %.3f mV for a %.0f mV step" [expr {$supply * 1e3}] [expr {$step * 1e3}]]
    }
    set change [expr {($after - $before) * 1e12}]
    set stepmv [expr {$supply * 1e3}]
    dict create \
        delay_before_ns [format %.5f [expr {$before * 1e9}]] \
        delay_after_ns [format %.5f [expr {$after * 1e9}]] \
        delay_change_ps [format %.3f $change] \
        step_mv [format %.3f $stepmv] \
        vbp_change_mv [format %.3f [expr {$control * 1e3}]] \
        vbn_change_mv [format %.3f [expr {$tail * 1e3}]] \
        spread_before_ps [format %.3f [expr {$before_spread * 1e12}]] \
        spread_after_ps [format %.3f [expr {$after_spread * 1e12}]] \
        worst_edge_ps_per_mv [format %.4f [expr {abs($worst) * 1e12 / $stepmv}]] \
        sens_ps_per_mv [format %.4f [expr {abs($change) / $stepmv}]]
}

if {[info script] ne $::argv0} {
    return
}

# The loop holds the line's delay, not VBP, so a slower drawn line locks lower in VBP and
# the search goal is a delay. Each goal is this bench's delay at the loop bench's VBP in lock
# at 533 MHz on the schematic line (loop 1 at tt and ss, loop 2 at ff, clean-clone run of
# 346047d), which also serves as the first guess.
set goals {
    tt {delay 1.3725e-9 guess 0.681}
    ss {delay 1.1895e-9 guess 0.590}
    ff {delay 0.5602e-9 guess 0.670}
}

# 533 MHz, a 20 mV step after twelve periods, twelve more to settle, three-period windows
# From the operating point the delay rings by up to 10 ps for about ten periods while VBN
# settles on the switching line, so the step waits twelve. A trial with the step after four
# periods read five times the settled change. T/200 keeps the delay within 0.3 ps of T/400, which the
# search's 0.1 % needs; T/50 gives the same change but a delay 2.5 ps off.
set period 1.876e-9
set step 0.02
set edge 1e-9
set stepat [expr {12 * $period}]
set stop [expr {24 * $period}]
set count 3
set maxstep [expr {$period / 200}]
set runs 6

if {[catch {
    set corner [spicerun::corner]
    if {![dict exists $goals $corner]} {
        error "no 533 MHz lock delay is known at corner $corner"
    }
    set goal [dict get $goals $corner delay]
    set guess [dict get $goals $corner guess]

    # the drawn line's configuration brings the vcdl alone
    set dir [spicerun::prepare supply]
    set cells [spicerun::slurp [file join $dir cells.spice]]
    set fields {}
    foreach {field cell} {FILTER loop_filter AMPLIFIER swing_amplifier} {
        set line ""
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $cells]} {
            set line ".include [file normalize [file join $here .. spice $cell.sp]]"
        }
        lappend fields $field $line
    }
    lappend fields PERIOD $period STEPAT $stepat EDGE $edge MAXSTEP $maxstep
    set deck [spicerun::slurp [file join $here supply.sp]]

    # lock point: held runs up to the step's time
    set points {}
    set level {}
    for {set run 1} {$run <= $runs} {incr run} {
        lassign [supply::next_level $points $goal $guess 0.001] state next
        if {$state eq "found"} {
            set level $next
            break
        }
        set folder [spicerun::subfolder $dir search_$run]
        spicerun::run $folder supply $deck [concat $fields [list LEVEL $next STEP 0 STOP $stepat \
            POINTS [expr {int(3 * $stepat / $maxstep)}]]]
        set wave [measure::read_wave [file join $folder supply.wave]]
        set times [measure::column $wave time]
        if {[lindex $times end] < $stepat - 1e-15} {
            error "search run $run stopped at [lindex $times end] s, short of $stepat s"
        }
        set start [expr {$stepat - ($count + 1) * $period}]
        set delay [supply::line_delay $times [measure::column $wave input] [measure::column $wave output] \
            $start [expr {$start + $count * $period}]]
        puts [format "search_%d: vbp %.5f V, delay %.2f ps" $run $next [expr {$delay * 1e12}]]
        lappend points $next $delay
    }
    if {$level eq {}} {
        lassign [supply::next_level $points $goal $guess 0.001] state next
        if {$state ne "found"} {
            error "no VBP gives the lock delay of [expr {$goal * 1e9}] ns in $runs runs"
        }
        set level $next
    }

    # step with the filter holding VBP
    set folder [spicerun::subfolder $dir step]
    spicerun::run $folder supply $deck [concat $fields [list LEVEL $level STEP $step STOP $stop \
        POINTS [expr {int(3 * $stop / $maxstep)}]]]
    set figures [supply::figures [measure::read_wave [file join $folder supply.wave]] \
        $period $stepat $stop $count]
    set lines {}
    lappend lines [format "lock_goal_ns = %.4f" [expr {$goal * 1e9}]] [format "lock_vbp_v = %.5f" $level]
    dict for {name value} [supply::report $figures $step] {
        lappend lines "$name = $value"
    }
} message]} {
    puts stderr $message
    exit 1
}
puts [join $lines \n]
