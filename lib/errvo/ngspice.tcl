package require Tcl 8.6
package provide errvo::ngspice 0.1

namespace eval errvo::ngspice {
    namespace export prepare simulate failures errors

    variable kit ihp-sg13g2

    # The lines of a log that make a run worthless. ngspice reports many of them with exit code 0.
    variable patterns {
        {^\s*(error|fatal)\M(?!\s*=)}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {timestep too small}
        {no such command}
        {unable to open}
        {^\s*undefined parameter}
        {^\s*too (few|many) parameters for subcircuit}
        {is not a valid .* line, ignored}
        {could not find a valid modelname}
        {unknown (subckt|model)}
    }

    variable running
    variable finished
}

proc errvo::ngspice::prepare {folder deck} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so ngspice can't find the kit's models"
    }
    set init [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "the kit's ngspice start-up file $init is missing"
    }
    if {[file exists $folder]} {
        error "run folder $folder exists already"
    }
    file mkdir $folder

    set in [open $init r]
    set text [read $in]
    close $in
    set out [open [file join $folder .spiceinit] w]
    puts -nonewline $out [string trimright $text]\n
    puts $out "set num_threads=1"
    close $out

    set out [open [file join $folder deck.sp] w]
    puts -nonewline $out [string trimright $deck]\n
    close $out
    return $folder
}

# Run deck.sp in each folder, at most jobs at once, and fail after the last one
# ends if any failed.
proc errvo::ngspice::simulate {folders {jobs 1}} {
    variable running
    variable finished
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "the number of parallel runs must be a whole number of at least 1, not '$jobs'"
    }
    array unset running
    set queue $folders
    set failures {}

    while {[llength $queue] || [array size running]} {
        while {[llength $queue] && [array size running] < $jobs} {
            set queue [lassign $queue folder]
            if {[catch {Start $folder} message]} {
                lappend failures "$folder: $message"
            }
        }
        if {[array size running]} {
            vwait [namespace current]::finished
        }
    }

    foreach folder $folders {
        if {[file exists [file join $folder run.log]]} {
            set found [errors $folder]
            if {[llength $found]} {
                lappend failures "ngspice failed in $folder: [join $found {; }]"
            }
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $folders
}

# Run the folders as simulate does, and give a dict of each folder whose run failed and
# why, so that one failed run leaves the others standing.
proc errvo::ngspice::failures {folders {jobs 1}} {
    set failures {}
    if {![llength $folders] || ![catch {simulate $folders $jobs}]} {
        return $failures
    }
    foreach folder $folders {
        set found [errors $folder]
        if {[llength $found]} {
            dict set failures $folder "ngspice failed in $folder: [join $found {; }]"
        }
    }
    if {![dict size $failures]} {
        error "the runs failed, though no run folder shows why"
    }
    return $failures
}

proc errvo::ngspice::Start {folder} {
    variable kit
    variable running
    set folder [file normalize $folder]
    if {![file exists [file join $folder deck.sp]]} {
        error "no deck.sp in the run folder"
    }

    # ngspice reads a .spiceinit from SPICE_USERINIT_DIR before the working folder, so point it at the run's own.
    set command [list env -C $folder PDK=$kit SPICE_USERINIT_DIR=$folder OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1]
    set channel [open |$command r]
    fconfigure $channel -blocking 0 -translation binary
    set running($channel) [list $folder ""]
    fileevent $channel readable [list [namespace current]::Collect $channel]
}

proc errvo::ngspice::Collect {channel} {
    variable running
    variable finished
    lassign $running($channel) folder text
    append text [read $channel]
    if {![eof $channel]} {
        set running($channel) [list $folder $text]
        return
    }

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set log [open [file join $folder run.log] w]
    fconfigure $log -translation binary
    puts -nonewline $log $text
    if {$status ne "0"} {
        puts $log "\nngspice exit status: $status"
    }
    close $log
    unset running($channel)
    set finished $folder
}

# The error lines of a finished run, with the line after each for its place,
# and a note for each data file that the deck names but ngspice did not write.
proc errvo::ngspice::errors {folder} {
    variable patterns
    set log [file join $folder run.log]
    if {![file readable $log]} {
        return [list "no run.log in $folder"]
    }
    set in [open $log r]
    set lines [split [read $in] \n]
    close $in

    set found {}
    set index 0
    foreach line $lines {
        foreach pattern $patterns {
            if {[regexp -nocase -- $pattern $line]} {
                set next [string trim [lindex $lines [expr {$index + 1}]]]
                set entry [string trim $line]
                if {[regexp -nocase {^in line|^\s*line} $next]} {
                    append entry " ($next)"
                }
                lappend found $entry
                break
            }
        }
        incr index
    }
    foreach line $lines {
        if {[regexp {^ngspice exit status: (.*)$} $line -> status]} {
            lappend found "exit status $status"
        }
    }

    foreach file [DataFiles $folder] {
        set path [file join $folder $file]
        if {![file exists $path] || [file size $path] == 0} {
            lappend found "no data in $file"
        }
    }
    if {![llength [DataFiles $folder]] && ![regexp {No\. of Data Rows\s*:\s*[1-9]} [join $lines \n]]} {
        lappend found "no data rows"
    }
    return $found
}

proc errvo::ngspice::DataFiles {folder} {
    set in [open [file join $folder deck.sp] r]
    set deck [read $in]
    close $in
    set files {}
    foreach {line file} [regexp -all -inline -line -nocase {^\s*(?:wrdata|write|wrs2p)\s+(\S+)} $deck] {
        lappend files $file
    }
    return $files
}
