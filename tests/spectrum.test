package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop.tcl]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts spectrum.tcl]

set cases [file join $root tests cases]
set fs 1e6
set band 1953.125
set pi [expr {acos(-1.0)}]

# the loop of scripts/loop.tcl driven by a sine of amplitude in FS
proc modulate {amplitude frequency count {offset 0.0}} {
    global fs pi
    set step [expr {2 * $pi * $frequency / $fs}]
    set x1 0.0
    set x2 0.0
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set input [expr {$offset + $amplitude * sin($step * $n)}]
        set v [expr {$x2 >= 0.0 ? 1 : -1}]
        lappend bits $v
        set next1 [expr {$x1 + $loop::a1 * ($input - $v)}]
        set x2 [expr {$x2 + $loop::a2 * $x1 - $loop::a2c2 * $v}]
        set x1 $next1
    }
    return $bits
}

# sum of sines, each {amplitude bin phase} with bin in cycles per record
proc tones {count list {offset 0.0}} {
    global pi
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {amplitude bin phase} $list {
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# ideal loop streams at -6 and -12 dBFS, made once. The tone has 34 cycles in
# 2^16 clocks, so the first half still holds a whole number of them
set tone [expr {34 * $fs / 65536}]
set stream_6 [modulate 0.5 $tone 65536]
set stream_12 [modulate 0.25 $tone 65536]
set loop_6 [spectrum::sndr $stream_6 $fs $band $tone]

# known SNR
test synthetic-snr {a tone with small in-band tones reads the SNR of their powers} -body {
    # in band 2, 1 and 3 mFS against 0.5 FS, so 0.25 / 14e-6. The tones at
    # bins 3 and 31 put a sixth of their power in the first and last band
    # bins. The DC offset and the tone at bin 34, whose lobe starts just
    # above the band, must add nothing
    set samples [tones 16384 {0.5 11 0.3  2e-3 3 1.1  1e-3 20 2.0  3e-3 31 0.7  0.2 34 0.0} 0.1]
    set result [spectrum::sndr $samples $fs $band [expr {11 * $fs / 16384}]]
    list [near [dict get $result sndr_db] [expr {10 * log10(0.25 / 14e-6)}] 0.05] \
        [near [dict get $result noise_dbfs] [expr {10 * log10(14e-6)}] 0.05] \
        [dict get $result tone_bin] [dict get $result band_bins]
} -result {1 1 11 32}

test synthetic-snr-scale {twice the in-band power reads 3 dB lower} -body {
    set plain [tones 16384 {0.5 11 0.3  2e-3 20 2.0}]
    set double [tones 16384 {0.5 11 0.3  2e-3 20 2.0  2e-3 27 1.0}]
    set frequency [expr {11 * $fs / 16384}]
    set step [expr {[dict get [spectrum::sndr $plain $fs $band $frequency] sndr_db] - [dict get [spectrum::sndr $double $fs $band $frequency] sndr_db]}]
    near $step [expr {10 * log10(2)}] 0.05
} -result 1

test loop-sqnr {the ideal loop reads 95 to 105 dB SQNR at -6 dBFS over 2^16 clocks} -body {
    set sqnr [dict get $loop_6 sndr_db]
    list [expr {$sqnr > 95 && $sqnr < 105}] [near [dict get $loop_6 signal_dbfs] -6.02 0.1] \
        [dict get $loop_6 tone_bin] [dict get $loop_6 band_bins]
} -result {1 1 34 128}

test loop-half-length {the first half of the stream reads the same levels on half the bins} -body {
    set half [spectrum::sndr [lrange $stream_6 0 32767] $fs $band $tone]
    list [near [dict get $half signal_dbfs] [dict get $loop_6 signal_dbfs] 0.1] \
        [near [dict get $half noise_dbfs] [dict get $loop_6 noise_dbfs] 1.5] \
        [dict get $half tone_bin] [dict get $half band_bins]
} -result {1 1 17 64}

test loop-double-level {doubling the tone from -12 dBFS reads 6.02 dB more signal} -body {
    set low [spectrum::sndr $stream_12 $fs $band $tone]
    set step [expr {[dict get $loop_6 signal_dbfs] - [dict get $low signal_dbfs]}]
    list [near $step 6.02 0.1] [expr {[dict get $loop_6 sndr_db] - [dict get $low sndr_db] > 2}]
} -result {1 1}

test loop-matches-model {the sine-driven loop equals scripts/loop.tcl at a DC input} -body {
    expr {[modulate 0.0 0.0 300 0.3] eq [dict get [loop::run 0.3 300] bits]}
} -result 1

# tone levels
test level-coherent {-3 and -20 dBFS on an exact bin read within 0.1 dB} -body {
    set frequency [expr {23 * $fs / 16384}]
    set loud [spectrum::sndr [tones 16384 [list [expr {10 ** (-3 / 20.0)}] 23 0.4]] $fs $band $frequency]
    set quiet [spectrum::sndr [tones 16384 {0.1 23 1.9}] $fs $band $frequency]
    list [near [dict get $loud signal_dbfs] -3.0 0.1] [near [dict get $quiet signal_dbfs] -20.0 0.1]
} -result {1 1}

test level-full-scale {a sine of amplitude 1 sums to 0 dBFS and fills its bin with two thirds} -body {
    set bins [spectrum::power [tones 4096 {1.0 100 0.0}]]
    list [format %.4f [expr {[lindex $bins 99] + [lindex $bins 100] + [lindex $bins 101]}]] \
        [format %.4f [lindex $bins 100]] [format %.4f [lindex $bins 99]]
} -result {1.0000 0.6667 0.1667}

test level-dc-nyquist {a DC of 0.5 and an alternating +-1 hold their power in their end bins} -body {
    # bins 0 and N/2 stand for one frequency, not two, so they carry half the weight
    set dc [spectrum::power [lrepeat 4096 0.5]]
    set alternating [spectrum::power [lrepeat 2048 1 -1]]
    list [format %.4f [lindex $dc 0]] [format %.4f [expr {[lindex $dc 0] + [lindex $dc 1]}]] \
        [format %.4f [expr {[lindex $alternating end] + [lindex $alternating end-1]}]] [llength $alternating]
} -result {0.3333 0.5000 2.0000 2049}

test level-off-bin {half a bin off, the tone bin droops 1.42 dB but the lobe still sums within 0.1 dB} -body {
    # scalloping of the Hann window takes the tone bin alone from 2/3 of
    # the tone power to 0.48 of it, while the lobe of 7 bins keeps nearly all
    set samples [tones 16384 {0.5 23.5 0.4}]
    set bins [spectrum::power $samples]
    set result [spectrum::sndr $samples $fs $band [expr {23.5 * $fs / 16384}]]
    set peak [expr {10 * log10(max([lindex $bins 23], [lindex $bins 24]) / 0.25)}]
    list [near $peak [expr {10 * log10(2 / 3.0) - 1.424}] 0.05] [near [dict get $result signal_dbfs] -6.02 0.1]
} -result {1 1}

# bins up to a last one, against the whole FFT of tcllib
proc reference_power {samples} {
    global pi
    set count [llength $samples]
    set windowed {}
    set energy 0.0
    for {set n 0} {$n < $count} {incr n} {
        set weight [expr {0.5 - 0.5 * cos(2 * $pi * $n / $count)}]
        lappend windowed [expr {$weight * [lindex $samples $n]}]
        set energy [expr {$energy + $weight * $weight}]
    }
    set bins {}
    foreach pair [lrange [math::fourier::dft $windowed] 0 [expr {$count / 2}]] {
        lassign $pair re im
        lappend bins [expr {4.0 * ($re * $re + $im * $im) / ($count * $energy)}]
    }
    lset bins 0 [expr {[lindex $bins 0] / 2}]
    lset bins end [expr {[lindex $bins end] / 2}]
    return $bins
}

proc largest_error {bins reference} {
    set worst 0.0
    set largest 0.0
    foreach value $bins expected [lrange $reference 0 [expr {[llength $bins] - 1}]] {
        set worst [expr {max($worst, abs($value - $expected))}]
        set largest [expr {max($largest, $expected)}]
    }
    return [expr {$worst / $largest}]
}

test band-bins {the bins up to a last one equal the whole transform's} -body {
    set samples [lrange $stream_6 0 4095]
    set reference [reference_power $samples]
    set errors {}
    foreach top {0 1 3 4 5 40 131 255 256 1024 2048} {
        set bins [spectrum::power $samples $top]
        lappend errors [llength $bins] [expr {[largest_error $bins $reference] < 1e-12}]
    }
    set errors
} -result {1 1 2 1 4 1 5 1 6 1 41 1 132 1 256 1 257 1 1025 1 2049 1}

test band-bins-unequal {a tone and a smaller one land in their own bins, in both orders} -body {
    set first [spectrum::power [tones 8192 {0.5 37 0.3 0.05 90 1.1}] 120]
    set second [spectrum::power [tones 8192 {0.05 37 0.3 0.5 90 1.1}] 120]
    list [format %.4f [lindex $first 37]] [format %.4f [lindex $first 90]] \
        [format %.4f [lindex $second 37]] [format %.4f [lindex $second 90]]
} -result {0.1667 0.0017 0.0017 0.1667}

test band-bins-long {a 2^16 record reads its band as the whole transform does} -body {
    set reference [reference_power $stream_12]
    expr {[largest_error [spectrum::power $stream_12 131] $reference] < 1e-12}
} -result 1

test band-bins-range {a last bin past N/2 or below 0 fails} -body {
    list [catch {spectrum::power [lrepeat 64 1.0] 33} message] $message \
        [catch {spectrum::power [lrepeat 64 1.0] -1}]
} -result {1 {spectrum: last bin '33' must lie between 0 and 32} 1}

# polarity
test swapped-flagged {the model-format stream of a DC input with inverted bits is flagged} -body {
    list [dict get [bitstream::density [spectrum::read_bits [file join $cases bits_swapped_p050.txt]] 0.5] swapped] \
        [dict get [bitstream::density [spectrum::read_bits [file join $cases bits_p050.txt]] 0.5] swapped]
} -result {1 0}

test read-bits-match {the bits read equal the ideal loop's decisions} -body {
    set bits [spectrum::read_bits [file join $cases bits_p050.txt]]
    list [llength $bits] [expr {$bits eq [dict get [loop::run 0.5 256] bits]}]
} -result {256 1}

# damaged files
test truncated-fails {a file cut inside a line fails} -body {
    spectrum::read_bits [file join $cases bits_truncated.txt]
} -returnCodes error -match glob -result {*bits_truncated.txt ends in a partial line}

test short-line-fails {a last line of two fields fails} -body {
    spectrum::read_bits [file join $cases bits_short_line.txt]
} -returnCodes error -match glob -result {*bits_short_line.txt ends in a partial line (2 fields)}

test garbled-fails {a damaged state fails with its line} -body {
    spectrum::read_bits [file join $cases bits_garbled.txt]
} -returnCodes error -match glob -result {*line 31 holds '-0,250000000', not a real number}

test gap-fails {a missing clock fails} -body {
    spectrum::read_bits [file join $cases bits_gap.txt]
} -returnCodes error -match glob -result {*line 41 holds n = 40, expected 39}

test repeat-fails {a repeated clock fails} -body {
    spectrum::read_bits [file join $cases bits_repeat.txt]
} -returnCodes error -match glob -result {*line 41 holds n = 38, expected 39}

test level-fails {a v of 0 fails} -body {
    spectrum::read_bits [file join $cases bits_level.txt]
} -returnCodes error -match glob -result {*line 21 holds v = '+0', not +1 or -1}

test missing-file-fails {a missing file fails} -body {
    spectrum::read_bits [file join $cases no_such_run.txt]
} -returnCodes error -match glob -result {*cannot be read}

test empty-file-fails {a file of comments only fails} -setup {
    set path [file join [temporaryDirectory] comments_only.txt]
    set chan [open $path w]
    puts $chan "# nothing"
    close $chan
} -body {
    spectrum::read_bits $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*holds no clocks}

# peak in every order
set low [dict create sndr_db 91.5 level -1 frequency 500.0]
set high [dict create sndr_db 99.2 level -6 frequency 500.0]
set middle [dict create sndr_db 97.0 level -3 frequency 500.0]

test peak-both-orders {the larger SNDR wins in either order} -body {
    list [dict get [spectrum::peak [list $low $high]] level] [dict get [spectrum::peak [list $high $low]] level]
} -result {-6 -6}

test peak-three-orders {the largest SNDR wins first, last or in the middle} -body {
    list [dict get [spectrum::peak [list $high $low $middle]] level] \
        [dict get [spectrum::peak [list $low $high $middle]] level] \
        [dict get [spectrum::peak [list $middle $low $high]] level]
} -result {-6 -6 -6}

test peak-tie {an equal SNDR goes to the lower level in either order} -body {
    set other [dict create sndr_db 99.2 level -8 frequency 500.0]
    list [dict get [spectrum::peak [list $high $other]] level] [dict get [spectrum::peak [list $other $high]] level]
} -result {-8 -8}

test peak-missing-key {a result without its level fails} -body {
    spectrum::peak [list $low [dict create sndr_db 99 frequency 500.0]]
} -returnCodes error -match glob -result {*without level*}

test peak-empty {no results fail} -body {
    spectrum::peak {}
} -returnCodes error -match glob -result {*no results*}

# coherent frequencies
test coherent-odd {the nearest odd number of cycles, above or below} -body {
    list [spectrum::coherent $fs 65536 500.0] [spectrum::coherent $fs 65536 519.0] [spectrum::coherent $fs 65536 1.0]
} -result [list [expr {33 * 1e6 / 65536}] [expr {35 * 1e6 / 65536}] [expr {1 * 1e6 / 65536}]]

test coherent-outside {a tone at or above fs/2 fails} -body {
    spectrum::coherent $fs 65536 5e5
} -returnCodes error -match glob -result {*between 0 and fs/2*}

# refused inputs
test outside-band-fails {a tone above the band fails} -body {
    spectrum::sndr [tones 16384 {0.5 60 0.0}] $fs $band [expr {60 * $fs / 16384}]
} -returnCodes error -match glob -result {*bin 60) lies outside the band (bins up to 32)}

test near-dc-fails {a tone within the DC bins and the lobe fails} -body {
    spectrum::sndr [tones 16384 {0.5 4 0.0}] $fs $band [expr {4 * $fs / 16384}]
} -returnCodes error -match glob -result {*bin 4) is too close to DC*}

test power-length-fails {a record of 1000 samples fails} -body {
    spectrum::power [lrepeat 1000 1]
} -returnCodes error -match glob -result {*1000 samples, expected a power of two*}

test sndr-length-fails {an SNDR of 12000 samples fails} -body {
    spectrum::sndr [lrepeat 12000 1] $fs $band 500.0
} -returnCodes error -match glob -result {*12000 samples, expected a power of two*}

test short-record-fails {2^12 samples leave 8 band bins and fail} -body {
    spectrum::sndr [lrepeat 4096 1] $fs $band 500.0
} -returnCodes error -match glob -result {*too short, the band holds 8 bins*}

cleanupTests
