# detector and pump over the VBP window at 533 MHz
#   tclsh benches/pdcp.tcl charge|pump

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts selection.tcl]

namespace eval pdcp {}

# points from VBP0 up to the detector's ceiling
proc pdcp::window {vbp0 levels flags half} {
    lassign [selection::window $levels $flags $half] floor ceiling
    if {!($floor < $vbp0 && $vbp0 < $ceiling)} {
        error "VBP0 of $vbp0 V lies outside the window $floor to $ceiling V"
    }
    return [list $vbp0 $ceiling]
}

proc pdcp::measured_window {dir} {
    set out [spicerun::run $dir window [spicerun::slurp [file join $::here window.sp]]]
    set values [spicerun::values $out]
    if {![dict exists $values vbp0]} {
        error "the window run printed no vbp0"
    }
    set sweep [selection::read_sweep [file join $dir window.wave]]
    pdcp::window [dict get $values vbp0] [measure::column $sweep v(vbp)] \
        [measure::column $sweep v(xwindow.vbp_ok)] [expr {[spicerun::vdd] / 2.0}]
}

if {[info script] ne $::argv0} {
    return
}

# the charge runs give the static error, the pump runs the pump's currents and the
# detector's checks, which no mismatch sample needs
set part [lindex $argv 0]
switch -- $part {
    charge {set required {static_err_ps}}
    pump {set required {stopped_dn arm_ok}}
    default {
        puts stderr "usage: tclsh benches/pdcp.tcl charge|pump"
        exit 2
    }
}
if {[catch {
    set dir [spicerun::prepare [expr {$part eq "charge" ? "pdcp" : "pump"}]]
    lassign [pdcp::measured_window $dir] floor ceiling
    set fields [list VBP_FLOOR $floor VBP_CEILING $ceiling \
        CHARGE [expr {$part eq "charge"}] CHECKS [expr {$part eq "pump"}] \
        GAINS 0 GAIN_LEVELS 0.6 GAIN_OFFSETS 0]
    set out ""
    if {$part eq "pump"} {
        append out [spicerun::run $dir pdcp_static \
            [spicerun::slurp [file join $here pdcp_static.sp]] $fields]
    }
    append out [spicerun::run $dir pdcp [spicerun::slurp [file join $here pdcp.sp]] $fields]
} out]} {
    puts stderr $out
    exit 1
}
puts [format "window_vbp0_v = %.4f" $floor]
puts [format "window_ceiling_v = %.4f" $ceiling]
set values [spicerun::values $out]
dict for {key value} $values {
    puts "$key = $value"
}
foreach key $required {
    if {![dict exists $values $key]} {
        puts stderr "the $part runs printed no $key"
        exit 1
    }
}
