package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require errvo::complex
package require errvo::twoport

namespace import errvo::complex::*

# a level in dB as a magnitude
proc linear {db} {
    expr {10 ** ($db / 20.0)}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

proc same {a b tolerance} {
    set worst 0.0
    foreach x $a y $b {
        set worst [expr {max($worst, [magnitude [subtract $x $y]])}]
    }
    expr {$worst <= $tolerance ? "ok" : "differ by $worst"}
}

set pi [expr {acos(-1)}]

test complex-1.1 {arithmetic, magnitude, angle and level} -body {
    set z [divide [multiply {1 2} {3 -1}] {0 1}]
    list $z [magnitude {3 4}] [format %.4f [angle {0 -1}]] [format %.3f [db {0 10}]] [square {3 4}]
} -result {{5.0 -5.0} 5.0 -1.5708 20.000 25}

test complex-1.2 {division by zero fails with a message} -body {
    divide {1 1} {0 0}
} -returnCodes error -result {division of the complex number {1 1} by zero}

test complex-1.3 {a zero has no level in dB} -body {
    db {0.0 0.0}
} -returnCodes error -result {the complex number {0.0 0.0} is zero and has no level in dB}

test complex-1.4 {a part that is not a finite number fails} -body {
    complex 1 NaN
} -returnCodes error -result {'NaN' is not a finite number, so it is no part of a complex number}

# The specification's acceptance table of the mismatch error, S11 and S22 in dB, with
# the error at 0 and at 180 degrees of S11 S22.
foreach {case s11 s22 high low} {
    1 -20 -20 0.087 -0.086
    2 -11 -6 1.323 -1.148
    3 -10 -10 0.915 -0.828
    4 -3 -3 6.041 -3.529
} {
    test twoport-1.$case "mismatch error at ($s11, $s22) dB is +$high/$low dB within 0.0005 dB" -body {
        set a [linear $s11]
        set b [linear $s22]
        set zero [errvo::twoport::mismatch [list [list $a 0] {0 0} {1 0} [polar $b 0]]]
        set half [errvo::twoport::mismatch [list [list $a 0] {0 0} {1 0} [polar $b $pi]]]
        list [near $zero $high 0.0005] [near $half $low 0.0005]
    } -result {ok ok}
}

test twoport-1.5 {the mismatch error is unbounded where S11 S22 is 1} -body {
    errvo::twoport::mismatch {{1 0} {0 0} {1 0} {1 0}}
} -returnCodes error -result {the mismatch error is unbounded where S11 S22 is 1}

test twoport-2.1 {Randall/Hock gain equals S21 when S11, S12 and S22 are zero} -body {
    errvo::twoport::gain {{0 0} {0 0} {1.3 -0.4} {0 0}}
} -result {1.3 -0.4}

# one point of an amplifier with feedback, Y in siemens
set y {{0.011 0.004} {-0.0006 0.0002} {-0.021 0.006} {0.0015 0.0032}}

test twoport-2.2 {G from S equals (Y12 - Y21)/(Y11 + Y22 + 2 Y12) from Y by hand} -body {
    lassign $y y11 y12 y21 y22
    set hand [divide [subtract $y12 $y21] [add $y11 $y22 [scale 2 $y12]]]
    set s [errvo::twoport::y2s $y 50]
    list [same [list [errvo::twoport::gain $s]] [list $hand] 1e-12] [format "%.4f %.4f" {*}$hand]
} -result {ok {1.0053 -1.1894}}

test twoport-2.3 {G does not move when S is renormalised from 50 to 200 and to 10 Ohm} -body {
    set s [errvo::twoport::y2s $y 50]
    set g [errvo::twoport::gain $s]
    list [same [list [errvo::twoport::gain [errvo::twoport::renormalise $s 50 200]]] [list $g] 1e-12] \
        [same [list [errvo::twoport::gain [errvo::twoport::renormalise $s 50 10]]] [list $g] 1e-12]
} -result {ok ok}

test twoport-2.4 {the self-terminated gain with a zero denominator fails} -body {
    errvo::twoport::gain {{1 0} {0 0} {0 0} {1 0}}
} -returnCodes error -result {the self-terminated gain is unbounded: its denominator is zero}

test twoport-3.1 {a series resistor: S from Y against the hand values, and back} -body {
    # R = 100 Ohm at 50 Ohm: S11 = R/(R + 2 z0) = 0.5, S21 = 2 z0/(R + 2 z0) = 0.5
    set s [errvo::twoport::y2s {{0.01 0} {-0.01 0} {-0.01 0} {0.01 0}} 50]
    list [same $s {{0.5 0} {0.5 0} {0.5 0} {0.5 0}} 1e-12] [same [errvo::twoport::s2y $s 50] {{0.01 0} {-0.01 0} {-0.01 0} {0.01 0}} 1e-15]
} -result {ok ok}

test twoport-3.2 {a series resistor has no Z matrix} -body {
    errvo::twoport::s2z {{0.5 0} {0.5 0} {0.5 0} {0.5 0}} 50
} -returnCodes error -result {the two-port has no Z matrix}

test twoport-3.3 {Z round trip, and renormalisation agrees with the way through Z} -body {
    set s [errvo::twoport::y2s $y 50]
    set z [errvo::twoport::s2z $s 50]
    list [same [errvo::twoport::z2s $z 50] $s 1e-12] \
        [same [errvo::twoport::renormalise $s 50 137] [errvo::twoport::z2s $z 137] 1e-12] \
        [same [errvo::twoport::y2s [errvo::twoport::s2y $s 50] 50] $s 1e-12]
} -result {ok ok ok}

test twoport-3.4 {a reference impedance must be positive} -body {
    errvo::twoport::s2z {{0 0} {0 0} {0 0} {0 0}} -50
} -returnCodes error -result {a reference impedance is a positive real number of ohms, not '-50'}

test twoport-3.5 {a matrix without four elements fails} -body {
    errvo::twoport::gain {{0 0} {0 0} {1 0}}
} -returnCodes error -result {a two-port S matrix has four elements, not 3}

test twoport-4.1 {K uses |D| squared: with |D| it would lie above 1, with |D| squared it lies below} -body {
    # D = 0.6 0.6 - 0.3 j1.1 = 0.36 - j0.33, so |D| = 0.4884 and |D|^2 = 0.2385, and |S12 S21| = 0.33.
    # K = (1 - 0.36 - 0.36 + 0.2385)/0.66 = 0.7856; with |D| it would be 0.7684/0.66 = 1.1642.
    set s {{0.6 0} {0.3 0} {0 1.1} {0.6 0}}
    list [format %.4f [errvo::twoport::rollet $s]] [format "%.4f %.4f" {*}[errvo::twoport::determinant $s]] \
        [errvo::twoport::stable $s]
} -result {0.7856 {0.3600 -0.3300} 0}

# S11 = a, S22 = 0, S12 S21 = 0.5: K = (1 - a^2 + 0.25) / 1, and B1 = 1 + a^2 - 0.25 > 0
foreach {case k expected} {1 1.001 1 2 0.999 0} {
    test twoport-4.[expr {$case + 1}] "just past K = 1: K = $k" -body {
        set a [expr {sqrt(1.25 - $k)}]
        set s [list [list $a 0] {0.5 0} {1 0} {0 0}]
        list [format %.4f [errvo::twoport::rollet $s]] [expr {[errvo::twoport::b1 $s] > 0}] [errvo::twoport::stable $s]
    } -result [list [format %.4f $k] 1 $expected]
}

# S11 = S22 = 0 and S12 S21 = m: K = (1 + m^2)/(2 m) stays above 1, B1 = 1 - m^2
foreach {case m expected} {1 0.9995 1 2 1.0005 0} {
    test twoport-4.[expr {$case + 3}] "just past B1 = 0 with K above 1: S12 S21 = $m" -body {
        set s [list {0 0} [list $m 0] {1 0} {0 0}]
        list [expr {[errvo::twoport::rollet $s] > 1}] [format %.4f [errvo::twoport::b1 $s]] [errvo::twoport::stable $s]
    } -result [list 1 [format %.4f [expr {1 - $m * $m}]] $expected]
}

test twoport-4.6 {a two-port without reverse transmission has K = Inf} -body {
    errvo::twoport::rollet {{0.2 0} {0 0} {2 0} {0.3 0}}
} -result Inf

cleanupTests
