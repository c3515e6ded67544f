package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_loop.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mahsigma_model_loop_[pid]]
file mkdir $work
testConstraint built [expr {![catch {model::build $work} message]}]
if {![testConstraint built]} {
    puts "model::build failed: $message"
}

# int1 and int2_sc with the unit counts of the design; side p of Cs2b may go on another net
proc netlist {name {cs2b_p bbp} {unit "w=8.1u l=8.1u"}} {
    global work
    set lines {}
    lappend lines ".subckt int1 topp botp topn botn sump sumn x1p x1n"
    foreach {plus minus count} {topp botp 8 topn botn 8 sump x1p 32 sumn x1n 32} {
        for {set index 0} {$index < $count} {incr index} {
            lappend lines "xc_${plus}_$index $plus $minus cap_cmim l=9.95u w=9.95u m=1"
        }
    }
    lappend lines ".ends"
    lappend lines ".subckt int2_sc tap bap bbp tan ban bbn inn inp outp outn"
    foreach {plus minus count} [list tap bap 2 tan ban 2 tap $cs2b_p 1 tan bbn 1 inn outp 8 inp outn 8] {
        for {set index 0} {$index < $count} {incr index} {
            lappend lines "xc_${plus}_${minus}_$index $plus $minus\n+ cap_cmim $unit m=1"
        }
    }
    lappend lines ".ends"
    set path [file join $work $name.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc rounded {coefficients} {
    set result {}
    foreach name {a1 a2 a2c2} {
        lappend result [format %.4f [dict get $coefficients $name]]
    }
    return $result
}

test coefficients-design {the design's units give the ideal coefficients} -body {
    rounded [blocks::coefficients [netlist design]]
} -result {0.2500 0.2500 0.1250}

test coefficients-slip {Cs2b of side p on bap raises a2 and halves a2c2} -body {
    rounded [blocks::coefficients [netlist slip bap]]
} -result {0.2500 0.3125 0.0625}

test coefficients-missing {a netlist that is not there fails} -body {
    blocks::coefficients [file join $work absent.spice]
} -returnCodes error -match glob -result {couldn't open*}

test coefficients-garbled {a unit without its length fails} -body {
    blocks::coefficients [netlist garbled bbp "w=8.1u"]
} -returnCodes error -match glob -result {cap_cmim without w or l*}

test coefficients-unreadable {a length that is not a number fails} -body {
    blocks::coefficients [netlist unreadable bbp "w=8.1x l=8.1u"]
} -returnCodes error -match glob -result {cannot read the length*}

test sqnr-ideal {the ideal loop at -6 dBFS, 1 kHz reads 100.4 dB} -constraints built -body {
    format %.1f [model_loop::sqnr $work {a1 0.25 a2 0.25 a2c2 0.125}]
} -result 100.4

test sqnr-slip {halved inner feedback makes the loop unstable} -constraints built -body {
    expr {[model_loop::sqnr $work {a1 0.25 a2 0.3125 a2c2 0.0625}] < 20}
} -result 1

test sqnr-doubled {doubled inner feedback moves the figure by more than 2 dB} -constraints built -body {
    expr {abs([model_loop::sqnr $work {a1 0.25 a2 0.25 a2c2 0.25}] - 100.4) > 2}
} -result 1

test sqnr-missing {a missing coefficient fails} -body {
    model_loop::sqnr $work {a1 0.25 a2 0.25}
} -returnCodes error -result {model_loop: no coefficient a2c2}

test sqnr-garbled {a coefficient that is not a positive number fails} -body {
    model_loop::sqnr $work {a1 0.25 a2 x a2c2 0.125}
} -returnCodes error -result {model_loop: coefficient a2 is 'x'}

file delete -force $work
cleanupTests
