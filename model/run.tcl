#!/usr/bin/env tclsh
# tclsh model/run.tcl ?--NAME VALUE ...?   (NAME is any .param of model/loop.sp)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]
source [file join $here measure.tcl]

proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc spill {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+0-9.e]+?)(meg|[fpnumkg])?$} $text -> mantissa suffix]
        || ![string is double -strict $mantissa]} {
        fail "not a number: $text"
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

set deck [slurp [file join $here loop.sp]]

# options
if {[llength $argv] % 2} {
    fail "options come in pairs: --NAME VALUE"
}
set tag {}
foreach {option value} $argv {
    if {![regexp {^--([a-z0-9_]+)$} $option -> name]} {
        fail "bad option $option"
    }
    set pattern "(?n)^\\.param $name=\\S+$"
    if {![regexp $pattern $deck]} {
        fail "loop.sp has no .param $name"
    }
    number $value
    set deck [regsub $pattern $deck ".param $name=$value"]
    lappend tag $name$value
}
if {$tag eq ""} {
    set tag default
}

# verilog-a
set build [file join $root build model]
file mkdir $build
set libraries {}
foreach module {line pump_filter} {
    set source [file join $here $module.va]
    set library [file join $build $module.osdi]
    if {![file exists $library] || [file mtime $library] < [file mtime $source]} {
        if {[catch {exec openvaf $source -o $library 2>@1} out]} {
            fail "openvaf $module.va: $out"
        }
    }
    lappend libraries "osdi $library"
}

# run folder
set dir [file join $root run model [join $tag _]]
file mkdir $dir
spill [file join $dir .spiceinit] [join [list "set num_threads=1" {*}$libraries] \n]\n
spill [file join $dir loop.sp] $deck
file delete -force [file join $dir loop.txt]
cd $dir
catch {exec ngspice -b loop.sp > ngspice.log 2>@1}
if {![file exists loop.txt]} {
    fail "ngspice wrote no loop.txt, see [file join $dir ngspice.log]"
}

proc parameter {deck name} {
    if {![regexp "(?n)^\\.param $name=(\\S+)$" $deck -> value]} {
        fail "loop.sp has no .param $name"
    }
    return [number $value]
}

set level [expr {[parameter $deck vdd] / 2.0}]
set period [expr {1.0 / [parameter $deck freq]}]

# figures
set failed 0
set figures [dict create]
proc figure {name script} {
    upvar figures figures failed failed
    if {[catch {uplevel 1 $script} value]} {
        puts stderr "model: $name: $value"
        set failed 1
        return
    }
    dict set figures $name $value
}

set wave [measure::read_wave loop.txt]
set time [measure::column $wave time]
set release [lindex [measure::crossings $time [measure::column $wave v(ireset)] $level fall] 0]
if {$release eq ""} {
    fail "IRESET never released"
}
set loop [expr {[lindex [measure::column $wave v(lsel)] end] > $level ? 2 : 1}]
set feedback [expr {$loop == 1 ? "v(lclk)" : "v(lclkb)"}]
dict set figures loop $loop

set references [measure::crossings $time [measure::column $wave v(refclk)] $level rise]
set feedbacks [measure::crossings $time [measure::column $wave $feedback] $level rise]
set inputRises [measure::crossings $time [measure::column $wave v(iclk)] $level rise]
set inputFalls [measure::crossings $time [measure::column $wave v(iclk)] $level fall]
set outputRises [measure::crossings $time [measure::column $wave v(lclk)] $level rise]

set tolerance 30e-12
figure lock_ns {
    set settled [measure::settle_time $references $feedbacks $tolerance]
    if {$settled < 0} {
        error "error still above [expr {$tolerance * 1e12}] ps at the end"
    }
    expr {($settled - $release) * 1e9}
}
figure hold_err_ps {expr {[measure::hold_error $references $feedbacks 50] * 1e12}}
figure gain {model::loop_gain [measure::phase_errors $references $feedbacks] 10e-12 100e-12}
figure d_final_ns {expr {[model::final_delay $inputRises $outputRises] * 1e9}}
figure target_ns {
    if {$loop == 1} {
        expr {([lindex $inputRises end] - [lindex $inputRises end-1]) * 1e9}
    } else {
        expr {[model::low_time $inputRises $inputFalls] * 1e9}
    }
}
if {[dict exists $figures d_final_ns] && [dict exists $figures target_ns]} {
    figure off_target_ps {
        expr {([dict get $figures d_final_ns] - [dict get $figures target_ns]) * 1e3}
    }
}

dict for {name value} $figures {
    if {[string is double -strict $value] && $name ne "loop"} {
        set value [format %.4g $value]
    }
    puts "$name = $value"
}
exit $failed
