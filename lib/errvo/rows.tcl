package require Tcl 8.6
package require json
package require errvo::config
package provide errvo::rows 0.1

namespace eval errvo::rows {
    namespace export main figures pending verdict judge bench bounds margin limit table

    variable settings {
        block osc2g4
        limits signoff/osc2g4.limits.toml
        pending signoff/pending
        report build/signoff/osc2g4/report.json
    }
    variable usage "usage: errvo rows FOLDER \[--limits FILE\] \[--pending FILE\] \[--report FILE\]\n       errvo rows --stand-in \[--report FILE\]"
}

# errvo rows FOLDER: the rows of the limits file held to the figures that the benches
# printed into FOLDER/BENCH.CORNER.txt. errvo rows --stand-in exits zero where the
# stand-in must run, that is where signoff's pex did not pass.
proc errvo::rows::main {root arguments} {
    variable settings
    variable usage
    set options [dict create --limits [file join $root [dict get $settings limits]] \
        --pending [file join $root [dict get $settings pending]] \
        --report [file join $root [dict get $settings report]]]
    set folder {}
    set query 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option eq "--stand-in"} {
            set query 1
        } elseif {[dict exists $options $option] && [llength $arguments]} {
            set arguments [lassign $arguments value]
            dict set options $option $value
        } elseif {![string match -* $option] && $folder eq ""} {
            set folder $option
        } else {
            error $usage
        }
    }
    if {$query == ($folder ne "")} {
        error $usage
    }

    set pex [verdict [dict get $options --report]]
    if {$query} {
        puts [Why $pex [dict get $options --report]]
        return [expr {$pex eq "pass"}]
    }
    if {$pex eq "pass"} {
        puts [Why $pex [dict get $options --report]]
        return 0
    }

    set limits [errvo::config::load [dict get $options --limits]]
    errvo::config::kit [dict get $limits kit]
    if {![file isdirectory $folder]} {
        error "the folder of figures $folder is missing"
    }
    set listed [pending [dict get $options --pending]]
    set rows [judge $limits $listed $folder [dict get $settings block]]
    puts [Why $pex [dict get $options --report]]
    puts [join [table $rows] \n]
    set failed {}
    foreach row $rows {
        if {[dict get $row fails]} {
            lappend failed "[dict get $row name]: [dict get $row state]"
        }
    }
    if {[llength $failed]} {
        error "the stand-in fails [llength $failed] of [llength $rows] rows:\n[join $failed \n]"
    }
    return 0
}

proc errvo::rows::Why {pex report} {
    switch -- $pex {
        pass {
            return "the stand-in did not run: signoff's pex passed in $report, so signoff's spec group holds the\
                rows on the extracted netlist; the 'tool:' rows of signoff/pending must be rewritten, and the faults'\
                command entries and the pending rows of the faults that they stand in for go"
        }
        none {
            return "the stand-in holds the rows: there is no signoff report at $report"
        }
        default {
            return "the stand-in holds the rows: signoff's pex is '$pex' in $report"
        }
    }
}

# The status of signoff's pex check in a report.json, "not run" where the run left it
# out, or none where there is no report.
proc errvo::rows::verdict {report} {
    if {![file exists $report]} {
        return none
    }
    set in [open $report r]
    set text [read $in]
    close $in
    if {[catch {json::json2dict $text} parsed]} {
        error "the signoff report $report cannot be read: $parsed"
    }
    if {[catch {dict get $parsed checks pex status} status]} {
        # a run with --only lists the checks that it left out
        if {![catch {dict get $parsed not_run} left] && "pex" in $left} {
            return "not run"
        }
        error "the signoff report $report gives no status of the pex check"
    }
    if {$status eq ""} {
        error "the signoff report $report gives an empty status of the pex check"
    }
    return $status
}

# The lines of a file that hold something, each with its number.
proc errvo::rows::Lines {file} {
    set in [open $file r]
    set text [read $in]
    close $in
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend result $number $line
        }
    }
    return $result
}

# The pending list as a list of {key reason}, where key may hold signoff's wildcards.
proc errvo::rows::pending {file} {
    if {![file readable $file]} {
        error "the pending list $file is missing"
    }
    set rows {}
    foreach {number line} [Lines $file] {
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "[file tail $file] line $number: '$line' is no key followed by its reason"
        }
        lappend rows [list $key [string trim $reason]]
    }
    return $rows
}

# The figures that one bench printed at one corner, as a dict of name and a list of
# the values printed under it, or an empty dict where the file is missing.
proc errvo::rows::figures {file} {
    if {![file exists $file]} {
        return {}
    }
    set result {}
    foreach {number line} [Lines $file] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "[file tail $file] line $number: '$line' is no figure of the form name = number"
        }
        dict lappend result $name $value
    }
    return $result
}

# Each row of the limits file with its figures from folder, its worst corner and
# margin, its state and whether it fails. Where a row has several values at a corner,
# each is judged, as signoff does.
proc errvo::rows::judge {limits listed folder block} {
    set corners {}
    foreach entry [expr {[dict exists $limits corner] ? [dict get $limits corner] : {}}] {
        lappend corners [dict get $entry name]
    }
    if {![llength $corners]} {
        error "the limits file names no corners"
    }
    if {![dict exists $limits spec]} {
        error "the limits file has no rows"
    }
    set cache {}
    set rows {}
    foreach spec [dict get $limits spec] {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "a row of the limits file has no $key"
            }
        }
        set name [dict get $spec name]
        lassign [bench $spec] bench figure
        set bounds [bounds $spec]
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
        set sampled [dict exists $spec samples]
        if {[dict exists $spec corners]} {
            set own [dict get $spec corners]
            foreach corner $own {
                if {$corner ni $corners} {
                    error "row $name names the corner $corner, which the limits file lacks"
                }
            }
        } elseif {$sampled} {
            # signoff runs a sampled row at the typical corner where it names none
            set own [lindex $corners 0]
        } else {
            set own $corners
        }
        set reason {}
        set tool 0
        foreach entry $listed {
            lassign $entry key text
            if {[string match $key $block:spec:$name] || ($stretch && [string match $key errvo:stretch:$name])} {
                set reason $text
                set tool [string match tool:* $text]
                break
            }
        }
        set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
        set row [dict create name $name bounds $bounds unit $unit stretch $stretch corners $own \
            worst {} value {} margin {} missing {} missed {} fails 0]

        # a figure of the layout that signoff's lvs gives, which no bench prints
        if {$bench eq $block} {
            dict set row state "measured by signoff run on the layout, not by a bench"
            lappend rows $row
            continue
        }

        set values {}
        foreach corner $own {
            set file [file join $folder $bench.$corner.txt]
            if {![dict exists $cache $file]} {
                dict set cache $file [figures $file]
            }
            if {$sampled && [file exists $file]} {
                error "row $name is taken over [dict get $spec samples] samples, which errvo rows does not read"
            }
            set printed [dict get $cache $file]
            if {![dict exists $printed $figure]} {
                dict lappend row missing $corner
                continue
            }
            foreach value [dict get $printed $figure] {
                set margin [margin $bounds $value]
                if {[dict get $row worst] eq "" || $margin < [dict get $row margin]} {
                    dict set row worst $corner
                    dict set row value $value
                    dict set row margin $margin
                }
                if {$margin < 0 && $corner ni [dict get $row missed]} {
                    dict lappend row missed $corner
                }
            }
        }

        set missing [dict get $row missing]
        set missed [dict get $row missed]
        if {$reason ne "" && !$tool} {
            if {![llength $missing] && ![llength $missed]} {
                dict set row state "met at every corner, but signoff/pending still lists it: '$reason'"
                dict set row fails 1
            } else {
                dict set row state "open in signoff/pending: $reason"
            }
        } elseif {$stretch} {
            if {[llength $missing]} {
                dict set row state "stretch, no figure $bench.$figure at [join $missing {, }]"
                dict set row fails 1
            } elseif {[llength $missed]} {
                dict set row state "stretch, missed at [join $missed {, }]"
            } else {
                dict set row state "stretch, met"
            }
        } elseif {[llength $missing]} {
            dict set row state "no figure $bench.$figure at [join $missing {, }]"
            dict set row fails 1
        } elseif {[llength $missed]} {
            dict set row state "missed at [join $missed {, }]"
            dict set row fails 1
        } else {
            dict set row state met
        }
        lappend rows $row
    }
    return $rows
}

# The bench and the figure's name of a row of the limits file, from BENCH.NAME.
proc errvo::rows::bench {spec} {
    if {![regexp {^(\w+)\.(\w+)$} [dict get $spec figure] -> bench figure]} {
        error "row [dict get $spec name] has the figure '[dict get $spec figure]', not BENCH.NAME"
    }
    return [list $bench $figure]
}

# The bounds of a row of the limits file, a dict of min and max, at least one of them.
proc errvo::rows::bounds {spec} {
    set name [dict get $spec name]
    set bounds {}
    foreach bound {min max} {
        if {[dict exists $spec $bound]} {
            set value [dict get $spec $bound]
            if {![string is double -strict $value]} {
                error "row $name has the $bound '$value', not a number"
            }
            dict set bounds $bound $value
        }
    }
    if {![dict size $bounds]} {
        error "row $name has neither a min nor a max"
    }
    return $bounds
}

# How far a value lies inside its bounds, negative where it misses one.
proc errvo::rows::margin {bounds value} {
    set margin Inf
    dict for {bound limit} $bounds {
        set this [expr {$bound eq "min" ? $value - $limit : $limit - $value}]
        if {$this < $margin} {
            set margin $this
        }
    }
    return $margin
}

# The words of a row's bounds, as "at least 3" or "at most 400".
proc errvo::rows::limit {bounds} {
    return [join [lmap {bound value} $bounds {expr {$bound eq "min" ? "at least $value" : "at most $value"}}] " and "]
}

# The table of judged rows: row, limit, worst corner, worst figure, margin and state.
proc errvo::rows::table {rows} {
    set lines [list [format "%-16s %-16s %-9s %-11s %-11s %s" row limit worst figure margin state]]
    foreach row $rows {
        set limit [lmap {bound value} [dict get $row bounds] {
            expr {$bound eq "min" ? ">= $value" : "<= $value"}
        }]
        set value [dict get $row value]
        set margin [dict get $row margin]
        lappend lines [format "%-16s %-16s %-9s %-11s %-11s %s" [dict get $row name] [join $limit ", "][dict get $row unit] \
            [expr {[dict get $row worst] eq "" ? "-" : [dict get $row worst]}] \
            [expr {$value eq "" ? "-" : [format %.6g $value]}] \
            [expr {$margin eq "" ? "-" : [format %.4g $margin]}] [dict get $row state]]
    }
    return $lines
}
