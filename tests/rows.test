package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require errvo::rows

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-rows-[pid]]
file mkdir $scratch
set limits [file join $root signoff osc2g4.limits.toml]
set pending [file join $root signoff pending]

proc write {file text} {
    file mkdir [file dirname $file]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
}

# The figures of the design notes' table at the seven corners, which meet every row.
set notes {
    tt      {tune {idd_max_ua 331.4 cover_margin_mhz 23.8 swing_min_mv 299.1} openloop {gm_min_db 4.93 leeson_max_dbc -97.91} startup {t90_max_us 0.1629}}
    tt_cold {tune {idd_max_ua 329.3 cover_margin_mhz 23.8 swing_min_mv 326.9} openloop {gm_min_db 5.81 leeson_max_dbc -98.76} startup {t90_max_us 0.1550}}
    tt_hot  {tune {idd_max_ua 336.4 cover_margin_mhz 23.4 swing_min_mv 265.1} openloop {gm_min_db 3.81 leeson_max_dbc -96.89} startup {t90_max_us 0.1750}}
    ss_cold {tune {idd_max_ua 283.0 cover_margin_mhz 24.8 swing_min_mv 288.8} openloop {gm_min_db 5.52 leeson_max_dbc -99.11} startup {t90_max_us 0.1995}}
    ss_hot  {tune {idd_max_ua 289.5 cover_margin_mhz 24.6 swing_min_mv 224.4} openloop {gm_min_db 3.34 leeson_max_dbc -97.11} startup {t90_max_us 0.2217}}
    ff_cold {tune {idd_max_ua 387.8 cover_margin_mhz 31.6 swing_min_mv 345.5} openloop {gm_min_db 6.42 leeson_max_dbc -97.71} startup {t90_max_us 0.1176}}
    ff_hot  {tune {idd_max_ua 395.2 cover_margin_mhz 29.9 swing_min_mv 289.4} openloop {gm_min_db 4.54 leeson_max_dbc -95.92} startup {t90_max_us 0.1295}}
}

# A folder of figures: the met ones, with changes given as {corner bench figure value}
# (a value of {} drops the figure), and extra lines added to a bench's file.
proc figures {name {changes {}} {extra {}}} {
    set folder [file join $::scratch $name]
    set all $::notes
    foreach {corner bench figure value} $changes {
        if {$value eq ""} {
            dict unset all $corner $bench $figure
        } else {
            dict set all $corner $bench $figure $value
        }
    }
    dict for {corner benches} $all {
        dict for {bench values} $benches {
            set lines {}
            dict for {figure value} $values {
                lappend lines "$figure = $value"
            }
            write [file join $folder $bench.$corner.txt] [join $lines \n]\n
        }
    }
    foreach {file text} $extra {
        set out [open [file join $folder $file] a]
        puts $out $text
        close $out
    }
    return $folder
}

proc judge {folder {list {}}} {
    set listed [errvo::rows::pending [expr {$list eq "" ? $::pending : $list}]]
    errvo::rows::judge [errvo::config::load $::limits] $listed $folder osc2g4
}

# name, worst corner, worst figure, margin, fails and state of one judged row
proc row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            set margin [dict get $row margin]
            return [list [dict get $row worst] [dict get $row value] \
                [expr {$margin eq "" ? "" : [format %.4g $margin]}] [dict get $row fails] [dict get $row state]]
        }
    }
    error "no row $name"
}

# The tree's pending list with the lines whose key matches drop left out and the lines
# of add appended.
proc listed {name drop {add {}}} {
    set in [open $::pending r]
    set lines [lmap line [split [string trimright [read $in] \n] \n] {expr {[string match $drop [lindex [regexp -inline {^\S+} $line] 0]] ? [continue] : $line}}]
    close $in
    write [file join $::scratch $name] [join [concat $lines $add] \n]\n
    return [file join $::scratch $name]
}

proc failing {rows} {
    lmap row $rows {expr {[dict get $row fails] ? [dict get $row name] : [continue]}}
}

test rows-1.1 {the met figures of the notes fail no row, and the worst core current is ff_hot's with 400 - 395.2 = 4.8 uA to spare} -body {
    set rows [judge [figures met]]
    list [failing $rows] [row $rows core_current]
} -result {{} {ff_hot 395.2 4.8 0 met}}

test rows-1.2 {a min row just inside, at and just past its limit} -body {
    set results {}
    foreach value {0.001 0 -0.001} {
        lappend results [row [judge [figures coverage$value [list ss_hot tune cover_margin_mhz $value]]] coverage]
    }
    set results
} -result {{ss_hot 0.001 0.001 0 met} {ss_hot 0 0 0 met} {ss_hot -0.001 -0.001 1 {missed at ss_hot}}}

test rows-1.3 {a max row just inside, at and just past its limit} -body {
    set results {}
    foreach value {399.99 400 400.01} {
        lappend results [row [judge [figures current$value [list tt_cold tune idd_max_ua $value]]] core_current]
    }
    set results
} -result {{tt_cold 399.99 0.01 0 met} {tt_cold 400 0 0 met} {tt_cold 400.01 -0.01 1 {missed at tt_cold}}}

test rows-1.4 {the worst corner of unequal figures, given either way round, for a max and a min row} -body {
    set forward [judge [figures forward {tt tune idd_max_ua 399 ff_hot tune idd_max_ua 398 tt openloop gm_min_db 3.1 ss_hot openloop gm_min_db 3.2}]]
    set backward [judge [figures backward {tt tune idd_max_ua 398 ff_hot tune idd_max_ua 399 tt openloop gm_min_db 3.2 ss_hot openloop gm_min_db 3.1}]]
    list [lrange [row $forward core_current] 0 1] [lrange [row $backward core_current] 0 1] \
        [lrange [row $forward gain_margin] 0 1] [lrange [row $backward gain_margin] 0 1]
} -result {{tt 399} {ff_hot 399} {tt 3.1} {ss_hot 3.1}}

test rows-1.5 {two values of one figure at a corner are each judged, in either order} -body {
    set first [judge [figures twice1 {} [list tune.tt.txt "idd_max_ua = 401"]]]
    set folder [figures twice2 {tt tune idd_max_ua 401}]
    write [file join $folder tune.tt.txt] "idd_max_ua = 401\nidd_max_ua = 331.4\ncover_margin_mhz = 23.8\nswing_min_mv = 299.1\n"
    set second [judge $folder]
    list [row $first core_current] [row $second core_current]
} -result {{tt 401 -1 1 {missed at tt}} {tt 401 -1 1 {missed at tt}}}

test rows-2.1 {a figure missing at a corner, or a missing bench file, fails} -body {
    set rows [judge [figures missing {ff_cold tune idd_max_ua {}}]]
    set folder [figures absent]
    file delete [file join $folder openloop.tt.txt]
    set absent [judge $folder]
    list [failing $rows] [lindex [row $rows core_current] end] [failing $absent] [lindex [row $absent leeson] end]
} -result {core_current {no figure tune.idd_max_ua at ff_cold} {gain_margin leeson} {no figure openloop.leeson_max_dbc at tt}}

test rows-2.2 {a line that is not name = number fails} -body {
    judge [figures garbled {} [list openloop.ss_hot.txt "gm_min_db = 3.4x"]]
} -returnCodes error -result {openloop.ss_hot.txt line 3: 'gm_min_db = 3.4x' is no figure of the form name = number}

test rows-2.3 {a missing limits file, pending list or folder fails} -body {
    set results {}
    foreach arguments [list [list [figures none] --limits [file join $scratch nolimits.toml]] \
            [list [figures none] --pending [file join $scratch nopending]] [list [file join $scratch nofolder]]] {
        lappend results [catch {errvo::rows::main $root [concat $arguments --report [file join $scratch noreport.json]]} message] \
            [string map [list $scratch SCRATCH] $message]
    }
    set results
} -result {1 {configuration file SCRATCH/nolimits.toml is missing} 1 {the pending list SCRATCH/nopending is missing} 1 {the folder of figures SCRATCH/nofolder is missing}}

test rows-2.4 {a pending line without its reason fails} -body {
    write [file join $scratch bare] "osc2g4:pex\n"
    errvo::rows::pending [file join $scratch bare]
} -returnCodes error -result {bare line 1: 'osc2g4:pex' is no key followed by its reason}

# the accept bench's figures at every corner
proc accept {f0 gm} {
    set changes {}
    foreach corner {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot} {
        lappend changes $corner accept f0_err_pct $f0 $corner accept gm_err_db $gm
    }
    return $changes
}

test rows-3.1 {a row that pending lists as not built: missing passes, met at every corner fails until pending is rewritten} -body {
    set missing [judge [figures notbuilt]]
    set met [judge [figures accepted [accept 1.0 0.5]]]
    set part [judge [figures part [concat [accept 1.0 0.5] {ff_hot accept f0_err_pct {} ff_hot accept gm_err_db {}}]]]
    set missed [judge [figures unmet [concat [accept 1.0 0.5] {ff_hot accept f0_err_pct 2.4 ff_hot accept gm_err_db 1.6}]]]
    list [failing $missing] [lindex [row $missing f0_prediction] end] [failing $met] [lindex [row $met f0_prediction] end] \
        [failing $part] [failing $missed] [lrange [row $missed f0_prediction] 0 1]
} -result {{} {open in signoff/pending: not built yet: no accept bench} {f0_prediction gm_prediction} {met at every corner, but signoff/pending still lists it: 'not built yet: no accept bench'} {} {} {ff_hot 2.4}}

test rows-3.2 {a 'tool:' row that misses fails, and the same row listed as unmet does not} -body {
    set folder [figures tool {ss_hot openloop gm_min_db 2.99}]
    set unmet [listed pending_unmet osc2g4:spec:gain_margin* [list "osc2g4:spec:gain_margin*   unmet: a listed row"]]
    list [failing [judge $folder]] [failing [judge $folder $unmet]] [lindex [row [judge $folder $unmet] gain_margin] end]
} -result {gain_margin {} {open in signoff/pending: unmet: a listed row}}

test rows-3.3 {a stretch row that misses passes, listed or not; one not listed fails without its figure, and one listed as not built fails once met} -body {
    set nostretch [listed pending_nostretch errvo:stretch:*]
    set missed [figures stretch {tt pnoise leeson_gap_db 5.0}]
    set met [figures stretchmet {tt pnoise leeson_gap_db 1.0}]
    list [failing [judge $missed]] [failing [judge $missed $nostretch]] [lindex [row [judge $missed $nostretch] trnoise_pn] end] \
        [failing [judge $met]] [lrange [row [judge [figures met] $nostretch] trnoise_pn] 3 4]
} -result {{} mc_spread {stretch, missed at tt} trnoise_pn {1 {stretch, no figure pnoise.leeson_gap_db at tt}}}

test rows-3.4 {the layout's area is signoff's figure and gates nothing} -body {
    lindex [row [judge [figures met]] area] end
} -result {measured by signoff run on the layout, not by a bench}

test rows-3.5 {a sampled row whose bench printed figures is refused, since errvo rows reads no samples} -body {
    judge [figures sampled {tt mcfreq f_mhz 2440}]
} -returnCodes error -result {row mc_spread is taken over 30 samples, which errvo rows does not read}

proc report {name status} {
    set file [file join $::scratch $name.json]
    write $file [format {{"verdict": "open", "checks": {"lock": {"status": "pass"}, "pex": {"status": "%s", "items": []}}}} $status]
    return $file
}

test rows-4.1 {where signoff's pex passed, the stand-in says that it did not run, whatever the folder holds} -body {
    set folder [figures passed {ss_hot openloop gm_min_db 1.0}]
    set report [report passed pass]
    set code [errvo::rows::main $root [list $folder --report $report]]
    list $code [errvo::rows::main $root [list --stand-in --report $report]] [errvo::rows::verdict $report]
} -output {*the stand-in did not run: signoff's pex passed in *passed.json*} -match glob -result {0 1 pass}

test rows-4.2 {where pex is open or there is no report, the stand-in runs and holds the rows} -body {
    set report [report open open]
    list [errvo::rows::main $root [list --stand-in --report $report]] \
        [errvo::rows::main $root [list --stand-in --report [file join $scratch noreport.json]]] \
        [catch {errvo::rows::main $root [list [figures openmiss {ss_hot openloop gm_min_db 1.0}] --report $report]} message] \
        [lindex [split $message \n] end]
} -output {*signoff's pex is 'open'*there is no signoff report*} -match glob -result {0 0 1 {gain_margin: missed at ss_hot}}

test rows-4.3 {a report that cannot be read, or that gives no pex status, fails} -body {
    write [file join $scratch garbled.json] "\{\"checks\": \{\"pex\": "
    write [file join $scratch nopex.json] {{"checks": {"lock": {"status": "pass"}}}}
    list [catch {errvo::rows::verdict [file join $scratch garbled.json]} message] [string match {*cannot be read*} $message] \
        [catch {errvo::rows::verdict [file join $scratch nopex.json]} message] [string map [list $scratch SCRATCH] $message]
} -result {1 1 1 {the signoff report SCRATCH/nopex.json gives no status of the pex check}}

test rows-4.4 {a report of a run that left pex out makes the stand-in run} -body {
    write [file join $scratch partial.json] {{"verdict": "PARTIAL", "not_run": ["lock", "pex", "spec"], "checks": {"faults": {"status": "open"}}}}
    list [errvo::rows::verdict [file join $scratch partial.json]] \
        [errvo::rows::main $root [list --stand-in --report [file join $scratch partial.json]]]
} -output "the stand-in holds the rows: signoff's pex is 'not run' in [file join $scratch partial.json]\n" -result {{not run} 0}

proc Exit {caught options} {
    set code [expr {$caught ? [dict get $options -errorcode] : ""}]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    return $caught
}

proc errvo {args} {
    set caught [catch {exec [info nameofexecutable] [file join $::root bin errvo] {*}$args 2>@1} output options]
    list [Exit $caught $options] [regsub {\n?child process exited abnormally$} $output ""]
}

test rows-5.1 {through the command line: exit zero with the table when every held row is met, one when a row misses} -body {
    lassign [errvo rows [figures command] --report [file join $scratch noreport.json]] code output
    lassign [errvo rows [figures commandmiss {ff_hot tune swing_min_mv 199.9}] --report [file join $scratch noreport.json]] missed text
    list $code [llength [split $output \n]] [lindex [split $output \n] 1] $missed [lindex [split $text \n] end-1]
} -match glob -result {0 13 {row *limit*worst*figure*margin*state} 1 {errvo: the stand-in fails 1 of 11 rows:}}

test rows-5.2 {a limits file that names the kit nokit is refused} -body {
    write [file join $scratch nokit.toml] "kit = \"nokit\"\n\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"
    errvo rows [figures met] --limits [file join $scratch nokit.toml] --report [file join $scratch noreport.json]
} -result {1 {errvo: errvo works with the ihp-sg13g2 kit only, not with 'nokit'}}

file delete -force $scratch
cleanupTests
