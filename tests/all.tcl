package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here {*}$argv
set log [tcltest::outputChannel]

# files at once
if {[info exists env(ERRVO_TEST_JOBS)] && $env(ERRVO_TEST_JOBS) ne ""} {
    set jobs $env(ERRVO_TEST_JOBS)
    if {![regexp {^[0-9]+$} $jobs] || [scan $jobs %d] < 1} {
        puts stderr "ERRVO_TEST_JOBS must be a whole number of at least 1, not '$jobs'"
        exit 2
    }
    set jobs [scan $jobs %d]
} elseif {[catch {exec nproc} jobs]} {
    set jobs 1
}

# longest files first
set longest {openloop.test tune.test startup.test extract.test spiral.test noise.test sweep.test}
set ranked {}
foreach file [lsort -unique [tcltest::getMatchingFiles]] {
    set rank [lsearch -exact $longest [file tail $file]]
    if {$rank < 0} {
        set rank [llength $longest]
    }
    lappend ranked [list $rank $file]
}
set queue {}
foreach pair [lsort -integer -index 0 $ranked] {
    lappend queue [lindex $pair 1]
}

# options for each child
set options {}
foreach option [tcltest::configure] {
    if {$option eq "-outfile"} {
        continue
    }
    set value [tcltest::configure $option]
    if {$value ne $tcltest::DefaultValue($option)} {
        lappend options $option $value
    }
}

# scratch folder per run
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

proc start {} {
    global queue scratch options output running
    set file [lindex $queue 0]
    set queue [lrange $queue 1 end]

    # Each child gets a TMPDIR of its own, since the kit's PCell library writes fixed
    # file names in the temporary folder.
    set folder [file join $scratch [file rootname [file tail $file]]]
    file mkdir $folder
    set ::env(TMPDIR) $folder
    set channel [open |[list [tcltest::interpreter] $file {*}$options] r]
    chan configure $channel -blocking 0
    chan event $channel readable [list collect $channel $file]
    set output($file) ""
    incr running
}

proc collect {channel file} {
    global output running queue
    append output($file) [read $channel]
    if {![chan eof $channel]} {
        return
    }

    # Close in blocking mode, so that close reports a failed exit or anything the child
    # wrote to stderr; either one is a test file error, as in runAllTests.
    chan configure $channel -blocking 1
    set status [catch {close $channel} message]
    report $file $status $message
    incr running -1
    if {[llength $queue] > 0} {
        start
    }
}

proc report {file status message} {
    global output log broken
    set tail [file tail $file]
    set summaries 0
    set skips 0
    set died [regexp -line {^Test file error} $output($file)]
    puts $log $tail
    incr tcltest::numTestFiles

    # child summary and skips
    foreach line [split [string trimright $output($file) \n] \n] {
        if {[regexp {^([^:]+):\tTotal\t([0-9]+)\tPassed\t([0-9]+)\tSkipped\t([0-9]+)\tFailed\t([0-9]+)$} \
                $line -> name total passed skipped failed] && $name eq $tail} {
            incr summaries
            foreach index {Total Passed Skipped Failed} count [list $total $passed $skipped $failed] {
                incr tcltest::numTests($index) $count
            }
            if {$failed > 0} {
                lappend tcltest::failFiles $tail
            }
        } elseif {$line eq "Number of tests skipped for each constraint:"} {
            set skips 1
        } elseif {$skips && [regexp {^\t([0-9]+)\t(.+)$} $line -> skipped constraint]} {
            tcltest::AddToSkippedBecause $constraint $skipped
        } else {
            set skips 0
            puts $log $line
        }
    }

    # a child that died
    if {$status} {
        puts $log "Test file error: $tail: $message"
    } elseif {$summaries == 0} {
        puts $log "Test file error: $tail printed no tcltest summary"
    }
    if {$status || $summaries == 0 || $died} {
        lappend broken $tail
    }
    flush $log
    unset output($file)
}

# preamble as runAllTests
puts $log "Tests running in interp:  [tcltest::interpreter]"
puts $log "Tests located in:  [tcltest::testsDirectory]"
puts $log "Tests running in:  [tcltest::workingDirectory]"
puts $log "Temporary files of each test file stored under $scratch"
puts $log "Test files run in separate interpreters, $jobs at once"
if {[llength [tcltest::skip]] > 0} {
    puts $log "Skipping tests that match:  [tcltest::skip]"
}
puts $log "Running tests that match:  [tcltest::match]"
if {[llength [tcltest::skipFiles]] > 0} {
    puts $log "Skipping test files that match:  [tcltest::skipFiles]"
}
if {[llength [tcltest::matchFiles]] > 0} {
    puts $log "Only running test files that match:  [tcltest::matchFiles]"
}
puts $log "Tests began at [clock format [clock seconds]]"
flush $log

# run the files
set started [clock seconds]
set running 0
set broken {}
while {[llength $queue] > 0 && $running < $jobs} {
    start
}
while {$running > 0} {
    vwait running
}
file delete -force $scratch

# totals
puts $log "\nTests ended at [clock format [clock seconds]]"
array set count [array get tcltest::numTests]
tcltest::cleanupTests 1
if {[llength $broken] > 0} {
    puts $log "[llength $broken] test files exited with errors: [join $broken]"
}
flush $log
set failed [expr {$count(Failed) + [llength $broken]}]
puts "tcltest took [expr {[clock seconds] - $started}] s"
set line "$count(Passed) passed, $failed failed"
if {$count(Skipped) > 0} {
    append line ", $count(Skipped) skipped"
}
puts $line
exit [expr {$failed > 0 || $count(Total) == 0}]
