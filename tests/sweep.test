package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require errvo::sweep

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-sweep-[pid]]
file mkdir $scratch
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [auto_execok xschem] ne "" && [info exists env(PDK_ROOT)]
    && [file exists [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]}]
testConstraint schematic [file exists [file join $root build netlist tb_osc2g4.spice]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

proc write {name text} {
    set file [file join $::scratch $name]
    file mkdir [file dirname $file]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
    return $file
}

# bin/errvo; gives exit code and output.
proc errvo {args} {
    set caught [catch {exec [info nameofexecutable] [file join $::root bin errvo] {*}$args 2>@1} output options]
    set code [expr {$caught ? [dict get $options -errorcode] : ""}]
    set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $caught}]
    list $status [regsub {\n?child process exited abnormally$} $output ""]
}

test sweep-1.1 {a size file reads as names and numbers in order, comments left out} -body {
    errvo::sweep::sizes [write sizes/good "# tap\nc1_w 9.6\nc1_l 9.6 # square\n\nm1_ng 16\n"]
} -result {c1_w 9.6 c1_l 9.6 m1_ng 16}

test sweep-1.2 {a garbled or missing size file fails} -body {
    list [catch {errvo::sweep::sizes [write sizes/garbled "c1_w 9.6\nc1_l nine\n"]} message] $message \
        [catch {errvo::sweep::sizes [file join $scratch sizes none]} message] [string match {the size file * is missing} $message]
} -result {1 {garbled line 2: 'c1_l nine' is not a size name and a number} 1 1}

# The design's taps: 1.5 x 9.6^2 + 0.16 x 9.6 = 139.78 fF and 1.5 x 7.4^2 + 0.16 x 7.4 =
# 83.32 fF, a ratio of 0.62652. At 380 fF the squares of 238.07 and 141.93 fF have
# sides of (-0.16 + sqrt(0.0256 + 6 C)) / 3 = 12.55 and 9.67 um.
test sweep-2.1 {the grid keeps the size file's ratio of C1 to C2 and sizes the squares by area and perimeter} -body {
    set base {m1_w 128 c1_w 9.6 c1_l 9.6 c2_w 7.4 c2_l 7.4}
    lmap point [errvo::sweep::grid $base {64 128} {223.1 380}] {
        list [dict get $point name] [dict get $point fingers] [dict get $point c1] [dict get $point c2]
    }
} -result {{w64_c223p1 8 9.60 7.40} {w64_c380 8 12.55 9.67} {w128_c223p1 16 9.60 7.40} {w128_c380 16 12.55 9.67}}

test sweep-2.2 {a width of no whole number of fingers, an empty axis or a size file without the taps fails} -body {
    set base {m1_w 128 c1_w 9.6 c1_l 9.6 c2_w 7.4 c2_l 7.4}
    list [catch {errvo::sweep::grid $base {100} {223}} message] $message \
        [catch {errvo::sweep::grid $base {abc} {223}} message] $message \
        [catch {errvo::sweep::grid $base {} {223}} message] $message \
        [catch {errvo::sweep::grid {m1_w 128} {128} {223}} message] $message
} -result {1 {a width of '100' um is no whole number of 8 um fingers} 1 {a width of 'abc' um is no whole number of 8 um fingers} 1 {the sweep needs at least one width and one capacitance} 1 {the size file has no c1_w}}

# A made-up spiral table whose L rises by 0.05 nH an um from 10 nH at 150 um. After one
# run at 200 um (12.5 nH) that reads 2500 MHz, L must grow by (2500 / 2441.75)^2 to
# 13.1035 nH, at 212.07 um. After a second run at 210 um (13 nH) that reads 2470 MHz,
# 1/f^2 through both runs reaches 1/2441.75^2 at 13.4878 nH, at 219.76 um.
set table {}
for {set d 150} {$d <= 250} {incr d 10} {
    lappend table [list $d [expr {10e-9 + 0.05e-9 * ($d - 150)}] 9.0]
}
test sweep-3.1 {the next inner diameter after one run and after two} -body {
    list [errvo::sweep::Next $table {{200 2500e6}} 2441.75e6] [errvo::sweep::Next $table {{200 2500e6} {210 2470e6}} 2441.75e6]
} -result {212.07 219.76}

test sweep-3.2 {an inductance beyond the table holds the diameter at the table's end} -body {
    list [errvo::sweep::Next $table {{200 2000e6}} 2441.75e6] [errvo::sweep::Next $table {{200 3000e6}} 2441.75e6]
} -result {150.0 250.0}

proc point {name gm idd leeson {state ok}} {
    dict create name $name state $state gm_worst_db $gm idd_ua $idd leeson_dbc $leeson
}
set rows {gain_margin 3 leeson -95 core_current 400}
set losses {gain_margin 0.70 leeson 1.94}
proc chosen {args} {
    dict get [errvo::sweep::choose $args $::rows $::losses] name
}

# 4.0 dB at ss_hot less 0.70 dB leaves 0.30 dB over the 3 dB row; -97.5 dBc/Hz plus
# 1.94 dB leaves 0.56 dB under the -95 dBc/Hz row; the smaller is 0.30 dB.
test sweep-4.1 {a point's margin is the smaller of its margins to the two rows after their losses} -body {
    list [format %.3f [errvo::sweep::Margin [point a 4.0 330 -97.5] $rows $losses]] \
        [format %.3f [errvo::sweep::Margin [point b 5.0 330 -96.0] $rows $losses]]
} -result {0.300 -0.940}

# a: min(0.30, 0.56) = 0.30; b: min(0.80, -95 + 97.2 - 1.94 = 0.26) = 0.26.
test sweep-4.2 {two points with unequal margins give the same choice in either order} -body {
    set a [point a 4.0 330 -97.5]
    set b [point b 4.5 330 -97.2]
    list [chosen $a $b] [chosen $b $a]
} -result {a a}

test sweep-4.3 {equal margins go to the lower Leeson estimate in either order} -body {
    set a [point a 4.0 330 -98.0]
    set b [point b 4.0 330 -97.5]
    list [chosen $a $b] [chosen $b $a]
} -result {a a}

# a: 4.009 dB leaves 0.309 dB; b: 4.0 dB leaves 0.300 dB, within 0.01 dB of a's, and has
# the lower estimate. c: 4.011 dB leaves 0.311 dB, just over 0.01 dB above b's.
test sweep-4.3.1 {margins within 0.01 dB count as equal, and one just beyond counts as greater} -body {
    set a [point a 4.009 330 -97.5]
    set b [point b 4.0 330 -98.0]
    set c [point c 4.011 330 -97.5]
    list [chosen $a $b] [chosen $b $a] [chosen $b $c] [chosen $c $b]
} -result {b b c c}

proc alone {point} {
    if {[catch {errvo::sweep::choose [list $point] $::rows $::losses} found]} {
        return none
    }
    dict get $found name
}

# 3.699 dB leaves -0.001 dB to the gain margin row and 3.701 dB leaves 0.001 dB.
test sweep-4.4 {a gain margin just short of the row after its loss does not qualify, one just past it does} -body {
    list [alone [point under 3.699 330 -99.0]] [alone [point over 3.701 330 -99.0]]
} -result {none over}

# -96.939 dBc/Hz plus 1.94 dB is -94.999, 0.001 dB over the row; -96.941 is 0.001 dB under.
test sweep-4.5 {a Leeson estimate just short of the row after its loss does not qualify, one just past it does} -body {
    list [alone [point under 5.0 330 -96.939]] [alone [point over 5.0 330 -96.941]]
} -result {none over}

test sweep-4.6 {a current just over the core current row does not qualify, one at it does} -body {
    list [alone [point over 5.0 400.1 -99.0]] [alone [point at 5.0 400.0 -99.0]]
} -result {none at}

test sweep-4.7 {a grid where no point qualifies says so with its rule, and a failed point is never chosen} -body {
    set low [point low 3.0 330 -99.0]
    set broken [dict create name broken state failed reason "cannot oscillate"]
    list [catch {errvo::sweep::choose [list $low $broken] $rows $losses} message options] $message [dict get $options -errorcode]
} -result {1 {no point qualifies: the rule is the greatest margin to the gain margin row (3.00 dB at ss_hot less 0.70 dB) and the leeson row (-95.00 dBc/Hz less 1.94 dB), whichever is smaller, among the points with a current of at most 400 uA, and no margin is at least 0 dB} {ERRVO NONE}}

test sweep-4.8 {a landed point without a Leeson figure, or rows without the leeson row, fail the chooser} -body {
    list [catch {errvo::sweep::choose [list [dict create name a state ok gm_worst_db 5.0 idd_ua 330]] $rows $losses} message] $message \
        [catch {errvo::sweep::Rows {spec {{name gain_margin min 3} {name core_current max 400}}}} message] $message
} -result {1 {point a has no leeson_dbc} 1 {the limits file has no leeson row with its limit, which the chooser needs}}

test sweep-4.9 {the table marks the chosen point and lists a failed one with its reason} -body {
    set a [dict merge [point w64_c223 3.5 330 -96.0] {width 64 capacitance 223 gm_db 5.0 gm_hand_db 7.0 ql 4.0 d 200.0}]
    set b [dict create name w64_c380 width 64 capacitance 380 state failed reason "cannot oscillate with d = 180.00 um: no crossing"]
    set lines [errvo::sweep::table [list $a $b] w64_c223]
    list [lindex $lines 2] [lindex $lines end]
} -result {{64           5.00*   failed } {w64_c380 failed: cannot oscillate with d = 180.00 um: no crossing}}

# An ideal parallel tank across the spiral, R = 2 kOhm, L = 17 nH and C = 250 fF,
# with the drain at 0.6 of its voltage, beside a spiral alone of 5 Ohm in series with
# 17 nH. By hand it resonates at 1 / (2 pi sqrt(L C)) = 2441.33 MHz with Q = R sqrt(C /
# L) = 7.670, and the spiral's Q there is 2 pi f L / 5 = 52.15.
proc tank {file {from 2.2e9} {to 2.7e9}} {
    set out [open $file w]
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {$from + ($to - $from) * $i / 400.0}]
        set w [expr {2 * acos(-1) * $f}]
        # Z = 1 / (1/R + j (w C - 1 / (w L)))
        set g [expr {1 / 2000.0}]
        set b [expr {$w * 250e-15 - 1 / ($w * 17e-9)}]
        set zr [expr {$g / ($g ** 2 + $b ** 2)}]
        set zi [expr {-$b / ($g ** 2 + $b ** 2)}]
        set values [list $zr $zi [expr {0.6 * $zr}] [expr {0.6 * $zi}] 5.0 [expr {$w * 17e-9}]]
        puts $out [join [lmap v $values {format "%.9e %.9e" $f $v}]]
    }
    close $out
}

test sweep-5.1 {the resonator's frequency, Q, resistance and tap share, and the spiral's Q, of an ideal tank} -body {
    file mkdir [file join $scratch tank]
    tank [file join $scratch tank tank.dat]
    set found [errvo::sweep::Tank [file join $scratch tank]]
    list [near [dict get $found f_tank] 2441.33e6 0.05e6] [near [dict get $found qr] 7.670 0.01] \
        [near [dict get $found rres] 2000 1] [near [dict get $found n] 0.6 1e-6] [near [dict get $found q_ind] 52.15 0.02]
} -result {ok ok ok ok ok}

test sweep-5.2 {a tank without its resonance in the sweep, a garbled file or a missing one fails} -body {
    file mkdir [file join $scratch far] [file join $scratch garbled] [file join $scratch missing]
    tank [file join $scratch far tank.dat] 2.6e9 2.9e9
    write garbled/tank.dat "2.4e9 1 2.4e9 2 2.4e9 x 2.4e9 1 2.4e9 1 2.4e9 1\n"
    list [catch {errvo::sweep::Tank [file join $scratch far]} message] [string match {*has no resonance inside the sweep} $message] \
        [catch {errvo::sweep::Tank [file join $scratch garbled]} message] [string match {*holds 'x', which is not a finite number} $message] \
        [catch {errvo::sweep::Tank [file join $scratch missing]} message] [string match {wrdata file * is missing} $message]
} -result {1 1 1 1 1 1}

test sweep-6.1 {a device file without one of its values, or with a garbled line, fails} -body {
    write devices1/devices.txt "m1_gm 0.01\nm1_gds 1e-4\n"
    write devices2/devices.txt "m1_gm 0.01 extra\n"
    list [catch {errvo::sweep::Devices [file join $scratch devices1]} message] [string match {*has no m1_cgd} $message] \
        [catch {errvo::sweep::Devices [file join $scratch devices2]} message] [string match {*holds 'm1_gm 0.01 extra', not a name and a number} $message]
} -result {1 1 1 1}

# A tiny deck that runs, and one whose element has too few nodes.
test sweep-6.2 {a point whose ngspice run fails is reported by its run folder, and the other point stands} -constraints ngspice -body {
    set good [file join $scratch simulate good run]
    set bad [file join $scratch simulate bad run]
    errvo::ngspice::prepare $good "* good\nR1 a 0 1k\nI1 0 a dc 1m\n.control\nop\nprint v(a) > out.txt\n.endc\n.end\n"
    errvo::ngspice::prepare $bad "* bad\nR1 a\n.control\nop\n.endc\n.end\n"
    set failures [errvo::sweep::Simulate [list $good $bad] 2]
    list [dict keys $failures] [string match {ngspice failed in *} [dict get $failures [file dirname $bad]]]
} -result [list [list [file join $scratch simulate bad]] 1]

test sweep-7.1 {errvo sweep and errvo size refuse the kit nokit} -body {
    list [errvo sweep --kit nokit --dir [file join $scratch nokit]] [errvo size --kit nokit --dir [file join $scratch nokit]]
} -result {{1 {errvo: errvo works with the ihp-sg13g2 kit only, not with 'nokit'}} {1 {errvo: errvo works with the ihp-sg13g2 kit only, not with 'nokit'}}}

test sweep-7.2 {a run folder that exists, a code outside 0 to 7 and an unknown option fail} -body {
    file mkdir [file join $scratch exists]
    list [lindex [errvo sweep --dir [file join $scratch exists]] 0] [string match {*exists already} [lindex [errvo sweep --dir [file join $scratch exists]] 1]] \
        [errvo sweep --code 9 --dir [file join $scratch code]] [lindex [errvo sweep --width 64] 0]
} -result {1 1 {1 {errvo: --code takes a bank code from 0 to 7, not '9'}} 1}

# A project root of its own with the limits file and the size file, for errvo size's guards.
proc project {name} {
    set top [file join $::scratch $name]
    file mkdir [file join $top signoff] [file join $top layout]
    file copy [file join $::root signoff osc2g4.limits.toml] [file join $top signoff]
    file copy [file join $::root layout osc2g4.sizes] [file join $top layout]
    return $top
}

test sweep-7.3 {errvo size refuses a size file setting that is its own output, and an output that exists} -setup {
    set kept $errvo::sweep::settings
} -body {
    set top [project guard]
    dict set errvo::sweep::settings sizes build/size/osc2g4.sizes
    set first [list [catch {errvo::sweep::size $top [list --dir [file join $top run1]]} message] $message]
    set errvo::sweep::settings $kept
    file mkdir [file join $top build size]
    close [open [file join $top build size osc2g4.sizes] w]
    list {*}$first [catch {errvo::sweep::size $top [list --dir [file join $top run2]]} message] [string match {*osc2g4.sizes exists already} $message]
} -cleanup {
    set errvo::sweep::settings $kept
} -result {1 {errvo size never writes over the committed size file} 1 1}

# The whole sweep on two points of the width of the design before the sweep: 223 fF,
# which cannot reach 2441.75 MHz on the schematic within the drawable spiral, and 380 fF.
set run [file join $scratch run]
test sweep-8.1 {a point that cannot land is listed with its reason, and the other is chosen and drawn} -constraints {ngspice schematic} -body {
    lassign [errvo sweep --widths 128 --capacitances {223 380} --dir $run] status output
    set lines [split $output \n]
    list $status [llength [lsearch -all -regexp $lines {^w128_c223 failed: f0 reaches [0-9.]+ MHz with d = [0-9.]+ um at the end of the drawable spiral}]] \
        [llength [lsearch -all -regexp $lines {^chosen point: w128_c380 \(marked \*\)}]] \
        [lmap png {gm_db ql leeson_dbc} {expr {[file size [file join $run $png.png]] > 1000}}]
} -result {0 1 1 {1 1 1}}

# The second reading: errvo openloop, which reads its own decks through errvo::openloop::Run,
# on the netlist of the point's last run, against the sweep's CSV and the target.
test sweep-8.2 {a second run of errvo openloop on the chosen netlist reads the sweep's f0 and gain, within 0.5 % of 2441.75 MHz} -constraints {ngspice schematic} -body {
    set netlists [lsort [glob [file join $run w128_c380 try* netlist osc2g4.spice]]]
    lassign [errvo openloop --netlist [lindex $netlists end] --code 3 --vtune 0.6 --dir [file join $scratch second]] status output
    regexp -line {^f0_mhz = (\S+)$} $output -> f0
    regexp -line {^gm_db = (\S+)$} $output -> gm
    set in [open [file join $run sweep.csv] r]
    set rows [split [string trim [read $in]] \n]
    close $in
    set header [split [lindex $rows 0] ,]
    set row [split [lindex $rows [lsearch -glob $rows w128_c380,*]] ,]
    set swept_f0 [lindex $row [lsearch -exact $header f0_mhz]]
    set swept_gm [lindex $row [lsearch -exact $header gm_db]]
    list $status [near $f0 $swept_f0 0.01] [near $gm $swept_gm 0.001] [near $f0 2441.75 [expr {0.005 * 2441.75}]]
} -result {0 ok ok ok}

# make handcheck's spiral deck read 17.00 nH across the spiral of the design before the
# sweep (d 210 um) at 2.44 GHz and 27 C.
test sweep-8.3 {the sweep's spiral table gives the design's spiral the inductance of the hand check's deck} -constraints {ngspice schematic} -body {
    lassign [errvo::wrdata::load [file join $run spiral spiral.dat]] frequency
    set in [open [file join $run spiral deck.sp] r]
    set deck [read $in]
    close $in
    set vectors [regexp -all -inline -line {^wrdata spiral.dat (.*)$} $deck]
    set names [lindex $vectors 1]
    set columns [lrange [errvo::wrdata::load [file join $run spiral spiral.dat] [llength $names]] 1 end]
    set index [lsearch -exact $names l210]
    near [expr {[lindex $columns $index 0] * 1e9}] 17.00 0.09
} -result ok

# A sweep whose only point does not land, with the simulations left out.
test sweep-9.1 {a sweep where no point lands writes its table and CSV, draws no plot and chooses nothing} -setup {
    rename errvo::sweep::run errvo::sweep::run_kept
    proc errvo::sweep::run {root options} {
        list [dict create name w64_c160 width 64 capacitance 160 total 160.0 c1 8.0 c2 6.0 state failed \
            reason "f0 reaches 2755.19 MHz with d = 222.00 um at the end of the drawable spiral"]
    }
    file mkdir [file join $scratch none]
} -body {
    set limits {spec {{name gain_margin min 3} {name leeson max -95} {name core_current max 400}}}
    lassign [errvo::sweep::Sweep $root [dict create folder [file join $scratch none] limits $limits] 0] points chosen lines
    list $chosen [string match {no point qualifies:*} [lindex $lines end]] \
        [file exists [file join $scratch none table.txt]] [file exists [file join $scratch none sweep.csv]] \
        [llength [glob -nocomplain -directory [file join $scratch none] *.png]]
} -cleanup {
    rename errvo::sweep::run {}
    rename errvo::sweep::run_kept errvo::sweep::run
} -result {{} 1 1 1 0}

file delete -force $scratch
cleanupTests
