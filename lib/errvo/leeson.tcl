package require Tcl 8.6
package provide errvo::leeson 0.1
package require errvo::config

namespace eval errvo::leeson {
    namespace export estimate main
    variable boltzmann 1.380649e-23

    # Add 10log 4 = 6.02 dB to the thesis's form, because Ps is the power dissipated in
    # the resonator's loss R. The noise of R stands across the tank as its open-circuit
    # voltage, 4kTR per hertz, which is 4kT/Ps against the carrier's V^2/2 = Ps R. The
    # thesis's form counts the available noise of a matched source, kT/Ps, a quarter of it.
    variable calibration [expr {10 * log10(4)}]

    variable usage "usage: errvo leeson --f0 HZ --fm HZ --ql QL --nf DB --fc HZ --ps-dbm DBM --temp K \[--kit NAME\]"
}

# Leeson's estimate of single-sideband phase noise, the thesis's equation 2.38 plus the
# calibration term: L(fm) = 10log[1/2 (1 + fc/fm) (1 + (f0 / (2 fm QL))^2) F k T / Ps] + 6.02 dB.
# All options are required: -f0 and -fm in Hz, -ql, -nf (F in dB, at least 0), -fc in Hz
# (0 for a stage without flicker noise), -ps in W and -temp in K. Gives a dict of the
# estimate, leeson_dbc, and its terms in dB: half_db, flicker_db, resonator_db, noise_db
# (F k T / Ps) and calibration_db.
proc errvo::leeson::estimate {args} {
    variable boltzmann
    variable calibration
    set names {-f0 -fm -ql -nf -fc -ps -temp}
    if {[llength $args] % 2} {
        error "the Leeson estimate takes option value pairs, not '$args'"
    }
    set given [dict create {*}$args]
    foreach name [dict keys $given] {
        if {$name ni $names} {
            error "the Leeson estimate has no option $name"
        }
    }
    foreach name $names {
        if {![dict exists $given $name]} {
            error "the Leeson estimate needs $name"
        }
        set [string range $name 1 end] [Check $name [dict get $given $name]]
    }

    set half [expr {10 * log10(0.5)}]
    set flicker [expr {10 * log10(1 + $fc / $fm)}]
    set resonator [expr {10 * log10(1 + ($f0 / (2 * $fm * $ql)) ** 2)}]
    set noise [expr {$nf + 10 * log10($boltzmann * $temp / $ps)}]
    dict create leeson_dbc [expr {$half + $flicker + $resonator + $noise + $calibration}] \
        half_db $half flicker_db $flicker resonator_db $resonator noise_db $noise calibration_db $calibration
}

# One input of the estimate as a double, or an error that names the option as given.
proc errvo::leeson::Check {option value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$option takes a finite number, not '$value'"
    }
    switch -- [string trimleft $option -] {
        nf {
            if {$value < 0} {
                error "$option must be 0 dB or more, since F is at least 1, not $value"
            }
        }
        fc {
            if {$value < 0} {
                error "$option must be 0 or more, not $value"
            }
        }
        ps-dbm {}
        default {
            if {$value <= 0} {
                error "$option must be positive, not $value"
            }
        }
    }
    return [expr {double($value)}]
}

# errvo leeson: the estimate and its terms from the designer's inputs, Ps in dBm.
proc errvo::leeson::main {root arguments} {
    variable usage
    set names {--f0 --fm --ql --nf --fc --ps-dbm --temp}
    if {[llength $arguments] % 2} {
        error "the options take one value each\n$usage"
    }
    set kit ""
    set inputs {}
    foreach {option value} $arguments {
        if {$option eq "--kit"} {
            set kit $value
        } elseif {$option in $names} {
            dict set inputs $option $value
        } else {
            error "there is no option '$option'\n$usage"
        }
    }
    if {$kit eq ""} {
        set kit $errvo::config::kit
    }
    errvo::config::kit $kit

    set options {}
    foreach option $names {
        if {![dict exists $inputs $option]} {
            error "errvo leeson needs $option\n$usage"
        }
        set value [Check $option [dict get $inputs $option]]
        if {$option eq "--ps-dbm"} {
            lappend options -ps [expr {1e-3 * 10 ** ($value / 10)}]
        } else {
            lappend options [string range $option 1 end] $value
        }
    }
    set result [estimate {*}$options]
    set lines {}
    foreach name {leeson_dbc half_db flicker_db resonator_db noise_db calibration_db} {
        lappend lines [format "%s = %.2f" $name [dict get $result $name]]
    }
    puts [join $lines \n]
}
