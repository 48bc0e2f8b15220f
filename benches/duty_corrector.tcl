# output mux and duty corrector: reset against set delay at both ends of the control

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]

set dir [spicerun::prepare duty_corrector]
set deck [spicerun::slurp [file join $here duty_corrector.sp]]
if {[catch {spicerun::run $dir duty_corrector $deck} message]} {
    puts stderr $message
    exit 1
}

# the selected clock is DCLK with LSEL low and DCLKB with LSEL high
set cases {}
foreach sel {0 1} loop {1 2} {
    foreach end {0 1} {
        set wave [measure::read_wave [file join $dir case_${sel}_$end.txt]]
        set times [measure::column $wave time]
        set dclk [measure::column $wave v(dclk)]
        set dclkb [measure::column $wave v(dclkb)]
        set fclk [measure::column $wave v(fclk)]
        if {$sel == 0} {
            set delays [measure::edge_delays $times $dclk $dclkb $fclk 0.6 3]
        } else {
            set delays [measure::edge_delays $times $dclkb $dclk $fclk 0.6 3]
        }
        lassign $delays set reset
        dict set cases $loop $end [list $set $reset]
        set name [expr {$end ? "fast" : "slow"}]
        puts "set_delay_${name}_loop${loop}_ps = [format %.2f [expr {1e12 * $set}]]"
        puts "reset_delay_${name}_loop${loop}_ps = [format %.2f [expr {1e12 * $reset}]]"
        puts "delta_${name}_loop${loop}_ps = [format %.2f [expr {1e12 * ($reset - $set)}]]"
    }
}

lassign [measure::reset_range $cases] low high shift
puts "delta_low_ps = [format %.2f [expr {1e12 * $low}]]"
puts "delta_high_ps = [format %.2f [expr {1e12 * $high}]]"
puts "rise_shift_ps = [format %.3f [expr {1e12 * $shift}]]"
