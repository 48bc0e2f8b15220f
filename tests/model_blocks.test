package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. model measure.tcl]
source [file join $here .. model loop.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-blocks-test-[pid]]
file mkdir $work

# one subcircuit of model/loop.sp with its .param lines, set from values, and the
# digital primitives it uses
proc block {name values} {
    set text [model::set_params [spicerun::slurp [file join $::here .. model loop.sp]] $values loop.sp]
    set lines {}
    set keep 0
    foreach line [split $text \n] {
        if {[regexp {^\.model (hi|lo|inv|and|or|dff) } $line]} {
            set keep 1
        } elseif {![string match +* $line]} {
            set keep 0
        }
        if {$keep || [regexp {^\.param [a-z_0-9]+=\S+$} $line]} {
            lappend lines $line
        }
    }
    if {![regexp "(?w)^\\.subckt $name .*?^\\.ends $name" $text subckt]} {
        error "loop.sp has no subcircuit $name"
    }
    join [concat $lines [list $subckt]] \n
}

# runs a deck of the blocks and a body, and returns what it printed as name and value
proc run {deckname text} {
    set dir [file join $::work $deckname]
    file mkdir $dir
    spicerun::write [file join $dir .spiceinit] "set num_threads=1\n"
    spicerun::values [spicerun::run $dir $deckname $text]
}

proc clock_source {name period delay} {
    format "v%s %s_a 0 pulse(0 1.2 %s 2p 2p %s %s)\na%s \[%s_a\] \[%s\] todigital" \
        $name $name $delay [expr {$period / 2 - 2e-12}] $period $name $name $name
}

set bridges {
.model todigital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1f fall_delay=1f)
.model toanalog dac_bridge(out_low=0 out_high=1.2 t_rise=2p t_fall=2p input_load=1f)
}

# each case a feedback offset from REFCLK, the loop it selects and the other loop's
# offset, which lies on the other side of the window's edge, so a monitor that read
# the wrong loop would give the other answer
set monitor_cases {
    1 0 60e-12 200e-12 1
    2 0 80e-12 0 0
    3 0 -40e-12 200e-12 1
    4 0 -60e-12 0 0
    5 1 35e-12 200e-12 1
    6 1 45e-12 0 0
    7 1 -25e-12 200e-12 1
    8 1 -35e-12 0 0
}

test monitor-edges {INWIN follows each loop's own early and late edges} -body {
    set text [list "lock monitor cases" $bridges \
        [block lock_monitor {window_early_lclk -50p window_late_lclk 70p window_early_lclkb -30p window_late_lclkb 40p}]]
    set period 2e-9
    foreach {case lsel offset other expected} $monitor_cases {
        set lclk [expr {$lsel ? $other : $offset}]
        set lclkb [expr {$lsel ? $offset : $other}]
        lappend text [clock_source ref$case $period 1n] \
            [clock_source lclk$case $period [expr {1e-9 + $lclk}]] \
            [clock_source lclkb$case $period [expr {1e-9 + $lclkb}]] \
            "vlsel$case lsel${case}_a 0 [expr {1.2 * $lsel}]" \
            "alsel$case \[lsel${case}_a\] \[lsel$case\] todigital" \
            "xmonitor$case ref$case lclk$case lclkb$case lsel$case inwin$case lock_monitor" \
            "aout$case \[inwin$case\] \[out$case\] toanalog"
    }
    lappend text ".control" "tran 1p 21n 0 1p"
    foreach {case lsel offset other expected} $monitor_cases {
        lappend text "meas tran inwin_$case find v(out$case) at=20.5n"
    }
    lappend text ".endc" ".end"
    set values [run monitor [join $text \n]]
    set result {}
    foreach {case lsel offset other expected} $monitor_cases {
        lappend result [expr {[model::figure $values inwin_$case monitor] > 0.6}]
    }
    set result
} -result {1 0 1 0 1 0 1 0}

# DOUT offset from REFCLK, balance and EARLY expected
set sampler_cases {
    1 5e-12 10p 1
    2 15e-12 10p 0
    3 -5e-12 -10p 0
    4 -15e-12 -10p 1
    5 -5e-12 0 1
    6 5e-12 0 0
}

test sampler-balance {a positive balance reads a DOUT up to that much late as early} -body {
    set result {}
    foreach {case offset balance expected} $sampler_cases {
        set text [list "skew sampler case $case" $bridges [block skew_sampler [list balance $balance]] \
            [clock_source ref 2e-9 1n] [clock_source dout 2e-9 [expr {1e-9 + $offset}]] \
            "xsampler dout ref early skew_sampler" "aout \[early\] \[out\] toanalog" \
            ".control" "tran 1p 9n 0 1p" "meas tran early find v(out) at=8.5n" ".endc" ".end"]
        lappend result [expr {[model::figure [run sampler$case [join $text \n]] early sampler] > 0.6}]
    }
    set result
} -result {1 0 0 1 1 0}

# The clock runs at 500 MHz from 1 ns with RSTN high from 6 ns. It stays high from 59 to
# 68 ns and low from 118 to 127 ns, and high for only 3 ns from 179 ns, and VBP leaves
# the window above from 220 to 250 ns and below from 320 to 350 ns.
proc reset_clock {} {
    set points {0 0}
    set time 1e-9
    foreach {until pause level} {60e-9 8e-9 1 120e-9 8e-9 0 180e-9 2e-9 1 420e-9 0 0} {
        while {$time + 2e-9 <= $until} {
            lappend points $time 0 [expr {$time + 2e-12}] 1.2 [expr {$time + 1e-9}] 1.2 \
                [expr {$time + 1e-9 + 2e-12}] 0
            set time [expr {$time + 2e-9}]
        }
        if {$level} {
            lappend points $time 0 [expr {$time + 2e-12}] 1.2
            set time [expr {$time + $pause + 2e-9}]
            lappend points [expr {$time - 1e-9}] 1.2 [expr {$time - 1e-9 + 2e-12}] 0
        } else {
            set time [expr {$time + $pause}]
        }
    }
    return $points
}

test reset-causes {a stopped clock after each detection time, VBP outside the window, and 16 rises of hold} -body {
    set text [list "reset controller cases" $bridges \
        [block reset_controller {detect_high 4n detect_low 6n vbp_floor 0.3 vbp_ceiling 0.7}] \
        "vclk clk_a 0 pwl([join [reset_clock]])" "aclk \[clk_a\] \[clk\] todigital" \
        "vrstn rstn_a 0 pwl(0 0 6n 0 6.002n 1.2)" "arstn \[rstn_a\] \[rstn\] todigital" \
        "vvbp vbp 0 pwl(0 0.5 220n 0.5 220.1n 0.75 250n 0.75 250.1n 0.5 320n 0.5 320.1n 0.25 350n 0.25 350.1n 0.5)" \
        "xreset rstn clk vbp ireset reset_controller" "aout \[ireset\] \[out\] toanalog" \
        ".control" "tran 2p 420n 0 20p"]
    foreach {name edge from} {
        release fall 6.1n
        high_set rise 59n high_clear fall 68n
        low_set rise 118n low_clear fall 127n
        short rise 179n
        over_set rise 220n over_clear fall 250n
        under_set rise 320n under_clear fall 350n
    } {
        lappend text "let $name = -1" "meas tran $name when v(out)=0.6 $edge=1 td=$from" "echo \"$name = \$&$name\""
    }
    lappend text ".endc" ".end"
    set values [run reset [join $text \n]]
    foreach name {release high_set high_clear low_set low_clear short over_set over_clear under_set under_clear} {
        set $name [model::figure $values $name reset]
    }
    # Each cause ends at RSTN's rise, at the first clock edge after a pause or with VBP
    # back in the window, and the release comes on the second fall after the 16th rise
    # that follows, 32 to 38 ns later. The pause high of 3 ns is shorter than detect_high.
    list [expr {$release > 6e-9 + 32e-9 && $release < 6e-9 + 38e-9}] \
        [expr {abs($high_set - 59e-9 - 4e-9) < 0.1e-9}] [expr {$high_clear > 68e-9 + 32e-9 && $high_clear < 68e-9 + 38e-9}] \
        [expr {abs($low_set - 118e-9 - 6e-9) < 0.1e-9}] [expr {$low_clear > 127e-9 + 32e-9 && $low_clear < 127e-9 + 38e-9}] \
        [expr {$short > 219e-9}] \
        [expr {abs($over_set - 220.1e-9) < 0.2e-9}] [expr {$over_clear > 250e-9 + 32e-9 && $over_clear < 250e-9 + 38e-9}] \
        [expr {abs($under_set - 320.1e-9) < 0.2e-9}] [expr {$under_clear > 350e-9 + 32e-9 && $under_clear < 350e-9 + 38e-9}]
} -result {1 1 1 1 1 1 1 1 1 1}

test block-missing {a subcircuit that the model does not have fails} -body {
    block window_detector {}
} -returnCodes error -result {loop.sp has no subcircuit window_detector}

file delete -force $work
cleanupTests
