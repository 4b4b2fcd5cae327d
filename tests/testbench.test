package require tcltest 2.5
namespace import tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require errvo::testbench

configure {*}$argv -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-testbench-[pid]]
file mkdir [temporaryDirectory]

set ports {vdd vss b0 b1 b2 vtune out outb}
set built [file join [file dirname [file dirname $cases]] build netlist tb_osc2g4.spice]
testConstraint testbench [file exists $built]
set small [errvo::testbench::parse [file join $cases tb_small.spice] osc2g4 $ports]

# The small testbench with its lines from first to last replaced.
proc altered {name first last args} {
    set in [open [file join $::cases tb_small.spice] r]
    set text [split [read $in] \n]
    close $in
    makeFile [join [lreplace $text $first $last {*}$args] \n] $name
}

test testbench-1.1 {the small testbench: instance and nets by port} -body {
    list [dict get $small instance] [dict get $small nodes]
} -result {x1 {vdd vdd vss vss b0 b0 b1 b1 b2 b2 vtune vtune out out outb outb}}

test testbench-1.2 {sources and passives are kept with .global, the rest is dropped} -body {
    lmap card [dict get $small cards] {lindex $card 1}
} -result {{V1 vdd 0 {vdd}} {V2 vss GND 0} {Vb0 b0 0 {b0}} {Vb1 b1 0 dc {b1}} {Vb2 b2 0 {b2}} {Vtune vtune 0 {vtune}} {Cload out 0 50f} {Cloadb outb 0 50f} {I1 0 out pulse(0 {ikick} 0.2n 20p 20p 0.2n)} {x1 vdd vss b0 b1 b2 vtune out outb osc2g4} {.GLOBAL GND}}

test testbench-1.3 {the testbench's own subcircuits and parameters are read apart} -body {
    list [dict get $small subcircuits] [dict get $small params]
} -result {osc2g4 {b0 0 b1 0 b2 0 vtune 0.6 ikick 1m ratio 2}}

test testbench-1.4 {the supply and the bit sources by what they drive} -body {
    lmap port {vdd b0 b1 b2 vtune} {errvo::testbench::source $small $port $port}
} -result {v1 vb0 vb1 vb2 vtune}

test testbench-1.5 {the kick by the parameter it uses on the output net} -body {
    errvo::testbench::feeds $small out ikick
} -result i1

test testbench-1.6 {a source that does not use its parameter fails} -body {
    errvo::testbench::source $small b0 b1
} -returnCodes error -result {source vb0 on port b0 does not use the parameter b1}

test testbench-1.7 {a net that no source holds fails} -body {
    errvo::testbench::source $small out vdd
} -returnCodes error -result {0 voltage sources hold net out (port out) to ground in the testbench, not one}

test testbench-1.8 {an unused parameter fails} -body {
    errvo::testbench::feeds $small out vtune
} -returnCodes error -result {no element on net out (port out) of the testbench uses the parameter vtune}

test testbench-1.9 {the testbench from the schematic: the eight-pin instance, both loads and the kick into out} -constraints testbench -body {
    set drawn [errvo::testbench::parse $built osc2g4 $ports]
    list [dict get $drawn instance] [dict get $drawn nodes outb] \
        [lsort [lmap name {cload cloadb} {lindex [dict get $drawn elements $name nodes] 0}]] \
        [errvo::testbench::feeds $drawn out ikick] [dict get $drawn subcircuits]
} -result {x1 outb {out outb} ikick osc2g4}

test testbench-2.1 {the garbled testbench: a device at the top level cannot be placed} -body {
    errvo::testbench::parse [file join $cases tb_garbled.spice] osc2g4 $ports
} -returnCodes error -result {tb_garbled.spice line 14: the bench cannot place 'Q1 out vtune vss npn'}

test testbench-2.2 {a missing testbench fails} -body {
    errvo::testbench::parse [file join $cases absent.spice] osc2g4 $ports
} -returnCodes error -match glob -result {testbench netlist *absent.spice is missing}

test testbench-2.3 {no instance of the cell fails} -body {
    errvo::testbench::parse [altered none.spice 12 12] osc2g4 $ports
} -returnCodes error -result {none.spice holds 0 instances of osc2g4 at its top level, not one}

test testbench-2.4 {two instances of the cell fail} -body {
    errvo::testbench::parse [altered two.spice 12 12 {x1 vdd vss b0 b1 b2 vtune out outb osc2g4} {x2 vdd vss b0 b1 b2 vtune out outb osc2g4}] osc2g4 $ports
} -returnCodes error -result {two.spice holds 2 instances of osc2g4 at its top level, not one}

test testbench-2.5 {an instance of the first cut's seven pins fails} -body {
    errvo::testbench::parse [altered pins.spice 12 12 {x1 vdd vss b0 b1 b2 vtune out osc2g4}] osc2g4 $ports
} -returnCodes error -result {pins.spice: x1 has 7 nodes and osc2g4 has 8 ports (vdd vss b0 b1 b2 vtune out outb)}

test testbench-2.6 {an initial condition cannot be placed} -body {
    errvo::testbench::parse [altered ic.spice 12 12 {x1 vdd vss b0 b1 b2 vtune out outb osc2g4} {.ic v(out)=1.2}] osc2g4 $ports
} -returnCodes error -result {ic.spice line 14: the bench cannot place '.ic v(out)=1.2'}

test testbench-2.7 {a subcircuit without .ends fails} -body {
    errvo::testbench::parse [altered ends.spice 27 27] osc2g4 $ports
} -returnCodes error -result {ends.spice: .subckt without .ends}

test testbench-2.8 {a control block without .endc fails} -body {
    errvo::testbench::parse [altered endc.spice 18 18] osc2g4 $ports
} -returnCodes error -result {endc.spice: .control without .endc}

test testbench-2.9 {an unbalanced parenthesis fails} -body {
    errvo::testbench::parse [altered paren.spice 10 11 {I1 0 out pulse(0 {ikick} 0.2n 20p 20p 0.2n}] osc2g4 $ports
} -returnCodes error -result {paren.spice line 11: unbalanced quote, brace or parenthesis in 'I1 0 out pulse(0 {ikick} 0.2n 20p 20p 0.2n'}

test testbench-2.10 {an element named twice fails} -body {
    errvo::testbench::parse [altered twice.spice 6 6 {Vb2 b2 0 {b2}} {vb2 b2 0 0}] osc2g4 $ports
} -returnCodes error -result {twice.spice line 8: element vb2 is there twice}

cleanupTests
file delete -force [temporaryDirectory]
