package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts range.tcl]
set cases [file join $root tests cases range]

test range-completed {a completed run reads back its figures} -body {
    lassign [range::result [file join $cases done tt_3v3_27c_vin_0.7]] status values
    list $status [dict get $values density_error_pct] [dict get $values int2_peak_v]
} -result {completed 0.0024 0.3556}

test range-stopped {a run that stopped reads its time in microseconds} -body {
    lassign [range::result [file join $cases done ss_3v0_m40c_vin_0.0]] status time
    list $status [format %.2f $time]
} -result {stopped 54.52}

test range-order {rows come sorted by corner, then by input with negative inputs first} -body {
    set rows [range::table [file join $cases done]]
    lmap row $rows {lrange $row 0 2}
} -result {{ss_3v0_m40c 0.0 stopped} {tt_3v3_27c -0.8 completed} {tt_3v3_27c 0.7 completed}}

test range-rst {the table marks a stopped run in place of its figures} -body {
    set text [range::rst [range::table [file join $cases done]]]
    list [regexp {ss_3v0_m40c\s+\+0.00\s+stopped at 54.52 us} $text] [regexp {tt_3v3_27c\s+-0.80\s+0.0312 %} $text]
} -result {1 1}

test range-garbled {a figure that is not a number fails} -body {
    range::result [file join $cases garbled tt_3v3_27c_vin_0.1]
} -returnCodes error -match glob -result {*no number for int1_peak_v}

test range-missing {a run with neither a stop nor a post.log fails} -body {
    range::result [file join $cases missing tt_3v3_27c_vin_0.2]
} -returnCodes error -match glob -result {*did not stop and has no post.log}

test range-empty {a folder with no run fails} -body {
    range::table [file join $cases]
} -returnCodes error -match glob -result {range: no run folder*}

cleanupTests
