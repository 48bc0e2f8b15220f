# reset controller release phase, missing-clock detection, hold and window
#   tclsh benches/reset_controller.tcl      (SPICE_JOBS sets the ngspice processes run at once, 4 by default)

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]

# parts of the controller deck, each a process of its own
set parts {window_ends 1 release_600 2 release_300 3 window_run 4}

set dir [spicerun::prepare reset_controller]
set deck [spicerun::slurp [file join $here reset_controller.sp]]
set stall [spicerun::slurp [file join $here reset_stall.sp]]

# the line copy's stall search starts from the window's ceiling
proc stall_job {deckname log} {
    if {$deckname ne "window_ends"} {
        return {}
    }
    set values [spicerun::values $log]
    if {![dict exists $values window_ceiling_v]} {
        error "the window sweep printed no window_ceiling_v"
    }
    set fields [list CEILING [dict get $values window_ceiling_v]]
    list [list [spicerun::subfolder $::dir stall] reset_stall $::stall $fields first]
}

set jobs {}
foreach {name part} $parts {
    lappend jobs [list [spicerun::subfolder $dir $name] $name $deck [list PART $part]]
}
if {[catch {spicerun::parallel $jobs {} stall_job} logs]} {
    puts stderr $logs
    exit 1
}

# figures in their usual order: sweep, stall, then the three runs
lassign $logs window_ends release_600 release_300 window_run stall
set values [spicerun::values [join [list $window_ends $stall $release_600 $release_300 $window_run] \n]]
foreach key {held_min_cycles false_trip_300 window_held_min_cycles ceiling_margin_mv} {
    if {![dict exists $values $key]} {
        puts stderr "the reset controller bench printed no $key"
        exit 1
    }
}
dict for {key value} $values {
    puts "$key = $value"
}
