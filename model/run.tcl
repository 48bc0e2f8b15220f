#!/usr/bin/env tclsh
# tclsh model/run.tcl ?--NAME VALUE ...?   (NAME is any .param of model/loop.sp)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]
source [file join $root scripts spicerun.tcl]
source [file join $here measure.tcl]
source [file join $here loop.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {[llength $argv] % 2} {
    fail "options come in pairs: --NAME VALUE"
}
set values {}
set tag {}
foreach {option value} $argv {
    if {![regexp {^--([a-z0-9_]+)$} $option -> name]} {
        fail "bad option $option"
    }
    dict set values $name $value
    lappend tag $name$value
}
if {$tag eq ""} {
    set tag default
}

set build [file join $root build model]
if {[catch {
    set osdi [model::build $build]
    set deck [model::deck $values [model::controller [file join $build controller]]]
} message]} {
    fail $message
}
set dir [model::folder [file join $root run model [join $tag _]] $osdi $deck]
cd $dir
catch {exec ngspice -b loop.sp > ngspice.log 2>@1}
if {![file exists loop.txt]} {
    fail "ngspice wrote no loop.txt, see [file join $dir ngspice.log]"
}
set f [open ngspice.log r]
set log [read $f]
close $f

if {[catch {model::figures loop.txt $log $deck 30e-12} figures]} {
    fail $figures
}
dict set figures locked [model::locked $figures 30e-12]
dict for {name value} $figures {
    if {$name ni {references douts}} {
        puts "$name = $value"
    }
}
