package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require errvo::ngspice
package require errvo::fault

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-fault-[pid]]
file mkdir $scratch
set faults [file join $root tests faults]
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]
set temperatures {-20 27 85}

# spiral geometry from the size file, in metres
proc spiral_geometry {} {
    set in [open [file join $::root layout osc2g4.sizes] r]
    set text [read $in]
    close $in
    set geometry {}
    foreach {key name scale} {spiral_w w 1e-6 spiral_s s 1e-6 spiral_d d 1e-6 spiral_turns nr_r 1} {
        if {![regexp -line "^$key\\s+(\\S+)" $text -> value]} {
            error "layout/osc2g4.sizes has no $key"
        }
        lappend geometry $name [expr {$value*$scale}]
    }
    return $geometry
}

# A copy of the tree's spiral model with a fault applied. --fuzz=0 makes any
# change to the lines around a hunk fail the patch instead of applying it nearby.
proc patched_model {name patch} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder spice]
    file copy -force [file join $::root spice spiral.lib] [file join $folder spice spiral.lib]
    if {[catch {exec patch -p1 --batch --forward --fuzz=0 --reject-file=- --no-backup-if-mismatch \
            -d $folder -i $patch 2>@1} output]} {
        regsub {\s*child process exited abnormally$} $output "" output
        error "[file tail $patch] does not apply to spice/spiral.lib: $output"
    }
    return [file join $folder spice spiral.lib]
}

# The spiral across both ends with the substrate grounded, as it floats in the
# tank. The floating pair needs a DC path for its operating point, and 1 GOhm
# from b to ground moves Q across by less than 1 ppm.
proc spiral_deck {model} {
    set parameters {}
    dict for {name value} [spiral_geometry] {
        lappend parameters $name=$value
    }
    set omega {2*pi*2.44e9}
    return [join [list "spiral across both ends" \
        ".include $model" \
        "xacross a b 0 inductor2 $parameters" \
        "iacross b a dc 0 ac 1" \
        "rhold b 0 1e9" \
        ".control" \
        "foreach temperature $::temperatures" \
        "  option temp = \$temperature" \
        "  ac lin 1 2.44e9 2.44e9" \
        "  let z_across = v(a) - v(b)" \
        "  let q_across = imag(z_across)/real(z_across)" \
        "  let l_across_nh = imag(z_across)/($omega)*1e9" \
        "  echo spiral \$temperature \$&q_across \$&l_across_nh" \
        "end" \
        ".endc" \
        ".end"] \n]
}

# Q and L across of each model at each temperature, from one pair of runs for the whole file
proc spiral_figures {} {
    if {[info exists ::figures]} {
        return $::figures
    }
    set models [dict create \
        original [file join $::root spice spiral.lib] \
        patched [patched_model half_spiral_q [file join $::faults half_spiral_q.patch]]]
    set folders {}
    dict for {name model} $models {
        lappend folders [errvo::ngspice::prepare [file join $::scratch run_$name] [spiral_deck $model]]
    }
    errvo::ngspice::simulate $folders 2
    set figures {}
    foreach name [dict keys $models] folder $folders {
        set in [open [file join $folder run.log] r]
        set log [read $in]
        close $in
        foreach temperature $::temperatures {
            if {![regexp -line "^spiral $temperature (\\S+) (\\S+)\\s*$" $log -> q_across l_across_nh]} {
                error "the $name run printed no figures at $temperature C, see $folder"
            }
            dict set figures $name $temperature [dict create q_across $q_across l_across_nh $l_across_nh]
        }
    }
    set ::figures $figures
    return $figures
}

proc across_check {temperature key fraction tolerance} {
    set figures [spiral_figures]
    set value [dict get $figures patched $temperature $key]
    set expected [expr {$fraction*[dict get $figures original $temperature $key]}]
    if {abs($value - $expected) <= $tolerance*abs($expected)} {
        return ok
    }
    set off [expr {100*($value/$expected - 1)}]
    return "patched [format %.4f $value], expected [format %.4f $expected], [format %+.2f $off] %"
}

test fault-header-1 {every planted fault opens with the statement that it is a deliberate test bug} -body {
    set found {}
    foreach patch [lsort [glob -directory $faults *.patch]] {
        set in [open $patch r]
        set first [gets $in]
        close $in
        if {![string match "deliberate test bug: *" $first]} {
            lappend found "[file tail $patch]: $first"
        }
    }
    set found
} -result {}

test fault-half_spiral_q-1 {the half_spiral_q patch applies to the current spiral model} -body {
    file exists [patched_model applies [file join $faults half_spiral_q.patch]]
} -result 1

# The expected values come from a second simulation. The same deck runs on the
# unpatched spice/spiral.lib and on the patched copy, and half the unpatched
# model's Q across at the same temperature is the expected Q. The model scales
# its metal resistance with temperature, so each temperature is checked.
test fault-half_spiral_q-2 {Q across at 2.44 GHz and -20 C is half the unpatched model's within 5 %} -body {
    across_check -20 q_across 0.5 0.05
} -result ok

test fault-half_spiral_q-3 {Q across at 2.44 GHz and 27 C is half the unpatched model's within 5 %} -body {
    across_check 27 q_across 0.5 0.05
} -result ok

test fault-half_spiral_q-4 {Q across at 2.44 GHz and 85 C is half the unpatched model's within 5 %} -body {
    across_check 85 q_across 0.5 0.05
} -result ok

# The expected inductance is the unpatched model's, from the same second simulation.
test fault-half_spiral_q-5 {L across at 2.44 GHz and -20 C equals the unpatched model's within 1 %} -body {
    across_check -20 l_across_nh 1.0 0.01
} -result ok

test fault-half_spiral_q-6 {L across at 2.44 GHz and 27 C equals the unpatched model's within 1 %} -body {
    across_check 27 l_across_nh 1.0 0.01
} -result ok

test fault-half_spiral_q-7 {L across at 2.44 GHz and 85 C equals the unpatched model's within 1 %} -body {
    across_check 85 l_across_nh 1.0 0.01
} -result ok

# A copy of the size file with a fault applied, as in patched_model.
proc patched_sizes {name patch} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder layout]
    file copy -force [file join $::root layout osc2g4.sizes] [file join $folder layout osc2g4.sizes]
    if {[catch {exec patch -p1 --batch --forward --fuzz=0 --reject-file=- --no-backup-if-mismatch \
            -d $folder -i $patch 2>@1} output]} {
        regsub {\s*child process exited abnormally$} $output "" output
        error "[file tail $patch] does not apply to layout/osc2g4.sizes: $output"
    }
    return [file join $folder layout osc2g4.sizes]
}

proc sizes {file} {
    set in [open $file r]
    set text [read $in]
    close $in
    set result {}
    foreach {all key value} [regexp -all -inline -line {^(\w+)\s+(\S+)\s*$} $text] {
        dict set result $key $value
    }
    return $result
}

test fault-half_bank_cap-1 {the half_bank_cap patch applies to the size file and halves bank unit 1's length alone} -body {
    set before [sizes [file join $root layout osc2g4.sizes]]
    set after [sizes [patched_sizes half_bank_cap [file join $faults half_bank_cap.patch]]]
    set changed {}
    dict for {key value} $before {
        if {[dict get $after $key] != $value} {
            lappend changed $key [expr {double([dict get $after $key]) / $value}]
        }
    }
    list [dict size $before] [dict size $after] $changed
} -result {47 47 {cbank1_l 0.5}}

# The hand values are the kit's cap_cmim at tt: 1.5 fF/um2 of area and 0.04 fF/um of
# perimeter (cornerCAP.lib and capacitors_mod.lib).
test fault-half_bank_cap-2 {bank unit 1's capacitor falls to 50.3 % of its value in the kit's model, as the hand values do} -body {
    set before [sizes [file join $root layout osc2g4.sizes]]
    set after [sizes [patched_sizes half_bank_cap_sizes [file join $faults half_bank_cap.patch]]]
    set deck [list "bank unit 1's capacitor before and after the fault" \
        ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerCAP.lib] cap_typ"]
    set hand {}
    foreach name {before after} {
        set w [dict get [set $name] cbank1_w]
        set l [dict get [set $name] cbank1_l]
        lappend deck "v$name $name 0 dc 0 ac 1" "x$name $name 0 cap_cmim w=${w}u l=${l}u"
        dict set hand $name [expr {1.5 * $w * $l + 0.04 * 2 * ($w + $l)}]
    }
    lappend deck .control "ac lin 1 2.44e9 2.44e9" \
        {let c_before = abs(imag(i(vbefore))) / (2 * pi * 2.44e9) * 1e15} \
        {let c_after = abs(imag(i(vafter))) / (2 * pi * 2.44e9) * 1e15} \
        {echo bank $&c_before $&c_after} .endc .end
    set folder [errvo::ngspice::prepare [file join $scratch run_bank] [join $deck \n]]
    errvo::ngspice::simulate [list $folder]
    set in [open [file join $folder run.log] r]
    set log [read $in]
    close $in
    if {![regexp -line {^bank (\S+) (\S+)\s*$} $log -> before_ff after_ff]} {
        error "the run printed no capacitances, see $folder"
    }
    set ratio [expr {[dict get $hand after] / [dict get $hand before]}]
    list [expr {abs($before_ff / [dict get $hand before] - 1) < 0.01}] [expr {abs($after_ff / [dict get $hand after] - 1) < 0.01}] \
        [format %.3f $ratio] [expr {abs($after_ff / $before_ff - $ratio) < 0.002}]
} -result {1 1 0.503 1}

# The faults' command: a tree of its own with the ideal cell as its extracted netlist,
# three corners, a swing row, a row whose figure no bench prints and a row with no
# fault, and three faults of the swing row. weak.patch cuts the cell's negative conductance from 0.7 to 0.3 mS, under
# the least loss across the coil, 0.40 mS, so that the cell does not oscillate. hot.patch
# does so at 85 C alone, and nothing.patch changes a comment.
proc command_tree {name {corners {}}} {
    set tree [file join $::scratch $name]
    file mkdir [file join $tree bin] [file join $tree signoff] [file join $tree spice] [file join $tree tests faults] \
        [file join $tree build netlist] [file join $tree build extract]
    file copy [file join $::root bin errvo] [file join $tree bin errvo]
    file link -symbolic [file join $tree lib] [file join $::root lib]
    file copy [file join $::root spice spiral.lib] [file join $tree spice spiral.lib]
    file copy [file join $::root tests cases tb_small.spice] [file join $tree build netlist tb_osc2g4.spice]
    file copy [file join $::root tests cases cells_ideal.spice] [file join $tree build extract osc2g4.spice]
    set limits {kit = "ihp-sg13g2"}
    foreach {corner process temp} {tt tt 27 ss_hot ss 85 ff_cold ff -20} {
        append limits "\n\n\[\[corner\]\]\nname = \"$corner\"\nprocess = \"$process\"\nvdd = 1.2\ntemp = $temp"
    }
    append limits "\n\n\[\[spec\]\]\nname = \"swing\"\nfigure = \"tune.swing_min_mv\"\nmin = 200"
    append limits "\n\n\[\[spec\]\]\nname = \"unprinted\"\nfigure = \"tune.unprinted_mv\"\nmin = 0"
    append limits "\n\n\[\[spec\]\]\nname = \"current\"\nfigure = \"tune.idd_max_ua\"\nmax = 400\n"
    write_text [file join $tree signoff osc2g4.limits.toml] $limits
    set configuration "include = \"signoff/osc2g4.limits.toml\"\n\n\[spice\]\ninclude = \[\"spice/spiral.lib\"\]\n"
    foreach {fault patch row} {weak_command weak swing nothing_command nothing swing hot_command hot swing unprinted_command nothing unprinted} {
        append configuration "\n\[\[fault\]\]\nname = \"$fault\"\npatch = \"tests/faults/$patch.patch\"\nbuild = \"true\"\n"
        append configuration "command = \"tclsh bin/errvo fault $row\"\nsays = \"$row: the row misses\"\n"
    }
    write_text [file join $tree signoff osc2g4.toml] $configuration
    if {$corners eq ""} {
        set corners {weak_command ss_hot nothing_command tt hot_command tt unprinted_command tt}
    }
    set text ""
    foreach {fault named} $corners {
        append text "\[\[fault\]\]\nname = \"$fault\"\ncorners = \[[join [lmap corner $named {format {"%s"} $corner}] {, }]\]\n\n"
    }
    write_text [file join $tree tests faults corners.toml] $text
    write_text [file join $tree tests faults weak.patch] [join {
        {deliberate test bug: the ideal cell's negative conductance at 0.3 mS, too little to oscillate}
        {--- a/build/extract/osc2g4.spice}
        {+++ b/build/extract/osc2g4.spice}
        {@@ -10 +10 @@}
        {-B1 out outb I = -0.7m*(v(out)-v(outb)) + 2m*(v(out)-v(outb))*(v(out)-v(outb))*(v(out)-v(outb))}
        {+B1 out outb I = -0.3m*(v(out)-v(outb)) + 2m*(v(out)-v(outb))*(v(out)-v(outb))*(v(out)-v(outb))}
    } \n]\n
    write_text [file join $tree tests faults hot.patch] [join {
        {deliberate test bug: the ideal cell's negative conductance falls by 1 % a kelvin from 27 C, to 0.29 mS at 85 C}
        {--- a/build/extract/osc2g4.spice}
        {+++ b/build/extract/osc2g4.spice}
        {@@ -10 +10 @@}
        {-B1 out outb I = -0.7m*(v(out)-v(outb)) + 2m*(v(out)-v(outb))*(v(out)-v(outb))*(v(out)-v(outb))}
        {+B1 out outb I = -0.7m*(1 - 0.01*(temper - 27))*(v(out)-v(outb)) + 2m*(v(out)-v(outb))*(v(out)-v(outb))*(v(out)-v(outb))}
    } \n]\n
    write_text [file join $tree tests faults nothing.patch] [join {
        {deliberate test bug: a comment of the ideal cell changed, which leaves the circuit as it is}
        {--- a/build/extract/osc2g4.spice}
        {+++ b/build/extract/osc2g4.spice}
        {@@ -1 +1 @@}
        {-* An ideal-element stand-in for osc2g4: a coil floating between out and outb with a}
        {+* An ideal-element stand-in for osc2g4, a coil floating between out and outb with a}
    } \n]\n
    return $tree
}

proc write_text {file text} {
    set out [open $file w]
    puts -nonewline $out $text
    close $out
}

proc plant {tree patch} {
    exec patch -p1 --batch --forward --fuzz=0 --silent -d $tree -i [file join $tree tests faults $patch.patch]
}

# errvo fault in the tree, run from its root as signoff runs it: exit code and output
proc fault_command {tree row} {
    set caught [catch {exec env -C $tree ERRVO_JOBS=2 [info nameofexecutable] bin/errvo fault $row 2>@1} output options]
    set code [expr {$caught ? [lindex [dict get $options -errorcode] 2] : 0}]
    list $code [regsub {\n?child process exited abnormally$} $output ""]
}

test fault-command-1 {the planted fault is found by its patch, and a tree with none has none} -body {
    set tree [command_tree planted]
    set faults [errvo::fault::faults [file join $tree signoff osc2g4.toml]]
    set swing [dict filter $faults script {name fault} {expr {[dict get $fault row] eq "swing"}}]
    set none [errvo::fault::planted $tree $swing]
    plant $tree weak
    list $none [errvo::fault::planted $tree $swing] [dict keys $swing] \
        [errvo::fault::corners [file join $tree tests faults corners.toml] $faults swing {tt ss_hot}]
} -result {{} weak_command {weak_command nothing_command hot_command} {weak_command ss_hot nothing_command tt hot_command tt}}

test fault-command-2 {on a tree whose patch changes nothing the row holds at every corner, exit zero, no catch} -constraints ngspice -body {
    set tree [command_tree nothing]
    plant $tree nothing
    lassign [fault_command $tree swing] code output
    list $code [regexp {swing: the row misses} $output] [lindex [split $output \n] 0] [lindex [split $output \n] end]
} -result {0 0 {swing: fault nothing_command is planted in this tree; its corners tt come first} {swing holds at tt, ss_hot, ff_cold}}

test fault-command-3 {on a tree with the weak cell the row misses at the fault's own corner first, exit one} -constraints ngspice -body {
    set tree [command_tree weak]
    plant $tree weak
    lassign [fault_command $tree swing] code output
    list $code [lindex [split $output \n] end] [file exists [file join $tree build fault swing ss_hot]] \
        [file exists [file join $tree build fault swing tt]]
} -result {1 {swing: the row misses at ss_hot} 1 0}

test fault-command-7 {a fault that holds at its own corner is caught at the row's other corner} -constraints ngspice -body {
    set tree [command_tree hot]
    plant $tree hot
    lassign [fault_command $tree swing] code output
    list $code [lindex [split $output \n] 0] [lindex [split $output \n] end] [regexp {swing at tt: swing_min_mv = 2\d\d\.\d+} $output]
} -result {1 {swing: fault hot_command is planted in this tree; its corners tt come first} {swing: the row misses at ss_hot} 1}

test fault-command-8 {on a tree with no fault planted the row is held at the corners named for its faults alone} -constraints ngspice -body {
    set tree [command_tree clean]
    lassign [fault_command $tree swing] code output
    list $code [lindex [split $output \n] end] [file exists [file join $tree build fault swing ff_cold]]
} -result {0 {swing holds at ss_hot, tt} 0}

test fault-command-9 {a miss where no fault of the row is looked for first is no catch, since the clean run did not look there} -constraints ngspice -body {
    set tree [command_tree outside {weak_command tt nothing_command tt hot_command tt unprinted_command tt}]
    plant $tree hot
    fault_command $tree swing
} -result {1 {swing: fault hot_command is planted in this tree; its corners tt come first
swing at tt: swing_min_mv = 245.23, at least 200
swing at ss_hot: swing_min_mv = 0.12, at least 200
errvo: swing misses at ss_hot, where no fault of the row is looked for first, so the clean tree's run does not hold it there; name ss_hot for fault hot_command in corners.toml}}

test fault-command-10 {a patch planted with fuzz is found, and a stale patch on a tree with none planted fails} -body {
    set tree [command_tree fuzz]
    set cell [file join $tree build extract osc2g4.spice]
    set in [open $cell r]
    set lines [split [read $in] \n]
    close $in
    set weak [lreplace $lines 9 9 [string map {-0.7m* -0.3m*} [lindex $lines 9]]]
    write_text [file join $tree weak.spice] [join $weak \n]
    catch {exec diff -u --label a/build/extract/osc2g4.spice --label b/build/extract/osc2g4.spice $cell [file join $tree weak.spice]} diff
    write_text [file join $tree tests faults context.patch] "deliberate test bug: the weak cell with three lines of context\n$diff\n"
    set faults {context_command {row swing patch tests/faults/context.patch}}
    # a context line changed, as a later edit of the tree would, so that the patch applies with fuzz
    write_text $cell [join [lreplace $lines 7 7 "C2 out vss 0.46p"] \n]
    set clean [catch {errvo::fault::planted $tree $faults} message]
    lappend clean $message
    exec patch -p1 --batch --forward --silent -d $tree -i [file join $tree tests faults context.patch]
    set found [errvo::fault::planted $tree $faults]
    write_text $cell [join [lreplace $lines 9 9 "B1 out outb I = 0"] \n]
    list $clean $found [catch {errvo::fault::planted $tree $faults} message] $message
} -result {{0 {}} context_command 1 {the patch of fault context_command is neither applied to the tree nor applies to it}}

test fault-command-11 {a fault command written another way than tclsh bin/errvo fault ROW fails} -body {
    set tree [command_tree spelt]
    set file [file join $tree signoff osc2g4.toml]
    set in [open $file r]
    set text [read $in]
    close $in
    write_text $file [string map {{fault swing"} {fault swing --dir build/x"}} $text]
    fault_command $tree swing
} -result {1 {errvo: a fault of osc2g4.toml runs 'tclsh bin/errvo fault swing --dir build/x', where errvo fault reads only 'tclsh bin/errvo fault ROW'}}

test fault-command-12 {a limits file that names the kit nokit is refused} -body {
    set tree [command_tree nokit]
    set file [file join $tree signoff osc2g4.limits.toml]
    set in [open $file r]
    set text [read $in]
    close $in
    write_text $file [string map {ihp-sg13g2 nokit} $text]
    fault_command $tree swing
} -result {1 {errvo: errvo works with the ihp-sg13g2 kit only, not with 'nokit'}}

test fault-command-4 {a fault of the row with no corners named fails with a message and no catch} -body {
    set tree [command_tree unnamed {nothing_command tt hot_command tt unprinted_command tt}]
    plant $tree weak
    fault_command $tree swing
} -result {1 {errvo: fault weak_command names no corners in corners.toml}}

test fault-command-5 {a bench that prints no figure of the row fails with a message and no catch} -constraints ngspice -body {
    set tree [command_tree unprinted]
    lassign [fault_command $tree unprinted] code output
    list $code [lindex [split $output \n] end]
} -result {1 {errvo: the tune bench printed no unprinted_mv at tt}}

test fault-command-6 {a faults file that names an unknown fault or a corner off the row, a garbled one, or none at all fails} -body {
    set results {}
    foreach {name corners} {unknown {nosuch_command tt} offrow {weak_command ss_cold nothing_command tt hot_command tt unprinted_command tt}} {
        set tree [command_tree $name $corners]
        lappend results [fault_command $tree swing]
    }
    set tree [command_tree nofile]
    file delete [file join $tree tests faults corners.toml]
    lappend results [string map [list $tree TREE] [fault_command $tree swing]]
    set tree [command_tree nofault]
    lappend results [fault_command $tree current]
    set tree [command_tree garbled]
    set out [open [file join $tree tests faults corners.toml] a]
    puts $out "corners ss_hot"
    close $out
    lappend results [fault_command $tree swing]
} -result {{1 {errvo: corners.toml names the fault nosuch_command, which runs no errvo fault command in the signoff configuration}} {1 {errvo: fault weak_command names the corner ss_cold, which is not one of row swing's}} {1 {errvo: configuration file TREE/tests/faults/corners.toml is missing}} {1 {errvo: no fault of the signoff configuration runs errvo fault for row current}} {1 {errvo: corners.toml line 17: 'corners ss_hot' is no line of the configuration that errvo reads}}}

file delete -force $scratch
cleanupTests
