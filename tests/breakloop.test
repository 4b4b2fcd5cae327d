package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require errvo::netlist
package require errvo::openloop

set schematic [file join $root build netlist osc2g4.spice]
testConstraint schematic [file exists $schematic]
set rule [dict get $errvo::openloop::settings break]

proc texts {cards} {
    lmap card $cards {lindex $card 1}
}

proc read_text {file} {
    set in [open $file r]
    set text [read $in]
    close $in
    return $text
}

# the break of the openloop bench's settings
proc open_loop {text args} {
    errvo::netlist::breakloop [errvo::netlist::cards $text] osc2g4 $::rule {*}$args
}

# the common-source loop in the form of the project's extracted netlist: X cards, M1's
# drain and source swapped, the spiral's ends in the other order, unlabelled nets numbered
set extracted {
.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb
X1 outb out vss inductor2 w=1.2e-05 s=2.1e-06 d=0.00014 nr_r=6
X2 vss outb out vss sg13_lv_nmos w=0.000128 l=1.3e-07 ng=16 m=1
X3 outb vss cap_cmim w=1.3565e-05 l=1.3565e-05 m=1
X4 out vss cap_cmim w=1.1525e-05 l=1.1525e-05 m=1
X5 out pbias vdd vdd sg13_lv_pmos w=0.00012 l=1e-06 ng=40 m=1
X6 3 b0 4 vss sg13_lv_nmos w=1e-05 l=1.3e-07 ng=2 m=1
X7 out 3 cap_cmim w=4e-06 l=4e-06 m=1
X8 4 outb cap_cmim w=4e-06 l=4e-06 m=1
C1 out outb 1.2e-15
.ends osc2g4
}

test breakloop-1.1 {the schematic netlist: M1's gate moves off outb to the new net} -constraints schematic -body {
    set cards [errvo::netlist::load $schematic]
    set opened [errvo::netlist::breakloop $cards osc2g4 $rule]
    set lines [texts [dict get $opened cards]]
    lassign [lsearch -all -inline -regexp $lines {^XM1 }] closed open
    list [dict get $opened cell] [dict get $opened ports] [dict get $opened device] [dict get $opened label] \
        [regexp {^XM1 out outb vss vss sg13_lv_nmos } $closed] [expr {$open eq [string map {" outb " " break "} $closed]}] \
        [lsearch -all -inline -regexp $lines {^\.subckt }]
} -result {osc2g4_open {vdd vss b0 b1 b2 vtune out outb break} xm1 outb 1 1 {{.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb} {.subckt osc2g4_open vdd vss b0 b1 b2 vtune out outb break}}}

test breakloop-1.2 {every other card of the opened cell is the cell's own} -constraints schematic -body {
    set cards [errvo::netlist::load $schematic]
    set opened [errvo::netlist::breakloop $cards osc2g4 $rule]
    set lines [texts [dict get $opened cards]]
    set count [llength $cards]
    set before [lrange $lines 1 $count-2]
    set after [lrange $lines $count+1 end-1]
    list [expr {[llength $lines] - 2 * $count}] [llength [lmap a $before b $after {expr {$a eq $b ? [continue] : $b}}]]
} -result {0 1}

test breakloop-2.1 {the extracted form: drain and source swapped, the spiral's ends reversed, numbered inner nets} -body {
    set opened [open_loop $extracted]
    list [dict get $opened device] [dict get $opened ports] [lsearch -inline -regexp [texts [dict get $opened cards]] {^X2 .* break }]
} -result {x2 {vdd vss b0 b1 b2 vtune out outb break} {X2 vss break out vss sg13_lv_nmos w=0.000128 l=1.3e-07 ng=16 m=1}}

test breakloop-2.2 {M cards serve as X cards do} -body {
    set text [string map {{X2 vss outb out vss} {M$1 out outb vss vss}} $extracted]
    set opened [open_loop $text]
    list [dict get $opened device] [lindex [lsearch -all -inline -regexp [texts [dict get $opened cards]] {^M\$1 }] end]
} -result {{m$1} {M$1 out break vss vss sg13_lv_nmos w=0.000128 l=1.3e-07 ng=16 m=1}}

test breakloop-2.3 {another cell reuses the break with other data: a PMOS gate on an inner net} -body {
    set text {
.subckt vco vdd vss tp tn
XM7 tp gp vdd vdd sg13_lv_pmos w=10u l=0.2u
XL7 tp gp vss inductor2 w=8u s=2.1u d=100u nr_r=4
XM8 tn gn vss vss sg13_lv_nmos w=10u l=0.2u
XL8 tn gn vss inductor2 w=8u s=2.1u d=100u nr_r=4
.ends
}
    set pmos {models sg13_lv_pmos kind PMOS pins {drain gate source bulk} terminal gate label gp
        on {source vdd} through {drain inductor2}}
    set opened [errvo::netlist::breakloop [errvo::netlist::cards $text] vco $pmos -name vco_p -net open_p]
    list [dict get $opened device] [dict get $opened ports] [lindex [lsearch -all -inline -regexp [texts [dict get $opened cards]] {^XM7 }] end]
} -result {xm7 {vdd vss tp tn gp open_p} {XM7 tp open_p vdd vdd sg13_lv_pmos w=10u l=0.2u}}

test breakloop-2.4 {the opened cell keeps the cell's parameters and closes under its own name} -body {
    set text ".subckt osc2g4 vss out outb params: scale=1\nXM1 out outb vss vss sg13_lv_nmos w=\{scale*10u\}\nXL1 out outb vss inductor2 w=12u\n.ends osc2g4\n"
    lrange [texts [dict get [open_loop $text] cards]] 4 end
} -result {{.subckt osc2g4_open vss out outb break params: scale=1} {XM1 out break vss vss sg13_lv_nmos w={scale*10u}} {XL1 out outb vss inductor2 w=12u} {.ends osc2g4_open}}

set missing {no NMOS gate on outb in osc2g4: no sg13_lv_nmos of osc2g4 has its source on vss and its drain joined to its gate's net through an instance of inductor2, so the loop has no break point}

test breakloop-3.1 {the schematic netlist with M1's gate off outb has no NMOS gate on outb} -constraints schematic -body {
    set text [read_text $schematic]
    if {![regsub -line {^(XM1 out) outb } $text {\1 pbias } text]} {
        error "the schematic netlist has no line XM1 out outb"
    }
    open_loop $text
} -returnCodes error -result $missing

test breakloop-3.2 {the extracted form without the spiral between drain and gate has no break point} -body {
    open_loop [regsub -line {^X1 outb out vss inductor2 .*$} $extracted {}]
} -returnCodes error -result $missing

test breakloop-3.3 {an NMOS whose source is not on vss is no break point} -body {
    open_loop [string map {{X2 vss outb out vss} {X2 9 outb out vss}} $extracted]
} -returnCodes error -result $missing

test breakloop-3.4 {the extracted form with g unlabelled fails on the label} -body {
    open_loop [string map {{ vtune out outb} { vtune out} outb 5} $extracted]
} -returnCodes error -result {the gate of x2 in osc2g4 is on net '5', not on the labelled net outb; the net needs that label}

test breakloop-3.5 {the schematic netlist with g unlabelled fails on the label} -constraints schematic -body {
    set text [read_text $schematic]
    regsub -line {^(\.subckt osc2g4 .*) outb$} $text {\1} text
    open_loop [string map {outb 12} $text]
} -returnCodes error -result {the gate of xm1 in osc2g4 is on net '12', not on the labelled net outb; the net needs that label}

test breakloop-3.6 {two fingers left apart are no single break point} -body {
    open_loop [string map {{X3 outb vss} {X9 out outb vss vss sg13_lv_nmos w=8e-06 l=1.3e-07 ng=1 m=1
X3 outb vss}} $extracted]
} -returnCodes error -result {2 devices of osc2g4 (x2, x9) meet the rule of the NMOS gate on outb, so the break point is not one}

test breakloop-3.7 {a rule that names a terminal the device lacks fails} -body {
    errvo::netlist::breakloop [errvo::netlist::cards $extracted] osc2g4 [dict replace $rule terminal base]
} -returnCodes error -result {the loop break names a terminal base, which is none of the NMOS terminals drain, gate, source, bulk}

test breakloop-3.8 {a new net that the cell has already fails} -body {
    open_loop $extracted -net pbias
} -returnCodes error -result {subcircuit osc2g4 has a net pbias already, so the loop break can't add it}

test breakloop-3.9 {a netlist without the cell fails} -body {
    open_loop [string map {osc2g4 other} $extracted]
} -returnCodes error -result {the netlist defines no subcircuit osc2g4}

test breakloop-3.10 {the rule needs its keys} -body {
    errvo::netlist::breakloop [errvo::netlist::cards $extracted] osc2g4 [dict remove $rule label]
} -returnCodes error -result {the loop break's rule needs label}

cleanupTests
