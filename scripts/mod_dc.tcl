# mod_dc reduction: density over 256 clocks after reset, settled states and waveform extremes

source [file join [file dirname [info script]] bitstream.tcl]

set clocks 256
set period 1e-6

# dout is sampled late in phi2, after the latch has settled and before the next decision
set dout_delay 0.75e-6

# states are read 5 ns before each phase ends
set before_edge 5e-9

foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VIN} {
    if {![info exists env($name)]} {
        puts stderr "mod_dc: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set vin $env(SIGNOFF_VIN)

set columns {time v(clk) v(rst) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)}
if {[catch {
    set table [bitstream::read_table [file join $env(SIGNOFF_DIR) mod_dc.txt] $columns]
    set rises [bitstream::clock_rises $table v(clk) v(rst) $vdd $clocks]
    set bits [bitstream::bits $table v(dout) $rises $dout_delay $vdd]
} message]} {
    puts stderr "mod_dc: $message"
    exit 1
}

set density [bitstream::density $bits $vin]

# phase ends: clk falls half a period after each rise, and rises again a period after
set instants {}
foreach rise $rises {
    lappend instants [expr {$rise + $period / 2 - $before_edge}] [expr {$rise + $period - $before_edge}]
}
set int1_peak [bitstream::peak_state $table v(xdut.x1p) v(xdut.x1n) $instants]
set int2_peak [bitstream::peak_state $table v(xdut.x2p) v(xdut.x2n) $instants]

set start [lindex $rises 0]
set stop [expr {[lindex $rises end] + $period}]
# the bench holds vcm at 1.5 V
set vcm 1.5
set headroom Inf
set int1_side 0.0
foreach column {v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)} {
    lassign [bitstream::extremes $table $column $start $stop] low high
    set side [string range $column 7 end-1]
    puts [format "%s_min_v = %.4f" $side $low]
    puts [format "%s_max_v = %.4f" $side $high]
    set headroom [expr {min($headroom, $low, $vdd - $high)}]
    if {[string match x1* $side]} {
        set int1_side [expr {max($int1_side, $vcm - $low, $high - $vcm)}]
    }
}

puts [format "density_error_pct = %.4f" [dict get $density error_pct]]
puts [format "density_plain_error_pct = %.4f" [dict get $density plain_error_pct]]
puts [format "density_weighted = %.5f" [dict get $density weighted]]
puts [format "density_plain = %.5f" [dict get $density plain]]
puts "polarity_swapped = [dict get $density swapped]"
puts [format "int1_peak_v = %.4f" $int1_peak]
puts [format "int2_peak_v = %.4f" $int2_peak]
puts [format "wave_headroom_v = %.4f" $headroom]
puts [format "int1_side_swing_v = %.4f" $int1_side]
