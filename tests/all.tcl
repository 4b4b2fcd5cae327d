package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here {*}$argv

# The totals are read in the cleanup hook, before tcltest clears them, and each line
# that runAllTests writes is kept so that a test file that dies is counted too.
namespace eval errvo::alltests {
    variable log ""
    variable totals {}
    proc initialize {id mode} { return {initialize finalize watch write} }
    proc finalize {id} {}
    proc watch {id events} {}
    proc write {id data} {
        variable log
        append log $data
        puts -nonewline stdout $data
        return [string length $data]
    }
    namespace export initialize finalize watch write
    namespace ensemble create
}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set errvo::alltests::totals [array get numTests]
}
set channel [chan create write errvo::alltests]
chan configure $channel -buffering line
# Setting tcltest's variable directly, since [outputChannel] takes a file name.
set tcltest::outputChannel $channel

set started [clock seconds]
tcltest::runAllTests
flush $channel

array set count $errvo::alltests::totals
set broken [regexp -all -line {^Test file error} $errvo::alltests::log]
if {$broken} {
    puts "$broken test files exited with errors"
}
set failed [expr {$count(Failed) + $broken}]
puts "tcltest took [expr {[clock seconds] - $started}] s"
set line "$count(Passed) passed, $failed failed"
if {$count(Skipped) > 0} {
    append line ", $count(Skipped) skipped"
}
puts $line
exit [expr {$failed > 0 || $count(Total) == 0}]
