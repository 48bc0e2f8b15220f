# loop selection, the open-loop delay curve and the highest lock points
#   tclsh benches/select.tcl      (SPICE_JOBS sets the ngspice processes run at once, 4 by default)

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts selection.tcl]

set frequencies {300e6 600e6}
set duties {0.47 0.50 0.53}
set codes {0 32 63}
set curve_frequency 300e6
set curve_step 0.05
# a delay beyond this counts as a stalled line, well above any top the window allows
set curve_limit 8e-9
# curve runs end once a delay of up to curve_reach has shown its second LCLK rise, and
# a level whose line is slower is run again to the full limit
set curve_reach 4.5e-9
# REFCLK trails the pins by 1.3 ns at ss and the enables follow its third rise by
# 0.56 ns, so a selection run ends 2.4 ns after the input's fourth rise. The bench fails
# if a run ends less than 0.8 ns after REFCLK's third rise or LSEL or an enable moves
# in its last 0.4 ns.
set settle_time 2.4e-9
set enable_time 0.8e-9
set quiet_time 0.4e-9
set edge_time [expr {60e-12 / 0.6}]
# drift searches end within half a millivolt, or after drift_runs runs, and read delays
# up to drift_reach beyond their goal
set drift_tolerance 0.5e-3
set drift_runs 6
set drift_reach 0.2
# REFCLK trails the input by up to this, the most at ss
set refclk_lag 1.3e-9

set vdd [spicerun::vdd]
set half [expr {$vdd / 2.0}]
set probes "v(refclk) v(lclk) v(lclkb) v(lsel) v(en1) v(en2) v(vbp) v(vbn) v(ireset)"

proc release_time {period duty} {
    expr {$duty * $period + 0.3 * (1 - $duty) * $period}
}

proc bits {code} {
    set result {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend result "b$bit=[expr {($code >> $bit) & 1}]"
    }
    return [join $result]
}

proc fail {message} {
    puts stderr $message
    exit 1
}

set dir [spicerun::prepare select]
set deck [spicerun::slurp [file join $here select.sp]]

proc deck_job {name period duty code hold level filter_reset control} {
    set fields [list PERIOD $period DUTY $duty BITS [bits $code] HOLD $hold VBP_LEVEL $level \
        FILTER_RESET $filter_reset CONTROL $control]
    list [spicerun::subfolder $::dir $name] $name $::deck $fields
}

# every source is set again before each transient, so the runs of one session do not
# depend on each other
proc run_lines {name frequency duty code level stop} {
    set period [expr {1.0 / $frequency}]
    set release [release_time $period $duty]
    set width [expr {$duty * $period - $::edge_time}]
    set lines [list \
        "alter @vclkp\[pulse\] = \[ 0.35 0.85 0 $::edge_time $::edge_time $width $period \]" \
        "alter @vclkn\[pulse\] = \[ 0.85 0.35 0 $::edge_time $::edge_time $width $period \]" \
        "alter @vireset\[pwl\] = \[ 0 $::vdd $release $::vdd [expr {$release + 100e-12}] 0 \]" \
        "alter @vhold\[dc\] = $level"]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines "alter @vt$bit\[dc\] = [expr {(($code >> $bit) & 1) * $::vdd}]"
    }
    lappend lines "tran [expr {$period / 50}] $stop" "wrdata $name.wave $::probes" "destroy all"
    return $lines
}

# the input's second rise starts REFCLK, and the enables follow REFCLK's third rise
proc selection_stop {frequency} {
    expr {3.0 / $frequency + $::settle_time}
}

# cases as {name frequency duty code}, all in one ngspice session
proc selection_job {name cases} {
    set control [list "save $::probes"]
    foreach case $cases {
        lassign $case case_name frequency duty code
        lappend control {*}[run_lines $case_name $frequency $duty $code 0.35 [selection_stop $frequency]]
    }
    dict set ::pending $name $cases
    lassign [lindex $cases 0] case_name frequency duty code
    deck_job $name [expr {1.0 / $frequency}] $duty $code 1e12 0.35 ireset [join $control \n]
}

# two LCLK rises show that the line still passes edges at the held level
proc curve_job {name levels reach} {
    set period [expr {1.0 / $::curve_frequency}]
    set stop [expr {2.2 * $period + $reach + 0.5e-9}]
    set control [list "save $::probes"]
    foreach level $levels {
        lappend control {*}[run_lines [curve_name $level] $::curve_frequency 0.5 32 $level $stop]
    }
    deck_job $name $period 0.5 32 100 [lindex $levels 0] preset_off [join $control \n]
}

proc curve_wave {level} {
    set folder [expr {$level in $::curve_rerun ? "curve_full" : "curve"}]
    measure::read_wave [file join $::dir $folder [curve_name $level].wave]
}

proc curve_done {} {
    global curve_rerun
    set release [release_time [expr {1.0 / $::curve_frequency}] 0.5]
    set slow {}
    foreach level $::levels {
        if {![selection::curve_complete [curve_wave $level] $::half $release]} {
            lappend slow $level
        }
    }
    set curve_rerun $slow
    if {[llength $slow] == 0} {
        read_curve
        return {}
    }
    list [curve_job curve_full $slow $::curve_limit]
}

# delay curve at code 32 and 50 %, each level from its first LCLK rise, and the same
# runs read on the input's second cycle for the drift searches
proc read_curve {} {
    global curve held_curve stall
    set curve {}
    set held_curve {}
    set stall {}
    set period [expr {1.0 / $::curve_frequency}]
    set release [release_time $period 0.5]
    foreach level $::levels {
        set name [curve_name $level]
        set wave [curve_wave $level]
        if {[catch {
            selection::curve_point $wave $::half $release $period $::curve_limit
        } point]} {
            error "$name: $point"
        }
        if {[dict get $point delay] eq {}} {
            set stall $level
            break
        }
        lappend curve $level [dict get $point delay]
        set held [selection::held_delay $wave $::half $release [expr {0.5 * $period}] 1 $::curve_limit]
        if {$held ne {}} {
            lappend held_curve $level $held
        }
        dict set ::curve_bias $level [list [dict get $point vbp] [dict get $point vbn]]
    }
    if {[llength $curve] == 0} {
        error "the line passed no edge at VBP0"
    }
}

# VBP0 from the preset and the detector swept on its own, because nothing else
# on VBP draws current at DC
proc window_job {} {
    list [spicerun::subfolder $::dir window] window [spicerun::slurp [file join $::here window.sp]] {}
}

proc label {frequency duty code} {
    format "%d_%d_%d" [expr {round($frequency / 1e6)}] [expr {round($duty * 100)}] $code
}

proc measure_case {folder name frequency duty code} {
    set period [expr {1.0 / $frequency}]
    set release [release_time $period $duty]
    set wave [measure::read_wave [file join $::dir $folder $name.wave]]
    selection::settled $wave $::half $release $::enable_time $::quiet_time
    set result [selection::case $wave $::half $release [expr {$duty * $period}]]
    dict set result frequency $frequency
    dict set result duty $duty
    dict set result code $code
    dict set result name $name
    return $result
}

proc find_case {frequency duty code} {
    dict for {name result} $::results {
        if {abs([dict get $result frequency] - $frequency) < 1e3 && [dict get $result duty] == $duty
                && [dict get $result code] == $code} {
            return $result
        }
    }
    return {}
}

proc known {frequency duty code} {
    expr {[find_case $frequency $duty $code] ne {}}
}

proc curve_name {level} {
    format curve_%03d [expr {round($level * 1000)}]
}

# window ends and VBP0, then the curve from VBP0 to the ceiling
proc window_done {log} {
    global vbp0 floor ceiling levels
    set values [spicerun::values $log]
    if {![dict exists $values vbp0]} {
        error "the window run printed no vbp0"
    }
    set vbp0 [dict get $values vbp0]
    set sweep [selection::read_sweep [file join $::dir window window.wave]]
    lassign [selection::window [measure::column $sweep v(vbp)] [measure::column $sweep v(xwindow.vbp_ok)] \
        $::half] floor ceiling
    if {$vbp0 >= $ceiling - $::curve_step / 2} {
        error "VBP0 of $vbp0 V lies at or above the window's ceiling of $ceiling V"
    }
    set levels {}
    for {set level $vbp0} {$level < $ceiling - $::curve_step / 2} {set level [expr {$level + $::curve_step}]} {
        lappend levels $level
    }
    lappend levels $ceiling
    list [curve_job curve $levels $::curve_reach]
}

# boundary frequency from the loop-2 preset delay and the guard at code 32 and 50 %
proc boundary_jobs {} {
    global guard boundary_frequency
    set leads {}
    foreach frequency $::frequencies {
        set d0 [dict get [find_case $frequency 0.50 32] d0_loop2]
        if {$d0 eq {}} {
            error "the line passed no edge at [label $frequency 0.50 32]"
        }
        set guard_s [expr {[dict get $guard guard_ps_[expr {round($frequency / 1e6)}]] * 1e-12}]
        lappend leads [list [expr {1.0 / $frequency}] [expr {$d0 + $guard_s}]]
    }
    set boundary_frequency [expr {1.0 / [selection::boundary_period {*}$leads]}]
    set jobs {}
    foreach duty $::duties {
        set cases {}
        foreach code $::codes {
            lappend cases [list boundary_[expr {round($duty * 100)}]_$code $boundary_frequency $duty $code]
        }
        lappend jobs [selection_job boundary_[expr {round($duty * 100)}] $cases]
    }
    return $jobs
}

# The code boundary is searched at 50 % duty between two measured codes that pick
# different loops, at 600 or 300 MHz, or else at the boundary frequency. At 600 or 300 MHz
# the search starts at the last code whose loop-2 preset delay, taken as linear between
# the two codes, meets the guard before the input's low time, and it waits for the guard.
proc bisection_start {} {
    global bisection
    if {$::guard eq {}} {
        return {}
    }
    set candidates [lreverse $::frequencies]
    if {$::boundary_frequency ne {}} {
        lappend candidates $::boundary_frequency
    }
    foreach frequency $candidates {
        set picks {}
        foreach code $::codes {
            set result [find_case $frequency 0.50 $code]
            if {$result eq {}} {
                return {}
            }
            lappend picks $code [dict get $result loop]
        }
        foreach {low low_loop} [lrange $picks 0 end-2] {high high_loop} [lrange $picks 2 end] {
            if {$low_loop != $high_loop} {
                set bisection [list $frequency $low $low_loop $high [code_guess $frequency $low $low_loop $high]]
                return [bisection_step]
            }
        }
    }
    if {$::boundary_frequency ne {}} {
        error "no frequency picks its loop by code at 50 % duty"
    }
    return {}
}

# Last code whose loop-2 preset delay, taken as linear between the measured codes, meets
# the guard before the input's low time, or empty where there is no guard at the
# frequency. The guard in place reads up to 22 ps shorter than the selector bench's, so
# once the code boundary is known its two codes give the guard in place instead.
proc preset_guess {frequency duty} {
    set key guard_ps_[expr {round($frequency / 1e6)}]
    if {![dict exists $::guard $key]} {
        return {}
    }
    set pairs {}
    foreach code $::codes {
        set d0 [dict get [find_case $frequency $duty $code] d0_loop2]
        if {$d0 eq {}} {
            return {}
        }
        lappend pairs $code $d0
    }
    set limit [expr {(1.0 - $duty) / $frequency - [dict get $::guard $key] * 1e-12 - [guard_shift]}]
    if {[catch {selection::boundary_codes $pairs $limit} pair]} {
        return {}
    }
    lindex $pair 0
}

# the guard in place less the selector bench's, from the two codes of the code boundary
proc guard_shift {} {
    if {$::code_pair eq {}} {
        return 0.0
    }
    lassign $::code_pair code_frequency code_low code_high
    set key guard_ps_[expr {round($code_frequency / 1e6)}]
    set d0_low [dict get [find_case $code_frequency 0.50 $code_low] d0_loop2]
    set d0_high [dict get [find_case $code_frequency 0.50 $code_high] d0_loop2]
    if {![dict exists $::guard $key] || $d0_low eq {} || $d0_high eq {}} {
        return 0.0
    }
    set in_place [expr {0.5 / $code_frequency - ($d0_low + $d0_high) / 2.0}]
    expr {$in_place - [dict get $::guard $key] * 1e-12}
}

# the start of the code search, where the selection falls to loop 1 as the code rises
proc code_guess {frequency low low_loop high} {
    if {$low_loop != 2} {
        return {}
    }
    preset_guess $frequency 0.50
}

# search runs go ahead of the queue because each one waits for the last
proc bisection_step {} {
    global bisection code_pair code_runs
    lassign $bisection frequency low low_loop high guess
    if {$high - $low <= 1} {
        set code_pair [list $frequency $low $high]
        return {}
    }
    if {$guess eq {}} {
        set code [expr {($low + $high) / 2}]
    } else {
        set code [selection::guided_probe $low $high $guess]
    }
    incr code_runs
    set name code_[label $frequency 0.50 $code]
    list [concat [selection_job $name [list [list $name $frequency 0.50 $code]]] first]
}

proc bisection_next {result} {
    global bisection
    lassign $bisection frequency low low_loop high guess
    if {[dict get $result loop] == $low_loop} {
        set low [dict get $result code]
    } else {
        set high [dict get $result code]
    }
    set bisection [list $frequency $low $low_loop $high $guess]
    bisection_step
}

# The highest lock point of loop 1 is at 53 % duty and the lowest code that picks loop 1
# at 300 MHz, or where even code 63 picks loop 2 there, at code 63 and the lowest frequency
# that picks loop 1. Loop 2's is at 300 MHz, 47 % and code 0.
proc lock_cases_at {frequency duty} {
    set found {}
    foreach source [list $::results $::lock_cases] {
        dict for {name result} $source {
            if {abs([dict get $result frequency] - $frequency) < 1e3 && [dict get $result duty] == $duty} {
                lappend found $result
            }
        }
    }
    return $found
}

proc lock_case {frequency duty code} {
    foreach result [lock_cases_at $frequency $duty] {
        if {[dict get $result code] == $code} {
            return $result
        }
    }
    return {}
}

proc lock_probe {loop frequency duty code} {
    dict set ::lock_busy $loop 1
    set name lock${loop}_[label $frequency $duty $code]
    list [concat [selection_job $name [list [list $name $frequency $duty $code]]] first]
}

proc lock_point {loop frequency duty code} {
    set result [lock_case $frequency $duty $code]
    dict set ::lock_points $loop [list $frequency $duty $code $result]
    return {}
}

# Both searches wait for the code boundary, whose two codes give the guard in place, and
# start from the preset delays.
proc loop1_point {} {
    set low [lindex $::frequencies 0]
    set high [lindex $::frequencies end]
    set duty [lindex $::duties end]
    set top [lindex $::codes end]
    foreach code $::codes {
        if {![known $low $duty $code]} {
            return {}
        }
    }
    if {$::code_pair eq {} || $::guard eq {}} {
        return {}
    }

    # lowest code that picks loop 1 at the lowest frequency
    if {[dict get [find_case $low $duty $top] loop] == 1} {
        set seen {}
        foreach result [lock_cases_at $low $duty] {
            dict set seen [dict get $result code] [dict get $result loop]
        }
        set bottom [lindex $::codes 0]
        if {[dict get $seen $bottom] == 1} {
            return [lock_point 1 $low $duty $bottom]
        }
        lassign [bracket $seen $bottom $top] last first
        set guess [preset_guess $low $duty]
        if {$guess eq {}} {
            set guess [expr {($last + $first) / 2}]
        }
        set code [selection::guided_probe $last $first $guess]
        if {$code ne {}} {
            return [lock_probe 1 $low $duty $code]
        }
        lassign [selection::code_search $seen $last $first] state code
        if {$state ne "found"} {
            error "the loop-1 code search stopped at '$state'"
        }
        return [lock_point 1 $low $duty [expr {$code + 1}]]
    }

    # lowest frequency that picks loop 1 at the top code, in whole megahertz
    if {![known $high $duty $top]} {
        return {}
    }
    if {[dict get [find_case $high $duty $top] loop] != 1} {
        error "code $top picks loop 2 at [label $high $duty $top], so no frequency picks loop 1"
    }
    set seen {}
    foreach frequency [list $low $high] {
        foreach result [lock_cases_at $frequency $duty] {
            if {[dict get $result code] == $top} {
                dict set seen [expr {round($frequency / 1e6)}] [dict get $result loop]
            }
        }
    }
    foreach name [dict keys $::lock_cases lock1_*] {
        set result [dict get $::lock_cases $name]
        dict set seen [expr {round([dict get $result frequency] / 1e6)}] [dict get $result loop]
    }
    set bracket_low [expr {round($low / 1e6)}]
    set bracket_high [expr {round($high / 1e6)}]
    lassign [bracket $seen $bracket_low $bracket_high] last first

    # the runs start at the last whole megahertz under the frequency at which the loop-2
    # edge pair meets the guard in place
    set leads {}
    foreach frequency [list $low $high] {
        set d0 [dict get [find_case $frequency $duty $top] d0_loop2]
        if {$d0 eq {}} {
            error "the line passed no loop-2 edge at [label $frequency $duty $top]"
        }
        set guard [expr {[dict get $::guard guard_ps_[expr {round($frequency / 1e6)}]] * 1e-12 + [guard_shift]}]
        lappend leads [list [expr {1.0 / $frequency}] [expr {$d0 + $guard}]]
    }
    set guess [expr {int(floor(1e-6 / [selection::boundary_period {*}$leads [expr {1.0 - $duty}]]))}]
    set megahertz [selection::guided_probe $last $first $guess]
    if {$megahertz ne {}} {
        return [lock_probe 1 [expr {$megahertz * 1e6}] $duty $top]
    }
    lassign [selection::code_search $seen $last $first] state megahertz
    if {$state ne "found"} {
        error "the loop-1 frequency search stopped at '$state'"
    }
    return [lock_point 1 [expr {($megahertz + 1) * 1e6}] $duty $top]
}

# closest values read on each side of the step to loop 1, within the range given
proc bracket {seen low high} {
    dict for {value loop} $seen {
        if {$loop == 2 && $value > $low && $value < $high} {
            set low $value
        }
        if {$loop == 1 && $value < $high && $value > $low} {
            set high $value
        }
    }
    dict for {value loop} $seen {
        if {($loop == 2 && $value > $high) || ($loop == 1 && $value < $low)} {
            error "the selection is not monotonic: $value picks loop $loop outside $low to $high"
        }
    }
    list $low $high
}

proc loop2_point {} {
    set frequency [lindex $::frequencies 0]
    set duty [lindex $::duties 0]
    set code [lindex $::codes 0]
    if {![known $frequency $duty $code]} {
        return {}
    }
    if {[dict get [find_case $frequency $duty $code] loop] != 2} {
        error "[label $frequency $duty $code] picks loop 1, so loop 2 has no lock point there"
    }
    lock_point 2 $frequency $duty $code
}

# target of each loop's edge pair, the period or the input's low time, stretched by the
# drift share kept free above the lock point
proc drift_goal {loop} {
    lassign [dict get $::lock_points $loop] frequency duty
    set target [expr {$loop == 1 ? 1.0 / $frequency : (1.0 - $duty) / $frequency}]
    expr {(1.0 + $::selection::high_margin) * $target}
}

# level at which a rising curve of level and delay pairs reaches a delay
proc curve_level {pairs wanted} {
    set previous {}
    foreach {level delay} $pairs {
        if {$delay >= $wanted} {
            if {$previous eq {}} {
                return $level
            }
            lassign $previous last_level last_delay
            return [expr {$last_level + ($wanted - $last_delay) * ($level - $last_level) / ($delay - $last_delay)}]
        }
        set previous [list $level $delay]
    }
    return $::ceiling
}

# The drift runs read the second cycle, which near the top runs faster than the first
# edge (3.390 against 3.639 ns at the ceiling at tt), so the searches start on the curve
# read on the second cycle wherever it has at least two levels.
proc drift_curve {} {
    expr {[llength $::held_curve] >= 4 ? $::held_curve : $::curve}
}

# first level from the code-32 curve, moved by the difference of the two preset delays
proc drift_guess {loop} {
    lassign [dict get $::lock_points $loop] frequency duty code result
    set d0 [dict get $result [expr {$loop == 2 ? "d0_loop2" : "d0"}]]
    if {$d0 eq {}} {
        error "the line passed no edge at the loop-$loop lock point's preset"
    }
    curve_level [drift_curve] [expr {[drift_goal $loop] - $d0 + [lindex $::curve 1]}]
}

# second level from the curve shifted through the first run's delay, at least the
# search's tolerance away from the first level and on the goal's side of it
proc drift_second {loop level delay} {
    set pairs [drift_curve]
    set goal [drift_goal $loop]
    if {$level < [lindex $pairs 0] || $level > [lindex $pairs end-1]} {
        return {}
    }
    set wanted [expr {$goal - $delay + [selection::interpolate $pairs $level]}]
    set next [curve_level $pairs $wanted]
    if {$delay < $goal} {
        return [expr {max($next, $level + $::drift_tolerance)}]
    }
    expr {max(min($next, $level - $::drift_tolerance), $::vbp0)}
}

proc drift_job {loop level} {
    lassign [dict get $::lock_points $loop] frequency duty code
    set period [expr {1.0 / $frequency}]
    set offset [expr {$loop == 2 ? $duty * $period : 0.0}]
    set stop [expr {2.0 * $period + $::refclk_lag + $offset + (1.0 + $::drift_reach) * [drift_goal $loop] + 0.3e-9}]
    set name lock${loop}_drift_[expr {[llength [dict get $::drift $loop points]] / 2}]
    dict set ::drift $loop level $level
    dict set ::lock_busy $loop 1
    set control [list "save $::probes" {*}[run_lines $name $frequency $duty $code $level $stop]]
    list [concat [deck_job $name $period $duty $code 100 $level preset_off [join $control \n]] first]
}

proc drift_read {name} {
    set loop [string index $name 4]
    lassign [dict get $::lock_points $loop] frequency duty code
    set period [expr {1.0 / $frequency}]
    set wave [measure::read_wave [file join $::dir $name $name.wave]]
    set delay [selection::held_delay $wave $::half [release_time $period $duty] [expr {$duty * $period}] \
        $loop [expr {(1.0 + $::drift_reach) * [drift_goal $loop]}]]
    dict set ::drift $loop points [concat [dict get $::drift $loop points] [list [dict get $::drift $loop level] $delay]]
    dict unset ::lock_busy $loop
}

proc drift_step {loop} {
    if {![dict exists $::drift $loop]} {
        dict set ::drift $loop points {}
    }
    set points [dict get $::drift $loop points]
    set goal [drift_goal $loop]
    lassign [selection::level_search $points $goal [drift_guess $loop] $::drift_tolerance 0.01 $::vbp0] state level
    if {$state eq "found"} {
        dict set ::drift $loop found $level
        return {}
    }

    # a search that has not closed within its runs keeps the lowest level above the goal,
    # which gives the smaller margin
    if {[llength $points] / 2 >= $::drift_runs} {
        set above {}
        foreach {run_level delay} $points {
            if {($delay eq {} || $delay >= $goal) && ($above eq {} || $run_level < $above)} {
                set above $run_level
            }
        }
        if {$above eq {}} {
            error "the loop-$loop drift search found no level above its goal in $::drift_runs runs"
        }
        dict set ::drift $loop found $above
        return {}
    }
    if {[llength $points] == 2 && [lindex $points 1] ne {}} {
        set second [drift_second $loop {*}$points]
        if {$second ne {}} {
            set level $second
        }
    }
    drift_job $loop $level
}

proc lock_jobs {} {
    set jobs {}
    foreach loop {1 2} {
        if {[dict exists $::lock_busy $loop]} {
            continue
        }
        if {![dict exists $::lock_points $loop]} {
            lappend jobs {*}[loop${loop}_point]
        }
        if {![dict exists $::lock_points $loop] || [dict exists $::lock_busy $loop] || $::curve eq {}} {
            continue
        }
        if {![dict exists $::drift $loop found]} {
            lappend jobs {*}[drift_step $loop]
        }
    }
    return $jobs
}

proc follow {deckname log} {
    global guard bisection
    if {$deckname eq "window"} {
        return [window_done $log]
    }
    if {$deckname eq "curve"} {
        return [concat [curve_done] [lock_jobs]]
    }
    if {$deckname eq "curve_full"} {
        read_curve
        return [lock_jobs]
    }
    if {[string match lock?_drift_* $deckname]} {
        drift_read $deckname
        return [lock_jobs]
    }
    if {$deckname eq "loop_selector"} {
        set guard [spicerun::values $log]
        foreach name {delta_s_ps offset_ps en_ok guard_ps_300 guard_ps_600} {
            if {![dict exists $guard $name]} {
                error "the selector bench printed no $name"
            }
        }
    }
    set jobs {}
    if {[dict exists $::pending $deckname]} {
        foreach case [dict get $::pending $deckname] {
            set name [lindex $case 0]
            set result [measure_case $deckname {*}$case]
            if {[string match lock* $name]} {
                dict set ::lock_cases $name $result
                dict unset ::lock_busy [string index $name 4]
                continue
            }
            dict set ::results $name $result
            if {[string match code_* $name]} {
                set jobs [bisection_next $result]
            }
        }
    }
    if {$::boundary_frequency eq {} && $guard ne {}
            && [known [lindex $::frequencies 0] 0.50 32] && [known [lindex $::frequencies 1] 0.50 32]} {
        lappend jobs {*}[boundary_jobs]
    }
    if {$bisection eq {}} {
        lappend jobs {*}[bisection_start]
    }
    lappend jobs {*}[lock_jobs]
    return $jobs
}

# window and guard first, then the cases at 50 % that later runs depend on,
# one session for each frequency and duty
set results {}
set lock_cases {}
set lock_points {}
set lock_busy {}
set drift {}
set curve {}
set held_curve {}
set curve_bias {}
set stall {}
set pending {}
set guard {}
set boundary_frequency {}
set bisection {}
set code_pair {}
set code_runs 0
set curve_rerun {}
set jobs [list [window_job]]
lappend jobs [list [spicerun::subfolder $dir guard] loop_selector [spicerun::slurp [file join $here loop_selector.sp]] {}]
set ordered {}
foreach frequency $frequencies {
    lappend ordered [list $frequency 0.50]
}
foreach frequency $frequencies {
    foreach duty $duties {
        if {$duty != 0.50} {
            lappend ordered [list $frequency $duty]
        }
    }
}
foreach pair $ordered {
    lassign $pair frequency duty
    set cases {}
    foreach code $codes {
        lappend cases [list case_[label $frequency $duty $code] $frequency $duty $code]
    }
    lappend jobs [selection_job [format "case_%d_%d" [expr {round($frequency / 1e6)}] [expr {round($duty * 100)}]] $cases]
}
if {[catch {spicerun::parallel $jobs {} follow} out]} {
    fail $out
}
if {$code_pair eq {}} {
    fail "the code boundary was not found"
}
foreach loop {1 2} {
    if {![dict exists $drift $loop found]} {
        fail "the loop-$loop drift search did not end"
    }
}

foreach {level delay} $curve {
    set name [curve_name $level]
    lassign [dict get $curve_bias $level] vbp vbn
    puts [format "%s_ns = %.4f" $name [expr {$delay * 1e9}]]
    puts [format "%s_vbp_v = %.4f" $name $vbp]
    puts [format "%s_vbn_v = %.4f" $name $vbn]
}
if {$stall ne {}} {
    set monotonic 0
    puts [format "curve_stall_v = %.4f" $stall]
} else {
    set monotonic [selection::monotonic $curve]
}
set dmax [lindex $curve end]

set f [open [file join $dir curve.csv] w]
puts $f "vbp_v,delay_ns"
foreach {level delay} $curve {
    puts $f [format "%.4f,%.4f" $level [expr {$delay * 1e9}]]
}
close $f

# verdicts on the chosen loop's own edge pair. The curve was taken on LCLK at code 32,
# so a case's reach moves by its preset delay less that of code 32 at the same
# frequency and duty.
set verdicts {}
dict for {name result} $results {
    set frequency [dict get $result frequency]
    set duty [dict get $result duty]
    set loop [dict get $result loop]
    puts "${name}_loop = $loop"
    set d0 [dict get $result [expr {$loop == 2 ? "d0_loop2" : "d0"}]]
    set partner [dict get [find_case $frequency $duty 32] d0]
    if {$d0 eq {} || $partner eq {}} {
        puts "${name}_stalled = 1"
        set verdict 0
    } else {
        set reach [selection::reach_at_code $dmax $d0 $partner]
        set verdict [selection::judge [expr {1.0 / $frequency}] $duty $loop $d0 $reach]
        set verdict [expr {$verdict && [dict get $result enable_ok]}]
        puts [format "%s_d0_ns = %.4f" $name [expr {$d0 * 1e9}]]
    }
    puts "${name}_correct = $verdict"
    dict set verdicts $name $verdict
}

lassign $code_pair code_frequency code_low code_high
set boundary_names [list [dict get [find_case $code_frequency 0.50 $code_low] name] \
    [dict get [find_case $code_frequency 0.50 $code_high] name]]
set correct_boundary 1
foreach frequency $frequencies {
    set correct 1
    dict for {name result} $results {
        if {abs([dict get $result frequency] - $frequency) < 1e3 && ![dict get $verdicts $name]} {
            set correct 0
        }
    }
    puts "correct_[expr {round($frequency / 1e6)}] = $correct"
}
dict for {name verdict} $verdicts {
    if {([string match boundary_* $name] || [string match code_* $name] || $name in $boundary_names)
            && !$verdict} {
        set correct_boundary 0
    }
}
puts "correct_boundary = $correct_boundary"

set dmin [dict get [find_case $curve_frequency 0.50 32] d0]
puts [format "boundary_mhz = %.1f" [expr {$boundary_frequency / 1e6}]]
puts [format "code_boundary_mhz = %.1f" [expr {$code_frequency / 1e6}]]
puts "code_boundary_low = $code_low"
puts "code_boundary_high = $code_high"
puts "code_boundary_runs = $code_runs"

# the guard in place lies between the low-time margins of the two boundary codes
foreach side {low high} code [list $code_low $code_high] {
    set d0 [dict get [find_case $code_frequency 0.50 $code] d0_loop2]
    if {$d0 ne {}} {
        puts [format "code_%s_margin_ps = %.1f" $side [expr {(0.5 / $code_frequency - $d0) * 1e12}]]
    }
}
puts [format "window_floor_v = %.4f" $floor]
puts [format "window_ceiling_v = %.4f" $ceiling]
puts [format "vbp0_v = %.4f" $vbp0]
puts "curve_monotonic = $monotonic"
puts [format "dmin_ns = %.4f" [expr {$dmin * 1e9}]]
puts [format "dmax_ns = %.4f" [expr {$dmax * 1e9}]]
puts [format "span = %.3f" [expr {$dmax / $dmin}]]
puts "delta_s_ps = [dict get $guard delta_s_ps]"
puts "offset_ps = [dict get $guard offset_ps]"
puts "selector_en_ok = [dict get $guard en_ok]"

# margin of each loop's highest lock point under the ceiling, after the drift share
set margins {}
foreach loop {1 2} {
    lassign [dict get $lock_points $loop] frequency duty code
    set level [dict get $drift $loop found]
    set margin [expr {($ceiling - $level) * 1e3}]
    lappend margins loop$loop $margin
    puts [format "lock_loop%d_mhz = %.1f" $loop [expr {$frequency / 1e6}]]
    puts [format "lock_loop%d_duty_pct = %.0f" $loop [expr {$duty * 100}]]
    puts "lock_loop${loop}_code = $code"
    puts [format "lock_loop%d_drift_vbp_v = %.4f" $loop $level]
    puts [format "lock_loop%d_drift_runs = %d" $loop [expr {[llength [dict get $drift $loop points]] / 2}]]
    puts [format "lock_margin_loop%d_mv = %.1f" $loop $margin]
}
puts [format "lock_margin_mv = %.1f" [lindex [selection::least $margins] 1]]
