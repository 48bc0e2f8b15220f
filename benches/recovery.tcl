# whole core driven with VBP above and below its window
#   tclsh benches/recovery.tcl      (SPICE_JOBS sets the ngspice processes run at once, 4 by default)

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]

# case and the level VBP is held at, each case a process of its own
set cases {above 1.0 below 0.15}
set dir [spicerun::prepare recovery]
set deck [spicerun::slurp [file join $here recovery.sp]]
set jobs {}
foreach {case start} $cases {
    lappend jobs [list [spicerun::subfolder $dir $case] recovery $deck [list CASE $case VBP_TARGET $start]]
}
if {[catch {spicerun::parallel $jobs} logs]} {
    puts stderr $logs
    exit 1
}
set values [spicerun::values [join $logs \n]]
foreach {case start} $cases {
    if {![dict exists $values restarted_$case]} {
        puts stderr "the $case run printed no restarted_$case"
        exit 1
    }
}
dict for {key value} $values {
    puts "$key = $value"
}
