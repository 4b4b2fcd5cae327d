package require Tcl 8.6
package require errvo::bench
package require errvo::complex
package require errvo::config
package require errvo::loop
package require errvo::netlist
package require errvo::ngspice
package require errvo::sparam
package require errvo::testbench
package require errvo::twoport
package provide errvo::openloop 0.1

namespace eval errvo::openloop {
    namespace export main designer deck locate measure report

    # The loop breaks at M1's gate, the gate of the NMOS whose source is on vss and
    # whose drain reaches the gate's net through the spiral. The ports simulate at z0
    # and the tool renormalises S to the reference impedance, which lies between floor
    # and ceiling. The wide sweep is start to stop in points; the fine one spans f0 by
    # span either way in fine points. The choke of 1 mH is 3 MOhm at 0.5 GHz, so it is
    # open over the sweep and only holds the gate's DC level. Keep the DC blocks at
    # 1 uF: 1 F blocks spoil the matrix, and the phase of G then jumps by some 0.03
    # degrees from point to point, which puts 20 % of noise on the phase slope.
    variable settings {
        cell osc2g4
        testbench build/netlist/tb_osc2g4.spice
        netlist build/netlist/osc2g4.spice
        limits signoff/osc2g4.limits.toml
        configuration signoff/osc2g4.toml
        hint {signoff sim signoff/osc2g4.toml openloop --corner tt --schematic}
        break {
            models sg13_lv_nmos
            kind NMOS
            pins {drain gate source bulk}
            swapped {drain source}
            terminal gate
            label outb
            on {source vss}
            through {drain inductor2}
        }
        z0 50.0
        start 0.5e9
        stop 10e9
        points 1901
        span 0.1
        fine 401
        floor 10.0
        ceiling 10e3
        choke 1e-3
        block 1e-6
    }
    variable usage "usage: errvo openloop \[--corner NAME\] \[--code 0-7\] \[--vtune VOLTS\] \[--netlist FILE\] \[--kit NAME\] \[--dir FOLDER\]"
}

# The cards of the circuit with the cell's loop broken, as errvo::netlist::breakloop
# gives them.
proc errvo::openloop::Break {circuit} {
    variable settings
    return [errvo::netlist::breakloop [dict get $circuit cards] [dict get $settings cell] [dict get $settings break]]
}

# The deck of one run: the testbench around the opened cell (or the closed one where
# opened is empty), the levels (a dict of b0, b1, b2 and vtune), an .op that prints
# the supply current into op.txt, and where sweep is {start stop points} an .sp sweep
# with ports of reference z0 that writes sp.dat.
proc errvo::openloop::deck {circuit testbench opened levels sweep z0 title} {
    variable settings
    set lines [list "* $title"]
    set cards [expr {$opened eq "" ? [dict get $circuit cards] : [dict get $opened cards]}]
    foreach card $cards {
        lappend lines [lindex $card 1]
    }

    # the testbench, with its instance of the cell opened
    set instance [dict get $testbench instance]
    set supply [errvo::testbench::source $testbench vdd vdd]
    set nets {}
    dict for {name element} [dict get $testbench elements] {
        lappend nets {*}[dict get $element nodes]
    }
    set input loop_input
    set output loop_output
    foreach net [list $input $output] {
        if {$net in $nets} {
            error "the testbench has a net $net already, which the open loop needs for its ports"
        }
    }
    if {$opened ne ""} {
        set label [dict get $opened label]
        set count [llength [dict get $testbench elements $instance nodes]]
        set added [lrange [dict get $opened ports] $count end]
        if {[dict exists $testbench nodes $label]} {
            set output [dict get $testbench nodes $label]
            set wanted [list [dict get $opened net]]
        } else {
            set wanted [list $label [dict get $opened net]]
        }
        if {$added ne $wanted} {
            error "the opened cell's ports end in '$added', not in '$wanted'"
        }
    }
    foreach card [dict get $testbench cards] {
        set line [lindex $card 1]
        if {$opened ne "" && [string tolower [lindex [errvo::netlist::words $line] 0]] eq $instance} {
            set words [errvo::netlist::words $line]
            set nodes [expr {[llength $added] == 2 ? [list $output $input] : [list $input]}]
            set line [join [concat [lrange $words 0 $count] $nodes [list [dict get $opened cell]] \
                [lrange $words [expr {$count + 2}] end]]]
        }
        lappend lines $line
    }

    # parameters that neither the header nor the cell netlist sets
    lappend lines {*}[errvo::bench::parameters $circuit $testbench {vdd b0 b1 b2 vtune ikick}]
    set values {}
    foreach key {b0 b1 b2 vtune} {
        lappend values $key=[dict get $levels $key]
    }
    lappend lines ".param [join $values] ikick=0"

    # choke, and ports through the bench's DC blocks
    if {$opened ne ""} {
        set block [dict get $settings block]
        lappend lines "Lchoke $output $input [dict get $settings choke]" \
            "Cport1 port1 $input $block" "Vport1 port1 0 dc 0 ac 1 portnum 1 z0 $z0" \
            "Cport2 port2 $output $block" "Vport2 port2 0 dc 0 ac 1 portnum 2 z0 $z0"
    }

    lappend lines .control op "let supply_current = -i($supply)" "print supply_current > op.txt"
    if {[llength $sweep]} {
        lassign $sweep start stop points
        lappend lines [format "sp lin %d %.9g %.9g" $points $start $stop] {*}[errvo::sparam::commands sp.dat]
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# The supply current that a run's .op printed, in amperes.
proc errvo::openloop::current {folder} {
    set file [file join $folder op.txt]
    if {![file exists $file]} {
        error "the operating point file $file is missing"
    }
    set in [open $file r]
    set text [read $in]
    close $in
    if {![regexp {^\s*supply_current\s*=\s*(\S+)\s*$} $text -> value] || ![string is double -strict $value]} {
        error "the operating point file $file holds '[string trim $text]', not the supply current"
    }
    return $value
}

proc errvo::openloop::Gains {sweep} {
    return [lmap s [dict get $sweep s] {errvo::twoport::gain $s}]
}

# The oscillation that the wide sweep's self-terminated gain predicts, as
# errvo::loop::oscillation gives it.
proc errvo::openloop::locate {wide} {
    return [errvo::loop::oscillation [dict get $wide frequency] [Gains $wide]]
}

# The figures of one code and tune end from the wide sweep's oscillation and the fine
# sweep, both simulated at reference z0: f0 (Hz), gm_db, dphi_dw (s) and ql from G,
# zin (|Z11| at f0) and z0 (the reference impedance, zin clipped), s21_gm_db and me_db
# at S21's own phase zero f_s21, and k, b1 and d (|D|) at f0, all at the reference
# impedance. Where S21 has no phase zero that the reading accepts, s21_message says
# why in place of its figures.
proc errvo::openloop::measure {oscillation wide fine z0} {
    variable settings
    set frequencies [dict get $fine frequency]
    set guess [dict get $oscillation frequency]
    set best {}
    foreach crossing [errvo::loop::crossings $frequencies [Gains $fine]] {
        if {[dict get $crossing direction] eq "falling"
                && ($best eq "" || abs([dict get $crossing frequency] - $guess) < abs([dict get $best frequency] - $guess))} {
            set best $crossing
        }
    }
    if {$best eq ""} {
        error [format "the fine sweep from %.4g to %.4g GHz has no phase zero of negative slope near the wide sweep's %.4g GHz" \
            [expr {[lindex $frequencies 0] / 1e9}] [expr {[lindex $frequencies end] / 1e9}] [expr {$guess / 1e9}]]
    }
    set f0 [dict get $best frequency]
    set slope [dict get $best slope]
    set result [dict create f0 $f0 gm_db [dict get $best gain] dphi_dw $slope \
        ql [expr {-4.0 * atan(1.0) * $f0 * $slope}]]

    # reference impedance: the magnitude of the amplifier's input impedance at f0, with
    # port 2 open, since a gate's is nearly a pure capacitance
    set z [errvo::twoport::s2z [errvo::loop::sample $frequencies [dict get $fine s] $f0] $z0]
    set magnitude [errvo::complex::magnitude [lindex $z 0]]
    set reference [expr {min(max($magnitude, [dict get $settings floor]), [dict get $settings ceiling])}]
    dict set result z0 $reference
    dict set result zin $magnitude
    set renormalised [lmap s [dict get $fine s] {errvo::twoport::renormalise $s $z0 $reference}]

    set at [errvo::loop::sample $frequencies $renormalised $f0]
    dict set result k [errvo::twoport::rollet $at]
    dict set result b1 [errvo::twoport::b1 $at]
    dict set result d [errvo::complex::magnitude [errvo::twoport::determinant $at]]

    # S21 at its own phase zero, in the fine sweep or else the wide one
    set transmissions [lmap s $renormalised {lindex $s 2}]
    if {[catch {errvo::loop::oscillation $frequencies $transmissions} found options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "ERRVO"} {
            return -options $options $found
        }
        set frequencies [dict get $wide frequency]
        set renormalised [lmap s [dict get $wide s] {errvo::twoport::renormalise $s $z0 $reference}]
        if {[catch {errvo::loop::oscillation $frequencies [lmap s $renormalised {lindex $s 2}]} found options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "ERRVO"} {
                return -options $options $found
            }
            dict set result s21_message "S21 at [format %.4g $reference] Ohm has no phase zero to read: $found"
            return $result
        }
    }
    set f [dict get $found frequency]
    dict set result f_s21 $f
    dict set result s21_gm_db [dict get $found gain]
    dict set result me_db [errvo::twoport::mismatch [errvo::loop::sample $frequencies $renormalised $f]]
    return $result
}

# The figures of a loop that cannot oscillate: its gain margin is the gain where the
# phase comes nearest to zero, but at most 0 dB, so that the row fails by a figure.
proc errvo::openloop::Stopped {wide message} {
    set nearest [errvo::loop::nearest [dict get $wide frequency] [Gains $wide]]
    return [dict create state none message $message gm_db [expr {min(0.0, [dict get $nearest gain])}] \
        near [dict get $nearest frequency]]
}

# The figure lines of the bench: per code and tune end the figures of measure, and
# gm_min_db, the least gain margin. A run that cannot oscillate has only its gain margin.
proc errvo::openloop::report {results} {
    set lines {}
    set margins {}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            set name c${code}_v$end
            set found [dict get $results $name]
            lappend margins [dict get $found gm_db]
            lappend lines [errvo::bench::figure gm_${name}_db [dict get $found gm_db] %.3f]
            if {[dict get $found state] ne "ok"} {
                continue
            }
            lappend lines [errvo::bench::figure f0_${name}_mhz [expr {[dict get $found f0] / 1e6}] %.3f]
            if {![dict exists $found s21_message]} {
                lappend lines [errvo::bench::figure s21_gm_${name}_db [dict get $found s21_gm_db] %.3f] \
                    [errvo::bench::figure me_${name}_db [dict get $found me_db] %.3f]
            }
            lappend lines [errvo::bench::figure dphi_dw_${name}_ps [expr {[dict get $found dphi_dw] * 1e12}] %.2f] \
                [errvo::bench::figure ql_${name} [dict get $found ql] %.3f] \
                [errvo::bench::figure k_${name} [dict get $found k] %.4g] \
                [errvo::bench::figure b1_${name} [dict get $found b1] %.4g] \
                [errvo::bench::figure d_${name} [dict get $found d] %.4g] \
                [errvo::bench::figure z0_${name}_ohm [dict get $found z0] %.1f]
        }
    }
    lappend lines [errvo::bench::figure gm_min_db [tcl::mathfunc::min {*}$margins] %.3f]
    return $lines
}

# Run the wide sweep of each case, then the fine sweep of each that oscillates, and
# give a dict of results by case name. Cases are a dict of name and levels.
proc errvo::openloop::Run {folder circuit testbench cases jobs title} {
    variable settings
    set opened [Break $circuit]
    set z0 [dict get $settings z0]
    set sweep [list [dict get $settings start] [dict get $settings stop] [dict get $settings points]]
    set folders {}
    dict for {name levels} $cases {
        set run [file join $folder ${name}_wide]
        errvo::ngspice::prepare $run [deck $circuit $testbench $opened $levels $sweep $z0 "$title, $name, wide sweep"]
        lappend folders $run
    }
    errvo::ngspice::simulate $folders $jobs

    set results {}
    set folders {}
    dict for {name levels} $cases {
        set run [file join $folder ${name}_wide]
        set wide [errvo::sparam::load [file join $run sp.dat] [dict get $settings points]]
        dict set results $name [dict create wide $wide current [current $run]]
        if {[catch {locate $wide} found options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "ERRVO"} {
                return -options $options $found
            }
            dict set results $name [dict merge [dict get $results $name] [Stopped $wide $found]]
            continue
        }
        dict set results $name oscillation $found
        set f0 [dict get $found frequency]
        set span [dict get $settings span]
        set run [file join $folder ${name}_fine]
        errvo::ngspice::prepare $run [deck $circuit $testbench $opened $levels \
            [list [expr {$f0 * (1 - $span)}] [expr {$f0 * (1 + $span)}] [dict get $settings fine]] $z0 "$title, $name, fine sweep"]
        lappend folders $run
    }
    errvo::ngspice::simulate $folders $jobs

    dict for {name result} $results {
        if {[dict exists $result state]} {
            continue
        }
        set run [file join $folder ${name}_fine]
        set fine [errvo::sparam::load [file join $run sp.dat] [dict get $settings fine]]
        set figures [measure [dict get $result oscillation] [dict get $result wide] $fine $z0]
        dict set results $name [dict merge $result $figures [dict create state ok]]
    }
    return $results
}

proc errvo::openloop::Testbench {root circuit} {
    variable settings
    set file [file join $root [dict get $settings testbench]]
    if {![file exists $file]} {
        error "the testbench netlist $file is missing; make build writes it from the schematic"
    }
    set testbench [errvo::testbench::parse $file [dict get $settings cell] [dict get $circuit ports]]
    dict for {name element} [dict get $testbench elements] {
        set model [dict get $element model]
        if {$model ne "" && ![dict exists $circuit subcircuits $model]} {
            error "testbench instance $name uses subcircuit $model, which neither the cell netlist nor the header defines"
        }
    }
    foreach pin {b0 b1 b2 vtune} {
        errvo::testbench::source $testbench $pin $pin
    }
    return $testbench
}

# The levels of a bank code and a tune voltage: code bit k sets bk to vdd.
proc errvo::openloop::Levels {code vtune} {
    set levels {}
    foreach bit {0 1 2} {
        dict set levels b$bit [expr {$code >> $bit & 1 ? "{vdd}" : 0}]
    }
    dict set levels vtune $vtune
    return $levels
}

# The openloop bench under signoff: every code at both tune ends.
proc errvo::openloop::main {root arguments} {
    variable settings
    if {[llength $arguments]} {
        error "usage: errvo bench openloop"
    }
    set signoff [errvo::bench::signoff openloop [dict get $settings hint]]
    set jobs [errvo::bench::jobs]
    set circuit [errvo::bench::circuit [dict get $signoff header] [dict get $signoff netlist] [dict get $settings cell]]
    set testbench [Testbench $root $circuit]
    set cases {}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            dict set cases c${code}_v$end [Levels $code [expr {$end ? "{vdd}" : 0}]]
        }
    }
    set results [Run [dict get $signoff dir] $circuit $testbench $cases $jobs "open loop of osc2g4"]
    dict for {name result} $results {
        if {[dict get $result state] ne "ok"} {
            puts stderr [format "errvo: run %s cannot oscillate: %s; its gain margin is printed as %.3f dB" \
                $name [dict get $result message] [dict get $result gm_db]]
        } elseif {[dict get $result gm_db] <= 0} {
            puts stderr [format "errvo: run %s has no carrier: its gain is %.3f dB at the phase zero" $name [dict get $result gm_db]]
        }
        if {[dict exists $result s21_message]} {
            puts stderr "errvo: run $name: [dict get $result s21_message]"
        }
    }
    puts [join [report $results] \n]
}

# errvo openloop: one code and tune voltage at a corner, for the designer.
proc errvo::openloop::designer {root arguments} {
    variable settings
    variable usage
    set options [dict create --corner tt --code 3 --vtune {} --netlist [file join $root [dict get $settings netlist]] \
        --kit {} --dir {}]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error $usage
        }
        dict set options $option $value
    }
    dict with options {}
    set limits [errvo::config::load [file join $root [dict get $settings limits]]]
    if {${--kit} eq ""} {
        if {![dict exists $limits kit]} {
            error "the limits file names no kit"
        }
        set --kit [dict get $limits kit]
    }
    errvo::config::kit ${--kit}
    if {![string is integer -strict ${--code}] || ${--code} < 0 || ${--code} > 7} {
        error "--code takes a bank code from 0 to 7, not '${--code}'"
    }
    set corner [errvo::config::corner $limits ${--corner}]
    if {${--vtune} eq ""} {
        set --vtune [expr {[dict get $corner vdd] / 2.0}]
    }
    if {![string is double -strict ${--vtune}]} {
        error "--vtune takes a voltage, not '${--vtune}'"
    }
    if {![file exists ${--netlist}]} {
        error "the cell netlist ${--netlist} is missing; make build writes it from the schematic"
    }

    # run folder and header
    set configuration [errvo::config::load [file join $root [dict get $settings configuration]]]
    set includes {}
    if {[dict exists $configuration spice include]} {
        foreach include [dict get $configuration spice include] {
            lappend includes [file join $root $include]
        }
    }
    set folder ${--dir}
    if {$folder eq ""} {
        set base [file join $root build openloop [format %s_c%d_v%s ${--corner} ${--code} ${--vtune}]]
        set folder $base
        for {set count 2} {[file exists $folder]} {incr count} {
            set folder $base-$count
        }
    } elseif {[file exists $folder]} {
        error "run folder $folder exists already"
    }
    file mkdir $folder
    set header [file join $folder header.spice]
    set out [open $header w]
    puts -nonewline $out [errvo::config::header $corner $includes]
    close $out

    set circuit [errvo::bench::circuit $header ${--netlist} [dict get $settings cell]]
    set testbench [Testbench $root $circuit]
    set cases [dict create run [Levels ${--code} ${--vtune}]]
    set title "open loop of osc2g4 at ${--corner}, code ${--code}, vtune ${--vtune} V"
    set result [dict get [Run $folder $circuit $testbench $cases 1 $title] run]
    if {[dict get $result state] ne "ok"} {
        error "[dict get $result message]; see $folder"
    }
    dict with result {}
    set lines [list [errvo::bench::figure f0_mhz [expr {$f0 / 1e6}] %.3f] [errvo::bench::figure gm_db $gm_db %.3f]]
    if {[info exists s21_message]} {
        puts stderr "errvo: $s21_message"
    } else {
        lappend lines [errvo::bench::figure s21_gm_db $s21_gm_db %.3f] [errvo::bench::figure me_db $me_db %.3f] \
            [errvo::bench::figure f_s21_mhz [expr {$f_s21 / 1e6}] %.3f]
    }
    if {$gm_db <= 0} {
        puts stderr [format "errvo: no carrier: the gain at the phase zero is %.3f dB" $gm_db]
    }
    puts [join [concat $lines [list \
        [errvo::bench::figure dphi_dw_ps [expr {$dphi_dw * 1e12}] %.2f] \
        [errvo::bench::figure ql $ql %.3f] \
        [errvo::bench::figure k $k %.4g] \
        [errvo::bench::figure b1 $b1 %.4g] \
        [errvo::bench::figure d $d %.4g] \
        [errvo::bench::figure z0_ohm $z0 %.1f] \
        [errvo::bench::figure zin_ohm $zin %.1f] \
        [errvo::bench::figure idd_ua [expr {$current * 1e6}] %.2f]]] \n]
}
