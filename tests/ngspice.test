package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require errvo::ngspice
package require errvo::wrdata

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-ngspice-[pid]]
file mkdir $scratch
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]
    && [file exists [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]}]

proc folder {name} {
    file join $::scratch $name
}

set rc {* rc step
V1 in 0 pulse(0 1 1n 10p 10p 50n 100n)
R1 in out 1k
C1 out 0 1p
.tran 10p 10n 0 10p
.control
run
wrdata out.dat v(out)
.endc
.end
}

test ngspice-1.1 {a run folder holds the deck and the kit's start-up file with one thread} -constraints ngspice -body {
    errvo::ngspice::prepare [folder start] $rc
    set in [open [file join [folder start] .spiceinit] r]
    set lines [split [string trim [read $in]] \n]
    close $in
    list [file exists [file join [folder start] deck.sp]] [lindex $lines end]
} -result {1 {set num_threads=1}}

test ngspice-1.2 {an RC step settles to its hand value} -constraints ngspice -body {
    errvo::ngspice::prepare [folder rc] $rc
    errvo::ngspice::simulate [list [folder rc]]
    lassign [errvo::wrdata::load [file join [folder rc] out.dat] 1] time out
    # 9 ns after the step, 9 time constants: 1 - exp(-9)
    expr {abs([lindex $out end] - (1 - exp(-9))) < 1e-3}
} -result 1

test ngspice-1.3 {an ngspice error becomes a Tcl error with the log's line} -constraints ngspice -body {
    errvo::ngspice::prepare [folder error] [string map {{R1 in out 1k} {X1 in out nothere}} $rc]
    errvo::ngspice::simulate [list [folder error]]
} -returnCodes error -match glob -result {ngspice failed in *error: Error: unknown subckt: x1 in out nothere (in line no. 3 *}

test ngspice-1.4 {a deck that writes no data fails} -constraints ngspice -body {
    errvo::ngspice::prepare [folder nodata] [string map {{wrdata out.dat v(out)} {wrdata out.dat v(nonode)}} $rc]
    errvo::ngspice::simulate [list [folder nodata]]
} -returnCodes error -match glob -result {*Error: no such vector nonode*no data in out.dat}

test ngspice-1.5 {runs in parallel end alike, and one failure fails them all} -constraints ngspice -body {
    set folders {}
    foreach name {p1 p2 p3} {
        lappend folders [errvo::ngspice::prepare [folder $name] $rc]
    }
    lappend folders [errvo::ngspice::prepare [folder p4] [string map {{R1 in out 1k} {X1 in out nothere}} $rc]]
    set caught [catch {errvo::ngspice::simulate $folders 3} message]
    set traces [lmap name {p1 p2 p3} {errvo::wrdata::load [file join [folder $name] out.dat] 1}]

    # The 10 ps ramp from 1 ns into RC = 1 ns leaves, after the ramp,
    # v = 1 - 100 (exp(0.01) - 1) exp(-(t - 1 ns)/1 ns) = 1 - 1.00502 exp(-(t - 1 ns)/1 ns), and 0 before 1 ns.
    # ngspice keeps within 5e-5 V of it at 10 ps steps, so 1e-4 V still shows a 0.1 % error in RC.
    set deviations {}
    foreach trace $traces {
        set worst 0.0
        foreach t [lindex $trace 0] v [lindex $trace 1] {
            if {$t <= 1e-9} {
                set worst [expr {max($worst, abs($v))}]
            } elseif {$t >= 1.01e-9} {
                set worst [expr {max($worst, abs($v - (1 - 1.00502 * exp(-($t - 1e-9) / 1e-9))))}]
            }
        }
        lappend deviations [expr {$worst < 1e-4 ? "ok" : $worst}]
    }

    # equal decks on one thread give equal numbers, so the runs must match exactly
    list $caught [regexp -all {ngspice failed in \S*p4:} $message] $deviations \
        [lmap trace [lrange $traces 1 end] {expr {$trace eq [lindex $traces 0]}}]
} -result {1 1 {ok ok ok} {1 1}}

test ngspice-2.1 {an existing run folder is not overwritten} -constraints ngspice -body {
    file mkdir [folder taken]
    errvo::ngspice::prepare [folder taken] $rc
} -returnCodes error -match glob -result {run folder *taken exists already}

test ngspice-2.2 {a folder without a deck fails} -body {
    file mkdir [folder empty]
    errvo::ngspice::simulate [list [folder empty]]
} -returnCodes error -match glob -result {*empty: no deck.sp in the run folder}

test ngspice-2.3 {the number of parallel runs must be a whole number} -body {
    errvo::ngspice::simulate {} 0
} -returnCodes error -result {the number of parallel runs must be a whole number of at least 1, not '0'}

cleanupTests
file delete -force $scratch
