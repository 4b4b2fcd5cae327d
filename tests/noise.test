package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require errvo::openloop

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : [temporaryDirectory]}] errvo-noise-[pid]]
file mkdir $scratch
set schematic [file join $root build netlist osc2g4.spice]
set extracted [file join $root build extract osc2g4.spice]
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]
    && [file exists [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]}]
testConstraint schematic [expr {[file exists $schematic] && [file exists [file join $root build netlist tb_osc2g4.spice]]}]
testConstraint extracted [file exists $extracted]
set pi [expr {acos(-1)}]

proc write {name text} {
    set file [file join $::scratch $name]
    file mkdir [file dirname $file]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
    return $file
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

proc db {ratio} {
    expr {10 * log10($ratio)}
}

# A made-up closed loop at 2.4 GHz over 20 whole cycles from 1 ns, on time steps that
# alternate between 2 and 3.5 ps. d swings 0.3 V about 0.45 V with a third harmonic of
# 50 mV. Out of the drain come -0.3 mA DC, 0.3 mA in phase with d (a 1 kOhm load),
# 0.4 mA in quadrature and a second harmonic of 0.1 mA.
proc waveforms {} {
    set f 2.4e9
    set w [expr {2 * $::pi * $f}]
    set time {}
    set voltage {}
    set current {}
    set t 0.0
    set step 0
    while {$t <= 10e-9} {
        set phase [expr {$w * $t + 0.4}]
        lappend time $t
        lappend voltage [expr {0.45 + 0.3 * cos($phase) + 0.05 * cos(3 * $phase)}]
        lappend current [expr {-0.3e-3 + 0.3e-3 * cos($phase) - 0.4e-3 * sin($phase) + 0.1e-3 * cos(2 * $phase + 1)}]
        set t [expr {$t + (($step % 2) ? 3.5e-12 : 2e-12)}]
        incr step
    }
    list $time $voltage $current 1e-9 [expr {1e-9 + 20 / $f}] $f
}

test noise-1.1 {Ps by hand on a made-up waveform: V^2/(2 R), with R = 1 kOhm} -body {
    lassign [waveforms] time voltage current a b f
    # Only the in-phase part of the fundamental carries power: 0.3^2/(2 1k) = 45 uW.
    near [expr {[errvo::openloop::power $time $voltage $current $a $b $f] / 45e-6}] 1.0 1e-3
} -result ok

test noise-1.2 {the current's sign: into the drain the same current takes power} -body {
    lassign [waveforms] time voltage current a b f
    set into [lmap value $current {expr {-$value}}]
    near [expr {[errvo::openloop::power $time $voltage $into $a $b $f] / 45e-6}] -1.0 1e-3
} -result ok

# the circuit and testbench of a cell netlist in tests/cases, on the ideal header
proc ideal {file} {
    set circuit [errvo::bench::circuit [file join $::cases header_ideal.spice] [file join $::cases $file] osc2g4]
    list $circuit [errvo::testbench::parse [file join $::cases tb_small.spice] osc2g4 [dict get $circuit ports]]
}

proc run {name deck} {
    set folder [file join $::scratch $name]
    errvo::ngspice::prepare $folder $deck
    errvo::ngspice::simulate [list $folder]
    return $folder
}

# The saturating ideal Pierce: its coil's 2 kOhm is the tank's only loss, so the power
# that the meter reads must equal V^2/(2 R) with V the peak swing across the coil,
# which errvo::wave::swing reads from v(out) - v(outb) apart from the meter.
test noise-1.3 {Ps of the ideal fixture equals V^2/(2 R) of its tank within 2 %} -constraints ngspice -body {
    lassign [ideal noise_pierce.spice] circuit testbench
    set folder [run pierce [errvo::openloop::closed $circuit $testbench 0 0]]
    set found [errvo::openloop::carrier $folder]
    lassign [errvo::wrdata::load [file join $folder tran.dat] 4] time output complement supply current
    set across [lmap a $output b $complement {expr {$a - $b}}]
    set swing [errvo::wave::swing $time $across [dict get $found from] [dict get $found to]]
    list [dict get $found state] [near [expr {[dict get $found ps] / ($swing ** 2 / (2 * 2e3))}] 1.0 0.02]
} -result {steady ok}

test noise-1.4 {a closed loop that does not oscillate has no Ps} -body {
    set lines {}
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {$i * 1e-11}]
        lappend lines [format "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e" $t 0.43 $t 0.43 $t -3e-4 $t -3e-4]
    }
    set folder [file join $scratch still]
    write [file join still tran.dat] [join $lines \n]\n
    errvo::openloop::carrier $folder
} -result {state none reason {fewer than 21 rising crossings of the mean after 30e-9}}

# Made-up contributions at g: the spiral's 3 nV/sqrt(Hz), M1's 4 nV with two of its
# generators, and port 2's resistor outside the cell, 5 nV. The total is their root sum
# of squares. F = (3^2 + 4^2)/3^2 = 25/9, 4.4370 dB; port 2's resistor does not count.
proc contributions {{total {}}} {
    if {$total eq ""} {
        set total [expr {sqrt(9 + 16 + 25) * 1e-9}]
    }
    dict create frequency {2.399e9 2.4e9 2.401e9} vectors [dict create \
        inoise_spectrum {1 1 1} onoise_spectrum [list 0 $total 0] \
        onoise_r.x1.xl1.rseries {0 3e-9 0} onoise_r.x1.xl1.rseries_thermal {0 3e-9 0} \
        onoise_n.x1.xm1.nsg13_lv_nmos {0 4e-9 0} onoise_n.x1.xm1.nsg13_lv_nmos_idid {0 3.9e-9 0} \
        {onoise_n.x1.xm1.nsg13_lv_nmos_end 1 thermal noise} {0 0.9e-9 0} onoise_rport2 {0 5e-9 0}]
}

test noise-2.1 {F by hand from made-up contributions} -body {
    format %.4f [errvo::openloop::factor [contributions] x1 {xl1 xc1} 2.4e9]
} -result 4.4370

test noise-2.2 {contributions that do not add up to the total fail with a message} -body {
    errvo::openloop::factor [contributions 9e-9] x1 {xl1 xc1} 2.4e9
} -returnCodes error -result {the noise contributions add up to 5e-17 V^2/Hz, not to the total 8.1e-17 V^2/Hz}

test noise-2.3 {a missing noise output fails with a message} -body {
    errvo::openloop::spectra [file join $scratch nowhere noise.raw]
} -returnCodes error -match glob -result {noise file */nowhere/noise.raw is missing}

# a noise file as ngspice writes it
set noise "Title: * x
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t2.409000000000000e+09
\t7.468687174680380e-10
\t6.711835644383341e-10

 1\t2.410000000000000e+09
\t7.462470002241818e-10
\t6.708672115954833e-10

 2\t2.411000000000000e+09
\t7.456260216484453e-10
\t6.705513097624112e-10

"

test noise-2.4 {the noise output as ngspice writes it} -body {
    set spectra [errvo::openloop::spectra [write whole.raw $noise]]
    list [dict get $spectra frequency] [dict keys [dict get $spectra vectors]] [dict get $spectra vectors onoise_spectrum]
} -result {{2409000000.0 2410000000.0 2411000000.0} {inoise_spectrum onoise_spectrum} {6.711835644383341e-10 6.708672115954833e-10 6.705513097624112e-10}}

test noise-2.5 {a noise output cut short fails with a message} -body {
    errvo::openloop::spectra [write short.raw [string range $noise 0 [string first " 1\t" $noise]-1]]
} -returnCodes error -match glob -result {the noise file */short.raw is garbled: it holds 4 numbers, where 3 points of 3 variables take 12}

test noise-2.6 {a noise output with a word for a number fails with a message} -body {
    errvo::openloop::spectra [write word.raw [string map {6.708672115954833e-10 nan} $noise]]
} -returnCodes error -match glob -result {the noise file */word.raw is garbled: it holds 'nan', which is not a finite number}

# The schematic's resonator by hand: the spiral, C1 and C2, the bank's coupling
# capacitors and feed resistors and the varactor's, reached from out and outb through
# cap_cmim and rppd. Not M1, MP, the mirror (MR, RR, CB), the switches, the varactor's
# devices or its well feed RT, which lies behind the varactor.
test noise-2.7 {the resonator's own elements on the schematic netlist} -constraints schematic -body {
    set circuit [errvo::bench::circuit [file join $cases header_ideal.spice] $schematic osc2g4]
    lsort [errvo::openloop::resonator $circuit]
} -result {xc1 xc2 xck0d xck0g xck1d xck1g xck2d xck2g xcvd xcvg xl1 xrk0d xrk0g xrk1d xrk1g xrk2d xrk2g xrvd xrvg}

# The same by hand on the extracted netlist, whose instances are numbered: X1 to X10 are
# the tank's cap_cmim, X12 the spiral, X13 to X20 the bank's and varactor's feeds. X11
# (CB), X21 (RR), X22 (RT) and the transistors X23 to X30 are not the resonator's.
test noise-2.8 {the resonator's own elements on the extracted netlist, through its parasitic capacitors} -constraints extracted -body {
    set circuit [errvo::bench::circuit [file join $cases header_ideal.spice] $extracted osc2g4]
    lsort -dictionary [errvo::openloop::resonator $circuit]
} -result {x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x12 x13 x14 x15 x16 x17 x18 x19 x20}

# The F fixtures run the bench's own sweeps and noise deck.
proc factor {file} {
    lassign [ideal $file] circuit testbench
    set name [file rootname $file]
    set levels [errvo::openloop::Levels 0 0]
    set found [dict get [errvo::openloop::Run [file join $::scratch $name] $circuit $testbench [dict create run $levels] 1 $name] run]
    set folder [run $name-noise [errvo::openloop::deck $circuit $testbench [errvo::openloop::Break $circuit] $levels {} 50 \
        $name [dict get $found f0]]]
    errvo::openloop::factor [errvo::openloop::spectra [file join $folder noise.raw]] [dict get $testbench instance] \
        [errvo::openloop::resonator $circuit] [dict get $found f0]
}

test noise-2.9 {F of an opened ideal fixture whose only noise is the tank's resistor is 0 dB} -constraints ngspice -body {
    near [factor noise_tank.spice] 0.0 0.1
} -result ok

# 6 kOhm across the tank beside the coil's 2 kOhm: F = 1 + 2/6 = 4/3, 1.2494 dB.
test noise-2.10 {F of the fixture with an added resistor across the tank is the hand F} -constraints ngspice -body {
    near [factor noise_shunt.spice] 1.2494 0.01
} -result ok

# A spectrum of A/f + B with A = 1e-11 V^2 and B = 1e-18 V^2/Hz at ten points a
# decade from 1 kHz to 100 MHz has its corner at A/B = 10 MHz. At 794.3 kHz it is
# 1.2589e-17 + 1e-18 = 1.359e-17 V^2/Hz, and twice the density there is four times that.
proc spectrum {a b} {
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= 50} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 10.0)}]
        lappend frequencies $f
        lappend densities [expr {sqrt($a / $f + $b)}]
    }
    list $frequencies $densities
}

test noise-3.1 {fc by hand from a spectrum of A/f + B} -body {
    near [expr {[errvo::openloop::corner {*}[spectrum 1e-11 1e-18]] / 1e6}] 10.0 1e-6
} -result ok

test noise-3.2 {a spectrum with a peak has no corner to read} -body {
    lassign [spectrum 1e-11 1e-18] frequencies densities
    lset densities 30 [expr {2 * [lindex $densities 29]}]
    errvo::openloop::corner $frequencies $densities
} -returnCodes error -result {the noise at d rises from 1.359e-17 to 5.436e-17 V^2/Hz between 794328 and 1e+06 Hz, so the spectrum is no sum of 1/f and white noise and has no flicker corner to read}

# runs on the schematic netlist at tt
proc header {} {
    set limits [errvo::config::load [file join $::root signoff osc2g4.limits.toml]]
    write header_tt.spice [errvo::config::header [errvo::config::corner $limits tt] [list [file join $::root spice spiral.lib]]]
}

proc circuit {} {
    set circuit [errvo::bench::circuit [header] $::schematic osc2g4]
    list $circuit [errvo::openloop::Testbench $::root $circuit]
}

# The opened bench's noise at d from 1 kHz to 100 MHz. With the review's 100 pF blocks
# the choke and blocks resonate near 503 kHz, and the spectrum has a notch and a peak
# there (round 2, R2.5). The bench's own 1 uF blocks move that resonance to 5 kHz.
test noise-3.3 {R2.5: the opened bench's spectrum at d fails the fc reading} -constraints {ngspice schematic} -body {
    lassign [circuit] circuit testbench
    set deck [errvo::openloop::deck $circuit $testbench [errvo::openloop::Break $circuit] [errvo::openloop::Levels 2 0] {} 50 opened]
    if {[regsub -all -line {^(Cport[12] \S+ \S+) 1e-6$} $deck {\1 100e-12} deck] != 2} {
        error "the deck has no two port blocks of 1 uF"
    }
    set deck [string map [list "\n.endc" "\nnoise v(out) vport1 dec 10 1e3 100e6\nsetplot noise1\nwrdata noise.dat onoise_spectrum\n.endc"] $deck]
    set folder [run opened-low $deck]
    errvo::openloop::corner {*}[errvo::wrdata::load [file join $folder noise.dat] 1]
} -returnCodes error -match glob -result {the noise at d rises from * V^2/Hz between * and * Hz, so the spectrum is no sum of 1/f and white noise and has no flicker corner to read}

# The bench's reading of code 2 at vtune 0 with the ports simulated at z0 Ohm: the
# results of Run and Leeson, and the run folder.
proc leeson {z0} {
    lassign [circuit] circuit testbench
    set saved $errvo::openloop::settings
    dict set errvo::openloop::settings z0 $z0
    try {
        set folder [file join $::scratch leeson-$z0]
        set cases [dict create c2_v0 [errvo::openloop::Levels 2 0]]
        set results [errvo::openloop::Run $folder $circuit $testbench $cases 2 "z0 $z0"]
        set results [errvo::openloop::Leeson $folder $circuit $testbench $results {c2_v0 {2 0}} 2 "z0 $z0"]
    } finally {
        set errvo::openloop::settings $saved
    }
    list [dict get $results c2_v0] $folder
}

# F, Ps and the estimate must not move with the port reference (round 1, finding 6):
# port 2's resistor loads g, the output net, and so scales every contribution alike,
# and Ps comes from the closed loop. At 20 and 200 Ohm the tank's loading changes by
# far more than 0.1 dB.
test noise-4.1 {Ps, F and the estimate do not move when the port reference goes from 20 to 200 Ohm} -constraints {ngspice schematic} -body {
    set low [lindex [leeson 20] 0]
    set high [lindex [leeson 200] 0]
    list [near [dict get $low nf_db] [dict get $high nf_db] 0.1] \
        [near [db [dict get $low ps]] [db [dict get $high ps]] 0.1] \
        [near [dict get $low leeson_dbc] [dict get $high leeson_dbc] 0.1]
} -result {ok ok ok}

# Re(1/Z) at d at frequency, from an AC run of a deck with a probe current into out.
proc conductance {name deck frequency} {
    set commands [format "ac lin 1 %.9g %.9g\nlet conductance = real(1/v(out))\nprint conductance > y.txt" $frequency $frequency]
    set deck [string map [list "\n.control" "\nIprobe 0 out dc 0 ac 1\n.control" "\n.endc" "\n$commands\n.endc"] $deck]
    set folder [run $name $deck]
    set in [open [file join $folder y.txt] r]
    set text [read $in]
    close $in
    if {![regexp {^\s*conductance\s*=\s*(\S+)\s*$} $text -> value]} {
        error "$folder/y.txt holds '$text'"
    }
    return $value
}

# R2.4: a second reading of Ps, 1/2 |V_d|^2 Re(Y) at d at the closed loop's amplitude
# and frequency, where Y is the admittance of everything but M1's drain. In the gate
# replica, M1's drain leaves d for a net of its own that a 1 mH choke feeds from d, so
# the bias stays the loop's, and that a VCVS copies d's AC voltage onto through 1 uF.
# g then sees M1's gate as in the loop, Miller capacitance included, and d sees none
# of M1's drain. The opened bench's reading instead has both ports' reference resistors
# on M1's gate and on g; it must miss by more than 0.5 dB.
test noise-4.2 {R2.4: Ps from the closed loop agrees with the gate replica's reading, not with the opened bench's} -constraints {ngspice schematic} -body {
    lassign [leeson 50] found folder
    lassign [circuit] circuit testbench
    set closed [errvo::openloop::carrier [file join $folder c2_v0_closed]]
    lassign [errvo::wrdata::load [file join $folder c2_v0_closed tran.dat] 4] time output complement supply current
    set amplitude [tcl::mathfunc::hypot {*}[errvo::openloop::Fundamental $time $output \
        [dict get $closed from] [dict get $closed to] [dict get $closed frequency]]]
    set frequency [dict get $closed frequency]
    set levels [errvo::openloop::Levels 2 0]

    # the gate replica
    set meter [errvo::netlist::meter [dict get $circuit cards] osc2g4 [dict get $errvo::openloop::settings break] drain]
    set cards {}
    foreach card [dict get $meter cards] {
        if {[lindex $card 1] eq "vmeter meter out 0"} {
            lappend cards [list 0 "Lreplica meter out 1m"] [list 0 "Creplica meter replica 1u"] [list 0 "Ereplica replica vss out vss 1"]
        } else {
            lappend cards $card
        }
    }
    set replica [conductance replica [errvo::openloop::deck [dict replace $circuit cards $cards] $testbench {} $levels {} 50 replica] $frequency]

    # the opened bench at its own reference
    set reference [dict get $found z0]
    set deck [errvo::openloop::deck $circuit $testbench [errvo::openloop::Break $circuit] $levels {} $reference opened]
    if {[regsub -all -line {^Vport([12]) (port[12]) 0 dc 0 ac 1 portnum [12] z0 (\S+)$} $deck {Rport\1 \2 0 \3} deck] != 2} {
        error "the deck has no two port sources"
    }
    set opened [conductance opened $deck $frequency]

    set ps [dict get $found ps]
    list [near [db [expr {0.5 * $amplitude ** 2 * $replica / $ps}]] 0.0 0.5] \
        [expr {abs([db [expr {0.5 * $amplitude ** 2 * $opened / $ps}]]) > 0.5}]
} -result {ok 1}

# M1 in the schematic's form, and in the extracted form with its drain and source
# swapped and numbered nets
set cell {.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb
XL1 out outb vss inductor2 w=12u s=2.1u d=140u nr_r=6
XM1 out outb vss vss sg13_lv_nmos w=128u l=0.13u ng=16 m=1
XC1 outb vss cap_cmim w=13.565u l=13.565u m=1
.ends
}
set swapped {.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb
X1 outb out vss inductor2 w=1.2e-05 s=2.1e-06 d=0.00014 nr_r=6
X2 vss outb out vss sg13_lv_nmos w=0.000128 l=1.3e-07 ng=16 m=1
X3 3 b0 out vss sg13_lv_nmos w=1e-05 l=1.3e-07 ng=2 m=1
.ends osc2g4
}

proc metered {text args} {
    set found [errvo::netlist::meter [errvo::netlist::cards $text] osc2g4 [dict get $errvo::openloop::settings break] drain {*}$args]
    list [lmap card [dict get $found cards] {lindex $card 1}] [dict get $found device] [dict get $found node]
}

test noise-6.1 {the meter sits between M1's drain and out in the schematic's form} -body {
    metered $cell
} -result {{{.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb} {XL1 out outb vss inductor2 w=12u s=2.1u d=140u nr_r=6} {XM1 meter outb vss vss sg13_lv_nmos w=128u l=0.13u ng=16 m=1} {vmeter meter out 0} {XC1 outb vss cap_cmim w=13.565u l=13.565u m=1} .ends} xm1 out}

test noise-6.2 {the meter finds M1 by connectivity where the netlist swaps its drain and source} -body {
    metered $swapped
} -result {{{.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb} {X1 outb out vss inductor2 w=1.2e-05 s=2.1e-06 d=0.00014 nr_r=6} {X2 vss outb meter vss sg13_lv_nmos w=0.000128 l=1.3e-07 ng=16 m=1} {vmeter meter out 0} {X3 3 b0 out vss sg13_lv_nmos w=1e-05 l=1.3e-07 ng=2 m=1} {.ends osc2g4}} x2 out}

test noise-6.3 {the meter refuses a net that the cell has already} -body {
    metered $swapped -net 3
} -returnCodes error -result {subcircuit osc2g4 has a net 3 already, so the meter can't add it}

test noise-5.1 {the bench outside signoff refuses a limits file that names the kit nokit} -body {
    set other [file join $scratch nokit]
    write [file join nokit signoff osc2g4.limits.toml] "kit = \"nokit\"\n\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"
    errvo::bench::standalone $other [list --corner tt --netlist [file join $cases pierce_ideal.spice] --dir [file join $other run]]
} -returnCodes error -result {errvo works with the ihp-sg13g2 kit only, not with 'nokit'}

cleanupTests
file delete -force $scratch
