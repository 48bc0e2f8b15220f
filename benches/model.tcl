# behavioural loop fitted from block simulations at the corner, then its lock time and range
#   tclsh benches/model.tcl      (SPICE_JOBS sets the processes run at once, 2 by default)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts selection.tcl]
source [file join $root model measure.tcl]
source [file join $root model loop.tcl]
source [file join $root model fit.tcl]

set sweep_frequencies {300e6 350e6 400e6 450e6 500e6 550e6 600e6}
set sweep_codes {0 32 63}
set sweep_duties {0.47 0.53}
set sweep_cycles 300
# The line's time step stays at 0.07 of a stage. At 0.15 a 500 MHz case's step collapsed
# after lock, and at 0.3 a 300 MHz one did.
set line_step 0.07
# the lock case runs 1.8 us at 300 MHz, past the 1.5 us limit, so a slow lock still reads
set lock_cycles 540
# calibration at 533 MHz from DOUT 120 ps late and 120 ps early at code 32: seven trials
# of about 280 cycles each after the first lock
set calibration_frequency 533e6
set calibration_skews {120e-12 -120e-12}
set calibration_start 0.6e-6
set calibration_cycles 2700
# The clock stops low at 533 MHz 0.5 us after the start, about 0.2 us after LOCKED at
# tt and ss, for twice the longest detection that rows reset_detect_high and
# reset_detect_low allow (10 ns), and the loop must lock again (row model_restart).
set restart_frequency 533e6
set restart_stop 0.5e-6
set restart_pause 20e-9
set restart_cycles 700
# VBP is pushed past the window's ceiling at 533 MHz 0.5 us after the start, and the
# loop must lock again through IRESET and a new selection (row model_window). The kick
# carries the filter's charge for the window's span and 50 mV more, so VBP passes the
# ceiling from any lock point.
set window_frequency 533e6
set window_kick 0.5e-6
set window_width 1e-9
set window_overshoot 0.05
set window_cycles 700
# phase error held in lock, the specification's limit
set tolerance 30e-12

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {[info exists ::env(SPICE_JOBS)] && $::env(SPICE_JOBS) ne ""} {
    set limit [spicerun::job_limit]
} else {
    set limit 2
}
set vdd [spicerun::vdd]
set half [expr {$vdd / 2.0}]
set dir [spicerun::prepare model]

# block simulations and fit
if {[catch {model::fit::run $dir $limit} fitted]} {
    fail $fitted
}
dict with fitted {}

# fitted parameters
# The selector sees loop 2's first edge after the release, which runs first_excess
# longer than the settled delay that the curve holds, so the model's guard carries it.
set boundary [expr {1.0 / (2.0 * ([dict get $fit ce1] + $first_excess \
    + [model::guard_at [expr {1 / 500e6}] {*}$guards]))}]
set f [open [file join $dir fit.txt] w]
dict for {name value} $fit {
    puts $f "$name = $value"
}
puts $f "guard_ps_300 = [expr {[lindex $guards 0 1] * 1e12}]"
puts $f "guard_ps_600 = [expr {[lindex $guards 1 1] * 1e12}]"
foreach {code delay} $rises {
    puts $f [format "trim_rise_ps_%d = %.2f" $code [expr {$delay * 1e12}]]
}
foreach {code delay} $falls {
    puts $f [format "trim_fall_ps_%d = %.2f" $code [expr {$delay * 1e12}]]
}
close $f

puts [format "fit_vbp0_v = %.4f" $vbp0]
puts [format "fit_ceiling_v = %.4f" $ceiling]
puts [format "fit_d0_ns = %.4f" [expr {[dict get $fit cd1] * 1e9}]]
puts [format "fit_dmax_ns = %.4f" [expr {[dict get $fit cd12] * 1e9}]]
puts [format "fit_d0_loop2_ns = %.4f" [expr {[dict get $fit ce1] * 1e9}]]
puts [format "fit_dmax_loop2_ns = %.4f" [expr {[dict get $fit ce12] * 1e9}]]
puts [format "fit_up_vbp0_ua = %.2f" [expr {[model::number [dict get $fit pu1]] * 1e6}]]
puts [format "fit_dn_vbp0_ua = %.2f" [expr {[model::number [dict get $fit pn1]] * 1e6}]]
puts [format "fit_up_ceiling_ua = %.2f" [expr {[model::number [dict get $fit pu8]] * 1e6}]]
puts [format "fit_dn_ceiling_ua = %.2f" [expr {[model::number [dict get $fit pn8]] * 1e6}]]
puts [format "fit_cf_pf = %.3f" [expr {[model::number [dict get $fit cf]] * 1e12}]]
puts [format "fit_treset_ps = %.1f" [expr {[model::number [dict get $fit treset]] * 1e12}]]
puts [format "fit_guard_300_ps = %.1f" [expr {[lindex $guards 0 1] * 1e12}]]
puts [format "fit_guard_600_ps = %.1f" [expr {[lindex $guards 1 1] * 1e12}]]
puts "fit_delta_s_ps = $delta_s"
puts "fit_arbiter_offset_ps = $arbiter"
foreach code {0 63} {
    puts [format "fit_trim_%d_ps = %.1f" $code \
        [expr {([model::at_code $rises $code] - [model::at_code $rises 32]) * 1e12}]]
}
puts [format "fit_first_excess_ps = %.1f" [expr {$first_excess * 1e12}]]
puts [format "fit_floor_v = %.4f" $floor]
puts [format "fit_vhigh_v = %.4f" [dict get $fit vhigh]]
foreach name {window_early_lclk window_late_lclk window_early_lclkb window_late_lclkb balance} {
    puts [format "fit_%s_ps = %.1f" $name [expr {[model::number [dict get $fit $name]] * 1e12}]]
}
foreach name {detect_high detect_low} {
    puts [format "fit_%s_ns = %.3f" $name [expr {[model::number [dict get $fit $name]] * 1e9}]]
}
puts [format "fit_boundary_mhz = %.1f" [expr {$boundary / 1e6}]]

# model runs
if {[catch {
    set osdi [model::build [file join $dir osdi]]
    set controller [model::controller [file join $dir controller]]
} message]} {
    fail $message
}

# a sweep case takes its code from the fuses, the others start at the controller's 32
proc case_job {name frequency duty code cycles step {extra {}}} {
    set values [dict merge $::fit $extra]
    dict set values linestep $step
    dict set values early 1
    dict set values compact 1
    dict set values freq [format %.6g $frequency]
    dict set values duty $duty
    dict set values cycles $cycles
    dict set values ds [format %.4gp [expr {([model::guard_at [expr {1.0 / $frequency}] {*}$::guards] \
        + $::first_excess) * 1e12}]]
    if {$code ne {}} {
        dict set values fuse 1
        dict set values code $code
    }
    set deck [model::deck $values $::controller]
    dict set ::cases $name [list $frequency $duty $code $deck]
    list [model::folder [file join $::dir cases $name] $::osdi $deck] loop $deck {}
}

set cases {}
set jobs {}
foreach skew $calibration_skews {
    set name [format "calibrate_%+d" [expr {round($skew * 1e12)}]]
    lappend jobs [case_job $name $calibration_frequency 0.5 {} $calibration_cycles $line_step \
        [list skew [format %.4gp [expr {$skew * 1e12}]] calibrate 1 tcal $calibration_start]]
}
set restart_pulses [expr {round($restart_stop * $restart_frequency)}]
lappend jobs [case_job restart_533 $restart_frequency 0.5 {} $restart_cycles $line_step \
    [list restart 1 step_cycles $restart_pulses phase_step [format %.4gn [expr {$restart_pause * 1e9}]]]]
set window_pulses [expr {round($window_kick * $window_frequency)}]
set window_charge [expr {[model::number [dict get $fit cf]] * ($ceiling - $vbp0 + $window_overshoot)}]
lappend jobs [case_job window_533 $window_frequency 0.5 {} $window_cycles $line_step \
    [list restart 1 step_cycles $window_pulses kick_charge [format %.4gp [expr {$window_charge * 1e12}]] \
        kick_width [format %.4gn [expr {$window_width * 1e9}]]]]
lappend jobs [case_job lock_300 300e6 0.5 {} $lock_cycles $line_step]
foreach frequency [concat $sweep_frequencies $boundary] {
    foreach duty $sweep_duties {
        foreach code $sweep_codes {
            set name [format "sweep_%d_%d_%d" [expr {round($frequency / 1e6)}] [expr {round($duty * 100)}] $code]
            lappend jobs [case_job $name $frequency $duty $code $sweep_cycles $line_step]
        }
    }
}
# Model runs have stalled for good at one time point, or stopped on a time step too
# small, with the filter fault, so each run is stopped after 120 s of CPU, more than
# four times the longest seen (26 s), and a run stopped either way runs again with
# other time points (model::retry); a run that stops so on every attempt fails the bench.
set spicerun::cpu_limit 120
if {[catch {spicerun::parallel $jobs $limit {} model::retry} logs]} {
    fail $logs
}
foreach deck $spicerun::retried {
    puts stderr "model: a run reached the CPU limit or a time step too small and ran again (model::retry): $deck"
}

# A case that cannot be measured fails the bench. A loop that does not lock or a
# calibration that does not finish leaves its figure out, so its row fails.
set verdicts {}
set failed 0
set residual {}
set calibrated 0
foreach log $logs {name case} $cases {
    lassign $case frequency duty code deck
    if {[catch {model::figures [file join $dir cases $name loop.txt] $log $deck $tolerance} figures]} {
        puts stderr "model: $name: $figures"
        set failed 1
        continue
    }
    set locked [model::locked $figures $tolerance]
    puts [format "%s_loop = %d" $name [dict get $figures loop]]
    puts [format "%s_off_target_ps = %.1f" $name [expr {([dict get $figures delay] - [dict get $figures target]) * 1e12}]]
    puts "${name}_locked = $locked"
    if {[string match calibrate_* $name]} {
        if {[catch {
            if {![dict get $figures done_end] || [dict get $figures oor_end] || ![dict get $figures locked_end]} {
                error "calibration not done, out of range or not locked at the end"
            }
            set references [dict get $figures references]
            set outputs [dict get $figures douts]
            set before [model::skew $references $outputs 0 $calibration_start 20]
            set after [model::skew $references $outputs [dict get $figures done_at] [lindex $references end] 20]
        } message]} {
            puts stderr "model: $name: $message"
            continue
        }
        incr calibrated
        puts [format "%s_before_ps = %.1f" $name [expr {$before * 1e12}]]
        puts [format "%s_after_ps = %.1f" $name [expr {$after * 1e12}]]
        puts "${name}_code = [dict get $figures code]"
        if {$residual eq {} || abs($after) > abs($residual)} {
            set residual $after
        }
    } elseif {$name eq "restart_533"} {
        # the input's last fall before the pause and its first rise after it, as the
        # two sources of the model's clock give them
        set period [expr {1.0 / $frequency}]
        set last_fall [expr {$period / 4 + ($restart_pulses - 1 + $duty) * $period}]
        set first_rise [expr {$period / 4 + $restart_pulses * $period + $restart_pause}]
        set pause_reset [dict get $figures ireset_pause_at]
        set back [dict get $figures ireset_back_at]
        set relocked_at [dict get $figures relocked_at]
        # A case that does not show a lock, IRESET in the pause and a lock again
        # prints 0, and row model_restart fails; it does not fail the bench.
        set relocked 0
        if {[dict get $figures locked_at] eq {} || [dict get $figures locked_at] > $last_fall} {
            puts stderr "model: $name did not lock before the clock stopped"
        } elseif {$pause_reset eq {} || $pause_reset > $first_rise} {
            puts stderr "model: $name saw no IRESET while the clock stopped"
        } elseif {$back eq {} || $relocked_at eq {} || !$locked || ![dict get $figures locked_end]} {
            puts stderr "model: $name did not lock again at its target after the clock returned"
        } else {
            set relocked 1
            puts [format "%s_detect_ns = %.3f" $name [expr {($pause_reset - $last_fall) * 1e9}]]
            puts [format "%s_held_cycles = %.2f" $name [expr {($back - $first_rise) / $period}]]
            puts [format "%s_relock_us = %.4f" $name [expr {($relocked_at - $first_rise) * 1e6}]]
            puts "${name}_lol = [dict get $figures lol_end]"
        }
        puts "${name}_relocked = $relocked"
    } elseif {$name eq "window_533"} {
        # A case that does not show a lock, VBP past the ceiling, IRESET from the kick
        # and a lock again prints 0, and row model_window fails; it does not fail the bench.
        set kick_start [expr {0.25 / $frequency + $window_pulses / $frequency}]
        set peak [dict get $figures vbp_kick_peak]
        set window_reset [dict get $figures ireset_pause_at]
        set back [dict get $figures ireset_back_at]
        set relocked_at [dict get $figures relocked_at]
        set relocked 0
        if {[dict get $figures locked_at] eq {} || [dict get $figures locked_at] > $kick_start} {
            puts stderr "model: $name did not lock before the kick"
        } elseif {$peak eq {} || $peak <= $ceiling} {
            puts stderr "model: $name: VBP did not pass the ceiling"
        } elseif {$window_reset eq {} || $window_reset < $kick_start} {
            puts stderr "model: $name saw no IRESET from the kick"
        } elseif {$back eq {} || $relocked_at eq {} || !$locked || ![dict get $figures locked_end]} {
            puts stderr "model: $name did not lock again at its target after the kick"
        } else {
            set relocked 1
            puts [format "%s_vbp_peak_v = %.4f" $name $peak]
            puts [format "%s_detect_ps = %.1f" $name [expr {($window_reset - $kick_start) * 1e12}]]
            puts [format "%s_reset_ns = %.2f" $name [expr {($back - $window_reset) * 1e9}]]
            puts [format "%s_relock_us = %.4f" $name [expr {($relocked_at - $kick_start) * 1e6}]]
        }
        puts "${name}_relocked = $relocked"
    } elseif {$name eq "lock_300"} {
        # A run that ends without LOCKED gives its own length from RST_N, a lower bound
        # above the limit. A run that ends 8 cycles after LOCKED with the loop still off
        # its target prints no lock time, so row lock_time has no figure there and
        # fails; its length would be a bound below the limit.
        if {[dict get $figures locked_at] eq {}} {
            set lock_us [expr {([lindex [dict get $figures references] end] - [dict get $figures rst_n]) * 1e6}]
            puts stderr [format "model: no lock at 300 MHz within %.3f us of RST_N" $lock_us]
        } elseif {!$locked} {
            puts stderr [format "model: LOCKED at 300 MHz %.3f us after RST_N, but the loop ended %.1f ps off its target, so no lock time is given" \
                [expr {([dict get $figures locked_at] - [dict get $figures rst_n]) * 1e6}] \
                [expr {([dict get $figures delay] - [dict get $figures target]) * 1e12}]]
        } else {
            set lock_us [expr {([dict get $figures locked_at] - [dict get $figures rst_n]) * 1e6}]
            puts [format "lock_settled_us_300 = %.4f" \
                [expr {([dict get $figures settled] - [dict get $figures rst_n]) * 1e6}]]
        }
    } else {
        # a fuse code that did not reach TRIM would run the case at code 32
        if {[dict get $figures code] != $code} {
            puts stderr "model: $name ended at code [dict get $figures code], not $code"
            set failed 1
            continue
        }
        lappend verdicts $frequency $locked
    }
}
if {[info exists lock_us]} {
    puts [format "lock_us_300 = %.4f" $lock_us]
}
# With no swept frequency locked in every case the range is empty on the sweep's
# grid, and its ends are printed as bounds that fail both rows: the low end no lower
# than the highest frequency swept, the high end no higher than the lowest.
if {[llength $verdicts] == 0} {
    puts stderr "model: no sweep case was measured"
    set failed 1
} elseif {[catch {model::range_ends $verdicts} range]} {
    puts stderr "model: $range"
    set failed 1
} else {
    lassign $range low high bounded
    if {$bounded} {
        puts stderr "model: no swept frequency locked in every case; the range's ends are printed as bounds"
    }
    puts [format "range_low_mhz = %.1f" [expr {$low / 1e6}]]
    puts [format "range_high_mhz = %.1f" [expr {$high / 1e6}]]
}

if {$calibrated == [llength $calibration_skews] && !$failed} {
    puts [format "residual_skew_ps = %.2f" [expr {abs($residual) * 1e12}]]
}
exit $failed
