package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts blocks.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mahsigma_blocks_[pid]]
file delete -force $work
file mkdir $work
set blocks::poll_ms 50
set blocks::grace_ms 1000

set inputs "corner tt_3v3_27c\n== header\n.temp 27\n"

# figures of every block bench, with one value that tells the runs apart
proc made {mark} {
    set figures {}
    foreach bench $blocks::benches {
        dict set figures $bench gain_db $mark
    }
    dict set figures ota1_dc walk_lo_v -0.75
    return $figures
}

# runner that counts its calls in a file of the folder's parent
proc counted {mark folder} {
    set handle [open [file join [file dirname $folder] calls] a]
    puts $handle $mark
    close $handle
    return [made $mark]
}

proc calls {base} {
    set path [file join $base calls]
    if {![file exists $path]} {
        return 0
    }
    return [llength [split [string trim [blocks::read_text $path]] \n]]
}

proc folder {name} {
    global work
    return [file join $work $name tt_3v3_27c_0]
}

proc record_file {folder lines} {
    global inputs
    file mkdir $folder
    blocks::put [file join $folder inputs] $inputs
    blocks::put [file join $folder figures.txt] [join $lines \n]\n
}

proc full_lines {} {
    set lines {}
    foreach bench $blocks::benches {
        lappend lines "$bench gain_db 61.5"
    }
    return $lines
}

# where the shared folder lies
test folder-run {a bench of a run shares the folder beside spec} -body {
    blocks::shared_folder /x/build/signoff/mahsigma/spec/model_sndr/tt_3v3_27c tt_3v3_27c $inputs
} -match glob -result {/x/build/signoff/mahsigma/blocks/tt_3v3_27c_*}

test folder-both {model_sndr and model_match of one run share one folder} -body {
    expr {[blocks::shared_folder /x/spec/model_sndr/ss_3v0_105c ss_3v0_105c $inputs]
          eq [blocks::shared_folder /x/spec/model_match/ss_3v0_105c ss_3v0_105c $inputs]}
} -result 1

test folder-inputs {other inputs give another folder} -body {
    expr {[blocks::shared_folder /x/spec/model_sndr/tt tt $inputs]
          eq [blocks::shared_folder /x/spec/model_sndr/tt tt "$inputs.param vdd=3.0\n"]}
} -result 0

test folder-elsewhere {outside a run's spec folder the bench keeps its own} -body {
    blocks::shared_folder /tmp/scratch/model_sndr tt_3v3_27c $inputs
} -match glob -result {/tmp/scratch/model_sndr/blocks/tt_3v3_27c_*}

test inputs-comments {netlists that differ in a comment line alone give the same inputs} -body {
    set texts {}
    foreach bench {model_sndr model_match} {
        set folder [file join $work inputs $bench]
        file mkdir $folder
        blocks::put [file join $folder header.spice] "* tt_3v3_27c\n.temp 27\n"
        blocks::put [file join $folder cells.spice] "* The cells of bench $bench\n  * int1\n.subckt int1 a b\n.ends\n"
        set env(SIGNOFF_CORNER) tt_3v3_27c
        set env(SIGNOFF_HEADER) [file join $folder header.spice]
        set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
        lappend texts [blocks::inputs]
    }
    blocks::put [file join $folder cells.spice] "* int1\n.subckt int1 a c\n.ends\n"
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] [expr {[blocks::inputs] eq [lindex $texts 1]}]
} -result {1 0}

# owner and readers in one process
test owner-runs {the first caller runs the benches, a second one reads them} -body {
    set folder [folder once]
    set first [blocks::shared $folder $inputs {counted 61.5}]
    set second [blocks::shared $folder $inputs {counted 99.0}]
    list [calls [file dirname $folder]] [dict get $second ota1_loop gain_db] [expr {$first eq $second}]
} -result {1 61.5 1}

test owner-fails {a failed owner fails, and so does every reader} -body {
    set folder [folder failing]
    set owner [catch {blocks::shared $folder $inputs {error "ngspice failed in ota1_dc"}} first]
    set reader [catch {blocks::shared $folder $inputs {counted 61.5}} second]
    list $owner $first $reader [string match "*failed*ngspice failed in ota1_dc*" $second] \
        [calls [file dirname $folder]]
} -result {1 {ngspice failed in ota1_dc} 1 1 0}

# records left in a folder
test stale {figures of other inputs fail} -body {
    set folder [folder stale]
    record_file $folder [full_lines]
    blocks::put [file join $folder inputs] "corner ss_3v0_105c\n"
    blocks::shared $folder $inputs {counted 61.5}
} -returnCodes error -match glob -result {*other inputs*}

test garbled {a value that is no number fails} -body {
    set folder [folder garbled]
    record_file $folder [lreplace [full_lines] 1 1 "ota1_loop ugf_phi2_mhz 3.2x"]
    blocks::shared $folder $inputs {counted 61.5}
} -returnCodes error -match glob -result {*line 2 is not*}

test missing-bench {a record without one of the benches fails} -body {
    set folder [folder short]
    record_file $folder [lrange [full_lines] 0 end-1]
    blocks::shared $folder $inputs {counted 61.5}
} -returnCodes error -match glob -result {*no figures of noise*}

test empty {an empty record fails} -body {
    set folder [folder empty]
    record_file $folder {}
    blocks::shared $folder $inputs {counted 61.5}
} -returnCodes error -match glob -result {*no figures of ota1_dc*}

test owner-gone {an owner that ended without figures fails the reader} -body {
    set folder [folder gone]
    file mkdir $folder
    blocks::put [file join $folder inputs] $inputs
    set child [exec [info nameofexecutable] << "puts \[pid\]"]
    blocks::put [file join $folder owner] $child
    blocks::shared $folder $inputs {counted 61.5}
} -returnCodes error -match glob -result {*ended without figures*}

test no-owner {a folder that never gets an owner fails after the grace time} -body {
    set folder [folder orphan]
    file mkdir $folder
    blocks::shared $folder $inputs {counted 61.5}
} -returnCodes error -match glob -result {*no owner*}

# two processes at once, as model_sndr and model_match at one corner
test concurrent {of two processes started together one runs the benches and both get its figures} -body {
    set folder [folder both]
    set script [file join $work both.tcl]
    set handle [open $script w]
    puts $handle [list source [file join $root scripts blocks.tcl]]
    puts $handle {
        set blocks::poll_ms 50
        lassign $argv folder mark
        proc slow {mark folder} {
            after 1000
            set handle [open [file join [file dirname $folder] calls] a]
            puts $handle $mark
            close $handle
            set figures {}
            foreach bench $blocks::benches {
                dict set figures $bench gain_db $mark
            }
            return $figures
        }
        set figures [blocks::shared $folder "corner tt_3v3_27c\n" [list slow $mark]]
        puts [dict get $figures noise gain_db]
    }
    close $handle
    set first [open "|[list [info nameofexecutable] $script $folder 1.0] 2>@1"]
    set second [open "|[list [info nameofexecutable] $script $folder 2.0] 2>@1"]
    set outputs [list [string trim [read $first]] [string trim [read $second]]]
    close $first
    close $second
    set mark [string trim [blocks::read_text [file join [file dirname $folder] calls]]]
    list [calls [file dirname $folder]] [expr {[lindex $outputs 0] eq $mark && [lindex $outputs 1] eq $mark}]
} -result {1 1}

file delete -force $work
cleanupTests
