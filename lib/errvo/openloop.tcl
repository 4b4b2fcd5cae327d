package require Tcl 8.6
package require errvo::bench
package require errvo::complex
package require errvo::config
package require errvo::leeson
package require errvo::loop
package require errvo::netlist
package require errvo::ngspice
package require errvo::sparam
package require errvo::testbench
package require errvo::tune
package require errvo::twoport
package require errvo::wave
package require errvo::wrdata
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
    #
    # The Leeson estimate is taken offset from f0. Its Ps comes from a meter, a 0 V
    # source in series with the terminal of M1 that the meter names, in a closed-loop
    # transient of the tune bench. F is read at f0 within band either way, at the
    # labelled net g, with M1's gate held at AC ground through its block and port 2's
    # reference on g: a load on the output net scales every contribution alike, so the
    # port reference cannot move F. The resonator's own noise is that of the elements
    # of the resonator's models that are reached from its nets through such elements
    # alone, stopping at the cell's other ports. fc is fitted from start to stop at
    # points a decade, and a spectrum that rises by more than rise from one point to
    # the next has no corner to read.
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
        meter {terminal drain source vmeter net meter}
        resonator {models {inductor2 cap_cmim rppd} nets {out outb}}
        offset 1e6
        band 1e-3
        flicker {start 1e3 stop 100e6 points 10 rise 0.01}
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
# with ports of reference z0 that writes sp.dat. Where noise gives a frequency, the
# deck runs .noise there instead, with port 1 an ideal source and port 2 a source
# behind a resistor of z0, and writes the noise at the labelled net into noise.raw.
proc errvo::openloop::deck {circuit testbench opened levels sweep z0 title {noise {}}} {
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
        lappend lines "Lchoke $output $input [dict get $settings choke]" "Cport1 port1 $input $block"
        if {$noise eq ""} {
            lappend lines "Vport1 port1 0 dc 0 ac 1 portnum 1 z0 $z0" \
                "Cport2 port2 $output $block" "Vport2 port2 0 dc 0 ac 1 portnum 2 z0 $z0"
        } else {
            # Hold M1's gate at AC ground for the noise run: a reference resistor there
            # feeds d back to the gate through Cgd, and F then moves by about 1 dB
            # between 20 and 200 Ohm.
            lappend lines "Vport1 port1 0 dc 0 ac 1" \
                "Cport2 port2 $output $block" "Rport2 port2 port2_reference $z0" "Vport2 port2_reference 0 dc 0 ac 1"
        }
    } elseif {$noise ne ""} {
        error "the noise at f0 is read on the opened cell only"
    }

    lappend lines .control op "let supply_current = -i($supply)" "print supply_current > op.txt"
    if {[llength $sweep]} {
        lassign $sweep start stop points
        lappend lines [format "sp lin %d %.9g %.9g" $points $start $stop] {*}[errvo::sparam::commands sp.dat]
    }
    if {$noise ne ""} {
        set band [dict get $settings band]
        # the contributions of each device need a points-per-summary count, and more than one point
        lappend lines [format "noise v(%s) vport2 lin 3 %.9g %.9g 1" $output \
                [expr {$noise * (1 - $band)}] [expr {$noise * (1 + $band)}]] \
            "setplot noise1" "set filetype=ascii" "write noise.raw"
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

# The spectra that ngspice's write left in an ASCII raw file, as a dict of frequency
# (a list in Hz) and vectors (a dict of name and list). Names may hold spaces.
proc errvo::openloop::spectra {file} {
    set text [errvo::wrdata::text $file "noise file"]
    set lines [split $text \n]
    set header [lsearch -exact $lines Variables:]
    set start [lsearch -exact $lines Values:]
    if {$header < 0 || $start < $header} {
        error "the noise file $file is garbled: it has no list of variables before its values"
    }
    set count {}
    set points {}
    foreach line [lrange $lines 0 $header] {
        regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count
        regexp {^No\. Points:\s*(\d+)\s*$} $line -> points
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "the noise file $file is garbled: its values are '[string trim $flags]', not real"
        }
    }
    if {$count eq "" || $points eq ""} {
        error "the noise file $file is garbled: it gives no count of variables or points"
    }
    set names {}
    foreach line [lrange $lines $header+1 $start-1] {
        set fields [split $line \t]
        if {[llength $fields] < 4 || [lindex $fields 1] != [llength $names]} {
            error "the noise file $file is garbled: '$line' is no line of its variables"
        }
        lappend names [lindex $fields 2]
    }
    if {[llength $names] != $count || [lindex $names 0] ne "frequency"} {
        error "the noise file $file is garbled: it lists [llength $names] variables from '[lindex $names 0]', not $count from frequency"
    }
    set words [regexp -all -inline {\S+} [join [lrange $lines $start+1 end] " "]]
    foreach word $words {
        if {![string is double -strict $word] || $word != $word || abs($word) == Inf} {
            error "the noise file $file is garbled: it holds '$word', which is not a finite number"
        }
    }
    if {[llength $words] != $points * ($count + 1)} {
        error "the noise file $file is garbled: it holds [llength $words] numbers, where $points points of $count variables take [expr {$points * ($count + 1)}]"
    }
    set vectors {}
    for {set point 0} {$point < $points} {incr point} {
        set first [expr {$point * ($count + 1)}]
        if {[lindex $words $first] != $point} {
            error "the noise file $file is garbled: its point $point is numbered [lindex $words $first]"
        }
        foreach name $names value [lrange $words $first+1 $first+$count] {
            dict lappend vectors $name [expr {double($value)}]
        }
    }
    return [dict create frequency [dict get $vectors frequency] vectors [dict remove $vectors frequency]]
}

# The elements of the cell whose noise is the resonator's own: those of the resonator's
# models reached from its nets through such elements alone, stopping at the cell's
# other ports.
proc errvo::openloop::resonator {circuit} {
    variable settings
    set cell [string tolower [dict get $settings cell]]
    set models [dict get $settings resonator models]
    set start [dict get $settings resonator nets]
    set ports [dict get $circuit ports]
    set passive [lmap element [errvo::netlist::elements [dict get $circuit cards] $cell] {
        expr {[dict get $element model] in $models ? $element : [continue]}
    }]
    set reached $start
    set queue $start
    set found {}
    while {[llength $queue]} {
        set queue [lassign $queue net]
        foreach element $passive {
            set name [dict get $element name]
            if {$net ni [dict get $element nodes] || $name in $found} {
                continue
            }
            lappend found $name
            foreach node [dict get $element nodes] {
                if {$node ni $reached && $node ni $ports} {
                    lappend reached $node
                    lappend queue $node
                }
            }
        }
    }
    return $found
}

# F in dB at frequency from the spectra of a noise run: the noise of every device of
# the cell's instance over that of the resonator's own elements (own).
proc errvo::openloop::factor {spectra instance own frequency} {
    variable settings
    set frequencies [dict get $spectra frequency]
    set vectors [dict get $spectra vectors]
    set point -1
    set best Inf
    set index 0
    foreach f $frequencies {
        if {abs($f - $frequency) < $best} {
            set best [expr {abs($f - $frequency)}]
            set point $index
        }
        incr index
    }
    if {$best > 0.5 * [dict get $settings band] * $frequency} {
        error [format "the noise run has no point at %.6g Hz" $frequency]
    }
    if {![dict exists $vectors onoise_spectrum]} {
        error "the noise run has no total output noise, onoise_spectrum"
    }

    # a device's total is a vector that does not extend another's name
    set names [lsort [dict keys $vectors]]
    set totals {}
    foreach name $names {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set generator 0
        foreach other $totals {
            if {[string first "${other}_" $name] == 0 || [string first "$other " $name] == 0} {
                set generator 1
                break
            }
        }
        if {!$generator} {
            lappend totals $name
        }
    }

    set all 0.0
    set cell 0.0
    set resonator 0.0
    foreach name $totals {
        set density [expr {[lindex [dict get $vectors $name] $point] ** 2}]
        set all [expr {$all + $density}]
        set path [split [string range $name 7 end] .]
        if {[llength $path] < 3 || [lindex $path 1] ne $instance} {
            continue
        }
        set cell [expr {$cell + $density}]
        if {[lindex $path 2] in $own} {
            set resonator [expr {$resonator + $density}]
        }
    }
    set total [expr {[lindex [dict get $vectors onoise_spectrum] $point] ** 2}]
    if {$total <= 0 || abs($all / $total - 1) > 0.01} {
        error [format "the noise contributions add up to %.4g V^2/Hz, not to the total %.4g V^2/Hz" $all $total]
    }
    if {$resonator <= 0} {
        error "no noise of the resonator's own elements ([join $own {, }]) reaches the output"
    }
    return [expr {10 * log10($cell / $resonator)}]
}

# The flicker corner in Hz of a noise spectrum at d (densities in V/sqrt(Hz)): the
# least-squares fit of A/f + B to the power density, each point weighted by its own
# size, gives fc = A/B. A spectrum that rises anywhere has no corner to read.
proc errvo::openloop::corner {frequencies densities} {
    variable settings
    set rise [dict get $settings flicker rise]
    if {[llength $frequencies] < 3 || [llength $frequencies] != [llength $densities]} {
        error "the noise spectrum at d needs at least three points, each with a frequency"
    }
    set powers [lmap density $densities {expr {$density ** 2}}]
    set before {}
    foreach f $frequencies power $powers {
        if {$power <= 0} {
            error [format "the noise at d is %.4g V^2/Hz at %.6g Hz, where the reading needs a positive density" $power $f]
        }
        if {$before ne "" && $power > [lindex $before 1] * (1 + $rise)} {
            error [format "the noise at d rises from %.4g to %.4g V^2/Hz between %.6g and %.6g Hz, so the spectrum is no sum of 1/f and white noise and has no flicker corner to read" \
                [lindex $before 1] $power [lindex $before 0] $f]
        }
        set before [list $f $power]
    }

    # normal equations of the relative residuals (A/f + B)/S - 1
    lassign {0.0 0.0 0.0 0.0 0.0} aa ab bb ra rb
    foreach f $frequencies power $powers {
        set u [expr {1.0 / ($f * $power)}]
        set v [expr {1.0 / $power}]
        set aa [expr {$aa + $u * $u}]
        set ab [expr {$ab + $u * $v}]
        set bb [expr {$bb + $v * $v}]
        set ra [expr {$ra + $u}]
        set rb [expr {$rb + $v}]
    }
    set determinant [expr {$aa * $bb - $ab * $ab}]
    set a [expr {($ra * $bb - $rb * $ab) / $determinant}]
    set b [expr {($aa * $rb - $ab * $ra) / $determinant}]
    if {$a <= 0 || $b <= 0} {
        error [format "the fit of A/f + B to the noise at d gives A = %.4g and B = %.4g, so there is no flicker corner" $a $b]
    }
    return [expr {$a / $b}]
}

# The power in W that a current delivers at a node, 1/2 Re(V I*), from the
# fundamentals at frequency of the piecewise-linear waveforms from a to b.
proc errvo::openloop::power {time voltage current a b frequency} {
    lassign [Fundamental $time $voltage $a $b $frequency] vr vi
    lassign [Fundamental $time $current $a $b $frequency] ir ii
    return [expr {0.5 * ($vr * $ir + $vi * $ii)}]
}

# The phasor {real imaginary} of a waveform's component at frequency, (2/T) times
# the integral of x exp(-j w t) from a to b, exact for each linear segment.
proc errvo::openloop::Fundamental {time values a b frequency} {
    if {$b <= $a || $a < [lindex $time 0] || $b > [lindex $time end]} {
        error "the interval from $a to $b is empty or lies outside the waveform"
    }
    set w [expr {2 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $time $i-1]
        set t1 [lindex $time $i]
        if {$t1 <= $a || $t1 == $t0} {
            continue
        }
        if {$t0 >= $b} {
            break
        }
        set x0 [lindex $values $i-1]
        set slope [expr {([lindex $values $i] - $x0) / ($t1 - $t0)}]
        foreach {edge sign} [list [expr {max($t0, $a)}] -1 [expr {min($t1, $b)}] 1] {
            set x [expr {$x0 + $slope * ($edge - $t0)}]
            set c [expr {cos($w * $edge)}]
            set s [expr {sin($w * $edge)}]
            set real [expr {$real + $sign * ($slope * $c / ($w * $w) + $x * $s / $w)}]
            set imaginary [expr {$imaginary + $sign * ($x * $c / $w - $slope * $s / ($w * $w))}]
        }
    }
    set scale [expr {2.0 / ($b - $a)}]
    return [list [expr {$scale * $real}] [expr {$scale * $imaginary}]]
}

# The corner's temperature in kelvin, from the .temp card of the circuit.
proc errvo::openloop::temperature {circuit} {
    set found {}
    foreach card [dict get $circuit cards] {
        set words [errvo::netlist::words [lindex $card 1]]
        if {[string tolower [lindex $words 0]] eq ".temp"} {
            set found [lindex $words 1]
        }
    }
    if {![string is double -strict $found]} {
        error "the corner's header sets no .temp, so the Leeson estimate has no temperature"
    }
    return [expr {$found + 273.15}]
}

# The closed-loop deck of a code and vtune level: the tune bench's transient with the
# meter in series with M1's drain, after a .noise run at d at the bias point. The
# noise run needs an input source with an AC value, which none of the testbench's
# has, so the deck adds a current source of 0 A DC at d.
proc errvo::openloop::closed {circuit testbench code level} {
    variable settings
    set meter [dict get $settings meter]
    set found [errvo::netlist::meter [dict get $circuit cards] [dict get $settings cell] [dict get $settings break] \
        [dict get $meter terminal] -source [dict get $meter source] -net [dict get $meter net]]
    set metered [dict replace $circuit cards [dict get $found cards]]
    set probes [errvo::tune::Probes $testbench $metered]
    if {[dict exists $testbench elements iprobe]} {
        error "the testbench has an element iprobe already, which the noise run at d needs"
    }
    set output [dict get $probes output]
    set current "i(v.[dict get $testbench instance].[dict get $found source])"
    set flicker [dict get $settings flicker]

    # The deck's .save holds for the noise run too, which fails without the names of its vectors.
    set extra [dict create vtune $level cards [list "Iprobe 0 $output dc 0 ac 1"] vectors [list $current] \
        save {onoise_spectrum onoise_total inoise_total} \
        commands [list [format "noise v(%s) iprobe dec %d %.9g %.9g" $output [dict get $flicker points] \
            [dict get $flicker start] [dict get $flicker stop]] "setplot noise1" "wrdata noise.dat onoise_spectrum"]]
    return [errvo::tune::deck $metered $testbench $probes $code 0 [dict get $errvo::tune::settings ikick] $extra]
}

# The carrier of a closed-loop run, and where it oscillates steadily, Ps from the
# fundamentals of d's voltage and the meter's current over the tune bench's settled
# cycles. A dict of state (as errvo::wave::oscillation gives it) and reason, and where
# steady, from, to, frequency, swing and ps.
proc errvo::openloop::carrier {folder} {
    lassign [errvo::wrdata::load [file join $folder tran.dat] 4] time output complement supply current
    set tune $errvo::tune::settings
    set found [errvo::wave::oscillation $time $output -cycles [dict get $tune cycles] \
        -from [dict get $tune from] -floor [dict get $tune floor] -tolerance [dict get $tune tolerance]]
    set result [dict create state [dict get $found state] reason [dict get $found reason]]
    if {[dict get $found state] ne "steady"} {
        return $result
    }
    set from [dict get $found from]
    set to [dict get $found to]
    set frequency [dict get $found frequency]
    return [dict merge $result [dict create from $from to $to frequency $frequency swing [dict get $found swing] \
        ps [power $time $output $current $from $to $frequency]]]
}

# The Leeson estimate and its inputs for each run of the results that has a carrier,
# after the .noise run at f0 on the opened bench and the closed-loop run of each.
# Runs is a dict of name and {code level}, where level is vtune's (0, {vdd} or volts).
# A run without a carrier gets a Leeson figure of 0 dBc/Hz, and one whose closed loop
# does not settle gets the reason in leeson_message too.
proc errvo::openloop::Leeson {folder circuit testbench results runs jobs title} {
    lassign [LeesonDecks $folder $circuit $testbench $results $runs $title] results folders
    errvo::ngspice::simulate $folders $jobs
    return [LeesonRead $folder $circuit $testbench $results]
}

# The run folders of the Leeson estimate, prepared but not simulated: gives the results,
# where a run without a carrier has its figure of 0 dBc/Hz, and the folders to simulate.
proc errvo::openloop::LeesonDecks {folder circuit testbench results runs title} {
    variable settings
    set opened [Break $circuit]
    set folders {}
    dict for {name result} $results {
        if {[dict get $result state] ne "ok" || [dict get $result gm_db] <= 0} {
            dict set results $name leeson_dbc 0.0
            continue
        }
        lassign [dict get $runs $name] code level
        set run [file join $folder ${name}_noise]
        errvo::ngspice::prepare $run [deck $circuit $testbench $opened [Levels $code $level] \
            {} [dict get $settings z0] "$title, $name, noise at f0" [dict get $result f0]]
        lappend folders $run
        set run [file join $folder ${name}_closed]
        errvo::ngspice::prepare $run [closed $circuit $testbench $code $level]
        lappend folders $run
    }
    return [list $results $folders]
}

# The Leeson estimate of each run that LeesonDecks prepared, once its folders have run.
proc errvo::openloop::LeesonRead {folder circuit testbench results} {
    variable settings
    set own [resonator $circuit]
    set temperature [temperature $circuit]
    set instance [dict get $testbench instance]
    dict for {name result} $results {
        if {[dict exists $result leeson_dbc]} {
            continue
        }
        set run [file join $folder ${name}_closed]
        set noise [file join $folder ${name}_noise]
        try {
            lassign [errvo::wrdata::load [file join $run noise.dat] 1] frequencies densities
            set fc [corner $frequencies $densities]
            set found [carrier $run]
            if {[dict get $found state] eq "steady"} {
                set nf [factor [spectra [file join $noise noise.raw]] $instance $own [dict get $result f0]]
            }
        } on error {message} {
            error "run $name: $message; see $run and $noise"
        }
        if {[dict get $found state] ne "steady"} {
            dict set results $name leeson_dbc 0.0
            dict set results $name leeson_message "no steady carrier in the closed loop: [dict get $found reason]"
            continue
        }
        set ps [dict get $found ps]
        if {$ps <= 0} {
            error [format "run %s: M1 delivers %.4g W into d, so the closed loop's Ps is no power; see %s" $name $ps $run]
        }
        set estimate [errvo::leeson::estimate -f0 [dict get $result f0] -fm [dict get $settings offset] \
            -ql [dict get $result ql] -nf $nf -fc $fc -ps $ps -temp $temperature]
        dict set results $name [dict merge $result [dict create nf_db $nf fc $fc ps $ps \
            swing [dict get $found swing] leeson_dbc [dict get $estimate leeson_dbc]]]
    }
    return $results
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

# The figure lines of the bench: per code and tune end the figures of measure, F, fc,
# Ps and the Leeson estimate, then gm_min_db, the least gain margin, and
# leeson_max_dbc, the highest estimate. A run that cannot oscillate has only its gain
# margin and its Leeson figure, and a run without a carrier has no F, fc or Ps.
proc errvo::openloop::report {results {leeson 1}} {
    set lines {}
    set margins {}
    set estimates {}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            set name c${code}_v$end
            set found [dict get $results $name]
            lappend margins [dict get $found gm_db]
            lappend lines [errvo::bench::figure gm_${name}_db [dict get $found gm_db] %.3f]
            if {$leeson} {
                lappend estimates [dict get $found leeson_dbc]
            }
            if {[dict get $found state] ne "ok"} {
                if {$leeson} {
                    lappend lines [errvo::bench::figure leeson_${name}_dbc [dict get $found leeson_dbc] %.3f]
                }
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
            if {[dict exists $found nf_db]} {
                lappend lines [errvo::bench::figure nf_${name}_db [dict get $found nf_db] %.3f] \
                    [errvo::bench::figure fc_${name}_mhz [expr {[dict get $found fc] / 1e6}] %.4f] \
                    [errvo::bench::figure ps_${name}_dbm [expr {10 * log10([dict get $found ps] / 1e-3)}] %.3f]
            }
            if {$leeson} {
                lappend lines [errvo::bench::figure leeson_${name}_dbc [dict get $found leeson_dbc] %.3f]
            }
        }
    }
    lappend lines [errvo::bench::figure gm_min_db [tcl::mathfunc::min {*}$margins] %.3f]
    if {$leeson} {
        lappend lines [errvo::bench::figure leeson_max_dbc [tcl::mathfunc::max {*}$estimates] %.3f]
    }
    return $lines
}

# Run the wide sweep of each case, then the fine sweep of each that oscillates, and
# give a dict of results by case name. Cases are a dict of name and levels.
proc errvo::openloop::Run {folder circuit testbench cases jobs title} {
    set runs {}
    dict for {name levels} $cases {
        dict set runs $name [dict create circuit $circuit levels $levels prefix [file join $folder $name] title "$title, $name"]
    }
    return [Runs $runs $testbench $jobs]
}

# The wide and fine sweeps of runs, a dict of name and a dict of circuit, levels,
# prefix (the run folders are prefix_wide and prefix_fine) and title, so that runs
# on several circuits go side by side. Where tolerant is set, a run whose ngspice
# fails gets state failed and the reason in message, and the others stand.
proc errvo::openloop::Runs {runs testbench jobs {tolerant 0}} {
    variable settings
    set z0 [dict get $settings z0]
    set sweep [list [dict get $settings start] [dict get $settings stop] [dict get $settings points]]
    set folders {}
    dict for {name run} $runs {
        dict with run {}
        errvo::ngspice::prepare ${prefix}_wide [deck $circuit $testbench [Break $circuit] $levels $sweep $z0 "$title, wide sweep"]
        lappend folders ${prefix}_wide
    }
    set failures [Simulate $folders $jobs $tolerant]

    set results {}
    set folders {}
    dict for {name run} $runs {
        dict with run {}
        if {[dict exists $failures ${prefix}_wide]} {
            dict set results $name [dict create state failed message [dict get $failures ${prefix}_wide]]
            continue
        }
        set wide [errvo::sparam::load [file join ${prefix}_wide sp.dat] [dict get $settings points]]
        dict set results $name [dict create wide $wide current [current ${prefix}_wide]]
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
        errvo::ngspice::prepare ${prefix}_fine [deck $circuit $testbench [Break $circuit] $levels \
            [list [expr {$f0 * (1 - $span)}] [expr {$f0 * (1 + $span)}] [dict get $settings fine]] $z0 "$title, fine sweep"]
        lappend folders ${prefix}_fine
    }
    set failures [Simulate $folders $jobs $tolerant]

    dict for {name result} $results {
        if {[dict exists $result state]} {
            continue
        }
        set prefix [dict get $runs $name prefix]
        if {[dict exists $failures ${prefix}_fine]} {
            dict set results $name [dict create state failed message [dict get $failures ${prefix}_fine]]
            continue
        }
        set fine [errvo::sparam::load [file join ${prefix}_fine sp.dat] [dict get $settings fine]]
        set figures [measure [dict get $result oscillation] [dict get $result wide] $fine $z0]
        dict set results $name [dict merge $result $figures [dict create state ok]]
    }
    return $results
}

# Simulate the folders. Where tolerant is set, give the failed folders and their
# reasons, otherwise fail on the first.
proc errvo::openloop::Simulate {folders jobs tolerant} {
    if {$tolerant} {
        return [errvo::ngspice::failures $folders $jobs]
    }
    errvo::ngspice::simulate $folders $jobs
    return {}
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
# With --gain-only the bench runs the sweeps alone and prints the gain figures, without
# the Leeson inputs, for a fault that the gain margin row catches.
proc errvo::openloop::main {root arguments} {
    variable settings
    if {$arguments ni {{} --gain-only}} {
        error "usage: errvo bench openloop \[--gain-only\]"
    }
    set leeson [expr {$arguments eq ""}]
    set signoff [errvo::bench::signoff openloop [dict get $settings hint]]
    set jobs [errvo::bench::jobs]
    set circuit [errvo::bench::circuit [dict get $signoff header] [dict get $signoff netlist] [dict get $settings cell]]
    set testbench [Testbench $root $circuit]
    set cases {}
    set runs {}
    for {set code 0} {$code < 8} {incr code} {
        foreach end {0 1} {
            set level [expr {$end ? "{vdd}" : 0}]
            dict set cases c${code}_v$end [Levels $code $level]
            dict set runs c${code}_v$end [list $code $level]
        }
    }
    set title "open loop of osc2g4"
    set results [Run [dict get $signoff dir] $circuit $testbench $cases $jobs $title]
    if {$leeson} {
        set results [Leeson [dict get $signoff dir] $circuit $testbench $results $runs $jobs $title]
    }
    dict for {name result} $results {
        if {[dict get $result state] ne "ok"} {
            puts stderr [format "errvo: run %s cannot oscillate: %s; its gain margin is printed as %.3f dB%s" \
                $name [dict get $result message] [dict get $result gm_db] [expr {$leeson ? " and its Leeson figure as 0 dBc/Hz" : ""}]]
        } elseif {[dict get $result gm_db] <= 0} {
            puts stderr [format "errvo: run %s has no carrier: its gain is %.3f dB at the phase zero%s" \
                $name [dict get $result gm_db] [expr {$leeson ? "; its Leeson figure is printed as 0 dBc/Hz" : ""}]]
        } elseif {[dict exists $result leeson_message]} {
            puts stderr "errvo: run $name has [dict get $result leeson_message]; its Leeson figure is printed as 0 dBc/Hz"
        }
        if {[dict exists $result s21_message]} {
            puts stderr "errvo: run $name: [dict get $result s21_message]"
        }
    }
    puts [join [report $results $leeson] \n]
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
