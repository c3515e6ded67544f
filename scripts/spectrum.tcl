# windowed spectrum and SNDR of a bitstream, full scale +-1 V

package require math::fourier

namespace eval spectrum {
    # bins each side of the tone bin that count as signal
    variable lobe 3
    # bins from 0 up that the window fills with the record's mean
    variable dc_bins 2
    # fewest band bins that a record must give
    variable least_band 16
    # Hann weights and twiddle factors, by record length
    variable windows {}
    variable twiddles {}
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

# periodic Hann weights of a record of count samples, and the sum of their squares
proc spectrum::window {count} {
    variable windows
    if {![dict exists $windows $count]} {
        set weights {}
        set step [expr {2.0 * acos(-1.0) / $count}]
        set energy 0.0
        for {set index 0} {$index < $count} {incr index} {
            set weight [expr {0.5 - 0.5 * cos($step * $index)}]
            lappend weights $weight
            set energy [expr {$energy + $weight * $weight}]
        }
        dict set windows $count [list $weights $energy]
    }
    return [dict get $windows $count]
}

# exp(-2 pi i m / count) for m from 0 to count - 1, as a flat list of re and im
proc spectrum::twiddle {count} {
    variable twiddles
    if {![dict exists $twiddles $count]} {
        set roots {}
        set step [expr {-2.0 * acos(-1.0) / $count}]
        for {set index 0} {$index < $count} {incr index} {
            lappend roots [expr {cos($step * $index)}] [expr {sin($step * $index)}]
        }
        dict set twiddles $count $roots
    }
    return [dict get $twiddles $count]
}

# DFT bins 0 to top of a real record x of N samples, as a flat list of re and im. The record is
# split into P phases x_r[q] = x[qP + r] of Q samples, with Q the least power of two above top
# (from 4 to N/2), and X[k] = sum over r of W^(rk) Y_r[k mod Q], with W = exp(-2 pi i / N) and Y_r the Q-point
# DFT of phase r. Two real phases go through one complex FFT, as its real and imaginary parts.
proc spectrum::transform {samples top} {
    set count [llength $samples]
    set size 4
    while {$size <= $top && $size < $count / 2} {
        set size [expr {$size * 2}]
    }
    set phases [expr {$count / $size}]

    # phases r and r + 1 in one FFT Z, then Y_r = (Z[k] + Z*[-k]) / 2 and Y_r+1 = (Z[k] - Z*[-k]) / 2i
    set spectra {}
    for {set phase 0} {$phase < $phases} {incr phase 2} {
        set pair {}
        for {set index $phase} {$index < $count} {incr index $phases} {
            lappend pair [list [lindex $samples $index] [lindex $samples [expr {$index + 1}]]]
        }
        set even {}
        set odd {}
        set bins [math::fourier::dft $pair]
        for {set bin 0} {$bin < $size} {incr bin} {
            lassign [lindex $bins $bin] re im
            lassign [lindex $bins [expr {($size - $bin) % $size}]] mirror_re mirror_im
            lappend even [expr {0.5 * ($re + $mirror_re)}] [expr {0.5 * ($im - $mirror_im)}]
            lappend odd [expr {0.5 * ($im + $mirror_im)}] [expr {0.5 * ($mirror_re - $re)}]
        }
        lappend spectra $even $odd
    }

    # the phases together, each turned by W^(rk)
    set roots [twiddle $count]
    set result {}
    for {set bin 0} {$bin <= $top} {incr bin} {
        set at [expr {2 * ($bin % $size)}]
        set sum_re 0.0
        set sum_im 0.0
        set phase 0
        foreach spectrum $spectra {
            set turn [expr {2 * (($phase * $bin) % $count)}]
            set w_re [lindex $roots $turn]
            set w_im [lindex $roots [expr {$turn + 1}]]
            set y_re [lindex $spectrum $at]
            set y_im [lindex $spectrum [expr {$at + 1}]]
            set sum_re [expr {$sum_re + $w_re * $y_re - $w_im * $y_im}]
            set sum_im [expr {$sum_im + $w_re * $y_im + $w_im * $y_re}]
            incr phase
        }
        lappend result $sum_re $sum_im
    }
    return $result
}

# one-sided power per bin, bins 0 to top (N/2 unless given), in units of a full-scale sine's
# power, so the bins of a sine of amplitude a sum to a^2 (0 dBFS at a = 1).
# Periodic Hann window: a coherent tone fills its own bin and one each side
proc spectrum::power {samples {top ""}} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "spectrum: record of $count samples, expected a power of two of at least 8"
    }
    set half [expr {$count / 2}]
    if {$top eq ""} {
        set top $half
    }
    if {![string is integer -strict $top] || $top < 0 || $top > $half} {
        error "spectrum: last bin '$top' must lie between 0 and $half"
    }

    lassign [window $count] weights energy
    set windowed [lmap weight $weights sample $samples {expr {$weight * $sample}}]

    # 4 / (N sum w^2): Parseval on the window, twice for one side, twice again
    # because a full-scale sine holds 1/2 V^2
    set scale [expr {4.0 / ($count * $energy)}]
    set bins {}
    set index 0
    foreach {re im} [transform $windowed $top] {
        set value [expr {$scale * ($re * $re + $im * $im)}]
        if {$index == 0 || $index == $half} {
            set value [expr {$value / 2}]
        }
        lappend bins $value
        incr index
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

    set top [expr {max($band_bins, $tone_bin + $lobe)}]
    set bins [spectrum::power $samples $top]
    set signal 0.0
    set noise 0.0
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
