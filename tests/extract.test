package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-extract-[pid]]
file mkdir $scratch
set python [file join $root build venv bin python]
set script [file join $root layout extract.py]
set gds [file join $root build gds osc2g4.gds]
set schematic [file join $root build netlist osc2g4.spice]
set extracted [file join $root build extract osc2g4.spice]
set kpex [file join $root build extract run kpex osc2g4__osc2g4 osc2g4_k25d_pex_netlist.spice]
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(KLAYOUT_PATH)]} {
    set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
}

proc read_text {file} {
    set in [open $file r]
    set text [read $in]
    close $in
    return $text
}

proc write {name text} {
    set file [file join $::scratch $name]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
    return $file
}

proc Exit {caught options} {
    set code [expr {$caught ? [dict get $options -errorcode] : ""}]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    return $caught
}

# layout/extract.py on the kpex venv; gives exit code and output.
proc extract {args} {
    if {![file executable $::python]} {
        error "$::python is missing: make build creates the kpex venv"
    }
    set code [Exit [catch {exec $::python $::script {*}$args 2>@1} output options] $options]
    list $code [regsub {\n?child process exited abnormally$} $output ""]
}

proc check {netlist} {
    extract check --gds $::gds --cell osc2g4 --schematic $::schematic --netlist $netlist
}

proc post {kpex_netlist} {
    extract post --gds $::gds --cell osc2g4 --schematic $::schematic --kpex $kpex_netlist \
        --out [file join $::scratch post.spice]
}

# A copy of a netlist with the net renamed wherever it stands as a word.
proc without {text net} {
    regsub -all "(^|\\s)${net}(?=\\s|$)" $text {\1gone} text
    return $text
}

# The labelled nets are the schematic's eighteen nets, its eight ports and pbias, bank0_d to bank2_g,
# varactor_d, varactor_g and varactor_well, as read off build/netlist/osc2g4.spice.
test extract-1.1 {the built netlist passes the check and a copy with an inner net as a port fails} -body {
    set text [regsub -line {^(\.subckt osc2g4 .*)$} [read_text $extracted] {\1 pbias}]
    list [check $extracted] [check [write extra_pin.spice $text]]
} -match glob -result {{0 {*ports and the labelled nets b0 b1 b2 bank0_d bank0_g bank1_d bank1_g bank2_d bank2_g out outb pbias varactor_d varactor_g varactor_well vdd vss vtune are there}} {1 {*the ports are 'vdd vss b0 b1 b2 vtune out outb pbias', not the schematic's 'vdd vss b0 b1 b2 vtune out outb'}}}

foreach {number net} {2 out 3 outb 4 pbias} {
    test extract-1.$number "a copy without the net $net fails" -body {
        lassign [check [write without_$net.spice [without [read_text $extracted] $net]]] code output
        list $code [regexp "no net $net, which the layout labels" $output]
    } -result {1 1}
}

test extract-1.5 {a copy that leaves out a pin fails} -body {
    set text [regsub -line {^(\.subckt osc2g4 .*) outb$} [read_text $extracted] {\1}]
    check [write no_pin.spice $text]
} -match glob -result {1 {*the ports are 'vdd vss b0 b1 b2 vtune out', not the schematic's 'vdd vss b0 b1 b2 vtune out outb'}}

test extract-1.6 {a copy with the pins in another order fails} -body {
    set text [regsub -line {^\.subckt osc2g4 vdd vss } [read_text $extracted] {.subckt osc2g4 vss vdd }]
    check [write swapped.spice $text]
} -match glob -result {1 {*the ports are 'vss vdd b0 b1 b2 vtune out outb', not the schematic's 'vdd vss b0 b1 b2 vtune out outb'}}

# Each device as its model and nodes. A resistor's ends and a MOS's drain and source are
# sorted, since the layout may draw either end first.
proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^X\S*((?: [^ =]+)+?) (\S+)(?: \S+=\S+)*$} $line -> nodes model]} {
            continue
        }
        set nodes [string trim $nodes]
        if {$model eq "rppd"} {
            set nodes [list {*}[lsort [lrange $nodes 0 1]] [lindex $nodes 2]]
        } elseif {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            lassign [lsort [list [lindex $nodes 0] [lindex $nodes 2]]] drain source
            set nodes [list $drain [lindex $nodes 1] $source [lindex $nodes 3]]
        }
        lappend found "$model $nodes"
    }
    lsort $found
}

# The ports and the thirty devices of build/netlist/osc2g4.spice (XL1, XM1, XC1, XC2, XMP, XMR, XRR,
# XCB, XCKkD, XMKk, XCKkG, XRKkD and XRKkG for each bit k, XCVD, XMVD, XMVG, XCVG, XRVD, XRVG, XRT),
# written out by hand in that form.
test extract-2.1 {post-processing kpex's netlist gives the schematic's ports and devices on its nets} -body {
    set result [post $kpex]
    set text [read_text [file join $scratch post.spice]]
    regexp -line {^\.subckt osc2g4 (.*)$} $text -> ports
    set found [devices $text]
    list $result $ports [llength $found] $found
} -result {{0 {}} {vdd vss b0 b1 b2 vtune out outb} 30 {{cap_cmim bank0_g outb} {cap_cmim bank1_g outb} {cap_cmim bank2_g outb} {cap_cmim out bank0_d} {cap_cmim out bank1_d} {cap_cmim out bank2_d} {cap_cmim out varactor_d} {cap_cmim out vss} {cap_cmim outb varactor_g} {cap_cmim outb vss} {cap_cmim vdd pbias} {inductor2 out outb vss} {rppd bank0_d vss vss} {rppd bank0_g vss vss} {rppd bank1_d vss vss} {rppd bank1_g vss vss} {rppd bank2_d vss vss} {rppd bank2_g vss vss} {rppd pbias vss vss} {rppd varactor_d vdd vss} {rppd varactor_g vdd vss} {rppd varactor_well vtune vss} {sg13_lv_nmos bank0_d b0 bank0_g vss} {sg13_lv_nmos bank1_d b1 bank1_g vss} {sg13_lv_nmos bank2_d b2 bank2_g vss} {sg13_lv_nmos out outb vss vss} {sg13_lv_pmos out pbias vdd vdd} {sg13_lv_pmos pbias pbias vdd vdd} {sg13_lv_pmos varactor_well varactor_d varactor_well varactor_well} {sg13_lv_pmos varactor_well varactor_g varactor_well varactor_well}}}

test extract-2.2 {a missing kpex netlist fails} -body {
    post [file join $scratch absent.spice]
} -match glob -result {1 {*cannot read kpex's netlist: *absent.spice*}}

test extract-2.3 {a kpex netlist that ends early fails} -body {
    set text [read_text $kpex]
    post [write short.spice [string range $text 0 [expr {[string length $text] / 2}]]]
} -match glob -result {1 {*short.spice: no .subckt osc2g4 ... .ends, the file ends early}}

test extract-2.4 {a line that is no device or capacitor fails} -body {
    post [write garbled.spice [regsub -line {^(Cext_1 .*)$} [read_text $kpex] "\\1\nL1 out vdd 1n"]]
} -match glob -result {1 {*garbled.spice:*: cannot read 'L1 out vdd 1n'}}

test extract-2.5 {a capacitance that is no number fails} -body {
    post [write value.spice [regsub -line {^(Cext_1 \S+ \S+) \S+$} [read_text $kpex] {\1 1.2q}]]
} -match glob -result {1 {*value.spice:*: '1.2q' is no capacitance}}

test extract-2.6 {kpex's netlist without a labelled net fails} -body {
    post [write lost.spice [without [read_text $kpex] pbias]]
} -match glob -result {1 {*kpex kept no net pbias, which the layout labels}}

test extract-2.7 {a substrate that no ptap1 ties fails} -body {
    post [write untied.spice [regsub -all -line {^X\S+ \S+ sub! ptap1$} [read_text $kpex] ""]]
} -match glob -result {1 {*no ptap1 ties the substrate sub! to a net*}}

test extract-2.8 {a device with a node too few fails} -body {
    post [write nodes.spice [regsub -line { (\S+) sub! inductor2 } [read_text $kpex] { sub! inductor2 }]]
} -match glob -result {1 {*inductor2 has 2 nodes, not 3}}

test extract-2.9 {M1's fingers become one device of the schematic's width and finger count} -body {
    regexp -line {^XM1 out outb vss vss sg13_lv_nmos w=(\S+)u l=(\S+)u ng=(\d+) } [read_text $schematic] -> width length fingers
    set found [regexp -all -inline -line {^X\S+ out outb vss vss sg13_lv_nmos .*$} [read_text $extracted]]
    if {[llength $found] != 1} {
        error "not one M1 in the extracted netlist: $found"
    }
    regexp {w=(\S+) l=(\S+) ng=(\d+)} [lindex $found 0] -> w l ng
    list [expr {abs($w / ($width * 1e-6) - 1) < 1e-6}] [expr {abs($l / ($length * 1e-6) - 1) < 1e-6}] [expr {$ng == $fingers}] \
        [regexp {as=|ad=} [lindex $found 0]]
} -result {1 1 1 0}

test extract-2.10 {fingers of unequal width on the same nets fail} -body {
    set text [read_text $kpex]
    regexp -line {^(X\S+ out outb vss \S+ sg13_lv_nmos w=)(\S+)( .*)$} $text line head width tail
    set text [string map [list $line "${head}[expr {$width / 2}]$tail"] $text]
    post [write uneven.spice $text]
} -match glob -result {1 {*fingers of * m and * m on the same nets}}

# vtune may stand anywhere among kpex's ports, which run on over continuation lines.
proc drop_port {text port} {
    set lines {}
    set header 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt } $line]} {
            set header 1
        } elseif {![string match +* $line]} {
            set header 0
        }
        if {$header} {
            regsub -all "\\s${port}(?=\\s|$)" $line {} line
        }
        lappend lines $line
    }
    join $lines \n
}

test extract-2.11 {kpex's netlist without the port vtune fails and writes nothing} -body {
    set text [drop_port [read_text $kpex] vtune]
    list {*}[post [write no_vtune.spice $text]] [file exists [file join $scratch post.spice]]
} -match glob -result {1 {*no_vtune.spice: the ports are 'vdd vss b0 b1 b2 out outb', not the schematic's 'vdd vss b0 b1 b2 vtune out outb'} 0}

test extract-3.1 {kpex failing on an empty cell fails the run with its log} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    set draw [write empty.py "import pya\nlayout = pya.Layout()\nlayout.create_cell('plate')\nlayout.write(out)\n"]
    exec klayout -zz -rd out=[file join $folder empty.gds] -r $draw 2>@1
    extract run --gds [file join $folder empty.gds] --cell plate --schematic [write empty.spice ".subckt plate plate vss\n.ends\n"] \
        --work [file join $folder run] --out [file join $folder empty_extracted.spice]
} -match glob -result {1 {*kpex failed with exit code 1; the end of *kpex.log:*}}

test extract-3.2 {a MIM whose bottom plate has a tab over it in the top cell fails the extraction} -body {
    set folder [file join $scratch mim_tab]
    file mkdir $folder
    exec klayout -zz -rd out=[file join $folder mim_tab.gds] -r [file join $cases mim_tab.py] 2>@1
    extract run --gds [file join $folder mim_tab.gds] --cell mim_tab \
        --schematic [write mim_tab.spice ".subckt mim_tab top bottom vss\n.ends\n"] \
        --work [file join $folder run] --out [file join $folder mim_tab_extracted.spice]
} -match glob -result {1 {*kpex's LVS left out devices: *}}

# The hand value of a 50 um square of Metal3 alone over the substrate. Its bottom stands on fox,
# nitride, dummyOx, ox1 and ox2 of the kit's stack, 3.03 um in all, taken in series. The stack is
# counted from the top of the Trench layer, which kpex's stack takes as the substrate's surface.
# With the Trench's 0.4 um counted as well, the hand value is 4 % lower. Each edge adds the fringe
# term of Sakurai and Tamaru, 1.40 eps (t/h)^0.222 a unit length.
proc itf {kind name} {
    set text [read_text [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf]]
    set pattern "$kind\\s+$name\\s+"
    append pattern {\{THICKNESS=([0-9.]+)(?:\s+ER=([0-9.]+))?}
    if {![regexp $pattern $text -> thickness permittivity]} {
        error "sg13g2_typ.itf has no $kind $name"
    }
    list $thickness $permittivity
}

test extract-4.1 {a Metal3 plate's capacitance is within 3 % of the hand value} -body {
    set side 50.0
    set folder [file join $scratch plate]
    file mkdir $folder
    exec klayout -zz -rd side=$side -rd out=[file join $folder plate.gds] -r [file join $cases plate.py] 2>@1

    # kpex makes no port of the plate, a net that reaches no device, so vss is the only port.
    set result [extract run --gds [file join $folder plate.gds] --cell plate \
        --schematic [write plate.spice ".subckt plate vss\n.ends\n"] \
        --work [file join $folder run] --out [file join $folder plate_extracted.spice]]
    if {[lindex $result 0] != 0} {
        error [lindex $result 1]
    }
    set extracted_ff 0.0
    foreach line [split [read_text [file join $folder plate_extracted.spice]] \n] {
        if {[regexp {^C\S* (\S+) (\S+) (\S+)$} $line -> a b farads] && "plate" in [list $a $b]} {
            set extracted_ff [expr {$extracted_ff + $farads * 1e15}]
        }
    }

    set height 0.0
    set series 0.0
    foreach name {fox nitride dummyOx ox1 ox2} {
        lassign [itf DIELECTRIC $name] thickness permittivity
        set height [expr {$height + $thickness}]
        set series [expr {$series + $thickness / $permittivity}]
    }
    set metal [lindex [itf CONDUCTOR Metal3] 0]
    # permittivity of free space in fF/um
    set eps0 8.854e-3
    set eps [expr {$eps0 * $height / $series}]
    set area_ff [expr {$eps0 * $side * $side / $series}]
    set fringe_ff [expr {4 * $side * 1.40 * $eps * pow($metal / $height, 0.222)}]
    set hand_ff [expr {$area_ff + $fringe_ff}]
    set figures [format "kpex %.2f fF, hand %.2f fF (area %.2f, fringe %.2f, h %.2f um)" \
        $extracted_ff $hand_ff $area_ff $fringe_ff $height]
    puts "extract-4.1: $figures"
    if {abs($extracted_ff / $hand_ff - 1) <= 0.03} {
        return "within 3 %"
    }
    return $figures
} -result {within 3 %}

file delete -force $scratch
cleanupTests
