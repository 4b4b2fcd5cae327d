package require Tcl 8.6
package require errvo::bench
package require errvo::netlist
package require errvo::ngspice
package require errvo::openloop
package require errvo::testbench
package require errvo::tune
package require errvo::wave
package require errvo::wrdata
package provide errvo::startup 0.1

namespace eval errvo::startup {
    namespace export main choose envelope t90 held stepped waveform complete report

    # The supply steps from 0 to vdd in rise, and the run takes steps of stop/steps.
    # Each chosen code runs at its tune end of less margin only: a second start-up run
    # per code would double the bench's transients. The envelope is read over windows
    # of one and a half periods of the settled carrier, so that each holds a whole cycle
    # while the start-up frequency lies up to a third below the settled one.
    #
    # A run first goes to early in steps of the same length, and t90 is read there where
    # the run has reached the state that the tune run settles in (see held): an envelope
    # that stays within band of the settled amplitude and moves by less than flat of it,
    # with a bias that moves by less than drift, over the last hold cycles. Otherwise the
    # run is made again to stop. A run that has only passed 90 % on its way may still
    # dip, so the band is narrow. The bias net carries a ripple of some 4 mV at the
    # carrier, which a mean over whole halves of 200 cycles takes out.
    variable settings {
        cell osc2g4
        output out
        bias pbias
        hint {signoff sim signoff/osc2g4.toml startup --corner tt --schematic}
        rise 10e-12
        stop 3e-6
        steps 300000
        early 0.5e-6
        early_steps 50000
        hold 200
        band 0.03
        flat 0.005
        drift 0.5e-3
        codes 2
        fraction 0.9
        window 1.5
    }
}

proc errvo::startup::main {root arguments} {
    variable settings
    if {[llength $arguments]} {
        error "usage: errvo bench startup"
    }
    set signoff [errvo::bench::signoff startup [dict get $settings hint]]
    set jobs [errvo::bench::jobs]
    set folder [dict get $signoff dir]
    set circuit [errvo::bench::circuit [dict get $signoff header] [dict get $signoff netlist] [dict get $settings cell]]
    set testbench [errvo::openloop::Testbench $root $circuit]
    set probes [errvo::tune::Probes $testbench $circuit]

    # open-loop gain margins
    set cases {}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            dict set cases c${code}_v$end [errvo::openloop::Levels $code [expr {$end ? "{vdd}" : 0}]]
        }
    }
    set results [errvo::openloop::Run [file join $folder openloop] $circuit $testbench $cases $jobs "open loop of osc2g4"]
    set margins {}
    dict for {name result} $results {
        dict set margins $name [dict get $result gm_db]
    }
    set chosen [choose $margins [dict get $settings codes]]
    puts stderr "errvo: start-up runs [join $chosen {, }], of least open-loop gain margin"

    # settled runs, and start-up runs to the early stop
    set stepped [stepped $testbench [dict get $probes supply] [dict get $settings rise]]
    set output v([dict get $probes output])
    set bias [Bias $circuit $testbench]
    set folders {}
    foreach name $chosen {
        scan $name c%d_v%d code end
        errvo::ngspice::prepare [file join $folder settle_$name] [errvo::tune::deck $circuit $testbench $probes $code $end \
            [dict get $errvo::tune::settings ikick]]
        errvo::ngspice::prepare [file join $folder start_$name] [errvo::tune::deck $circuit $stepped $probes $code $end 0 \
            [dict create stop [dict get $settings early] steps [dict get $settings early_steps] \
                only [list $output $bias] title "startup bench to the early stop"]]
        lappend folders [file join $folder settle_$name] [file join $folder start_$name]
    }
    errvo::ngspice::simulate $folders $jobs

    set runs {}
    set longer {}
    foreach name $chosen {
        set settled [errvo::tune::Measure $name [file join $folder settle_$name]]
        lassign [waveform [file join $folder start_$name] 2] time voltage level
        complete $time [dict get $settings early] [dict get $settings early_steps]
        set run [dict create gm_db [dict get $margins $name] steps [expr {[llength $time] - 1}] stop [dict get $settings early]]
        if {[dict get $settled state] ne "steady"} {
            puts stderr "errvo: run $name has no settled amplitude, because its tune run does not oscillate\
                ([dict get $settled reason]); its t90 is printed as the full run's [expr {[dict get $settings stop] * 1e6}] us, a lower bound"
            dict set runs $name [dict merge $run [dict create t90 [dict get $settings stop] bound 1]]
            continue
        }
        set amplitude [dict get $settled swing]
        set period [expr {1.0 / [dict get $settled frequency]}]
        set check [held $time $voltage $level $amplitude $period [dict get $settings fraction] [dict get $settings window] \
            [dict get $settings hold] [dict get $settings band] [dict get $settings flat] [dict get $settings drift]]
        if {![dict get $check held]} {
            puts stderr "errvo: run $name [dict get $check reason] at the early stop; it runs again to [expr {[dict get $settings stop] * 1e6}] us"
            dict set runs $name [dict create amplitude $amplitude period $period gm_db [dict get $margins $name]]
            lappend longer $name
            continue
        }
        puts stderr "errvo: run $name [dict get $check reason] at the early stop"
        set found [t90 $time $voltage $amplitude $period [dict get $settings fraction] [dict get $settings window]]
        if {[dict get $found bound]} {
            error "run $name held its level at the early stop, but its envelope ends below it"
        }
        dict set runs $name [dict merge $run $found [dict create amplitude $amplitude]]
    }

    # the full start-up runs of those that did not hold
    set folders {}
    foreach name $longer {
        scan $name c%d_v%d code end
        errvo::ngspice::prepare [file join $folder longer_$name] [errvo::tune::deck $circuit $stepped $probes $code $end 0 \
            [dict create stop [dict get $settings stop] steps [dict get $settings steps] only [list $output] title "startup bench"]]
        lappend folders [file join $folder longer_$name]
    }
    errvo::ngspice::simulate $folders $jobs
    foreach name $longer {
        lassign [waveform [file join $folder longer_$name]] time voltage
        complete $time [dict get $settings stop] [dict get $settings steps]
        set amplitude [dict get $runs $name amplitude]
        set found [t90 $time $voltage $amplitude [dict get $runs $name period] [dict get $settings fraction] [dict get $settings window]]
        if {[dict get $found bound]} {
            puts stderr [format "errvo: run %s stays below %.0f %% of its settled amplitude at the run's end;\
                its t90 is printed as %.3f us, a lower bound" $name [expr {100 * [dict get $settings fraction]}] \
                [expr {[dict get $found t90] * 1e6}]]
        }
        dict set runs $name [dict merge [dict create gm_db [dict get $runs $name gm_db] steps [expr {[llength $time] - 1}] \
            stop [dict get $settings stop]] $found [dict create amplitude $amplitude]]
    }
    puts [join [report $runs] \n]
}

# The vector of the bias net inside the testbench's instance of the cell.
proc errvo::startup::Bias {circuit testbench} {
    variable settings
    set net [dict get $settings bias]
    foreach element [errvo::netlist::elements [dict get $circuit cards] [dict get $settings cell]] {
        if {$net in [dict get $element nodes]} {
            return v([dict get $testbench instance].$net)
        }
    }
    error "the cell has no net $net, the bias that the startup bench reads"
}

# The run names (c<code>_v<end>) of the start-up, from a dict of run name and open-loop
# gain margin in dB: the count codes of least margin, each at its tune end of less
# margin, where ties go to the lower code and to vtune 0.
proc errvo::startup::choose {margins {count 2}} {
    set codes {}
    dict for {name margin} $margins {
        if {![regexp {^c([0-7])_v([01])$} $name -> code end]} {
            error "'$name' is not a run name of a code and tune end"
        }
        if {![string is double -strict $margin] || $margin != $margin || abs($margin) == Inf} {
            error "run $name has no finite gain margin ('$margin')"
        }
        dict set codes $code $end $margin
    }
    set order {}
    dict for {code ends} $codes {
        if {[dict size $ends] != 2} {
            error "code $code needs a gain margin at both tune ends"
        }
        set end [expr {[dict get $ends 1] < [dict get $ends 0] ? 1 : 0}]
        lappend order [list $code $end [dict get $ends $end]]
    }
    if {[llength $order] < $count} {
        error "[llength $order] codes have gain margins, fewer than the $count to run"
    }
    set chosen {}
    foreach run [lrange [lsort -real -index 2 [lsort -integer -index 0 $order]] 0 [expr {$count - 1}]] {
        lappend chosen c[lindex $run 0]_v[lindex $run 1]
    }
    return $chosen
}

# The testbench with its supply source stepping from 0 to vdd in rise at time 0, so
# that the bias and the reference start from zero.
proc errvo::startup::stepped {testbench supply rise} {
    set element [dict get $testbench elements $supply]
    set line "$supply [join [dict get $element nodes]] pulse(0 {vdd} 0 $rise $rise 1 2)"
    set cards {}
    set found 0
    foreach card [dict get $testbench cards] {
        if {[string tolower [lindex [lindex $card 1] 0]] eq $supply} {
            set card [list [lindex $card 0] $line]
            incr found
        }
        lappend cards $card
    }
    if {$found != 1} {
        error "the testbench holds $found cards of the supply source $supply, not one"
    }
    dict set testbench cards $cards
    dict set testbench elements $supply line $line
    return $testbench
}

# The envelope of v, half the difference of its greatest and least sample, over
# windows of length times period that start every half period from the first sample.
# Gives {centres values}; only whole windows count.
proc errvo::startup::envelope {t v period {length 1.5}} {
    if {[llength $t] != [llength $v]} {
        error "the waveform has [llength $t] times and [llength $v] values"
    }
    if {![string is double -strict $period] || $period <= 0 || $period == Inf} {
        error "the period must be a positive time, not '$period'"
    }
    set half [expr {$period / 2.0}]
    set span [expr {round($length * 2)}]
    if {$span < 2 || abs($span - $length * 2) > 1e-9} {
        error "a window must be a whole number of half periods, at least one period, not $length periods"
    }
    set start [lindex $t 0]
    set bins [expr {int(floor(([lindex $t end] - $start) / $half))}]
    if {$bins < $span} {
        error "the waveform is shorter than one window of [format %.4g [expr {$length * $period}]] s"
    }

    # least and greatest sample of each half period
    set bin 0
    set low [lindex $v 0]
    set high $low
    set lows {}
    set highs {}
    foreach now $t value $v {
        set at [expr {int(floor(($now - $start) / $half))}]
        while {$at > $bin && $bin < $bins} {
            lappend lows $low
            lappend highs $high
            incr bin
            set low $value
            set high $value
        }
        if {$bin >= $bins} {
            break
        }
        if {$value < $low} {
            set low $value
        }
        if {$value > $high} {
            set high $value
        }
    }

    set centres {}
    set values {}
    for {set first 0} {$first + $span <= $bins} {incr first} {
        set last [expr {$first + $span - 1}]
        set least [tcl::mathfunc::min {*}[lrange $lows $first $last]]
        set greatest [tcl::mathfunc::max {*}[lrange $highs $first $last]]
        lappend centres [expr {$start + ($first + $span / 2.0) * $half}]
        lappend values [expr {0.5 * ($greatest - $least)}]
    }
    return [list $centres $values]
}

# The time after which the envelope of v stays at or above fraction of the settled
# amplitude, interpolated between the centres of the last window below and the next.
# A dict of t90 and bound, where bound is 1 when the last window lies below and t90
# is then the waveform's end, a lower bound.
proc errvo::startup::t90 {t v settled period {fraction 0.9} {length 1.5}} {
    if {![string is double -strict $settled] || $settled <= 0 || $settled == Inf} {
        error "the settled amplitude must be a positive voltage, not '$settled'"
    }
    lassign [envelope $t $v $period $length] centres values
    set level [expr {$fraction * $settled}]
    set last -1
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $values $index] < $level} {
            set last $index
            break
        }
    }
    if {$last < 0} {
        return [dict create t90 [lindex $t 0] bound 0]
    }
    if {$last == [llength $values] - 1} {
        return [dict create t90 [lindex $t end] bound 1]
    }
    set next [expr {$last + 1}]
    set e0 [lindex $values $last]
    set e1 [lindex $values $next]
    set c0 [lindex $centres $last]
    set c1 [lindex $centres $next]
    return [dict create t90 [expr {$c0 + ($level - $e0) * ($c1 - $c0) / ($e1 - $e0)}] bound 0]
}

# The time and the vectors that a start-up run wrote.
proc errvo::startup::waveform {folder {vectors 1}} {
    return [errvo::wrdata::load [file join $folder tran.dat] $vectors]
}

# Whether a run has reached the settled state: the envelope of v at or above fraction
# of the settled amplitude in every window whose centre lies in the last hold cycles,
# its mean over the second half of them within band of the settled amplitude, the means
# of its two halves within flat of it, and the mean of bias over the first half within
# drift of its mean over the second. A dict of held (1 or 0) and reason.
proc errvo::startup::held {t v bias settled period {fraction 0.9} {length 1.5} {hold 200} {band 0.03} {flat 0.005} {drift 0.5e-3}} {
    if {[llength $bias] != [llength $t]} {
        error "the waveform has [llength $t] times and [llength $bias] values of the bias"
    }
    set end [lindex $t end]
    set from [expr {$end - $hold * $period}]
    if {$from < [lindex $t 0]} {
        error [format "the run of %.4g s is shorter than the %d cycles that it must hold" [expr {$end - [lindex $t 0]}] $hold]
    }
    lassign [envelope $t $v $period $length] centres values
    set level [expr {$fraction * $settled}]
    set middle [expr {($from + $end) / 2.0}]
    set halves {{} {}}
    foreach centre $centres value $values {
        if {$centre < $from} {
            continue
        }
        if {$value < $level} {
            return [dict create held 0 reason [format "has an envelope of %.1f mV at %.4f us, under %.0f %% of the settled %.1f mV" \
                [expr {$value * 1e3}] [expr {$centre * 1e6}] [expr {$fraction * 100}] [expr {$settled * 1e3}]]]
        }
        lset halves [expr {$centre >= $middle}] end+1 $value
    }
    foreach half $halves {
        if {![llength $half]} {
            error "the last $hold cycles hold no whole window of the envelope in one of their halves"
        }
    }
    lassign [lmap half $halves {expr {[tcl::mathop::+ {*}$half] / [llength $half]}}] first second
    if {abs($second / $settled - 1) > $band} {
        return [dict create held 0 reason [format "has an envelope of %.1f mV over its last %d cycles, %.1f %% from the settled %.1f mV" \
            [expr {$second * 1e3}] [expr {$hold / 2}] [expr {100 * ($second / $settled - 1)}] [expr {$settled * 1e3}]]]
    }
    if {abs($second - $first) > $flat * $settled} {
        return [dict create held 0 reason [format "has an envelope that moves by %.2f %% of the settled amplitude between the halves of its last %d cycles" \
            [expr {100 * ($second - $first) / $settled}] $hold]]
    }
    set moved [expr {[errvo::wave::mean $t $bias $middle $end] - [errvo::wave::mean $t $bias $from $middle]}]
    if {abs($moved) > $drift} {
        return [dict create held 0 reason [format "has a bias that moves by %.2f mV between the halves of its last %d cycles" \
            [expr {$moved * 1e3}] $hold]]
    }
    return [dict create held 1 reason [format "holds %.2f %% of its settled amplitude over its last %d cycles, and its bias moves by %.2f mV" \
        [expr {100 * $second / $settled}] $hold [expr {$moved * 1e3}]]]
}

# Fail unless a run reached stop in at least steps steps, so that a run cut short
# cannot pass for one that has no start.
proc errvo::startup::complete {time stop steps} {
    set step [expr {double($stop) / $steps}]
    set end [lindex $time end]
    if {$end < $stop - $step} {
        error [format "the start-up run ends at %.4g s, short of its %.4g s" $end $stop]
    }
    if {[llength $time] - 1 < $steps} {
        error "the start-up run took [expr {[llength $time] - 1}] steps, fewer than its $steps"
    }
}

# The figure lines: per run its open-loop gain margin, settled amplitude, the run's
# stop and time steps, and t90, then t90_max_us, the longest.
proc errvo::startup::report {runs} {
    if {![dict size $runs]} {
        error "the startup bench has no runs to report"
    }
    set lines {}
    set times {}
    dict for {name run} $runs {
        lappend lines [errvo::bench::figure gm_${name}_db [dict get $run gm_db] %.3f]
        if {[dict exists $run amplitude]} {
            lappend lines [errvo::bench::figure settled_${name}_mv [expr {[dict get $run amplitude] * 1e3}] %.2f]
        }
        lappend lines [errvo::bench::figure stop_${name}_us [expr {[dict get $run stop] * 1e6}] %.2f] \
            [errvo::bench::figure steps_${name} [dict get $run steps] %d] \
            [errvo::bench::figure t90_${name}_us [expr {[dict get $run t90] * 1e6}] %.4f]
        lappend times [dict get $run t90]
    }
    lappend lines [errvo::bench::figure t90_max_us [expr {[tcl::mathfunc::max {*}$times] * 1e6}] %.4f]
    return $lines
}
