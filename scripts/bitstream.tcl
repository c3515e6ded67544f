# waveform tables from ngspice wrdata, bit sampling and density

namespace eval bitstream {}

# a wrdata file written with wr_singlescale and wr_vecnames: one header line
# of vector names, then rows of numbers, time first and never falling;
# leading lines that start with # are comments. Time points closer than the
# printed precision, as ngspice takes them at breakpoints, print equal
proc bitstream::read_table {path required} {
    if {![file readable $path]} {
        error "bitstream: $path cannot be read"
    }
    set chan [open $path]
    set text [read $chan]
    close $chan

    set lines [split [string trimright $text "\n"] "\n"]
    set number 0
    while {[string match "#*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
        incr number
    }
    if {[llength $lines] < 3} {
        error "bitstream: $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $required {
        if {[lsearch -exact $names $name] < 0} {
            error "bitstream: $path has no column $name (has $names)"
        }
    }
    if {![string is double -strict [lindex $lines end end]] || ![string match "*\n" $text]} {
        error "bitstream: $path ends in a partial row"
    }

    set width [llength $names]
    set columns [lrepeat $width {}]
    set previous -Inf
    incr number
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "bitstream: $path line $number has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "bitstream: $path line $number holds '$field', not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "bitstream: $path line $number goes back in time"
        }
        set previous $time
        for {set column 0} {$column < $width} {incr column} {
            lset columns $column end+1 [lindex $fields $column]
        }
    }

    set table {}
    foreach name $names values $columns {
        dict set table $name $values
    }
    return $table
}

# linear interpolation at time t; outside the table is an error
proc bitstream::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "bitstream: time $t lies outside [lindex $times 0] to [lindex $times $last]"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# times where values cross level, rising or falling
proc bitstream::crossings {times values level direction} {
    set found {}
    set previous [lindex $values 0]
    set previous_time [lindex $times 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous < $level && $v >= $level}]
        set down [expr {$previous > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / ($v - $previous)}]
        }
        set previous $v
        set previous_time $t
    }
    return $found
}

# clock rises after the fall of reset, count of them, or an error
proc bitstream::clock_rises {table clock reset vdd count} {
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]
    set release [bitstream::crossings $times [dict get $table $reset] $half fall]
    if {[llength $release] != 1} {
        error "bitstream: reset falls [llength $release] times, expected once"
    }
    set rises {}
    foreach t [bitstream::crossings $times [dict get $table $clock] $half rise] {
        if {$t > [lindex $release 0]} {
            lappend rises $t
        }
    }
    if {[llength $rises] < $count} {
        error "bitstream: [llength $rises] clocks after reset, expected $count"
    }
    return [lrange $rises 0 [expr {$count - 1}]]
}

# dout sampled at a fixed delay after each decision, as +1 and -1;
# a sample between 10 % and 90 % of the supply is undecided and an error
proc bitstream::bits {table signal rises delay vdd} {
    set times [dict get $table time]
    set values [dict get $table $signal]
    set bits {}
    foreach rise $rises {
        set level [expr {[bitstream::value_at $times $values [expr {$rise + $delay}]] / $vdd}]
        if {$level >= 0.9} {
            lappend bits 1
        } elseif {$level <= 0.1} {
            lappend bits -1
        } else {
            error "bitstream: $signal is undecided ([format %.2f $level] of the supply) at [expr {$rise + $delay}] s"
        }
    }
    return $bits
}

proc bitstream::mean {bits} {
    if {[llength $bits] == 0} {
        error "bitstream: no bits"
    }
    return [expr {double([tcl::mathop::+ {*}$bits]) / [llength $bits]}]
}

# triangular (sinc2) weights, the mean of a two-stage boxcar over the record
proc bitstream::weighted_mean {bits} {
    set count [llength $bits]
    if {$count < 2} {
        error "bitstream: too few bits for the weighted mean"
    }
    set sum 0.0
    set total 0.0
    for {set index 0} {$index < $count} {incr index} {
        set weight [expr {min($index + 1, $count - $index)}]
        set sum [expr {$sum + $weight * [lindex $bits $index]}]
        set total [expr {$total + $weight}]
    }
    return [expr {$sum / $total}]
}

# density against the input, both in units of full scale (1 V)
# a stream whose sign disagrees with a clear input is flagged as swapped
proc bitstream::density {bits input} {
    set plain [bitstream::mean $bits]
    set weighted [bitstream::weighted_mean $bits]
    set swapped [expr {abs($input) >= 0.1 && $weighted * $input < 0}]
    return [dict create plain $plain weighted $weighted \
        error_pct [expr {100.0 * abs($weighted - $input)}] \
        plain_error_pct [expr {100.0 * abs($plain - $input)}] \
        swapped $swapped]
}

# largest magnitude of a differential state at the given instants
proc bitstream::peak_state {table positive negative instants} {
    set times [dict get $table time]
    set peak 0.0
    foreach t $instants {
        set state [expr {[bitstream::value_at $times [dict get $table $positive] $t] - [bitstream::value_at $times [dict get $table $negative] $t]}]
        set peak [expr {max($peak, abs($state))}]
    }
    return $peak
}

# lowest and highest value of a column between two times
proc bitstream::extremes {table column start stop} {
    set low Inf
    set high -Inf
    foreach t [dict get $table time] v [dict get $table $column] {
        if {$t >= $start && $t <= $stop} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    if {$low == Inf} {
        error "bitstream: no samples of $column between $start and $stop"
    }
    return [list $low $high]
}

# largest distance of any pair's common mode from the reference column at the given instants
proc bitstream::common_mode_error {table pairs reference instants} {
    set times [dict get $table time]
    set worst 0.0
    foreach t $instants {
        set target [bitstream::value_at $times [dict get $table $reference] $t]
        foreach {positive negative} $pairs {
            set cm [expr {([bitstream::value_at $times [dict get $table $positive] $t] + [bitstream::value_at $times [dict get $table $negative] $t]) / 2}]
            set worst [expr {max($worst, abs($cm - $target))}]
        }
    }
    return $worst
}

# common mode of one pair less the reference at the given instants, the one
# farthest from zero, with its sign
proc bitstream::common_mode_worst {table positive negative reference instants} {
    if {[llength $instants] == 0} {
        error "bitstream: no instants for the common mode of $positive and $negative"
    }
    set times [dict get $table time]
    set worst 0.0
    foreach t $instants {
        set target [bitstream::value_at $times [dict get $table $reference] $t]
        set cm [expr {([bitstream::value_at $times [dict get $table $positive] $t] + [bitstream::value_at $times [dict get $table $negative] $t]) / 2 - $target}]
        if {abs($cm) > abs($worst)} {
            set worst $cm
        }
    }
    return $worst
}

# the worst of one figure over several records: figures is a dict of record to
# a dict of name to value, sense is max or min; returns the record and its value
proc bitstream::worst {figures name sense} {
    if {$sense ni {max min}} {
        error "bitstream: worst takes max or min, not $sense"
    }
    if {[dict size $figures] == 0} {
        error "bitstream: no records for $name"
    }
    set found ""
    set value ""
    dict for {record values} $figures {
        if {![dict exists $values $name]} {
            error "bitstream: record $record has no $name"
        }
        set candidate [dict get $values $name]
        if {![string is double -strict $candidate]} {
            error "bitstream: $name of record $record is '$candidate', not a number"
        }
        if {$found eq "" || ($sense eq "max" && $candidate > $value) || ($sense eq "min" && $candidate < $value)} {
            set found $record
            set value $candidate
        }
    }
    return [list $found $value]
}
