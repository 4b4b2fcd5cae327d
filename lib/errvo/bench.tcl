package require Tcl 8.6
package require errvo::netlist
package require errvo::config
package provide errvo::bench 0.1

namespace eval errvo::bench {
    namespace export signoff standalone circuit parameters jobs figure
}

# A bench outside signoff, at a corner of the limits file (or of another file of
# corners) on a given cell netlist: writes the corner's header into the new run folder
# and sets the environment that signoff would, so the bench runs as it does there. The
# arguments are --corner NAME --netlist FILE --dir FOLDER and optionally --corners FILE.
proc errvo::bench::standalone {root arguments} {
    set usage "a bench outside signoff takes --corner NAME --netlist FILE --dir FOLDER \[--corners FILE\]"
    set options [dict create --corner {} --netlist {} --dir {}]
    if {[llength $arguments] % 2} {
        error $usage
    }
    set corners [file join $root signoff osc2g4.limits.toml]
    foreach {option value} $arguments {
        if {$option eq "--corners"} {
            set corners $value
            continue
        }
        if {![dict exists $options $option]} {
            error "$usage, not $option"
        }
        dict set options $option $value
    }
    dict for {option value} $options {
        if {$value eq ""} {
            error "a bench outside signoff needs $option"
        }
    }
    dict with options {}
    if {![file exists ${--netlist}]} {
        error "the cell netlist ${--netlist} is missing"
    }
    if {[file exists ${--dir}]} {
        error "run folder ${--dir} exists already"
    }
    set limits [errvo::config::load [file join $root signoff osc2g4.limits.toml]]
    errvo::config::kit [dict get $limits kit]
    if {![file exists $corners]} {
        error "the file of corners $corners is missing"
    }
    set corner [errvo::config::corner [errvo::config::load $corners] ${--corner}]
    set configuration [errvo::config::load [file join $root signoff osc2g4.toml]]
    set includes {}
    if {[dict exists $configuration spice include]} {
        foreach include [dict get $configuration spice include] {
            lappend includes [file join $root $include]
        }
    }
    file mkdir ${--dir}
    set header [file join ${--dir} header.spice]
    set out [open $header w]
    puts -nonewline $out [errvo::config::header $corner $includes]
    close $out
    array set ::env [list SIGNOFF_DIR [file normalize ${--dir}] SIGNOFF_HEADER [file normalize $header] \
        SIGNOFF_NETLIST [file normalize ${--netlist}] SIGNOFF_CORNER ${--corner}]
}

# The settings that signoff gives a command bench, as a dict of dir, header, netlist
# and corner. Outside signoff it fails with the command that runs the bench.
proc errvo::bench::signoff {bench hint} {
    set result {}
    foreach {key name} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST corner SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "bench $bench runs only under signoff ($name is not set); run it with: $hint"
        }
        dict set result $key $::env($name)
    }
    if {![file isdirectory [dict get $result dir]]} {
        error "the run folder [dict get $result dir] that signoff gave is missing"
    }
    return $result
}

# The cards of the corner's header and the cell netlist as one list, in which the
# netlist's subcircuits win over any of the same name that the header includes,
# and the cell's ports in order.
proc errvo::bench::circuit {header netlist cell} {
    set cells [errvo::netlist::load $netlist]
    set corner [errvo::netlist::load $header]
    set cards [errvo::netlist::combine $cells $corner]
    set defined [errvo::netlist::subcircuits $cards]
    set cell [string tolower $cell]
    if {![dict exists [errvo::netlist::subcircuits $cells] $cell]} {
        error "the cell netlist $netlist defines no subcircuit $cell"
    }
    return [dict create cards $cards subcircuits $defined ports [dict get $defined $cell]]
}

# The .param lines of the testbench's parameters that neither the bench (own), the
# corner's header nor the cell netlist sets.
proc errvo::bench::parameters {circuit testbench own} {
    set given $own
    foreach card [dict get $circuit cards] {
        if {[string match -nocase .param* [lindex $card 1]]} {
            foreach {all name} [regexp -all -inline {([A-Za-z_]\w*)\s*=} [lindex $card 1]] {
                lappend given [string tolower $name]
            }
        }
    }
    set lines {}
    dict for {name value} [dict get $testbench params] {
        if {$name ni $given} {
            lappend lines ".param $name=$value"
        }
    }
    return $lines
}

# How many simulations may run at once: ERRVO_JOBS, or one.
proc errvo::bench::jobs {} {
    if {![info exists ::env(ERRVO_JOBS)] || $::env(ERRVO_JOBS) eq ""} {
        return 1
    }
    set jobs $::env(ERRVO_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "ERRVO_JOBS must be a whole number of at least 1, not '$jobs'"
    }
    return $jobs
}

# One figure as signoff reads it, name = number.
proc errvo::bench::figure {name value {format %.6g}} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "figure $name has no finite value ('$value')"
    }
    return "$name = [format $format $value]"
}
