# windowed spectrum and SNDR of a bitstream, full scale +-1 V

package require math::fourier

namespace eval spectrum {
    # bins each side of the tone bin that count as signal
    variable lobe 3
    # bins from 0 up that the window fills with the record's mean
    variable dc_bins 2
    # fewest band bins that a record must give
    variable least_band 16
}

# a driver file of one line per clock, "n v x1 x2", n from 0 and v written
# as 1, +1 or -1 (or with .0); leading lines that start with # are comments.
# Returns the list of v
proc spectrum::read_bits {path} {
    if {![file readable $path]} {
        error "spectrum: $path cannot be read"
    }
    set chan [open $path]
    set text [read $chan]
    close $chan

    if {$text ne "" && ![string match "*\n" $text]} {
        error "spectrum: $path ends in a partial line"
    }
    set lines [split [string trimright $text] "\n"]
    set number 0
    while {[llength $lines] > 0 && [string match "#*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
        incr number
    }
    if {[llength $lines] == 0} {
        error "spectrum: $path holds no clocks"
    }

    set bits {}
    set expected 0
    set last [expr {$number + [llength $lines]}]
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            if {$number == $last && [llength $fields] < 4} {
                error "spectrum: $path ends in a partial line ([llength $fields] fields)"
            }
            error "spectrum: $path line $number has [llength $fields] fields, expected 4 (n v x1 x2)"
        }
        lassign $fields n v x1 x2
        if {![regexp {^[0-9]+$} $n]} {
            error "spectrum: $path line $number holds n = '$n', not an integer"
        }
        if {$n ne $expected} {
            error "spectrum: $path line $number holds n = $n, expected $expected"
        }
        if {$v ni {1 +1 -1 1.0 +1.0 -1.0}} {
            error "spectrum: $path line $number holds v = '$v', not +1 or -1"
        }
        foreach state [list $x1 $x2] {
            # decimal only, read by scan, because expr and string is double
            # take nan, inf, hexadecimal and leading zeros as octal
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $state]
                    || [scan $state %g value] != 1 || abs($value) == Inf} {
                error "spectrum: $path line $number holds '$state', not a real number"
            }
        }
        lappend bits [expr {[string index $v 0] eq "-" ? -1 : 1}]
        incr expected
    }
    return $bits
}

# one-sided power per bin, bins 0 to N/2, in units of a full-scale sine's power,
# so the bins of a sine of amplitude a sum to a^2 (0 dBFS at a = 1).
# Periodic Hann window: a coherent tone fills its own bin and one each side
proc spectrum::power {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "spectrum: record of $count samples, expected a power of two of at least 8"
    }

    set windowed {}
    set step [expr {2.0 * acos(-1.0) / $count}]
    set energy 0.0
    set index 0
    foreach sample $samples {
        set weight [expr {0.5 - 0.5 * cos($step * $index)}]
        lappend windowed [expr {$weight * $sample}]
        set energy [expr {$energy + $weight * $weight}]
        incr index
    }

    # 4 / (N sum w^2): Parseval on the window, twice for one side, twice again
    # because a full-scale sine holds 1/2 V^2
    set scale [expr {4.0 / ($count * $energy)}]
    set half [expr {$count / 2}]
    set bins {}
    set index 0
    foreach pair [math::fourier::dft $windowed] {
        lassign $pair re im
        set value [expr {$scale * ($re * $re + $im * $im)}]
        if {$index == 0 || $index == $half} {
            set value [expr {$value / 2}]
        }
        lappend bins $value
        if {[incr index] > $half} {
            break
        }
    }
    return $bins
}

# signal is the tone bin nearest frequency and lobe bins each side; noise and
# distortion are the other bins from dc_bins up to the last bin at or below band
proc spectrum::sndr {samples fs band frequency} {
    variable lobe
    variable dc_bins
    variable least_band

    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "spectrum: record of $count samples, expected a power of two of at least 8"
    }
    if {$band <= 0 || $band > $fs / 2.0} {
        error "spectrum: band $band Hz must lie between 0 and fs/2 = [expr {$fs / 2.0}] Hz"
    }
    set band_bins [expr {int(floor($band * $count / double($fs) + 1e-9))}]
    if {$band_bins < $least_band} {
        error "spectrum: record of $count samples is too short, the band holds $band_bins bins, at least $least_band needed"
    }
    set tone_bin [expr {int(round($frequency * $count / double($fs)))}]
    if {$tone_bin > $band_bins} {
        error "spectrum: tone at $frequency Hz (bin $tone_bin) lies outside the band (bins up to $band_bins)"
    }
    if {$tone_bin - $lobe < $dc_bins} {
        error "spectrum: tone at $frequency Hz (bin $tone_bin) is too close to DC, bin [expr {$dc_bins + $lobe}] is the lowest"
    }

    set bins [spectrum::power $samples]
    set signal 0.0
    set noise 0.0
    set top [expr {max($band_bins, $tone_bin + $lobe)}]
    for {set index $dc_bins} {$index <= $top} {incr index} {
        set value [lindex $bins $index]
        if {abs($index - $tone_bin) <= $lobe} {
            set signal [expr {$signal + $value}]
        } elseif {$index <= $band_bins} {
            set noise [expr {$noise + $value}]
        }
    }

    set signal_dbfs [expr {$signal > 0 ? 10 * log10($signal) : -Inf}]
    set noise_dbfs [expr {$noise > 0 ? 10 * log10($noise) : -Inf}]
    return [dict create sndr_db [expr {$signal_dbfs - $noise_dbfs}] \
        signal_dbfs $signal_dbfs noise_dbfs $noise_dbfs \
        tone_bin $tone_bin band_bins $band_bins]
}

# the result of highest sndr_db; equal ones go to the lower level, then the
# lower frequency, so the order of the list never decides
proc spectrum::peak {results} {
    if {[llength $results] == 0} {
        error "spectrum: no results to pick the peak from"
    }
    set best {}
    foreach result $results {
        foreach key {sndr_db level frequency} {
            if {![dict exists $result $key]} {
                error "spectrum: result without $key: $result"
            }
        }
        if {$best eq ""} {
            set best $result
            continue
        }
        set sndr [dict get $result sndr_db]
        set best_sndr [dict get $best sndr_db]
        if {$sndr > $best_sndr} {
            set best $result
        } elseif {$sndr == $best_sndr} {
            set level [dict get $result level]
            set best_level [dict get $best level]
            if {$level < $best_level || ($level == $best_level && [dict get $result frequency] < [dict get $best frequency])} {
                set best $result
            }
        }
    }
    return $best
}

# nearest frequency with an odd number of cycles in count samples; odd and a
# power-of-two count share no factor, so every sample falls on its own phase
proc spectrum::coherent {fs count frequency} {
    if {$frequency <= 0 || $frequency >= $fs / 2.0} {
        error "spectrum: tone at $frequency Hz must lie between 0 and fs/2 = [expr {$fs / 2.0}] Hz"
    }
    set exact [expr {$frequency * $count / double($fs)}]
    set cycles [expr {2 * int(floor($exact / 2)) + 1}]
    if {$cycles >= $count / 2.0} {
        set cycles [expr {$cycles - 2}]
    }
    return [expr {$cycles * double($fs) / $count}]
}
