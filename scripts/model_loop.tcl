#!/usr/bin/env tclsh
# model_loop as a command bench: the loop coefficients of the simulated netlist in the model with
# ideal blocks, at one tone in band

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]
source [file join $here model.tcl]
source [file join $here spectrum.tcl]

namespace eval model_loop {
    variable fs 1e6
    variable clocks 65536
    variable level -6
    variable target 1000
}

# SQNR of the model with ideal blocks and these coefficients, in dB
proc model_loop::sqnr {folder coefficients} {
    variable fs
    variable clocks
    variable level
    variable target

    set parameters [model::ideal]
    foreach name {a1 a2 a2c2} {
        if {![dict exists $coefficients $name]} {
            error "model_loop: no coefficient $name"
        }
        set value [dict get $coefficients $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "model_loop: coefficient $name is '$value'"
        }
        dict set parameters $name $value
    }

    set frequency [spectrum::coherent $fs $clocks $target]
    set stimulus [dict create dc 0.0 amplitude [expr {10 ** ($level / 20.0)}] \
                      frequency $frequency fs $fs clocks $clocks]
    set run [model::run $folder $parameters $stimulus]
    set result [spectrum::sndr [dict get $run bits] $fs [expr {$fs / 512}] $frequency]
    return [dict get $result sndr_db]
}

proc model_loop::main {} {
    set bench model_loop
    blocks::environment $bench
    if {[catch {
        set coefficients [blocks::coefficients $::env(SIGNOFF_NETLIST)]
        set folder [file join $::env(SIGNOFF_DIR) model]
        model::build $folder
        set sqnr [sqnr $folder $coefficients]
    } message]} {
        blocks::fail $bench $message
    }
    foreach name {a1 a2 a2c2} {
        puts [format "%s = %.5f" $name [dict get $coefficients $name]]
    }
    puts [format "sqnr_db = %.3f" $sqnr]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model_loop::main
}
