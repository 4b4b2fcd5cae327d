package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require errvo::startup
package require errvo::testbench

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-startup-[pid]]
file mkdir $scratch
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]
    && [file exists [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]}]

proc write {file text} {
    file mkdir [file dirname $file]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

# A made-up start-up: a carrier of frequency around 0.6 V, sampled every step up to
# stop, whose peak swing at each time is what the command amplitude gives.
proc waveform {frequency step stop amplitude} {
    set pi 3.14159265358979
    set t {}
    set v {}
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set now [expr {$i * $step}]
        lappend t $now
        lappend v [expr {0.6 + [{*}$amplitude $now] * sin(2 * $pi * $frequency * $now)}]
    }
    list $t $v
}

# A start whose swing rises as a logistic of 20 ns and reaches 90 % of 0.3 V at t90.
proc start {t90 now} {
    set tau 20e-9
    expr {0.3 / (1 + exp(-($now - $t90 + $tau * log(9)) / $tau))}
}

# A ring from the supply step: up to 0.3 V at 1 ns, dying with 10 ns after it.
proc ring {now} {
    if {$now < 1e-9} {
        return [expr {0.3 * $now / 1e-9}]
    }
    expr {0.3 * exp(-($now - 1e-9) / 10e-9)}
}

proc ringing {t90 now} {
    expr {[ring $now] + [start $t90 $now]}
}

# 500 MHz in 50 ps steps to 3 us: 40 samples a cycle
proc t90 {amplitude {settled 0.3}} {
    lassign [waveform 500e6 50e-12 3e-6 $amplitude] t v
    errvo::startup::t90 $t $v $settled 2e-9
}

test startup-1.1 {a ring above 90 % that dies before the real start at 1.5 us gives 1.5 us, not 1 ns} -body {
    set found [t90 {ringing 1.5e-6}]
    list [near [dict get $found t90] 1.5e-6 2e-9] [dict get $found bound]
} -result {ok 0}

test startup-1.2 {the ring alone rises above 90 % within its first 5 ns} -body {
    lassign [waveform 500e6 50e-12 40e-9 ring] t v
    lassign [errvo::startup::envelope $t $v 2e-9] centres values
    set index [lsearch -exact $values [tcl::mathfunc::max {*}$values]]
    list [expr {[lindex $values $index] > 0.27}] [expr {[lindex $centres $index] < 5e-9}]
} -result {1 1}

test startup-1.3 {a start at 2.01 us lies past the 2 us limit and one at 1.99 us before it} -body {
    set late [dict get [t90 {start 2.01e-6}] t90]
    set early [dict get [t90 {start 1.99e-6}] t90]
    list [near $late 2.01e-6 2e-9] [expr {$late > 2e-6}] [near $early 1.99e-6 2e-9] [expr {$early < 2e-6}]
} -result {ok 1 ok 1}

test startup-1.4 {a run that never starts gives its end, 3 us, as a lower bound} -body {
    set found [t90 {apply {{now} {expr {0.01}}}}]
    list [expr {[dict get $found t90] == 3e-6}] [dict get $found bound]
} -result {1 1}

test startup-1.5 {a settled amplitude above the run's own gives a bound, since 90 % of it is never held} -body {
    dict get [t90 {start 0.5e-6} 0.34] bound
} -result 1

test startup-1.6 {a missing or non-positive settled amplitude fails} -body {
    lassign [waveform 500e6 50e-12 40e-9 ring] t v
    list [catch {errvo::startup::t90 $t $v {} 2e-9} message] $message \
        [catch {errvo::startup::t90 $t $v 0 2e-9} message] $message
} -result {1 {the settled amplitude must be a positive voltage, not ''} 1 {the settled amplitude must be a positive voltage, not '0'}}

test startup-2.1 {the envelope of a steady carrier is its peak swing, at the hand value} -body {
    lassign [waveform 500e6 50e-12 100e-9 {apply {{now} {expr {0.25}}}}] t v
    lassign [errvo::startup::envelope $t $v 2e-9] centres values
    list [llength $centres] [near [tcl::mathfunc::min {*}$values] 0.25 0.001] \
        [near [tcl::mathfunc::max {*}$values] 0.25 1e-9] [near [lindex $centres 0] 1.5e-9 1e-15]
} -result {98 ok ok ok}

test startup-2.2 {a waveform shorter than a window, unequal lists and a bad period or window fail} -body {
    lassign [waveform 500e6 50e-12 2e-9 ring] t v
    set results {}
    foreach arguments [list [list $t $v 2e-9] [list $t [lrange $v 1 end] 2e-9] [list $t $v 0] [list $t $v x] \
            [list $t $v 1e-9 0.75] [list $t $v 1e-9 0.5]] {
        lappend results [catch {errvo::startup::envelope {*}$arguments} message] $message
    }
    set results
} -result {1 {the waveform is shorter than one window of 3e-09 s} 1 {the waveform has 41 times and 40 values} 1 {the period must be a positive time, not '0'} 1 {the period must be a positive time, not 'x'} 1 {a window must be a whole number of half periods, at least one period, not 0.75 periods} 1 {a window must be a whole number of half periods, at least one period, not 0.5 periods}}

# The early stop: a made-up carrier of 500 MHz to 0.5 us, held over its last 50 cycles
# (100 ns), with a bias that moves by slope volts a second.
proc early {amplitude {slope 0} {stop 0.5e-6}} {
    lassign [waveform 500e6 50e-12 $stop $amplitude] t v
    set bias [lmap now $t {expr {0.6 + $slope * $now}}]
    list $t $v $bias
}

# A dip to 70 % of the swing at 0.46 us, which lies under 90 % where exp(-x^2) > 1/3,
# so up to x = 1.048, 0.4652 us. The 3 us run's t90 then lies there, up to 1.5 ns earlier
# where a window of 1.5 cycles reaches past the dip.
proc dip {now} {
    set x [expr {($now - 0.46e-6) / 5e-9}]
    expr {[start 0.2e-6 $now] * (abs($x) > 6 ? 1 : 1 - 0.3 * exp(-$x * $x))}
}

test startup-9.1 {a start held to the early stop gives the t90 of the same start run to 3 us} -body {
    lassign [early {start 0.2e-6}] t v bias
    set check [errvo::startup::held $t $v $bias 0.3 2e-9 0.9 1.5 50 0.03 0.005 0.5e-3]
    set early [errvo::startup::t90 $t $v 0.3 2e-9]
    set full [t90 {start 0.2e-6}]
    list [dict get $check held] [dict get $early bound] [near [dict get $early t90] 0.2e-6 2e-9] \
        [expr {[dict get $early t90] == [dict get $full t90]}]
} -result {1 0 ok 1}

test startup-9.2 {an envelope that dips under 90 % within the held cycles makes the bench run on} -body {
    lassign [early dip] t v bias
    set check [errvo::startup::held $t $v $bias 0.3 2e-9 0.9 1.5 50 0.03 0.005 0.5e-3]
    set late [dict get [errvo::startup::t90 {*}[lrange [waveform 500e6 50e-12 3e-6 dip] 0 1] 0.3 2e-9] t90]
    list [dict get $check held] [regexp {at 0\.45\d\d us} [dict get $check reason]] [near $late 0.4645e-6 1.5e-9]
} -result {0 1 ok}

# 50 cycles of 2 ns put the halves' means 50 ns apart, so a bias that moves by
# 9,800 V/s moves them by 0.49 mV and one of 10,200 V/s by 0.51 mV.
test startup-9.3 {a bias that moves just under or just over 0.5 mV between the halves, either way} -body {
    set results {}
    foreach slope {9800 10200 -9800 -10200} {
        lassign [early {start 0.2e-6} $slope] t v bias
        lappend results [dict get [errvo::startup::held $t $v $bias 0.3 2e-9 0.9 1.5 50 0.03 0.005 0.5e-3] held]
    }
    set results
} -result {1 0 1 0}

test startup-9.4 {a run shorter than its held cycles and a bias of another length fail} -body {
    lassign [early {start 0.2e-6} 0 0.08e-6] t v bias
    lassign [early {start 0.2e-6}] t2 v2 bias2
    list [catch {errvo::startup::held $t $v $bias 0.3 2e-9 0.9 1.5 50 0.5e-3} message] $message \
        [catch {errvo::startup::held $t2 $v2 [lrange $bias2 1 end] 0.3 2e-9 0.9 1.5 50 0.5e-3} message] $message
} -result {1 {the run of 8e-08 s is shorter than the 50 cycles that it must hold} 1 {the waveform has 10001 times and 10000 values of the bias}}

# A start that settles by 0.3 us and then falls by slope of the settled swing a second
# from 0.4 us, scaled by scale.
proc sinking {slope scale now} {
    expr {$scale * [start 0.2e-6 $now] * ($now < 0.4e-6 ? 1 : 1 - $slope * ($now - 0.4e-6))}
}

# Falling by 20 % a microsecond, the swing is still 98 % at 0.5 us but under 90 % from
# 0.9 us. The means of the halves of the last 50 cycles lie 49 ns apart, since only
# whole windows count, so they differ by 0.98 % of the swing.
test startup-9.5 {a swing that still falls at the early stop and dips under 90 % after it makes the bench run on} -body {
    lassign [early {sinking 0.2e6 1}] t v bias
    set check [errvo::startup::held $t $v $bias 0.3 2e-9 0.9 1.5 50 0.03 0.005 0.5e-3]
    set full [errvo::startup::t90 {*}[lrange [waveform 500e6 50e-12 3e-6 {sinking 0.2e6 1}] 0 1] 0.3 2e-9]
    list [dict get $check held] [regexp {moves by -0\.98 % of the settled amplitude} [dict get $check reason]] [dict get $full bound]
} -result {0 1 1}

# 90,000 and 110,000 per second move the halves' means by 0.44 and 0.54 % of the swing
test startup-9.6 {a swing that moves by a little under or over 0.5 % between the halves, either way} -body {
    set results {}
    foreach slope {0.09e6 0.11e6 -0.09e6 -0.11e6} {
        lassign [early [list sinking $slope 1]] t v bias
        lappend results [dict get [errvo::startup::held $t $v $bias 0.3 2e-9 0.9 1.5 50 0.03 0.005 0.5e-3] held]
    }
    set results
} -result {1 0 1 0}

test startup-9.7 {a steady swing just within or just beyond 3 % of the tune run's, below or above it} -body {
    set results {}
    foreach scale {0.971 0.969 1.029 1.031} {
        lassign [early [list sinking 0 $scale]] t v bias
        lappend results [dict get [errvo::startup::held $t $v $bias 0.3 2e-9 0.9 1.5 50 0.03 0.005 0.5e-3] held]
    }
    set results
} -result {1 0 1 0}

# margins of the sixteen runs, the least two codes given last or first
proc margins {args} {
    set result {}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            dict set result c${code}_v$end [expr {5.0 + 0.1 * $code + 0.2 * $end}]
        }
    }
    dict merge $result $args
}

test startup-3.1 {the two codes of least margin, each at its tune end of less margin} -body {
    errvo::startup::choose [margins c6_v0 3.4 c6_v1 3.5 c7_v0 3.3 c7_v1 3.45]
} -result {c7_v0 c6_v0}

test startup-3.2 {the choice does not follow the order in which the margins come} -body {
    set forward [margins c2_v1 3.0 c5_v0 3.1]
    set backward {}
    foreach name [lreverse [dict keys $forward]] {
        dict set backward $name [dict get $forward $name]
    }
    list [errvo::startup::choose $forward] [errvo::startup::choose $backward]
} -result {{c2_v1 c5_v0} {c2_v1 c5_v0}}

test startup-3.3 {two codes given with their margins swapped swap places} -body {
    list [errvo::startup::choose [margins c1_v0 3.0 c4_v0 3.2]] [errvo::startup::choose [margins c1_v0 3.2 c4_v0 3.0]]
} -result {{c1_v0 c4_v0} {c4_v0 c1_v0}}

test startup-3.4 {the tune end of less margin is taken, either way round} -body {
    list [errvo::startup::choose [margins c3_v0 3.0 c3_v1 2.99 c5_v0 3.1 c5_v1 3.11]] \
        [errvo::startup::choose [margins c3_v0 2.99 c3_v1 3.0 c5_v0 3.11 c5_v1 3.1]]
} -result {{c3_v1 c5_v0} {c3_v0 c5_v1}}

test startup-3.5 {codes and tune ends of equal margin go in code order at vtune 0} -body {
    set equal {}
    for {set code 7} {$code >= 0} {incr code -1} {
        dict set equal c${code}_v1 4.0
        dict set equal c${code}_v0 4.0
    }
    errvo::startup::choose $equal
} -result {c0_v0 c1_v0}

test startup-3.6 {a margin that is not a number, a code with one end and a bad name fail} -body {
    list [catch {errvo::startup::choose [margins c3_v0 nan]} message] $message \
        [catch {errvo::startup::choose [dict remove [margins] c2_v1]} message] $message \
        [catch {errvo::startup::choose [margins c8_v0 1.0]} message] $message \
        [catch {errvo::startup::choose {c0_v0 1 c0_v1 2}} message] $message
} -result {1 {run c3_v0 has no finite gain margin ('nan')} 1 {code 2 needs a gain margin at both tune ends} 1 {'c8_v0' is not a run name of a code and tune end} 1 {1 codes have gain margins, fewer than the 2 to run}}

test startup-4.1 {t90_max_us is the longest run's, whichever order the runs come in} -body {
    set short {gm_db 3.3 steps 50000 stop 0.5e-6 t90 0.2e-6 bound 0 amplitude 0.22}
    set long {gm_db 3.5 steps 300010 stop 3e-6 t90 1.2e-6 bound 0 amplitude 0.23}
    list [lindex [errvo::startup::report [dict create c7_v0 $short c6_v0 $long]] end] \
        [lindex [errvo::startup::report [dict create c6_v0 $long c7_v0 $short]] end]
} -result {{t90_max_us = 1.2000} {t90_max_us = 1.2000}}

test startup-4.2 {a run without a settled amplitude prints its bound and no amplitude} -body {
    errvo::startup::report [dict create c7_v0 {gm_db -1.5 steps 50000 stop 0.5e-6 t90 3e-6 bound 1}]
} -result {{gm_c7_v0_db = -1.500} {stop_c7_v0_us = 0.50} {steps_c7_v0 = 50000} {t90_c7_v0_us = 3.0000} {t90_max_us = 3.0000}}

test startup-5.1 {the supply source steps from 0 to vdd and every other card stays} -body {
    set testbench [errvo::testbench::parse [file join $cases tb_small.spice] osc2g4 {vdd vss b0 b1 b2 vtune out outb}]
    set stepped [errvo::startup::stepped $testbench v1 10e-12]
    set changed {}
    foreach old [dict get $testbench cards] new [dict get $stepped cards] {
        if {$old ne $new} {
            lappend changed [lindex $new 1]
        }
    }
    list [llength [dict get $stepped cards]] [expr {[llength [dict get $testbench cards]]}] $changed
} -result {11 11 {{v1 vdd 0 pulse(0 {vdd} 0 10e-12 10e-12 1 2)}}}

test startup-5.2 {a source that the testbench lacks fails} -body {
    set testbench [errvo::testbench::parse [file join $cases tb_small.spice] osc2g4 {vdd vss b0 b1 b2 vtune out outb}]
    dict set testbench elements vmissing {kind v nodes {vdd 0}}
    errvo::startup::stepped $testbench vmissing 10e-12
} -returnCodes error -result {the testbench holds 0 cards of the supply source vmissing, not one}

test startup-6.1 {a garbled, missing or two-vector output file fails} -body {
    write [file join $scratch garbled tran.dat] " 0.0 0.6\n 1e-11 0.6x\n"
    write [file join $scratch wide tran.dat] " 0.0 0.6 0.0 0.5\n 1e-11 0.61 1e-11 0.5\n"
    set results {}
    foreach name {garbled missing wide} {
        lappend results [catch {errvo::startup::waveform [file join $scratch $name]} message] \
            [string map [list [file join $scratch $name tran.dat] FILE] $message]
    }
    set results
} -result {1 {wrdata file FILE line 2 holds '0.6x', which is not a finite number} 1 {wrdata file FILE is missing} 1 {wrdata file FILE line 1 has 4 columns, not 2}}

test startup-6.2 {a start-up run cut short, or run in too few steps, fails} -body {
    set full {}
    for {set i 0} {$i <= 300} {incr i} {
        lappend full [expr {$i * 1e-8}]
    }
    list [catch {errvo::startup::complete $full 3e-6 300} message] $message \
        [catch {errvo::startup::complete [lrange $full 0 150] 3e-6 300} message] $message \
        [catch {errvo::startup::complete [lrange $full 0 end-2] 3e-6 300} message] $message \
        [catch {errvo::startup::complete [concat [lrange $full 0 149] [lrange $full 151 end]] 3e-6 300} message] $message
} -result {0 {} 1 {the start-up run ends at 1.5e-06 s, short of its 3e-06 s} 1 {the start-up run ends at 2.98e-06 s, short of its 3e-06 s} 1 {the start-up run took 299 steps, fewer than its 300}}

proc Exit {caught options} {
    set code [expr {$caught ? [dict get $options -errorcode] : ""}]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    return $caught
}

# The startup bench on a cell and the small testbench, run in a child process with a
# project root of its own; gives exit code, stdout and stderr.
proc bench {name netlist} {
    set root [file join $::scratch $name]
    file mkdir [file join $root build netlist] [file join $root run]
    file copy [file join $::cases tb_small.spice] [file join $root build netlist tb_osc2g4.spice]
    set script [file join $root run.tcl]
    write $script [join [list [list lappend auto_path [file join $::root lib]] {package require errvo::startup} \
        "if {\[catch {[list errvo::startup::main $root {}]} message\]} {puts stderr \$message; exit 1}"] \n]\n
    set command [list env SIGNOFF_DIR=[file join $root run] SIGNOFF_HEADER=[file join $::cases header_ideal.spice] \
        SIGNOFF_NETLIST=$netlist SIGNOFF_CORNER=tt ERRVO_JOBS=2 [info nameofexecutable] $script \
        2> [file join $root stderr]]
    set code [Exit [catch {exec {*}$command} output options] $options]
    set in [open [file join $root stderr] r]
    set errors [read $in]
    close $in
    list $code [regsub {\n?child process exited abnormally$} $output ""] $errors
}

proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            error "not a figure line: '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# the bench on the ideal cell, run once for the tests that read it
proc ideal {} {
    if {![info exists ::ideal]} {
        set ::ideal [bench ideal [file join $::cases startup_ideal.spice]]
    }
    return $::ideal
}

test startup-7.1 {the bench on the ideal cell runs codes 7 and 6 at vtune 1.2 V, the most loaded} -constraints ngspice -body {
    lassign [ideal] code output errors
    set found [figures $output]
    list $code [lsort [dict keys $found]] [lindex [split $errors \n] 0] \
        [expr {[dict get $found gm_c7_v1_db] < [dict get $found gm_c6_v1_db]}] \
        [expr {[dict get $found settled_c7_v1_mv] < [dict get $found settled_c6_v1_mv]}]
} -result {0 {gm_c6_v1_db gm_c7_v1_db settled_c6_v1_mv settled_c7_v1_mv steps_c6_v1 steps_c7_v1 stop_c6_v1_us stop_c7_v1_us t90_c6_v1_us t90_c7_v1_us t90_max_us} {errvo: start-up runs c7_v1, c6_v1, of least open-loop gain margin} 1 1}

# The ideal cell's bias charges with 100 ns, so at 0.5 us it still rises by about
# 1.2 V / 100 ns * exp(-4.6) * 42 ns = 5 mV between the halves of the last 200 cycles.
test startup-7.4 {a bias still moving at the early stop makes the bench run on to 3 us} -constraints ngspice -body {
    lassign [ideal] code output errors
    set found [figures $output]
    list [dict get $found stop_c7_v1_us] [expr {[dict get $found steps_c7_v1] >= 300000}] \
        [regexp -all {has a bias that moves by [4-6]\.\d\d mV between the halves of its last 200 cycles at the early stop; it runs again to 3.0 us} $errors]
} -result {3.00 1 2}

# With RR at 10 kOhm the bias settles with 10 ns. The early deck run again to 3 us in
# steps of the same length must give the same t90.
test startup-7.5 {a run that holds stops at 0.5 us with the t90 of the same run to 3 us} -constraints ngspice -body {
    set in [open [file join $cases startup_ideal.spice] r]
    set text [read $in]
    close $in
    if {![regsub {RR vdd pbias 100k} $text {RR vdd pbias 10k} text]} {
        error "the ideal cell's reference has changed"
    }
    write [file join $scratch fast.spice] $text
    lassign [bench fast [file join $scratch fast.spice]] code output errors
    set found [figures $output]
    set run [file join $scratch fast run start_c7_v1]
    set long [file join $scratch long]
    file mkdir $long
    file copy [file join $run .spiceinit] $long
    set in [open [file join $run deck.sp] r]
    set deck [read $in]
    close $in
    if {![regexp -line {^\.tran (\S+) (\S+) 0 \1$} $deck line step stop] || $stop != 0.5e-6} {
        error "the early deck has no transient to 0.5 us"
    }
    set deck [string map [list $line ".tran $step 3e-6 0 $step"] $deck]
    write [file join $long deck.sp] $deck
    exec env -C $long SPICE_USERINIT_DIR=$long ngspice -b deck.sp > [file join $long run.log] 2>@1
    lassign [errvo::startup::waveform $long 2] time voltage
    set settled [errvo::tune::Measure c7_v1 [file join $scratch fast run settle_c7_v1]]
    set again [errvo::startup::t90 $time $voltage [dict get $settled swing] [expr {1.0 / [dict get $settled frequency]}]]
    set early [dict get $found t90_c7_v1_us]
    list $code [dict get $found stop_c7_v1_us] [expr {[dict get $found steps_c7_v1] >= 50000}] [expr {[llength $time] > 300000}] \
        [regexp -all {holds [0-9.]+ % of its settled amplitude over its last 200 cycles} $errors] \
        [expr {[format %.4f [expr {[dict get $again t90] * 1e6}]] eq $early && $early > 0.01}]
} -result {0 0.50 1 1 2 1}

# The same start-up deck run again, with ngspice's own meas in place of wrdata: the
# first time out rises through its settled mean plus 90 % of its settled swing, both
# read over the run's last 100 ns. 1 % tells a level of 87 % from one of 90 %.
test startup-7.2 {t90 agrees within 1 % with ngspice's own reading of the same transient} -constraints ngspice -body {
    ideal
    set run [file join $scratch ideal run longer_c7_v1]
    set second [file join $scratch second]
    file mkdir $second
    file copy [file join $run .spiceinit] $second
    set in [open [file join $run deck.sp] r]
    set deck [read $in]
    close $in
    set measures [join {
        {meas tran high max v(out) from=2.9u to=3u}
        {meas tran low min v(out) from=2.9u to=3u}
        {let level = (high + low) / 2 + 0.9 * (high - low) / 2}
        {meas tran second when v(out)=$&level rise=1}
    } \n]
    if {![regsub -line {^wrdata tran.dat .*$} $deck [string map {& \\&} $measures] deck]} {
        error "the start-up deck writes no tran.dat"
    }
    write [file join $second deck.sp] $deck
    set log [exec env -C $second SPICE_USERINIT_DIR=$second ngspice -b deck.sp 2>@1]
    if {![regexp -line {^second\s+=\s+(\S+)} $log -> reading]} {
        error "ngspice gave no reading: $log"
    }
    set t90 [expr {[dict get [figures [lindex [ideal] 1]] t90_c7_v1_us] * 1e-6}]
    list [expr {abs($t90 / $reading - 1) < 0.01}] [expr {$reading > 50e-9}]
} -result {1 1}

test startup-7.3 {a loop too weak to start prints 3 us as a bound and exits zero} -constraints ngspice -body {
    set in [open [file join $cases startup_ideal.spice] r]
    set text [read $in]
    close $in
    if {![regsub {tanh\(8.33 } $text {tanh(0.833 } text]} {
        error "the ideal cell's transconductor has changed"
    }
    write [file join $scratch weak.spice] $text
    lassign [bench weak [file join $scratch weak.spice]] code output errors
    set found [figures $output]
    list $code [dict get $found t90_max_us] [regexp {has no settled amplitude.*a lower bound} $errors]
} -result {0 3.0000 1}

test startup-8.1 {a limits file that names the kit nokit is refused} -body {
    set other [file join $scratch nokit]
    file mkdir [file join $other bin] [file join $other signoff]
    file copy [file join $root bin errvo] [file join $other bin errvo]
    file link -symbolic [file join $other lib] [file join $root lib]
    write [file join $other signoff osc2g4.limits.toml] "kit = \"nokit\"\n\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"
    set command [list env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_CORNER [info nameofexecutable] \
        [file join $other bin errvo] bench startup --corner tt --netlist [file join $cases startup_ideal.spice] \
        --dir [file join $other run]]
    list [Exit [catch {exec {*}$command 2>@1} output options] $options] [regsub {\n?child process exited abnormally$} $output ""]
} -result {1 {errvo: errvo works with the ihp-sg13g2 kit only, not with 'nokit'}}

file delete -force $scratch
cleanupTests
