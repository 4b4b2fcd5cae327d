package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require errvo::openloop

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-openloop-[pid]]
file mkdir $scratch
set schematic [file join $root build netlist osc2g4.spice]
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]
    && [file exists [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]}]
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
set pi [expr {acos(-1)}]

proc write {name text} {
    set file [file join $::scratch $name]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
    return $file
}

proc Exit {caught options} {
    set code [expr {$caught ? [dict get $options -errorcode] : ""}]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    return $caught
}

# bin/errvo with SIGNOFF_* taken out of its environment; gives exit code and output.
proc errvo {args} {
    set command [list env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_CORNER \
        [info nameofexecutable] [file join $::root bin errvo] {*}$args]
    set code [Exit [catch {exec {*}$command 2>@1} output options] $options]
    list $code [regsub {\n?child process exited abnormally$} $output ""]
}

# The openloop bench in a child process with a project root of its own, on a cell
# netlist and header; gives exit code, stdout and stderr.
proc bench {name testbench header netlist} {
    set root [file join $::scratch $name]
    file mkdir [file join $root build netlist] [file join $root run]
    file copy $testbench [file join $root build netlist tb_osc2g4.spice]
    set command [list env SIGNOFF_DIR=[file join $root run] SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_CORNER=tt ERRVO_JOBS=2 [info nameofexecutable] [file join $::root bin errvo] bench openloop \
        2> [file join $root stderr]]
    set code [Exit [catch {exec {*}$command} output options] $options]
    set in [open [file join $root stderr] r]
    set errors [read $in]
    close $in
    list $code [regsub {\n?child process exited abnormally$} $output ""] $errors
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$} $line -> name value]} {
            error "not a figure line: '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# The tt header with the kit's models and the spiral, for runs on the schematic.
proc header {} {
    set limits [errvo::config::load [file join $::root signoff osc2g4.limits.toml]]
    write header_tt.spice [errvo::config::header [errvo::config::corner $limits tt] [list [file join $::root spice spiral.lib]]]
}

# An ideal VCCS of gm from port 1 into a parallel RLC at port 2, port 1 an input
# conductance g and capacitance cin: as S at 50 Ohm over count points from low to high (Hz).
proc ideal {g low high count {cin 0}} {
    lassign {1e3 10e-9 0.4e-12 2e-3} r l c gm
    set frequencies {}
    set matrices {}
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {$low + ($high - $low) * $i / ($count - 1.0)}]
        set w [expr {2 * $::pi * $f}]
        set y [list [list $g [expr {$w * $cin}]] {0 0} [list [expr {-$gm}] 0] [list [expr {1 / $r}] [expr {$w * $c - 1 / ($w * $l)}]]]
        lappend frequencies $f
        lappend matrices [errvo::twoport::y2s $y 50]
    }
    dict create frequency $frequencies s $matrices
}

test openloop-1.1 {the figures of an ideal loop: G's crossing, S21 matched at the input resistance} -body {
    set wide [ideal 0.01 0.5e9 10e9 1901]
    set found [errvo::openloop::measure [errvo::openloop::locate $wide] $wide [ideal 0.01 2.2e9 2.8e9 601] 50]
    # f0 = 1/(2 pi sqrt(10 nH 0.4 pF)) = 2.51646 GHz and w0 L = 158.114 Ohm.
    # G = gm/(g + 1/R) = 2e-3/0.011 = 0.18182 or -14.8073 dB, z0 = |Z11| = 1/g = 100 Ohm, and
    # QL = (R || 1/g)/(w0 L) = 90.909/158.114 = 0.57496. At z0 = 100 Ohm S11 is 0, so
    # S21 = 2 gm z0/((1 + z0 g)(1 + z0/R)) = 0.4/2.2 = -14.8073 dB and the mismatch error is 0.
    list [near [expr {[dict get $found f0] / 1e9}] 2.51646 1e-5] [near [dict get $found gm_db] -14.8073 1e-3] \
        [near [dict get $found z0] 100.0 1e-6] [near [dict get $found s21_gm_db] -14.8073 1e-3] \
        [near [dict get $found me_db] 0.0 1e-9] [near [dict get $found ql] 0.57496 5e-4]
} -result {ok ok ok ok ok ok}

foreach {case resistance expected} {1 9.99 10.0 2 10.01 10.01 3 9990 9990.0 4 10010 10000.0} {
    test openloop-1.[expr {$case + 1}] "the reference impedance is |Zin| clipped to 10 Ohm to 10 kOhm: $resistance Ohm" -body {
        set f0 [expr {1 / (2 * $pi * sqrt(10e-9 * 0.4e-12))}]
        set g [expr {1.0 / $resistance}]
        set wide [ideal $g 0.5e9 10e9 1901]
        set found [errvo::openloop::measure [errvo::openloop::locate $wide] $wide [ideal $g [expr {0.9 * $f0}] [expr {1.1 * $f0}] 401] 50]
        format %.2f [dict get $found z0]
    } -result [format %.2f $expected]
}

# A gate's input admittance of 1 mS and 100 fF. Y11 is part of G's denominator, so the
# 100 fF joins the 0.4 pF and f0 = 1/(2 pi sqrt(10 nH 0.5 pF)) = 2.25079 GHz. There
# w C = 1.41421 mS, so |Y11| = sqrt(1 + 2) mS = 1.73205 mS and |Z11| = 577.35 Ohm, where
# the input resistance Re(Z11) = g/|Y11|^2 = 333.33 Ohm would be the wrong reference.
test openloop-1.6 {the reference impedance is the magnitude of the input impedance, not its real part} -body {
    set wide [ideal 1e-3 0.5e9 10e9 1901 100e-15]
    set found [errvo::openloop::measure [errvo::openloop::locate $wide] $wide [ideal 1e-3 2.2e9 2.8e9 601 100e-15] 50]
    list [format %.2f [dict get $found z0]] [format %.2f [dict get $found zin]]
} -result {577.35 577.35}

# made-up results of the 16 runs, gain margin 2 + 0.1 code + 0.05 end dB and Leeson
# estimate -100 + 0.2 code + 0.1 end dBc/Hz, where margins and estimates give none
proc results {{margins {}} {estimates {}}} {
    set results {}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            set name c${code}_v$end
            set gm [expr {[dict exists $margins $name] ? [dict get $margins $name] : 2 + 0.1 * $code + 0.05 * $end}]
            set leeson [expr {[dict exists $estimates $name] ? [dict get $estimates $name] : -100 + 0.2 * $code + 0.1 * $end}]
            dict set results $name [dict create state ok gm_db $gm f0 [expr {2.4e9 + 1e7 * $code}] s21_gm_db 1.5 me_db 0.2 \
                dphi_dw -3e-10 ql 2.3 k 4.2 b1 0.7 d 0.21 z0 108.0 nf_db 8.5 fc 2.5e6 ps 80e-6 leeson_dbc $leeson]
        }
    }
    return $results
}

test openloop-2.1 {the least gain margin, wherever it lies} -body {
    set first [figures [join [errvo::openloop::report [results {c0_v0 1.2 c7_v1 1.4}]] \n]]
    set second [figures [join [errvo::openloop::report [results {c0_v0 1.4 c7_v1 1.2}]] \n]]
    list [dict get $first gm_min_db] [dict get $second gm_min_db] [dict size $first] [dict get $first f0_c3_v1_mhz]
} -result {1.200 1.200 226 2430.000}

# The highest estimate is the worst. Ps of 80 uW is 10 log(0.08) = -10.969 dBm.
test openloop-2.1.1 {the highest Leeson estimate, wherever it lies, with its inputs} -body {
    set first [figures [join [errvo::openloop::report [results {} {c0_v0 -96.5 c7_v1 -97.2}]] \n]]
    set second [figures [join [errvo::openloop::report [results {} {c0_v0 -97.2 c7_v1 -96.5}]] \n]]
    list [dict get $first leeson_max_dbc] [dict get $second leeson_max_dbc] [dict get $first leeson_c7_v1_dbc] \
        [dict get $first nf_c3_v1_db] [dict get $first fc_c3_v1_mhz] [dict get $first ps_c3_v1_dbm]
} -result {-96.500 -96.500 -97.200 8.500 2.5000 -10.969}

# The limits file's row: leeson_max_dbc at most -95 dBc/Hz, which signoff reads as
# passing where the figure is not above the bar. -94.99 is above it and -95.01 below.
test openloop-2.1.2 {an estimate just past -95 dBc/Hz on either side decides the row} -body {
    set limits [errvo::config::load [file join $root signoff osc2g4.limits.toml]]
    foreach row [dict get $limits spec] {
        if {[dict get $row figure] eq "openloop.leeson_max_dbc"} {
            set bar [dict get $row max]
        }
    }
    set verdicts {}
    foreach worst {-94.99 -95.01} {
        set printed [figures [join [errvo::openloop::report [results {} [list c4_v1 $worst]]] \n]]
        set figure [dict get $printed leeson_max_dbc]
        lappend verdicts $figure [expr {$figure <= $bar ? "passes" : "fails"}]
    }
    list $bar {*}$verdicts
} -result {-95 -94.990 fails -95.010 passes}

test openloop-2.2 {a loop that cannot oscillate prints its gain margin and a Leeson figure of 0, and the rows fail by them} -body {
    set results [results]
    dict set results c5_v1 [dict create state none gm_db -2.5 message {the loop phase never crosses zero} leeson_dbc 0.0]
    set printed [figures [join [errvo::openloop::report $results] \n]]
    list [dict get $printed gm_c5_v1_db] [dict exists $printed f0_c5_v1_mhz] [dict get $printed gm_min_db] \
        [dict get $printed leeson_c5_v1_dbc] [dict exists $printed nf_c5_v1_db] [dict get $printed leeson_max_dbc] [dict size $printed]
} -result {-2.500 0 -2.500 0.000 0 0.000 214}

test openloop-2.2.1 {a loop with a phase zero but no carrier prints no F, fc or Ps} -body {
    set results [results]
    dict set results c3_v0 [dict remove [dict get $results c3_v0] nf_db fc ps]
    dict set results c3_v0 gm_db -0.4
    dict set results c3_v0 leeson_dbc 0.0
    set printed [figures [join [errvo::openloop::report $results] \n]]
    list [dict get $printed ql_c3_v0] [dict exists $printed ps_c3_v0_dbm] [dict get $printed leeson_c3_v0_dbc] \
        [dict get $printed leeson_max_dbc] [dict size $printed]
} -result {2.300 0 0.000 0.000 223}

test openloop-2.3 {the gain margin of a loop without a phase zero is the gain nearest one, at most 0 dB} -body {
    set wide [dict create frequency {1e9 2e9 3e9} s [list {{0 0} {0 0} {0 2} {0 0}} {{0 0} {0 0} {1.2 1.2} {0 0}} {{0 0} {0 0} {2 0.3} {0 0}}]]
    set low [errvo::openloop::Stopped $wide "none"]
    set wide [dict create frequency {1e9 2e9} s [list {{0 0} {0 0} {0 0.5} {0 0}} {{0 0} {0 0} {0.3 0.3} {0 0}}]]
    set high [errvo::openloop::Stopped $wide "none"]
    list [format %.3f [dict get $low gm_db]] [format %.3f [dict get $high gm_db]]
} -result {0.000 -7.447}

test openloop-2.4 {a run whose S21 has no phase zero prints the rest of its figures} -body {
    set results [results]
    dict set results c2_v0 [dict remove [dict get $results c2_v0] s21_gm_db me_db]
    dict set results c2_v0 s21_message {S21 at 108 Ohm has no phase zero to read}
    set printed [figures [join [errvo::openloop::report $results] \n]]
    list [dict exists $printed s21_gm_c2_v0_db] [dict exists $printed me_c2_v0_db] [dict get $printed ql_c2_v0] [dict size $printed]
} -result {0 0 2.300 224}

test openloop-3.1 {the kit nokit is refused} -body {
    errvo openloop --kit nokit
} -result {1 {errvo: errvo works with the ihp-sg13g2 kit only, not with 'nokit'}}

test openloop-3.2 {outside signoff the bench says how to run it} -body {
    errvo bench openloop
} -result {1 {errvo: bench openloop runs only under signoff (SIGNOFF_DIR is not set); run it with: signoff sim signoff/osc2g4.toml openloop --corner tt --schematic}}

test openloop-3.3 {a code out of range is refused} -body {
    errvo openloop --code 8
} -result {1 {errvo: --code takes a bank code from 0 to 7, not '8'}}

test openloop-3.4 {a corner that the limits file lacks is refused} -body {
    errvo openloop --corner fs_hot
} -result {1 {errvo: there is no corner 'fs_hot' among tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot}}

# a made-up cell in the schematic's form, for the deck's text
set cell {.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb
XL1 out outb vss inductor2 w=12u s=2.1u d=140u nr_r=6
XM1 out outb vss vss sg13_lv_nmos w=128u l=0.13u ng=16 m=1
XC1 outb vss cap_cmim w=13.565u l=13.565u m=1
XC2 out vss cap_cmim w=11.525u l=11.525u m=1
.ends
}

test openloop-4.1 {the deck: the opened cell, the choke, ports through the bench's DC blocks, and the counted sweep} -body {
    set circuit [errvo::bench::circuit [file join $cases header_ideal.spice] [write cell.spice $cell] osc2g4]
    set testbench [errvo::testbench::parse [file join $cases tb_small.spice] osc2g4 [dict get $circuit ports]]
    set deck [errvo::openloop::deck $circuit $testbench [errvo::openloop::Break $circuit] \
        [errvo::openloop::Levels 6 {{vdd}}] {0.5e9 10e9 1901} 50 title]
    list [regexp -all -inline -line {^x1 .*$} $deck] [regexp -all -inline -line {^(?:\.subckt osc2g4|XM1 ).*$} $deck] \
        [regexp -all -inline -line {^(?:Lchoke|Cport|Vport|Rbreak).*$} $deck] [lindex [regexp -inline -line {^\.param b0.*$} $deck] 0] \
        [lindex [regexp -inline -line {^sp .*$} $deck] 0] [lindex [regexp -inline -line {^wrdata .*$} $deck] 0]
} -result {{{x1 vdd vss b0 b1 b2 vtune out outb loop_input osc2g4_open}} {{.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb} {XM1 out outb vss vss sg13_lv_nmos w=128u l=0.13u ng=16 m=1} {.subckt osc2g4_open vdd vss b0 b1 b2 vtune out outb break} {XM1 out break vss vss sg13_lv_nmos w=128u l=0.13u ng=16 m=1}} {{Lchoke outb loop_input 1e-3} {Cport1 port1 loop_input 1e-6} {Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50} {Cport2 port2 outb 1e-6} {Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50}} {.param b0=0 b1={vdd} b2={vdd} vtune={vdd} ikick=0} {sp lin 1901 500000000 1e+10} {wrdata sp.dat s_1_1 s_1_2 s_2_1 s_2_2}}

test openloop-4.2 {the bench on a cell without an NMOS gate on outb fails with the break's message} -body {
    lassign [bench nobreak [file join $cases tb_small.spice] [file join $cases header_ideal.spice] [file join $cases cells_ideal.spice]] code output errors
    list $code $output [string trim $errors]
} -result {1 {} {errvo: no NMOS gate on outb in osc2g4: no sg13_lv_nmos of osc2g4 has its source on vss and its drain joined to its gate's net through an instance of inductor2, so the loop has no break point}}

# The ideal Pierce of tests/cases, broken by the bench's own rule. Loaded by the 50 fF
# on each pin, C1 at outb is 1.2 pF and C2 at out 0.8 pF, so n = C1/(C1 + C2) = 0.6 and
# n (1 - n) = 0.24. x = gm Rp = 5 mS 2 kOhm = 10, so G = x n (1 - n) = 2.4 or 7.604 dB.
# The phase zero lies where w^2 = 1/(L (Cs - L/Rp^2)), with Cs = 0.48 pF, at 2.3032 GHz,
# and there G = x (n (1 - n) - L/(Rp^2 (C1 + C2))) = 10 (0.24 - 0.00125) = 2.3875 or
# 7.559 dB, 0.045 dB below x n (1 - n). The gate draws no current, so |Zin| is the
# choke's and the reference clips to 10 kOhm.
test openloop-4.3 {G of an ideal Pierce against x n (1 - n)} -constraints ngspice -body {
    set circuit [errvo::bench::circuit [file join $cases header_ideal.spice] [file join $cases pierce_ideal.spice] osc2g4]
    set testbench [errvo::testbench::parse [file join $cases tb_small.spice] osc2g4 [dict get $circuit ports]]
    set results [errvo::openloop::Run [file join $scratch pierce] $circuit $testbench [dict create run [errvo::openloop::Levels 0 0]] 1 pierce]
    set found [dict get $results run]
    list [dict get $found state] [near [dict get $found gm_db] 7.604 0.5] [near [expr {[dict get $found f0] / 1e9}] 2.3032 0.005] \
        [dict get $found z0]
} -result {ok ok ok 10000.0}

test openloop-4.4 {a missing operating point file fails with a message} -body {
    file mkdir [file join $scratch noop]
    errvo::openloop::current [file join $scratch noop]
} -returnCodes error -match glob -result {the operating point file */noop/op.txt is missing}

test openloop-4.5 {a garbled operating point file fails with a message} -body {
    file mkdir [file join $scratch garbled]
    write [file join garbled op.txt] "supply_current = 3.3e-04 4.1e-04\n"
    errvo::openloop::current [file join $scratch garbled]
} -returnCodes error -match glob -result {the operating point file */garbled/op.txt holds 'supply_current = 3.3e-04 4.1e-04', not the supply current}

# runs on the schematic netlist at tt, code 2, vtune 0.6 V
proc circuit {{netlist {}}} {
    if {$netlist eq ""} {
        set netlist $::schematic
    }
    set circuit [errvo::bench::circuit [header] $netlist osc2g4]
    list $circuit [errvo::openloop::Testbench $::root $circuit]
}

proc run {name deck} {
    set folder [file join $::scratch $name]
    errvo::ngspice::prepare $folder $deck
    errvo::ngspice::simulate [list $folder]
    return $folder
}

# The supply currents of the opened and the closed deck at the bias point, and ok where
# they agree within 1 %. The decks come from maker, the bench's own unless given.
proc bias {name circuit testbench opened {maker errvo::openloop::deck}} {
    set levels [errvo::openloop::Levels 2 0.6]
    set open [errvo::openloop::current [run $name-open [{*}$maker $circuit $testbench $opened $levels {} 50 open]]]
    set closed [errvo::openloop::current [run $name-closed [{*}$maker $circuit $testbench {} $levels {} 50 closed]]]
    expr {abs($open / $closed - 1) < 0.01 ? "ok" : "open [expr {$open * 1e6}] uA, closed [expr {$closed * 1e6}] uA"}
}

# the bench's deck, with the choke taken out of the opened one
proc nochoke {circuit testbench opened args} {
    set deck [errvo::openloop::deck $circuit $testbench $opened {*}$args]
    if {$opened ne "" && ![regsub -line {^Lchoke .*\n} $deck {} deck]} {
        error "the deck has no choke to take out"
    }
    return $deck
}

test openloop-5.1 {the break keeps the bias: open-loop supply current within 1 % of the closed loop's} -constraints {ngspice schematic} -body {
    lassign [circuit] circuit testbench
    bias schematic $circuit $testbench [errvo::openloop::Break $circuit]
} -result ok

test openloop-5.1.1 {the break keeps the bias on the extracted netlist} -constraints {ngspice schematic extracted} -body {
    lassign [circuit $extracted] circuit testbench
    bias extracted $circuit $testbench [errvo::openloop::Break $circuit]
} -result ok

test openloop-5.1.2 {the deck without its choke fails the bias test: M1's gate floats} -constraints {ngspice schematic} -body {
    lassign [circuit] circuit testbench
    bias nochoke $circuit $testbench [errvo::openloop::Break $circuit] nochoke
} -match glob -result {open * uA, closed * uA}

test openloop-5.2 {G does not change with the port reference: one netlist at 50 and 200 Ohm} -constraints {ngspice schematic} -body {
    lassign [circuit] circuit testbench
    set levels [errvo::openloop::Levels 2 0.6]
    set opened [errvo::openloop::Break $circuit]
    set gains {}
    foreach z0 {50 200} {
        set folder [run z$z0 [errvo::openloop::deck $circuit $testbench $opened $levels {2.2e9 2.8e9 61} $z0 "z0 $z0"]]
        set sweep [errvo::sparam::load [file join $folder sp.dat] 61]
        lappend gains [lmap s [dict get $sweep s] {errvo::twoport::gain $s}]
        lappend s21 [errvo::complex::db [lindex [dict get $sweep s] 30 2]]
    }
    set worst 0.0
    foreach a [lindex $gains 0] b [lindex $gains 1] {
        set worst [expr {max($worst, [errvo::complex::magnitude [errvo::complex::subtract $a $b]] / [errvo::complex::magnitude $a])}]
    }
    # S21 itself moves with the reference
    list [expr {$worst < 1e-6 ? "ok" : $worst}] [expr {abs([lindex $s21 0] - [lindex $s21 1]) > 1}]
} -result {ok 1}

test openloop-5.3 {the reader against ngspice's own reading of the same sweep} -constraints {ngspice schematic} -body {
    lassign [circuit] circuit testbench
    set deck [errvo::openloop::deck $circuit $testbench [errvo::openloop::Break $circuit] [errvo::openloop::Levels 2 0.6] \
        {0.5e9 10e9 1901} 50 "second reading"]
    # meas runs as ac here, since meas sp crashes ngspice 45
    set own {
        let g = (s_2_1 - s_1_2)/(1 - s_1_1*s_2_2 + s_2_1*s_1_2 - 2*s_1_2)
        let gain_db = db(g)
        let phase_deg = cph(g)*180/pi
        meas ac f0_hz when phase_deg=0 fall=1
        meas ac gm_db find gain_db when phase_deg=0 fall=1
        print f0_hz gm_db > meas.txt
    }
    set folder [run second [string map [list "\n.endc" "\n[string trim $own]\n.endc"] $deck]]
    set in [open [file join $folder meas.txt] r]
    set measured [figures [string trim [read $in]]]
    close $in
    set found [errvo::openloop::locate [errvo::sparam::load [file join $folder sp.dat] 1901]]
    list [expr {abs([dict get $found frequency] - [dict get $measured f0_hz]) < 1e4}] \
        [expr {abs([dict get $found gain] - [dict get $measured gm_db]) < 1e-3}] [dict get $found falling] [dict get $found rising]
} -result {1 1 1 0}

test openloop-5.4 {the bench on a cell of too little gain exits zero and fails the row by its figure} -constraints {ngspice schematic} -body {
    set in [open $schematic r]
    set text [read $in]
    close $in
    # M1 at 1 um in one finger still carries MP's current, at so little gm that G falls by some 16 dB at tt
    if {![regsub -line {^(XM1 out outb vss vss sg13_lv_nmos) w=\S+ (l=\S+) ng=\S+} $text {\1 w=1u \2 ng=1} text]} {
        error "the schematic netlist has no line XM1 out outb vss vss"
    }
    set weak [write weak.spice $text]
    lassign [bench weak [file join $root build netlist tb_osc2g4.spice] [header] $weak] code output errors
    set printed [figures $output]
    set runs [lmap folder [glob -directory [file join $scratch weak run] -tails *] {expr {[string match *_wide $folder] ? [continue] : $folder}}]
    list $code [expr {[dict get $printed gm_min_db] <= 0}] [dict get $printed leeson_max_dbc] [dict size $printed] \
        [regexp -all {errvo: run c\d_v\d (has no carrier|cannot oscillate)} $errors] \
        [llength [lsearch -all -glob $runs *_fine]] [lsearch -all -inline -regexp $runs {_(noise|closed)$}]
} -result {0 1 0.000 178 16 16 {}}

test openloop-5.5 {a failed simulation makes the bench exit non-zero} -constraints {ngspice schematic} -body {
    set in [open $schematic r]
    set text [read $in]
    close $in
    regsub -line { nr_r=\S+} $text {} text
    lassign [bench failed [file join $root build netlist tb_osc2g4.spice] [header] [write failed.spice $text]] code output errors
    list $code $output [regexp {ngspice failed in} $errors]
} -result {1 {} 1}

# the names of every figure that the bench prints where all 16 runs oscillate and S21
# has a phase zero
proc names {} {
    set names {gm_min_db leeson_max_dbc}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            foreach pattern {gm_%s_db f0_%s_mhz s21_gm_%s_db me_%s_db dphi_dw_%s_ps ql_%s k_%s b1_%s d_%s z0_%s_ohm
                    nf_%s_db fc_%s_mhz ps_%s_dbm leeson_%s_dbc} {
                lappend names [format $pattern c${code}_v$end]
            }
        }
    }
    lsort $names
}

# the figures that are missing from the names given and those that are not among them
proc compare {printed names} {
    list [lmap name $names {expr {[dict exists $printed $name] ? [continue] : $name}}] \
        [lmap name [dict keys $printed] {expr {$name in $names ? [continue] : $name}}]
}

proc standalone {netlist name} {
    set saved [array get ::env ERRVO_JOBS]
    set ::env(ERRVO_JOBS) 2
    lassign [errvo bench openloop --corner tt --netlist $netlist --dir [file join $::scratch $name]] code output
    unset ::env(ERRVO_JOBS)
    array set ::env $saved
    list $code [llength [names]] {*}[compare [figures $output] [names]]
}

test openloop-6.1 {the bench on the schematic netlist at tt names every figure} -constraints {ngspice schematic} -body {
    standalone $schematic bench-schematic
} -result {0 226 {} {}}

test openloop-6.2 {the bench on the extracted netlist at tt names every figure} -constraints {ngspice schematic extracted} -body {
    standalone $extracted bench-extracted
} -result {0 226 {} {}}

set designed {f0_mhz gm_db s21_gm_db me_db f_s21_mhz dphi_dw_ps ql k b1 d z0_ohm zin_ohm idd_ua}

test openloop-6.3 {errvo openloop on the schematic netlist names every figure} -constraints {ngspice schematic} -body {
    lassign [errvo openloop --corner ss_hot --code 7 --vtune 0 --dir [file join $scratch designer-schematic]] code output
    list $code {*}[compare [figures $output] $designed]
} -result {0 {} {}}

test openloop-6.4 {errvo openloop on the extracted netlist names every figure} -constraints {ngspice schematic extracted} -body {
    lassign [errvo openloop --netlist $extracted --dir [file join $scratch designer-extracted]] code output
    list $code {*}[compare [figures $output] $designed]
} -result {0 {} {}}

cleanupTests
file delete -force $scratch
