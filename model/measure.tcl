namespace eval model {}

proc model::numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name: '$value' is not a number"
        }
    }
}

# Phase gain per reference cycle, 1 - e(k+1)/e(k), as a geometric mean over
# the cycles whose distance from the final error lies between low and high.
# The final error is the mean of the last 10, so a static offset is removed.
# Reference edges before the feedback starts give errors near a period, which
# fall outside the band and drop out.
proc model::loop_gain {errors low high} {
    numbers errors $errors
    if {[llength $errors] < 20} {
        error "only [llength $errors] phase errors"
    }

    set final 0.0
    foreach error [lrange $errors end-9 end] {
        set final [expr {$final + $error / 10.0}]
    }

    set sum 0.0
    set count 0
    set previous ""
    foreach error $errors {
        set distance [expr {$error - $final}]
        if {$previous ne "" && abs($previous) >= $low && abs($previous) <= $high
            && $distance * $previous > 0} {
            set sum [expr {$sum + log($distance / $previous)}]
            incr count
        }
        set previous $distance
    }
    if {$count < 3} {
        error "only $count cycles between [expr {$low * 1e12}] and [expr {$high * 1e12}] ps"
    }
    return [expr {1.0 - exp($sum / $count)}]
}

# The line passes every edge, so the kth output edge belongs to the kth input
# edge. Pairing by count rather than by nearest edge keeps a harmonic lock
# visible when the delay exceeds a period.
proc model::final_delay {inputs outputs} {
    numbers inputs $inputs
    numbers outputs $outputs
    set count [llength $outputs]
    if {$count == 0} {
        error "no output edges"
    }
    if {$count > [llength $inputs]} {
        error "more output edges than input edges"
    }
    return [expr {[lindex $outputs end] - [lindex $inputs [expr {$count - 1}]]}]
}

# last rise minus the latest fall before it
proc model::low_time {rises falls} {
    numbers rises $rises
    numbers falls $falls
    if {[llength $rises] == 0} {
        error "no rising edge"
    }
    set rise [tcl::mathfunc::max {*}$rises]
    set fall ""
    foreach time $falls {
        if {$time < $rise && ($fall eq "" || $time > $fall)} {
            set fall $time
        }
    }
    if {$fall eq ""} {
        error "no falling edge before the last rise"
    }
    return [expr {$rise - $fall}]
}
