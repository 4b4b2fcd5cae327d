package require Tcl 8.6
package require errvo::bench
package require errvo::coverage
package require errvo::netlist
package require errvo::ngspice
package require errvo::testbench
package require errvo::wave
package require errvo::wrdata
package provide errvo::tune 0.1

namespace eval errvo::tune {
    namespace export main deck report

    # The run is counted in steps: 50 ns at a maximum step of stop/steps leaves
    # room for the few extra steps that the kick's edges force, within 15000. The
    # swing row reads the output, and the complement's swing is printed beside it.
    variable settings {
        cell osc2g4
        output out
        complement outb
        testbench build/netlist/tb_osc2g4.spice
        hint {signoff sim signoff/osc2g4.toml tune --corner tt --schematic}
        stop 50e-9
        steps 14800
        from 30e-9
        cycles 20
        floor 0.01
        tolerance 0.02
        ikick 1e-3
        low 2400.0
        high 2483.5
    }
}

proc errvo::tune::main {root arguments} {
    variable settings
    set ikick [dict get $settings ikick]
    foreach {option value} $arguments {
        switch -- $option {
            --ikick {
                if {![string is double -strict $value] || $value <= 0} {
                    error "--ikick takes a current in amperes, not '$value'"
                }
                set ikick $value
            }
            default {
                error "usage: errvo bench tune \[--ikick AMPERES\]"
            }
        }
    }
    if {[llength $arguments] % 2} {
        error "usage: errvo bench tune \[--ikick AMPERES\]"
    }

    set signoff [errvo::bench::signoff tune [dict get $settings hint]]
    set jobs [errvo::bench::jobs]
    set circuit [errvo::bench::circuit [dict get $signoff header] [dict get $signoff netlist] [dict get $settings cell]]
    set file [file join $root [dict get $settings testbench]]
    if {![file exists $file]} {
        error "the testbench netlist $file is missing; make build writes it from the schematic"
    }
    set testbench [errvo::testbench::parse $file [dict get $settings cell] [dict get $circuit ports]]
    set probes [Probes $testbench $circuit]

    # one deck a code and tune end
    set runs {}
    set folders {}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            set name c${code}_v$end
            set folder [file join [dict get $signoff dir] $name]
            errvo::ngspice::prepare $folder [deck $circuit $testbench $probes $code $end $ikick]
            lappend runs $name
            lappend folders $folder
        }
    }
    errvo::ngspice::simulate $folders $jobs

    set results {}
    foreach name $runs folder $folders {
        set found [Measure $name $folder]
        if {[dict get $found state] ne "steady"} {
            puts stderr "errvo: run $name does not oscillate: [dict get $found reason]"
        }
        dict set results $name $found
    }
    puts [join [report $results] \n]
}

# The nets and the source that the bench reads, after the roles of the testbench's
# lines are checked.
proc errvo::tune::Probes {testbench circuit} {
    variable settings
    dict for {name element} [dict get $testbench elements] {
        set model [dict get $element model]
        if {$model ne "" && ![dict exists $circuit subcircuits $model]} {
            error "testbench instance $name uses subcircuit $model, which neither the cell netlist nor the header defines"
        }
    }
    set supply [errvo::testbench::source $testbench vdd vdd]
    foreach pin {b0 b1 b2 vtune} {
        errvo::testbench::source $testbench $pin $pin
    }
    errvo::testbench::feeds $testbench [dict get $settings output] ikick
    return [dict create supply $supply output [Net $testbench output] complement [Net $testbench complement]]
}

proc errvo::tune::Net {testbench role} {
    variable settings
    set port [dict get $settings $role]
    if {![dict exists $testbench nodes $port]} {
        error "the cell has no port $port, which the tune bench reads"
    }
    return [dict get $testbench nodes $port]
}

# The deck of one run. Code bit k sets bk to vdd, and tune end 1 sets vtune to vdd.
# Extra, a dict, may give cards to add, vectors to write after the bench's own (or
# only, in place of them), names to save besides, control commands to run before the
# transient, a vtune level (0, {vdd} or volts) in place of the tune end's, the
# transient's stop and steps, and the deck's title.
proc errvo::tune::deck {circuit testbench probes code end ikick {extra {}}} {
    variable settings
    set extra [dict merge [dict create cards {} vectors {} save {} commands {} vtune [expr {$end ? "{vdd}" : 0}] \
        stop [dict get $settings stop] steps [dict get $settings steps] title "tune bench"] $extra]
    set lines [list "* [dict get $extra title], code $code, vtune [dict get $extra vtune]"]
    foreach card [dict get $circuit cards] {
        lappend lines [lindex $card 1]
    }
    foreach card [dict get $testbench cards] {
        lappend lines [lindex $card 1]
    }
    lappend lines {*}[dict get $extra cards]

    # parameters, the bench's last
    lappend lines {*}[errvo::bench::parameters $circuit $testbench {vdd b0 b1 b2 vtune ikick}]
    set levels {}
    foreach bit {0 1 2} {
        lappend levels b$bit=[expr {$code >> $bit & 1 ? "{vdd}" : 0}]
    }
    lappend levels vtune=[dict get $extra vtune] ikick=$ikick
    lappend lines ".param [join $levels]"

    # closed-loop transient after the kick
    set stop [dict get $extra stop]
    set step [format %.6g [expr {$stop / [dict get $extra steps]}]]
    if {[dict exists $extra only]} {
        set vectors [dict get $extra only]
    } else {
        set vectors [concat "v([dict get $probes output]) v([dict get $probes complement]) i([dict get $probes supply])" \
            [dict get $extra vectors]]
    }
    lappend lines ".save [join [concat $vectors [dict get $extra save]]]" ".tran $step $stop 0 $step" \
        .control {*}[dict get $extra commands] run "wrdata tran.dat [join $vectors]" .endc .end
    return [join $lines \n]\n
}

proc errvo::tune::Measure {name folder} {
    variable settings
    lassign [errvo::wrdata::load [file join $folder tran.dat] 3] time output complement current
    set found [errvo::wave::oscillation $time $output -cycles [dict get $settings cycles] \
        -from [dict get $settings from] -floor [dict get $settings floor] -tolerance [dict get $settings tolerance]]
    # A growing swing may still settle anywhere, so the run decides nothing. A decaying
    # one is taken as no oscillation: its swing is an upper bound and it gets no frequency.
    if {[dict get $found state] eq "growing"} {
        error "run $name has not settled: [dict get $found reason]; see $folder"
    }
    set from [dict get $found from]
    set to [dict get $found to]
    dict set found swing_complement [errvo::wave::swing $time $complement $from $to]
    dict set found current [expr {-[errvo::wave::mean $time $current $from $to]}]
    return $found
}

# The figure lines: frequency, swing of the output and its complement and supply
# current of each run, then the rows'. A run that does not oscillate has its swings
# and current but no frequency, and its code then has no range.
proc errvo::tune::report {results} {
    variable settings
    set complement [dict get $settings complement]
    set lines {}
    set swings {}
    set complements {}
    set currents {}
    set ranges {}
    for {set code 0} {$code < 8} {incr code} {
        set reached {}
        foreach end {0 1} {
            set name c${code}_v$end
            set found [dict get $results $name]
            if {[dict get $found state] eq "steady"} {
                set megahertz [expr {[dict get $found frequency] / 1e6}]
                lappend lines [errvo::bench::figure f_${name}_mhz $megahertz %.3f]
                lappend reached $megahertz
            }
            set swing [expr {[dict get $found swing] * 1e3}]
            set other [expr {[dict get $found swing_complement] * 1e3}]
            set current [expr {[dict get $found current] * 1e6}]
            lappend lines [errvo::bench::figure swing_${name}_mv $swing %.2f]
            lappend lines [errvo::bench::figure swing_${complement}_${name}_mv $other %.2f]
            lappend lines [errvo::bench::figure idd_${name}_ua $current %.2f]
            lappend swings $swing
            lappend complements $other
            lappend currents $current
        }
        if {[llength $reached]} {
            lappend ranges [list [tcl::mathfunc::min {*}$reached] [tcl::mathfunc::max {*}$reached]]
        }
    }
    set margin [errvo::coverage::margin $ranges [dict get $settings low] [dict get $settings high]]
    lappend lines [errvo::bench::figure cover_margin_mhz $margin %.3f]
    lappend lines [errvo::bench::figure swing_min_mv [tcl::mathfunc::min {*}$swings] %.2f]
    lappend lines [errvo::bench::figure swing_${complement}_min_mv [tcl::mathfunc::min {*}$complements] %.2f]
    lappend lines [errvo::bench::figure idd_max_ua [tcl::mathfunc::max {*}$currents] %.2f]
    return $lines
}
