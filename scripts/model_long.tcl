#!/usr/bin/env tclsh
# records too long for the sign-off run, on the model with the parameters that model_sndr
# kept at each corner: 2^18-clock spectra, the maximum stable input and overload recovery
# usage: tclsh scripts/model_long.tcl RUN OUTPUT

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]
source [file join $here spectrum.tcl]
source [file join $here bitstream.tcl]

namespace eval records {}

# clocks after the step until both states stay within their limits for the rest of the
# record; a last excursion within guard clocks of the end leaves the figure undecided
proc records::recovery {states1 states2 step limit1 limit2 guard} {
    set length [llength $states1]
    if {$length != [llength $states2] || $length <= $step} {
        error "recovery: the records are [llength $states1] and [llength $states2] clocks, the step at $step"
    }
    set last [expr {$step - 1}]
    for {set index $step} {$index < $length} {incr index} {
        if {abs([lindex $states1 $index]) > $limit1 || abs([lindex $states2 $index]) > $limit2} {
            set last $index
        }
    }
    if {$last >= $length - $guard} {
        error "recovery: the states were still out of range [expr {$length - $last - 1}] clocks before the end"
    }
    return [expr {$last + 1 - $step}]
}

# largest input below the first that fails: density error over its bound or a state at its swing;
# each result is {input error_pct x1_peak x2_peak}
proc records::stable {results bound swing1 swing2} {
    if {[llength $results] == 0} {
        error "stable: no results"
    }
    set stable ""
    foreach result [lsort -real -index 0 $results] {
        lassign $result input error x1 x2
        if {$error > $bound || $x1 >= $swing1 || $x2 >= $swing2} {
            break
        }
        set stable $input
    }
    if {$stable eq ""} {
        error "stable: the smallest input already fails"
    }
    return $stable
}

# records run only when the file is the script, not when a test sources it
if {[info exists argv0] && [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

proc fail {message} {
    puts stderr "model_long: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/model_long.tcl RUN OUTPUT"
}
lassign $argv run output
file mkdir $output

set fs 1e6
set band [expr {$fs / 512}]
set clocks 262144
set levels {-8 -7 -6 -5 -4 -3 -2 -1}
set targets {300 1000 1800}

set corners [lsort [glob -nocomplain -directory [file join $run spec model_sndr] -type d *]]
if {[llength $corners] == 0} {
    fail "no model_sndr runs under $run"
}

set folder [file join $output model]
if {[catch {model::build $folder} message]} {
    fail $message
}

proc parameters_of {corner} {
    set path [file join $corner parameters.txt]
    if {![file readable $path]} {
        fail "$path cannot be read"
    }
    set handle [open $path]
    set parameters [string trim [read $handle]]
    close $handle
    if {[catch {dict size $parameters}] || ![dict exists $parameters a1]} {
        fail "$path holds no parameter dict"
    }
    return $parameters
}

set summary [open [file join $output summary.txt] w]

# long spectra at every corner
puts $summary "# corner frequency_hz level_dbfs sndr_db (2^18 clocks)"
foreach corner $corners {
    set name [file tail $corner]
    set parameters [parameters_of $corner]
    set results {}
    set seed 101
    foreach target $targets {
        set frequency [spectrum::coherent $fs $clocks $target]
        foreach level $levels {
            dict set parameters seed $seed
            incr seed
            set stimulus [dict create dc 0.0 amplitude [expr {10 ** ($level / 20.0)}] \
                              frequency $frequency fs $fs clocks $clocks]
            if {[catch {
                set bits [dict get [model::run $folder $parameters $stimulus 0] bits]
                set result [spectrum::sndr $bits $fs $band $frequency]
            } message]} {
                fail "$name at $level dBFS, $frequency Hz: $message"
            }
            dict set result level $level
            dict set result frequency $frequency
            lappend results $result
            puts $summary [format "%s %.3f %d %.3f" $name $frequency $level [dict get $result sndr_db]]
        }
    }
    set peak [spectrum::peak $results]
    puts [format "%s: peak SNDR %.2f dB at %d dBFS, %.1f Hz (2^18 clocks)" $name \
              [dict get $peak sndr_db] [dict get $peak level] [dict get $peak frequency]]
}

# maximum stable DC input: the density over 2^14 clocks within 0.1 % of FS, neither state at its swing
set corner [file join $run spec model_sndr tt_3v3_27c]
set parameters [parameters_of $corner]
dict set parameters seed 7
set sweep {}
puts $summary "# dc_fs density_error_pct x1_peak_v x2_peak_v (tt_3v3_27c, 2^14 clocks)"
for {set step 70} {$step <= 100} {incr step} {
    set input [expr {$step / 100.0}]
    set stimulus [dict create dc $input amplitude 0.0 frequency 0.0 fs $fs clocks 16384]
    if {[catch {model::run $folder $parameters $stimulus 0} result]} {
        fail "dc $input: $result"
    }
    set error [dict get [bitstream::density [dict get $result bits] $input] error_pct]
    set x1 [dict get $result x1_peak]
    set x2 [dict get $result x2_peak]
    puts $summary [format "%.2f %.4f %.4f %.4f" $input $error $x1 $x2]
    lappend sweep [list $input $error $x1 $x2]
}
if {[catch {records::stable $sweep 0.1 [dict get $parameters swing1] [dict get $parameters swing2]} stable]} {
    fail $stable
}
puts [format "tt_3v3_27c: largest stable DC input %.2f FS (2^14 clocks a step of 0.01 FS)" $stable]

# overload recovery: 1.2 FS for 1024 clocks, then 0.5 FS; clocks until both states stay within
# the peaks of an undisturbed 0.5 FS run with 10 % margin, because with noise the pattern of the
# same input reaches a little past its own earlier peaks later in a record
set undisturbed [model::run $folder $parameters [dict create dc 0.5 amplitude 0.0 frequency 0.0 fs $fs clocks 4096]]
set limit1 [expr {1.1 * [dict get $undisturbed x1_peak]}]
set limit2 [expr {1.1 * [dict get $undisturbed x2_peak]}]
set stimulus [dict create dc 1.2 amplitude 0.0 frequency 0.0 fs $fs clocks 4096 step_clock 1024 step_dc 0.5]
if {[catch {model::run $folder $parameters $stimulus} result]} {
    fail "overload: $result"
}
if {[catch {records::recovery [dict get $result x1] [dict get $result x2] 1024 $limit1 $limit2 512} recovery]} {
    fail $recovery
}
puts $summary "# overload 1.2 FS for 1024 clocks, then 0.5 FS: recovered after $recovery clocks (tt_3v3_27c)"
puts [format "tt_3v3_27c: recovery from 1.2 FS to 0.5 FS in %d clocks (states within %.3f V and %.3f V)" $recovery $limit1 $limit2]
close $summary
