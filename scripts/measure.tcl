# waveform measurements for the benches
#
# Waveforms come from ngspice's wrdata with wr_singlescale and wr_vecnames
# set: a header line of names, then one row of numbers per time point.

namespace eval measure {}

# read a wrdata file into a dict of name -> list of values
proc measure::read_wave {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform file $path holds no data"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} {
        error "waveform file $path does not start with a time column"
    }
    foreach name $names {
        dict set wave $name {}
    }
    set count [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "waveform file $path, line $row: [llength $fields] fields for $count names"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "waveform file $path, line $row: '$value' is not a number"
            }
            dict lappend wave $name $value
        }
    }
    return $wave
}

proc measure::column {wave name} {
    set name [string tolower $name]
    if {![dict exists $wave $name]} {
        error "no waveform named $name"
    }
    return [dict get $wave $name]
}

# times at which a signal crosses a level, rising or falling, interpolated
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings need matching time and value lists"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# value of a signal at one time, interpolated
proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $time} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [lindex $values end]
}

# signed error of each reference edge against the nearest feedback edge:
# positive when the feedback edge comes after the reference edge
proc measure::phase_errors {reference feedback} {
    if {[llength $feedback] == 0} {
        error "no feedback edges"
    }
    set result {}
    foreach ref $reference {
        set best {}
        foreach fb $feedback {
            set error [expr {$fb - $ref}]
            if {$best eq {} || abs($error) < abs($best)} {
                set best $error
            }
        }
        lappend result $best
    }
    return $result
}

# signed error of each feedback edge against the reference edge that the loop
# aims at: edges are counted from the release, and feedback edge k (from input
# edge k) must land on reference edge k + offset. A lock one period off, a
# harmonic, therefore reads as a whole period of error.
proc measure::paired_errors {reference feedback offset} {
    if {[llength $feedback] == 0} {
        error "no feedback edges"
    }
    set result {}
    set k 0
    foreach fb $feedback {
        set target [expr {$k + $offset}]
        if {$target >= [llength $reference]} {
            break
        }
        lappend result [expr {$fb - [lindex $reference $target]}]
        incr k
    }
    return $result
}

# largest |value| over the last count entries of a list
proc measure::worst_last {values count} {
    if {[llength $values] < $count} {
        error "only [llength $values] values, $count wanted"
    }
    set worst 0.0
    foreach value [lrange $values end-[expr {$count - 1}] end] {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

# first index after which every value stays within the tolerance; -1 when the
# last value is still outside
proc measure::settle_index {values tolerance} {
    set settled -1
    set index 0
    foreach value $values {
        if {abs($value) > $tolerance} {
            set settled -1
        } elseif {$settled < 0} {
            set settled $index
        }
        incr index
    }
    return $settled
}

# largest |error| over the last count reference edges
proc measure::hold_error {reference feedback count} {
    if {[llength $reference] < $count} {
        error "only [llength $reference] reference edges, $count wanted"
    }
    set last [lrange $reference end-[expr {$count - 1}] end]
    set worst 0.0
    foreach error [phase_errors $last $feedback] {
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    return $worst
}

# first reference edge after which every error stays within the tolerance;
# returns -1 when the last error is still outside
proc measure::settle_time {reference feedback tolerance} {
    set errors [phase_errors $reference $feedback]
    set settled -1
    foreach ref $reference error $errors {
        if {abs($error) > $tolerance} {
            set settled -1
        } elseif {$settled < 0} {
            set settled $ref
        }
    }
    return $settled
}

# rising edges of a signal between two times
proc measure::count_edges {times values level start stop} {
    set count 0
    foreach t [crossings $times $values $level rise] {
        if {$t >= $start && $t <= $stop} {
            incr count
        }
    }
    return $count
}

# share of samples above a level between two times, weighted by time
proc measure::high_fraction {times values level start stop} {
    set high 0.0
    set total 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        if {$b > $a} {
            set total [expr {$total + $b - $a}]
            if {($v0 + $v1) / 2.0 > $level} {
                set high [expr {$high + $b - $a}]
            }
        }
        set t0 $t1
        set v0 $v1
    }
    if {$total <= 0} {
        error "no samples between $start and $stop"
    }
    return [expr {$high / $total}]
}

# mean duty of the whole periods that start at rising crossings between two times,
# each period's high time from its own falling crossing
proc measure::duty_cycle {times values level start stop} {
    set rises {}
    foreach t [crossings $times $values $level rise] {
        if {$t >= $start && $t <= $stop} {
            lappend rises $t
        }
    }
    if {[llength $rises] < 2} {
        error "fewer than two rising edges between $start and $stop"
    }
    set falls [crossings $times $values $level fall]
    set sum 0.0
    set count 0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        foreach fall $falls {
            if {$fall > $rise} {
                break
            }
        }
        set sum [expr {$sum + ($fall - $rise) / ($next - $rise)}]
        incr count
    }
    return [expr {$sum / $count}]
}

# A loop's own response to a reference phase step. errors holds the error of every
# feedback edge against its reference edge and vbps the control voltage once that
# comparison's pump action is over; index stepped is the first comparison with the
# late reference edge, whose error is the step itself in any DLL. Both lists are
# first taken less their trend over the before comparisons ahead of the step.
# Returns the kick (the control's jump across the stepped comparison, volts), the
# cycles for the control's excess to fall to a tenth of the kick, interpolated, the
# stepped and first following errors, and the excess at each comparison from the
# stepped one on.
proc measure::step_response {errors vbps stepped step {before 8} {after 25}} {
    foreach name {errors vbps} {
        foreach value [set $name] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$name: '$value' is not a number"
            }
        }
    }
    if {![string is integer -strict $stepped] || $stepped < $before} {
        error "the step comes after only $stepped comparisons, $before wanted before it"
    }
    if {[llength $errors] < $stepped + $after + 1 || [llength $vbps] < $stepped + $after + 1} {
        error "the run ends less than $after comparisons after the step"
    }
    if {$step == 0} {
        error "a step of zero has no response"
    }

    # trends before the step, as lines through the before comparisons
    set trends {}
    foreach name {errors vbps} {
        set points [lrange [set $name] [expr {$stepped - $before}] [expr {$stepped - 1}]]
        set sx 0.0
        set sy 0.0
        set sxx 0.0
        set sxy 0.0
        set k [expr {-$before}]
        foreach y $points {
            set sx [expr {$sx + $k}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $k * $k}]
            set sxy [expr {$sxy + $k * $y}]
            incr k
        }
        set slope [expr {($before * $sxy - $sx * $sy) / ($before * $sxx - $sx * $sx)}]
        set mean [expr {$sy / $before}]
        dict set trends $name [list [expr {$mean - $slope * $sx / $before}] $slope]
    }
    set stepped_error [expr {[lindex $errors $stepped] - [trend_at [dict get $trends errors] 0]}]
    if {abs($stepped_error + $step) > 0.3 * abs($step)} {
        error [format "the stepped comparison's error of %.1f ps is not the step of %.1f ps" \
            [expr {$stepped_error * 1e12}] [expr {-$step * 1e12}]]
    }
    set first [expr {[lindex $errors [expr {$stepped + 1}]] - [trend_at [dict get $trends errors] 1]}]

    set excess {}
    for {set k 0} {$k <= $after} {incr k} {
        lappend excess [expr {[lindex $vbps [expr {$stepped + $k}]] - [trend_at [dict get $trends vbps] $k]}]
    }
    set kick [lindex $excess 0]
    set tenth {}
    for {set k 1} {$k <= $after} {incr k} {
        set now [expr {[lindex $excess $k] / $kick}]
        if {$now <= 0.1} {
            # between the two comparisons the excess is taken to fall geometrically
            set last [expr {[lindex $excess [expr {$k - 1}]] / $kick}]
            if {$now > 0} {
                set tenth [expr {$k - 1 + log($last / 0.1) / log($last / $now)}]
            } else {
                set tenth [expr {$k - 1 + ($last - 0.1) / ($last - $now)}]
            }
            break
        }
    }
    if {$tenth eq {}} {
        error "the control's excess did not fall to a tenth of the kick within $after comparisons"
    }
    dict create kick $kick tenth $tenth stepped_error $stepped_error first_error $first excess $excess
}

# value of a line {offset slope} at k
proc measure::trend_at {line k} {
    lassign $line offset slope
    expr {$offset + $slope * $k}
}

# the larger of the relative differences of a model's figures from the transistors',
# in percent of the transistors' figure; a sign that differs reads over 100 %
proc measure::agreement {model transistors names} {
    set worst {}
    foreach name $names {
        foreach side {model transistors} {
            if {![dict exists [set $side] $name]} {
                error "the $side give no $name"
            }
            if {![string is double -strict [dict get [set $side] $name]]} {
                error "the $side give '[dict get [set $side] $name]' for $name"
            }
        }
        set reference [dict get $transistors $name]
        if {$reference == 0} {
            error "the transistors give zero for $name"
        }
        set difference [expr {100.0 * abs([dict get $model $name] - $reference) / abs($reference)}]
        if {$worst eq {} || $difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

# numbers only, in lists of one length, at rising times
proc measure::check_trace {times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "a trace needs matching time and value lists of two points or more"
    }
    foreach name {times values} {
        foreach value [set $name] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$name: '$value' is not a number"
            }
        }
    }
    set last [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t <= $last} {
            error "time does not rise at $t"
        }
        set last $t
    }
}

# time average of a signal over each of count periods from start, trapezoidal
proc measure::cycle_averages {times values start period count} {
    check_trace $times $values
    if {![string is double -strict $period] || $period <= 0} {
        error "the period must be positive, not '$period'"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "the count of periods must be a positive integer, not '$count'"
    }
    set stop [expr {$start + $count * $period}]
    if {$start < [lindex $times 0] || $stop > [lindex $times end] * (1 + 1e-12)} {
        error [format "the trace from %.4g to %.4g s does not hold %d periods from %.4g s" \
            [lindex $times 0] [lindex $times end] $count $start]
    }
    set averages {}
    set edge $start
    set k 0
    set area 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        # split the step at every period boundary it holds
        while {$k < $count && $t1 > $edge + $period} {
            set end [expr {$edge + $period}]
            if {$end > $t0} {
                set a [expr {max($t0, $edge)}]
                set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
                set vb [expr {$v0 + ($v1 - $v0) * ($end - $t0) / ($t1 - $t0)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($end - $a)}]
            }
            lappend averages [expr {$area / $period}]
            set area 0.0
            set edge $end
            incr k
        }
        if {$k >= $count} {
            break
        }
        if {$t1 > $edge} {
            set a [expr {max($t0, $edge)}]
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set area [expr {$area + 0.5 * ($va + $v1) * ($t1 - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    if {$k < $count} {
        # the last period ends on the last sample, within rounding
        lappend averages [expr {$area / $period}]
    }
    return $averages
}

# A control's settling after a release. The control is averaged over whole periods
# from the release, and it has settled from the first period after which every run
# of window averages spreads less than tolerance, up to the end of the trace. Returns
# the settling time from the release, the control at the release, its settled value
# (the mean of the last window averages) and the spread of that last window; fails
# when the last window still spreads by tolerance or more.
proc measure::settling {times control release period window tolerance} {
    check_trace $times $control
    if {![string is integer -strict $window] || $window < 2} {
        error "the window must be two periods or more, not '$window'"
    }
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "the tolerance must be positive, not '$tolerance'"
    }
    if {![string is double -strict $release] || $release <= [lindex $times 0]
            || $release >= [lindex $times end]} {
        error "the release at '$release' s is not inside the trace"
    }
    set count [expr {int(floor(([lindex $times end] - $release) / $period * (1 + 1e-9)))}]
    if {$count < $window} {
        error [format "the trace ends %d periods after the release, %d wanted" $count $window]
    }
    set averages [cycle_averages $times $control $release $period $count]
    set last -1
    for {set k 0} {$k + $window <= $count} {incr k} {
        set part [lrange $averages $k [expr {$k + $window - 1}]]
        set spread [expr {[tcl::mathfunc::max {*}$part] - [tcl::mathfunc::min {*}$part]}]
        if {$spread >= $tolerance} {
            set last $k
        }
    }
    if {$spread >= $tolerance} {
        error [format "the control still moves by %.3g over the last %d periods, %.3g allowed" \
            $spread $window $tolerance]
    }
    set tail [lrange $averages end-[expr {$window - 1}] end]
    set settled [expr {[tcl::mathop::+ {*}$tail] / $window}]
    dict create settle [expr {($last + 1) * $period}] preset [value_at $times $control $release] \
        settled $settled spread $spread
}

# mean duty in percent over the last count whole periods of a clock, each period
# from a rising crossing of the level to the next, within 10 % of their mean length
# and with exactly one falling crossing
proc measure::duty {times values level count} {
    check_trace $times $values
    if {![string is integer -strict $count] || $count < 1} {
        error "the count of periods must be a positive integer, not '$count'"
    }
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]
    if {[llength $rises] < $count + 1} {
        error "only [llength $rises] rising edges, [expr {$count + 1}] wanted"
    }
    set high 0.0
    set rises [lrange $rises end-$count end]
    set mean [expr {([lindex $rises end] - [lindex $rises 0]) / $count}]
    foreach start [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        if {abs($next - $start - $mean) > 0.1 * $mean} {
            error [format "the period from %.4g s lasts %.4g s against a mean of %.4g s" \
                $start [expr {$next - $start}] $mean]
        }
        set inside {}
        foreach fall $falls {
            if {$fall > $start && $fall < $next} {
                lappend inside $fall
            }
        }
        if {[llength $inside] != 1} {
            error [format "the period from %.4g s holds %d falling edges" $start [llength $inside]]
        }
        set high [expr {$high + [lindex $inside 0] - $start}]
    }
    expr {100.0 * $high / ([lindex $rises end] - [lindex $rises 0])}
}

# The duty corrector's run from its release, read from a waveform file with time, the
# clock and the driven output, the control and IRESET. IRESET must fall once; the control
# must settle (see settling) and the duty is the mean over the last averaged periods of
# the run, which must lie inside the settled part. Returns the settling time, the control
# at the release and settled, its last spread, the duty of the clock and of the output in
# percent, and the run's length after the release.
proc measure::corrector_run {path level period window tolerance averaged \
        {names {v(fclk) v(dout) v(xcorrector.vc) v(ireset)}}} {
    lassign $names clock output control reset
    set wave [read_wave $path]
    set times [column $wave time]
    set releases [crossings $times [column $wave $reset] $level fall]
    if {[llength $releases] != 1} {
        error "IRESET falls [llength $releases] times, once wanted"
    }
    set release [lindex $releases 0]
    set settling [settling $times [column $wave $control] $release $period $window $tolerance]
    set settled [expr {$release + [dict get $settling settle]}]
    set first [lindex [crossings $times [column $wave $clock] $level rise] end-$averaged]
    if {$first eq {} || $first < $settled} {
        error [format "the duty's %d periods begin before the control settled %.4g s after the release" \
            $averaged [dict get $settling settle]]
    }
    dict create settle [dict get $settling settle] preset [dict get $settling preset] \
        settled [dict get $settling settled] spread [dict get $settling spread] \
        duty [duty $times [column $wave $clock] $level $averaged] \
        output_duty [duty $times [column $wave $output] $level $averaged] \
        length [expr {[lindex $times end] - $release}]
}

# set and reset delays of an edge-combining mux: from the selected clock's rising
# edge number `count` to the output's next rise, and from the deselected clock's
# next rise to the output's next fall
proc measure::edge_delays {times selected deselected output level count} {
    set starts [crossings $times $selected $level rise]
    if {[llength $starts] < $count} {
        error "the selected clock rises [llength $starts] times, fewer than $count"
    }
    set start [lindex $starts [expr {$count - 1}]]
    set set [first_after [crossings $times $output $level rise] $start "output rise"]
    set other [first_after [crossings $times $deselected $level rise] $start "deselected rise"]
    set reset [first_after [crossings $times $output $level fall] $other "output fall"]
    list [expr {$set - $start}] [expr {$reset - $other}]
}

proc measure::first_after {edges time what} {
    foreach edge $edges {
        if {$edge > $time} {
            return $edge
        }
    }
    error "no $what after $time"
}

# worst reach of the reset about the set over the loops: the highest delta at the
# control's fast end (1), the lowest at its slow end (0), and the largest move of
# the set delay between the ends; cases is loop -> end -> {set reset}
proc measure::reset_range {cases} {
    if {[dict size $cases] == 0} {
        error "no cases"
    }
    set low {}
    set high {}
    set shift 0.0
    dict for {loop ends} $cases {
        foreach end {0 1} {
            if {![dict exists $ends $end]} {
                error "loop $loop has no case at control end $end"
            }
        }
        lassign [dict get $ends 1] fastset fastreset
        lassign [dict get $ends 0] slowset slowreset
        set fast [expr {$fastreset - $fastset}]
        set slow [expr {$slowreset - $slowset}]
        if {$low eq {} || $fast > $low} {
            set low $fast
        }
        if {$high eq {} || $slow < $high} {
            set high $slow
        }
        set move [expr {abs($slowset - $fastset)}]
        if {$move > $shift} {
            set shift $move
        }
    }
    list $low $high $shift
}
