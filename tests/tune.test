package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require errvo::tune
package require errvo::coverage

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-tune-[pid]]
file mkdir $scratch
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]
    && [file exists [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]}]
set schematic [file join $root build netlist osc2g4.spice]
set extracted [file join $root build extract osc2g4.spice]
testConstraint schematic [expr {[file exists $schematic] && [file exists [file join $root build netlist tb_osc2g4.spice]]}]

# whether a netlist exists and holds the common-source cell, whose ports end in outb
proc common_source {file} {
    if {![file exists $file]} {
        return 0
    }
    set in [open $file r]
    set text [read $in]
    close $in
    regexp -line {^\.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb$} $text
}
testConstraint extracted [common_source $extracted]

# bin/errvo with SIGNOFF_* taken out of its environment; gives exit code and output.
proc errvo {args} {
    set command [list env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_CORNER \
        [info nameofexecutable] [file join $::root bin errvo] {*}$args]
    list [Exit [catch {exec {*}$command 2>@1} output options] $options] [Clean $output]
}

proc Exit {caught options} {
    set code [expr {$caught ? [dict get $options -errorcode] : ""}]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    return $caught
}

proc Clean {output} {
    regsub {\n?child process exited abnormally$} $output ""
}

# The tune bench on the cases' ideal cell and small testbench, run in a child
# process with a project root of its own; gives exit code, stdout and stderr.
proc bench {name netlist {jobs 2}} {
    set root [file join $::scratch $name]
    file mkdir [file join $root build netlist] [file join $root run]
    file copy [file join $::cases tb_small.spice] [file join $root build netlist tb_osc2g4.spice]
    set script [file join $root run.tcl]
    set out [open $script w]
    puts $out [list lappend auto_path [file join $::root lib]]
    puts $out {package require errvo::tune}
    puts $out "if {\[catch {[list errvo::tune::main $root {}]} message\]} {puts stderr \$message; exit 1}"
    close $out
    set command [list env SIGNOFF_DIR=[file join $root run] SIGNOFF_HEADER=[file join $::cases header_ideal.spice] \
        SIGNOFF_NETLIST=$netlist SIGNOFF_CORNER=tt ERRVO_JOBS=$jobs [info nameofexecutable] $script \
        2> [file join $root stderr]]
    set code [Exit [catch {exec {*}$command} output options] $options]
    set output [Clean $output]
    set in [open [file join $root stderr] r]
    set errors [read $in]
    close $in
    list $code $output $errors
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

test tune-1.1 {outside signoff the tool says how to run the bench} -body {
    errvo bench tune
} -result {1 {errvo: bench tune runs only under signoff (SIGNOFF_DIR is not set); run it with: signoff sim signoff/osc2g4.toml tune --corner tt --schematic}}

test tune-1.2 {an unknown subcommand fails with usage} -body {
    errvo nosuch
} -match glob -result {2 {usage: errvo size *
       errvo bench tune \[--ikick AMPERES\]
       errvo bench openloop \[--gain-only\]
*       errvo openloop *}}

test tune-1.3 {an unknown bench fails with usage} -body {
    errvo bench nosuch
} -match glob -result {2 {errvo: there is no bench nosuch
usage: errvo size *
       errvo bench tune \[--ikick AMPERES\]
*       errvo openloop *}}

test tune-1.4 {a kick that is not a current fails} -body {
    errvo::tune::main $root {--ikick -1m}
} -returnCodes error -result {--ikick takes a current in amperes, not '-1m'}

set circuit [errvo::bench::circuit [file join $cases header_ideal.spice] [file join $cases cells_ideal.spice] osc2g4]
set testbench [errvo::testbench::parse [file join $cases tb_small.spice] osc2g4 [dict get $circuit ports]]
set deck [errvo::tune::deck $circuit $testbench {supply v1 output out complement outb} 5 1 1.5e-3]

test tune-2.1 {the deck sets code 5 at the upper tune end and the kick} -body {
    regexp -all -inline -line {^\.param .*$} $deck
} -result {{.param vdd=1.2} {.param ratio=2} {.param b0={vdd} b1=0 b2={vdd} vtune={vdd} ikick=1.5e-3}}

test tune-2.2 {each subcircuit is defined once, and osc2g4 is the cell netlist's} -body {
    list [regexp -all -line {^\.subckt osc2g4\M} $deck] [regexp -all -line {^\.subckt coil\M} $deck] \
        [regexp -line {^B1 out outb} $deck] [regexp {L1 out outb 5n} $deck]
} -result {1 1 1 0}

test tune-2.3 {the transient stays within 15000 steps and writes both outputs and the supply current} -body {
    regexp -line {^\.tran (\S+) (\S+) 0 (\S+)$} $deck -> step stop maximum
    list [expr {$stop / $maximum <= 15000}] [expr {$stop >= 50e-9}] [regexp -line {^wrdata tran.dat v\(out\) v\(outb\) i\(v1\)$} $deck]
} -result {1 1 1}

test tune-2.4 {the testbench's own analyses, control block and .end are gone} -body {
    list [regexp -all -line {^\.end$} $deck] [regexp -all -line {^\.control$} $deck] [regexp {plot} $deck]
} -result {1 1 0}

# Made-up results of the 16 runs: code c has ends at 2380 + 15c and 2398 + 15c MHz,
# out swings 0.3 V and outb 0.2 V unless given as {out outb}.
proc results {{swings {}}} {
    set results {}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            set name c${code}_v$end
            lassign [expr {[dict exists $swings $name] ? [dict get $swings $name] : {0.3 0.2}}] swing complement
            if {$complement eq ""} {
                set complement 0.2
            }
            dict set results $name [dict create state steady frequency [expr {(2380 + 15 * $code + 18 * $end) * 1e6}] \
                swing $swing swing_complement $complement current [expr {200e-6 + 1e-6 * $code}]]
        }
    }
    return $results
}

test tune-3.1 {the least swing and the largest current, wherever they lie} -body {
    set first [figures [join [errvo::tune::report [results {c0_v0 0.21 c7_v1 0.25}]] \n]]
    set second [figures [join [errvo::tune::report [results {c0_v0 0.25 c7_v1 0.21}]] \n]]
    list [dict get $first swing_min_mv] [dict get $second swing_min_mv] [dict get $first idd_max_ua] [dict get $first cover_margin_mhz]
} -result {210.00 210.00 207.00 3.000}

test tune-3.2 {a run that does not oscillate prints a swing and no frequency, and its code loses its range} -body {
    set results [results]
    dict set results c3_v0 [dict create state none swing 2e-5 swing_complement 3e-5 current 201e-6 reason {peak swing below the floor}]
    dict set results c3_v1 [dict create state none swing 1e-5 swing_complement 4e-5 current 201e-6 reason {peak swing below the floor}]
    set printed [figures [join [errvo::tune::report $results] \n]]
    list [dict exists $printed f_c3_v0_mhz] [dict get $printed swing_c3_v0_mv] [dict get $printed swing_min_mv] \
        [dict get $printed swing_outb_min_mv] [dict get $printed cover_margin_mhz] [dict size $printed]
} -result {0 0.02 0.01 0.03 -12.000 66}

# 16 runs of out, outb and current, less two frequencies, and the four rows
test tune-3.5 {the swing row reads out, and outb's swing is printed beside it: out the smaller} -body {
    set printed [figures [join [errvo::tune::report [results {c2_v1 {0.22 0.15}}]] \n]]
    list [dict get $printed swing_min_mv] [dict get $printed swing_outb_min_mv] [dict get $printed swing_c2_v1_mv] \
        [dict get $printed swing_outb_c2_v1_mv] [dict get $printed swing_outb_c3_v0_mv]
} -result {220.00 150.00 220.00 150.00 200.00}

test tune-3.6 {the swing row reads out, and outb's swing is printed beside it: outb the smaller} -body {
    set printed [figures [join [errvo::tune::report [results {c2_v1 {0.15 0.22} c5_v0 {0.31 0.12}}]] \n]]
    list [dict get $printed swing_min_mv] [dict get $printed swing_outb_min_mv] [dict get $printed swing_c2_v1_mv] \
        [dict get $printed swing_outb_c2_v1_mv]
} -result {150.00 120.00 150.00 220.00}

# A made-up run folder whose output swings as exp(t/tau) at 2.4 GHz, its complement
# in antiphase at two thirds of it, 2 mA drawn.
proc envelope {tau} {
    set folder [file join [tcltest::temporaryDirectory] envelope[string map {- m . p} $tau]]
    file mkdir $folder
    set lines {}
    for {set i 0} {$i <= 15000} {incr i} {
        set t [expr {$i * 50e-9 / 15000}]
        set v [expr {0.1 * exp($t / $tau) * sin(2 * acos(-1) * 2.4e9 * $t)}]
        lappend lines [format "%.9e %.9e %.9e %.9e %.9e %.9e" $t [expr {1.2 + $v}] $t [expr {1.2 - 2 * $v / 3}] $t -2e-3]
    }
    set channel [open [file join $folder tran.dat] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

test tune-3.3 {a decaying run is no oscillation: its swing is printed, its frequency is not} -body {
    set found [errvo::tune::Measure c6_v0 [envelope -150e-9]]
    set results [results]
    dict set results c6_v0 $found
    set printed [figures [join [errvo::tune::report $results] \n]]
    # the complement's swing over the same cycles is two thirds of the output's
    list [dict get $found state] [dict exists $printed f_c6_v0_mhz] [expr {[dict get $printed swing_c6_v0_mv] < 100}] \
        [format %.1f [dict get $printed idd_c6_v0_ua]] \
        [format %.4f [expr {[dict get $found swing_complement] / [dict get $found swing]}]]
} -cleanup {
    file delete -force {*}[glob -nocomplain -directory [tcltest::temporaryDirectory] envelope*]
} -result {decaying 0 1 2000.0 0.6667}

test tune-3.4 {a growing run decides nothing and fails} -body {
    errvo::tune::Measure c6_v0 [envelope 150e-9]
} -cleanup {
    file delete -force {*}[glob -nocomplain -directory [tcltest::temporaryDirectory] envelope*]
} -returnCodes error -match glob -result {run c6_v0 has not settled: peak swing changed by +*}

# Hand values of the ideal cell. Its 9 nH and 5 Ohm coil floats between out and outb
# and rings with the capacitance across it at f = sqrt(1/(L C) - (R/L)^2) / (2 pi).
# That is 0.1 pF, the series of 0.5 pF at out and 0.75 pF at outb (each with its
# 50 fF load), 0.3 pF, and 10, 20 and 40 fF for the code's bits and 15 fF at the upper
# tune end: 400 fF at code 0, vtune 0, and 485 fF at code 7, upper end. R1's 0.5 mS
# at out raises the series capacitance by Cs (G/(w C))^2 Cg/Cd, with C = 1.25 pF:
# 0.26 fF at 2651.1 MHz and 0.31 fF at 2407.33 MHz, so code 0 at vtune 0 gives
# 2650.25 MHz, the highest frequency, and code 7 at the upper end 2406.55 MHz, the
# lowest. Adjacent codes overlap by f(410 fF + c 10 fF) - f(415 fF + c 10 fF), least
# 12.9 MHz between codes 6 and 7, so the margin is 2400 - 2406.55 = -6.55 MHz. The
# tap ratio n is 0.75 / 1.25 = 0.6. Across the coil the losses are the coil's R C / L,
# largest at code 7 with 0.2694 mS, and R1 referred by n^2, 0.18 mS. The cubic
# source's fundamental is (-0.7 mS + 1.5 mS A^2) A at a peak swing A across the coil,
# which balances both when 1.5 mS A^2 = 0.7 - 0.18 - 0.2694 mS, A = 408.7 mV. The
# least swing is n A = 245.2 mV at out and (1 - n) A = 163.5 mV at outb. The supply
# feeds RL only, 1.2 V / 6 kOhm = 200 uA, since the odd cubic draws no mean current.
# The runs read about 0.7 MHz low, mostly from the time step. The margin's tolerance
# of 1.5 MHz still fails on the next edge, 12.9 MHz, and on half or twice the margin.
test tune-4.1 {the bench on an ideal cell: figures against hand values} -constraints ngspice -body {
    lassign [bench ideal [file join $cases cells_ideal.spice]] code output errors
    set printed [figures $output]
    dict with printed {}
    list $code $errors [dict size $printed] \
        [expr {abs($f_c0_v0_mhz / 2650.25 - 1) < 0.005 ? 1 : $f_c0_v0_mhz}] \
        [expr {abs($swing_min_mv / 245.2 - 1) < 0.01 ? 1 : $swing_min_mv}] \
        [expr {abs($swing_outb_min_mv / 163.5 - 1) < 0.01 ? 1 : $swing_outb_min_mv}] \
        $idd_max_ua \
        [expr {abs($cover_margin_mhz - -6.55) < 1.5 ? 1 : $cover_margin_mhz}]
} -result {0 {} 68 1 1 1 200.00 1}

# 0.3 mS is less than the least loss across the coil, 0.18 + 0.2222 mS at code 0
test tune-4.2 {the bench on a cell that does not oscillate: the rows fail by their figures} -constraints ngspice -body {
    set in [open [file join $cases cells_ideal.spice] r]
    set text [read $in]
    close $in
    set weak [file join $scratch weak.spice]
    set out [open $weak w]
    puts -nonewline $out [string map {-0.7m* -0.3m*} $text]
    close $out
    file copy [file join $cases coil_ideal.lib] [file join $scratch coil_ideal.lib]
    lassign [bench weak $weak] code output errors
    set printed [figures $output]
    list $code [dict size $printed] [dict get $printed cover_margin_mhz] [expr {[dict get $printed swing_min_mv] < 1}] \
        [regexp -all {does not oscillate} $errors]
} -result {0 52 -83.500 1 16}

test tune-4.3 {a cell netlist without osc2g4 fails} -body {
    errvo::bench::circuit [file join $cases header_ideal.spice] [file join $cases coil_ideal.lib] osc2g4
} -returnCodes error -match glob -result {the cell netlist *coil_ideal.lib defines no subcircuit osc2g4}

# a run folder with the given tran.dat, or none
proc folder {name {text {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    if {$text ne ""} {
        set out [open [file join $folder tran.dat] w]
        puts -nonewline $out $text
        close $out
    }
    return $folder
}

test tune-4.4 {a run whose ngspice output is missing fails with a message} -body {
    errvo::tune::Measure c1_v0 [folder missing]
} -returnCodes error -match glob -result {wrdata file */missing/tran.dat is missing}

test tune-4.5 {a garbled ngspice output fails with a message: the first cut's two vectors} -body {
    errvo::tune::Measure c1_v0 [folder two "0 1.2 0 -2e-4\n1e-12 1.2 1e-12 -2e-4\n"]
} -returnCodes error -match glob -result {wrdata file */two/tran.dat line 1 has 4 columns, not 6}

test tune-4.6 {a garbled ngspice output fails with a message: a value that is no number} -body {
    errvo::tune::Measure c1_v0 [folder nan "0 1.2 0 1.1 0 -2e-4\n1e-12 nan 1e-12 1.1 1e-12 -2e-4\n"]
} -returnCodes error -match glob -result {wrdata file */nan/tran.dat line 2 holds 'nan', which is not a finite number}

# the names of every figure that the bench prints where all 16 runs oscillate
proc names {} {
    set names {}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            foreach pattern {f_%s_mhz swing_%s_mv swing_outb_%s_mv idd_%s_ua} {
                lappend names [format $pattern c${code}_v$end]
            }
        }
    }
    lsort [concat $names cover_margin_mhz swing_min_mv swing_outb_min_mv idd_max_ua]
}

proc standalone {netlist name} {
    set saved [array get ::env ERRVO_JOBS]
    set ::env(ERRVO_JOBS) 2
    lassign [errvo bench tune --corner tt --netlist $netlist --dir [file join $::scratch $name]] code output
    unset ::env(ERRVO_JOBS)
    array set ::env $saved
    set printed [figures $output]
    set missing [lmap name [names] {expr {[dict exists $printed $name] ? [continue] : $name}}]
    set extra [lmap name [dict keys $printed] {expr {$name in [names] ? [continue] : $name}}]
    list $code [llength [names]] $missing $extra
}

test tune-5.3 {the bench on the schematic netlist at tt names every figure} -constraints {ngspice schematic} -body {
    standalone $schematic schematic
} -result {0 68 {} {}}

test tune-5.4 {the bench on the extracted netlist at tt names every figure} -constraints {ngspice schematic extracted} -body {
    standalone $extracted extracted
} -result {0 68 {} {}}

test tune-5.1 {ERRVO_JOBS must be a whole number} -setup {
    set env(ERRVO_JOBS) two
} -body {
    errvo::bench::jobs
} -cleanup {
    unset env(ERRVO_JOBS)
} -returnCodes error -result {ERRVO_JOBS must be a whole number of at least 1, not 'two'}

test tune-5.2 {a figure without a finite value is not printed} -body {
    errvo::bench::figure swing_min_mv NaN
} -returnCodes error -result {figure swing_min_mv has no finite value ('NaN')}

cleanupTests
file delete -force $scratch
