#!/usr/bin/env tclsh
# profile.tcl TABLE: accepted time points of a whole-modulator record by window after each clock edge

source [file join [file dirname [info script]] bitstream.tcl]

namespace eval profile {
    variable first_rise 0.5e-6
    variable period 1e-6
    # window edges after a clock edge, in ns; the last window runs to the next edge
    variable windows {0 5 10 20 30 50 100 500}
}

# points of each window, summed over the clocks from start to stop, for rising and
# falling clock edges apart: a dict of rise and fall to lists of counts
proc profile::count {times start stop} {
    variable first_rise
    variable period
    variable windows
    set half [expr {$period / 2}]
    set rise [lrepeat [expr {[llength $windows] - 1}] 0]
    set fall $rise
    set edges 0
    foreach t $times {
        if {$t < $start || $t >= $stop} continue
        set phase [expr {fmod($t - $first_rise, $period)}]
        if {$phase < 0} {
            set phase [expr {$phase + $period}]
        }
        set side rise
        if {$phase >= $half} {
            set side fall
            set phase [expr {$phase - $half}]
        }
        set ns [expr {$phase * 1e9}]
        for {set index 0} {$index < [llength $windows] - 1} {incr index} {
            if {$ns < [lindex $windows [expr {$index + 1}]]} break
        }
        if {$index == [llength $windows] - 1} {
            incr index -1
        }
        lset $side $index [expr {[lindex [set $side] $index] + 1}]
    }
    set clocks [expr {round(($stop - $start) / $period)}]
    if {$clocks < 1} {
        error "profile: the record from $start to $stop holds no whole clock"
    }
    return [dict create rise $rise fall $fall clocks $clocks]
}

proc profile::report {counts} {
    variable windows
    set clocks [dict get $counts clocks]
    puts [format "%-12s %10s %10s" "window ns" "rise" "fall"]
    set total 0
    for {set index 0} {$index < [llength $windows] - 1} {incr index} {
        set label "[lindex $windows $index] to [lindex $windows [expr {$index + 1}]]"
        set rise [lindex [dict get $counts rise] $index]
        set fall [lindex [dict get $counts fall] $index]
        incr total [expr {$rise + $fall}]
        puts [format "%-12s %10.1f %10.1f" $label [expr {double($rise) / $clocks}] [expr {double($fall) / $clocks}]]
    }
    puts [format "points a clock: %.1f over %d clocks" [expr {double($total) / $clocks}] $clocks]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: profile.tcl TABLE"
        exit 1
    }
    if {[catch {
        set table [bitstream::read_table [lindex $argv 0] {time v(clk) v(rst)}]
        # from the first clock rise after reset to the end of the last whole clock
        set vdd [tcl::mathfunc::max {*}[dict get $table v(clk)]]
        set rises [bitstream::clock_rises $table v(clk) v(rst) $vdd 1]
        set start [expr {[lindex $rises 0] - 1e-9}]
        set last [lindex [dict get $table time] end]
        set stop [expr {$start + floor(($last - $start) / $profile::period) * $profile::period}]
        profile::report [profile::count [dict get $table time] $start $stop]
    } message]} {
        puts stderr "profile: $message"
        exit 1
    }
}
