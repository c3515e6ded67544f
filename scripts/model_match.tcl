#!/usr/bin/env tclsh
# model_match as a command bench: the transistor modulator at five DC inputs, side by side,
# against the model with the parameters of the same corner

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]
source [file join $here model.tcl]
source [file join $here bitstream.tcl]

set bench model_match
blocks::environment $bench

set inputs {-0.7 -0.35 0.0 0.35 0.7}
set clocks 256

proc tag {input} {
    if {$input == 0} {
        return 0
    }
    return [format "%s%03d" [expr {$input < 0 ? "m" : "p"}] [expr {round(abs($input) * 100)}]]
}

# transistor runs, one ngspice thread each, all started at once
set started {}
foreach input $inputs {
    set folder [file join $env(SIGNOFF_DIR) mod_dc_[tag $input]]
    file mkdir $folder
    set deck [file join $folder mod_dc.sp]
    blocks::write_deck bench/mod_dc.sp $deck
    set handle [open $deck]
    set text [read $handle]
    close $handle
    if {[regsub -line {^\.param vin=\S+$} $text ".param vin=$input" text] != 1} {
        blocks::fail $bench "bench/mod_dc.sp has no single '.param vin' line"
    }
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    file delete [file join $folder status]
    exec sh -c {cd "$1" && ngspice -b mod_dc.sp > mod_dc.log 2>&1; echo $? > status} sh $folder &
    lappend started $folder
}

# model parameters while the transistor runs go on
if {[catch {blocks::parameters} parameters]} {
    blocks::fail $bench $parameters
}
blocks::print $parameters
set model_folder [file join $env(SIGNOFF_DIR) model]
file mkdir $model_folder
if {[catch {model::build $model_folder} message]} {
    blocks::fail $bench $message
}

# the transistor bits count from the first decision after reset falls, one clock after
# the loop's own first decision from reset
set model_density {}
foreach input $inputs {
    set stimulus [dict create dc $input amplitude 0.0 frequency 0.0 fs 1e6 clocks [expr {$clocks + 1}]]
    if {[catch {
        set run [model::run $model_folder $parameters $stimulus]
        set density [bitstream::density [lrange [dict get $run bits] 1 end] $input]
    } message]} {
        blocks::fail $bench "model at $input: $message"
    }
    dict set model_density $input [dict get $density weighted]
}

# wait for every transistor run; the time-out is the bench's own
foreach folder $started {
    while {![file exists [file join $folder status]]} {
        after 5000
    }
}

set worst -1.0
set failed 0
set records {}
foreach input $inputs folder $started {
    set handle [open [file join $folder status]]
    set status [string trim [read $handle]]
    close $handle
    set log [file join $folder mod_dc.log]
    if {$status ne "0"} {
        set message "exit status $status (see $log)"
    }
    if {$status ne "0" || [catch {blocks::log $log} message]} {
        puts stderr "$bench: transistor run at $input stopped: $message"
        incr failed
        continue
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VIN) $input
    if {[catch {exec tclsh [file join $here mod_dc.tcl] 2>@1} reduced]} {
        puts stderr "$bench: reduction at $input failed: $reduced"
        incr failed
        continue
    }

    # every figure of the record, under the input's tag
    set figures {}
    foreach line [split $reduced \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            puts stderr "$bench: reduction at $input printed '$line'"
            incr failed
            continue
        }
        dict set figures $name $value
        puts "${name}_[tag $input] = $value"
    }
    if {![dict exists $figures density_weighted]} {
        puts stderr "$bench: no density_weighted at $input"
        incr failed
        continue
    }
    dict set records $input $figures

    set transistor [dict get $figures density_weighted]
    set model [dict get $model_density $input]
    set difference [expr {100 * abs($model - $transistor)}]
    puts [format "density_model_%s = %.5f" [tag $input] $model]
    puts [format "density_diff_%s_pct = %.4f" [tag $input] $difference]
    set worst [expr {max($worst, $difference)}]
}

if {$failed > 0} {
    blocks::fail $bench "$failed of [llength $inputs] transistor runs gave no figures"
}

# the rows of the whole modulator take the worst record
foreach {name sense} {
    density_error_pct max
    int1_peak_v max
    int2_peak_v max
    wave_headroom_v min
    int1_side_swing_v max
    polarity_swapped max
} {
    if {[catch {bitstream::worst $records $name $sense} found]} {
        blocks::fail $bench $found
    }
    lassign $found record value
    puts "$name = $value"
    puts "${name}_input = $record"
}
puts [format "density_diff_pct = %.4f" $worst]
