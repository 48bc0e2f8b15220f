package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts latchup.py]

# the case layouts are written by their generator into a folder of this run
set folder [file normalize [file join $here .. build tests latchup]]
file delete -force $folder
file mkdir $folder
exec python3 [file join $here cases latchup_cases.py] $folder 2>@1

# exit code and printed text of one measurement; args are the limit, if one is given
proc measure {name args} {
    global script folder
    set command [list python3 $script [file join $folder $name.gds] {*}$args]
    set code [catch {exec {*}$command 2>@1} out options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "latchup.py did not run: $out"
        }
        set code [lindex $status 2]
    }
    list $code $out
}
proc field {out key} {
    if {![regexp -line "^$key = (\\S+)" $out -> value]} {
        error "no $key in: $out"
    }
    return $value
}
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test latchup-near {N+ reaching 19 um from the tie passes, and reads 19} -body {
    lassign [measure near 20] code out
    list $code [near [field $out worst_um] 19.0 0.05] [regexp -line {^PASS$} $out]
} -result {0 1 1}

test latchup-far {N+ reaching 21 um fails, reads 21, and names the part beyond 20} -body {
    lassign [measure far 20] code out
    regexp {beyond: at \(([-\d.]+), ([-\d.]+)\), ([\d.]+) x ([\d.]+) um} $out -> x y width height
    list $code [near [field $out worst_um] 21.0 0.05] [llength [regexp -all -inline -line {^beyond:} $out]] \
        [near $x 7.0 0.01] [near $y 21.28 0.01] [near $width 4.0 0.01] [near $height 1.0 0.01] [regexp -line {^FAIL$} $out]
} -result {1 1 1 1 1 1 1 1}

test latchup-limit-halved {the same N+ fails a 10 um limit and passes a 40 um one} -body {
    list [lindex [measure near 10] 0] [lindex [measure far 40] 0]
} -result {1 0}

test latchup-worst-either-order {the worse of two boxes is read whichever is drawn first or on the left} -body {
    lmap name {two_a two_b two_c} {
        lassign [measure $name 20] code out
        list $code [near [field $out worst_um] 17.0 0.05]
    }
} -result {{0 1} {0 1} {0 1}}

test latchup-well {p+ active inside NWell is no tie, and N+ inside NWell is not judged} -body {
    lassign [measure well_tap 20] code out
    list $code [near [field $out worst_um] 25.0 0.05] [field $out ties]
} -result {1 1 1}

test latchup-diagonal {the reach is round: 19.5 um on the diagonal passes, 21 um fails} -body {
    lassign [measure diagonal_near 20] near_code near_out
    lassign [measure diagonal_far 20] far_code far_out
    list $near_code [near [field $near_out worst_um] 19.5 0.05] $far_code [near [field $far_out worst_um] 21.0 0.05]
} -result {0 1 1 1}

test latchup-kit-limit {without a limit the kit's rule table gives 20 um} -body {
    lassign [measure far] code out
    list $code [field $out limit_um]
} -result {1 20}

test latchup-no-tie {N+ with no tie fails} -body {
    lassign [measure no_tie 20] code out
    list $code [regexp {no substrate tie} $out]
} -result {1 1}

test latchup-no-n-active {a layout with no N+ active gives no verdict} -body {
    lindex [measure no_n_active 20] 0
} -result 2

test latchup-missing {a missing layout gives no verdict} -body {
    lindex [measure missing 20] 0
} -result 2

test latchup-garbled {an unreadable layout gives no verdict} -body {
    set path [file join $folder garbled.gds]
    set handle [open $path w]
    puts $handle "this is not a GDS stream"
    close $handle
    lindex [measure garbled 20] 0
} -result 2

test latchup-bad-limit {a limit that is no number, or none, gives no verdict} -body {
    list [lindex [measure near twenty] 0] [lindex [measure near 0] 0]
} -result {2 2}

test latchup-two-tops {a layout with two top cells gives no verdict} -body {
    lindex [measure two_tops 20] 0
} -result 2

test latchup-no-layout {no layout named gives no verdict} -body {
    set code [catch {exec python3 $script 2>@1} out options]
    list $code [lindex [dict get $options -errorcode] 2]
} -result {1 2}

test latchup-no-kit {no kit and no limit give no verdict} -body {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $folder nokit]
    try {
        lindex [measure near] 0
    } finally {
        unset ::env(PDK_ROOT)
        array set ::env $saved
    }
} -result 2

cleanupTests
