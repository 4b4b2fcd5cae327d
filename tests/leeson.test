package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require errvo::leeson
package require errvo::ngspice
package require errvo::wave
package require errvo::wrdata

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]

# scratch folder in the system's temporary folder
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] errvo-leeson-[pid]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

proc terms {result} {
    lmap name {half_db flicker_db resonator_db noise_db} {format %.2f [dict get $result $name]}
}

# The thesis's equation 2.38 alone, without the calibration term.
proc thesis {result} {
    expr {[dict get $result half_db] + [dict get $result flicker_db] + [dict get $result resonator_db] \
        + [dict get $result noise_db]}
}

# errvo leeson with the given options: its exit status and its output or message.
proc command {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin errvo] leeson {*}$args} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    list $status [lindex [split $output \n] 0]
}

set thesis_inputs [list --f0 61.5e9 --fm 1e6 --ql 3.9 --nf 3.6173 --fc 3.3e3 --ps-dbm -6.5 --temp 300]

proc with {option value} {
    set inputs $::thesis_inputs
    set index [lsearch -exact $inputs $option]
    lreplace $inputs $index+1 $index+1 $value
}

proc without {option} {
    set inputs $::thesis_inputs
    set index [lsearch -exact $inputs $option]
    lreplace $inputs $index $index+1
}

# The thesis's worked example (section 5.3.1, step 9): f0 61.5 GHz, fm 1 MHz, QL 3.9,
# F 2.3, fc 3.3 kHz, T 300 K. By hand, 10log 0.5 = -3.01, 10log(1 + 3.3k/1M) = 0.01,
# 10log(1 + (61.5G / (2 x 1M x 3.9))^2) = 10log(1 + 7884.6^2) = 77.94, and with step 7's
# Ps of -6.5 dBm = 0.22387 mW, 10log(2.3 x 1.380649e-23 x 300 / 0.22387m) = -163.71.
# They add to -88.77, the thesis's -88.8.
test leeson-1.1 {the thesis's example at step 7's Ps of -6.5 dBm: its equation gives -88.8 dBc/Hz} -body {
    set result [errvo::leeson::estimate -f0 61.5e9 -fm 1e6 -ql 3.9 -nf [expr {10 * log10(2.3)}] -fc 3.3e3 \
        -ps [expr {1e-3 * 10 ** (-6.5 / 10)}] -temp 300]
    list [terms $result] [format %.1f [thesis $result]] [near [thesis $result] -88.771 0.005]
} -result {{-3.01 0.01 77.94 -163.71} -88.8 ok}

# -88.77 + 10log 4 = -88.77 + 6.02 = -82.75
test leeson-1.2 {the thesis's example at -6.5 dBm: the tool's estimate is the thesis's plus 6.02 dB} -body {
    set result [errvo::leeson::estimate -f0 61.5e9 -fm 1e6 -ql 3.9 -nf [expr {10 * log10(2.3)}] -fc 3.3e3 \
        -ps [expr {1e-3 * 10 ** (-6.5 / 10)}] -temp 300]
    near [dict get $result leeson_dbc] -82.750 0.005
} -result ok

# Step 9 prints Ps = 0.00045 W, which is -3.47 dBm, not step 7's -6.5 dBm. By hand the
# noise term is 10log(2.3 x 1.380649e-23 x 300 / 0.45m) = -166.74, so the thesis's
# equation gives -91.80 and the tool -91.80 + 6.02 = -85.78. The thesis's -88.8 follows
# step 7's -6.5 dBm.
test leeson-1.3 {the thesis's example at step 9's printed Ps of 0.00045 W gives about -91.8 dBc/Hz} -body {
    set result [errvo::leeson::estimate -f0 61.5e9 -fm 1e6 -ql 3.9 -nf [expr {10 * log10(2.3)}] -fc 3.3e3 \
        -ps 0.00045 -temp 300]
    list [format %.2f [dict get $result noise_db]] [near [thesis $result] -91.803 0.005] \
        [near [dict get $result leeson_dbc] -85.783 0.005]
} -result {-166.74 ok ok}

# 10log(1 + fc/fm) at fc = fm is 10log 2 = 3.0103
test leeson-2.1 {the flicker term at fc = fm is 3.01 dB} -body {
    set result [errvo::leeson::estimate -f0 2.44e9 -fm 1e6 -ql 6.1 -nf 0 -fc 1e6 -ps 1e-3 -temp 300]
    near [dict get $result flicker_db] 3.0103 0.0001
} -result ok

# f0 / (2 fm QL) = 2.44G / (2 x 1M x 6.1) = 200, and 10log 200^2 = 46.0206; the term
# 10log(1 + 40000) is 46.0207, within 0.01 dB of it
test leeson-2.2 {the resonator term at 2.44 GHz, 1 MHz and QL 6.1 is 46.02 dB} -body {
    set result [errvo::leeson::estimate -f0 2.44e9 -fm 1e6 -ql 6.1 -nf 0 -fc 1e6 -ps 1e-3 -temp 300]
    list [near [dict get $result resonator_db] 46.0207 0.0001] [near [dict get $result resonator_db] 46.0206 0.01]
} -result {ok ok}

# 10log 0.5 = -3.0103 and 10log 4 = 6.0206
test leeson-2.3 {the half and calibration terms are -3.01 dB and 6.02 dB} -body {
    set result [errvo::leeson::estimate -f0 2.44e9 -fm 1e6 -ql 6.1 -nf 0 -fc 1e6 -ps 1e-3 -temp 300]
    list [near [dict get $result half_db] -3.0103 0.0001] [near [dict get $result calibration_db] 6.0206 0.0001]
} -result {ok ok}

# 10log(1.380649e-23 x 300 / 1m) = -173.828, the familiar -174 dBm/Hz; NF adds in dB
test leeson-2.4 {the noise term is kT/Ps at 0 dB NF and adds the NF in dB} -body {
    set plain [errvo::leeson::estimate -f0 2.44e9 -fm 1e6 -ql 6.1 -nf 0 -fc 1e6 -ps 1e-3 -temp 300]
    set noisy [errvo::leeson::estimate -f0 2.44e9 -fm 1e6 -ql 6.1 -nf 3 -fc 1e6 -ps 1e-3 -temp 300]
    list [near [dict get $plain noise_db] -173.828 0.001] [near [dict get $noisy noise_db] -170.828 0.001]
} -result {ok ok}

# -3.0103 + 3.0103 + 46.0207 - 173.8280 + 6.0206 = -121.7867
test leeson-2.5 {the estimate is the sum of its terms at one point} -body {
    set result [errvo::leeson::estimate -f0 2.44e9 -fm 1e6 -ql 6.1 -nf 0 -fc 1e6 -ps 1e-3 -temp 300]
    near [dict get $result leeson_dbc] -121.7867 0.0005
} -result ok

test leeson-2.6 {an fc of 0 is a stage without flicker noise: its term is 0 dB} -body {
    set result [errvo::leeson::estimate -f0 2.44e9 -fm 1e6 -ql 6.1 -nf 0 -fc 0 -ps 1e-3 -temp 300]
    dict get $result flicker_db
} -result 0.0

test leeson-3.1 {the estimate refuses a negative fc} -body {
    errvo::leeson::estimate -f0 2.44e9 -fm 1e6 -ql 6.1 -nf 0 -fc -1 -ps 1e-3 -temp 300
} -returnCodes error -result {-fc must be 0 or more, not -1}

test leeson-3.2 {the estimate refuses an NF below 0 dB} -body {
    errvo::leeson::estimate -f0 2.44e9 -fm 1e6 -ql 6.1 -nf -0.1 -fc 0 -ps 1e-3 -temp 300
} -returnCodes error -result {-nf must be 0 dB or more, since F is at least 1, not -0.1}

test leeson-3.3 {the estimate refuses a non-positive f0, fm, QL, Ps or temperature} -body {
    set inputs {-f0 2.44e9 -fm 1e6 -ql 6.1 -nf 0 -fc 0 -ps 1e-3 -temp 300}
    lmap {option value} {-f0 0 -fm -1e6 -ql 0 -ps 0 -temp -3} {
        catch {errvo::leeson::estimate {*}[dict replace $inputs $option $value]} message
        set message
    }
} -result {{-f0 must be positive, not 0} {-fm must be positive, not -1e6} {-ql must be positive, not 0} {-ps must be positive, not 0} {-temp must be positive, not -3}}

test leeson-3.4 {the estimate refuses a value that is no finite number, and a missing option} -body {
    set inputs {-f0 2.44e9 -fm 1e6 -ql 6.1 -nf 0 -fc 0 -ps 1e-3 -temp 300}
    list [catch {errvo::leeson::estimate {*}[dict replace $inputs -fm 1MHz]} first] $first \
        [catch {errvo::leeson::estimate {*}[dict replace $inputs -ql inf]} second] $second \
        [catch {errvo::leeson::estimate {*}[dict remove $inputs -temp]} third] $third
} -result {1 {-fm takes a finite number, not '1MHz'} 1 {-ql takes a finite number, not 'inf'} 1 {the Leeson estimate needs -temp}}

# The thesis's example of leeson-1.1 and 1.2 (NF 3.6173 dB is 10log 2.3), printed to two decimals.
test leeson-4.1 {errvo leeson prints the estimate and each term} -body {
    exec [info nameofexecutable] [file join $root bin errvo] leeson {*}$thesis_inputs
} -result {leeson_dbc = -82.75
half_db = -3.01
flicker_db = 0.01
resonator_db = 77.94
noise_db = -163.71
calibration_db = 6.02}

test leeson-4.2 {errvo leeson takes an fc of 0 and the kit by name} -body {
    set output [exec [info nameofexecutable] [file join $root bin errvo] leeson {*}[with --fc 0] --kit ihp-sg13g2]
    lsearch -inline [split $output \n] flicker_db*
} -result {flicker_db = 0.00}

test leeson-4.3 {errvo leeson refuses a value that is no number} -body {
    command {*}[with --fm 1MHz]
} -result {1 {errvo: --fm takes a finite number, not '1MHz'}}

test leeson-4.4 {errvo leeson refuses a non-positive f0, fm, QL and temperature} -body {
    lmap {option value} {--f0 0 --fm -1e6 --ql 0 --temp 0} {
        command {*}[with $option $value]
    }
} -result {{1 {errvo: --f0 must be positive, not 0}} {1 {errvo: --fm must be positive, not -1e6}} {1 {errvo: --ql must be positive, not 0}} {1 {errvo: --temp must be positive, not 0}}}

test leeson-4.5 {errvo leeson refuses a negative fc} -body {
    command {*}[with --fc -3.3e3]
} -result {1 {errvo: --fc must be 0 or more, not -3.3e3}}

test leeson-4.6 {errvo leeson refuses an NF below 0 dB} -body {
    command {*}[with --nf -0.5]
} -result {1 {errvo: --nf must be 0 dB or more, since F is at least 1, not -0.5}}

test leeson-4.7 {errvo leeson refuses a missing option} -body {
    command {*}[without --ps-dbm]
} -result {1 {errvo: errvo leeson needs --ps-dbm}}

test leeson-4.8 {errvo leeson refuses any kit but ihp-sg13g2} -body {
    command {*}$thesis_inputs --kit nokit
} -result {1 {errvo: errvo works with the ihp-sg13g2 kit only, not with 'nokit'}}

test leeson-4.9 {errvo leeson refuses an option it does not have} -body {
    command {*}$thesis_inputs --vtune 0.6
} -result {1 {errvo: there is no option '--vtune'}}

# The calibration fixture, tests/cases/leeson_tank.spice: an ideal parallel RLC of 2 nH,
# 2.2 pF and 241.2 Ohm with a noiseless transconductor i = -Gm Vs tanh(v/Vs), Gm 12.5 mS and
# Vs 0.1 V, at 27 C. By hand f0 = 1/(2 pi sqrt(2n x 2.2p)) = 2.39935 GHz and
# Q = 241.2 / sqrt(2n / 2.2p) = 8.000. The fundamental of the tanh current,
# (2/pi) integral of Gm Vs tanh(A sin x / Vs) sin x over 0..pi, equals A/R at A = 0.3714 V,
# so the tank takes Ps = A^2 / (2R) = 0.2860 mW (-5.44 dBm).

# the fixture's transient, once for every test that needs it
proc tank {} {
    if {[info exists ::tank]} {
        return $::tank
    }
    set in [open [file join $::here cases leeson_tank.spice] r]
    set deck [read $in]
    close $in
    set folder [errvo::ngspice::prepare [file join $::scratch tank] $deck]
    errvo::ngspice::simulate [list $folder]
    set ::tank [errvo::wrdata::load [file join $folder tank.txt] 3]
}

# Ps = 1/2 Re(V I*) from the fundamentals of v and the current i into the tank over
# the last 20 cycles.
proc delivered {t v i} {
    set window [errvo::wave::cycles $t $v 20]
    set from [dict get $window from]
    set to [dict get $window to]
    set w [expr {2 * acos(-1) * 20 / ($to - $from)}]
    set first [expr {max(0, [lsearch -sorted -real -bisect $t $from])}]
    set last [expr {min([llength $t] - 1, [lsearch -sorted -real -bisect $t $to] + 1)}]
    set times [lrange $t $first $last]
    foreach name {vc vs ic is} {
        set $name {}
    }
    foreach time $times voltage [lrange $v $first $last] current [lrange $i $first $last] {
        lappend vc [expr {$voltage * cos($w * $time)}]
        lappend vs [expr {$voltage * sin($w * $time)}]
        lappend ic [expr {$current * cos($w * $time)}]
        lappend is [expr {$current * sin($w * $time)}]
    }
    set scale [expr {2 / ($to - $from)}]
    foreach name {vc vs ic is} {
        set $name [expr {$scale * [errvo::wave::integral $times [set $name] $from $to]}]
    }
    expr {0.5 * ($vc * $ic + $vs * $is)}
}

# Phase noise at fm from the rising zero crossings of a free-running oscillator. With
# white noise the timing error accumulated over m cycles has the variance kappa m, plus
# a constant from the error of the crossings themselves. The phase is then a random walk
# whose one-sided spectrum is 2 kappa f0^3 / fm^2, so L(fm) = kappa f0^3 / fm^2, which is
# c f0^2 / fm^2 with c = kappa f0 the variance per second. It holds well above the
# Lorentzian corner pi f0^2 c. kappa is the slope of a least-squares line through the
# variance at m = 1 to 8 cycles.
proc phase_noise {t v fm} {
    set rising [errvo::wave::crossings $t $v 0.0]
    set cycles [expr {[llength $rising] - 1}]
    set period [expr {([lindex $rising end] - [lindex $rising 0]) / $cycles}]
    set lags {1 2 3 4 5 6 7 8}
    set variances {}
    foreach m $lags {
        set sum 0.0
        set count 0
        for {set k 0} {$k + $m <= $cycles} {incr k} {
            set error [expr {[lindex $rising $k+$m] - [lindex $rising $k] - $m * $period}]
            set sum [expr {$sum + $error ** 2}]
            incr count
        }
        lappend variances [expr {$sum / $count}]
    }
    set mean_m [expr {[tcl::mathop::+ {*}$lags] / double([llength $lags])}]
    set mean_d [expr {[tcl::mathop::+ {*}$variances] / [llength $variances]}]
    set numerator 0.0
    set denominator 0.0
    foreach m $lags d $variances {
        set numerator [expr {$numerator + ($m - $mean_m) * ($d - $mean_d)}]
        set denominator [expr {$denominator + ($m - $mean_m) ** 2}]
    }
    set kappa [expr {$numerator / $denominator}]
    set f0 [expr {1 / $period}]
    dict create f0 $f0 cycles $cycles corner [expr {acos(-1) * $f0 ** 3 * $kappa}] \
        dbc [expr {10 * log10($kappa * $f0 ** 3 / $fm ** 2)}]
}

# the tool's estimate on the fixture: QL the tank's Q, F 0 dB, no flicker, Ps delivered
proc fixture_estimate {} {
    lassign [tank] t va ia
    set ps [delivered $t $va [lmap current $ia {expr {-$current}}]]
    set result [errvo::leeson::estimate -f0 2.39935e9 -fm 1e6 -ql 8.000 -nf 0 -fc 0 -ps $ps -temp 300.15]
    dict set result ps $ps
}

test leeson-5.1 {the fixture's tank takes the power of the describing function, 0.2860 mW, within 0.1 dB} -constraints ngspice -body {
    set ps [dict get [fixture_estimate] ps]
    set difference [expr {10 * log10($ps / 0.2860e-3)}]
    if {abs($difference) <= 0.1} {
        return "within 0.1 dB"
    }
    format "delivered %.4f mW, hand 0.2860 mW" [expr {$ps * 1e3}]
} -result {within 0.1 dB}

# The textbook's tank noise, 10log[(2kT/Ps)(f0/(2Q fm))^2], by hand at the fixture:
# 2 x 1.380649e-23 x 300.15 / 0.2860m = 2.898e-17 (-165.38 dB) and
# (2.39935G / (2 x 8.000 x 1M))^2 = 149.96^2 (43.52 dB), so -121.86 dBc/Hz.
test leeson-5.2 {on the ideal tank the tool's estimate is the textbook's -121.86 dBc/Hz within 1 dB} -constraints ngspice -body {
    set result [fixture_estimate]
    set estimate [dict get $result leeson_dbc]
    if {abs($estimate - -121.86) <= 1} {
        return "within 1 dB"
    }
    format "estimate %.2f dBc/Hz (calibration %.2f dB, Ps %.4f mW), textbook -121.86 dBc/Hz" $estimate \
        [dict get $result calibration_db] [expr {[dict get $result ps] * 1e3}]
} -result {within 1 dB}

# The transient's noise power is 10^4 times the resistor's (the fixture's scale), so the
# reading drops by 40 dB.
test leeson-5.3 {on the ideal tank the transient's phase noise at 1 MHz is the tool's estimate within 2 dB} -constraints ngspice -body {
    lassign [tank] t va ia vb
    set reading [phase_noise $t $vb 1e6]
    set transient [expr {[dict get $reading dbc] - 40}]
    set estimate [dict get [fixture_estimate] leeson_dbc]
    if {abs($transient - $estimate) <= 2 && [dict get $reading corner] < 0.1e6} {
        return "within 2 dB"
    }
    format "transient %.2f dBc/Hz over %d cycles at %.5f GHz (Lorentzian corner %.0f Hz at the fixture's scale), estimate %.2f dBc/Hz" \
        $transient [dict get $reading cycles] [expr {[dict get $reading f0] / 1e9}] [dict get $reading corner] $estimate
} -result {within 2 dB}

file delete -force $scratch
cleanupTests
