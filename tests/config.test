package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require errvo::config

configure {*}$argv -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-config-[pid]]
file mkdir [temporaryDirectory]
set limits [errvo::config::load [file join $root signoff osc2g4.limits.toml]]

test config-1.1 {the limits file's kit and corners} -body {
    list [dict get $limits kit] [lmap corner [dict get $limits corner] {dict get $corner name}]
} -result {ihp-sg13g2 {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}}

test config-1.2 {a corner with its passives} -body {
    set corner [errvo::config::corner $limits ss_hot]
    list [dict get $corner process] [dict get $corner temp] [dict get $corner res] [dict get $corner cap]
} -result {ss 85 wcs wcs}

test config-1.3 {a corner that the limits file lacks fails with the names it has} -body {
    errvo::config::corner $limits sf_hot
} -returnCodes error -result {there is no corner 'sf_hot' among tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot}

test config-1.4 {tables, arrays of tables, arrays and comments} -body {
    set file [makeFile "kit = \"ihp-sg13g2\" # the kit\n\[spice\]\ninclude = \[\"a.lib\", \"b # c.lib\"\]\n\[\[bench\]\]\nname = \"tune\"\n\[\[bench\]\]\nname = \"openloop\"\nstretch = true\n" small.toml]
    set read [errvo::config::load $file]
    list [dict get $read kit] [dict get $read spice include] [dict get $read bench]
} -result {ihp-sg13g2 {a.lib {b # c.lib}} {{name tune} {name openloop stretch 1}}}

test config-1.5 {a line that the reader does not know fails} -body {
    errvo::config::load [makeFile "\[\[corner\]\]\nparams = {vddio = 3.0}\n" inline.toml]
} -returnCodes error -result {inline.toml line 2: the value '{vddio = 3.0}' is not one that errvo reads}

test config-1.6 {a missing file fails} -body {
    errvo::config::load [file join [temporaryDirectory] absent.toml]
} -returnCodes error -match glob -result {configuration file */absent.toml is missing}

test config-2.1 {only ihp-sg13g2 is taken} -body {
    list [errvo::config::kit ihp-sg13g2] [catch {errvo::config::kit nokit} message] $message
} -result {ihp-sg13g2 1 {errvo works with the ihp-sg13g2 kit only, not with 'nokit'}}

test config-3.1 {the header of ss_hot: slow devices, slow passives, 85 C} -setup {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) [file join [temporaryDirectory] kit]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    foreach file {cornerMOSlv.lib cornerMOShv.lib cornerRES.lib cornerCAP.lib cornerHBT.lib cornerDIO.lib} {
        close [open [file join $models $file] w]
    }
    set spiral [makeFile "" spiral.lib]
} -body {
    set text [errvo::config::header [errvo::config::corner $limits ss_hot] [list $spiral]]
    string map [list $models MODELS $spiral SPIRAL] $text
} -cleanup {
    unset env(PDK_ROOT)
    array set env $saved
    file delete -force [file join [temporaryDirectory] kit]
} -result {* ss_hot
.lib MODELS/cornerMOSlv.lib mos_ss
.lib MODELS/cornerMOShv.lib mos_ss
.lib MODELS/cornerRES.lib res_wcs
.lib MODELS/cornerCAP.lib cap_wcs
.lib MODELS/cornerHBT.lib hbt_typ
.lib MODELS/cornerDIO.lib dio_ss
.temp 85
.param vdd=1.2
.include "SPIRAL"
}

test config-3.2 {a model file that is missing fails} -setup {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) [file join [temporaryDirectory] nothing]
} -body {
    errvo::config::header [errvo::config::corner $limits tt] {}
} -cleanup {
    unset env(PDK_ROOT)
    array set env $saved
} -returnCodes error -match glob -result {the kit's model file */nothing/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib is missing}

cleanupTests
file delete -force [temporaryDirectory]
