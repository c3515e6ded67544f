package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_long.tcl]

# states held at the swing until the step, then back inside the limits
proc overload {length step back} {
    set states {}
    for {set index 0} {$index < $length} {incr index} {
        lappend states [expr {$index < $step + $back ? 1.4 : 0.1}]
    }
    return $states
}

test recovery-known {states back 5 clocks after the step read 5} -body {
    set states [overload 2048 1024 5]
    records::recovery $states $states 1024 0.5 0.5 256
} -result 5

test recovery-later-state {the later of the two states sets the figure, in either order} -body {
    set early [overload 2048 1024 5]
    set late [overload 2048 1024 77]
    list [records::recovery $early $late 1024 0.5 0.5 256] [records::recovery $late $early 1024 0.5 0.5 256]
} -result {77 77}

test recovery-excursion {a single excursion after the return counts to its own clock} -body {
    set states [overload 2048 1024 5]
    lset states 1500 -0.6
    records::recovery $states [overload 2048 1024 5] 1024 0.5 0.5 256
} -result 477

test recovery-limits {a limit of half the returned level reads the whole record as out of range} -body {
    set states [overload 2048 1024 5]
    records::recovery $states $states 1024 0.05 0.5 256
} -returnCodes error -match glob -result {recovery: the states were still out of range*}

test recovery-undecided {an excursion within the guard of the end is refused} -body {
    set states [overload 2048 1024 5]
    lset states 2000 0.9
    records::recovery $states $states 1024 0.5 0.5 256
} -returnCodes error -match glob -result {recovery: the states were still out of range 47 clocks*}

test recovery-lengths {records of unequal length are refused} -body {
    records::recovery [overload 2048 1024 5] [overload 2047 1024 5] 1024 0.5 0.5 256
} -returnCodes error -match glob -result {recovery: the records are*}

# sweep rows: input, density error in % of FS, x1 and x2 peaks
set sweep {
    {0.70 0.005 0.77 0.37}
    {0.80 0.006 0.85 0.56}
    {0.90 0.007 0.92 1.18}
    {0.91 0.007 0.93 1.32}
    {0.92 0.007 0.94 1.40}
    {0.93 0.500 0.95 1.40}
}

test stable-swing {the first input whose state reaches its swing ends the range} -body {
    records::stable $sweep 0.1 1.40 1.40
} -result 0.91

test stable-order {the sweep is read in input order, whatever its list order} -body {
    list [records::stable [lreverse $sweep] 0.1 1.40 1.40] [records::stable [lsort -index 1 -decreasing $sweep] 0.1 1.40 1.40]
} -result {0.91 0.91}

test stable-error {a density error over the bound ends the range} -body {
    records::stable {{0.70 0.005 0.77 0.37} {0.80 0.2 0.85 0.56} {0.90 0.007 0.92 0.6}} 0.1 1.40 1.40
} -result 0.70

test stable-none {a sweep whose smallest input fails is refused} -body {
    records::stable {{0.70 0.5 0.77 0.37}} 0.1 1.40 1.40
} -returnCodes error -result {stable: the smallest input already fails}

test stable-empty {an empty sweep is refused} -body {
    records::stable {} 0.1 1.40 1.40
} -returnCodes error -result {stable: no results}

cleanupTests
