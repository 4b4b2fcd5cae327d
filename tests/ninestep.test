package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require errvo::ninestep
package require errvo::leeson

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

# The thesis's worked example, "Design of a 60 GHz VCO Hybrid Microstrip Resonator in a
# 0.13 um SiGe Process", section 5.3.1: Rin 33 Ohm, Rout 69 Ohm, coupling inductors of
# 0.12 nH and a resonator inductor of 20 pH at 61.5 GHz, Q_ind 23 and Q_cap 13.6, an
# amplifier gain of 8.9 dB. The values below were worked out by hand from those inputs.
set omega [expr {2 * acos(-1) * 61.5e9}]

# Step 2. XL = 46.370 Ohm and the resonator's 7.728 Ohm. Rp1 = (33^2 + 46.37^2)/33 =
# 98.15, Rp2 = 100.16, R_total = 49.57; Xp1 = 69.85, Xp2 = 149.04, X_p = 6.648; so
# Q = 7.457. The thesis prints 7.2 and says its value is slightly off.
test ninestep-1.1 {step 2: the lossless loaded Q of the example's inputs is 7.46, not the 7.2 that the thesis prints} -body {
    near [errvo::ninestep::coupled 33 69 [expr {$omega * 0.12e-9}] [expr {$omega * 20e-12}]] 7.457 0.002
} -result ok

# Step 3. 1 / (1/23 + 1/13.6) = 1 / 0.117007 = 8.5464, the thesis's 8.5.
test ninestep-1.2 {step 3: QR of the example is 8.5} -body {
    near [errvo::ninestep::unloaded 23 13.6] 8.5464 0.0005
} -result ok

# Step 4. With the printed 7.2: 1 / (0.117007 + 0.138889) = 3.908, the thesis's 3.9.
# With the 7.457 of its inputs it would be 3.982, which prints as 4.0.
test ninestep-1.3 {step 4: the lossy loaded Q is 3.9 from the printed lossless Q of 7.2} -body {
    list [near [errvo::ninestep::lossy 8.5464 7.2] 3.908 0.001] [near [errvo::ninestep::lossy 8.5464 7.457] 3.982 0.001]
} -result {ok ok}

# Step 5. 20log(8.5464 / (8.5464 - 3.908)) = 20log 1.8425 = 5.31 dB, the thesis's 5.3.
# Its text names the lossless Q, but 20log(8.5464 / (8.5464 - 7.2)) is 16.05 dB.
test ninestep-1.4 {step 5: the insertion loss of 5.3 dB comes from the lossy Q, not the lossless one} -body {
    list [near [errvo::ninestep::insertion 8.5464 3.908] 5.308 0.002] [near [errvo::ninestep::insertion 8.5464 7.2] 16.052 0.002]
} -result {ok ok}

# Step 6. 8.9 - 5.31 = 3.59 dB, the thesis's 3.6.
test ninestep-1.5 {step 6: the gain margin of the example is 3.6 dB} -body {
    near [expr {8.9 - [errvo::ninestep::insertion [errvo::ninestep::unloaded 23 13.6] \
        [errvo::ninestep::lossy [errvo::ninestep::unloaded 23 13.6] 7.2]]}] 3.592 0.002
} -result ok

# Step 9, the thesis's equation without the project's calibration term. With step 7's
# -6.5 dBm (0.22387 mW) the sum is -88.77 dBc/Hz, the thesis's -88.8. The 0.00045 W that
# step 9 prints would give 10log(0.5 x 1.0033 x 6.2167e7 x 2.3 x 1.380649e-23 x 300 /
# 4.5e-4) = -91.80 dBc/Hz.
test ninestep-1.6 {step 9: -88.8 dBc/Hz follows from step 7's -6.5 dBm, not from the printed 0.00045 W} -body {
    set values {}
    foreach ps [list [expr {1e-3 * 10 ** -0.65}] 4.5e-4] {
        set result [errvo::leeson::estimate -f0 61.5e9 -fm 1e6 -ql 3.9 -nf [expr {10 * log10(2.3)}] -fc 3300 -ps $ps -temp 300]
        lappend values [expr {[dict get $result leeson_dbc] - [dict get $result calibration_db]}]
    }
    list [near [lindex $values 0] -88.771 0.005] [near [lindex $values 1] -91.803 0.005]
} -result {ok ok}

# Equation 2.21 solved backwards: 1 / (1/3.90783 - 1/8.54645) = 7.2.
test ninestep-2.1 {the lossless loaded Q from a lossy one and QR undoes step 4} -body {
    near [errvo::ninestep::lossless 8.54645 3.90783] 7.2 0.0005
} -result ok

test ninestep-2.2 {a loaded Q at QR has no lossless Q and no insertion loss, one just below has both} -body {
    list [catch {errvo::ninestep::lossless 8.5 8.5} message] $message \
        [catch {errvo::ninestep::insertion 8.5 8.5} message] $message \
        [near [errvo::ninestep::insertion 8.5 8.4999] 98.59 0.01] [expr {[errvo::ninestep::lossless 8.5 8.4999] > 7e5}]
} -result {1 {a loaded Q of 8.5 at or above the resonator's own 8.5 has no lossless loaded Q} 1 {a loaded Q of 8.5 at or above the resonator's own 8.5 gives no insertion loss} ok 1}

test ninestep-2.3 {a garbled or non-positive input fails with its name} -body {
    list [catch {errvo::ninestep::unloaded 23 abc} message] $message \
        [catch {errvo::ninestep::lossy 0 7.2} message] $message \
        [catch {errvo::ninestep::coupled 33 69 -1 7} message] $message
} -result {1 {qcap takes a finite number above zero, not 'abc'} 1 {qr takes a finite number above zero, not '0'} 1 {xl takes a finite number above zero, not '-1'}}

# The common-source stage by hand: gm 10 mS, gout 1 mS at the drain, n 0.6 of the
# spiral's voltage at the drain, QR 10 and 2 kOhm across the spiral. gout stands across
# the spiral as 1 / (1m x 0.36) = 2777.8 Ohm, so the loop gain is gm (2777.8 || 2000) n
# (1 - n) = 10m x 1162.8 x 0.24 = 2.7907, 8.914 dB. The steps give it as a gain of
# 20log(10m x 0.4 / (1m x 0.6)) = 16.478 dB less an insertion loss of 20log(1 + 2777.8 /
# 2000) = 7.564 dB, with X = 200 Ohm, a lossless Q of 13.889 and a lossy one of 5.814.
# With the taps swapped, n = 0.4, the same elements give 11.213 dB.
test ninestep-3.1 {the steps for the common-source stage agree with the loop gain worked by hand} -body {
    set result [errvo::ninestep::predict 10e-3 1e-3 0.6 10 2000]
    set swapped [errvo::ninestep::predict 10e-3 1e-3 0.4 10 2000]
    list [near [dict get $result gm_db] 8.914 0.001] [near [dict get $result gain_db] 16.478 0.001] \
        [near [dict get $result il_db] 7.564 0.001] [near [dict get $result ql_lossless] 13.889 0.001] \
        [near [dict get $result ql_lossy] 5.814 0.001] [near [dict get $swapped gm_db] 11.213 0.001]
} -result {ok ok ok ok ok ok}

test ninestep-3.2 {a share n outside 0 to 1 or a garbled gm fails} -body {
    list [catch {errvo::ninestep::predict 10e-3 1e-3 1.0 10 2000} message] $message \
        [catch {errvo::ninestep::predict x 1e-3 0.6 10 2000} message] $message
} -result {1 {n takes a share between 0 and 1, not '1.0'} 1 {gm takes a finite number above zero, not 'x'}}

cleanupTests
