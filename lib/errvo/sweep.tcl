package require Tcl 8.6
package require errvo::bench
package require errvo::config
package require errvo::netlist
package require errvo::ngspice
package require errvo::ninestep
package require errvo::openloop
package require errvo::tune
package require errvo::wrdata
package provide errvo::sweep 0.1

namespace eval errvo::sweep {
    namespace export main size sizes grid choose table

    # The sweep moves M1's width at MP's fixed current, in fingers of finger um, and the
    # sum of C1 and C2 at the size file's ratio of the two, each a square cap_cmim of
    # area and perimeter capacitance (fF per um2 and per um) at typical caps. Each
    # point's spiral inner diameter is searched so that the opened loop's f0 at code and
    # vtune lands within tolerance of target, in at most tries runs; a point that ends
    # further off than accept is listed with its reason. The search keeps the spiral
    # within an outer diameter of outer um, which keeps the PCell's fill marker inside
    # 400 um, and at or above the least inner diameter, by spiral.lib's formula for more
    # than two turns, which the sweep repeats.
    #
    # Each point that lands is also read opened at the worst corner, on the same netlist.
    # The chooser weighs the two rows that the sweep's figures bound most tightly, gain
    # margin and leeson. Each point's margin to a row is its figure less the loss that
    # the row's worst case adds on the extracted netlist, and the chooser takes the point
    # whose smaller margin is the greatest, among those that meet the core current row.
    # The losses are the largest that the extracted runs at seven corners showed over
    # six sizings, rounded up (see the design notes, The sweep): 0.71 dB of gain margin
    # from the worst corner's reading at code 3 and vtune 0.6 V to the worst code there,
    # and 1.95 dB of Leeson estimate from tt at code 3 and vtune 0.6 V to the worst code
    # and corner. Margins within resolution dB of each other count as equal, since the
    # figures are read to 0.01 dB, and the lower Leeson estimate then decides.
    variable settings {
        cell osc2g4
        schematic xschem/osc2g4.sch
        rcfile xschem/xschemrc
        sizes layout/osc2g4.sizes
        limits signoff/osc2g4.limits.toml
        configuration signoff/osc2g4.toml
        corner tt
        worst ss_hot
        code 3
        vtune 0.6
        target 2441.75e6
        widths {64 96 128 160 192 256}
        capacitances {160 223 300 380 460 540}
        finger 8
        area 1.5
        perimeter 0.04
        outer 340
        tolerance 0.001
        accept 0.005
        tries 4
        diameters {start 100 stop 300 step 2}
        devices {sustain XM1 source XMP spiral XL1}
        tank {span 0.1 points 401}
        losses {gain_margin 0.71 leeson 1.95}
        resolution 0.01
    }

    variable figures {
        margin f0_mhz gm_db gm_worst_db gm_hand_db gm_gap_db ql ql_lossless qr q_ind q_cap il_db gain_hand_db
        ps_dbm nf_db fc_mhz leeson_dbc swing_mv k b1 me_db idd_ua
    }

    variable usage "usage: errvo sweep \[--corner NAME\] \[--widths \"UM ...\"\] \[--capacitances \"FF ...\"\] \[--code 0-7\] \[--vtune VOLTS\] \[--f0 HZ\] \[--sizes FILE\] \[--kit NAME\] \[--dir FOLDER\]"
}

# The keys and values of a size file in order, as a list of pairs.
proc errvo::sweep::sizes {file} {
    if {![file readable $file]} {
        error "the size file $file is missing"
    }
    set in [open $file r]
    set lines [split [read $in] \n]
    close $in
    set result {}
    set row 0
    foreach line $lines {
        incr row
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "[file tail $file] line $row: '$line' is not a size name and a number"
        }
        lappend result [lindex $line 0] [lindex $line 1]
    }
    return $result
}

# The side in um of a square cap_cmim of capacitance c fF.
proc errvo::sweep::Side {c} {
    variable settings
    set a [dict get $settings area]
    set p [expr {4 * [dict get $settings perimeter]}]
    return [expr {(-$p + sqrt($p ** 2 + 4 * $a * $c)) / (2 * $a)}]
}

proc errvo::sweep::Capacitance {side} {
    variable settings
    return [expr {[dict get $settings area] * $side ** 2 + 4 * [dict get $settings perimeter] * $side}]
}

# The grid's points in order, rows of width and columns of capacitance, as a list of
# dicts of name, width, fingers, capacitance, c1 and c2 (sides in um at the size
# file's ratio of C1 to C2).
proc errvo::sweep::grid {base widths capacitances} {
    variable settings
    foreach key {m1_w c1_w c1_l c2_w c2_l} {
        if {![dict exists $base $key]} {
            error "the size file has no $key"
        }
    }
    if {![llength $widths] || ![llength $capacitances]} {
        error "the sweep needs at least one width and one capacitance"
    }
    set c1 [expr {[dict get $settings area] * [dict get $base c1_w] * [dict get $base c1_l]
        + 2 * [dict get $settings perimeter] * ([dict get $base c1_w] + [dict get $base c1_l])}]
    set c2 [expr {[dict get $settings area] * [dict get $base c2_w] * [dict get $base c2_l]
        + 2 * [dict get $settings perimeter] * ([dict get $base c2_w] + [dict get $base c2_l])}]
    set ratio [expr {$c1 / ($c1 + $c2)}]
    set finger [dict get $settings finger]
    set points {}
    foreach width $widths {
        if {![string is double -strict $width]
                || round($width / $finger) < 1 || abs(round($width / $finger) * $finger - $width) > 1e-9} {
            error "a width of '$width' um is no whole number of $finger um fingers"
        }
        set fingers [expr {round($width / $finger)}]
        foreach capacitance $capacitances {
            if {![string is double -strict $capacitance] || $capacitance <= 0} {
                error "a capacitance of '$capacitance' fF is no positive number"
            }
            set side1 [format %.2f [Side [expr {$capacitance * $ratio}]]]
            set side2 [format %.2f [Side [expr {$capacitance * (1 - $ratio)}]]]
            lappend points [dict create name w[Label $width]_c[Label $capacitance] width $width fingers $fingers \
                capacitance $capacitance c1 $side1 c2 $side2 \
                total [expr {[Capacitance $side1] + [Capacitance $side2]}]]
        }
    }
    return $points
}

proc errvo::sweep::Label {value} {
    return [string map {. p} [format %g $value]]
}

# The size file of a point: the base's sizes with M1's width and fingers, the tap
# capacitors and the spiral's inner diameter replaced, written to file, which must not exist.
proc errvo::sweep::Write {base point d file} {
    if {[file exists $file]} {
        error "the size file $file exists already"
    }
    set changes [dict create m1_w [dict get $point width] m1_ng [dict get $point fingers] \
        c1_w [dict get $point c1] c1_l [dict get $point c1] c2_w [dict get $point c2] c2_l [dict get $point c2] \
        spiral_d [format %.2f $d]]
    set out [open $file w]
    puts $out "# written by errvo sweep for point [dict get $point name]"
    foreach {key value} [dict merge $base $changes] {
        puts $out "$key $value"
    }
    close $out
}

# The cell netlist of a size file, written by xschem into folder.
proc errvo::sweep::Netlist {root sizes folder} {
    variable settings
    file mkdir $folder
    set home [expr {[info exists ::env(HOME)] && $::env(HOME) ne "" ? $::env(HOME) : $folder}]
    file mkdir [file join $home .xschem]
    set command [list env HOME=$home PDK=$errvo::config::kit ERRVO_SIZES=[file normalize $sizes] xschem \
        --rcfile [file join $root [dict get $settings rcfile]] -n -s -q -x --tcl {set undo_type memory} \
        --tcl {set top_is_subckt 1} -o [file normalize $folder] [file join $root [dict get $settings schematic]]]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "xschem could not write the netlist of $sizes: $message"
    }
    set file [file join $folder [dict get $settings cell].spice]
    if {![file exists $file]} {
        error "xschem wrote no netlist $file"
    }
    set in [open $file r]
    set text [read $in]
    close $in
    if {[regexp {=\?|tcleval} $text]} {
        error "a size did not resolve in $file"
    }
    return $file
}

# The spiral model's inductance and Q across both ends at frequency over the inner
# diameters of the settings, and the model's least inner diameter and the outer
# diameter's excess over the inner one, from one ngspice run in folder. The spiral is
# the cell's, with its inner diameter replaced.
proc errvo::sweep::Spiral {header spiral frequency folder} {
    variable settings
    set parameters [dict get $spiral parameters]
    foreach key {w s nr_r} {
        if {![dict exists $parameters $key]} {
            error "the spiral [dict get $spiral name] gives no $key"
        }
    }
    set w [Microns [dict get $parameters w]]
    set s [Microns [dict get $parameters s]]
    set turns [dict get $parameters nr_r]
    if {![string is integer -strict $turns] || $turns < 3} {
        error "the sweep reads the least inner diameter of spirals of three turns or more, not of '$turns'"
    }
    set lines [list "* spiral model over its inner diameter at $frequency Hz"]
    foreach card [errvo::netlist::load $header] {
        lappend lines [lindex $card 1]
    }
    dict with settings diameters {}
    set diameters {}
    for {set d $start} {$d <= $stop} {incr d $step} {
        lappend diameters $d
        lappend lines "XD$d a$d b$d 0 [dict get $spiral model] w=${w}u s=${s}u d=${d}u nr_r=$turns" "ID$d b$d a$d dc 0 ac 1" \
            "RD$d a$d 0 1e12"
    }
    # The least inner diameter of more than two turns, as spiral.lib gives it.
    set cross [expr {$w / sqrt(2) + $s / 2 + 0.4143 * $s}]
    set least [expr {(2 * $cross + 2 * $s + 4 * $w) * (1 + sqrt(2))}]
    set excess [expr {2 * ($turns - 1) * ($s + $w + 0.01) + 2 * $w}]
    # wrdata files need two points, and ngspice gives one for two, so the run takes three
    # just above frequency
    lappend lines .control [format "ac lin 3 %.9g %.9g" $frequency [expr {$frequency * (1 + 1e-4)}]]
    set vectors {}
    foreach d $diameters {
        lappend lines "let l$d = imag(v(a$d) - v(b$d))/(2*pi*$frequency)" "let q$d = imag(v(a$d) - v(b$d))/real(v(a$d) - v(b$d))"
        lappend vectors l$d q$d
    }
    lappend lines "wrdata spiral.dat [join $vectors]" .endc .end
    errvo::ngspice::prepare $folder [join $lines \n]
    errvo::ngspice::simulate [list $folder]
    set columns [lrange [errvo::wrdata::load [file join $folder spiral.dat] [llength $vectors]] 1 end]
    set table {}
    set index 0
    foreach d $diameters {
        set l [lindex $columns [expr {2 * $index}] 0]
        set q [lindex $columns [expr {2 * $index + 1}] 0]
        if {$d >= $least && $d + $excess <= [dict get $settings outer]} {
            lappend table [list $d $l $q]
        }
        incr index
    }
    if {[llength $table] < 2} {
        error [format "no two inner diameters from %g to %g um lie between the least of %.2f um and an outer diameter of %g um" \
            $start $stop $least [dict get $settings outer]]
    }
    return [dict create table $table least $least excess $excess]
}

# A length in metres as SPICE writes it (8u, 8e-6), in um.
proc errvo::sweep::Microns {value} {
    if {[regexp -nocase {^([-+0-9.eE]+)u$} $value -> number] && [string is double -strict $number]} {
        return [expr {double($number)}]
    }
    if {[string is double -strict $value]} {
        return [expr {$value * 1e6}]
    }
    error "the length '$value' is not one that the sweep reads"
}

# The inner diameter whose inductance is l, interpolated in the spiral table, held
# between its first and last diameter.
proc errvo::sweep::Diameter {table l} {
    set first [lindex $table 0]
    set last [lindex $table end]
    if {$l <= [lindex $first 1]} {
        return [lindex $first 0]
    }
    if {$l >= [lindex $last 1]} {
        return [lindex $last 0]
    }
    foreach a [lrange $table 0 end-1] b [lrange $table 1 end] {
        lassign $a d0 l0
        lassign $b d1 l1
        if {$l >= $l0 && $l <= $l1} {
            return [expr {$d0 + ($l - $l0) * ($d1 - $d0) / ($l1 - $l0)}]
        }
    }
    error "the spiral's inductance does not rise with its inner diameter"
}

proc errvo::sweep::Inductance {table d} {
    foreach a [lrange $table 0 end-1] b [lrange $table 1 end] {
        lassign $a d0 l0
        lassign $b d1 l1
        if {$d >= $d0 && $d <= $d1} {
            return [expr {$l0 + ($d - $d0) * ($l1 - $l0) / ($d1 - $d0)}]
        }
    }
    error "the inner diameter $d um lies outside the spiral table"
}

# The next inner diameter to try, from the runs so far, a list of {d f0}: f0 goes as
# 1/sqrt(L C), so 1/f0^2 is taken as linear in the model's L, through the last two runs,
# or through the origin after one.
proc errvo::sweep::Next {table runs target} {
    lassign [lindex $runs end] d1 f1
    set l1 [Inductance $table $d1]
    set y1 [expr {1.0 / $f1 ** 2}]
    set goal [expr {1.0 / $target ** 2}]
    if {[llength $runs] < 2} {
        set l [expr {$l1 * $goal / $y1}]
    } else {
        lassign [lindex $runs end-1] d0 f0
        set l0 [Inductance $table $d0]
        set y0 [expr {1.0 / $f0 ** 2}]
        if {$l1 == $l0 || $y1 == $y0} {
            set l [expr {$l1 * $goal / $y1}]
        } else {
            set l [expr {$l1 + ($goal - $y1) * ($l1 - $l0) / ($y1 - $y0)}]
        }
    }
    return [expr {round([Diameter $table $l] * 100) / 100.0}]
}

# Whether one of the runs, a list of {d f0}, had the inner diameter d.
proc errvo::sweep::Tried {runs d} {
    foreach run $runs {
        if {abs([lindex $run 0] - $d) < 0.005} {
            return 1
        }
    }
    return 0
}

# The opened loop of each case at its levels, cases a dict of name and {circuit
# folder}, with the runs of each in its folder. A case whose runs fail gets state
# failed and the reason in message.
proc errvo::sweep::Open {cases testbench levels jobs} {
    set runs {}
    dict for {name case} $cases {
        lassign $case circuit folder
        dict set runs $name [dict create circuit $circuit levels $levels prefix [file join $folder open] \
            title "sweep point $name"]
    }
    return [errvo::openloop::Runs $runs $testbench $jobs 1]
}

# The cards of the cell without the named instances.
proc errvo::sweep::Without {circuit cell names} {
    set cell [string tolower $cell]
    set names [string tolower $names]
    set inside 0
    set cards {}
    set dropped {}
    foreach card [dict get $circuit cards] {
        set words [errvo::netlist::words [lindex $card 1]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first in $names} {
            lappend dropped $first
            continue
        }
        lappend cards $card
    }
    foreach name $names {
        if {$name ni $dropped} {
            error "the cell $cell has no instance $name"
        }
    }
    return $cards
}

# An instance of the cell as errvo::netlist::elements gives it, found by name.
proc errvo::sweep::Element {circuit cell name} {
    set name [string tolower $name]
    foreach element [errvo::netlist::elements [dict get $circuit cards] $cell] {
        if {[dict get $element name] eq $name} {
            set parameters {}
            foreach word [dict get $element words] {
                if {[regexp {^([A-Za-z_]\w*)=(.+)$} $word -> key value]} {
                    dict set parameters [string tolower $key] $value
                }
            }
            return [dict merge $element [dict create parameters $parameters]]
        }
    }
    error "the cell $cell has no instance $name"
}

# The first lines of a deck: its title, the cards, the testbench and the levels.
proc errvo::sweep::Lines {title cards circuit testbench levels} {
    set lines [list "* $title"]
    foreach card [concat $cards [dict get $testbench cards]] {
        lappend lines [lindex $card 1]
    }
    lappend lines {*}[errvo::bench::parameters $circuit $testbench {vdd b0 b1 b2 vtune ikick}]
    set values {}
    foreach key {b0 b1 b2 vtune} {
        lappend values $key=[dict get $levels $key]
    }
    lappend lines ".param [join $values] ikick=0"
    return $lines
}

# The deck that prints the small-signal elements of M1 and MP at the bias point of the
# closed loop into devices.txt, one name and value a line.
proc errvo::sweep::BiasDeck {circuit testbench levels} {
    variable settings
    set cell [dict get $settings cell]
    set instance [dict get $testbench instance]
    set sustain [Element $circuit $cell [dict get $settings devices sustain]]
    set source [Element $circuit $cell [dict get $settings devices source]]
    set m1 "@n.$instance.[dict get $sustain name].n[dict get $sustain model]"
    set mp "@n.$instance.[dict get $source name].n[dict get $source model]"
    set lines [Lines "bias point of the closed loop" [dict get $circuit cards] $circuit $testbench $levels]
    lappend lines .control op \
        "let m1_gm = ${m1}\[gm\]" "let m1_gds = ${m1}\[gds\]" \
        "let m1_cgd = ${m1}\[cgd\] + ${m1}\[cgdol\]" \
        "let m1_cg = ${m1}\[cgs\] + ${m1}\[cgsol\] + ${m1}\[cgb\]" \
        "let m1_cd = ${m1}\[cdb\] + ${m1}\[cjd\]" \
        "let mp_gds = ${mp}\[gds\]" \
        "let mp_cd = ${mp}\[cdd\] + ${mp}\[cgdol\] + ${mp}\[cjd\]" \
        "echo m1_gm \$&m1_gm > devices.txt"
    foreach name {m1_gds m1_cgd m1_cg m1_cd mp_gds mp_cd} {
        lappend lines "echo $name \$&$name >> devices.txt"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc errvo::sweep::Devices {folder} {
    set text [errvo::wrdata::text [file join $folder devices.txt] "device file"]
    set result {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "the device file in $folder holds '$line', not a name and a number"
        }
        dict set result {*}$line
    }
    foreach name {m1_gm m1_gds m1_cgd m1_cg m1_cd mp_gds mp_cd} {
        if {![dict exists $result $name]} {
            error "the device file in $folder has no $name"
        }
    }
    return $result
}

# The deck of the resonator alone: the cell without M1 and MP, whose capacitances
# stay as capacitors, driven by a current across the spiral from f (1 - span) to
# f (1 + span), beside the spiral alone, driven the same way.
proc errvo::sweep::TankDeck {circuit testbench levels devices f} {
    variable settings
    set cell [dict get $settings cell]
    set spiral [Element $circuit $cell [dict get $settings devices spiral]]
    set out [errvo::tune::Net $testbench output]
    set outb [errvo::tune::Net $testbench complement]
    set cards [Without $circuit $cell [list [dict get $settings devices sustain] [dict get $settings devices source]]]
    set lines [Lines "resonator alone" $cards $circuit $testbench $levels]

    # out and outb keep a DC path through a choke, which is open over the sweep
    set parameters {}
    dict for {key value} [dict get $spiral parameters] {
        lappend parameters $key=$value
    }
    lappend lines "Lhold $out 0 1m" \
        [format "Cdrain %s 0 %.6g" $out [expr {[dict get $devices m1_cd] + [dict get $devices mp_cd]}]] \
        [format "Cgate %s 0 %.6g" $outb [dict get $devices m1_cg]] \
        [format "Cfeedback %s %s %.6g" $out $outb [dict get $devices m1_cgd]] \
        "Itank $outb $out dc 0 ac 1" \
        "Xalone alone_a alone_b 0 [dict get $spiral model] [join $parameters]" "Ialone alone_b alone_a dc 0 ac 1"
    set span [dict get $settings tank span]
    lappend lines .control \
        [format "ac lin %d %.9g %.9g" [dict get $settings tank points] [expr {$f * (1 - $span)}] [expr {$f * (1 + $span)}]] \
        "let tank_real = real(v($out) - v($outb))" "let tank_imag = imag(v($out) - v($outb))" \
        "let drain_real = real(v($out))" "let drain_imag = imag(v($out))" \
        "let alone_real = real(v(alone_a) - v(alone_b))" "let alone_imag = imag(v(alone_a) - v(alone_b))" \
        "wrdata tank.dat tank_real tank_imag drain_real drain_imag alone_real alone_imag" .endc .end
    return [join $lines \n]\n
}

# The resonator's figures from the tank run: f_tank, where the impedance across the
# spiral is real, rres there, qr from its phase slope, n, the drain's share of the
# voltage across the spiral, and the spiral's own q_ind and l_ind there.
proc errvo::sweep::Tank {folder} {
    lassign [errvo::wrdata::load [file join $folder tank.dat] 6] frequency tr ti dr di ar ai
    set index -1
    for {set i 0} {$i < [llength $frequency] - 1} {incr i} {
        if {[lindex $ti $i] > 0 && [lindex $ti [expr {$i + 1}]] <= 0} {
            set index $i
            break
        }
    }
    if {$index < 1 || $index >= [llength $frequency] - 2} {
        error "the resonator's impedance in $folder has no resonance inside the sweep"
    }
    set f0 [lindex $frequency $index]
    set f1 [lindex $frequency $index+1]
    set y0 [lindex $ti $index]
    set y1 [lindex $ti $index+1]
    set fraction [expr {$y0 / ($y0 - $y1)}]
    set f [expr {$f0 + $fraction * ($f1 - $f0)}]
    foreach name {tr dr di ar ai} {
        set value($name) [expr {[lindex [set $name] $index] + $fraction * ([lindex [set $name] $index+1] - [lindex [set $name] $index])}]
    }
    # phase slope over the neighbouring points
    set a [expr {$index - 1}]
    set b [expr {$index + 2}]
    set slope [expr {(atan2([lindex $ti $b], [lindex $tr $b]) - atan2([lindex $ti $a], [lindex $tr $a]))
        / (2 * acos(-1) * ([lindex $frequency $b] - [lindex $frequency $a]))}]
    set qr [expr {-acos(-1) * $f * $slope}]
    if {$value(tr) <= 0 || $qr <= 0 || $value(ar) <= 0 || $value(ai) <= 0} {
        error "the resonator in $folder reads no loss or no Q at [format %.4g $f] Hz"
    }
    set n [expr {$value(dr) / $value(tr)}]
    return [dict create f_tank $f rres $value(tr) qr $qr n $n q_ind [expr {$value(ai) / $value(ar)}] \
        l_ind [expr {$value(ai) / (2 * acos(-1) * $f)}]]
}

# Run the sweep: every point of the grid at the corner, into folder. Gives a list of
# point dicts, each with state ok and its figures, or state failed and reason.
proc errvo::sweep::run {root options} {
    variable settings
    dict with options {}
    set jobs [errvo::bench::jobs]
    set limits [errvo::config::load [file join $root [dict get $settings limits]]]
    set corner [errvo::config::corner $limits $corner_name]
    set configuration [errvo::config::load [file join $root [dict get $settings configuration]]]
    set includes {}
    if {[dict exists $configuration spice include]} {
        foreach include [dict get $configuration spice include] {
            lappend includes [file join $root $include]
        }
    }
    set base [sizes $sizes_file]
    set points [grid $base $widths $capacitances]
    set levels [errvo::openloop::Levels $code $vtune]

    file mkdir $folder
    set header [file join $folder header.spice]
    set out [open $header w]
    puts -nonewline $out [errvo::config::header $corner $includes]
    close $out

    # the spiral model over its inner diameter, with the base's turns, width and spacing
    set circuit [errvo::bench::circuit $header [Netlist $root $sizes_file [file join $folder base]] [dict get $settings cell]]
    set testbench [errvo::openloop::Testbench $root $circuit]
    set spiral [Spiral $header [Element $circuit [dict get $settings cell] [dict get $settings devices spiral]] \
        $target [file join $folder spiral]]
    set table [dict get $spiral table]
    set first [expr {round(min(max([dict get $base spiral_d], [lindex $table 0 0]), [lindex $table end 0]) * 100) / 100.0}]

    # search each point's inner diameter, all points side by side
    set state {}
    foreach point $points {
        dict set state [dict get $point name] [dict create point $point runs {} next $first]
    }
    for {set try 1} {$try <= [dict get $settings tries]} {incr try} {
        set cases {}
        dict for {name entry} $state {
            if {[dict exists $entry done]} {
                continue
            }
            set run [file join $folder $name try$try]
            try {
                set file [file join $run osc2g4.sizes]
                file mkdir $run
                Write $base [dict get $entry point] [dict get $entry next] $file
                set netlist [Netlist $root $file [file join $run netlist]]
                dict set cases $name [list [errvo::bench::circuit $header $netlist [dict get $settings cell]] $run]
                dict set state $name netlist $netlist
                dict set state $name sizes $file
            } on error {message} {
                dict set state $name done failed
                dict set state $name reason $message
            }
        }
        if {![dict size $cases]} {
            break
        }
        set results [Open $cases $testbench $levels $jobs]
        dict for {name result} $results {
            set entry [dict get $state $name]
            set d [dict get $entry next]
            if {[dict get $result state] eq "failed"} {
                dict set state $name done failed
                dict set state $name reason [dict get $result message]
                continue
            }
            if {[dict get $result state] ne "ok"} {
                dict set state $name done failed
                dict set state $name reason [format "cannot oscillate with d = %.2f um: %s" $d [dict get $result message]]
                continue
            }
            set f0 [dict get $result f0]
            dict set state $name runs [linsert [dict get $state $name runs] end [list $d $f0]]
            dict set state $name result $result
            dict set state $name circuit [lindex [dict get $cases $name] 0]
            dict set state $name folder [lindex [dict get $cases $name] 1]
            set error [expr {$f0 / $target - 1}]
            if {abs($error) <= [dict get $settings tolerance]} {
                dict set state $name done ok
                continue
            }
            set next [Next $table [dict get $state $name runs] $target]
            if {[Tried [dict get $state $name runs] $next]} {
                dict set state $name done [expr {abs($error) <= [dict get $settings accept] ? "ok" : "failed"}]
                dict set state $name reason [format "f0 reaches %.2f MHz with d = %.2f um at the end of the drawable spiral, %.2f %% from the target" \
                    [expr {$f0 / 1e6}] $d [expr {100 * $error}]]
                continue
            }
            dict set state $name next $next
        }
    }
    dict for {name entry} $state {
        if {![dict exists $entry done]} {
            lassign [lindex [dict get $entry runs] end] d f0
            set error [expr {$f0 / $target - 1}]
            if {abs($error) <= [dict get $settings accept]} {
                dict set state $name done ok
            } else {
                dict set state $name done failed
                dict set state $name reason [format "f0 reads %.2f MHz with d = %.2f um after %d runs, %.2f %% from the target" \
                    [expr {$f0 / 1e6}] $d [dict get $settings tries] [expr {100 * $error}]]
            }
        }
    }

    # the gain margin of each point that lands, opened at the worst corner
    set worst [dict get $settings worst]
    set worst_header [file join $folder header_$worst.spice]
    set out [open $worst_header w]
    puts -nonewline $out [errvo::config::header [errvo::config::corner $limits $worst] $includes]
    close $out
    set cases {}
    dict for {name entry} $state {
        if {[dict get $entry done] eq "ok"} {
            dict set cases $name [list [errvo::bench::circuit $worst_header [dict get $entry netlist] [dict get $settings cell]] \
                [file join [dict get $entry folder] $worst]]
        }
    }
    if {[dict size $cases]} {
        dict for {name result} [Open $cases $testbench $levels $jobs] {
            if {[dict get $result state] eq "failed"} {
                dict set state $name done failed
                dict set state $name reason "at $worst: [dict get $result message]"
                continue
            }
            dict set state $name worst_gm [dict get $result gm_db]
        }
    }

    # Leeson estimate, bias point and resonator of each point that lands
    set leeson {}
    set folders {}
    dict for {name entry} $state {
        if {[dict get $entry done] ne "ok"} {
            continue
        }
        set run [dict get $entry folder]
        set circuit [dict get $entry circuit]
        lassign [errvo::openloop::LeesonDecks $run $circuit $testbench [dict create point [dict get $entry result]] \
            [dict create point [list $code [dict get $levels vtune]]] "sweep point $name"] results more
        dict set leeson $name $results
        lappend folders {*}$more
        errvo::ngspice::prepare [file join $run bias] [BiasDeck $circuit $testbench $levels]
        lappend folders [file join $run bias]
    }
    set failures [Simulate $folders $jobs]
    set folders {}
    dict for {name entry} $state {
        if {[dict get $entry done] ne "ok"} {
            continue
        }
        set run [dict get $entry folder]
        if {[dict exists $failures $run]} {
            dict set state $name done failed
            dict set state $name reason [dict get $failures $run]
            continue
        }
        try {
            set results [errvo::openloop::LeesonRead $run [dict get $entry circuit] $testbench [dict get $leeson $name]]
            dict set state $name result [dict get $results point]
            set devices [Devices [file join $run bias]]
            dict set state $name devices $devices
            errvo::ngspice::prepare [file join $run tank] [TankDeck [dict get $entry circuit] $testbench $levels $devices \
                [dict get $entry result f0]]
            lappend folders [file join $run tank]
        } on error {message} {
            dict set state $name done failed
            dict set state $name reason $message
        }
    }
    set failures [Simulate $folders $jobs]

    set list {}
    foreach point $points {
        set name [dict get $point name]
        set entry [dict get $state $name]
        set run [expr {[dict exists $entry folder] ? [dict get $entry folder] : ""}]
        if {[dict get $entry done] eq "ok" && [dict exists $failures $run]} {
            dict set entry done failed
            dict set entry reason [dict get $failures $run]
        }
        if {[dict get $entry done] eq "ok"} {
            try {
                set point [dict merge $point [Figures $entry [Tank [file join $run tank]]] [dict create state ok]]
            } on error {message} {
                dict set entry done failed
                dict set entry reason $message
            }
        }
        if {[dict get $entry done] ne "ok"} {
            set point [dict merge $point [dict create state failed reason [dict get $entry reason]]]
        } elseif {[dict exists $entry reason]} {
            dict set point note [dict get $entry reason]
        }
        if {[dict exists $entry runs] && [llength [dict get $entry runs]]} {
            dict set point d [lindex [dict get $entry runs] end 0]
        }
        if {[dict exists $entry sizes]} {
            dict set point sizes [dict get $entry sizes]
        }
        lappend list $point
    }
    return $list
}

# Simulate the folders, and give a dict of the run folder (the parent of each folder
# that failed) and the reason, so that one point's failure leaves the others standing.
proc errvo::sweep::Simulate {folders jobs} {
    set failures {}
    dict for {folder reason} [errvo::ngspice::failures $folders $jobs] {
        dict set failures [file dirname $folder] $reason
    }
    return $failures
}

# A landed point's figures from its open-loop result, bias point and resonator.
proc errvo::sweep::Figures {entry tank} {
    set result [dict get $entry result]
    set devices [dict get $entry devices]
    set qr [dict get $tank qr]
    set ql [dict get $result ql]
    set hand [errvo::ninestep::predict [dict get $devices m1_gm] [expr {[dict get $devices m1_gds] + [dict get $devices mp_gds]}] \
        [dict get $tank n] $qr [dict get $tank rres]]
    set figures [dict create f0_mhz [expr {[dict get $result f0] / 1e6}] gm_db [dict get $result gm_db] \
        gm_worst_db [dict get $entry worst_gm] \
        gm_hand_db [dict get $hand gm_db] gm_gap_db [expr {[dict get $hand gm_db] - [dict get $result gm_db]}] \
        gain_hand_db [dict get $hand gain_db] ql $ql qr $qr q_ind [dict get $tank q_ind] \
        k [dict get $result k] b1 [dict get $result b1] idd_ua [expr {[dict get $result current] * 1e6}] \
        n [dict get $tank n] l_ind_nh [expr {[dict get $tank l_ind] * 1e9}]]
    # a loaded Q at or above QR leaves equations 2.20 and 2.21 without a value
    if {$ql < $qr} {
        dict set figures ql_lossless [errvo::ninestep::lossless $qr $ql]
        dict set figures il_db [errvo::ninestep::insertion $qr $ql]
    }
    if {[dict get $tank q_ind] > $qr} {
        dict set figures q_cap [expr {1.0 / (1.0 / $qr - 1.0 / [dict get $tank q_ind])}]
    }
    if {[dict exists $result me_db]} {
        dict set figures me_db [dict get $result me_db]
    }
    if {[dict exists $result leeson_message]} {
        error [dict get $result leeson_message]
    }
    if {[dict get $result leeson_dbc] == 0.0} {
        error [format "no carrier: the gain at the phase zero is %.3f dB" [dict get $result gm_db]]
    }
    dict set figures leeson_dbc [dict get $result leeson_dbc]
    dict set figures nf_db [dict get $result nf_db]
    dict set figures fc_mhz [expr {[dict get $result fc] / 1e6}]
    dict set figures ps_dbm [expr {10 * log10([dict get $result ps] / 1e-3)}]
    dict set figures swing_mv [expr {[dict get $result swing] * 1e3}]
    return $figures
}

# The smaller of a landed point's margins to the gain margin and leeson rows, in dB.
proc errvo::sweep::Margin {point rows losses} {
    return [expr {min([dict get $point gm_worst_db] - [dict get $losses gain_margin] - [dict get $rows gain_margin],
        [dict get $rows leeson] - ([dict get $point leeson_dbc] + [dict get $losses leeson]))}]
}

# The chosen point of a list of point dicts, by the rows (a dict of gain_margin, the
# row's least value, leeson and core_current, the rows' greatest) and the losses (a
# dict of gain_margin and leeson). Among the points with state ok whose idd_ua meets
# the core current row, each has as its margin the smaller of gm_worst_db - loss -
# least and greatest - (leeson_dbc + loss), and one below zero does not qualify. The
# chooser takes the least leeson_dbc among the points whose margin lies within the
# settings' resolution of the greatest, then the first name in order. Gives a dict of
# name, margin and rule, or an error that says why no point qualifies.
proc errvo::sweep::choose {points rows losses} {
    variable settings
    foreach key {gain_margin leeson core_current} {
        if {![dict exists $rows $key]} {
            error "the chooser needs the $key row"
        }
    }
    foreach key {gain_margin leeson} {
        if {![dict exists $losses $key]} {
            error "the chooser needs the $key loss"
        }
    }
    set rule [format "greatest margin to the gain margin row (%.2f dB at %s less %.2f dB) and the leeson row (%.2f dBc/Hz less %.2f dB), whichever is smaller, among the points with a current of at most %g uA" \
        [dict get $rows gain_margin] [dict get $settings worst] [dict get $losses gain_margin] \
        [dict get $rows leeson] [dict get $losses leeson] [dict get $rows core_current]]

    # the qualifying points and their margins
    set qualified {}
    foreach point $points {
        if {[dict get $point state] ne "ok"} {
            continue
        }
        foreach key {gm_worst_db idd_ua leeson_dbc} {
            if {![dict exists $point $key] || ![string is double -strict [dict get $point $key]]} {
                error "point [dict get $point name] has no $key"
            }
        }
        if {[dict get $point idd_ua] > [dict get $rows core_current]} {
            continue
        }
        set margin [Margin $point $rows $losses]
        if {$margin >= 0} {
            lappend qualified [dict replace $point margin $margin]
        }
    }
    if {![llength $qualified]} {
        error "no point qualifies: the rule is the $rule, and no margin is at least 0 dB" {} {ERRVO NONE}
    }

    # the least Leeson estimate among the greatest margins
    set greatest [tcl::mathfunc::max {*}[lmap point $qualified {dict get $point margin}]]
    set best {}
    foreach point $qualified {
        if {[dict get $point margin] < $greatest - [dict get $settings resolution]} {
            continue
        }
        if {$best eq "" || [dict get $point leeson_dbc] < [dict get $best leeson_dbc]
                || ([dict get $point leeson_dbc] == [dict get $best leeson_dbc]
                    && [string compare [dict get $point name] [dict get $best name]] < 0)} {
            set best $point
        }
    }
    return [dict create name [dict get $best name] margin [dict get $best margin] rule $rule]
}

# The text tables of one figure a table, rows of width and columns of capacitance, with
# the chosen point marked by a star, then the points that failed with their reasons.
proc errvo::sweep::table {points chosen} {
    set widths {}
    set capacitances {}
    foreach point $points {
        if {[dict get $point width] ni $widths} {
            lappend widths [dict get $point width]
        }
        if {[dict get $point capacitance] ni $capacitances} {
            lappend capacitances [dict get $point capacitance]
        }
        set at([dict get $point width],[dict get $point capacitance]) $point
    }
    set lines {}
    foreach {figure title format} {
        gm_db {gain margin, dB} %.2f
        gm_worst_db {gain margin at the worst corner, dB} %.2f
        gm_hand_db {gain margin by the nine steps, dB} %.2f
        gm_gap_db {nine steps less simulated gain margin, dB} %.2f
        ql {loaded Q from the phase slope} %.2f
        leeson_dbc {Leeson estimate at 1 MHz, dBc/Hz} %.2f
        margin {margin to the tighter of the gain margin and leeson rows, dB} %.2f
        d {spiral inner diameter, um} %.2f
    } {
        lappend lines "$title (rows M1 width in um, columns C1 + C2 in fF)"
        set row [format %-8s w\\c]
        foreach capacitance $capacitances {
            append row [format %10s $capacitance]
        }
        lappend lines $row
        foreach width $widths {
            set row [format %-8s $width]
            foreach capacitance $capacitances {
                set cell -
                if {[info exists at($width,$capacitance)]} {
                    set point $at($width,$capacitance)
                    if {[dict get $point state] eq "ok" && [dict exists $point $figure]} {
                        set cell [format $format [dict get $point $figure]]
                    } elseif {[dict get $point state] ne "ok"} {
                        set cell failed
                    }
                    if {[dict get $point name] eq $chosen} {
                        append cell *
                    } else {
                        append cell " "
                    }
                }
                append row [format %10s $cell]
            }
            lappend lines $row
        }
        lappend lines ""
    }
    foreach point $points {
        if {[dict get $point state] ne "ok"} {
            lappend lines "[dict get $point name] failed: [dict get $point reason]"
        } elseif {[dict exists $point note]} {
            lappend lines "[dict get $point name] kept: [dict get $point note]"
        }
    }
    return $lines
}

# The CSV of the points, one row a point, failed points with their reason.
proc errvo::sweep::Csv {points file} {
    variable figures
    set out [open $file w]
    puts $out [join [concat {name width_um capacitance_ff c1_um c2_um d_um state} $figures reason] ,]
    foreach point $points {
        set row [list [dict get $point name] [dict get $point width] [format %.1f [dict get $point total]] \
            [dict get $point c1] [dict get $point c2] \
            [expr {[dict exists $point d] ? [dict get $point d] : ""}] [dict get $point state]]
        foreach figure $figures {
            lappend row [expr {[dict exists $point $figure] ? [format %.6g [dict get $point $figure]] : ""}]
        }
        set reason [expr {[dict exists $point reason] ? [dict get $point reason] : [dict exists $point note] ? [dict get $point note] : ""}]
        lappend row [expr {$reason ne "" ? "\"[string map {\" '} $reason]\"" : ""}]
        puts $out [join $row ,]
    }
    close $out
}

# PNG plots of gain margin, loaded Q and Leeson estimate against capacitance, one
# curve a width, by gnuplot from the CSV.
proc errvo::sweep::Plots {points folder} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed, so the sweep's plots cannot be drawn"
    }
    # a curve a width that has a point to draw
    set widths {}
    foreach point $points {
        if {[dict get $point state] eq "ok" && [dict get $point width] ni $widths} {
            lappend widths [dict get $point width]
        }
    }
    if {![llength $widths]} {
        error "no point of the sweep simulated, so there is nothing to plot"
    }
    set files {}
    foreach {figure title} {gm_db {gain margin, dB} ql {loaded Q} leeson_dbc {Leeson estimate at 1 MHz, dBc/Hz}} {
        set data [file join $folder $figure.dat]
        set out [open $data w]
        foreach width $widths {
            puts $out "# width $width um"
            foreach point $points {
                if {[dict get $point width] == $width && [dict get $point state] eq "ok"} {
                    puts $out [format "%.2f %.6g" [dict get $point total] [dict get $point $figure]]
                }
            }
            puts $out "\n"
        }
        close $out
        set png [file join $folder $figure.png]
        set script [list "set terminal pngcairo size 800,560" "set output '$png'" "set xlabel 'C1 + C2, fF'" \
            "set ylabel '$title'" "set key outside right title 'M1 width'" "set grid"]
        set curves {}
        set index 0
        foreach width $widths {
            lappend curves "'$data' index $index using 1:2 with linespoints title '$width um'"
            incr index
        }
        lappend script "plot [join $curves {, }]"
        if {[catch {exec gnuplot << [join $script \n] 2>@1} message]} {
            error "gnuplot could not draw $png: $message"
        }
        if {![file exists $png] || [file size $png] == 0} {
            error "gnuplot wrote no plot $png"
        }
        lappend files $png
    }
    return $files
}

# The options of errvo sweep and errvo size, checked, with the defaults of the settings.
proc errvo::sweep::Options {root arguments usage folder} {
    variable settings
    set options [dict create --corner [dict get $settings corner] --widths [dict get $settings widths] \
        --capacitances [dict get $settings capacitances] --code [dict get $settings code] \
        --vtune [dict get $settings vtune] --f0 [dict get $settings target] \
        --sizes [file join $root [dict get $settings sizes]] --kit {} --dir $folder]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "there is no option '$option'\n$usage"
        }
        dict set options $option $value
    }
    set limits [errvo::config::load [file join $root [dict get $settings limits]]]
    set kit [dict get $options --kit]
    if {$kit eq ""} {
        set kit [dict get $limits kit]
    }
    errvo::config::kit $kit
    set code [dict get $options --code]
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "--code takes a bank code from 0 to 7, not '$code'"
    }
    foreach option {--vtune --f0} {
        if {![string is double -strict [dict get $options $option]]} {
            error "$option takes a number, not '[dict get $options $option]'"
        }
    }
    if {[dict get $options --f0] <= 0} {
        error "--f0 takes a frequency above zero"
    }
    if {[file exists [dict get $options --dir]]} {
        error "the run folder [dict get $options --dir] exists already"
    }
    return [dict create corner_name [dict get $options --corner] widths [dict get $options --widths] \
        capacitances [dict get $options --capacitances] code $code vtune [dict get $options --vtune] \
        target [dict get $options --f0] sizes_file [dict get $options --sizes] folder [dict get $options --dir] \
        limits $limits]
}

# The rows of the specification that the chooser reads: the gain margin row's least
# value, and the leeson and core current rows' greatest.
proc errvo::sweep::Rows {limits} {
    set found {}
    foreach row [expr {[dict exists $limits spec] ? [dict get $limits spec] : {}}] {
        if {![dict exists $row name]} {
            continue
        }
        set name [dict get $row name]
        set bound [expr {$name eq "gain_margin" ? "min" : "max"}]
        if {$name in {gain_margin leeson core_current} && [dict exists $row $bound]} {
            dict set found $name [dict get $row $bound]
        }
    }
    foreach name {gain_margin leeson core_current} {
        if {![dict exists $found $name]} {
            error "the limits file has no $name row with its limit, which the chooser needs"
        }
    }
    return $found
}

# Sweep, choose, and write the table, CSV and plots into the run folder, with the
# table printed first where print is set. Gives the points, the choice (a dict of name
# and rule, empty if none qualifies) and the table's lines.
proc errvo::sweep::Sweep {root options print} {
    variable settings
    set points [run $root $options]
    set folder [dict get $options folder]
    set rows [Rows [dict get $options limits]]
    set points [lmap point $points {
        if {[dict get $point state] eq "ok"} {
            dict set point margin [Margin $point $rows [dict get $settings losses]]
        }
        set point
    }]
    set chosen {}
    set lines {}
    if {[catch {choose $points $rows [dict get $settings losses]} found caught]} {
        if {[lindex [dict get $caught -errorcode] 0] ne "ERRVO"} {
            return -options $caught $found
        }
        set none $found
    } else {
        set chosen $found
    }
    set name [expr {$chosen eq "" ? "" : [dict get $chosen name]}]
    lappend lines {*}[table $points $name]
    if {$chosen ne ""} {
        lappend lines [format "chosen point: %s (marked *), margin %.2f dB, by the %s" $name [dict get $chosen margin] [dict get $chosen rule]]
    } else {
        lappend lines $none
    }
    Csv $points [file join $folder sweep.csv]
    set out [open [file join $folder table.txt] w]
    puts $out [join $lines \n]
    close $out
    if {$print} {
        puts [join $lines \n]
    }
    if {[llength [lsearch -all -exact [lmap point $points {dict get $point state}] ok]]} {
        Plots $points $folder
    }
    return [list $points $chosen $lines]
}

# errvo sweep: the table, CSV and plots in the run folder (build/sweep by default).
proc errvo::sweep::main {root arguments} {
    variable usage
    set options [Options $root $arguments $usage [file join $root build sweep]]
    lassign [Sweep $root $options 1] points chosen lines
    if {$chosen eq ""} {
        exit 1
    }
}

# errvo size, the main job: the sweep on the specification's rows, the chosen sizes in
# build/size/osc2g4.sizes and a short report with the plots in build/report.
proc errvo::sweep::size {root arguments} {
    variable settings
    set usage [string map {"errvo sweep" "errvo size"} $errvo::sweep::usage]
    set options [Options $root $arguments $usage [file join $root build sweep]]
    set out [file join $root build size osc2g4.sizes]
    set report [file join $root build report]
    if {[file normalize $out] eq [file normalize [file join $root [dict get $settings sizes]]]} {
        error "errvo size never writes over the committed size file"
    }
    foreach path [list $out $report] {
        if {[file exists $path]} {
            error "$path exists already"
        }
    }
    lassign [Sweep $root $options 0] points chosen lines
    file mkdir $report
    set text [list "osc2g4 sizing at [dict get $options corner_name], code [dict get $options code], vtune [dict get $options vtune] V" "" \
        "The specification's rows came from [dict get $settings limits], read by the tool's own reader (CACE did not run)." ""]
    lappend text {*}$lines
    if {$chosen ne ""} {
        set point {}
        foreach candidate $points {
            if {[dict get $candidate name] eq [dict get $chosen name]} {
                set point $candidate
            }
        }
        file mkdir [file dirname $out]
        file copy [dict get $point sizes] $out
        lappend text "" "chosen sizes: $out"
        foreach figure $errvo::sweep::figures {
            if {[dict exists $point $figure]} {
                lappend text [format "%-14s %.4g" $figure [dict get $point $figure]]
            }
        }
    }
    foreach png [glob -nocomplain -directory [dict get $options folder] *.png] {
        file copy $png $report
    }
    file copy [file join [dict get $options folder] sweep.csv] $report
    set file [open [file join $report osc2g4.txt] w]
    puts $file [join $text \n]
    close $file
    puts [join $text \n]
    if {$chosen eq ""} {
        exit 1
    }
}
