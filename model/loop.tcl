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

# a deck's text with its one-line .param settings set from a dict
proc model::set_params {text values deckname} {
    dict for {name value} $values {
        set pattern "(?n)^\\.param $name=\\S+$"
        if {![regexp $pattern $text]} {
            error "$deckname has no .param $name"
        }
        number $value
        set text [regsub $pattern $text ".param $name=$value"]
    }
    return $text
}

# loop.sp with its .param lines set from a dict, and the compiled controller
proc model::deck {values controller} {
    variable here
    set f [open [file join $here loop.sp] r]
    set deck [read $f]
    close $f
    string map [list @CONTROLLER@ $controller] [set_params $deck $values loop.sp]
}

proc model::parameter {deck name} {
    if {![regexp "(?n)^\\.param $name=(\\S+)$" $deck -> value]} {
        error "loop.sp has no .param $name"
    }
    return [number $value]
}

# Model runs have stalled for good at one time point in two ways, both with the
# filter ten times too large: at tt a step at 141.286 ns repeated without end, and the
# same deck ran through with the bound through the line's output edges at 1 or 3 ps
# in place of 2 ps; at ss a calibration run repeated "XSPICE time is behind vtime"
# from d_cosim without end, at 1.97 us with the edge bound at 1 ps and at 1.91 to
# 2.34 us with the controller's output delay at 0.9, 1 or 1.1 ns, and ran through with
# that delay at 20 ps. A run that reaches its CPU limit therefore runs again with half
# the edge bound, and then with the controller's outputs 20 ps after their cause in
# place of 1 ns. The first changes only where the time points fall; the second moves
# every controller output 0.98 ns earlier, a small part of CLK's period (7.5 ns at
# 533 MHz, CLK being the input divided by 4). A run that ngspice stops on a time step
# too small is handled the same way: with the filter ten times too large, a calibration
# run at ss stopped so at 4.41 us (at 2.47 us with half the edge bound, and with the
# output delay at 20 ps it ran past 400 s), and ran through in 46 s with reltol 1e-4
# (and in 41 s with trap integration, and without the node shunts in 226 s, each to the
# same trim code), so the third attempt is the first deck with reltol 1e-4, which only
# tightens the step control.
proc model::retry {deckname text attempt} {
    switch -- $attempt {
        1 {
            set edgestep [parameter $text edgestep]
            if {$edgestep <= 0} {
                error "$deckname has an edge step of $edgestep s"
            }
            return [set_params $text [list edgestep [format %.6g [expr {$edgestep / 2}]]] $deckname]
        }
        2 {
            parameter $text cosimdelay
            return [set_params $text {cosimdelay 20p} $deckname]
        }
        3 {
            if {[regsub -line {^(\.options method=gear .*)$} $text {\1 reltol=1e-4} again] != 1} {
                error "$deckname has no .options line with Gear integration"
            }
            return $again
        }
        default {
            return ""
        }
    }
}

# the controller for d_cosim, compiled by Verilator through ngspice's vlnggen; returns
# the library's path. Icarus gave the same edges at about two and a half times the run
# time. vlnggen names the library after the first source, and for a .sv file it wrote
# .so, so the folder's one library is renamed.
proc model::controller {folder} {
    variable here
    file delete -force $folder
    file mkdir $folder
    set sources [list [file join $here dll_ctrl_cosim.sv] \
        {*}[lsort [glob -directory [file join [file dirname $here] rtl] *.sv]]]
    set status [catch {
        exec sh -c "cd '$folder' && ngspice vlnggen -- --top-module dll_ctrl_cosim [join $sources] > vlnggen.log 2>&1"
    } message]
    set libraries [glob -nocomplain -types {f hidden} -directory $folder *.so]
    lappend libraries {*}[glob -nocomplain -types f -directory $folder *.so]
    set libraries [lsort -unique $libraries]
    if {$status || [llength $libraries] != 1} {
        error "vlnggen left [llength $libraries] libraries, see [file join $folder vlnggen.log]"
    }
    set target [file join $folder dll_ctrl_cosim.so]
    if {[lindex $libraries 0] ne $target} {
        file rename [lindex $libraries 0] $target
    }
    return $target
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
    puts $f [join [list "set num_threads=1" "set numdgt=10" {*}$osdi] \n]
    close $f
    set f [open [file join $dir loop.sp] w]
    puts -nonewline $f $deck
    close $f
    file delete -force [file join $dir loop.txt]
    return $dir
}

# a status value printed by the run, or {} where its edge never came
proc model::status {values name} {
    if {![dict exists $values $name]} {
        error "the run printed no $name"
    }
    set value [dict get $values $name]
    numbers $name [list $value]
    expr {$value < 0 ? {} : $value}
}

# figures of one run from its waveform and log; tolerance bounds the phase error held in lock
proc model::figures {path log deck tolerance} {
    set level [expr {[parameter $deck vdd] / 2.0}]
    set values [spicerun::values $log]
    set rstn [status $values rstn_at]
    set release [status $values ireset_at]
    if {$rstn eq {} || $release eq {}} {
        error "RSTN never rose or IRESET never fell"
    }
    set loop [expr {[status $values lsel_end] > $level ? 2 : 1}]
    set feedback [expr {$loop == 1 ? "v(lclk)" : "v(lclkb)"}]
    # The total delay counts from REFCLK, which leaves the model's clock buffer as far
    # behind the line's input as it does on transistors.
    # a compact waveform file holds DOUT only in a calibration
    set names [list v(refclk) $feedback]
    set with_dout [expr {[parameter $deck compact] == 0 || [parameter $deck calibrate] != 0}]
    if {$with_dout} {
        lappend names v(dout)
    }
    set edges [read_edges $path $names $level]
    set references [dict get $edges v(refclk) rise]
    set feedbacks [dict get $edges $feedback rise]
    set rises $references
    set falls [dict get $edges v(refclk) fall]

    dict set result loop $loop
    dict set result rstn $rstn
    dict set result release $release
    dict set result hold_err [measure::hold_error $references $feedbacks 20]
    set settled [measure::settle_time $references $feedbacks $tolerance]
    dict set result settled [expr {$settled < 0 ? {} : $settled}]

    # Loop 2's total delay runs from REFCLK's fall to LCLKB's rise. The delay pairs
    # edges by count from the last IRESET's release, because a line edge that IRESET
    # cut short in flight is lost while REFCLK keeps its own.
    set from [status $values ireset_back_at]
    if {$from eq {}} {
        set from $release
    }
    set rises [lmap edge $rises {expr {$edge > $from ? $edge : [continue]}}]
    set falls [lmap edge $falls {expr {$edge > $from ? $edge : [continue]}}]
    set paired [lmap edge $feedbacks {expr {$edge > $from ? $edge : [continue]}}]
    if {$loop == 1} {
        dict set result delay [final_delay $rises $paired]
        dict set result target [expr {[lindex $rises end] - [lindex $rises end-1]}]
    } else {
        dict set result delay [final_delay $falls $paired]
        dict set result target [low_time $rises $falls]
    }
    dict set result vbp [status $values vbp_end]

    # controller status
    dict set result rst_n [status $values rst_n_at]
    foreach name {locked done} {
        dict set result ${name}_at [status $values ${name}_at]
        dict set result ${name}_end [expr {[status $values ${name}_end] > $level}]
    }
    dict set result oor_end [expr {[status $values oor_end] > $level}]
    dict set result lol_end [expr {[status $values lol_end] > $level}]

    # IRESET after the input's first source has stopped, its release and the next
    # LOCKED, and VBP's peak under a kick
    foreach name {ireset_pause ireset_back relocked} {
        dict set result ${name}_at [status $values ${name}_at]
    }
    dict set result vbp_kick_peak [status $values vbp_kick_peak]
    set code 0
    foreach bit {5 4 3 2 1 0} {
        if {[status $values t${bit}_end] > $level} {
            incr code [expr {1 << $bit}]
        }
    }
    dict set result code $code
    dict set result references $references
    dict set result douts [expr {$with_dout ? [dict get $edges v(dout) rise] : {}}]
    return $result
}
