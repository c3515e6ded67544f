#!/usr/bin/env tclsh
# ota1_loop as a command bench: writes int1_probe from the simulated int1 and runs bench/ota1_loop.sp

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

proc fail {message} {
    puts stderr "ota1_loop: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}

set lines [blocks::netlist_lines $::env(SIGNOFF_NETLIST)]

# body of int1
set start -1
set stop -1
for {set index 0} {$index < [llength $lines]} {incr index} {
    set words [string tolower [lindex $lines $index]]
    if {$start < 0 && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq "int1"} {
        set start $index
    } elseif {$start >= 0 && [lindex $words 0] eq ".ends"} {
        set stop $index
        break
    }
}
if {$start < 0 || $stop < 0} {
    fail "no subcircuit int1 in $::env(SIGNOFF_NETLIST)"
}

# split the OTA outputs from x1: the schematic has an int1_ota instance, the extracted layout
# has the cascode drains of both rails on x1p and x1n, with their gates on vbnc and vbpc
set outputs {x1p otap x1n otan}
set body {}
set moved {x1p 0 x1n 0}
foreach line [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]] {
    set words [split [regsub -all {\s+} [string trim $line] " "] " "]
    set first [string tolower [lindex $words 0]]
    set positions {}
    if {[string index $first 0] eq "x" && [llength $words] > 12 && [lindex $words 12] eq "int1_ota"} {
        set positions {7 8}
    } elseif {[string index $first 0] eq "x" && [llength $words] > 5
              && [regexp {^sg13_hv_[np]mos$} [lindex $words 5]]
              && [lindex $words 2] in {vbnc vbpc}} {
        set positions {1 3}
    }
    foreach position $positions {
        set net [lindex $words $position]
        if {[dict exists $outputs $net]} {
            lset words $position [dict get $outputs $net]
            dict incr moved $net
        }
    }
    if {[llength $positions] > 0} {
        set line [join $words " "]
    }
    lappend body $line
}
dict for {net count} $moved {
    if {$count == 0} {
        fail "no OTA output found on $net in int1"
    }
}

set header [lindex $lines $start]
set probe [list "[regsub -nocase {^\.subckt\s+int1\s} $header {.subckt int1_probe }] otap otan"]
set probe [concat $probe $body [list ".ends int1_probe"]]

# deck: header, cells, the probe copy, then the bench
set handle [open bench/ota1_loop.sp]
set deck [split [read $handle] \n]
close $handle
set run [file join $::env(SIGNOFF_DIR) ota1_loop_probe.sp]
set handle [open $run w]
puts $handle [lindex $deck 0]
puts $handle ".include $::env(SIGNOFF_HEADER)"
puts $handle ".include $::env(SIGNOFF_NETLIST)"
puts $handle [join $probe \n]
puts $handle [join [lrange $deck 1 end] \n]
close $handle

# one ngspice run in the run folder, where it writes its loop data; its figures are the lines 'name = number'
cd $::env(SIGNOFF_DIR)
set log [file join $::env(SIGNOFF_DIR) ota1_loop_probe.log]
if {[catch {exec ngspice -b $run > $log 2>@1} message]} {
    fail "ngspice failed: $message (see $log)"
}
if {[catch {blocks::figures $log} figures]} {
    fail $figures
}
dict for {name value} $figures {
    puts "$name = $value"
}
foreach line [split [blocks::log $log] \n] {
    if {[string match "ota1_loop:*" [string trim $line]]} {
        puts stderr [string trim $line]
    }
}
