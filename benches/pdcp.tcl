# detector and pump over the VBP window at 533 MHz
#   tclsh benches/pdcp.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]

namespace eval pdcp {
    # VBP0 and the top of the window by process
    # Swap these for the window detector's crossings (v(x....vbp_ok) in a DC
    # sweep of VBP) once the reset controller carries it.
    variable window {
        tt {0.350 0.80}
        ss {0.341 0.75}
        ff {0.366 0.90}
    }
}

proc pdcp::process {} {
    if {[info exists ::env(SIGNOFF_PROCESS)] && $::env(SIGNOFF_PROCESS) ne ""} {
        return $::env(SIGNOFF_PROCESS)
    }
    set name [spicerun::corner]
    if {![dict exists $spicerun::corners $name]} {
        error "unknown corner $name"
    }
    return [dict get $spicerun::corners $name process]
}

proc pdcp::window {process} {
    variable window
    if {![dict exists $window $process]} {
        error "no VBP window for process $process"
    }
    lassign [dict get $window $process] floor ceiling
    if {!($floor < $ceiling)} {
        error "VBP window $floor to $ceiling is empty"
    }
    return [list $floor $ceiling]
}

if {[info script] ne $::argv0} {
    return
}

if {[catch {
    lassign [pdcp::window [pdcp::process]] floor ceiling
    set dir [spicerun::prepare pdcp]
    spicerun::run $dir pdcp [spicerun::slurp [file join $here pdcp.sp]] \
        [list VBP_FLOOR $floor VBP_CEILING $ceiling]
} out]} {
    puts stderr $out
    exit 1
}
set values [spicerun::values $out]
dict for {key value} $values {
    puts "$key = $value"
}
if {![dict exists $values static_err_ps]} {
    puts stderr "no static error over the whole window"
    exit 1
}
