# real-number model of the modulator, run in Icarus

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable count 0
    variable stimulus_names {dc amplitude frequency fs clocks step_clock step_dc}
}

proc model::ideal {} {
    return [dict create a1 0.25 a2 0.25 a2c2 0.125 \
        gain1 0 gain2 0 tau1 0 tau2 0 slew1 0 slew2 0 kick1 0 kick2 0 \
        half_phase 480e-9 swing1 0 swing2 0 noise1 0 noise2 0 \
        offset 0 hysteresis 0 seed 1]
}

proc model::build {dir} {
    variable root
    if {[auto_execok iverilog] eq ""} {
        error "model: iverilog is not on PATH"
    }
    file mkdir $dir
    set sources [list [file join $root model mahsigma.sv] [file join $root model mahsigma_tb.sv]]
    set output [file join $dir model.vvp]
    file delete $output
    if {[catch {exec iverilog -g2012 -o $output {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    if {![file exists $output]} {
        error "model: iverilog wrote no $output"
    }
    return $output
}

# one run of the compiled testbench in dir; a dict of bits, x1, x2 and the peaks, or of the bits
# and the peaks alone where states is 0
proc model::run {dir params stimulus {states 1}} {
    variable count
    variable stimulus_names
    if {![dict exists $stimulus clocks]} {
        error "model: the stimulus sets no clocks"
    }
    foreach name [dict keys $stimulus] {
        if {$name ni $stimulus_names} {
            error "model: unknown stimulus key $name (expected one of $stimulus_names)"
        }
    }

    # the process id keeps runs of several shells in one folder apart
    set name "run[pid]_[incr count]"
    set path [file join $dir $name.params]
    set chan [open $path w]
    dict for {key value} $params {
        puts $chan "$key $value"
    }
    dict for {key value} $stimulus {
        puts $chan "$key $value"
    }
    close $chan

    return [model::simulate $dir $path [file join $dir $name.bits] [dict get $stimulus clocks] $states]
}

# vvp on a parameter file already written; the bits file must hold every clock
proc model::simulate {dir path bits clocks {states 1}} {
    set program [file join $dir model.vvp]
    if {![file exists $program]} {
        error "model: $program is not built"
    }
    if {![string is integer -strict $clocks] || $clocks <= 0} {
        error "model: clocks must be a positive integer, not '$clocks'"
    }
    file delete $bits

    set arguments [list +params=$path +bits=$bits]
    if {!$states} {
        lappend arguments +bits_only
    }
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 0]
        error "model: vvp failed ($status) on $path: [string trim $message]"
    }
    if {[string match "*FATAL*" $message] || [string match "*ERROR*" $message]} {
        error "model: vvp reported an error on $path: [string trim $message]"
    }
    if {![file readable $bits]} {
        error "model: vvp wrote no $bits"
    }

    set chan [open $bits]
    set text [string trimright [read $chan] "\n"]
    close $chan
    set lines [split $text "\n"]
    if {[llength $lines] != $clocks || $text eq ""} {
        error "model: $bits holds [expr {$text eq "" ? 0 : [llength $lines]}] lines, expected $clocks"
    }
    if {$states} {
        set number {-?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?}
        set form "\\d+ -?1 $number $number"
        set fields "n v x1 x2"
    } else {
        set form {\d+ -?1}
        set fields "n v"
    }
    if {[regexp -line -- "^(?!$form\$).*\$" $text bad]} {
        error "model: $bits line [expr {[lsearch -exact $lines $bad] + 1}] is not '$fields': '$bad'"
    }
    if {![regexp {mahsigma_tb: (\d+) clocks, x1_peak (\S+), x2_peak (\S+)} $message -> done peak1 peak2]
        || $done != $clocks} {
        error "model: vvp did not report a complete run of $clocks clocks on $path: [string trim $message]"
    }

    set result_bits {}
    set states1 {}
    set states2 {}
    set expected 0
    if {$states} {
        foreach {n v x1 x2} $text {
            if {$n != $expected} {
                error "model: $bits line [expr {$expected + 1}] holds clock $n"
            }
            lappend result_bits $v
            lappend states1 $x1
            lappend states2 $x2
            incr expected
        }
    } else {
        foreach {n v} $text {
            if {$n != $expected} {
                error "model: $bits line [expr {$expected + 1}] holds clock $n"
            }
            lappend result_bits $v
            incr expected
        }
    }
    file delete $bits

    set result [dict create bits $result_bits x1_peak $peak1 x2_peak $peak2]
    if {$states} {
        dict set result x1 $states1
        dict set result x2 $states2
    }
    return $result
}
