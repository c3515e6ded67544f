#!/usr/bin/env tclsh
# model_sndr as a command bench: block benches at the corner give the model its parameters,
# then tones from -8 to -1 dBFS at three frequencies in band give the peak SNDR

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]
source [file join $here model.tcl]
source [file join $here spectrum.tcl]

set bench model_sndr
blocks::environment $bench

set fs 1e6
set band [expr {$fs / 512}]
set clocks 65536
set levels {-8 -7 -6 -5 -4 -3 -2 -1}
set targets {300 1000 1800}

if {[catch {blocks::parameters} parameters]} {
    blocks::fail $bench $parameters
}
blocks::print $parameters

# kept for the long records outside the sign-off run
set handle [open [file join $env(SIGNOFF_DIR) parameters.txt] w]
puts $handle $parameters
close $handle

set folder [file join $env(SIGNOFF_DIR) model]
file mkdir $folder
if {[catch {model::build $folder} message]} {
    blocks::fail $bench $message
}

# tones on exact bins; each run has a seed of its own
set results {}
set seed 1
set table [open [file join $env(SIGNOFF_DIR) levels.txt] w]
puts $table "# frequency_hz level_dbfs sndr_db signal_dbfs"
foreach target $targets {
    set frequency [spectrum::coherent $fs $clocks $target]
    foreach level $levels {
        set stimulus [dict create dc 0.0 amplitude [expr {10 ** ($level / 20.0)}] \
                          frequency $frequency fs $fs clocks $clocks]
        dict set parameters seed $seed
        incr seed
        if {[catch {
            set run [model::run $folder $parameters $stimulus 0]
            set result [spectrum::sndr [dict get $run bits] $fs $band $frequency]
        } message]} {
            blocks::fail $bench "model at $level dBFS, $frequency Hz: $message"
        }
        dict set result level $level
        dict set result frequency $frequency
        dict set result x1_peak [dict get $run x1_peak]
        dict set result x2_peak [dict get $run x2_peak]
        dict set result bits [dict get $run bits]
        lappend results $result
        puts $table [format "%.3f %d %.3f %.3f" $frequency $level [dict get $result sndr_db] [dict get $result signal_dbfs]]
    }
}
close $table

set peak [spectrum::peak $results]

# spectrum of the peak run, for the datasheet
set power [spectrum::power [dict get $peak bits]]
set handle [open [file join $env(SIGNOFF_DIR) spectrum.txt] w]
puts $handle "# frequency_hz power_dbfs, [dict get $peak level] dBFS at [dict get $peak frequency] Hz"
set bin 0
foreach value [lrange $power 0 [expr {$clocks / 2}]] {
    puts $handle [format "%.3f %.3f" [expr {$bin * $fs / $clocks}] [expr {10 * log10(max($value, 1e-30))}]]
    incr bin
}
close $handle

# budget terms at the peak: the ideal loop alone, then every block term but the noise
set stimulus [dict create dc 0.0 amplitude [expr {10 ** ([dict get $peak level] / 20.0)}] \
                  frequency [dict get $peak frequency] fs $fs clocks $clocks]
foreach {name set} [list sqnr_ideal_db [model::ideal] sndr_noiseless_db [dict replace $parameters noise1 0.0]] {
    if {[catch {
        set run [model::run $folder $set $stimulus 0]
        set result [spectrum::sndr [dict get $run bits] $fs $band [dict get $peak frequency]]
    } message]} {
        blocks::fail $bench "model for $name: $message"
    }
    puts [format "%s = %.3f" $name [dict get $result sndr_db]]
}

set x1_peak 0.0
set x2_peak 0.0
foreach result $results {
    set x1_peak [expr {max($x1_peak, [dict get $result x1_peak])}]
    set x2_peak [expr {max($x2_peak, [dict get $result x2_peak])}]
}
puts [format "sndr_peak_db = %.3f" [dict get $peak sndr_db]]
puts [format "peak_level_dbfs = %d" [dict get $peak level]]
puts [format "peak_frequency_hz = %.3f" [dict get $peak frequency]]
puts [format "model_x1_peak_v = %.4f" $x1_peak]
puts [format "model_x2_peak_v = %.4f" $x2_peak]
