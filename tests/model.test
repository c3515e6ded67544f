package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop.tcl]
source [file join $root scripts model.tcl]

# a folder of its own under /tmp, so that an interrupted run leaves nothing in the tree
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mahsigma_model_[pid]]
testConstraint built [expr {![catch {model::build $work} message]}]
if {![testConstraint built]} {
    puts "model::build failed: $message"
}

set half 480e-9

proc run_model {changes stimulus} {
    global work
    return [model::run $work [dict merge [model::ideal] $changes] $stimulus]
}

proc largest_difference {first second} {
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# the loop equations of scripts/loop.tcl with an input that changes every clock
proc ideal_run {inputs} {
    set x1 0.0
    set x2 0.0
    set bits {}
    set states1 {}
    set states2 {}
    foreach input $inputs {
        set v [expr {$x2 >= 0.0 ? 1 : -1}]
        lappend bits $v
        set next1 [expr {$x1 + 0.25 * ($input - $v)}]
        set x2 [expr {$x2 + 0.25 * $x1 - 0.125 * $v}]
        set x1 $next1
        lappend states1 $x1
        lappend states2 $x2
    }
    return [dict create bits $bits x1 $states1 x2 $states2]
}

# the first state driven by a recorded bit stream, with pole and step gain
proc first_state {input bits pole scale} {
    set x1 0.0
    set states {}
    foreach v $bits {
        set x1 [expr {$pole * $x1 + $scale * 0.25 * ($input - $v)}]
        lappend states $x1
    }
    return $states
}

proc pole {gain ratio} {
    return [expr {(1.0 + 1.0 / $gain) / (1.0 + (1.0 + $ratio) / $gain)}]
}

proc step_gain {gain ratio} {
    return [expr {1.0 / (1.0 + (1.0 + $ratio) / $gain)}]
}

# ideal model against the loop equations
test ideal-dc {ideal bits equal loop::run's and the states agree at five DC inputs} -constraints built -body {
    set result {}
    foreach input {-0.7 -0.35 0 0.31 0.7} {
        set run [run_model {} [dict create dc $input clocks 256]]
        set loop [loop::run $input 256]
        lappend result [expr {[dict get $run bits] eq [dict get $loop bits]
            && [largest_difference [dict get $run x1] [dict get $loop x1]] < 1e-9
            && [largest_difference [dict get $run x2] [dict get $loop x2]] < 1e-9}]
    }
    set result
} -result {1 1 1 1 1}

test ideal-reference {the varying-input reference equals loop::run at a constant input} -body {
    set loop [loop::run 0.31 256]
    expr {[ideal_run [lrepeat 256 0.31]] eq $loop}
} -result 1

test ideal-sine {ideal bits and states follow the loop equations for a 0.5 V tone} -constraints built -body {
    set inputs {}
    for {set n 0} {$n < 400} {incr n} {
        lappend inputs [expr {0.5 * sin(6.283185307179586 * 10e3 * $n / 1e6)}]
    }
    set run [run_model {} {amplitude 0.5 frequency 10e3 fs 1e6 clocks 400}]
    set reference [ideal_run $inputs]
    list [expr {[dict get $run bits] eq [dict get $reference bits]}] \
        [expr {[largest_difference [dict get $run x1] [dict get $reference x1]] < 1e-9}] \
        [expr {[largest_difference [dict get $run x2] [dict get $reference x2]] < 1e-9}] \
        [expr {[dict get $run bits] ne [dict get [loop::run 0 400] bits]}]
} -result {1 1 1 1}

test ideal-peaks {the peaks of an ideal run are those of the loop at +0.7 FS} -constraints built -body {
    set run [run_model {} {dc 0.7 clocks 257}]
    list [format %.3f [dict get $run x1_peak]] [format %.3f [dict get $run x2_peak]]
} -result {0.775 0.356}

# finite gain
test gain-first-clock {a gain of 100 scales the first step of each integrator} -constraints built -body {
    set run [run_model {gain1 100 gain2 100} {dc 0 clocks 4}]
    set x1 [expr {-0.25 * [step_gain 100 0.25]}]
    set x2 [expr {-0.125 * [step_gain 100 0.375]}]
    list [expr {abs([lindex [dict get $run x1] 0] - $x1) < 1e-12}] \
        [expr {abs([lindex [dict get $run x2] 0] - $x2) < 1e-12}] \
        [format %.6f [lindex [dict get $run x1] 0]] [format %.6f [lindex [dict get $run x2] 0]]
} -result {1 1 -0.246914 -0.123305}

test gain-leak {a gain of 100 leaks x1 as the pole recursion over the model's own bits} -constraints built -body {
    set run [run_model {gain1 100} {dc 0.31 clocks 256}]
    set bits [dict get $run bits]
    set leaky [first_state 0.31 $bits [pole 100 0.25] [step_gain 100 0.25]]
    set ideal [first_state 0.31 $bits 1.0 1.0]
    set shift [expr {[lindex [dict get $run x1] end] - [lindex $ideal end]}]
    list [expr {[largest_difference [dict get $run x1] $leaky] < 1e-12}] \
        [expr {abs($shift - ([lindex $leaky end] - [lindex $ideal end])) < 1e-12}] \
        [expr {abs($shift) > 1e-4}]
} -result {1 1 1}

test gain-second {a gain of 100 leaks x2 as the pole recursion over the model's bits and x1} -constraints built -body {
    set run [run_model {gain2 100} {dc 0.31 clocks 256}]
    set pole [pole 100 0.375]
    set scale [step_gain 100 0.375]
    set x1 0.0
    set x2 0.0
    set states {}
    foreach v [dict get $run bits] next1 [dict get $run x1] {
        set x2 [expr {$pole * $x2 + $scale * (0.25 * $x1 - 0.125 * $v)}]
        set x1 $next1
        lappend states $x2
    }
    list [expr {[largest_difference [dict get $run x2] $states] < 1e-12}] \
        [expr {[largest_difference [dict get $run x1] [first_state 0.31 [dict get $run bits] 1.0 1.0]] < 1e-12}]
} -result {1 1}

test gain-tenfold {a gain of 1000 moves x1 about ten times less than a gain of 100} -constraints built -body {
    set ideal [run_model {} {dc -0.35 clocks 16}]
    set low [run_model {gain1 100} {dc -0.35 clocks 16}]
    set high [run_model {gain1 1000} {dc -0.35 clocks 16}]
    set same [expr {[dict get $low bits] eq [dict get $ideal bits] && [dict get $high bits] eq [dict get $ideal bits]}]
    set ratio [expr {[largest_difference [dict get $low x1] [dict get $ideal x1]]
        / [largest_difference [dict get $high x1] [dict get $ideal x1]]}]
    list $same [expr {$ratio > 9.0 && $ratio < 11.0}]
} -result {1 1}

# settling in the half-phase, from a full-scale step (u - v = -2 V, 0.5 V of x1)
test slew-limited {a slew of 0.5 V/us leaves E0 - SR T of the step} -constraints built -body {
    set run [run_model {slew1 0.5e6 tau1 10e-9} {dc -1 clocks 2}]
    set expected [expr {-0.5 + (0.5 - 0.5e6 * $half)}]
    list [format %.6f [lindex [dict get $run x1] 0]] [expr {abs([lindex [dict get $run x1] 0] - $expected) < 1e-12}]
} -result {-0.240000 1}

test slew-then-settle {a slew of 2 V/us slews 190 ns and settles exponentially for the rest} -constraints built -body {
    set run [run_model {slew1 2e6 tau1 60e-9} {dc -1 clocks 2}]
    set start [expr {0.5 / 2e6 - 60e-9}]
    set residual [expr {2e6 * 60e-9 * exp(-($half - $start) / 60e-9)}]
    set x1 [lindex [dict get $run x1] 0]
    list [expr {abs($x1 - (-0.5 + $residual)) < 1e-12}] [format %.3e [expr {$x1 + 0.5}]]
} -result {1 9.552e-04}

test settle-three-tau {tau = T/3 leaves exp(-3) of the step in either direction} -constraints built -body {
    set run [run_model [dict create tau1 [expr {$half / 3}]] {dc 0 clocks 2}]
    lassign [dict get $run x1] first second
    list [expr {abs($first - (-0.25 * (1 - exp(-3)))) < 1e-12}] [expr {abs($second) < 1e-12}]
} -result {1 1}

test settle-kick {a kick of half the step leaves 1.5 times the residual} -constraints built -body {
    set run [run_model [dict create tau1 [expr {$half / 3}] kick1 0.5] {dc -1 clocks 2}]
    expr {abs([lindex [dict get $run x1] 0] - (-0.5 + 0.75 * exp(-3))) < 1e-12}
} -result 1

test settle-half-phase {the residual follows the half-phase} -constraints built -body {
    set run [run_model {tau1 80e-9 half_phase 240e-9} {dc -1 clocks 2}]
    expr {abs([lindex [dict get $run x1] 0] - (-0.5 + 0.5 * exp(-3))) < 1e-12}
} -result 1

test settle-second {tau2 and slew2 act on the second integrator only} -constraints built -body {
    set settled [run_model [dict create tau2 [expr {$half / 3}]] {dc -1 clocks 2}]
    set slewed [run_model {slew2 0.1e6 tau2 10e-9} {dc -1 clocks 2}]
    list [expr {abs([lindex [dict get $settled x2] 0] - (-0.125 * (1 - exp(-3)))) < 1e-12}] \
        [format %.6f [lindex [dict get $slewed x2] 0]] [lindex [dict get $slewed x1] 0]
} -result {1 -0.048000 -0.5}

# swing
test clip-holds {the states stay within swing1 and swing2 and reach them on either side} -constraints built -body {
    set high [run_model {swing1 0.5 swing2 0.15} {dc 0.7 clocks 256}]
    set low [run_model {swing1 0.5 swing2 0.15} {dc -0.7 clocks 256}]
    set result {}
    foreach value [list [tcl::mathfunc::max {*}[dict get $high x1]] [tcl::mathfunc::max {*}[dict get $high x2]] \
            [tcl::mathfunc::min {*}[dict get $low x1]] [tcl::mathfunc::min {*}[dict get $low x2]] \
            [dict get $low x1_peak] [dict get $low x2_peak]] {
        lappend result [format %.6f $value]
    }
    set result
} -result {0.500000 0.150000 -0.500000 -0.150000 0.500000 0.150000}

# noise, from the step each clock less its ideal value
test noise-rms {noise1 and noise2 reach the steps of x1 and x2 at their rms} -constraints built -body {
    set run [run_model {noise1 1e-3 noise2 2e-3 seed 7} {dc 0.31 clocks 4096}]
    set x1 0.0
    set x2 0.0
    set sum1 0.0
    set sum2 0.0
    foreach v [dict get $run bits] next1 [dict get $run x1] next2 [dict get $run x2] {
        set error1 [expr {($next1 - $x1 - 0.25 * (0.31 - $v)) / 0.25}]
        set error2 [expr {($next2 - $x2 - 0.25 * $x1 + 0.125 * $v) / 0.25}]
        set sum1 [expr {$sum1 + $error1 * $error1}]
        set sum2 [expr {$sum2 + $error2 * $error2}]
        set x1 $next1
        set x2 $next2
    }
    set rms1 [expr {sqrt($sum1 / 4096)}]
    set rms2 [expr {sqrt($sum2 / 4096)}]
    list [expr {abs($rms1 / 1e-3 - 1) < 0.1}] [expr {abs($rms2 / 2e-3 - 1) < 0.1}]
} -result {1 1}

test noise-seed {the same seed repeats its bits and another seed does not} -constraints built -body {
    set first [run_model {noise1 1e-2 seed 3} {dc 0.31 clocks 1024}]
    set again [run_model {noise1 1e-2 seed 3} {dc 0.31 clocks 1024}]
    set other [run_model {noise1 1e-2 seed 4} {dc 0.31 clocks 1024}]
    list [expr {$first eq $again}] [expr {[dict get $first bits] ne [dict get $other bits]}]
} -result {1 1}

test bits-only {a run without states gives the same bits and peaks} -constraints built -body {
    set parameters [dict merge [model::ideal] {gain1 300 tau1 100e-9 slew1 4e6 noise1 1e-3 seed 5}]
    set stimulus {dc 0.1 amplitude 0.5 frequency 1000.0 fs 1e6 clocks 2048}
    set full [model::run $work $parameters $stimulus]
    set bits [model::run $work $parameters $stimulus 0]
    list [expr {[dict get $full bits] eq [dict get $bits bits]}] \
        [expr {[dict get $full x1_peak] == [dict get $bits x1_peak]}] \
        [expr {[dict get $full x2_peak] == [dict get $bits x2_peak]}] [lsort [dict keys $bits]]
} -result {1 1 1 {bits x1_peak x2_peak}}

# comparator; the decision of clock n is taken on x2 after clock n - 1
proc decisions {run} {
    set previous 0.0
    set pairs {}
    foreach v [dict get $run bits] x2 [dict get $run x2] {
        lappend pairs $previous $v
        set previous $x2
    }
    return $pairs
}

test offset-positive {a +50 mV offset decides 0 for x2 between 0 and 50 mV} -constraints built -body {
    set run [run_model {offset 0.05} {dc 0.31 clocks 512}]
    set wrong 0
    set between 0
    foreach {x2 v} [decisions $run] {
        if {($x2 >= 0.05) != ($v == 1)} {
            incr wrong
        }
        if {$x2 >= 0.0 && $x2 < 0.05} {
            incr between
        }
    }
    list $wrong [expr {$between > 10}]
} -result {0 1}

test offset-negative {a -50 mV offset decides 1 for x2 between -50 mV and 0} -constraints built -body {
    set run [run_model {offset -0.05} {dc 0.31 clocks 512}]
    set wrong 0
    set between 0
    foreach {x2 v} [decisions $run] {
        if {($x2 >= -0.05) != ($v == 1)} {
            incr wrong
        }
        if {$x2 >= -0.05 && $x2 < 0.0} {
            incr between
        }
    }
    list $wrong [expr {$between > 10}]
} -result {0 1}

test hysteresis-band {a 100 mV band keeps the last decision inside it} -constraints built -body {
    set run [run_model {hysteresis 0.1} {dc 0.31 clocks 512}]
    set wrong 0
    set inside 0
    set last 1
    foreach {x2 v} [decisions $run] {
        if {$x2 >= 0.05} {
            set expected 1
        } elseif {$x2 < -0.05} {
            set expected -1
        } else {
            set expected $last
            incr inside
        }
        if {$v != $expected} {
            incr wrong
        }
        set last $v
    }
    list $wrong [expr {$inside > 10}]
} -result {0 1}

# failures
test step-input {a step from +0.7 to -0.7 at clock 512 moves the bits with it, and not before} -constraints built -body {
    set run [run_model {} [dict create dc 0.7 amplitude 0 frequency 0 fs 1e6 clocks 1024 step_clock 512 step_dc -0.7]]
    set bits [dict get $run bits]
    set before [expr {([tcl::mathop::+ {*}[lrange $bits 256 511]]) / 256.0}]
    set after [expr {([tcl::mathop::+ {*}[lrange $bits 768 1023]]) / 256.0}]
    list [expr {abs($before - 0.7) < 0.02}] [expr {abs($after + 0.7) < 0.02}]
} -result {1 1}

test missing-params {a missing parameter file fails} -constraints built -body {
    model::simulate $work [file join $work no_such.params] [file join $work no_such.bits] 10
} -returnCodes error -match glob -result {*vvp failed*no_such.params cannot be read*}

test garbled-params {a line that is not a name and a number fails} -constraints built -setup {
    set path [file join $work garbled.params]
    set chan [open $path w]
    puts $chan "clocks 10\ngain1 1.0e3x"
    close $chan
} -body {
    model::simulate $work $path [file join $work garbled.bits] 10
} -returnCodes error -match glob -result {*vvp failed (CHILDSTATUS)*line 2 is not a name and a number*}

test unknown-parameter {an unknown parameter name fails} -constraints built -body {
    run_model {gain3 100} {clocks 10}
} -returnCodes error -match glob -result {*unknown parameter gain3*}

test short-bits {a bits file with fewer clocks than expected fails} -constraints built -setup {
    set path [file join $work short.params]
    set chan [open $path w]
    puts $chan "clocks 10"
    close $chan
} -body {
    model::simulate $work $path [file join $work short.bits] 12
} -returnCodes error -match glob -result {*holds 10 lines, expected 12*}

test long-bits {a bits file with more clocks than expected fails} -constraints built -setup {
    set path [file join $work long.params]
    set chan [open $path w]
    puts $chan "clocks 10"
    close $chan
} -body {
    model::simulate $work $path [file join $work long.bits] 8
} -returnCodes error -match glob -result {*holds 10 lines, expected 8*}

test no-clocks {a stimulus without clocks fails} -constraints built -body {
    run_model {} {dc 0.5}
} -returnCodes error -match glob -result {*sets no clocks*}

file delete -force $work
cleanupTests
