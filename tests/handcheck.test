package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-handcheck-[pid]]
file mkdir $scratch
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]

# The figures 'name = number' of a log; a figure printed twice keeps its last value.
proc figures {file} {
    set in [open $file r]
    set text [read $in]
    close $in
    set result {}
    foreach {all name value} [regexp -all -inline -line {^([a-z_0-9]+)\s+=\s+(\S+)} $text] {
        dict set result $name $value
    }
    return $result
}

# make handcheck into the scratch folder, once for every test of this file
proc handcheck {} {
    set folder [file join $::scratch handcheck]
    if {![file exists [file join $folder linear.log]]} {
        exec make -C $::root handcheck HANDCHECK=$folder >@ [open /dev/null w] 2>@1
    }
    return $folder
}

# errvo openloop at the same point, once for every test of this file
proc openloop {} {
    if {[info exists ::bench]} {
        return $::bench
    }
    set output [exec [info nameofexecutable] [file join $::root bin errvo] openloop --corner tt --code 3 --vtune 0.6 \
        --dir [file join $::scratch openloop]]
    set ::bench {}
    foreach {all name value} [regexp -all -inline -line {^([a-z_0-9]+) = (\S+)$} $output] {
        dict set ::bench $name $value
    }
    return $::bench
}

# The hand model: x = gm Rp from the .op and the resonator alone, n from the tap
# capacitances, G = x n (1 - n), and the cost of M1's gate-drain capacitance from the
# same linear model read with and without it. The openloop bench reads the full
# circuit, so the two agree only as far as the model's lumped elements do.
test handcheck-1.1 {the hand model of the loop at tt, code 3, vtune 0.6 V, within 1.5 dB of the openloop bench's G} -constraints ngspice -body {
    set hand [figures [file join [handcheck] linear.log]]
    set bench [openloop]
    set difference [expr {[dict get $hand hand_db] - [dict get $bench gm_db]}]
    if {abs($difference) <= 1.5} {
        return "within 1.5 dB"
    }
    format "hand %.2f dB (x n (1 - n) %.2f dB, Cgd %.2f dB), bench %.2f dB" [dict get $hand hand_db] \
        [dict get $hand ideal_db] [dict get $hand cgd_term_db] [dict get $bench gm_db]
} -result {within 1.5 dB}

test handcheck-1.2 {the Cgd term costs gain and x n (1 - n) is above the bench's G} -constraints ngspice -body {
    set hand [figures [file join [handcheck] linear.log]]
    list [expr {[dict get $hand cgd_term_db] < 0}] [expr {[dict get $hand ideal_db] > [dict get [openloop] gm_db]}]
} -result {1 1}

# The swing at out from M1's fundamental current: I1 Rp n^2, against the settled swing
# of the closed loop at the same code and tune voltage.
test handcheck-2.1 {I1 Rp n^2 within 1.5 dB of the closed loop's swing at out} -constraints ngspice -body {
    set folder [handcheck]
    set hand [dict get [figures [file join $folder resonator.log]] swing_hand_mv]
    set closed [dict get [figures [file join $folder kick.log]] late_peak_mv]
    set difference [expr {20 * log10($hand / $closed)}]
    if {abs($difference) <= 1.5} {
        return "within 1.5 dB"
    }
    format "hand %.1f mV, closed loop %.1f mV" $hand $closed
} -result {within 1.5 dB}

file delete -force $scratch
cleanupTests
