package require Tcl 8.6
package require errvo::config
package require errvo::rows
package provide errvo::fault 0.1

namespace eval errvo::fault {
    namespace export main faults corners planted

    # The gain margin row needs the openloop bench's sweeps alone, so its command leaves
    # out the Leeson inputs, which take nine tenths of the bench's time.
    variable settings {
        limits signoff/osc2g4.limits.toml
        configuration signoff/osc2g4.toml
        faults tests/faults/corners.toml
        netlist build/extract/osc2g4.spice
        folder build/fault
        options {gain_margin --gain-only}
        says "the row misses"
    }
    variable usage "usage: errvo fault ROW \[--netlist FILE\] \[--faults FILE\] \[--dir FOLDER\]"
}

# errvo fault ROW: the row's bench on the tree's extracted netlist, corner by corner
# until the row misses. On a tree with a fault of the row planted it runs that fault's
# corners from the faults file, then the row's others. On a tree with none it runs the
# corners named for the row's faults, which is where a patched tree misses first; make
# extracted holds the row at every corner. Gives 1 where the row misses and 0 where it
# holds; a bench that fails or prints no figure is an error.
proc errvo::fault::main {root arguments} {
    variable settings
    variable usage
    set arguments [lassign $arguments row]
    if {$row eq "" || [string match -* $row] || [llength $arguments] % 2} {
        error $usage
    }
    set options [dict create --netlist [file join $root [dict get $settings netlist]] \
        --faults [file join $root [dict get $settings faults]] --dir [file join $root [dict get $settings folder] $row]]
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error $usage
        }
        dict set options $option $value
    }
    dict with options {}

    set limits [errvo::config::load [file join $root [dict get $settings limits]]]
    errvo::config::kit [dict get $limits kit]
    set spec {}
    foreach entry [dict get $limits spec] {
        if {[dict get $entry name] eq $row} {
            set spec $entry
        }
    }
    if {$spec eq ""} {
        error "the limits file has no row $row"
    }
    lassign [errvo::rows::bench $spec] bench figure
    set bounds [errvo::rows::bounds $spec]
    set all [lmap entry [dict get $limits corner] {dict get $entry name}]
    set own [expr {[dict exists $spec corners] ? [dict get $spec corners] : $all}]

    # the named corners of the fault that is planted, if one is
    set faults [faults [file join $root [dict get $settings configuration]]]
    set named [corners ${--faults} $faults $row $own]
    if {![dict size $named]} {
        error "no fault of the signoff configuration runs errvo fault for row $row"
    }
    set planted [planted $root [dict filter $faults script {name fault} {expr {[dict get $fault row] eq $row}}]]
    set union {}
    dict for {name corners} $named {
        lappend union {*}[lmap corner $corners {expr {$corner in $union ? [continue] : $corner}}]
    }
    if {$planted eq ""} {
        set order $union
        puts "$row: no fault of the row is planted in this tree, so the row is held where its faults are looked for:\
            [join $order {, }]"
    } else {
        set first [dict get $named $planted]
        puts "$row: fault $planted is planted in this tree; its corners [join $first {, }] come first"
        set order [concat $first [lmap corner $own {expr {$corner in $first ? [continue] : $corner}}]]
    }
    if {![file exists ${--netlist}]} {
        error "the extracted netlist ${--netlist} is missing"
    }
    set extra [expr {[dict exists $settings options $row] ? [dict get $settings options $row] : {}}]

    file delete -force ${--dir}
    file mkdir ${--dir}
    foreach corner $order {
        set output [file join ${--dir} $bench.$corner.txt]
        set errors [file join ${--dir} $bench.$corner.err]
        set command [list [info nameofexecutable] [file join $root bin errvo] bench $bench --corner $corner \
            --netlist ${--netlist} --dir [file join ${--dir} $corner] {*}$extra]
        if {[catch {exec {*}$command > $output 2> $errors}]} {
            set in [open $errors r]
            set text [string trim [read $in]]
            close $in
            error "the $bench bench failed at $corner: [lindex [split $text \n] end]"
        }
        set printed [errvo::rows::figures $output]
        if {![dict exists $printed $figure]} {
            error "the $bench bench printed no $figure at $corner"
        }
        foreach value [dict get $printed $figure] {
            puts [format "%s at %s: %s = %s, %s" $row $corner $figure $value [errvo::rows::limit $bounds]]
            if {[errvo::rows::margin $bounds $value] >= 0} {
                continue
            }
            # A miss where the clean tree's run did not look is no catch, since that run
            # cannot show that the row holds there without the fault.
            if {$corner ni $union} {
                error "$row misses at $corner, where no fault of the row is looked for first, so the clean tree's\
                    run does not hold it there; name $corner for fault $planted in [file tail ${--faults}]"
            }
            puts "$row: [dict get $settings says] at $corner"
            return 1
        }
    }
    puts "$row holds at [join $order {, }]"
    return 0
}

# The faults of the signoff configuration whose command is errvo fault, as a dict of
# name and a dict of row and patch.
proc errvo::fault::faults {file} {
    set configuration [errvo::config::load $file]
    set result {}
    foreach entry [expr {[dict exists $configuration fault] ? [dict get $configuration fault] : {}}] {
        if {![dict exists $entry command] || ![string match {*errvo fault*} [dict get $entry command]]} {
            continue
        }
        set command [dict get $entry command]
        if {![regexp {^tclsh bin/errvo fault (\w+)$} $command -> row]} {
            error "a fault of [file tail $file] runs '$command', where errvo fault reads only 'tclsh bin/errvo fault ROW'"
        }
        foreach key {name patch} {
            if {![dict exists $entry $key]} {
                error "a fault of [file tail $file] with the command '$command' gives no $key"
            }
        }
        dict set result [dict get $entry name] [dict create row $row patch [dict get $entry patch]]
    }
    return $result
}

# The corners that the faults file names for each fault of a row, as a dict of fault
# name and corners. Every fault of the row needs its corners, each one of the row's
# own, and the file names no fault that the configuration lacks.
proc errvo::fault::corners {file faults row own} {
    set entries [errvo::config::load $file]
    set named {}
    foreach entry [expr {[dict exists $entries fault] ? [dict get $entries fault] : {}}] {
        foreach key {name corners} {
            if {![dict exists $entry $key]} {
                error "a fault of [file tail $file] gives no $key"
            }
        }
        set name [dict get $entry name]
        if {![dict exists $faults $name]} {
            error "[file tail $file] names the fault $name, which runs no errvo fault command in the signoff configuration"
        }
        if {[dict get $faults $name row] ne $row} {
            continue
        }
        if {![llength [dict get $entry corners]]} {
            error "fault $name names no corners in [file tail $file]"
        }
        foreach corner [dict get $entry corners] {
            if {$corner ni $own} {
                error "fault $name names the corner $corner, which is not one of row $row's"
            }
        }
        dict set named $name [dict get $entry corners]
    }
    dict for {name fault} $faults {
        if {[dict get $fault row] eq $row && ![dict exists $named $name]} {
            error "fault $name names no corners in [file tail $file]"
        }
    }
    return $named
}

# The one fault whose patch is applied to the tree at root, or none. Where none is, each
# patch must apply, so that a tree is never taken for a clean one because a patch has
# gone stale. Another fault's patch may clash with the planted one, so it is not tried.
proc errvo::fault::planted {root faults} {
    set found {}
    set stale {}
    dict for {name fault} $faults {
        set patch [file join $root [dict get $fault patch]]
        if {![file exists $patch]} {
            error "the patch [dict get $fault patch] of fault $name is missing"
        }
        # --force takes the patch as it is written, never as reversed; the fuzz is
        # patch's own, as signoff applies it
        set dry [list patch -p1 --dry-run --force --silent -d $root -i $patch]
        if {![catch {exec {*}$dry -R}]} {
            lappend found $name
        } elseif {[catch {exec {*}$dry}]} {
            lappend stale $name
        }
    }
    if {[llength $found] > 1} {
        error "the patches of faults [join $found { and }] are all applied to the tree"
    }
    if {![llength $found] && [llength $stale]} {
        error "the patch of fault [lindex $stale 0] is neither applied to the tree nor applies to it"
    }
    return [lindex $found 0]
}
