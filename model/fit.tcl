# behavioural model parameters from block runs at the corner

namespace eval model::fit {
    variable here [file dirname [file normalize [info script]]]
    variable benches [file join [file dirname $here] benches]

    # The curve holds the delay each level settles to, taken at the frequency the fit is
    # made for. The settled delay falls by about 4 % from 300 to 600 MHz at ss, and near
    # the ceiling at 533 MHz the line crowds its edges. The first edge after the release
    # runs up to 180 ps longer than the settled one, and only the selector sees it.
    # With seven levels the highest one that settled at ss lay 40 mV under the ceiling at
    # 2.76 ns, short of loop 1's 3.33 ns at 300 MHz, so the curve keeps ten.
    variable curve_points 10
    variable curve_reach 5e-9
    variable pump_points 8
    variable trim_codes {0 16 32 48 63}
    variable gain_offsets {-100p -30p 0 30p 100p}
    # Every pump level gets a gain run. Four of the eight with the rest interpolated were
    # run through the loop bench's step at tt only, so the cut was not kept.
    variable gain_points 8
    # two more levels this far either side of the lock point, where the slope sets the
    # loop's gain; eight levels over the window put it a fifth off at ss
    variable lock_spread 0.004
    # The pump's UP current falls smoothly above the ceiling, to half within about 55 mV
    # at tt, and then to a floor of about a fifth.
    variable compliance_step 0.01
    variable compliance_points 20
    # The block benches' sweeps cut short: the lock monitor's runs from -160 to +150 ps
    # in 8 ps steps, since its window reaches -95 ps at ss, and the sampler's from -40
    # to +30 ps.
    variable monitor_sweep {start -160p step 8p stop 77n}
    variable sampler_sweep {start -40p stop 44n}

    # settings and state of one fit while its runs are under way
    variable frequency 300e6
    variable edges 7
    variable target {}
    variable dir {}
    variable window {}
    variable floor {}
    variable levels {}
    variable lock_levels {}
    variable guard_log {}
    variable curve_ready 0
}

proc model::fit::format_time {value} {
    format %.4g $value
}

proc model::fit::curve_name {level} {
    format curve_%04d [expr {round($level * 10000)}]
}

proc model::fit::curve_job {folder levels} {
    variable dir
    variable benches
    variable frequency
    variable edges
    variable curve_reach
    set period [expr {1.0 / $frequency}]
    set stop [expr {(0.65 + $edges) * $period + $curve_reach + 0.5e-9}]
    set control {}
    foreach level $levels {
        lappend control "alter @vhold\[dc\] = $level" \
            "tran [format_time [expr {$period / 100}]] [format_time $stop]" \
            "wrdata [curve_name $level].wave v(refclk) v(lclk) v(lclkb) v(vbp) v(vbn) v(iclk) v(iclkb) v(linep) v(linen)" \
            "destroy all"
    }
    list [spicerun::subfolder $dir $folder] $folder [spicerun::slurp [file join $benches model_curve.sp]] \
        [list PERIOD $period CONTROL [join $control \n]]
}

# settled delays of both loops and of the cells alone at each level that settles, loop
# 2's first edge after the release less its settled delay at the lowest level, and
# REFCLK's mean lag behind the line's input
proc model::fit::settled_curve {folder levels} {
    variable dir
    variable frequency
    variable edges
    set half [expr {[spicerun::vdd] / 2.0}]
    set period [expr {1.0 / $frequency}]
    set release [expr {0.65 * $period}]
    set curves [dict create loop1 {} loop2 {} line1 {} line2 {}]
    set excess {}
    set leads {}
    foreach level $levels {
        set wave [measure::read_wave [file join $dir $folder [curve_name $level].wave]]
        set delays [model::steady_delay $wave $half $release [expr {0.5 * $period}] $edges]
        if {$delays eq {}} {
            break
        }
        if {$excess eq {}} {
            set excess [expr {[dict get $delays loop2_first] - [dict get $delays loop2_settled]}]
        }
        set time [measure::column $wave time]
        set vbp [measure::value_at $time [measure::column $wave v(vbp)] [lindex $time end]]
        foreach name {loop1 loop2 line1 line2} {
            dict lappend curves $name $vbp [dict get $delays ${name}_settled]
        }
        lappend leads [dict get $delays lead_settled]
    }
    set lead {}
    if {[llength $leads] > 0} {
        set lead [expr {[tcl::mathop::+ {*}$leads] / [llength $leads]}]
    }
    list $curves $excess $lead
}

# steady pump currents over the window and UP above it, filter capacitance and the
# detector's reset pulse
proc model::fit::pump_job {levels above} {
    variable dir
    variable benches
    set half [expr {[spicerun::vdd] / 2.0}]
    set control {}
    set index 0
    foreach level $levels {
        lappend control "alter @vforce\[dc\] = $level" "op" \
            "let up = -i(vqup)*1e6" "let dn = i(vqdn)*1e6" \
            "echo \"pump_up_ua_$index = \$&up\"" "echo \"pump_dn_ua_$index = \$&dn\"" "destroy all"
        incr index
    }
    set index 0
    foreach level $above {
        lappend control "alter @vforce\[dc\] = $level" "op" "let up = -i(vqup)*1e6" \
            "echo \"compliance_up_ua_$index = \$&up\"" "destroy all"
        incr index
    }
    lappend control "alter @vforce\[dc\] = [lindex $levels 0]" "ac lin 1 1meg 1meg" \
        "let filter = abs(imag(i(vfilter)))/(2*pi*1e6)*1e12" "echo \"filter_pf = \$&filter\"" "destroy all"
    lappend control "tran 10p 8n" \
        "meas tran up_on when v(up)=$half rise=3" "meas tran dn_on when v(dn)=$half rise=3" \
        "let up_from = up_on + 1p" "let dn_from = dn_on + 1p" \
        "meas tran up_off when v(up)=$half fall=1 td=\$&up_from" \
        "meas tran dn_off when v(dn)=$half fall=1 td=\$&dn_from" \
        "let up_width = (up_off - up_on)*1e12" "let dn_width = (dn_off - dn_on)*1e12" \
        "echo \"reset_up_ps = \$&up_width\"" "echo \"reset_dn_ps = \$&dn_width\""
    list [spicerun::subfolder $dir pump] pump [spicerun::slurp [file join $benches model_pump.sp]] \
        [list CONTROL [join $control \n]]
}

# net pump charge of one cycle at offsets about zero, the detector and pump as the pdcp
# bench drives them
proc model::fit::gain_job {levels} {
    variable dir
    variable benches
    variable window
    variable gain_offsets
    lassign $window vbp0 ceiling
    list [spicerun::subfolder $dir gain] pdcp [spicerun::slurp [file join $benches pdcp.sp]] \
        [list VBP_FLOOR $vbp0 VBP_CEILING $ceiling CHARGE 0 CHECKS 0 GAINS 1 \
            GAIN_LEVELS $levels GAIN_OFFSETS $gain_offsets]
}

# a block bench's deck with some of its .param lines set
proc model::fit::bench_job {folder deckname values} {
    variable dir
    variable benches
    set text [model::set_params [spicerun::slurp [file join $benches $deckname.sp]] $values $deckname.sp]
    list [spicerun::subfolder $dir $folder] $deckname $text {}
}

# the pump levels that get a gain run, the ends among them
proc model::fit::gain_levels {levels} {
    variable gain_points
    set count [llength $levels]
    set chosen {}
    for {set k 0} {$k < $gain_points} {incr k} {
        set level [lindex $levels [expr {round(double($k) * ($count - 1) / ($gain_points - 1))}]]
        if {$level ni $chosen} {
            lappend chosen $level
        }
    }
    return $chosen
}

proc model::fit::trim_job {} {
    variable dir
    variable benches
    variable trim_codes
    set vdd [spicerun::vdd]
    set half [expr {$vdd / 2.0}]
    set control {}
    foreach code $trim_codes {
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend control "alter @vt$bit\[dc\] = [expr {(($code >> $bit) & 1) * $vdd}]"
        }
        lappend control "tran 10p 5.4n" \
            "meas tran rise trig v(dclk) val=$half rise=2 targ v(lclk) val=$half rise=2" \
            "meas tran fall trig v(dclkb) val=$half rise=2 targ v(lclkb) val=$half rise=2" \
            "let rise_ps = rise*1e12" "let fall_ps = fall*1e12" \
            "echo \"trim_rise_ps_$code = \$&rise_ps\"" "echo \"trim_fall_ps_$code = \$&fall_ps\"" "destroy all"
    }
    list [spicerun::subfolder $dir trim] trim [spicerun::slurp [file join $benches model_trim.sp]] \
        [list CONTROL [join $control \n]]
}

proc model::fit::guards {log} {
    set values [spicerun::values $log]
    foreach name {guard_ps_300 guard_ps_600 delta_s_ps offset_ps} {
        if {![dict exists $values $name]} {
            error "the selector bench printed no $name"
        }
    }
    list [list [expr {1 / 300e6}] [expr {[dict get $values guard_ps_300] * 1e-12}]] \
        [list [expr {1 / 600e6}] [expr {[dict get $values guard_ps_600] * 1e-12}]]
}

# The window run sets the levels of the curve and pump runs. With a target period, the
# settled curve and the guard then give the loop the selector picks at that period and
# the level where its delay meets the target, and two runs either side of it follow.
proc model::fit::follow {deckname log} {
    variable dir
    variable window
    variable floor
    variable levels
    variable lock_levels
    variable curve_points
    variable pump_points
    variable target
    variable guard_log
    variable curve_ready
    variable lock_spread
    variable compliance_step
    variable compliance_points
    switch -- $deckname {
        window {
            set values [spicerun::values $log]
            if {![dict exists $values vbp0]} {
                error "the window run printed no vbp0"
            }
            set half [expr {[spicerun::vdd] / 2.0}]
            set sweep [selection::read_sweep [file join $dir window window.wave]]
            lassign [selection::window [measure::column $sweep v(vbp)] \
                [measure::column $sweep v(xwindow.vbp_ok)] $half] floor ceiling
            set vbp0 [dict get $values vbp0]
            if {!($floor < $vbp0 && $vbp0 < $ceiling)} {
                error "VBP0 of $vbp0 V lies outside the window $floor to $ceiling V"
            }
            set window [list $vbp0 $ceiling]
            set levels {}
            for {set k 0} {$k < $curve_points} {incr k} {
                lappend levels [format %.4f [expr {$vbp0 + ($ceiling - $vbp0) * $k / ($curve_points - 1)}]]
            }
            set pump_levels {}
            for {set k 0} {$k < $pump_points} {incr k} {
                lappend pump_levels [format %.4f [expr {$vbp0 + ($ceiling - $vbp0) * $k / ($pump_points - 1)}]]
            }
            set above {}
            for {set k 1} {$k <= $compliance_points} {incr k} {
                lappend above [format %.4f [expr {$ceiling + $compliance_step * $k}]]
            }
            return [list [curve_job curve $levels] [pump_job $pump_levels $above] [gain_job [gain_levels $pump_levels]]]
        }
        loop_selector {
            set guard_log $log
        }
        curve {
            set curve_ready 1
        }
        default {
            return {}
        }
    }
    if {$target eq {} || $guard_log eq {} || $curve_ready != 1 || $lock_levels ne {}} {
        return {}
    }
    lassign [settled_curve curve $levels] curves excess
    set curve [dict get $curves loop1]
    set curveb [dict get $curves loop2]
    if {[llength $curve] < 4} {
        error "the line settled at fewer than two levels"
    }
    set guard [model::guard_at $target {*}[guards $guard_log]]
    if {[lindex $curveb 1] + $excess + $guard < $target / 2} {
        set pairs $curveb
        set goal [expr {$target / 2}]
    } else {
        set pairs $curve
        set goal $target
    }
    set lock {}
    foreach {x0 y0} [lrange $pairs 0 end-2] {x1 y1} [lrange $pairs 2 end] {
        if {$y0 <= $goal && $goal <= $y1} {
            set lock [expr {$x0 + ($x1 - $x0) * ($goal - $y0) / ($y1 - $y0)}]
            break
        }
    }
    if {$lock eq {}} {
        error [format "no settled level brackets the delay of %.0f ps at the target period" [expr {$goal * 1e12}]]
    }
    set lock_levels [list [format %.4f [expr {$lock - $lock_spread}]] [format %.4f [expr {$lock + $lock_spread}]]]
    list [curve_job curve_lock $lock_levels]
}

# Runs the block simulations in folder and returns the fitted values: fit (the model's
# .param values, with a zero balance without trim runs), guards (period and guard
# pairs), delta_s and arbiter (ps), rises and falls (code and delay pairs, empty without
# trim runs), vbp0, floor, ceiling, first_excess (loop 2's first edge after the release
# less its settled delay, at VBP0) and the number of levels that settled. Jobs in extra
# run alongside, ahead of the rest, and their logs come back as extra. The curve is
# taken at curve_frequency over curve_edges input edges; a target period adds two levels
# about the lock point there.
proc model::fit::run {folder limit {trim 1} {extra {}} {curve_frequency 300e6} {curve_edges 7} {target_period {}}} {
    variable dir
    variable window
    variable levels
    variable lock_levels
    variable benches
    variable frequency
    variable edges
    variable target
    variable guard_log
    variable curve_ready
    variable trim_codes
    variable gain_offsets
    variable pump_points
    variable floor
    variable compliance_step
    variable compliance_points
    variable monitor_sweep
    variable sampler_sweep
    set frequency $curve_frequency
    set edges $curve_edges
    set target $target_period
    set dir $folder
    set window {}
    set floor {}
    set levels {}
    set lock_levels {}
    set guard_log {}
    set curve_ready 0
    set vdd [spicerun::vdd]

    set jobs [concat $extra [list \
        [list [spicerun::subfolder $dir window] window [spicerun::slurp [file join $benches window.sp]] {}] \
        [list [spicerun::subfolder $dir guard] loop_selector [spicerun::slurp [file join $benches loop_selector.sp]] {}] \
        [bench_job monitor lock_monitor $monitor_sweep] \
        [list [spicerun::subfolder $dir reset] model_reset [spicerun::slurp [file join $benches model_reset.sp]] {}]]]
    if {$trim} {
        lappend jobs [trim_job] [bench_job sampler skew_sampler $sampler_sweep]
    }
    set logs [spicerun::parallel $jobs $limit [namespace current]::follow]
    set extra_logs [lrange $logs 0 [expr {[llength $extra] - 1}]]
    set logs [lrange $logs [llength $extra] end]
    set logs [lassign $logs window_log guard_log monitor_log reset_log]
    if {$trim} {
        set logs [lassign $logs trim_log sampler_log]
    }
    lassign $logs curve_log pump_log gain_log
    if {$target ne {} && $lock_levels eq {}} {
        error "the runs about the lock point were never made"
    }

    lassign $window vbp0 ceiling
    set fit [dict create vdd $vdd vbp0 $vbp0 vbp_floor [format %.4f $floor] vbp_ceiling [format %.4f $ceiling]]

    # lock monitor's edges, sampler's balance and the missing-clock detection
    set values [spicerun::values $monitor_log]
    dict for {name edge} [model::window_edges $values] {
        dict set fit window_$name [format %.4gp [expr {$edge * 1e12}]]
    }
    set balance 0.0
    if {$trim} {
        set balance [model::balance [spicerun::values $sampler_log]]
    }
    dict set fit balance [format %.4gp [expr {$balance * 1e12}]]
    set detection [model::detection [spicerun::values $reset_log] $vdd]
    # each of the model's sixteen detector steps must stay shorter than any clock phase
    dict for {side time} $detection {
        if {$time / 16 > 0.7e-9} {
            error [format "missing-clock detection of %.2f ns with the clock stopped %s, too long for the model" \
                [expr {$time * 1e9}] $side]
        }
    }
    dict set fit detect_high [format %.4gn [expr {[dict get $detection high] * 1e9}]]
    dict set fit detect_low [format %.4gn [expr {[dict get $detection low] * 1e9}]]

    # settled delay of each loop and of the cells alone at each level, the runs about the
    # lock point among them
    lassign [settled_curve curve $levels] curves first_excess lead
    set settled [expr {[llength [dict get $curves loop1]] / 2}]
    if {$lock_levels ne {}} {
        lassign [settled_curve curve_lock $lock_levels] near
        if {[llength [dict get $near loop1]] != 4} {
            error "a run about the lock point did not settle"
        }
        foreach name {loop1 loop2 line1 line2} {
            set merged {}
            foreach {x y} [concat [dict get $curves $name] [dict get $near $name]] {
                lappend merged [list $x $y]
            }
            dict set curves $name [concat {*}[lsort -real -index 0 $merged]]
        }
    }
    if {$settled < 6} {
        error "the line settled over $edges edges at only $settled levels"
    }
    foreach name {loop1 loop2 line1 line2} {
        if {![selection::monotonic [dict get $curves $name]]} {
            error "the $name curve does not rise with VBP"
        }
    }
    set index 1
    foreach {level delay} [model::table [dict get $curves loop1] 12] \
            {level delayb} [model::table [dict get $curves loop2] 12] \
            {level line} [model::table [dict get $curves line1] 12] \
            {level lineb} [model::table [dict get $curves line2] 12] {
        dict set fit cv$index [format %.4f $level]
        dict set fit cd$index [format %.5g $delay]
        dict set fit ce$index [format %.5g $delayb]
        dict set fit cl$index [format %.5g $line]
        dict set fit cm$index [format %.5g $lineb]
        incr index
    }
    dict set fit tref [format %.4gp [expr {$lead * 1e12}]]

    # steady currents, then the excess that the net charge at small offsets shows
    set values [spicerun::values $pump_log]
    foreach name {filter_pf reset_up_ps reset_dn_ps} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "the pump run printed no $name"
        }
    }
    set pump_levels {}
    for {set k 0} {$k < $pump_points} {incr k} {
        lappend pump_levels [format %.4f [expr {$vbp0 + ($ceiling - $vbp0) * $k / ($pump_points - 1)}]]
    }
    set steady [dict create up {} down {}]
    set index 0
    foreach level $pump_levels {
        foreach side {up dn} key {up down} {
            set name pump_${side}_ua_$index
            if {![dict exists $values $name]} {
                error "the pump run printed no $name"
            }
            model::numbers pump [list [dict get $values $name]]
            if {[dict get $values $name] <= 0} {
                error "steady pump $side current of [dict get $values $name] uA at $level V"
            }
            dict set steady $key $level [expr {[dict get $values $name] * 1e-6}]
        }
        incr index
    }
    set excess [model::pump_transient [spicerun::values $gain_log] [gain_levels $pump_levels] $gain_offsets $steady]
    set excess [model::excess_at $excess $steady $pump_levels]
    set index 1
    foreach level $pump_levels {
        dict set fit pv$index $level
        dict set fit pu$index [format %.4gu [expr {[dict get $steady up $level] * 1e6}]]
        dict set fit pn$index [format %.4gu [expr {[dict get $steady down $level] * 1e6}]]
        lassign [dict get $excess up $level] current tau
        dict set fit px$index [format %.4gu [expr {$current * 1e6}]]
        dict set fit pt$index [format %.4gp [expr {$tau * 1e12}]]
        lassign [dict get $excess down $level] current tau
        dict set fit py$index [format %.4gu [expr {$current * 1e6}]]
        dict set fit ps$index [format %.4gp [expr {$tau * 1e12}]]
        incr index
    }
    dict set fit cf [format %.4gp [dict get $values filter_pf]]

    # The model's compliance turns its source off about vhigh, where it passes half the
    # current of the table's last point, so vhigh is the VBP where the UP current has
    # fallen to half its value at the ceiling.
    set top [lindex $pump_levels end]
    set pairs [list $top [dict get $steady up $top]]
    for {set k 0} {$k < $compliance_points} {incr k} {
        set current [model::figure $values compliance_up_ua_$k "the pump run"]
        lappend pairs [format %.4f [expr {$ceiling + $compliance_step * ($k + 1)}]] [expr {$current * 1e-6}]
    }
    dict set fit vhigh [format %.4f [model::half_current $pairs]]

    # the model's detector adds two gate delays after its clear
    set pulse [expr {min([dict get $values reset_up_ps], [dict get $values reset_dn_ps])}]
    if {$pulse <= 20} {
        error "detector reset pulse of $pulse ps"
    }
    dict set fit treset [format %.4gp [expr {$pulse - 20}]]

    set guards [guards $guard_log]
    set values [spicerun::values $guard_log]
    set delta_s [dict get $values delta_s_ps]
    set arbiter [dict get $values offset_ps]

    # trim offsets from code 32, against the code; without trim runs every offset is
    # zero, which is the trim at code 32
    set rises {}
    set falls {}
    if {$trim} {
        set values [spicerun::values $trim_log]
        foreach code $trim_codes {
            foreach name [list trim_rise_ps_$code trim_fall_ps_$code] {
                if {![dict exists $values $name] || [dict get $values $name] <= 0} {
                    error "the trim run gave no delay for $name"
                }
            }
            lappend rises $code [expr {[dict get $values trim_rise_ps_$code] * 1e-12}]
            lappend falls $code [expr {[dict get $values trim_fall_ps_$code] * 1e-12}]
        }
        foreach {pairs letter} [list $rises r $falls f] {
            set offsets {}
            set middle [model::at_code $pairs 32]
            foreach {code delay} $pairs {
                lappend offsets $code [expr {$delay - $middle}]
            }
            set index 1
            foreach {code offset} [model::table $offsets 8] {
                dict set fit tc$index $code
                dict set fit t$letter$index [format %.4gp [expr {$offset * 1e12}]]
                incr index
            }
        }
    }

    dict create fit $fit guards $guards delta_s $delta_s arbiter $arbiter rises $rises falls $falls \
        vbp0 $vbp0 floor $floor ceiling $ceiling first_excess $first_excess levels_settled $settled extra $extra_logs
}
