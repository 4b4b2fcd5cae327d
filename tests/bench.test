package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require errvo::bench

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-bench-[pid]]
set netlist [file join $root tests cases cells_ideal.spice]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc read_text {file} {
    set in [open $file r]
    set text [read $in]
    close $in
    return $text
}

test bench-1.1 {outside signoff, a corner's header and the environment that signoff would set} -body {
    set folder [file join $scratch ss_hot]
    errvo::bench::standalone $root [list --corner ss_hot --netlist $netlist --dir $folder]
    set header [read_text [file join $folder header.spice]]
    list [regexp {mos_ss\n} $header] [regexp {res_wcs\n} $header] [regexp {cap_wcs\n} $header] \
        [regexp {\.temp 85\n} $header] [regexp {spiral\.lib} $header] \
        [expr {$env(SIGNOFF_DIR) eq [file normalize $folder]}] [expr {$env(SIGNOFF_NETLIST) eq $netlist}] $env(SIGNOFF_CORNER)
} -cleanup {
    file delete -force $scratch
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        unset -nocomplain env($name)
    }
} -result {1 1 1 1 1 1 1 ss_hot}

test bench-1.2 {a corner that the limits file lacks fails} -body {
    errvo::bench::standalone $root [list --corner nocorner --netlist $netlist --dir [file join $scratch none]]
} -returnCodes error -match glob -result {there is no corner 'nocorner'*}

test bench-1.3 {a missing option fails} -body {
    errvo::bench::standalone $root [list --corner tt --dir [file join $scratch none]]
} -returnCodes error -result {a bench outside signoff needs --netlist}

test bench-1.4 {an unknown option fails} -body {
    errvo::bench::standalone $root [list --corner tt --netlist $netlist --dir [file join $scratch none] --seed 3]
} -returnCodes error -match glob -result {*not --seed}

test bench-1.5 {a run folder that exists is not overwritten} -setup {
    file mkdir [file join $scratch kept]
} -body {
    errvo::bench::standalone $root [list --corner tt --netlist $netlist --dir [file join $scratch kept]]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {run folder * exists already}

test bench-1.6 {a missing cell netlist fails} -body {
    errvo::bench::standalone $root [list --corner tt --netlist [file join $scratch absent.spice] --dir [file join $scratch none]]
} -returnCodes error -match glob -result {the cell netlist * is missing}

test bench-1.7 {a limits file that names the kit nokit is refused} -setup {
    set other [file join $scratch root]
    file mkdir [file join $other signoff]
    file copy [file join $root signoff osc2g4.toml] [file join $other signoff osc2g4.toml]
    set text [read_text [file join $root signoff osc2g4.limits.toml]]
    if {![regsub -line {^kit = "ihp-sg13g2"} $text {kit = "nokit"} text]} {
        error "the limits file names no kit ihp-sg13g2"
    }
    set out [open [file join $other signoff osc2g4.limits.toml] w]
    puts -nonewline $out $text
    close $out
} -body {
    errvo::bench::standalone $other [list --corner tt --netlist $netlist --dir [file join $scratch none]]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result {errvo works with the ihp-sg13g2 kit only, not with 'nokit'}

test bench-1.8 {a corner from the crossings' file: ss transistors with the fast passives} -body {
    set folder [file join $scratch ss_bcs_hot]
    errvo::bench::standalone $root [list --corner ss_bcs_hot --corners [file join $root signoff crossings.toml] \
        --netlist $netlist --dir $folder]
    set header [read_text [file join $folder header.spice]]
    list [regexp {mos_ss\n} $header] [regexp {res_bcs\n} $header] [regexp {cap_bcs\n} $header] \
        [regexp {\.temp 85\n} $header] [regexp {\.param vdd=1.2\n} $header] $env(SIGNOFF_CORNER)
} -cleanup {
    file delete -force $scratch
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        unset -nocomplain env($name)
    }
} -result {1 1 1 1 1 ss_bcs_hot}

test bench-1.9 {a missing file of corners and a corner that it lacks fail} -body {
    list [catch {errvo::bench::standalone $root [list --corner tt --corners [file join $scratch absent.toml] \
            --netlist $netlist --dir [file join $scratch none]]} message] [string map [list $scratch SCRATCH] $message] \
        [catch {errvo::bench::standalone $root [list --corner tt --corners [file join $root signoff crossings.toml] \
            --netlist $netlist --dir [file join $scratch none]]} message] $message
} -result {1 {the file of corners SCRATCH/absent.toml is missing} 1 {there is no corner 'tt' among ss_bcs_cold, ss_bcs_hot, ff_wcs_cold, ff_wcs_hot}}

cleanupTests
