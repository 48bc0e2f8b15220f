# vbp window detector alone: floor, ceiling and the ceiling's release from DC sweeps
#   tclsh benches/window.tcl           window ends
#   tclsh benches/window.tcl margin    the same, then the line's stall above the ceiling

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts selection.tcl]

namespace eval window {}

# the one crossing of the detector's flag on a sweep across one edge of the window, where
# the flag must start on one side of half and end on the other
proc window::edge {levels flags half direction} {
    if {[llength $levels] != [llength $flags] || [llength $levels] < 2} {
        error "the $direction sweep needs matching VBP and flag lists"
    }
    set previous {}
    foreach level $levels {
        if {$previous ne {} && ($direction eq "rising" ? $level <= $previous : $level >= $previous)} {
            error "the $direction VBP sweep turns at $level V"
        }
        set previous $level
    }
    set opens [measure::crossings $levels $flags $half rise]
    set closes [measure::crossings $levels $flags $half fall]
    set first [expr {[lindex $flags 0] > $half}]
    set last [expr {[lindex $flags end] > $half}]
    if {$first == $last || [llength $opens] + [llength $closes] != 1} {
        error "the flag crosses [expr {[llength $opens] + [llength $closes]}] times on the $direction sweep"
    }
    lindex [concat $opens $closes] 0
}

# floor and ceiling on rising VBP, and the ceiling's release on falling VBP, each sweep
# given as a list of levels and a list of flags
proc window::ends {floor_sweep up_sweep down_sweep half} {
    set floor [window::edge {*}$floor_sweep $half rising]
    set ceiling [window::edge {*}$up_sweep $half rising]
    set release [window::edge {*}$down_sweep $half falling]
    lassign $floor_sweep levels flags
    if {[lindex $flags 0] > $half} {
        error "the floor sweep starts inside the window"
    }
    lassign $up_sweep levels flags
    if {[lindex $flags 0] < $half} {
        error "the ceiling sweep starts outside the window"
    }
    lassign $down_sweep levels flags
    if {[lindex $flags 0] > $half} {
        error "the release sweep starts inside the window"
    }
    list $floor $ceiling $release [expr {($ceiling - $release) * 1000.0}]
}

proc window::sweep {dir name} {
    set sweep [selection::read_sweep [file join $dir $name]]
    list [measure::column $sweep v(vbp)] [measure::column $sweep v(xwindow.vbp_ok)]
}

if {[info script] ne $::argv0} {
    return
}

set part [lindex $argv 0]
if {[llength $argv] > 1 || $part ni {{} margin}} {
    puts stderr "usage: tclsh benches/window.tcl \[margin\]"
    exit 2
}
if {[catch {
    set dir [spicerun::prepare window]
    set out [spicerun::run $dir window [spicerun::slurp [file join $here window.sp]]]
    set values [spicerun::values $out]
    if {![dict exists $values vbp0]} {
        error "the window run printed no vbp0"
    }
    lassign [window::ends [window::sweep $dir window_floor.wave] [window::sweep $dir window_up.wave] \
        [window::sweep $dir window_down.wave] [expr {[spicerun::vdd] / 2.0}]] floor ceiling release hysteresis
    set lines [list [format "vbp0 = %.4f" [dict get $values vbp0]] \
        [format "floor_v = %.5f" $floor] [format "ceiling_v = %.5f" $ceiling] \
        [format "ceiling_release_v = %.5f" $release] [format "hysteresis_mv = %.2f" $hysteresis]]
    if {$part eq "margin"} {
        set stall [spicerun::run [spicerun::subfolder $dir stall] reset_stall \
            [spicerun::slurp [file join $here reset_stall.sp]] [list CEILING $ceiling]]
        set values [spicerun::values $stall]
        foreach key {line_stall_v ceiling_margin_mv} {
            if {![dict exists $values $key]} {
                error "the stall search printed no $key"
            }
            lappend lines "$key = [dict get $values $key]"
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
puts [join $lines \n]
