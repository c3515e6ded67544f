# range.tcl FOLDER: table of the mod_dc runs of `make range`, one row a corner and input

namespace eval range {}

# figures that mod_dc.tcl prints, in the order of the table
set range::figures {density_error_pct int1_peak_v int2_peak_v wave_headroom_v}

# one run folder: completed with its figures, stopped with the time, or an error
proc range::result {folder} {
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "range: $folder has no run.log"
    }
    set chan [open $log]
    set text [read $chan]
    close $chan
    if {[regexp {[Tt]imestep too small; time = ([-+0-9.eE]+)} $text -> time]} {
        return [list stopped [expr {$time * 1e6}]]
    }

    set post [file join $folder post.log]
    if {![file exists $post]} {
        error "range: $folder did not stop and has no post.log"
    }
    set chan [open $post]
    set lines [split [read $chan] "\n"]
    close $chan
    set values {}
    foreach name $range::figures {
        set found {}
        foreach line $lines {
            if {[regexp "^$name = (\\S+)\$" $line -> value]} {
                set found $value
            }
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $found]} {
            error "range: $folder has no number for $name"
        }
        dict set values $name $found
    }
    return [list completed $values]
}

# run folders are named CORNER_vin_INPUT by signoff sim
proc range::table {root} {
    set folders [glob -nocomplain -type d -directory $root *_vin_*]
    if {[llength $folders] == 0} {
        error "range: no run folder under $root"
    }
    set rows {}
    foreach folder $folders {
        if {![regexp {^(.+)_vin_(-?[0-9.]+)$} [file tail $folder] -> corner input]} {
            error "range: [file tail $folder] is not CORNER_vin_INPUT"
        }
        lappend rows [list $corner $input {*}[range::result $folder]]
    }
    return [lsort -index 0 [lsort -index 1 -real $rows]]
}

proc range::rst {rows} {
    set rule "=================  ======  ==================  =========  =========  ============="
    set out [list $rule [format "%-17s  %-6s  %-18s  %-9s  %-9s  %s" corner input "density error (FS)" "int1 peak" "int2 peak" "wave headroom"] $rule]
    foreach row $rows {
        lassign $row corner input status detail
        if {$status eq "stopped"} {
            lappend out [format "%-17s  %-6s  %s" $corner [format %+.2f $input] [format "stopped at %.2f us" $detail]]
            continue
        }
        lappend out [format "%-17s  %-6s  %-18s  %-9s  %-9s  %s" $corner [format %+.2f $input] \
            [format "%.4f %%" [dict get $detail density_error_pct]] \
            [format "%.3f V" [dict get $detail int1_peak_v]] \
            [format "%.3f V" [dict get $detail int2_peak_v]] \
            [format "%.3f V" [dict get $detail wave_headroom_v]]]
    }
    lappend out $rule
    return [join $out "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq "range.tcl"} {
    if {$argc != 1} {
        puts stderr "usage: range.tcl FOLDER"
        exit 1
    }
    if {[catch {puts [range::rst [range::table [lindex $argv 0]]]} message]} {
        puts stderr $message
        exit 1
    }
}
