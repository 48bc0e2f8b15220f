# figures of the selection bench

namespace eval selection {
    # least distance of the chosen target above the preset delay, the smallest guard
    variable low_margin 50e-12
    # share of the curve's top kept free for drift after lock
    variable high_margin 0.10
}

proc selection::edges_after {wave name level time} {
    set result {}
    foreach t [measure::crossings [measure::column $wave time] [measure::column $wave $name] $level rise] {
        if {$t > $time} {
            lappend result $t
        }
    }
    return $result
}

# loop chosen, preset delays and enables of one selection run. Loop 2 locks the LCLKB
# edge that follows the first ICLK fall, so its preset delay (d0_loop2) is that edge
# less the input's high time, which can differ from d0 by the skew of the two paths.
proc selection::case {wave half release high} {
    set time [measure::column $wave time]
    set reference [edges_after $wave v(refclk) $half $release]
    set feedback [edges_after $wave v(lclk) $half $release]
    if {[llength $reference] < 1} {
        error "no REFCLK edge after the release"
    }
    set end [lindex $time end]
    set loop [expr {[measure::value_at $time [measure::column $wave v(lsel)] $end] > $half ? 2 : 1}]
    set en1 [expr {[measure::value_at $time [measure::column $wave v(en1)] $end] > $half}]
    set en2 [expr {[measure::value_at $time [measure::column $wave v(en2)] $end] > $half}]
    set enable_ok [expr {($loop == 1 && $en1 && !$en2) || ($loop == 2 && $en2 && !$en1)}]
    dict set result loop $loop
    # a line that passes no edge has no preset delay, and the case counts as wrong
    dict set result d0 {}
    dict set result d0_loop2 {}
    if {[llength $feedback] >= 1} {
        set first [lindex $reference 0]
        dict set result d0 [expr {[lindex $feedback 0] - $first}]
        set complement [edges_after $wave v(lclkb) $half [lindex $feedback 0]]
        if {[llength $complement] >= 1} {
            dict set result d0_loop2 [expr {[lindex $complement 0] - $first - $high}]
        }
    }
    dict set result enable_ok $enable_ok
    dict set result vbp0 [measure::value_at $time [measure::column $wave v(vbp)] $release]
    return $result
}

# longest delay within the control window: at its top, or where the line stalls below it
proc selection::reach {pairs top} {
    set last {}
    foreach {x y} $pairs {
        if {$x <= $top} {
            set last $y
        }
    }
    if {[lindex $pairs end-1] >= $top} {
        return [interpolate $pairs $top]
    }
    if {$last eq {}} {
        error "no point of the curve lies within the window"
    }
    return $last
}

# linear interpolation in a flat list of x y pairs sorted by x
proc selection::interpolate {pairs x} {
    set previous {}
    foreach {x1 y1} $pairs {
        if {$x1 == $x} {
            return $y1
        }
        if {$previous ne {} && $x1 > $x} {
            lassign $previous x0 y0
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous [list $x1 $y1]
    }
    error "$x lies outside the curve"
}

# 1 when the chosen loop's target lies within the curve with its margins
proc selection::judge {period duty loop d0 reach} {
    variable low_margin
    variable high_margin
    switch -- $loop {
        1 {set target $period}
        2 {set target [expr {(1.0 - $duty) * $period}]}
        default {error "no loop $loop"}
    }
    expr {$target - $d0 >= $low_margin && $target * (1.0 + $high_margin) <= $reach}
}

# a DC sweep written by wrdata: the sweep variable first, then the vectors
proc selection::read_sweep {path} {
    if {![file readable $path]} {
        error "no sweep file $path"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 3} {
        error "sweep file $path holds no data"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "sweep file $path has no header line"
        }
        dict set sweep $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "sweep file $path, line $row: [llength $fields] fields for [llength $names] names"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "sweep file $path, line $row: '$value' is not a number"
            }
            dict lappend sweep $name $value
        }
    }
    return $sweep
}

# floor and ceiling of the VBP window from a rising sweep of VBP and the
# detector's logic node, which must be low at both ends of the sweep
proc selection::window {levels flags half} {
    if {[llength $levels] != [llength $flags] || [llength $levels] < 2} {
        error "the window needs matching VBP and flag lists"
    }
    set previous {}
    foreach level $levels {
        if {$previous ne {} && $level <= $previous} {
            error "the VBP sweep does not rise at $level V"
        }
        set previous $level
    }
    if {[lindex $flags 0] > $half} {
        error "the window is open at the bottom of the sweep"
    }
    if {[lindex $flags end] > $half} {
        error "the window is open at the top of the sweep"
    }
    set floors [measure::crossings $levels $flags $half rise]
    set ceilings [measure::crossings $levels $flags $half fall]
    if {[llength $floors] == 0} {
        error "the window never opens"
    }
    if {[llength $floors] > 1 || [llength $ceilings] > 1} {
        error "the window opens more than once"
    }
    return [list [lindex $floors 0] [lindex $ceilings 0]]
}

# 1 when the delay rises strictly from each level to the next
proc selection::monotonic {pairs} {
    if {[llength $pairs] < 4 || [llength $pairs] % 2} {
        error "a curve needs at least two level and delay pairs"
    }
    set previous {}
    foreach {level delay} $pairs {
        if {![string is double -strict $level] || ![string is double -strict $delay]} {
            error "'$level $delay' is not a curve point"
        }
        if {$previous ne {}} {
            lassign $previous last_level last_delay
            if {$level <= $last_level} {
                error "curve levels do not rise at $level V"
            }
            if {$delay <= $last_delay} {
                return 0
            }
        }
        set previous [list $level $delay]
    }
    return 1
}

# period at which the loop-2 edge pair meets its guard, low * T = d0 + guard with low the
# input's low share (T/2 at 50 % duty), and d0 + guard taken as a line through two
# periods, each given as {period lead}
proc selection::boundary_period {first second {low 0.5}} {
    lassign $first period1 lead1
    lassign $second period2 lead2
    foreach value [list $period1 $lead1 $period2 $lead2] {
        if {![string is double -strict $value] || $value <= 0} {
            error "'$value' is not a period or delay"
        }
    }
    if {![string is double -strict $low] || $low <= 0 || $low >= 1} {
        error "'$low' is not a share of the period"
    }
    if {$period1 == $period2} {
        error "the boundary needs two different periods"
    }
    set slope [expr {($lead2 - $lead1) / ($period2 - $period1)}]
    if {$slope >= $low} {
        error "the preset delay grows too fast with the period for a boundary"
    }
    expr {($lead1 - $slope * $period1) / ($low - $slope)}
}

# the two neighbouring codes between which the preset delay passes a limit,
# with the delay taken as linear between the measured codes
proc selection::boundary_codes {pairs limit} {
    set inverse {}
    set previous {}
    foreach {code delay} $pairs {
        if {$previous ne {} && ($code <= [lindex $previous 0] || $delay <= [lindex $previous 1])} {
            error "the preset delay does not rise with the code at code $code"
        }
        lappend inverse $delay $code
        set previous [list $code $delay]
    }
    if {[llength $inverse] < 4} {
        error "the boundary needs at least two codes"
    }
    if {$limit <= [lindex $inverse 0] || $limit >= [lindex $inverse end-1]} {
        error "the limit lies outside the measured codes"
    }
    set lower [expr {int(floor([interpolate $inverse $limit] + 1e-6))}]
    set lower [expr {min($lower, [lindex $pairs end-1] - 1)}]
    return [list $lower [expr {$lower + 1}]]
}

# delay, VBP and VBN at the first LCLK rise of a curve run; the delay is empty when
# the line stalls, that is when no rise comes within the limit or the next one is
# not about a period later
proc selection::curve_point {wave half release period limit} {
    set time [measure::column $wave time]
    set reference [edges_after $wave v(refclk) $half $release]
    set feedback [edges_after $wave v(lclk) $half $release]
    if {[llength $reference] < 1} {
        error "no REFCLK edge after the release"
    }
    dict set result delay {}
    if {[llength $feedback] < 2} {
        return $result
    }
    set delay [expr {[lindex $feedback 0] - [lindex $reference 0]}]
    set interval [expr {[lindex $feedback 1] - [lindex $feedback 0]}]
    if {$delay > $limit || abs($interval - $period) > 0.2 * $period} {
        return $result
    }
    set edge [lindex $feedback 0]
    dict set result delay $delay
    dict set result vbp [measure::value_at $time [measure::column $wave v(vbp)] $edge]
    dict set result vbn [measure::value_at $time [measure::column $wave v(vbn)] $edge]
    return $result
}

# longest delay at another code: the trim adds the same offset at every VBP, so the
# curve taken at code 32 shifts by the code's preset delay less that of code 32
proc selection::reach_at_code {dmax d0 d0_code32} {
    foreach value [list $dmax $d0 $d0_code32] {
        if {![string is double -strict $value]} {
            error "'$value' is not a delay"
        }
    }
    expr {$dmax + $d0 - $d0_code32}
}

# fails unless the run goes on for at least after past REFCLK's third rise since the
# release, which sets the enables, and LSEL and both enables hold still in its last quiet
proc selection::settled {wave half release after quiet} {
    set time [measure::column $wave time]
    set end [lindex $time end]
    set reference [edges_after $wave v(refclk) $half $release]
    if {[llength $reference] < 3} {
        error "the run ended before REFCLK's third rise"
    }
    if {$end - [lindex $reference 2] < $after} {
        error [format "the run ended %.0f ps after REFCLK's third rise" \
            [expr {($end - [lindex $reference 2]) * 1e12}]]
    }
    foreach name {v(lsel) v(en1) v(en2)} {
        set values [measure::column $wave $name]
        foreach edge {rise fall} {
            foreach moment [measure::crossings $time $values $half $edge] {
                if {$moment > $end - $quiet} {
                    error [format "%s moved %.0f ps before the end of the run" $name \
                        [expr {($end - $moment) * 1e12}]]
                }
            }
        }
    }
}

# 1 when a curve run holds the two LCLK rises after the release that curve_point reads,
# so a shorter run gives the same point as a longer one
proc selection::curve_complete {wave half release} {
    expr {[llength [edges_after $wave v(lclk) $half $release]] >= 2}
}

# Bisection for the last code that picks loop 2, with the selection falling from loop 2
# to loop 1 as the code rises. seen holds the loop read at each code run so far. Codes
# low and high are taken as loop 2 and loop 1 while they are still unread, so the search
# can go ahead of their runs. Returns {probe CODE} for the next run, {wait {}} while an
# end of the closed bracket is unread, or {found CODE} once CODE picks loop 2 and
# CODE + 1 loop 1.
proc selection::code_search {seen low high} {
    foreach value [list $low $high] {
        if {![string is integer -strict $value]} {
            error "'$value' is not a code"
        }
    }
    if {$low >= $high} {
        error "the search needs a low code under its high code, not $low and $high"
    }
    set codes [lsort -integer [dict keys $seen]]
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "'$code' is not a code"
        }
        if {[dict get $seen $code] ni {1 2}} {
            error "code $code read '[dict get $seen $code]' where loop 1 or 2 was expected"
        }
    }
    set first_loop1 {}
    foreach code $codes {
        set loop [dict get $seen $code]
        if {$loop == 1 && $first_loop1 eq {}} {
            set first_loop1 $code
        } elseif {$loop == 2 && $first_loop1 ne {}} {
            error "the selection is not monotonic: code $first_loop1 picks loop 1 and code $code loop 2"
        }
    }

    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {![dict exists $seen $middle]} {
            return [list probe $middle]
        }
        if {[dict get $seen $middle] == 2} {
            set low $middle
        } else {
            set high $middle
        }
    }

    if {![dict exists $seen $low] || ![dict exists $seen $high]} {
        return [list wait {}]
    }
    if {[dict get $seen $low] != 2} {
        error "code $low picks loop 1, so no code of the range picks loop 2"
    }
    if {[dict get $seen $high] != 1} {
        error "code $high picks loop 2, so the range holds no loop-1 code above the last loop-2 code"
    }
    list found $low
}

# Next value to run in an integer search that starts from a guess. low and high are the
# closest values read so far on each side of a step, and guess is the last value expected
# to read as low does. The guess runs first, then the value past it, and further runs lie
# 3, 7, 15 ... away from the guess until the step is bracketed, or halve the bracket once
# that is nearer. Empty once low and high are neighbours.
proc selection::guided_probe {low high guess} {
    foreach value [list $low $high $guess] {
        if {![string is integer -strict $value]} {
            error "'$value' is not a whole number"
        }
    }
    if {$low >= $high} {
        error "the search needs a low end under its high end, not $low and $high"
    }
    if {$high - $low <= 1} {
        return {}
    }
    set middle [expr {($low + $high) / 2}]
    if {$guess > $low && $guess < $high} {
        return $guess
    }
    if {$guess <= $low} {
        return [expr {min(2 * $low - $guess + 1, $middle)}]
    }
    expr {max(2 * $high - $guess - 1, $middle)}
}

# delay of a loop's own edge pair in a run with VBP held, taken on the input's second
# cycle after the release, because the first edge after the reset runs slower than the
# edges that follow it. Loop 1 pairs REFCLK's second rise with the LCLK rise from the
# same input rise, loop 2 with the LCLKB rise from the input's next fall, less the high
# time. Near the top of the window the line can leave LCLK high through the reset, and
# then the first input rise passes no LCLK rise, so the count starts one rise later.
# Empty when the edge is missing or later than limit, as on a stalled line.
proc selection::held_delay {wave half release high loop limit} {
    foreach value [list $release $high $limit] {
        if {![string is double -strict $value]} {
            error "'$value' is not a time"
        }
    }
    if {$loop ni {1 2}} {
        error "no loop $loop"
    }
    set reference [edges_after $wave v(refclk) $half $release]
    if {[llength $reference] < 2} {
        error "fewer than two REFCLK edges after the release"
    }
    if {$loop == 1} {
        set name v(lclk)
        set offset 0.0
        set time [measure::column $wave time]
        set index [expr {[measure::value_at $time [measure::column $wave $name] $release] > $half ? 0 : 1}]
    } else {
        set name v(lclkb)
        set offset $high
        set index 1
    }
    set edges [edges_after $wave $name $half $release]
    if {[llength $edges] <= $index} {
        return {}
    }
    set delay [expr {[lindex $edges $index] - [lindex $reference 1] - $offset}]
    if {$delay > $limit} {
        return {}
    }
    return $delay
}

# Search for the VBP at which a held line's delay reaches goal. points holds the level and
# delay of each run so far, with an empty delay for a stalled line, which counts as longer
# than any goal. guess is the first level to run. Returns {probe LEVEL} for the next run or
# {found LEVEL} once the goal is bracketed within tolerance volts or met within 0.2 %,
# interpolated between the bracketing levels, or the stalled level that closes the bracket.
# Levels are interpolated on the reciprocal of the delay, which runs nearly straight to
# zero at the stall where the delay itself climbs steeply.
proc selection::level_search {points goal guess tolerance {step 0.01} {floor 0.0}} {
    foreach value [list $goal $guess $tolerance $step $floor] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$goal <= 0} {
        error "the goal must be a positive delay"
    }
    if {[llength $points] % 2} {
        error "the search points are not level and delay pairs"
    }
    set below {}
    set above {}
    set known {}
    foreach {level delay} $points {
        if {![string is double -strict $level] || ($delay ne {} && ![string is double -strict $delay])
                || ($delay ne {} && $delay <= 0)} {
            error "'$level $delay' is not a search point"
        }
        if {$delay ne {}} {
            lappend known [list $level [expr {1.0 / $delay}]]
        }
        if {$delay ne {} && $delay < $goal} {
            if {$below eq {} || $level > [lindex $below 0]} {
                set below [list $level $delay]
            }
        } elseif {$above eq {} || $level < [lindex $above 0]} {
            set above [list $level $delay]
        }
    }
    if {$below ne {} && $above ne {} && [lindex $below 0] >= [lindex $above 0]} {
        error "the delay falls with VBP at [lindex $above 0] V"
    }
    if {$below eq {} && $above eq {}} {
        return [list probe $guess]
    }
    set inverse [expr {1.0 / $goal}]
    set known [lsort -real -index 0 $known]

    # one side only: step on from the nearest level along the slope of the two nearest,
    # stretched a tenth so that the next run closes the bracket
    if {$above eq {} || $below eq {}} {
        set move $step
        set ends [expr {$above eq {} ? [lrange $known end-1 end] : [lrange $known 0 1]}]
        if {[llength $ends] == 2} {
            lassign $ends first second
            lassign $first level1 inverse1
            lassign $second level2 inverse2
            if {$inverse2 < $inverse1} {
                set nearest [expr {$above eq {} ? $inverse2 : $inverse1}]
                set move [expr {1.1 * abs($nearest - $inverse) * ($level2 - $level1) / ($inverse1 - $inverse2)}]
                set move [expr {min(max($move, $tolerance), 4 * $step)}]
            }
        }
        if {$above eq {}} {
            return [list probe [expr {[lindex $below 0] + $move}]]
        }
        set level [expr {[lindex $above 0] - $move}]
        if {$level < $floor} {
            error "the goal lies under the delay at the lowest level"
        }
        return [list probe $level]
    }

    lassign $below low low_delay
    lassign $above high high_delay
    if {$high_delay eq {}} {
        if {$high - $low <= $tolerance} {
            return [list found $high]
        }
        return [list probe [expr {($low + $high) / 2.0}]]
    }
    set low_inverse [expr {1.0 / $low_delay}]
    set high_inverse [expr {1.0 / $high_delay}]
    set level [expr {$low + ($low_inverse - $inverse) * ($high - $low) / ($low_inverse - $high_inverse)}]
    if {$high - $low <= $tolerance || $goal - $low_delay <= 0.002 * $goal
            || $high_delay - $goal <= 0.002 * $goal} {
        return [list found $level]
    }
    set margin [expr {0.02 * ($high - $low)}]
    list probe [expr {min(max($level, $low + $margin), $high - $margin)}]
}

# the smallest of named figures, given as a flat list of names and values
proc selection::least {pairs} {
    if {[llength $pairs] < 2 || [llength $pairs] % 2} {
        error "no named figures to compare"
    }
    set result {}
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            error "$name reads '$value', not a number"
        }
        if {$result eq {} || $value < [lindex $result 1]} {
            set result [list $name $value]
        }
    }
    return $result
}
