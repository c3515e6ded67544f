# block benches run from a command bench, and the model parameters that they give

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # sampled white noise falls into the band by 1/OSR
    variable osr 256

    # cap_cmim: area and sidewall terms of the kit's cmim_core model at its nominal area value;
    # the ratios of equal units do not move with the corner's area scaling
    variable carea 1.5e-15
    variable cjsw 40e-18

    # cmp_decide decides alternating +-1 mV inputs without error, so the hysteresis is
    # taken at the largest band that this allows
    variable hysteresis 2e-3

    # block benches behind the model parameters, run once a corner for every model bench
    variable benches {ota1_dc ota1_loop int1_step ota2_loop noise}

    # poll interval while another bench runs the block benches, and how long their folder
    # may stay without an owner before the wait fails
    variable poll_ms 2000
    variable grace_ms 60000
}

proc blocks::fail {bench message} {
    puts stderr "$bench: $message"
    exit 1
}

proc blocks::environment {bench} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            fail $bench "$name is not set"
        }
    }
}

# netlist lines with the + continuations folded back
proc blocks::netlist_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [regsub -all {\n\+} $text " "] \n]
}

# body of one subcircuit, as lists of words
proc blocks::subcircuit {lines name} {
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
            }
        } elseif {[lindex $words 0] eq ".ends"} {
            return $body
        } else {
            lappend body $words
        }
    }
    error "no subcircuit $name in the netlist"
}

proc blocks::length {text} {
    if {![regexp -nocase {^([0-9.eE+-]+)(u|n|m)?$} $text -> number unit]} {
        error "cannot read the length '$text'"
    }
    set scale [dict get {"" 1e6 u 1 n 1e-3 m 1e3} [string tolower $unit]]
    return [expr {$number * $scale}]
}

# summed cap_cmim between two nets of a subcircuit, in F
proc blocks::capacitance {lines cell plus minus} {
    variable carea
    variable cjsw
    set total 0.0
    foreach words [subcircuit $lines $cell] {
        if {[lsearch -exact $words cap_cmim] != 3} continue
        set nets [lrange $words 1 2]
        if {[lsort $nets] ne [lsort [list $plus $minus]]} continue
        set width ""
        set height ""
        foreach word [lrange $words 4 end] {
            regexp {^w=(.+)$} $word -> width
            regexp {^l=(.+)$} $word -> height
        }
        if {$width eq "" || $height eq ""} {
            error "cap_cmim without w or l in $cell: $words"
        }
        set width [length $width]
        set height [length $height]
        set total [expr {$total + $carea * $width * $height + $cjsw * 2 * ($width + $height)}]
    }
    return $total
}

# both sides of a capacitor, averaged; a side may lack its units, but not both
proc blocks::pair {lines cell first second} {
    set total [expr {[capacitance $lines $cell {*}$first] + [capacitance $lines $cell {*}$second]}]
    if {$total <= 0} {
        error "no cap_cmim between [join $first /] or [join $second /] in $cell"
    }
    return [expr {$total / 2}]
}

# loop coefficients from the capacitors, both sides averaged
proc blocks::coefficients {path} {
    set lines [netlist_lines $path]
    set cs1 [pair $lines int1 {topp botp} {topn botn}]
    set cf1 [pair $lines int1 {sump x1p} {sumn x1n}]
    set cs2a [pair $lines int2_sc {tap bap} {tan ban}]
    set cs2b [pair $lines int2_sc {tap bbp} {tan bbn}]
    set cf2 [pair $lines int2_sc {inn outp} {inp outn}]
    return [dict create a1 [expr {$cs1 / $cf1}] a2 [expr {$cs2a / $cf2}] a2c2 [expr {$cs2b / $cf2}] \
                beta2 [expr {$cf2 / ($cf2 + $cs2a + $cs2b)}]]
}

# a deck of the project as a run of its own: the signoff header and cells first, and project
# includes made absolute; with inner set, the deck's xdut is int1, and its inner probes are
# renamed as the extraction names them where int1 is flat
proc blocks::write_deck {source target {inner 0} {extra {}}} {
    variable root
    set handle [open [file join $root $source]]
    set lines [split [read $handle] \n]
    close $handle

    set netlist [netlist_lines $::env(SIGNOFF_NETLIST)]
    set flat [expr {$inner && [catch {subcircuit $netlist int1_ota}] != 0}]

    set deck [list [lindex $lines 0] ".include [file normalize $::env(SIGNOFF_HEADER)]" \
                  ".include [file normalize $::env(SIGNOFF_NETLIST)]" {*}$extra]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        if {$flat} {
            regsub -all {xdut\.x1\.([a-z0-9_]+)} $line {xdut.x1_\1} line
        }
        lappend deck $line
    }
    set handle [open $target w]
    puts $handle [join $deck \n]
    close $handle
}

# the text of an ngspice log; a run that stopped is an error
proc blocks::log {log} {
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[regexp -nocase -line {^.*(simulation\(s\) aborted|simulation interrupted|unknown subckt|timestep too small|singular matrix|too few parameters|could not find).*$} $output found]} {
        error "ngspice: [string trim $found] (see $log)"
    }
    return $output
}

# figures 'name = number' of a log; a run that stopped or printed nothing is an error
proc blocks::figures {log} {
    set output [log $log]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        error "no figures in $log"
    }
    return $figures
}

# one block bench in a folder of its own under base
proc blocks::run {name base} {
    variable root
    set folder [file normalize [file join $base $name]]
    file mkdir $folder
    set log [file join $folder $name.log]
    if {$name eq "ota1_loop"} {
        # ota1_loop is itself a command bench, which writes its probe copy first
        set saved $::env(SIGNOFF_DIR)
        set ::env(SIGNOFF_DIR) $folder
        set status [catch {exec tclsh [file join $root scripts ota1_loop.tcl] > $log 2>@1} message]
        set ::env(SIGNOFF_DIR) $saved
        if {$status} {
            error "ota1_loop failed: $message (see $log)"
        }
    } else {
        set deck [file join $folder $name.sp]
        # the noise bench is defined at 105 C, as its row, and checks its phi1 term against kT there
        set extra {}
        if {$name eq "noise"} {
            set extra {".temp 105"}
        }
        write_deck bench/$name.sp $deck [expr {$name eq "int1_step"}] $extra
        # in its own folder, where the deck writes its data
        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -b $deck > $log 2>@1} message]
        cd $here
        if {$status} {
            error "ngspice failed in $name: $message (see $log)"
        }
    }
    return [figures $log]
}

# every block bench under base, as a dict of their figures
proc blocks::run_all {base} {
    variable benches
    set figures {}
    foreach name $benches {
        dict set figures $name [run $name $base]
    }
    return $figures
}

proc blocks::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# written under another name and renamed, so that a reader never sees part of it
proc blocks::put {path text} {
    set part $path.[pid].part
    set handle [open $part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $part $path
}

# what the block figures of a corner depend on: the header and netlist that signoff wrote for
# this bench, and the project's block decks and scripts. signoff names the bench in a comment
# line of the netlist, so comment lines are left out.
proc blocks::inputs {} {
    variable root
    variable benches
    set text "corner $::env(SIGNOFF_CORNER)\n"
    set files [list header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST)]
    foreach name $benches {
        lappend files $name [file join $root bench $name.sp]
    }
    lappend files ota1_loop.tcl [file join $root scripts ota1_loop.tcl] blocks.tcl [file join $root scripts blocks.tcl]
    foreach {label path} $files {
        append text "== $label\n"
        foreach line [split [read_text $path] \n] {
            if {![string match {\**} [string trimleft $line]]} {
                append text $line \n
            }
        }
    }
    return $text
}

# folder of the corner's block benches for the whole run. signoff runs a command bench in
# OUT/spec/BENCH/CORNER and empties OUT first, so OUT/blocks holds only this run's results.
# Elsewhere the bench keeps its block benches to itself.
proc blocks::shared_folder {directory corner inputs} {
    set directory [file normalize $directory]
    set spec [file dirname [file dirname $directory]]
    if {[file tail $spec] eq "spec"} {
        set base [file join [file dirname $spec] blocks]
    } else {
        set base [file join $directory blocks]
    }
    return [file join $base [format "%s_%08x" $corner [zlib crc32 $inputs]]]
}

# figures of the block benches in folder. The caller that creates the folder runs them through
# runner, which gets the folder and returns their figures, and every other caller waits for
# them. mkdir is atomic, so only one caller can create it.
proc blocks::shared {folder inputs runner} {
    file mkdir [file dirname $folder]
    if {[catch {exec mkdir -- $folder}]} {
        return [await $folder $inputs]
    }

    put [file join $folder inputs] $inputs
    put [file join $folder owner] [pid]
    if {[catch {{*}$runner $folder} figures]} {
        put [file join $folder failed] $figures
        error $figures
    }
    set lines {}
    dict for {bench values} $figures {
        dict for {name value} $values {
            lappend lines "$bench $name $value"
        }
    }
    put [file join $folder figures.txt] [join $lines \n]\n
    return [record $folder $inputs]
}

# wait for the run that owns folder; it must end in figures or in a failure
proc blocks::await {folder inputs} {
    variable poll_ms
    variable grace_ms
    set figures [file join $folder figures.txt]
    set failed [file join $folder failed]
    set waited 0
    while {1} {
        if {[file exists $figures]} {
            return [record $folder $inputs]
        }
        if {[file exists $failed]} {
            error "block benches failed in the run that owns $folder: [read_text $failed]"
        }
        set owner ""
        if {[file exists [file join $folder owner]]} {
            set owner [string trim [read_text [file join $folder owner]]]
        }
        if {[string is integer -strict $owner]} {
            # it may have ended just after the checks above
            if {![file exists /proc/$owner] && ![file exists $figures] && ![file exists $failed]} {
                error "process $owner, which owns $folder, ended without figures"
            }
        } elseif {$waited > $grace_ms} {
            error "$folder has had no owner for [expr {$waited / 1000}] s"
        }
        after $poll_ms
        incr waited $poll_ms
    }
}

# the record of folder: it must come from the same inputs and hold figures of every block bench
proc blocks::record {folder inputs} {
    variable benches
    if {[read_text [file join $folder inputs]] ne $inputs} {
        error "$folder holds block figures of other inputs than this run's"
    }
    set path [file join $folder figures.txt]
    set figures {}
    set number 0
    foreach line [split [string trimright [read_text $path] \n] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![regexp {^[-+0-9.eE]+$} [lindex $words 2]]
            || ![string is double -strict [lindex $words 2]]} {
            error "$path line $number is not 'bench name value': '$line'"
        }
        lassign $words bench name value
        if {$bench ni $benches} {
            error "$path line $number names no block bench: '$line'"
        }
        dict set figures $bench $name $value
    }
    foreach bench $benches {
        if {![dict exists $figures $bench]} {
            error "$path holds no figures of $bench"
        }
    }
    return $figures
}

proc blocks::need {figures name bench} {
    if {![dict exists $figures $name]} {
        error "$bench printed no $name"
    }
    return [dict get $figures $name]
}

# model parameters of the corner: coefficients from the capacitors of the simulated netlist,
# the rest from the block benches
proc blocks::parameters {} {
    variable osr
    variable hysteresis

    set parameters [coefficients $::env(SIGNOFF_NETLIST)]
    set beta2 [dict get $parameters beta2]
    dict unset parameters beta2

    set inputs [inputs]
    set folder [shared_folder $::env(SIGNOFF_DIR) $::env(SIGNOFF_CORNER) $inputs]
    set figures [shared $folder $inputs blocks::run_all]
    set owner [string trim [read_text [file join $folder owner]]]
    puts stderr "block benches of $::env(SIGNOFF_CORNER) [expr {$owner == [pid] ? "run in" : "read from"}] $folder"

    # first integrator: gain over the swing, loop crossover in phi2, slew of the slower side
    set dc [dict get $figures ota1_dc]
    set gain_db [need $dc gain_min_db ota1_dc]
    set swing [expr {min(abs([need $dc walk_lo_v ota1_dc]), abs([need $dc walk_hi_v ota1_dc]))}]
    set loop1 [dict get $figures ota1_loop]
    set ugf1 [expr {1e6 * [need $loop1 ugf_phi2_mhz ota1_loop]}]
    set step [dict get $figures int1_step]
    set slew_side [expr {1e6 * min([need $step slew_rise_vus int1_step], [need $step slew_fall_vus int1_step])}]
    set kick [expr {[need $step kick_v int1_step] / [need $step step_v int1_step]}]

    # second integrator: dc loop gain and crossover of the differential loop in phi2
    set loop2 [dict get $figures ota2_loop]
    set loop_db [need $loop2 t0_dm_phi2_db ota2_loop]
    set ugf2 [expr {1e6 * [need $loop2 ugf_dm_phi2_mhz ota2_loop]}]

    # input-referred noise in band at 105 C, as white noise per sample
    set noise [dict get $figures noise]
    set vn [expr {1e-6 * [need $noise vn_uvrms noise]}]

    dict set parameters gain1 [expr {10 ** ($gain_db / 20.0)}]
    dict set parameters tau1 [expr {1 / (2 * acos(-1) * $ugf1)}]
    dict set parameters slew1 [expr {2 * $slew_side}]
    dict set parameters kick1 $kick
    dict set parameters swing1 $swing
    dict set parameters noise1 [expr {$vn * sqrt($osr)}]
    dict set parameters gain2 [expr {10 ** ($loop_db / 20.0) / $beta2}]
    dict set parameters tau2 [expr {1 / (2 * acos(-1) * $ugf2)}]
    dict set parameters swing2 $swing
    dict set parameters hysteresis $hysteresis
    return $parameters
}

# the parameters as figures, in the units of the datasheet
proc blocks::print {parameters} {
    foreach {name key scale format} {
        a1 a1 1 %.5f
        a2 a2 1 %.5f
        a2c2 a2c2 1 %.5f
        model_gain1_db gain1 db %.2f
        model_tau1_ns tau1 1e9 %.3f
        model_slew1_vus slew1 1e-6 %.3f
        model_kick1 kick1 1 %.4f
        model_swing1_v swing1 1 %.4f
        model_noise1_uv noise1 1e6 %.2f
        model_gain2_db gain2 db %.2f
        model_tau2_ns tau2 1e9 %.3f
        model_swing2_v swing2 1 %.4f
        model_hysteresis_mv hysteresis 1e3 %.3f
    } {
        if {![dict exists $parameters $key]} continue
        set value [dict get $parameters $key]
        if {$scale eq "db"} {
            set value [expr {20 * log10($value)}]
        } else {
            set value [expr {$value * $scale}]
        }
        puts [format "%s = $format" $name $value]
    }
}
