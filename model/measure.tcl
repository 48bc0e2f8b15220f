namespace eval model {}

proc model::numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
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

# the lock range's ends for printing, as {low high bounded}: the ends of the longest
# run of swept frequencies that locked in every case, or, with none, the highest and
# the lowest frequency swept as bounds (the low end no lower, the high end no higher),
# with bounded 1
proc model::range_ends {verdicts} {
    if {[catch {lock_range $verdicts} range]} {
        if {$range ne "no swept frequency locked in every case"} {
            error $range
        }
        set swept [lsort -real -unique [dict keys $verdicts]]
        return [list [lindex $swept end] [lindex $swept 0] 1]
    }
    list {*}$range 0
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
    # The file is read in large blocks and each row scanned, which takes less than half
    # the time of slicing rows read one by one. A block holding anything but numbers is
    # searched row by row for the message.
    set wanted [lsort -integer -unique [concat 0 $columns]]
    set format {}
    for {set index 0} {$index < [llength $header]} {incr index} {
        append format [expr {$index in $wanted ? "%g " : "%*g "}]
    }
    append format %s
    set expected [expr {[llength $wanted] + 1}]
    set positions [lmap index $columns {lsearch -exact $wanted $index}]
    set count [llength $names]
    set sequence {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend sequence $k
    }
    set ordered [expr {$positions eq $sequence}]
    set rises [lrepeat $count {}]
    set falls [lrepeat $count {}]
    set old {}
    set row 1
    set last $first
    set block $first\n
    set ended 0
    while {!$ended} {
        if {![eof $f]} {
            append block [read $f 4000000]
            if {![eof $f]} {
                append block [gets $f]
            }
        }
        if {[eof $f]} {
            set ended 1
        }
        set checked [regexp {^[-+0-9.eE \n]*$} $block]
        foreach line [split $block \n] {
            incr row
            set fields [scan $line $format]
            if {!$checked && ![regexp {^[-+0-9.eE ]+$} $line]
                    || [llength $fields] != $expected || [lindex $fields end] ne {}
                    || {} in [lrange $fields 0 end-1]} {
                if {[string trim $line] eq ""} {
                    set ended 1
                    break
                }
                close $f
                error "waveform file $path, line $row: '[string trim $line]' holds more than numbers"
            }
            set time [lindex $fields 0]
            if {$ordered} {
                set values [lrange $fields 1 end-1]
            } else {
                set values [lmap position $positions {lindex $fields $position}]
            }
            if {$old ne {}} {
                set k 0
                foreach v0 $old v1 $values {
                    if {$v0 < $level} {
                        if {$v1 >= $level} {
                            lset rises $k end+1 [expr {$t0 + ($level - $v0) * ($time - $t0) / ($v1 - $v0)}]
                        }
                    } elseif {$v0 > $level && $v1 <= $level} {
                        lset falls $k end+1 [expr {$t0 + ($level - $v0) * ($time - $t0) / ($v1 - $v0)}]
                    }
                    incr k
                }
            }
            set t0 $time
            set old $values
            set last $line
        }
        set block {}
    }
    close $f
    if {$row < 3} {
        error "waveform file $path holds no data"
    }
    # first and last values as the file writes them
    set head [regexp -all -inline {\S+} $first]
    set tail [regexp -all -inline {\S+} $last]
    set result {}
    foreach name $names index $columns rise $rises fall $falls {
        dict set result $name [dict create rise $rise fall $fall \
            first [lindex $head $index] last [lindex $tail $index]]
    }
    return $result
}

# First and settled delays of one curve run held at a fixed VBP: LCLK edge k after the
# release against REFCLK edge k, and for loop 2 the LCLKB rise after LCLK edge k less
# REFCLK edge k and the input's high time; the cells' own delay from the line's input
# (ICLK less ICLKB) to its output (LINEP less LINEN) on the rising and the falling
# edge; and REFCLK's lag behind the line's input. A settled figure is the mean of the
# last four of count edges. Returns {} when the line passed fewer than count edges or
# those four spread over more than spread, as they do near the line's stall, where the
# edges in flight crowd each other.
proc model::steady_delay {wave half release high count {spread 12e-12}} {
    if {$count < 6} {
        error "a settled delay needs at least six edges"
    }
    set time [measure::column $wave time]
    foreach name {v(refclk) v(lclk) v(lclkb)} {
        set edges {}
        foreach edge [measure::crossings $time [measure::column $wave $name] $half rise] {
            if {$edge > $release} {
                lappend edges $edge
            }
        }
        dict set after $name $edges
    }
    foreach {name plus minus} {input v(iclk) v(iclkb) output v(linep) v(linen)} {
        set difference [lmap p [measure::column $wave $plus] n [measure::column $wave $minus] {expr {$p - $n}}]
        foreach edge {rise fall} {
            set edges {}
            foreach t [measure::crossings $time $difference 0.0 $edge] {
                if {$t > $release} {
                    lappend edges $t
                }
            }
            dict set after $name$edge $edges
        }
    }
    set references [dict get $after v(refclk)]
    set feedbacks [dict get $after v(lclk)]
    foreach name {references feedbacks} {
        if {[llength [set $name]] < $count} {
            return {}
        }
    }
    foreach name {inputrise inputfall outputrise outputfall} {
        if {[llength [dict get $after $name]] < $count} {
            return {}
        }
    }
    set series [dict create loop1 {} loop2 {} line1 {} line2 {} lead {}]
    for {set k 0} {$k < $count} {incr k} {
        set reference [lindex $references $k]
        set feedback [lindex $feedbacks $k]
        dict lappend series loop1 [expr {$feedback - $reference}]
        set complement {}
        foreach edge [dict get $after v(lclkb)] {
            if {$edge > $feedback} {
                set complement $edge
                break
            }
        }
        if {$complement eq {}} {
            return {}
        }
        dict lappend series loop2 [expr {$complement - $reference - $high}]
        dict lappend series line1 [expr {[lindex [dict get $after outputrise] $k] - [lindex [dict get $after inputrise] $k]}]
        dict lappend series line2 [expr {[lindex [dict get $after outputfall] $k] - [lindex [dict get $after inputfall] $k]}]
        dict lappend series lead [expr {$reference - [lindex [dict get $after inputrise] $k]}]
    }
    dict for {name values} $series {
        set last [lrange $values end-3 end]
        if {[tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last] > $spread} {
            return {}
        }
        dict set result ${name}_first [lindex $values 0]
        dict set result ${name}_settled [expr {([lindex $last 0] + [lindex $last 1] + [lindex $last 2] + [lindex $last 3]) / 4.0}]
    }
    return $result
}

# Excess of the pump's sources at each level, from the net charge of one cycle at detector
# offsets on both sides of zero (pdcp deck; above zero puts the feedback ahead and draws
# UP) and the steady currents of each side. A source that carries, while it runs alone,
# an excess decaying with time constant tau adds to the net charge at offset d an excess
# of excess tau (1 - exp(-d/tau)) over its steady current's. Two offsets on a side give
# tau and the excess. Returns {up {level {excess tau} ...} down {...}}, in amps and
# seconds; tau is held between 30 and 400 ps, and a side whose excess stays under 1 aC
# has none.
proc model::pump_transient {values levels offsets steady} {
    set count [llength $offsets]
    if {$count < 5 || $count > 9} {
        error "the pump's excess needs five to nine offsets"
    }
    set result [dict create up {} down {}]
    set index 0
    foreach level $levels {
        set points {}
        for {set slot 0} {$slot < $count} {incr slot} {
            set tag [expr {10 * $index + $slot}]
            foreach name [list gain_offset_ps_$tag gain_charge_fc_$tag] {
                if {![dict exists $values $name]} {
                    error "the gain run printed no $name"
                }
            }
            set offset [dict get $values gain_offset_ps_$tag]
            set charge [dict get $values gain_charge_fc_$tag]
            numbers "gain point at $level V" [list $offset $charge]
            lappend points [list [expr {double($offset)}] [expr {double($charge)}]]
        }
        set middle [lindex $points 0]
        foreach point $points {
            if {abs([lindex $point 0]) < abs([lindex $middle 0])} {
                set middle $point
            }
        }
        lassign $middle zero_offset zero_charge
        foreach side {up down} sign {1 -1} {
            if {![dict exists $steady $side $level]} {
                error "no steady $side current at $level V"
            }
            set current [dict get $steady $side $level]
            numbers "steady $side current" [list $current]
            # distance from the zero point and the charge beyond the steady current, in s and C
            set excess {}
            foreach point $points {
                set distance [expr {$sign * ([lindex $point 0] - $zero_offset) * 1e-12}]
                if {$distance > 1e-13} {
                    lappend excess [list $distance \
                        [expr {$sign * ([lindex $point 1] - $zero_charge) * 1e-15 - $current * $distance}]]
                }
            }
            if {[llength $excess] < 2} {
                error "fewer than two gain offsets on the $side side at $level V"
            }
            set excess [lsort -real -index 0 $excess]
            lassign [lindex $excess 0] near near_charge
            lassign [lindex $excess end] far far_charge
            if {$near_charge <= 1e-18 || $far_charge <= 1e-18} {
                dict lappend result $side $level [list 0.0 50e-12]
                continue
            }
            # E(near) / E(far) falls as tau grows, from 1 towards near / far
            set ratio [expr {$near_charge / $far_charge}]
            set low 30e-12
            set high 400e-12
            set tau [expr {sqrt($low * $high)}]
            for {set step 0} {$step < 60} {incr step} {
                set tau [expr {($low + $high) / 2}]
                set guess [expr {(1 - exp(-$near / $tau)) / (1 - exp(-$far / $tau))}]
                if {$guess > $ratio} {
                    set low $tau
                } else {
                    set high $tau
                }
            }
            set saturated [expr {$far_charge / (1 - exp(-$far / $tau))}]
            dict lappend result $side $level [list [expr {$saturated / $tau}] $tau]
        }
        incr index
    }
    return $result
}

# The excess at every level from the levels with a gain run, as pump_transient gives it:
# its share of the steady current and its time constant, each linear in VBP between
# those levels and held at the ends.
proc model::excess_at {excess steady levels} {
    set result [dict create up {} down {}]
    foreach side {up down} {
        if {![dict exists $excess $side] || [llength [dict get $excess $side]] == 0} {
            error "no $side excess to interpolate"
        }
        set points {}
        foreach {level fitted} [dict get $excess $side] {
            lassign $fitted current tau
            if {![dict exists $steady $side $level]} {
                error "no steady $side current at $level V"
            }
            set base [dict get $steady $side $level]
            numbers "$side excess at $level V" [list $current $tau $base]
            if {$base <= 0} {
                error "steady $side current of $base A at $level V"
            }
            lappend points [list [expr {double($level)}] [expr {$current / $base}] $tau]
        }
        set points [lsort -real -index 0 $points]
        foreach level $levels {
            if {![dict exists $steady $side $level]} {
                error "no steady $side current at $level V"
            }
            numbers level [list $level]
            lassign [lindex $points 0] x0 share0 tau0
            lassign [lindex $points end] x1 share1 tau1
            if {$level <= $x0} {
                set share $share0
                set tau $tau0
            } elseif {$level >= $x1} {
                set share $share1
                set tau $tau1
            } else {
                foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
                    lassign $left x0 share0 tau0
                    lassign $right x1 share1 tau1
                    if {$level <= $x1} {
                        break
                    }
                }
                set u [expr {($level - $x0) / ($x1 - $x0)}]
                set share [expr {$share0 + ($share1 - $share0) * $u}]
                set tau [expr {$tau0 + ($tau1 - $tau0) * $u}]
            }
            dict lappend result $side $level [list [expr {$share * [dict get $steady $side $level]}] $tau]
        }
    }
    return $result
}

# values of one column of a wrdata file at the given times, which must rise, read line
# by line and interpolated between rows
proc model::sample_column {path name times} {
    numbers times $times
    set previous {}
    foreach time $times {
        if {$previous ne {} && $time < $previous} {
            error "sample times must rise"
        }
        set previous $time
    }
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set f [open $path r]
    set header [string tolower [regexp -all -inline {\S+} [gets $f]]]
    set index [lsearch -exact $header [string tolower $name]]
    if {[lindex $header 0] ne "time" || $index < 0} {
        close $f
        error "waveform file $path has no time column or no column $name"
    }
    set result {}
    set wanted 0
    set last {}
    set row 1
    while {$wanted < [llength $times] && [gets $f line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            close $f
            error "waveform file $path, line $row: [llength $fields] fields for [llength $header] names"
        }
        set time [lindex $fields 0]
        set value [lindex $fields $index]
        if {[catch {numbers row [list $time $value]}]} {
            close $f
            error "waveform file $path, line $row: '[string trim $line]' holds more than numbers"
        }
        while {$wanted < [llength $times] && [lindex $times $wanted] <= $time} {
            set at [lindex $times $wanted]
            if {$last eq {}} {
                close $f
                error "time $at lies before the waveform"
            }
            lassign $last t0 v0
            if {$time == $t0} {
                lappend result $value
            } else {
                lappend result [expr {$v0 + ($value - $v0) * ($at - $t0) / ($time - $t0)}]
            }
            incr wanted
        }
        set last [list $time $value]
    }
    close $f
    if {$wanted < [llength $times]} {
        error "time [lindex $times $wanted] lies after the waveform"
    }
    return $result
}

# a printed figure that must be there and be a number
proc model::figure {values name source} {
    if {![dict exists $values $name]} {
        error "$source printed no $name"
    }
    set value [dict get $values $name]
    numbers $name [list $value]
    return $value
}

# Window edges of the lock monitor bench, feedback less REFCLK where INWIN rises and
# where it falls, for LCLK and LCLKB; returns {early_lclk late_lclk early_lclkb
# late_lclkb} in seconds. The sweep must start and end outside the window, and the
# window must hold zero offset, as the model's monitor delays the early edge's side.
proc model::window_edges {values} {
    set result {}
    foreach loop {lclk lclkb} suffix {"" _lclkb} {
        if {[figure $values win_ends_low$suffix "the lock monitor run"] != 1} {
            error "the $loop sweep does not start and end outside the window"
        }
        set early [expr {[figure $values win_early${suffix}_ps "the lock monitor run"] * 1e-12}]
        set late [expr {[figure $values win_late${suffix}_ps "the lock monitor run"] * 1e-12}]
        if {!($early < 0 && $late > 0)} {
            error [format "the %s window from %.1f to %.1f ps does not hold zero offset" \
                $loop [expr {$early * 1e12}] [expr {$late * 1e12}]]
        }
        dict set result early_$loop $early
        dict set result late_$loop $late
    }
    return $result
}

# balance of the skew sampler bench, DOUT less CLKP where EARLY flips, in seconds; a
# sweep that does not start early and end late has none
proc model::balance {values} {
    if {[figure $values ends_ok "the skew sampler run"] != 1} {
        error "EARLY does not start high and end low over the sampler's sweep"
    }
    expr {[figure $values balance_ps "the skew sampler run"] * 1e-12}
}

# missing-clock detection times of the reset controller run, clock stopped high and
# low, in seconds; the counter's clear must be released as each pause starts
proc model::detection {values vdd} {
    set result {}
    foreach side {high low} {
        if {[figure $values armed_${side}_v "the reset controller run"] < $vdd / 2.0} {
            error "the reset controller's clear was not released before the clock stopped $side"
        }
        set detect [figure $values detect_${side}_ns "the reset controller run"]
        if {$detect <= 0} {
            error "no missing-clock detection with the clock stopped $side"
        }
        dict set result $side [expr {$detect * 1e-9}]
    }
    return $result
}

# VBP where a current that falls with VBP first reaches half its value at the first
# level, linear between levels; pairs are VBP and current in rising VBP
proc model::half_current {pairs} {
    if {[llength $pairs] < 4 || [llength $pairs] % 2} {
        error "a compliance needs at least two VBP and current pairs"
    }
    numbers pairs $pairs
    set previous {}
    foreach {level current} $pairs {
        if {$previous ne {} && $level <= $previous} {
            error "VBP falls or repeats at $level"
        }
        set previous $level
    }
    lassign $pairs level0 current0
    if {$current0 <= 0} {
        error "no current at $level0 V"
    }
    set half [expr {$current0 / 2.0}]
    foreach {x0 y0} [lrange $pairs 0 end-2] {x1 y1} [lrange $pairs 2 end] {
        if {$y1 <= $half} {
            return [expr {$x0 + ($x1 - $x0) * ($y0 - $half) / ($y0 - $y1)}]
        }
    }
    error "the current stays above half its value at $level0 V up to $previous V"
}
