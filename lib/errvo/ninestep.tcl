package require Tcl 8.6
package provide errvo::ninestep 0.1

namespace eval errvo::ninestep {
    namespace export coupled unloaded lossy lossless insertion predict
}

# Each input as a finite double above zero, or an error that names it.
proc errvo::ninestep::Positive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf || $value <= 0} {
            error "$name takes a finite number above zero, not '$value'"
        }
    }
}

# Step 2: the lossless loaded Q of the thesis's coupled parallel resonator, R_total / X_p,
# where each amplifier resistance is coupled through the reactance xl and the resonator
# itself has the reactance xres at f0.
proc errvo::ninestep::coupled {rin rout xl xres} {
    Positive rin $rin rout $rout xl $xl xres $xres
    set rp1 [expr {($rin ** 2 + $xl ** 2) / $rin}]
    set rp2 [expr {($rout ** 2 + $xl ** 2) / $rout}]
    set xp1 [expr {($rin ** 2 + $xl ** 2) / $xl}]
    set xp2 [expr {($rout ** 2 + $xl ** 2) / $xl}]
    set resistance [expr {1.0 / (1.0 / $rp1 + 1.0 / $rp2)}]
    set reactance [expr {1.0 / (1.0 / $xp1 + 1.0 / $xp2 + 1.0 / $xres)}]
    return [expr {$resistance / $reactance}]
}

# Step 3 (thesis equation 2.19): the resonator's unloaded Q from its inductor's and
# capacitors' own Q.
proc errvo::ninestep::unloaded {qind qcap} {
    Positive qind $qind qcap $qcap
    return [expr {1.0 / (1.0 / $qind + 1.0 / $qcap)}]
}

# Step 4 (equation 2.21): the lossy loaded Q from QR and the lossless loaded Q.
proc errvo::ninestep::lossy {qr qlossless} {
    Positive qr $qr qlossless $qlossless
    return [expr {1.0 / (1.0 / $qr + 1.0 / $qlossless)}]
}

# Equation 2.21 solved for the lossless loaded Q, from QR and a lossy loaded Q, such as
# the one that G's phase slope gives.
proc errvo::ninestep::lossless {qr qlossy} {
    Positive qr $qr qlossy $qlossy
    if {$qlossy >= $qr} {
        error [format "a loaded Q of %.4g at or above the resonator's own %.4g has no lossless loaded Q" $qlossy $qr]
    }
    return [expr {1.0 / (1.0 / $qlossy - 1.0 / $qr)}]
}

# Step 5 (equation 2.20 with the lossy loaded Q, as section 2.2.3.2 says): the
# insertion loss in dB.
proc errvo::ninestep::insertion {qr ql} {
    Positive qr $qr ql $ql
    if {$ql >= $qr} {
        error [format "a loaded Q of %.4g at or above the resonator's own %.4g gives no insertion loss" $ql $qr]
    }
    return [expr {20 * log10($qr / ($qr - $ql))}]
}

# Steps 2 to 6 for the common-source stage opened at its gate. The amplifier is M1's
# transconductance gm and the conductance gout at its drain. The resonator has its own Q,
# qr, and the parallel resistance rres across the spiral, and n is the drain's share of
# the voltage across the spiral. gout stands across the spiral as gout n^2, so the
# lossless loaded Q is 1 / (gout n^2 X) with X = rres / qr, and the amplifier's gain into
# a lossless resonator is gm (1 - n) / (gout n). Gives a dict of gain_db, ql_lossless,
# ql_lossy, il_db and gm_db, the gain less the insertion loss.
proc errvo::ninestep::predict {gm gout n qr rres} {
    Positive gm $gm gout $gout qr $qr rres $rres
    if {![string is double -strict $n] || $n <= 0 || $n >= 1} {
        error "n takes a share between 0 and 1, not '$n'"
    }
    set reactance [expr {$rres / $qr}]
    set qlossless [expr {1.0 / ($gout * $n ** 2 * $reactance)}]
    set qlossy [lossy $qr $qlossless]
    set loss [insertion $qr $qlossy]
    set gain [expr {20 * log10($gm * (1 - $n) / ($gout * $n))}]
    return [dict create gain_db $gain ql_lossless $qlossless ql_lossy $qlossy il_db $loss gm_db [expr {$gain - $loss}]]
}
