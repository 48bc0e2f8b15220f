# whole core driven with VBP above and then below its window
#   tclsh benches/recovery.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]

set dir [spicerun::prepare recovery]
set deck [spicerun::slurp [file join $here recovery.sp]]
if {[catch {spicerun::parallel [list [list $dir recovery $deck {}]]} logs]} {
    puts stderr $logs
    exit 1
}
set values [spicerun::values [join $logs \n]]
foreach case {above below} {
    if {![dict exists $values restarted_$case]} {
        puts stderr "the $case case printed no restarted_$case"
        exit 1
    }
}
dict for {key value} $values {
    puts "$key = $value"
}
