package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require errvo::wrdata

configure {*}$argv -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] errvo-wrdata-[pid]]
file mkdir [temporaryDirectory]

set good " 0.00000000e+00  1.20000000e+00  0.00000000e+00 -2.00000000e-04 \n\
 1.00000000e-12  1.21000000e+00  1.00000000e-12 -2.10000000e-04 \n\
 2.00000000e-12  1.19000000e+00  2.00000000e-12 -1.90000000e-04 \n"

test wrdata-1.1 {a file of two vectors reads as time and two value lists} -body {
    errvo::wrdata::load [makeFile $good good.dat] 2
} -result {{0.0 1e-12 2e-12} {1.2 1.21 1.19} {-0.0002 -0.00021 -0.00019}}

test wrdata-1.2 {a missing file fails} -body {
    errvo::wrdata::load [file join [temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {*absent.dat is missing}

test wrdata-1.3 {an empty file fails} -body {
    errvo::wrdata::load [makeFile "" empty.dat]
} -returnCodes error -match glob -result {*empty.dat is empty}

test wrdata-1.4 {a file cut in the middle of a line fails} -body {
    set path [file join [temporaryDirectory] cut.dat]
    set out [open $path w]
    puts -nonewline $out [string range $good 0 end-30]
    close $out
    errvo::wrdata::load $path 2
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*cut.dat ends in the middle of a line}

test wrdata-1.5 {a short line fails} -body {
    errvo::wrdata::load [makeFile "$good 3e-12 1.2 3e-12\n" short.dat] 2
} -returnCodes error -match glob -result {*short.dat line 4 has 3 columns, not 4}

test wrdata-1.6 {a garbled word fails} -body {
    errvo::wrdata::load [makeFile "$good 3e-12 1.2x 3e-12 -2e-4\n" garbled.dat] 2
} -returnCodes error -match glob -result {*garbled.dat line 4 holds '1.2x', which is not a finite number}

test wrdata-1.7 {NaN fails} -body {
    errvo::wrdata::load [makeFile "$good 3e-12 -nan 3e-12 -2e-4\n" nan.dat] 2
} -returnCodes error -match glob -result {*nan.dat line 4 holds '-nan', which is not a finite number}

test wrdata-1.8 {a file of another number of vectors fails} -body {
    errvo::wrdata::load [makeFile $good three.dat] 3
} -returnCodes error -match glob -result {*three.dat line 1 has 4 columns, not 6}

test wrdata-1.9 {two times for one point fail} -body {
    errvo::wrdata::load [makeFile "$good 3e-12 1.2 4e-12 -2e-4\n" times.dat] 2
} -returnCodes error -match glob -result {*times.dat line 4 gives times 3e-12 and 4e-12 for one point}

test wrdata-1.10 {time that goes back fails} -body {
    errvo::wrdata::load [makeFile "$good 1e-12 1.2 1e-12 -2e-4\n" back.dat] 2
} -returnCodes error -match glob -result {*back.dat line 4 goes back in time}

test wrdata-1.11 {a single point is too few} -body {
    errvo::wrdata::load [makeFile " 0 1.2 0 -2e-4\n" single.dat] 2
} -returnCodes error -match glob -result {*single.dat has fewer than two points}

cleanupTests
file delete -force [temporaryDirectory]
