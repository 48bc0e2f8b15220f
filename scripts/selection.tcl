# figures of the selection bench

namespace eval selection {
    # least distance of the chosen target above the preset delay, the smallest guard
    variable low_margin 50e-12
    # share of the curve's top kept free for drift after lock
    variable high_margin 0.10
}

proc selection::edges_after {wave name level time} {
    set result {}
    foreach t [measure::crossings [measure::column $wave time] [measure::column $wave $name] $level rise] {
        if {$t > $time} {
            lappend result $t
        }
    }
    return $result
}

# loop chosen, preset delay and enables of one selection run
proc selection::case {wave half release} {
    set time [measure::column $wave time]
    set reference [edges_after $wave v(refclk) $half $release]
    set feedback [edges_after $wave v(lclk) $half $release]
    if {[llength $reference] < 1} {
        error "no REFCLK edge after the release"
    }
    set end [lindex $time end]
    set loop [expr {[measure::value_at $time [measure::column $wave v(lsel)] $end] > $half ? 2 : 1}]
    set en1 [expr {[measure::value_at $time [measure::column $wave v(en1)] $end] > $half}]
    set en2 [expr {[measure::value_at $time [measure::column $wave v(en2)] $end] > $half}]
    set enable_ok [expr {($loop == 1 && $en1 && !$en2) || ($loop == 2 && $en2 && !$en1)}]
    dict set result loop $loop
    # a line that passes no edge has no preset delay, and the case counts as wrong
    if {[llength $feedback] < 1} {
        dict set result d0 {}
    } else {
        dict set result d0 [expr {[lindex $feedback 0] - [lindex $reference 0]}]
    }
    dict set result enable_ok $enable_ok
    dict set result vbp0 [measure::value_at $time [measure::column $wave v(vbp)] $release]
    return $result
}

# longest delay within the control window: at its top, or where the line stalls below it
proc selection::reach {pairs top} {
    set last {}
    foreach {x y} $pairs {
        if {$x <= $top} {
            set last $y
        }
    }
    if {[lindex $pairs end-1] >= $top} {
        return [interpolate $pairs $top]
    }
    if {$last eq {}} {
        error "no point of the curve lies within the window"
    }
    return $last
}

# linear interpolation in a flat list of x y pairs sorted by x
proc selection::interpolate {pairs x} {
    set previous {}
    foreach {x1 y1} $pairs {
        if {$x1 == $x} {
            return $y1
        }
        if {$previous ne {} && $x1 > $x} {
            lassign $previous x0 y0
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous [list $x1 $y1]
    }
    error "$x lies outside the curve"
}

# 1 when the chosen loop's target lies within the curve with its margins
proc selection::judge {period duty loop d0 reach} {
    variable low_margin
    variable high_margin
    switch -- $loop {
        1 {set target $period}
        2 {set target [expr {(1.0 - $duty) * $period}]}
        default {error "no loop $loop"}
    }
    expr {$target - $d0 >= $low_margin && $target * (1.0 + $high_margin) <= $reach}
}
