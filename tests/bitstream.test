package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop.tcl]
source [file join $root scripts bitstream.tcl]

set cases [file join $root tests cases]
set columns {time v(clk) v(rst) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)}

proc density_of {name input} {
    global cases columns
    set table [bitstream::read_table [file join $cases $name] $columns]
    set rises [bitstream::clock_rises $table v(clk) v(rst) 3.3 256]
    set bits [bitstream::bits $table v(dout) $rises 0.75e-6 3.3]
    return [bitstream::density $bits $input]
}

proc ideal_bits {input} {
    return [lrange [dict get [loop::run $input 257] bits] 1 end]
}

# ideal loop streams read back
test ideal-positive {+0.7 FS reads within 0.05 % of FS} -body {
    dict get [density_of ideal_p070.txt 0.7] error_pct
} -match regexp -result {^0\.0[0-4]}

test ideal-negative {-0.7 FS reads within 0.05 % of FS} -body {
    dict get [density_of ideal_m070.txt -0.7] error_pct
} -match regexp -result {^0\.0[0-4]}

test ideal-odd-level {0.31 FS reads within 0.05 % of FS} -body {
    expr {[dict get [density_of ideal_p031.txt 0.31] error_pct] < 0.05}
} -result 1

test ideal-scale {a stream read against half or twice its input misses by far} -body {
    set table [density_of ideal_p070.txt 0.35]
    set double [density_of ideal_p031.txt 0.62]
    list [expr {[dict get $table error_pct] > 30}] [expr {[dict get $double error_pct] > 30}]
} -result {1 1}

test ideal-sign {a stream read against the opposite input misses by far and is flagged} -body {
    set result [density_of ideal_p070.txt -0.7]
    list [expr {[dict get $result error_pct] > 100}] [dict get $result swapped]
} -result {1 1}

test weighted-beats-plain {the weighted mean shows less start-up error than the plain one} -body {
    set result [density_of ideal_p070.txt 0.7]
    expr {[dict get $result plain_error_pct] > 10 * [dict get $result error_pct]}
} -result 1

test bits-match-loop {sampled dout equals the ideal loop's decisions} -body {
    set table [bitstream::read_table [file join $cases ideal_m070.txt] $columns]
    set rises [bitstream::clock_rises $table v(clk) v(rst) 3.3 256]
    expr {[bitstream::bits $table v(dout) $rises 0.75e-6 3.3] eq [ideal_bits -0.7]}
} -result 1

# polarity
test swapped-flagged {a polarity-swapped stream is flagged} -body {
    dict get [density_of swapped_p070.txt 0.7] swapped
} -result 1

test unswapped-not-flagged {a healthy stream is not flagged} -body {
    list [dict get [density_of ideal_p070.txt 0.7] swapped] [dict get [density_of ideal_m070.txt -0.7] swapped]
} -result {0 0}

# damaged input
test truncated-fails {a file cut inside a row fails} -body {
    density_of truncated_p070.txt 0.7
} -returnCodes error -match glob -result {*partial row*}

test garbled-fails {a damaged number fails with its line} -body {
    density_of garbled_p070.txt 0.7
} -returnCodes error -match glob -result {*line 401 holds '6.649900000f-05'*}

test missing-file-fails {a missing file fails} -body {
    bitstream::read_table [file join $cases no_such_run.txt] $columns
} -returnCodes error -match glob -result {*cannot be read*}

test missing-column-fails {a file without dout fails} -body {
    bitstream::read_table [file join $cases ideal_p070.txt] {time v(dout2)}
} -returnCodes error -match glob -result {*no column v(dout2)*}

test short-record-fails {fewer clocks than asked for fails} -body {
    set table [bitstream::read_table [file join $cases ideal_p070.txt] $columns]
    bitstream::clock_rises $table v(clk) v(rst) 3.3 300
} -returnCodes error -match glob -result {*clocks after reset, expected 300*}

test undecided-fails {a dout sample at mid-rail fails} -body {
    set table [dict create time {0 1e-6 2e-6} v(dout) {0 1.65 3.3}]
    bitstream::bits $table v(dout) {0.5e-6} 0.5e-6 3.3
} -returnCodes error -match glob -result {*undecided*}

test outside-fails {a sample after the end of the record fails} -body {
    bitstream::value_at {0 1 2} {0 1 2} 2.5
} -returnCodes error -match glob -result {*outside*}

test equal-times-read {time points that print equal are read} -setup {
    set path [file join [temporaryDirectory] equal_times.txt]
    set chan [open $path w]
    puts $chan " time v(dout)\n 1.0e-06 0.0\n 2.0e-06 3.3\n 2.0e-06 3.3\n 3.0e-06 3.3"
    close $chan
} -body {
    llength [dict get [bitstream::read_table $path {time v(dout)}] time]
} -cleanup {
    file delete $path
} -result 4

test falling-time-fails {a time point before the one above it fails} -setup {
    set path [file join [temporaryDirectory] falling_time.txt]
    set chan [open $path w]
    puts $chan " time v(dout)\n 1.0e-06 0.0\n 2.0e-06 3.3\n 1.5e-06 3.3\n 3.0e-06 3.3"
    close $chan
} -body {
    bitstream::read_table $path {time v(dout)}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 4 goes back in time*}

# worst picks in both orders
test peak-first {the largest state found where it comes first} -body {
    set table [dict create time {0 1 2 3} p {2.0 1.6 1.5 1.55} n {1.0 1.4 1.5 1.45}]
    bitstream::peak_state $table p n {0 1 2 3}
} -result 1.0

test peak-last {the largest state found where it comes last, of either sign} -body {
    set table [dict create time {0 1 2 3} p {1.55 1.5 1.6 1.0} n {1.45 1.5 1.4 2.0}]
    bitstream::peak_state $table p n {0 1 2 3}
} -result 1.0

test extremes-both-orders {lowest and highest found in either order} -body {
    set rising [dict create time {0 1 2 3} v {0.5 1.0 2.0 2.5}]
    set falling [dict create time {0 1 2 3} v {2.5 2.0 1.0 0.5}]
    list [bitstream::extremes $rising v 0 3] [bitstream::extremes $falling v 0 3]
} -result {{0.5 2.5} {0.5 2.5}}

test weighted-known {triangular weights on a known pattern} -body {
    # weights 1 2 2 1 on +1 +1 -1 -1 give (1 + 2 - 2 - 1) / 6
    list [bitstream::weighted_mean {1 1 -1 -1}] [bitstream::weighted_mean {1 -1 -1 -1}]
} -result {0.0 -0.6666666666666666}

test ideal-states {the ideal loop keeps its states within the planned bounds at 0.7 FS} -body {
    set run [loop::run 0.7 257]
    set peak1 0.0
    set peak2 0.0
    foreach x [dict get $run x1] y [dict get $run x2] {
        set peak1 [expr {max($peak1, abs($x))}]
        set peak2 [expr {max($peak2, abs($y))}]
    }
    list [format %.3f $peak1] [format %.3f $peak2]
} -result {0.775 0.356}

test case-states {settled states read from the case equal the loop's} -body {
    set table [bitstream::read_table [file join $cases ideal_p070.txt] $columns]
    set rises [bitstream::clock_rises $table v(clk) v(rst) 3.3 256]
    set instants {}
    foreach rise $rises {
        lappend instants [expr {$rise + 0.495e-6}] [expr {$rise + 0.995e-6}]
    }
    format %.4f [bitstream::peak_state $table v(xdut.x1p) v(xdut.x1n) $instants]
} -result 0.7750

# common-mode error, the worst of two pairs in either order
test cm-first-pair {the first pair's error found} -body {
    set table [dict create time {0 1} a {1.60 1.60} b {1.50 1.50} c {1.51 1.51} d {1.49 1.49} ref {1.5 1.5}]
    format %.3f [bitstream::common_mode_error $table {a b c d} ref {0.5}]
} -result 0.050

test cm-second-pair {the second pair's error found, below the reference} -body {
    set table [dict create time {0 1} a {1.51 1.51} b {1.49 1.49} c {1.40 1.40} d {1.50 1.50} ref {1.5 1.5}]
    format %.3f [bitstream::common_mode_error $table {a b c d} ref {0.5}]
} -result 0.050

test cm-differential-ignored {a differential state is no common-mode error} -body {
    set table [dict create time {0 1} a {2.0 2.0} b {1.0 1.0} ref {1.5 1.5}]
    format %.3f [bitstream::common_mode_error $table {a b} ref {0.2 0.8}]
} -result 0.000

# signed common mode of one pair, the largest in either order
test cm-worst-high-last {a high error after a low one is kept with its sign} -body {
    set table [dict create time {0 1 2} a {1.49 1.49 1.56} b {1.49 1.49 1.56} ref {1.5 1.5 1.5}]
    format %.3f [bitstream::common_mode_worst $table a b ref {0.5 2}]
} -result 0.060

test cm-worst-low-last {a low error after a high one is kept with its sign} -body {
    set table [dict create time {0 1 2} a {1.53 1.53 1.40} b {1.53 1.53 1.42} ref {1.5 1.5 1.5}]
    format %.3f [bitstream::common_mode_worst $table a b ref {0.5 2}]
} -result -0.090

test cm-worst-pair-only {the other side of the pair counts half, the differential none} -body {
    set table [dict create time {0 1} a {2.10 2.10} b {1.00 1.00} ref {1.5 1.5}]
    format %.3f [bitstream::common_mode_worst $table a b ref {0.5}]
} -result 0.050

test cm-worst-no-instants {no instants is an error} -body {
    set table [dict create time {0 1} a {1.5 1.5} b {1.5 1.5} ref {1.5 1.5}]
    bitstream::common_mode_worst $table a b ref {}
} -returnCodes error -match glob -result {*no instants*}

test cm-worst-outside {an instant past the record is an error} -body {
    set table [dict create time {0 1} a {1.5 1.5} b {1.5 1.5} ref {1.5 1.5}]
    bitstream::common_mode_worst $table a b ref {2.0}
} -returnCodes error -match glob -result {*outside*}

# worst of a figure over the records of model_match
test worst-max-either-order {the largest value is found whichever record comes first} -body {
    set first [dict create m070 {density_error_pct 0.012} p070 {density_error_pct 0.031}]
    set second [dict create p070 {density_error_pct 0.031} m070 {density_error_pct 0.012}]
    list [bitstream::worst $first density_error_pct max] [bitstream::worst $second density_error_pct max]
} -result {{p070 0.031} {p070 0.031}}

test worst-min-either-order {the smallest value is found whichever record comes first} -body {
    set first [dict create 0 {wave_headroom_v 1.20} p035 {wave_headroom_v 1.08}]
    set second [dict create p035 {wave_headroom_v 1.08} 0 {wave_headroom_v 1.20}]
    list [bitstream::worst $first wave_headroom_v min] [bitstream::worst $second wave_headroom_v min]
} -result {{p035 1.08} {p035 1.08}}

test worst-negative {signs are kept, so min finds the most negative value} -body {
    bitstream::worst [dict create a {x -0.2} b {x 0.1} c {x -0.5}] x min
} -result {c -0.5}

test worst-missing {a record without the figure is an error, not a skip} -body {
    bitstream::worst [dict create a {x 0.2} b {y 0.1}] x max
} -returnCodes error -match glob -result {*record b has no x*}

test worst-garbled {a figure that is not a number is an error} -body {
    bitstream::worst [dict create a {x 0.2} b {x nan0}] x max
} -returnCodes error -match glob -result {*not a number*}

test worst-empty {no records is an error} -body {
    bitstream::worst {} x max
} -returnCodes error -match glob -result {*no records*}

test worst-sense {a sense other than max or min is an error} -body {
    bitstream::worst [dict create a {x 0.2}] x largest
} -returnCodes error -match glob -result {*max or min*}

cleanupTests
