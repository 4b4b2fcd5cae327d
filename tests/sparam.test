package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require errvo::sparam
package require errvo::ngspice
package require errvo::complex

configure {*}$argv -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-sparam-[pid]]
file mkdir [temporaryDirectory]
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]
    && [file exists [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]}]

set names " frequency       s_1_1           s_1_1           s_1_2           s_1_2           s_2_1           s_2_1           s_2_2           s_2_2          "
set rows {
    " 1.00000000e+09  5.10931627e-01 -4.78235566e-02  4.43995733e-01 -1.19558891e-01  4.43995733e-01 -1.19558891e-01  4.43322666e-01 -2.98897229e-01 "
    " 2.00000000e+09  4.80984085e-01 -7.95186029e-02  3.69126880e-01 -1.98796507e-01  3.69126880e-01 -1.98796507e-01  2.56150532e-01 -4.96991268e-01 "
}

proc write {name text} {
    set file [file join [temporaryDirectory] $name]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
    return $file
}

test sparam-1.1 {a file as ngspice writes it} -body {
    set found [errvo::sparam::load [write good.dat "$names\n[join $rows \n]\n"] 2]
    list [dict get $found frequency] [lindex [dict get $found s] 1 2]
} -result {{1000000000.0 2000000000.0} {0.36912688 -0.198796507}}

test sparam-1.2 {a missing file fails} -body {
    errvo::sparam::load [file join [temporaryDirectory] absent.dat] 2
} -returnCodes error -match glob -result {S-parameter file */absent.dat is missing}

test sparam-1.3 {a short file, with fewer rows than the sweep, fails} -body {
    errvo::sparam::load [write short.dat "$names\n[lindex $rows 0]\n"] 2
} -returnCodes error -match glob -result {S-parameter file */short.dat holds 1 frequencies, not the 2 of the sweep}

test sparam-1.4 {a garbled value fails} -body {
    errvo::sparam::load [write nan.dat "$names\n[string map {4.43995733e-01 nan} [lindex $rows 0]]\n[lindex $rows 1]\n"] 2
} -returnCodes error -match glob -result {S-parameter file */nan.dat line 2 holds 'nan', which is not a finite number}

test sparam-1.5 {a row with a column missing fails} -body {
    errvo::sparam::load [write columns.dat "$names\n[lindex $rows 0]\n[string range [lindex $rows 1] 0 end-17]\n"] 2
} -returnCodes error -match glob -result {S-parameter file */columns.dat line 3 has 8 columns, not 9}

test sparam-1.6 {a file cut in the middle of a line fails} -body {
    errvo::sparam::load [write cut.dat "$names\n[lindex $rows 0]\n 2.0000"] 2
} -returnCodes error -match glob -result {S-parameter file */cut.dat ends in the middle of a line}

test sparam-1.7 {other vectors than the S matrix fail} -body {
    errvo::sparam::load [write names.dat "[string map {s_2_1 v(out)} $names]\n[join $rows \n]\n"] 2
} -returnCodes error -match glob -result {S-parameter file */names.dat starts with 'frequency s_1_1 *', not the names 'frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2'}

test sparam-1.8 {an empty file fails} -body {
    errvo::sparam::load [write empty.dat ""] 2
} -returnCodes error -match glob -result {S-parameter file */empty.dat is empty}

test sparam-1.9 {frequencies that do not rise fail} -body {
    errvo::sparam::load [write order.dat "$names\n[lindex $rows 1]\n[lindex $rows 0]\n"] 2
} -returnCodes error -match glob -result {S-parameter file */order.dat line 3 does not rise in frequency}

# A series resistor of 100 Ohm: S11 = S21 = 0.5 at 50 Ohm, at every frequency.
test sparam-2.1 {the control lines and the reader on a real ngspice run} -constraints ngspice -body {
    set folder [file join [temporaryDirectory] run]
    set deck [join [list "* series resistor" "R1 a b 100" "V1 a 0 dc 0 ac 1 portnum 1 z0 50" "V2 b 0 dc 0 ac 1 portnum 2 z0 50" \
        .control "sp lin 11 1e9 2e9" {*}[errvo::sparam::commands sp.dat] .endc .end] \n]
    errvo::ngspice::prepare $folder $deck
    errvo::ngspice::simulate [list $folder]
    set found [errvo::sparam::load [file join $folder sp.dat] 11]
    set worst 0.0
    foreach s [dict get $found s] {
        foreach element $s expected {{0.5 0} {0.5 0} {0.5 0} {0.5 0}} {
            set worst [expr {max($worst, [errvo::complex::magnitude [errvo::complex::subtract $element $expected]])}]
        }
    }
    list [llength [dict get $found frequency]] [expr {$worst < 1e-8}]
} -result {11 1}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] *]
cleanupTests
file delete -force [temporaryDirectory]
