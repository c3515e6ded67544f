# startup reduction: worst output common-mode error of both OTAs at the phase ends from 20 us on

source [file join [file dirname [info script]] bitstream.tcl]

set from 20e-6

# OTA1 input common mode is watched for 10 clocks after rst falls
set release 18.7e-6
set watch 10e-6
set before_edge 5e-9

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "startup: $name is not set"
        exit 1
    }
}

set columns {time v(clk) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) v(avdd)
    v(xdut.xint1.sump) v(xdut.xint1.sumn)}
if {[catch {
    set table [bitstream::read_table [file join $env(SIGNOFF_DIR) startup.txt] $columns]
    set times [dict get $table time]
    set half [expr {$env(SIGNOFF_VDD) / 2.0}]

    # phi1 ends as clk falls, phi2 as it rises
    set ends {phi1 {} phi2 {}}
    foreach phase {phi1 phi2} direction {fall rise} {
        foreach edge [bitstream::crossings $times [dict get $table v(clk)] $half $direction] {
            if {$edge - $before_edge >= $from} {
                dict lappend ends $phase [expr {$edge - $before_edge}]
            }
        }
    }
    set instants [lsort -real [concat [dict get $ends phi1] [dict get $ends phi2]]]
    if {[llength $instants] < 10} {
        error "[llength $instants] phase ends after 20 us, expected at least 10"
    }

    set worst [bitstream::common_mode_error $table {v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)} v(vcm) $instants]
    set phase_cm {}
    foreach ota {int1 int2} pair {{v(xdut.x1p) v(xdut.x1n)} {v(xdut.x2p) v(xdut.x2n)}} {
        foreach phase {phi1 phi2} {
            lassign $pair positive negative
            dict set phase_cm $ota $phase [bitstream::common_mode_worst $table $positive $negative v(vcm) [dict get $ends $phase]]
        }
    }
    set cm_low Inf
    set cm_high -Inf
    foreach t [dict get $table time] positive [dict get $table v(xdut.xint1.sump)] negative [dict get $table v(xdut.xint1.sumn)] {
        if {$t < $release || $t > $release + $watch} {
            continue
        }
        set cm [expr {($positive + $negative) / 2}]
        set cm_low [expr {min($cm_low, $cm)}]
        set cm_high [expr {max($cm_high, $cm)}]
    }
    if {$cm_low == Inf} {
        error "no samples in the 10 clocks after reset"
    }
} message]} {
    puts stderr "startup: $message"
    exit 1
}

puts [format "cm_error_mv = %.3f" [expr {1e3 * $worst}]]
foreach ota {int1 int2} {
    foreach phase {phi1 phi2} {
        puts [format "%s_cm_%s_mv = %.3f" $ota $phase [expr {1e3 * [dict get $phase_cm $ota $phase]}]]
    }
}
puts [format "ota1_input_cm_min_v = %.4f" $cm_low]
puts [format "ota1_input_cm_max_v = %.4f" $cm_high]
