package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts profile.tcl]

# two clocks from 0.5 us, points placed by hand
test windows-rise-fall {points land in the window of their own edge} -body {
    set times {0.5e-6 0.502e-6 0.507e-6 0.6e-6 1.0e-6 1.001e-6 1.5e-6 1.525e-6 2.2e-6}
    set counts [profile::count $times 0.5e-6 2.5e-6]
    list [dict get $counts rise] [dict get $counts fall] [dict get $counts clocks]
} -result {{3 1 0 1 0 0 1} {2 0 0 0 0 0 1} 2}

test windows-late {a point late in a phase counts in the last window of its own edge} -body {
    set counts [profile::count {0.5e-6 0.999e-6 1.499e-6} 0.5e-6 1.5e-6]
    list [dict get $counts rise] [dict get $counts fall]
} -result {{1 0 0 0 0 0 1} {0 0 0 0 0 0 1}}

test outside {points before the start or after the stop are left out} -body {
    set counts [profile::count {0.1e-6 0.52e-6 3e-6} 0.5e-6 1.5e-6]
    dict get $counts rise
} -result {0 0 0 1 0 0 0}

test short-record {a record shorter than a clock is an error} -body {
    profile::count {0.5e-6 0.6e-6} 0.5e-6 0.9e-6
} -returnCodes error -match glob -result {*no whole clock*}

test garbled-file {a garbled table fails the script} -body {
    exec [info nameofexecutable] [file join $root scripts profile.tcl] [file join $root tests cases bits_garbled.txt]
} -returnCodes error -match glob -result {*profile:*}

test ideal-record {the ideal record of the tests reads one point a window row at least} -body {
    set output [exec [info nameofexecutable] [file join $root scripts profile.tcl] [file join $root tests cases ideal_p070.txt]]
    regexp {points a clock: [0-9.]+ over 25[0-9] clocks} $output
} -result 1

cleanupTests
