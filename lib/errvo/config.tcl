package require Tcl 8.6
package provide errvo::config 0.1

namespace eval errvo::config {
    namespace export load kit corner header

    variable kit ihp-sg13g2
    variable models {
        cornerMOSlv.lib mos process {}
        cornerMOShv.lib mos process {}
        cornerRES.lib res res typ
        cornerCAP.lib cap cap typ
        cornerHBT.lib hbt hbt typ
        cornerDIO.lib dio process {}
    }
}

# The part of TOML that the signoff configuration and limits files use: tables,
# arrays of tables, and keys with a string, a number, a boolean or a one-line array
# of them. A [[name]] gives a list of dicts under name, a [name] one dict, and a
# top-level key its value. Anything else fails, so nothing is read wrongly.
proc errvo::config::load {file} {
    if {![file readable $file]} {
        error "configuration file $file is missing"
    }
    set in [open $file r]
    set lines [split [read $in] \n]
    close $in

    set result {}
    set table {}
    set row 0
    foreach line $lines {
        incr row
        set where "[file tail $file] line $row"
        set line [string trim [Uncomment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_][\w.-]*)\s*\]\]$} $line -> name]} {
            dict lappend result $name {}
            set table [list $name [expr {[llength [dict get $result $name]] - 1}]]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_][\w.-]*)\s*\]$} $line -> name]} {
            if {[dict exists $result $name]} {
                error "$where: table \[$name\] is there twice"
            }
            dict set result $name {}
            set table [list $name]
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $line -> key text]} {
            error "$where: '$line' is no line of the configuration that errvo reads"
        }
        set value [Value $text $where]
        if {[llength $table] == 2} {
            lassign $table name index
            set entries [dict get $result $name]
            set entry [lindex $entries $index]
            dict set entry $key $value
            dict set result $name [lreplace $entries $index $index $entry]
        } elseif {[llength $table] == 1} {
            dict set result [lindex $table 0] $key $value
        } else {
            dict set result $key $value
        }
    }
    return $result
}

proc errvo::config::Uncomment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 $index-1]
        }
        incr index
    }
    return $line
}

proc errvo::config::Value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inside]} {
        set result {}
        foreach item [regexp -all -inline {"[^"]*"|[^,\s]+} $inside] {
            lappend result [Value $item $where]
        }
        return $result
    }
    error "$where: the value '$text' is not one that errvo reads"
}

# Refuse any kit but the one the tool is made for.
proc errvo::config::kit {name} {
    variable kit
    if {$name ne $kit} {
        error "errvo works with the $kit kit only, not with '$name'"
    }
    return $name
}

# The corner of a limits file by name, as a dict of its keys.
proc errvo::config::corner {limits name} {
    set names {}
    foreach entry [expr {[dict exists $limits corner] ? [dict get $limits corner] : {}}] {
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            foreach key {process temp vdd} {
                if {![dict exists $entry $key]} {
                    error "corner $name gives no $key"
                }
            }
            return $entry
        }
        lappend names [dict get $entry name]
    }
    error "there is no corner '$name' among [join $names {, }]"
}

# The header of a corner for the kit's ngspice models, as signoff writes it: model
# sections, temperature, supply and the project's own model files.
proc errvo::config::header {corner includes} {
    variable kit
    variable models
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the corner's models can't be found"
    }
    set folder [file join $::env(PDK_ROOT) $kit libs.tech ngspice models]
    set lines [list "* [dict get $corner name]"]
    foreach {file prefix key default} $models {
        set section [expr {[dict exists $corner $key] ? [dict get $corner $key] : $default}]
        if {$section eq ""} {
            error "corner [dict get $corner name] gives no $key"
        }
        # the diode models have no skewed corners
        if {$prefix eq "dio" && $section ni {tt ss ff}} {
            set section tt
        }
        set path [file join $folder $file]
        if {![file readable $path]} {
            error "the kit's model file $path is missing"
        }
        lappend lines ".lib $path ${prefix}_$section"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    foreach include $includes {
        if {![file readable $include]} {
            error "the model file $include is missing"
        }
        lappend lines ".include \"$include\""
    }
    return [join $lines \n]\n
}
