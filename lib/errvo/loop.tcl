package require Tcl 8.6
package require errvo::complex
package provide errvo::loop 0.1

namespace eval errvo::loop {
    namespace export unwrap crossings oscillation nearest sample
    variable turn [expr {8.0 * atan(1.0)}]
}

# Angles in radians made continuous: each step is taken as the one of least size
# among those that differ by whole turns.
proc errvo::loop::unwrap {angles} {
    variable turn
    set result {}
    set offset 0.0
    set last {}
    foreach angle $angles {
        if {$last ne ""} {
            set step [expr {$angle - $last}]
            set offset [expr {$offset - $turn * round($step / $turn)}]
        }
        set last $angle
        lappend result [expr {$angle + $offset}]
    }
    return $result
}

proc errvo::loop::Check {frequencies values} {
    if {[llength $frequencies] != [llength $values]} {
        error "[llength $frequencies] frequencies for [llength $values] values"
    }
    if {[llength $frequencies] < 2} {
        error "a loop gain needs at least two frequencies, not [llength $frequencies]"
    }
    set last -Inf
    foreach frequency $frequencies {
        if {$frequency <= $last} {
            error "the frequencies do not rise at $frequency Hz"
        }
        set last $frequency
    }
}

# Every place where the unwrapped phase of the loop gain passes a whole number of
# turns, in rising frequency. Each is a dict of frequency (Hz), direction (falling or
# rising), gain (dB, interpolated at the crossing), slope (dphi/domega in seconds)
# and index (of the point before it). A jump of the wrapped phase through 180 degrees
# is no crossing.
proc errvo::loop::crossings {frequencies values} {
    variable turn
    Check $frequencies $values
    set phases [unwrap [lmap value $values {errvo::complex::angle $value}]]
    set gains [lmap value $values {errvo::complex::db $value}]
    set result {}
    set count [llength $frequencies]
    for {set i 1} {$i < $count} {incr i} {
        set p0 [lindex $phases $i-1]
        set p1 [lindex $phases $i]
        if {$p1 == $p0} {
            continue
        }
        # at most one whole turn lies in a step of less than half a turn
        set level [expr {$turn * floor(max($p0, $p1) / $turn)}]
        if {$p0 < $level && $level <= $p1} {
            set direction rising
        } elseif {$p1 < $level && $level <= $p0} {
            set direction falling
        } else {
            continue
        }
        set f0 [lindex $frequencies $i-1]
        set f1 [lindex $frequencies $i]
        set t [expr {($level - $p0) / ($p1 - $p0)}]
        set g0 [lindex $gains $i-1]
        set g1 [lindex $gains $i]
        lappend result [dict create frequency [expr {$f0 + $t * ($f1 - $f0)}] direction $direction \
            gain [expr {$g0 + $t * ($g1 - $g0)}] slope [expr {($p1 - $p0) / ($turn * ($f1 - $f0))}] index [expr {$i - 1}]]
    }
    return $result
}

# The oscillation that the loop gain predicts: f0 at the crossing of negative slope
# with the highest gain. Among the crossings where the gain exceeds 0 dB there must be
# more of negative slope than of positive slope (Barkhausen's third criterion). A
# crossing at or below 0 dB sustains no mode and is not counted. A loop without any
# crossing above 0 dB has no carrier, and its f0 is still read. The dict holds
# frequency, gain, slope, ql (-(w0/2) dphi/dw), falling and rising (the counted
# crossings) and crossings (all of them). A loop that cannot oscillate fails with an
# error code ERRVO LOOP and one of NONE, RISING and BARKHAUSEN.
proc errvo::loop::oscillation {frequencies values} {
    variable turn
    set found [crossings $frequencies $values]
    set band [format "%.4g to %.4g GHz" [expr {[lindex $frequencies 0] / 1e9}] [expr {[lindex $frequencies end] / 1e9}]]
    if {![llength $found]} {
        return -code error -errorcode {ERRVO LOOP NONE} "the loop phase never crosses zero from $band"
    }
    set falling {}
    set counted {falling 0 rising 0}
    foreach crossing $found {
        set direction [dict get $crossing direction]
        if {$direction eq "falling"} {
            lappend falling $crossing
        }
        if {[dict get $crossing gain] > 0} {
            dict incr counted $direction
        }
    }
    if {![llength $falling]} {
        return -code error -errorcode {ERRVO LOOP RISING} \
            "the loop phase crosses zero [Times [llength $found]] from $band, never with negative slope"
    }
    if {[dict get $counted rising] && [dict get $counted falling] <= [dict get $counted rising]} {
        return -code error -errorcode {ERRVO LOOP BARKHAUSEN} \
            "Barkhausen's third criterion fails from $band: above 0 dB the phase crosses zero [Times [dict get $counted falling]] with negative slope and [Times [dict get $counted rising]] with positive slope"
    }

    set best [lindex $falling 0]
    foreach crossing [lrange $falling 1 end] {
        if {[dict get $crossing gain] > [dict get $best gain]} {
            set best $crossing
        }
    }
    set f0 [dict get $best frequency]
    return [dict create frequency $f0 gain [dict get $best gain] slope [dict get $best slope] \
        ql [expr {-0.5 * $turn * $f0 * [dict get $best slope]}] \
        falling [dict get $counted falling] rising [dict get $counted rising] crossings $found]
}

proc errvo::loop::Times {count} {
    return [expr {$count == 1 ? "once" : $count == 2 ? "twice" : "$count times"}]
}

# The point whose phase lies nearest a whole number of turns, as a dict of
# frequency, gain (dB) and phase (radians, wrapped).
proc errvo::loop::nearest {frequencies values} {
    Check $frequencies $values
    set best {}
    foreach frequency $frequencies value $values {
        set phase [errvo::complex::angle $value]
        if {$best eq "" || abs($phase) < abs([dict get $best phase])} {
            set best [dict create frequency $frequency gain [errvo::complex::db $value] phase $phase]
        }
    }
    return $best
}

# The straight-line value at frequency f of a list of values (complex, or lists of
# complex) given at rising frequencies.
proc errvo::loop::sample {frequencies values f} {
    Check $frequencies $values
    if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
        error "$f Hz lies outside the sweep from [lindex $frequencies 0] to [lindex $frequencies end] Hz"
    }
    set i 1
    while {$i < [llength $frequencies] - 1 && [lindex $frequencies $i] < $f} {
        incr i
    }
    set f0 [lindex $frequencies $i-1]
    set f1 [lindex $frequencies $i]
    set v0 [lindex $values $i-1]
    set v1 [lindex $values $i]
    if {[llength [lindex $v0 0]] == 1} {
        return [errvo::complex::interpolate $f $f0 $v0 $f1 $v1]
    }
    return [lmap a $v0 b $v1 {errvo::complex::interpolate $f $f0 $a $f1 $b}]
}
