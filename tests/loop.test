package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require errvo::complex
package require errvo::loop
package require errvo::twoport

set pi [expr {acos(-1)}]

# A made-up loop gain from points of frequency (GHz), phase (degrees) and gain (dB).
proc gain {points} {
    set frequencies {}
    set values {}
    foreach {f phase db} $points {
        lappend frequencies [expr {$f * 1e9}]
        lappend values [errvo::complex::polar [expr {10 ** ($db / 20.0)}] [expr {$phase * $::pi / 180}]]
    }
    list $frequencies $values
}

proc summary {crossings} {
    lmap crossing $crossings {
        format "%s %.4f GHz %.3f dB" [dict get $crossing direction] [expr {[dict get $crossing frequency] / 1e9}] [dict get $crossing gain]
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

test loop-1.1 {unwrapping takes the step of least size} -body {
    lmap angle [errvo::loop::unwrap [list 3.0 -3.0 -2.0 3.1]] {format %.4f $angle}
} -result {3.0000 3.2832 4.2832 3.1000}

test loop-2.1 {a wrap through 180 degrees with no true crossing reports none} -body {
    lassign [gain {1 150 3  2 170 3  3 -170 3  4 -150 3}] frequencies values
    set signs [lmap value $values {expr {[errvo::complex::angle $value] > 0}}]
    list $signs [errvo::loop::crossings $frequencies $values]
} -result {{1 1 0 0} {}}

test loop-2.2 {a loop whose phase never crosses zero fails with a message} -body {
    lassign [gain {1 150 3  2 170 3  3 -170 3  4 -150 3}] frequencies values
    errvo::loop::oscillation $frequencies $values
} -returnCodes error -result {the loop phase never crosses zero from 1 to 4 GHz}

test loop-2.3 {the error code of a loop that cannot oscillate} -body {
    lassign [gain {1 30 3  2 40 3}] frequencies values
    catch {errvo::loop::oscillation $frequencies $values} message options
    dict get $options -errorcode
} -result {ERRVO LOOP NONE}

test loop-2.4 {a crossing through a whole turn counts, interpolated in frequency and gain} -body {
    lassign [gain {1 -340 2  2 -380 4}] frequencies values
    summary [errvo::loop::crossings $frequencies $values]
} -result {{falling 1.5000 GHz 3.000 dB}}

# three crossings, falling, rising and falling, all above 0 dB; the falling ones with unequal gains
set first {1 20 3  2 -10 3  3 -20 2  4 10 2  5 20 1  6 -15 1  7 -30 1}
set second {1 20 1  2 -10 1  3 -20 2  4 10 2  5 20 3  6 -15 3  7 -30 3}

test loop-3.1 {every crossing with the sign of its slope} -body {
    summary [errvo::loop::crossings {*}[gain $first]]
} -result {{falling 1.6667 GHz 3.000 dB} {rising 3.6667 GHz 2.000 dB} {falling 5.5714 GHz 1.000 dB}}

test loop-3.2 {f0 is the negative-slope crossing of higher gain, the first of two} -body {
    set found [errvo::loop::oscillation {*}[gain $first]]
    list [format %.4f [expr {[dict get $found frequency] / 1e9}]] [format %.3f [dict get $found gain]] \
        [dict get $found falling] [dict get $found rising]
} -result {1.6667 3.000 2 1}

test loop-3.3 {f0 is the negative-slope crossing of higher gain, the second of two} -body {
    set found [errvo::loop::oscillation {*}[gain $second]]
    list [format %.4f [expr {[dict get $found frequency] / 1e9}]] [format %.3f [dict get $found gain]]
} -result {5.5714 3.000}

test loop-3.4 {Barkhausen's third criterion: as many positive-slope crossings as negative above 0 dB fail} -body {
    errvo::loop::oscillation {*}[gain {1 20 3  2 -10 3  3 10 3}]
} -returnCodes error -result {Barkhausen's third criterion fails from 1 to 3 GHz: above 0 dB the phase crosses zero once with negative slope and once with positive slope}

test loop-3.5 {a crossing of positive slope alone is no oscillation} -body {
    errvo::loop::oscillation {*}[gain {1 -10 3  2 10 3}]
} -returnCodes error -result {the loop phase crosses zero once from 1 to 2 GHz, never with negative slope}

# the Pierce's wide sweep (design review R2.9): a falling crossing at the carrier
# above 0 dB and a rising one at 5 to 6 GHz far below it. The falling crossing lies
# at 1 + 20/30 = 1.6667 GHz, the rising one at 5 + 10/30 = 5.3333 GHz.
set pierce {1 20 6  2 -10 6  3 -60 -20  4 -90 -40  5 -10 -55  6 20 -60  7 30 -65}

# the points with the values at the given indices replaced
proc changed {points args} {
    foreach {index value} $args {
        lset points $index $value
    }
    return $points
}

test loop-3.6 {a rising crossing below 0 dB is not counted: one falling above 0 dB gives f0} -body {
    set found [errvo::loop::oscillation {*}[gain $pierce]]
    list [summary [dict get $found crossings]] [format %.4f [expr {[dict get $found frequency] / 1e9}]] \
        [format %.3f [dict get $found gain]] [dict get $found falling] [dict get $found rising]
} -result {{{falling 1.6667 GHz 6.000 dB} {rising 5.3333 GHz -56.667 dB}} 1.6667 6.000 1 0}

test loop-3.7 {a rising crossing above 0 dB still counts against the falling one} -body {
    errvo::loop::oscillation {*}[gain [changed $pierce 14 1 17 1]]
} -returnCodes error -result {Barkhausen's third criterion fails from 1 to 7 GHz: above 0 dB the phase crosses zero once with negative slope and once with positive slope}

test loop-3.8 {a loop with no crossing above 0 dB has no carrier, and its f0 is still read} -body {
    set found [errvo::loop::oscillation {*}[gain [changed $pierce 2 -2 5 -2]]]
    list [format %.4f [expr {[dict get $found frequency] / 1e9}]] [format %.3f [dict get $found gain]] \
        [dict get $found falling] [dict get $found rising]
} -result {1.6667 -2.000 0 0}

# An ideal VCCS of gm from port 1 into a parallel RLC at port 2: G = gm Zp, so f0 is
# 1/(2 pi sqrt(LC)), the gain gm R and QL = R/(w0 L).
test loop-4.1 {f0, gain and QL of an ideal parallel RLC two-port against the hand values} -body {
    lassign {1e3 10e-9 0.4e-12 2e-3} r l c gm
    set frequencies {}
    set values {}
    for {set i 0} {$i <= 600} {incr i} {
        set f [expr {2.2e9 + 1e6 * $i}]
        set w [expr {2 * $pi * $f}]
        set y [list {0 0} {0 0} [list [expr {-$gm}] 0] [list [expr {1 / $r}] [expr {$w * $c - 1 / ($w * $l)}]]]
        lappend frequencies $f
        lappend values [errvo::twoport::gain [errvo::twoport::y2s $y 50]]
    }
    set found [errvo::loop::oscillation $frequencies $values]
    # f0 = 1/(2 pi sqrt(10 nH 0.4 pF)) = 2.51646 GHz, gm R = 2e-3 1000 = 2 or 6.0206 dB,
    # QL = R/(w0 L) = 1000/(2 pi 2.51646 GHz 10 nH) = 1000/158.114 = 6.3246
    list [near [expr {[dict get $found frequency] / 1e9}] 2.51646 1e-5] [near [dict get $found gain] 6.0206 1e-3] \
        [near [dict get $found ql] 6.3246 5e-3]
} -result {ok ok ok}

test loop-5.1 {the point nearest a phase zero} -body {
    set nearest [errvo::loop::nearest {*}[gain {1 40 -2  2 25 -1  3 -30 -3}]]
    list [dict get $nearest frequency] [format %.1f [dict get $nearest gain]]
} -result {2000000000.0 -1.0}

test loop-5.2 {a value between two frequencies, and one outside the sweep} -body {
    set inside [errvo::loop::sample {1e9 2e9} {{1 0} {3 2}} 1.25e9]
    list $inside [catch {errvo::loop::sample {1e9 2e9} {{1 0} {3 2}} 2.5e9} message] $message
} -result {{1.5 0.5} 1 {2.5e9 Hz lies outside the sweep from 1e9 to 2e9 Hz}}

test loop-5.3 {frequencies that do not rise fail} -body {
    errvo::loop::crossings {1e9 1e9} {{1 0} {1 0}}
} -returnCodes error -result {the frequencies do not rise at 1e9 Hz}

cleanupTests
