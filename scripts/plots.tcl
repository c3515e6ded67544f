#!/usr/bin/env tclsh
# datasheet plots from a sign-off run

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/plots.tcl RUN OUTPUT"
}
lassign $argv run output
if {![file isdirectory $run]} {
    fail "run folder $run does not exist"
}

set work [file join [file dirname [file dirname [file normalize [info script]]]] build plots]
file mkdir $work $output

# input files

proc is_number {word} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word
}

proc read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "missing input $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text] \n]
    if {[llength $lines] < 2} {
        fail "$path holds no data"
    }
    return $lines
}

# rows of count numbers, with line numbers from first in the messages
proc parse_rows {path lines count first} {
    set rows {}
    set number $first
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] != $count} {
            fail "$path line $number: expected $count numbers, found \"$line\""
        }
        foreach word $words {
            if {![is_number $word]} {
                fail "$path line $number: \"$word\" is not a number"
            }
        }
        lappend rows $words
        incr number
    }
    return $rows
}

# ngspice wrdata with wr_vecnames: a line of names, then rows
proc read_wrdata {path names} {
    set lines [read_lines $path]
    set header [regexp -inline -all {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        fail "$path line 1: expected the names \"$names\", found \"[string trim [lindex $lines 0]]\""
    }
    return [parse_rows $path [lrange $lines 1 end] [llength $names] 2]
}

proc corners {folder} {
    set found [lsort -dictionary [glob -nocomplain -types d -tails -directory $folder *]]
    if {[llength $found] == 0} {
        fail "missing input: no corner folders in $folder"
    }
    return $found
}

proc write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# gnuplot

set terminals [exec gnuplot -e {set print "-"; print GPVAL_TERMINALS}]
if {"pngcairo" in $terminals} {
    set terminal {pngcairo size 640,400 noenhanced font "sans,10"}
} else {
    set terminal {png size 640,400 noenhanced}
}

proc quoted {path} {
    return "'[string map {' ''} $path]'"
}

proc render {name commands} {
    global work output terminal
    set png [file join $output $name.png]
    set script [file join $work $name.gp]
    file delete $png
    set handle [open $script w]
    puts $handle "set terminal $terminal"
    puts $handle "set output [quoted $png]"
    puts $handle [string trim $commands]
    puts $handle "unset output"
    close $handle
    if {[catch {exec -ignorestderr gnuplot $script} message]} {
        fail "gnuplot failed on $script: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png from $script"
    }
    puts "$png ([file size $png] bytes)"
}

# SNDR against input level

set folder [file join $run spec model_sndr]
set plot {}
set tones {}
foreach corner [corners $folder] {
    set path [file join $folder $corner levels.txt]
    set lines [read_lines $path]
    if {![string match "#*" [lindex $lines 0]]} {
        fail "$path line 1: expected a comment line"
    }
    set rows [parse_rows $path [lrange $lines 1 end] 4 2]

    set tone {}
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$tone eq {} || abs($frequency - 1000.0) < abs($tone - 1000.0)} {
            set tone $frequency
        }
    }
    set selected {}
    foreach row $rows {
        lassign $row frequency level sndr
        if {$frequency == $tone} {
            lappend selected [list $level $sndr]
        }
    }
    set data [file join $work sndr_levels_$corner.dat]
    write_data $data [lsort -real -index 0 $selected]
    dict set tones $corner [format %g $tone]
    lappend plot "[quoted $data] using 1:2 with linespoints pointtype 7 pointsize 0.6 title '$corner'"
}

# name the tone once when every corner has the same one
if {[llength [lsort -unique [dict values $tones]]] == 1} {
    set key "set key title 'tone at [lindex [dict values $tones] 0] Hz'"
} else {
    set key "set key noautotitle"
    set plot [lmap entry $plot corner [dict keys $tones] {
        string map [list "title '$corner'" "title '$corner, [dict get $tones $corner] Hz'"] $entry
    }]
}
lappend plot "88 with lines dashtype 2 linecolor 'black' title 'limit 88 dB'"

render sndr_levels "
$key
set key outside right center Left reverse
set grid
set xlabel 'input level (dBFS)'
set ylabel 'SNDR (dB)'
set autoscale xfix
set offsets 0.3, 0.3, 2, 2
plot [join $plot ", \\\n    "]
"

# output spectrum at peak SNDR

set path [file join $run spec model_sndr tt_3v3_27c spectrum.txt]
set lines [read_lines $path]
if {![regexp {^#\s*frequency_hz\s+power_dbfs,\s*(\S+)\s+dBFS\s+at\s+(\S+)\s+Hz\s*$} [lindex $lines 0] -> level tone]
    || ![is_number $level] || ![is_number $tone]} {
    fail "$path line 1: expected \"# frequency_hz power_dbfs, LEVEL dBFS at FREQ Hz\""
}
set rows [parse_rows $path [lrange $lines 1 end] 2 2]
set selected {}
set lowest 0.0
foreach row $rows {
    lassign $row frequency power
    if {$frequency > 0} {
        lappend selected $row
        set lowest [expr {min($lowest, $power)}]
    }
}
if {[llength $selected] == 0} {
    fail "$path has no bin above 0 Hz"
}
set data [file join $work spectrum_peak.dat]
write_data $data $selected
set first [lindex $selected 0 0]

# a bin that is exactly zero would stretch the axis down to its floor value
set bottom [expr {max(-240, min(-180, 20 * floor($lowest / 20.0)))}]

render spectrum_peak "
set logscale x
set format x '%.0s%c'
set xrange \[$first:500e3\]
set yrange \[$bottom:0\]
set grid
set xlabel 'frequency (Hz)'
set ylabel 'power (dBFS)'
set key top left box opaque
set arrow from 1953.125, graph 0 to 1953.125, graph 1 nohead dashtype 2 linecolor 'black'
set label 'band edge 1953.125 Hz' at 1953.125 * 1.15, graph 0.06
plot [quoted $data] using 1:2 with lines linewidth 1 title '$level dBFS at $tone Hz'
"

# first integrator step

# time where column rises (or falls) through threshold, first after start
proc crossing {rows column threshold start rising} {
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$time > $start && $previous ne {}} {
            lassign $previous before was
            if {$rising ? ($was < $threshold && $value >= $threshold) : ($was > $threshold && $value <= $threshold)} {
                return [expr {$before + ($threshold - $was) * ($time - $before) / ($value - $was)}]
            }
        }
        set previous [list $time $value]
    }
    return {}
}

# differential output at time, interpolated
proc output_at {rows time} {
    set previous {}
    foreach row $rows {
        lassign $row now plus minus
        set value [expr {$plus - $minus}]
        if {$now >= $time} {
            if {$previous eq {}} {
                return $value
            }
            lassign $previous before was
            return [expr {$was + ($value - $was) * ($time - $before) / ($now - $before)}]
        }
        set previous [list $now $value]
    }
    return {}
}

set folder [file join $run spec int1_step]
set steps {}
set errors {}
foreach corner [corners $folder] {
    set path [file join $folder $corner int1_step.txt]
    set rows [read_wrdata $path {time v(x1p) v(x1n) v(p2)}]

    set low {}
    set high {}
    foreach row $rows {
        if {[lindex $row 0] > 8.9e-6} {
            set clock [lindex $row 3]
            if {$low eq {} || $clock < $low} { set low $clock }
            if {$high eq {} || $clock > $high} { set high $clock }
        }
    }
    if {$high eq {} || $high <= $low} {
        fail "$path: v(p2) does not switch after 8.9 us"
    }
    set threshold [expr {($low + $high) / 2.0}]
    set rise [crossing $rows 3 $threshold 8.9e-6 1]
    if {$rise eq {}} {
        fail "$path: v(p2) does not rise after 8.9 us"
    }
    set fall [crossing $rows 3 $threshold [expr {max($rise, 9.1e-6)}] 0]
    if {$fall eq {}} {
        fail "$path: v(p2) does not fall after 9.1 us"
    }
    set final [output_at $rows [expr {$fall - 20e-9}]]

    set selected {}
    foreach row $rows {
        lassign $row time plus minus
        set offset [expr {($time - $rise) * 1e9}]
        if {$offset >= -20 && $offset <= 480} {
            set value [expr {$plus - $minus}]
            lappend selected [list $offset $value [expr {abs($value - $final)}]]
        }
    }
    if {[llength $selected] < 2} {
        fail "$path: too few samples from 20 ns before to 480 ns after the phi2 rise"
    }
    set data [file join $work int1_step_$corner.dat]
    write_data $data $selected
    lappend steps "[quoted $data] using 1:2 with lines title '$corner'"
    lappend errors "[quoted $data] using 1:3 with lines notitle"
}
lappend errors "5e-5 with lines dashtype 2 linecolor 'black' title '50 uV'"

render int1_step "
set multiplot layout 2,1 margins 0.13, 0.97, 0.12, 0.97 spacing 0, 0.04
set xrange \[-20:480\]
set grid
set format x ''
set ylabel 'v(x1p) - v(x1n) (V)'
set key bottom right box opaque
plot [join $steps ", \\\n    "]
set format x '%g'
set xlabel 'time from phi2 rise (ns)'
set logscale y
set yrange \[1e-6:1\]
set format y '%.0s%c'
set ylabel '|vout - vout_final| (V)'
set key top right box opaque
plot [join $errors ", \\\n    "]
unset multiplot
"

# OTA1 loop gain

set folder [file join $run spec ota1_loop tt_3v3_27c]
set magnitudes {}
set phases {}
foreach phase {phi1 phi2} {
    set path [file join $folder loop_$phase.txt]
    set rows [read_wrdata $path {frequency tmag tphase}]
    set selected {}
    foreach row $rows {
        lassign $row frequency magnitude angle
        if {$frequency <= 0 || $magnitude <= 0} {
            fail "$path: frequency and tmag must be positive, found \"$row\""
        }
        lappend selected [list $frequency [expr {20 * log10($magnitude)}] $angle]
    }
    set data [file join $work ota1_loop_$phase.dat]
    write_data $data $selected
    lappend magnitudes "[quoted $data] using 1:2 with lines title '$phase'"
    lappend phases "[quoted $data] using 1:3 with lines notitle"
}

render ota1_loop "
set multiplot layout 2,1 margins 0.13, 0.97, 0.12, 0.97 spacing 0, 0.04
set logscale x
set format x ''
set grid
set ylabel 'loop gain (dB)'
set key top right box opaque
set autoscale xfix
set xzeroaxis linetype -1 dashtype 2
plot [join $magnitudes ", \\\n    "]
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
set ytics 90
unset key
plot [join $phases ", \\\n    "]
unset multiplot
"
