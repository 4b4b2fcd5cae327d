package require tcltest 2.5
namespace import tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require errvo::netlist

configure {*}$argv -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-netlist-[pid]]
file mkdir [temporaryDirectory]
set env(PDK_ROOT) [file join [temporaryDirectory] kit]

proc texts {cards} {
    lmap card $cards {lindex $card 1}
}

test netlist-1.1 {continuations join, comments go, a deck's title is left out} -body {
    errvo::netlist::cards "title line\n* comment\nR1 a b\n+ 1k ; inline\n\nC1 a 0 1p \$ note\n" 1
} -result {{3 {R1 a b 1k}} {6 {C1 a 0 1p}}}

test netlist-1.2 {a continuation with nothing before it fails} -body {
    errvo::netlist::cards "+ 1k\n"
} -returnCodes error -result {line 1 continues a card that is not there}

test netlist-1.3 {groups in braces, quotes and parentheses are one word each} -body {
    errvo::netlist::words {I1 0 out pulse(0 {ikick} 0.2n) dc='vdd / 2' {a b}}
} -result {I1 0 out {pulse(0 {ikick} 0.2n)} {dc='vdd / 2'} {{a b}}}

test netlist-1.4 {the parameters that expressions use} -body {
    errvo::netlist::parameters [errvo::netlist::words {I1 0 out pulse(0 {ikick} 0.2n) {vdd*ratio} 'b0+1' 5n plain}]
} -result {b0 ikick ratio vdd}

test netlist-2.1 {a project include is read in, with kit lines kept and made whole} -body {
    makeDirectory kit
    makeDirectory [file join kit models]
    makeFile "" [file join kit models corner.lib]
    makeFile ".subckt coil a b\nL1 a b 1n\n.ends\n" coil.lib
    set top [makeFile "* top\n.include \"coil.lib\"\n.lib \$PDK_ROOT/models/corner.lib mos_tt\nR1 a 0 1k\n.end\n" top.spice]
    texts [errvo::netlist::load $top]
} -result [list {.subckt coil a b} {L1 a b 1n} .ends ".lib [file join [temporaryDirectory] kit models corner.lib] mos_tt" {R1 a 0 1k}]

test netlist-2.2 {a missing include fails} -body {
    errvo::netlist::load [makeFile ".include absent.lib\n" missing.spice]
} -returnCodes error -result {absent.lib, which missing.spice includes, is missing}

test netlist-2.3 {a file that includes itself fails} -body {
    errvo::netlist::load [makeFile ".include loop.spice\n" loop.spice]
} -returnCodes error -match glob -result {*loop.spice includes itself}

test netlist-2.4 {a missing netlist fails} -body {
    errvo::netlist::load [file join [temporaryDirectory] absent.spice]
} -returnCodes error -match glob -result {netlist absent.spice is missing: *}

set cells {{1 {.subckt osc a b}} {2 {X1 a b coil}} {3 .ends} {4 {.subckt coil a b}} {5 {L1 a b 2n}} {6 .ends}}
set header {{1 {.lib /kit/corner.lib mos_tt}} {2 {.subckt coil a b}} {3 {L9 a b 9n}} {4 .ends} {5 {.param vdd=1.2}}}

test netlist-3.1 {the first definition of a subcircuit wins, the second goes} -body {
    texts [errvo::netlist::combine $cells $header]
} -result {{.subckt osc a b} {X1 a b coil} .ends {.subckt coil a b} {L1 a b 2n} .ends {.lib /kit/corner.lib mos_tt} {.param vdd=1.2}}

test netlist-3.2 {in the other order the other definition wins} -body {
    texts [errvo::netlist::combine $header $cells]
} -result {{.lib /kit/corner.lib mos_tt} {.subckt coil a b} {L9 a b 9n} .ends {.param vdd=1.2} {.subckt osc a b} {X1 a b coil} .ends}

test netlist-3.3 {a kit file loaded twice with one section is kept once} -body {
    texts [errvo::netlist::combine $header {{1 {.LIB /kit/corner.lib mos_tt}}}]
} -result {{.lib /kit/corner.lib mos_tt} {.subckt coil a b} {L9 a b 9n} .ends {.param vdd=1.2}}

test netlist-3.4 {a kit file loaded with two sections fails} -body {
    errvo::netlist::combine $header {{1 {.lib /kit/corner.lib mos_ss}}}
} -returnCodes error -result {corner.lib is loaded twice, with 'mos_tt' and 'mos_ss'}

test netlist-3.5 {nested subcircuits go with their parent} -body {
    texts [errvo::netlist::combine {{1 {.subckt a p}} {2 {.subckt b q}} {3 .ends} {4 .ends}} {{1 {.subckt a p}} {2 {.subckt b q}} {3 {R1 q 0 1}} {4 .ends} {5 .ends}}]
} -result {{.subckt a p} {.subckt b q} .ends .ends}

test netlist-3.6 {.ends without .subckt fails} -body {
    errvo::netlist::combine {{7 .ends}}
} -returnCodes error -result {line 7: .ends without .subckt}

test netlist-3.7 {.subckt without .ends fails} -body {
    errvo::netlist::combine {{1 {.subckt a p}}}
} -returnCodes error -result {a .subckt has no .ends}

test netlist-4.1 {the subcircuits and their ports} -body {
    errvo::netlist::subcircuits [concat $cells {{7 {.SUBCKT Cell VDD out w=1 params: k=2}} {8 .ends}}]
} -result {osc {a b} coil {a b} cell {vdd out}}

cleanupTests
file delete -force [temporaryDirectory]
