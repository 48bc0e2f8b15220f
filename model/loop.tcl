# behavioural loop: deck, Verilog-A build and the figures of one run

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
}

proc model::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+0-9.e]+?)(meg|[fpnumkg])?$} $text -> mantissa suffix]
        || ![string is double -strict $mantissa]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# loop.sp with its .param lines set from a dict
proc model::deck {values} {
    variable here
    set f [open [file join $here loop.sp] r]
    set deck [read $f]
    close $f
    dict for {name value} $values {
        set pattern "(?n)^\\.param $name=\\S+$"
        if {![regexp $pattern $deck]} {
            error "loop.sp has no .param $name"
        }
        number $value
        set deck [regsub $pattern $deck ".param $name=$value"]
    }
    return $deck
}

proc model::parameter {deck name} {
    if {![regexp "(?n)^\\.param $name=(\\S+)$" $deck -> value]} {
        error "loop.sp has no .param $name"
    }
    return [number $value]
}

# compiled Verilog-A, rebuilt when a source is newer; returns the osdi lines for .spiceinit
proc model::build {folder} {
    variable here
    file mkdir $folder
    set lines {}
    foreach module {line pump_filter} {
        set source [file join $here $module.va]
        set library [file join $folder $module.osdi]
        if {![file exists $library] || [file mtime $library] < [file mtime $source]} {
            if {[catch {exec openvaf $source -o $library 2>@1} out]} {
                error "openvaf $module.va: $out"
            }
        }
        lappend lines "osdi $library"
    }
    return $lines
}

# a run folder with the deck, ready for ngspice -b loop.sp
proc model::folder {dir osdi deck} {
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f [join [list "set num_threads=1" {*}$osdi] \n]
    close $f
    set f [open [file join $dir loop.sp] w]
    puts -nonewline $f $deck
    close $f
    file delete -force [file join $dir loop.txt]
    return $dir
}

# figures of one run from its waveform; tolerance bounds the phase error held in lock
proc model::figures {path deck tolerance} {
    set level [expr {[parameter $deck vdd] / 2.0}]
    set wave [measure::read_wave $path]
    set time [measure::column $wave time]
    set rstn [lindex [measure::crossings $time [measure::column $wave v(rstn)] $level rise] 0]
    set release [lindex [measure::crossings $time [measure::column $wave v(ireset)] $level fall] 0]
    if {$rstn eq "" || $release eq ""} {
        error "RSTN never rose or IRESET never fell"
    }
    set loop [expr {[lindex [measure::column $wave v(lsel)] end] > $level ? 2 : 1}]
    set feedback [expr {$loop == 1 ? "v(lclk)" : "v(lclkb)"}]
    set references [measure::crossings $time [measure::column $wave v(refclk)] $level rise]
    set feedbacks [measure::crossings $time [measure::column $wave $feedback] $level rise]
    set rises [measure::crossings $time [measure::column $wave v(iclk)] $level rise]
    set falls [measure::crossings $time [measure::column $wave v(iclk)] $level fall]
    set outputs [measure::crossings $time [measure::column $wave $feedback] $level rise]

    dict set result loop $loop
    dict set result rstn $rstn
    dict set result release $release
    dict set result hold_err [measure::hold_error $references $feedbacks 20]
    set settled [measure::settle_time $references $feedbacks $tolerance]
    dict set result settled [expr {$settled < 0 ? {} : $settled}]

    # loop 2's total delay runs from the input's fall to LCLKB's rise
    if {$loop == 1} {
        dict set result delay [final_delay $rises $outputs]
        dict set result target [expr {[lindex $rises end] - [lindex $rises end-1]}]
    } else {
        dict set result delay [final_delay $falls $outputs]
        dict set result target [low_time $rises $falls]
    }
    dict set result vbp [lindex [measure::column $wave v(vbp)] end]
    return $result
}
