# receiver to pad through the line, both amplifiers, mux, duty corrector and driver
#   tclsh benches/ampmux.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]

set period 1.6667e-9

# settling of the corrector's control
# The run stops once the control's whole-period averages over the last window spread less
# than the tolerance. The reset edge moves by at most 1.94 ps/mV of control (ss, control
# between 0.40 and 0.45 V, in runs of this deck with the control held at 0.40 to 0.80 V on
# the corrector's first cut; 1.14 at tt and 0.83 at ff), and
# a control that settles within the specification's 150 ns has a time constant of 40 ns or
# less, so the drift left after a quiet window is at most 1.1 times its spread (the tail of
# an exponential whose last 16 periods moved by x is x e^(-w/tau) / (1 - e^(-w/tau))). The
# 0.25 mV tolerance therefore leaves at most 0.55 ps of movement, 0.03 % of duty.
set window 16
set tolerance 0.25e-3
set check 2

# a control still moving 300 ns after the release fails the bench, with no figure
set longest 300e-9

# periods averaged for the duty, all inside the last window
set averaged 15

# both loops run in one process, so that loop 2's search starts from loop 1's delays
set loops {1 2}
set dir [spicerun::prepare ampmux]
set deck [spicerun::slurp [file join $here ampmux.sp]]
set job [list $dir ampmux $deck \
    [list LOOP $loops WINDOW $window TOLERANCE $tolerance CHECK $check LONGEST $longest]]
if {[catch {spicerun::parallel [list $job]} logs]} {
    puts stderr $logs
    exit 1
}
set values [spicerun::values [lindex $logs 0]]

set level [expr {[spicerun::vdd] / 2.0}]
set figures {}
foreach loop $loops {
    foreach name [list vbp0_v loop${loop}_chosen vbp_loop${loop}_v lock_delay_loop${loop}_ns \
            target_loop${loop}_ns line_swing_loop${loop}_v amp_delay_loop${loop}_ps \
            amp_skew_loop${loop}_ps mux_delay_loop${loop}_ps reset_delay_loop${loop}_ps \
            driver_delay_loop${loop}_ps amp_power_loop${loop}_mw mux_driver_power_loop${loop}_mw \
            corrector_power_loop${loop}_mw] {
        if {![dict exists $values $name]} {
            puts stderr "the loop $loop run printed no $name"
            exit 1
        }
        dict set figures $name [dict get $values $name]
    }

    # release, settling and duty from the run's waveforms
    if {[catch {measure::corrector_run [file join $dir release$loop.txt] $level $period \
            $window $tolerance $averaged} run]} {
        puts stderr "loop $loop: $run"
        exit 1
    }
    dict set figures duty_loop${loop}_pct [dict get $run duty]
    dict set figures duty_dout_loop${loop}_pct [dict get $run output_duty]
    dict set figures settle_loop${loop}_ns [expr {1e9 * [dict get $run settle]}]
    dict set figures vc_preset_loop${loop}_v [dict get $run preset]
    dict set figures vc_settled_loop${loop}_v [dict get $run settled]
    dict set figures vc_drift_loop${loop}_mv [expr {1e3 * [dict get $run spread]}]
    dict set figures run_loop${loop}_ns [expr {1e9 * [dict get $run length]}]
}
dict for {key value} $figures {
    puts "$key = $value"
}
