namespace eval model {}

proc model::numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name: '$value' is not a number"
        }
    }
}

# Phase gain per reference cycle, 1 - e(k+1)/e(k), as a geometric mean over
# the cycles whose distance from the final error lies between low and high.
# The final error is the mean of the last 10, so a static offset is removed.
# Reference edges before the feedback starts give errors near a period, which
# fall outside the band and drop out.
proc model::loop_gain {errors low high} {
    numbers errors $errors
    if {[llength $errors] < 20} {
        error "only [llength $errors] phase errors"
    }

    set final 0.0
    foreach error [lrange $errors end-9 end] {
        set final [expr {$final + $error / 10.0}]
    }

    set sum 0.0
    set count 0
    set previous ""
    foreach error $errors {
        set distance [expr {$error - $final}]
        if {$previous ne "" && abs($previous) >= $low && abs($previous) <= $high
            && $distance * $previous > 0} {
            set sum [expr {$sum + log($distance / $previous)}]
            incr count
        }
        set previous $distance
    }
    if {$count < 3} {
        error "only $count cycles between [expr {$low * 1e12}] and [expr {$high * 1e12}] ps"
    }
    return [expr {1.0 - exp($sum / $count)}]
}

# The line passes every edge, so the kth output edge belongs to the kth input
# edge. Pairing by count rather than by nearest edge keeps a harmonic lock
# visible when the delay exceeds a period.
proc model::final_delay {inputs outputs} {
    numbers inputs $inputs
    numbers outputs $outputs
    set count [llength $outputs]
    if {$count == 0} {
        error "no output edges"
    }
    if {$count > [llength $inputs]} {
        error "more output edges than input edges"
    }
    return [expr {[lindex $outputs end] - [lindex $inputs [expr {$count - 1}]]}]
}

# last rise minus the latest fall before it
proc model::low_time {rises falls} {
    numbers rises $rises
    numbers falls $falls
    if {[llength $rises] == 0} {
        error "no rising edge"
    }
    set rise [tcl::mathfunc::max {*}$rises]
    set fall ""
    foreach time $falls {
        if {$time < $rise && ($fall eq "" || $time > $fall)} {
            set fall $time
        }
    }
    if {$fall eq ""} {
        error "no falling edge before the last rise"
    }
    return [expr {$rise - $fall}]
}

# a case locks when the chosen loop's error has stayed within the tolerance over
# its last reference edges and the total delay sits at the target, not a period away
proc model::locked {figures tolerance} {
    foreach name {settled hold_err delay target} {
        if {![dict exists $figures $name]} {
            error "no $name among the figures"
        }
    }
    set settled [dict get $figures settled]
    if {$settled eq {}} {
        return 0
    }
    numbers figures [list $settled [dict get $figures hold_err] [dict get $figures delay] [dict get $figures target]]
    expr {[dict get $figures hold_err] <= $tolerance
        && abs([dict get $figures delay] - [dict get $figures target]) <= $tolerance}
}

# ends of the longest run of neighbouring swept frequencies at which every case
# locked; verdicts is a list of frequency and 0 or 1, in any order and repeated
# once for every case
proc model::lock_range {verdicts} {
    if {[llength $verdicts] == 0 || [llength $verdicts] % 2} {
        error "verdicts come in pairs of frequency and 0 or 1"
    }
    set all {}
    foreach {frequency verdict} $verdicts {
        numbers frequency [list $frequency]
        if {$verdict ni {0 1}} {
            error "verdict '$verdict' at $frequency is not 0 or 1"
        }
        if {![dict exists $all $frequency]} {
            dict set all $frequency 1
        }
        if {!$verdict} {
            dict set all $frequency 0
        }
    }
    set best {}
    set run {}
    foreach frequency [lsort -real [dict keys $all]] {
        if {[dict get $all $frequency]} {
            lappend run $frequency
            if {[llength $run] > [llength $best]} {
                set best $run
            }
        } else {
            set run {}
        }
    }
    if {[llength $best] == 0} {
        error "no swept frequency locked in every case"
    }
    list [lindex $best 0] [lindex $best end]
}

# exactly count points of a curve given as x y pairs in rising x: the ends are
# kept and the rest picked evenly, or the last point repeated when there are fewer
proc model::table {pairs count} {
    if {[llength $pairs] < 4 || [llength $pairs] % 2} {
        error "a table needs at least two x y pairs"
    }
    numbers pairs $pairs
    set previous {}
    foreach {x y} $pairs {
        if {$previous ne {} && $x <= $previous} {
            error "x falls or repeats at $x"
        }
        set previous $x
    }
    set points [expr {[llength $pairs] / 2}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        if {$points >= $count} {
            set index [expr {round(double($k) * ($points - 1) / ($count - 1))}]
        } else {
            set index [expr {min($k, $points - 1)}]
        }
        lappend result {*}[lrange $pairs [expr {2 * $index}] [expr {2 * $index + 1}]]
    }
    return $result
}

# delay at a code, linear between measured codes given as code delay pairs
proc model::at_code {pairs code} {
    numbers pairs $pairs
    set below {}
    set above {}
    foreach {measured delay} $pairs {
        if {$measured <= $code && ($below eq {} || $measured > [lindex $below 0])} {
            set below [list $measured $delay]
        }
        if {$measured >= $code && ($above eq {} || $measured < [lindex $above 0])} {
            set above [list $measured $delay]
        }
    }
    if {$below eq {} || $above eq {}} {
        error "code $code lies outside the measured codes"
    }
    lassign $below low low_delay
    lassign $above high high_delay
    if {$high == $low} {
        return $low_delay
    }
    expr {$low_delay + ($high_delay - $low_delay) * double($code - $low) / ($high - $low)}
}

# guard at a period, linear in the period between two measured ones and held
# at the nearer one outside them
proc model::guard_at {period first second} {
    lassign $first period_a guard_a
    lassign $second period_b guard_b
    numbers guard [list $period $period_a $guard_a $period_b $guard_b]
    if {$period_a == $period_b} {
        error "the guard was measured at one period only"
    }
    set fraction [expr {min(max(($period - $period_a) / ($period_b - $period_a), 0.0), 1.0)}]
    expr {$guard_a + ($guard_b - $guard_a) * $fraction}
}

# mean of DOUT less the nearest REFCLK rise over the last count reference edges
# between from and to; a positive skew is a late DOUT
proc model::skew {references outputs from to count} {
    numbers references $references
    numbers outputs $outputs
    numbers window [list $from $to]
    set chosen {}
    foreach time $references {
        if {$time >= $from && $time <= $to} {
            lappend chosen $time
        }
    }
    if {[llength $chosen] < $count} {
        error "only [llength $chosen] reference edges between $from and $to, $count wanted"
    }
    set sum 0.0
    foreach error [measure::phase_errors [lrange $chosen end-[expr {$count - 1}] end] $outputs] {
        set sum [expr {$sum + $error}]
    }
    expr {$sum / $count}
}

# Rising and falling crossings of level, the first and the last value of each named
# column of a wrdata file, read line by line. The model's runs write up to a million
# rows, which measure::read_wave would hold whole. Columns are fixed-width.
proc model::read_edges {path names level} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set f [open $path r]
    set header [string tolower [regexp -all -inline {\S+} [gets $f]]]
    if {[lindex $header 0] ne "time"} {
        close $f
        error "waveform file $path does not start with a time column"
    }
    set first [gets $f]
    set width [expr {[string length $first] / [llength $header]}]
    if {$width < 10 || [llength [regexp -all -inline {\S+} $first]] != [llength $header]} {
        close $f
        error "waveform file $path holds no fixed-width data"
    }
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header [string tolower $name]]
        if {$index < 0} {
            close $f
            error "waveform file $path has no column $name"
        }
        lappend columns $index
    }
    set previous {}
    set row 1
    set line $first
    while 1 {
        incr row
        set time [string trim [string range $line 0 [expr {$width - 1}]]]
        set values {}
        foreach index $columns {
            lappend values [string trim [string range $line [expr {$index * $width}] [expr {($index + 1) * $width - 1}]]]
        }
        if {![regexp {^[-+0-9.eE ]+$} $line]} {
            close $f
            error "waveform file $path, line $row: '[string trim $line]' holds more than numbers"
        }
        foreach value [list $time {*}$values] {
            if {![string is double -strict $value]} {
                close $f
                error "waveform file $path, line $row: '$value' is not a number"
            }
        }
        if {$previous eq {}} {
            foreach name $names value $values {
                dict set result $name [dict create rise {} fall {} first $value last $value]
            }
        } else {
            lassign $previous t0 old
            foreach name $names v0 $old v1 $values {
                if {$v0 < $level && $v1 >= $level} {
                    dict with result $name {
                        lappend rise [expr {$t0 + ($level - $v0) * ($time - $t0) / ($v1 - $v0)}]
                    }
                } elseif {$v0 > $level && $v1 <= $level} {
                    dict with result $name {
                        lappend fall [expr {$t0 + ($level - $v0) * ($time - $t0) / ($v1 - $v0)}]
                    }
                }
            }
        }
        set previous [list $time $values]
        if {[gets $f line] < 0} {
            break
        }
        if {[string trim $line] eq ""} {
            break
        }
    }
    close $f
    if {$row < 3} {
        error "waveform file $path holds no data"
    }
    foreach name $names value [lindex $previous 1] {
        dict set result $name last $value
    }
    return $result
}

# loop 2's delay on one curve run: the first LCLKB rise after the first LCLK rise,
# less the first REFCLK rise and the input's high time, all after the release
proc model::loop2_delay {wave half release high} {
    set time [measure::column $wave time]
    set after {}
    foreach name {v(refclk) v(lclk) v(lclkb)} {
        set edges {}
        foreach edge [measure::crossings $time [measure::column $wave $name] $half rise] {
            if {$edge > $release} {
                lappend edges $edge
            }
        }
        dict set after $name $edges
    }
    set reference [lindex [dict get $after v(refclk)] 0]
    set first [lindex [dict get $after v(lclk)] 0]
    if {$reference eq {} || $first eq {}} {
        error "no REFCLK or LCLK rise after the release"
    }
    foreach edge [dict get $after v(lclkb)] {
        if {$edge > $first} {
            return [expr {$edge - $reference - $high}]
        }
    }
    error "no LCLKB rise after the first LCLK rise"
}
