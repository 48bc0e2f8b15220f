# closed loop on transistors at 533 MHz from preset, a reference phase step once it has
# held lock, and the model fitted at the corner through the same step
#   tclsh benches/loop.tcl [--reuse 1]      (SPICE_JOBS sets the processes run at once, 2 by default)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts selection.tcl]
source [file join $root model measure.tcl]
source [file join $root model loop.tcl]
source [file join $root model fit.tcl]

set frequency 533e6
set rstn_rise 16e-9
set hold_cycles 50
# The step comes at input pulse 112 (210 ns), once the slowest corner (ss, lock near
# 105 ns) has held lock for 50 cycles, and the run ends 27 cycles after it.
set step_cycles 112
set phase_step 100e-12
set response_cycles 25
set stop_cycles 139
# The model runs its own start-up from RST_N, which the controller sequences, so its
# step comes later.
set model_step_cycles 480
set model_stop_cycles 515
# The model's loop gain settles with its time step only below a hundredth of a line
# stage: at ss the cycles to a tenth read 10.4, 11.0, 11.7, 13.3 and 13.3 at 0.07,
# 0.03, 0.02, 0.01 and 0.005 of a stage. The model bench keeps 0.07 for its longer runs.
set line_step 0.01
# The feedback reaches the detectors through an adc_bridge, which passes a crossing only at
# a time point. With 2 ps steps through the output edges the model held a dead band of
# about 1.6 ps at ff, where a tenth of the kick is 1.5 ps of delay.
set edge_step 0.2p
set reuse 0
foreach {option value} $argv {
    switch -- $option {
        --reuse {set reuse $value}
        default {
            puts stderr "unknown option $option"
            exit 2
        }
    }
}
if {[info exists ::env(SPICE_JOBS)] && $::env(SPICE_JOBS) ne ""} {
    set limit [spicerun::job_limit]
} else {
    set limit 2
}
set period [expr {1.0 / $frequency}]
set stop [expr {$stop_cycles * $period}]
set vdd [spicerun::vdd]
set half [expr {$vdd / 2.0}]

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

# Edges at T/50 carried about 3 ps of cycle-to-cycle scatter at tt in lock, the size
# of a tenth of the step's response, and T/100 reads the step as T/200 does.
set dir [spicerun::prepare loop]
set deck [spicerun::slurp [file join $here loop.sp]]
set fields [list PERIOD $period RSTN_RISE $rstn_rise STEP [expr {$period / 100.0}] STOP $stop \
    STEP_CYCLES $step_cycles PHASE_STEP $phase_step \
    SUPPLY_FROM [expr {($step_cycles - 40) * $period}] SUPPLY_TO [expr {$step_cycles * $period}]]
set transistor_job [list $dir loop $deck $fields first]
set model_dir [spicerun::subfolder $dir model]
# --reuse 1 measures the waveform of an earlier run again and simulates only the model
if {$reuse && [file exists [file join $dir loop.wave]]} {
    set extra {}
} else {
    set extra [list $transistor_job]
}
# Eight edges a level are enough at 533 MHz. Against eleven they moved no settled
# delay by more than 0.5 ps near the lock point at any corner, and by 3.3 ps at most
# elsewhere (a 4.2 ns delay at tt).
if {[catch {model::fit::run $model_dir $limit 0 $extra $frequency 8 $period} fitted]} {
    fail $fitted
}
if {$extra eq {}} {
    set out [spicerun::slurp [file join $dir loop.log]]
} else {
    set out [lindex [dict get $fitted extra] 0]
}
set values [spicerun::values $out]

# transistor run
set wave [measure::read_wave [file join $dir loop.wave]]
set time [measure::column $wave time]
proc signal {name} {
    measure::column $::wave $name
}

# release and selection
set release {}
foreach t [measure::crossings $time [signal v(ireset)] $half fall] {
    if {$t > $rstn_rise} {
        set release $t
        break
    }
}
if {$release eq {}} {
    fail "IRESET never fell after DLL_RSTN rose"
}
proc edges_after {times values from} {
    set result {}
    foreach t [measure::crossings $times $values $::half rise] {
        if {$t > $from} {
            lappend result $t
        }
    }
    return $result
}

set lsel [measure::value_at $time [signal v(lsel)] [lindex $time end]]
set loop [expr {$lsel > $half ? 2 : 1}]
set feedback_name [expr {$loop == 2 ? "v(xdut.lclkb)" : "v(xdut.lclk)"}]

# edges at the detector inputs, counted from the release; feedback edge k must land on
# reference edge k + 1 in either loop
set reference [edges_after $time [signal v(xdut.refclk)] $release]
set feedback [edges_after $time [signal $feedback_name] $release]
set errors [measure::paired_errors $reference $feedback 1]

# the stepped comparison holds the first reference edge after the late input edge
set pins [lmap p [signal v(clkp)] n [signal v(clkn)] {expr {$p - $n}}]
set step_time [expr {$step_cycles * $period + $phase_step}]
set stepped {}
for {set k 1} {$k < [llength $reference]} {incr k} {
    if {[lindex $reference $k] > $step_time} {
        set stepped [expr {$k - 1}]
        break
    }
}
if {$stepped eq {} || $stepped < $hold_cycles || [llength $errors] < $stepped + $response_cycles + 1} {
    fail "the run does not hold $hold_cycles comparisons before the step and $response_cycles after it"
}

# lock from preset, held over the comparisons before the step
set locked_errors [lrange $errors 0 [expr {$stepped - 1}]]
set hold [measure::worst_last $locked_errors $hold_cycles]
set settled [measure::settle_index $locked_errors 30e-12]
set lock_ns [expr {$settled < 0 ? -1 : ([lindex $reference [expr {$settled + 1}]] - $release) * 1e9}]
set last [expr {$stepped - 1}]
set delay_end [expr {[lindex $feedback $last] - [lindex $reference $last]}]

# DOUT against the pins' crossing over the ten output edges before the step, code 32
set crossings {}
foreach t [measure::crossings $time $pins 0.0 rise] {
    if {$t < $step_time - $period} {
        lappend crossings $t
    }
}
set skews [measure::phase_errors [lrange $crossings end-9 end] [measure::crossings $time [signal v(dout)] $half rise]]
set skew_signed 0.0
foreach x $skews {
    if {abs($x) > abs($skew_signed)} {
        set skew_signed $x
    }
}

# FCLK's duty in lock, over the ten periods before the step
set duty_start [lindex $reference [expr {$stepped - 11}]]
set duty_stop [expr {$step_time - $period / 2}]
if {[catch {measure::duty_cycle $time [signal v(xdut.fclk)] $half $duty_start $duty_stop} fclk_duty]} {
    fail "FCLK duty in lock: $fclk_duty"
}

# controller clock during reset, window flag in lock, VBP at the step
set clk_edges [measure::count_edges $time [signal v(clk)] $half 0 $rstn_rise]
set window_start [lindex $reference [expr {$stepped - $hold_cycles}]]
set inwin [measure::high_fraction $time [signal v(inwin)] $half $window_start [lindex $reference $stepped]]
set vbp_step [measure::value_at $time [signal v(xdut.vbp)] [lindex $reference $stepped]]

# control voltage half a period after each comparison, when the pump is idle
set vbps {}
foreach ref [lrange $reference 1 [llength $errors]] {
    if {$ref + $period / 2 > [lindex $time end]} {
        break
    }
    lappend vbps [measure::value_at $time [signal v(xdut.vbp)] [expr {$ref + $period / 2}]]
}

# error and VBP at each reference edge, for the lock-transient plot
set f [open [file join $dir errors.csv] w]
puts $f "time_ns,error_ps,vbp_v"
foreach ref [lrange $reference 1 end] error $errors vbp $vbps {
    if {$error eq {} || $vbp eq {}} {
        break
    }
    puts $f [format "%.4f,%.2f,%.6f" [expr {$ref * 1e9}] [expr {$error * 1e12}] $vbp]
}
close $f

puts "loop = $loop"
puts [format "hold_err_ps = %.2f" [expr {$hold * 1e12}]]
puts [format "lock_ns = %.1f" $lock_ns]
puts [format "release_ns = %.2f" [expr {$release * 1e9}]]
puts "clk_edges_in_reset = $clk_edges"
puts [format "inwin_high_pct = %.1f" [expr {$inwin * 100}]]
puts [format "vbp_step_v = %.4f" $vbp_step]
puts [format "delay_end_ns = %.4f" [expr {$delay_end * 1e9}]]
puts [format "fclk_duty_pct = %.2f" [expr {$fclk_duty * 100}]]
# skew against the pins means something only in a lock at the loop's target
if {$hold <= 30e-12} {
    puts [format "dout_skew_ps = %.1f" [expr {$skew_signed * 1e12}]]
}
if {[dict exists $values supply_avg]} {
    puts [format "supply_mw_533 = %.3f" [expr {-[dict get $values supply_avg] * $vdd * 1e3}]]
}
if {$hold > 30e-12} {
    fail "no lock before the step, so the step response is not measured"
}
if {[catch {measure::step_response $errors $vbps $stepped $phase_step 8 $response_cycles} transistors]} {
    fail "transistor step: $transistors"
}

# the model fitted at the corner, through the same step
if {[catch {
    set osdi [model::build [file join $model_dir osdi]]
    set controller [model::controller [file join $model_dir controller]]
    set values [dict merge [dict get $fitted fit] [dict create \
        linestep $line_step edgestep $edge_step freq [format %.6g $frequency] duty 0.5 cycles $model_stop_cycles \
        step_cycles $model_step_cycles phase_step [format %.4gp [expr {$phase_step * 1e12}]] \
        ds [format %.4gp [expr {([model::guard_at $period {*}[dict get $fitted guards]] \
            + [dict get $fitted first_excess]) * 1e12}]]]]
    set model_deck [model::deck $values $controller]
    set case [model::folder [file join $model_dir step] $osdi $model_deck]
    # a model run that stalls at one time point ends at its CPU limit and runs again
    # with other time points, as in the model bench
    set spicerun::cpu_limit 300
    set log [lindex [spicerun::parallel [list [list $case loop $model_deck {}]] 1 {} model::retry] 0]
    if {[llength $spicerun::retried] > 0} {
        puts stderr "loop: the model's step run reached the CPU limit or a time step too small and ran again (model::retry) [llength $spicerun::retried] times"
    }
    set model_figures [model::figures [file join $case loop.txt] $log $model_deck 30e-12]
    if {[dict get $model_figures loop] != $loop} {
        error "the model chose loop [dict get $model_figures loop] where the transistors chose loop $loop"
    }
    set model_reference {}
    foreach ref [dict get $model_figures references] {
        if {$ref > [dict get $model_figures release]} {
            lappend model_reference $ref
        }
    }
    set model_feedback [dict get [model::read_edges [file join $case loop.txt] \
        [list [expr {$loop == 1 ? "v(lclk)" : "v(lclkb)"}]] $half] \
        [expr {$loop == 1 ? "v(lclk)" : "v(lclkb)"}] rise]
    set model_step_time [expr {$period / 4 + $model_step_cycles * $period + $phase_step}]
    set first_late {}
    for {set k 0} {$k < [llength $model_reference]} {incr k} {
        if {[lindex $model_reference $k] > $model_step_time} {
            set first_late $k
            break
        }
    }
    if {$first_late eq {} || $first_late < 20} {
        error "the model's run holds no reference edge after its step, or too few before it"
    }
    set window [lrange $model_reference [expr {$first_late - 20}] end-1]
    set model_errors [measure::phase_errors $window $model_feedback]
    set times {}
    foreach ref $window {
        lappend times [expr {$ref + $period / 2}]
    }
    set model_vbps [model::sample_column [file join $case loop.txt] v(vbp) $times]
    set model [measure::step_response $model_errors $model_vbps 20 $phase_step 8 $response_cycles]
} message]} {
    fail "model step: $message"
}

# control's excess after the step, per comparison, for the step-response plot
set f [open [file join $dir step.csv] w]
puts $f "comparison,transistor_mv,model_mv"
set index 0
foreach a [dict get $transistors excess] b [dict get $model excess] {
    puts $f [format "%d,%.5f,%.5f" $index [expr {$a * 1e3}] [expr {$b * 1e3}]]
    incr index
}
close $f

foreach {label figures} [list "" $transistors model_ $model] {
    puts [format "%sstep_kick_mv = %.4f" $label [expr {[dict get $figures kick] * 1e3}]]
    puts [format "%sstep_tenth_cycles = %.2f" $label [dict get $figures tenth]]
    puts [format "%sstep_error_ps = %.1f" $label [expr {[dict get $figures stepped_error] * 1e12}]]
    puts [format "%sstep_next_error_ps = %.1f" $label [expr {[dict get $figures first_error] * 1e12}]]
}
puts [format "step_err_pct = %.1f" [measure::agreement $model $transistors {kick tenth}]]
