package require Tcl 8.6
package provide errvo::leeson 0.1

namespace eval errvo::leeson {
    namespace export estimate
    variable boltzmann 1.380649e-23
}

# Leeson's estimate of single-sideband phase noise, the thesis's equation 2.38:
# L(fm) = 10log[1/2 (1 + fc/fm) (1 + (f0 / (2 fm QL))^2) F k T / Ps].
# Options (all required, all positive): -f0 and -fm in Hz, -ql, -nf (F in dB), -fc in
# Hz, -ps in W and -temp in K. Gives a dict of the estimate, leeson_dbc, and its terms
# in dB: half_db, flicker_db, resonator_db and noise_db (F k T / Ps).
proc errvo::leeson::estimate {args} {
    variable boltzmann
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
        set value [dict get $given $name]
        if {![string is double -strict $value] || $value in {Inf -Inf NaN}} {
            error "$name of the Leeson estimate is no number: '$value'"
        }
        # F may be below 0 dB only where a reading went wrong; the other inputs are magnitudes
        if {$name ne "-nf" && $value <= 0} {
            error "$name of the Leeson estimate must be positive, not $value"
        }
        set [string range $name 1 end] [expr {double($value)}]
    }

    set half [expr {10 * log10(0.5)}]
    set flicker [expr {10 * log10(1 + $fc / $fm)}]
    set resonator [expr {10 * log10(1 + ($f0 / (2 * $fm * $ql)) ** 2)}]
    set noise [expr {$nf + 10 * log10($boltzmann * $temp / $ps)}]
    dict create leeson_dbc [expr {$half + $flicker + $resonator + $noise}] \
        half_db $half flicker_db $flicker resonator_db $resonator noise_db $noise
}
