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
testConstraint schematic [expr {[file exists $schematic] && [file exists [file join $root build netlist tb_osc2g4.spice]]}]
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
        SIGNOFF_CORNER=tt ERRVO_JOBS=4 [info nameofexecutable] [file join $::root bin errvo] bench openloop \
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
# conductance g: as S at 50 Ohm over count points from low to high (Hz).
proc ideal {g low high count} {
    lassign {1e3 10e-9 0.4e-12 2e-3} r l c gm
    set frequencies {}
    set matrices {}
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {$low + ($high - $low) * $i / ($count - 1.0)}]
        set w [expr {2 * $::pi * $f}]
        set y [list [list $g 0] {0 0} [list [expr {-$gm}] 0] [list [expr {1 / $r}] [expr {$w * $c - 1 / ($w * $l)}]]]
        lappend frequencies $f
        lappend matrices [errvo::twoport::y2s $y 50]
    }
    dict create frequency $frequencies s $matrices
}

test openloop-1.1 {the figures of an ideal loop: G's crossing, S21 matched at the input resistance} -body {
    set wide [ideal 0.01 0.5e9 10e9 1901]
    set found [errvo::openloop::measure [errvo::openloop::locate $wide] $wide [ideal 0.01 2.2e9 2.8e9 601] 50]
    # f0 = 1/(2 pi sqrt(10 nH 0.4 pF)) = 2.51646 GHz and w0 L = 158.114 Ohm.
    # G = gm/(g + 1/R) = 2e-3/0.011 = 0.18182 or -14.8073 dB, z0 = 1/g = 100 Ohm, and
    # QL = (R || 1/g)/(w0 L) = 90.909/158.114 = 0.57496. At z0 = 100 Ohm S11 is 0, so
    # S21 = 2 gm z0/((1 + z0 g)(1 + z0/R)) = 0.4/2.2 = -14.8073 dB and the mismatch error is 0.
    list [near [expr {[dict get $found f0] / 1e9}] 2.51646 1e-5] [near [dict get $found gm_db] -14.8073 1e-3] \
        [near [dict get $found z0] 100.0 1e-6] [near [dict get $found s21_gm_db] -14.8073 1e-3] \
        [near [dict get $found me_db] 0.0 1e-9] [near [dict get $found ql] 0.57496 5e-4]
} -result {ok ok ok ok ok ok}

foreach {case resistance expected} {1 9.99 10.0 2 10.01 10.01 3 9990 9990.0 4 10010 10000.0} {
    test openloop-1.[expr {$case + 1}] "the reference impedance is the input resistance clipped to 10 Ohm to 10 kOhm: $resistance Ohm" -body {
        set f0 [expr {1 / (2 * $pi * sqrt(10e-9 * 0.4e-12))}]
        set g [expr {1.0 / $resistance}]
        set wide [ideal $g 0.5e9 10e9 1901]
        set found [errvo::openloop::measure [errvo::openloop::locate $wide] $wide [ideal $g [expr {0.9 * $f0}] [expr {1.1 * $f0}] 401] 50]
        format %.2f [dict get $found z0]
    } -result [format %.2f $expected]
}

# made-up results of the 16 runs, gain margin 2 + 0.1 code + 0.05 end dB
proc results {{margins {}}} {
    set results {}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            set name c${code}_v$end
            set gm [expr {[dict exists $margins $name] ? [dict get $margins $name] : 2 + 0.1 * $code + 0.05 * $end}]
            dict set results $name [dict create state ok gm_db $gm f0 [expr {2.4e9 + 1e7 * $code}] s21_gm_db 1.5 me_db 0.2 \
                dphi_dw -3e-10 ql 2.3 k 4.2 b1 0.7 d 0.21 z0 108.0]
        }
    }
    return $results
}

test openloop-2.1 {the least gain margin, wherever it lies} -body {
    set first [figures [join [errvo::openloop::report [results {c0_v0 1.2 c7_v1 1.4}]] \n]]
    set second [figures [join [errvo::openloop::report [results {c0_v0 1.4 c7_v1 1.2}]] \n]]
    list [dict get $first gm_min_db] [dict get $second gm_min_db] [dict size $first] [dict get $first f0_c3_v1_mhz]
} -result {1.200 1.200 161 2430.000}

test openloop-2.2 {a loop that cannot oscillate prints its gain margin alone, and the row fails by it} -body {
    set results [results]
    dict set results c5_v1 [dict create state none gm_db -2.5 message {the loop phase never crosses zero}]
    set printed [figures [join [errvo::openloop::report $results] \n]]
    list [dict get $printed gm_c5_v1_db] [dict exists $printed f0_c5_v1_mhz] [dict get $printed gm_min_db] [dict size $printed]
} -result {-2.500 0 -2.500 152}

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
} -result {0 0 2.300 159}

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
} -result {1 {errvo: there is no corner 'fs_hot'; the limits file has tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot}}

# a made-up cell in the schematic's form, for the deck's text
set cell {.subckt osc2g4 vdd vss b0 b1 b2 vtune out
XM1 out bias source vss sg13_lv_nmos w=128u l=0.2u ng=16 m=1
XC2 out source cap_cmim w=17u l=17u m=1
XCS source vss cap_cmim w=12u l=12u m=1
.ends
}

test openloop-4.1 {the deck: the opened cell, ports through the bench's DC blocks, and the counted sweep} -body {
    set circuit [errvo::bench::circuit [file join $cases header_ideal.spice] [write cell.spice $cell] osc2g4]
    set testbench [errvo::testbench::parse [file join $cases tb_small.spice] osc2g4 [dict get $circuit ports]]
    set deck [errvo::openloop::deck $circuit $testbench [errvo::openloop::Break $circuit] \
        [errvo::openloop::Levels 6 {{vdd}}] {0.5e9 10e9 1901} 50 title]
    list [regexp -all -inline -line {^x1 .*$} $deck] [regexp -all -inline -line {^(?:\.subckt osc2g4|XC2 ).*$} $deck] \
        [regexp -all -inline -line {^(?:Cport|Vport|Rbreak).*$} $deck] [lindex [regexp -inline -line {^\.param b0.*$} $deck] 0] \
        [lindex [regexp -inline -line {^sp .*$} $deck] 0] [lindex [regexp -inline -line {^wrdata .*$} $deck] 0]
} -result {{{x1 vdd vss b0 b1 b2 vtune out loop_source loop_break osc2g4_open}} {{.subckt osc2g4 vdd vss b0 b1 b2 vtune out} {XC2 out source cap_cmim w=17u l=17u m=1} {.subckt osc2g4_open vdd vss b0 b1 b2 vtune out source break} {XC2 out break cap_cmim w=17u l=17u m=1}} {{Cport1 port1 loop_source 1e-6} {Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50} {Cport2 port2 loop_break 1e-6} {Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50} {Rbreak loop_break 0 1e9}} {.param b0=0 b1={vdd} b2={vdd} vtune={vdd} ikick=0} {sp lin 1901 500000000 1e+10} {wrdata sp.dat s_1_1 s_1_2 s_2_1 s_2_2}}

test openloop-4.2 {the bench on a cell without a common-gate tap fails with the break's message} -body {
    lassign [bench nobreak [file join $cases tb_small.spice] [file join $cases header_ideal.spice] [file join $cases cells_ideal.spice]] code output errors
    list $code $output [string trim $errors]
} -result {1 {} {errvo: no transistor of osc2g4 has a channel terminal on the tank net out and its gate on another net}}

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

test openloop-5.1 {the break keeps the bias: open-loop supply current within 1 % of the closed loop's} -constraints {ngspice schematic} -body {
    lassign [circuit] circuit testbench
    set levels [errvo::openloop::Levels 2 0.6]
    set open [errvo::openloop::current [run open [errvo::openloop::deck $circuit $testbench [errvo::openloop::Break $circuit] $levels {} 50 open]]]
    set closed [errvo::openloop::current [run closed [errvo::openloop::deck $circuit $testbench {} $levels {} 50 closed]]]
    expr {abs($open / $closed - 1) < 0.01 ? "ok" : "open [expr {$open * 1e6}] uA, closed [expr {$closed * 1e6}] uA"}
} -result ok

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
    regsub -line {^(XM1 out bias source vss sg13_lv_nmos) w=\S+} $text {\1 w=8u} text
    set weak [write weak.spice $text]
    lassign [bench weak [file join $root build netlist tb_osc2g4.spice] [header] $weak] code output errors
    set printed [figures $output]
    list $code [expr {[dict get $printed gm_min_db] <= 0}] [dict size $printed] [regexp -all {errvo: run c\d_v\d (has no carrier|cannot oscillate)} $errors]
} -result {0 1 161 16}

test openloop-5.5 {a failed simulation makes the bench exit non-zero} -constraints {ngspice schematic} -body {
    set in [open $schematic r]
    set text [read $in]
    close $in
    regsub -line { nr_r=\S+} $text {} text
    lassign [bench failed [file join $root build netlist tb_osc2g4.spice] [header] [write failed.spice $text]] code output errors
    list $code $output [regexp {ngspice failed in} $errors]
} -result {1 {} 1}

cleanupTests
file delete -force $scratch
