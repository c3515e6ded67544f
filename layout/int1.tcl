# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl

set out_dir build/layout
file mkdir $out_dir

cellname rename (UNNAMED) int1
load int1
snap internal

# grid and pitches
set track_pitch 0.8
set track_width 0.3
set spine_width 0.3
set device_gap 2.0
set unit_pitch_x 12.65
set cap_half 5.575
set channel_margin 2.5
set ring_distance 1.2

proc snap5 {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    set left [snap5 [expr {min($x0, $x1)}]]
    set right [snap5 [expr {max($x0, $x1)}]]
    set bottom [snap5 [expr {min($y0, $y1)}]]
    set top [snap5 [expr {max($y0, $y1)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# labels of a generated cell, in its own coordinates
array set label_cache {}
proc cell_labels {cell} {
    global label_cache
    if {[info exists label_cache($cell)]} {
        return $label_cache($cell)
    }
    load $cell
    select top cell
    set labels [dict create bbox [box values]]
    set index [port first]
    while {$index >= 0} {
        set name [port $index name]
        findlabel $name
        set values [box values]
        dict set labels $name [lrange $values 0 1]
        set index [port $index next]
    }
    select clear
    load int1
    set label_cache($cell) $labels
    return $labels
}

proc place_generated {instance generator parameters x y} {
    box [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    magic::gencell sg13g2::$generator $instance {*}$parameters
    select cell $instance
    set cell [lindex [lindex [what -list] 2] 0 1]
    move to [snap5 $x]um [snap5 $y]um
    select cell $instance
    set placed [box values]
    select clear
    set labels [cell_labels $cell]
    set own [dict get $labels bbox]
    set origin_x [expr {[lindex $placed 0] - [lindex $own 0]}]
    set origin_y [expr {[lindex $placed 1] - [lindex $own 1]}]
    return [list $placed $origin_x $origin_y $labels]
}

# pins collected for the channels: net x y direction layer width
set pins {}

proc add_pin {net x y direction layer width} {
    global pins
    lappend pins [list $net $x $y $direction $layer $width]
}

# one transistor piece, strips alternate between the even and odd nets
proc place_mos {spec x y} {
    global ring_distance
    lassign $spec name kind width length fingers even odd gate bulk
    set generator [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    # the ring is moved out because the generator leaves too little pSD over the gate ends
    set parameters [list w $width l $length nf $fingers guard 1 conn_gates 0 \
                        topc 0 botc 1 viasrc 100 viadrn 100 viagate 100 set_y_to_guard $ring_distance]
    lassign [place_generated $name $generator $parameters $x $y] placed origin_x origin_y labels

    if {$fingers == 1} {
        lassign [dict get $labels D] first_x strip_y
        set pitch [expr {[lindex [dict get $labels S] 0] - $first_x}]
        lassign [dict get $labels G] gate_x gate_y
    } else {
        lassign [dict get $labels D0] first_x strip_y
        set pitch [expr {[lindex [dict get $labels S1] 0] - $first_x}]
        lassign [dict get $labels G0] gate_x gate_y
    }
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set net [expr {$strip % 2 == 0 ? $even : $odd}]
        add_pin $net [expr {$origin_x + $first_x + $strip * $pitch}] [expr {$origin_y + $strip_y}] up metal2 0.2
    }
    for {set finger 0} {$finger < $fingers} {incr finger} {
        add_pin $gate [expr {$origin_x + $gate_x + $finger * $pitch}] [expr {$origin_y + $gate_y}] down metal2 0.23
    }

    # bulk tap on the left side of the guard ring
    set own [dict get $labels bbox]
    set inset [expr {[lindex [dict get $labels B] 1] - [lindex $own 1]}]
    set ring_x [expr {$origin_x + [lindex $own 0] + $inset}]
    rect via1 [expr {$ring_x - 0.13}] [expr {$origin_y - 0.3}] [expr {$ring_x + 0.13}] [expr {$origin_y + 0.3}]
    add_pin $bulk $ring_x $origin_y down metal2 0.26
    return $placed
}

# one cap_cmim unit with both plates brought down to the channel below
proc place_unit {name top bottom x y} {
    global cap_half
    set parameters [list w 9.95 l 9.95]
    lassign [place_generated $name cap_cmim $parameters $x $y] placed origin_x origin_y labels
    set center_x [expr {([lindex $placed 0] + [lindex $placed 2]) / 2.0}]
    set center_y [expr {([lindex $placed 1] + [lindex $placed 3]) / 2.0}]
    add_pin $top [expr {$center_x - 3.0}] [expr {$center_y - 3.5}] down metal6 2.0
    add_pin $bottom [expr {$center_x + 3.5}] [expr {$center_y - $cap_half + 0.5}] down metal5 1.0
    return $placed
}

proc row_nets {row direction} {
    set nets {}
    foreach item [lindex $row 1] {
        if {[lindex $row 0] eq "caps"} {
            if {$direction eq "down"} {lappend nets [lindex $item 1] [lindex $item 2]}
        } else {
            lassign $item name kind width length fingers even odd gate bulk
            if {$direction eq "up"} {
                lappend nets $even $odd
            } else {
                lappend nets $gate $bulk
            }
        }
    }
    return [lsort -unique $nets]
}

# devices: name kind finger-width length fingers even-net odd-net gate bulk
# the generator's w is the width of one finger, where the schematic gives the total
set switches {
    x3 inp p1d p1db botp
    x4 inn p1d p1db botn
    x5 refp fbp fbpb botp
    x6 refn fbn fbnb botp
    x7 refn fbp fbpb botn
    x8 refp fbn fbnb botn
    x9 vcmi p1 p1b topp
    x10 vcmi p1 p1b topn
    x11 topp p2 p2b sump
    x12 topn p2 p2b sumn
}
set small_switches {
    x13 sump rsti rstib vcmi
    x14 sumn rsti rstib vcmi
    x15 x1p rsti rstib x1n
    x2_x1 crtp p2 p2b vcm
    x2_x2 crbp p2 p2b vbcm
    x2_x3 crtn p2 p2b vcm
    x2_x4 crbn p2 p2b vbcm
    x2_x5 crtp p1 p1b x1p
    x2_x6 crbp p1 p1b cmc
    x2_x7 crtn p1 p1b x1n
    x2_x8 crbn p1 p1b cmc
}

set switch_n {}
set switch_p {}
foreach {name a en enb b} $switches {
    lappend switch_n [list ${name}_m1 n 5 0.45 2 $a $b $en avss]
    lappend switch_p [list ${name}_m2 p 5 0.45 4 $a $b $enb avdd]
}
foreach {name a en enb b} $small_switches {
    lappend switch_n [list ${name}_m1 n 1 0.45 1 $a $b $en avss]
    lappend switch_p [list ${name}_m2 p 2 0.45 1 $a $b $enb avdd]
}

# folded cascode, sinks and cascodes interdigitated in ABBA pieces
set sinks_upper {
    {msa1_a n 2 8 10 avss foldp vbn avss}
    {msa2_a n 2 8 10 avss foldn vbn avss}
    {msa2_b n 2 8 10 avss foldn vbn avss}
    {msa1_b n 2 8 10 avss foldp vbn avss}
}
set sinks_lower {
    {msa2_c n 2 8 10 avss foldn vbn avss}
    {msa1_c n 2 8 10 avss foldp vbn avss}
    {msa1_d n 2 8 10 avss foldp vbn avss}
    {msa2_d n 2 8 10 avss foldn vbn avss}
}
set cascodes_n {
    {msb1_a n 1.2 4 5 avss foldp cmc avss}
    {msb2_a n 1.2 4 5 avss foldn cmc avss}
    {msb2_b n 1.2 4 5 avss foldn cmc avss}
    {msb1_b n 1.2 4 5 avss foldp cmc avss}
    {mc1_a n 3.2 0.5 5 foldp x1p vbnc avss}
    {mc2_a n 3.2 0.5 5 foldn x1n vbnc avss}
    {mc2_b n 3.2 0.5 5 foldn x1n vbnc avss}
    {mc1_b n 3.2 0.5 5 foldp x1p vbnc avss}
}
set loads_p {
    {mp1_a p 10.4 4 5 avdd loadp vbp avdd}
    {mp2_a p 10.4 4 5 avdd loadn vbp avdd}
    {mp2_b p 10.4 4 5 avdd loadn vbp avdd}
    {mp1_b p 10.4 4 5 avdd loadp vbp avdd}
    {mp3_a p 4.8 0.5 5 loadp x1p vbpc avdd}
    {mp4_a p 4.8 0.5 5 loadn x1n vbpc avdd}
    {mp4_b p 4.8 0.5 5 loadn x1n vbpc avdd}
    {mp3_b p 4.8 0.5 5 loadp x1p vbpc avdd}
    {mt p 3 2 20 avdd tail vbp avdd}
}

# input pair in two ABBA rows, common centroid, with shorted dummies at the row ends; M1 takes sump, M2 sumn
# wells on avdd, dummies tied off to avdd
set pair_lower {
    {pair_dummy_0 p 10 2 2 avdd avdd avdd avdd}
    {m1_a p 10 2 8 tail foldp sump avdd}
    {m2_a p 10 2 8 tail foldn sumn avdd}
    {m2_b p 10 2 8 tail foldn sumn avdd}
    {m1_b p 10 2 8 tail foldp sump avdd}
    {pair_dummy_1 p 10 2 2 avdd avdd avdd avdd}
}
set pair_upper {
    {pair_dummy_2 p 10 2 2 avdd avdd avdd avdd}
    {m2_c p 10 2 8 tail foldn sumn avdd}
    {m1_c p 10 2 8 tail foldp sump avdd}
    {m1_d p 10 2 8 tail foldp sump avdd}
    {m2_d p 10 2 8 tail foldn sumn avdd}
    {pair_dummy_3 p 10 2 2 avdd avdd avdd avdd}
}

# capacitor array: Cs1 (a, b) checkerboard in the middle, Cf1 (c, d) around it, a ring of dummies
set plates {a {topp botp} b {topn botn} c {sump x1p} d {sumn x1n} dummy {avss avss}}
set array_rows 10
set array_columns 12
set cap_rows {}
for {set row 0} {$row < $array_rows} {incr row} {
    set units {}
    for {set column 0} {$column < $array_columns} {incr column} {
        set inner_row [expr {$row - 1}]
        set inner_column [expr {$column - 1}]
        if {$row == 0 || $column == 0 || $row == $array_rows - 1 || $column == $array_columns - 1} {
            set kind dummy
        } elseif {$inner_row >= 2 && $inner_row <= 5 && $inner_column >= 3 && $inner_column <= 6} {
            set kind [expr {($inner_row + $inner_column) % 2 == 0 ? "a" : "b"}]
        } else {
            set kind [expr {($inner_row + $inner_column) % 2 == 0 ? "c" : "d"}]
        }
        lassign [dict get $plates $kind] top bottom
        lappend units [list cap_${kind}_${row}_$column $top $bottom]
    }
    lappend cap_rows [list caps $units]
}

# cmfb capacitors, dummies at both ends
set cmfb_caps {
    {cmfb_dummy_0 avss avss}
    {x2_c3 crtp crbp}
    {x2_c4 crtn crbn}
    {x2_c1 x1p cmc}
    {x2_c2 x1n cmc}
    {x2_c9 crtn crbn}
    {x2_c8 crtp crbp}
    {cmfb_dummy_1 avss avss}
}

set rows [list \
    [list mos $switch_n] \
    [list mos $switch_p] \
    [list mos $cascodes_n] \
    [list mos $sinks_lower] \
    [list mos $sinks_upper] \
    [list mos $loads_p] \
    [list mos $pair_lower] \
    [list mos $pair_upper] \
    [list caps $cmfb_caps] \
]
set rows [concat $rows $cap_rows]

# nets in spine order, ports first
set ports {avdd avss inp inn refp refn vcm vcmi vbp vbpc vbn vbnc vbcm p1 p1b p1d p1db p2 p2b p2d p2db
           rsti rstib fbp fbpb fbn fbnb x1p x1n}
set all_nets $ports
foreach row $rows {
    foreach net [concat [row_nets $row up] [row_nets $row down]] {
        if {[lsearch -exact $all_nets $net] < 0} {lappend all_nets $net}
    }
}
# spines alternate with avss shields, because long neighbouring spines coupled up to 75 fF
# between nets, the Cs1 bottom plate into the CMFB node among them
set spine_x [dict create]
set shield_xs {}
set index 0
foreach net $all_nets {
    dict set spine_x $net [expr {1.0 + 2 * $index * $track_pitch}]
    lappend shield_xs [expr {1.0 + (2 * $index + 1) * $track_pitch}]
    incr index
}
set start_x [expr {1.0 + 2 * [llength $all_nets] * $track_pitch + 4.0}]

# every signal track runs between avss shields, so that wiring couples no net to its neighbours
set channel_guards {}

proc add_tracks {nets y side} {
    global tracks track_pitch channel_guards
    set signals {}
    foreach net $nets {
        if {$net ne "avss"} {lappend signals $net}
    }
    if {[llength $nets] > 0} {
        lappend tracks [list avss $y $side]
        set shield_y $y
        set y [expr {$y + $track_pitch}]
    }
    foreach net $signals {
        lappend tracks [list $net $y $side]
        lappend channel_guards [list $shield_y $y]
        set y [expr {$y + $track_pitch}]
        lappend tracks [list avss $y $side]
        lappend channel_guards [list $y [expr {$y - $track_pitch}]]
        set shield_y $y
        set y [expr {$y + $track_pitch}]
    }
    return $y
}

# rows from the bottom up, each above a channel for the row below and itself
set tracks {}
set y 0.0
set below {}
set row_tops {}
foreach row $rows {
    set lower $below
    set upper [row_nets $row down]
    set y [expr {$y + $channel_margin}]
    set y [add_tracks $lower $y up]
    if {[llength $lower] > 0 && [llength $upper] > 0} {set y [expr {$y + 0.8}]}
    set y [add_tracks $upper $y down]
    set y [expr {$y + $channel_margin}]

    set x $start_x
    set top $y
    foreach item [lindex $row 1] {
        if {[lindex $row 0] eq "caps"} {
            set placed [place_unit {*}$item $x $y]
            set x [expr {$x + $unit_pitch_x}]
        } else {
            set placed [place_mos $item $x $y]
            set x [expr {[lindex $placed 2] + $device_gap}]
        }
        set top [expr {max($top, [lindex $placed 3])}]
    }
    lappend row_tops $y $top
    set y $top
    set below [row_nets $row up]
}
set y [expr {$y + $channel_margin}]
set y [add_tracks $below $y up]

# verticals from each pin to the nearest track of its net in its direction
set track_reach [dict create]
foreach pin $pins {
    lassign $pin net x pin_y direction layer width
    set best ""
    foreach track $tracks {
        lassign $track track_net track_y track_side
        if {$track_net ne $net} continue
        if {$direction eq "up" && $track_side eq "up" && $track_y > $pin_y} {
            if {$best eq "" || $track_y < $best} {set best $track_y}
        }
        if {$direction eq "down" && $track_side eq "down" && $track_y < $pin_y} {
            if {$best eq "" || $track_y > $best} {set best $track_y}
        }
    }
    if {$best eq ""} {error "no track for $net at $x $pin_y"}
    set x [snap5 $x]
    set half [expr {$width / 2.0}]
    set end $best
    if {$layer eq "metal6"} {set end [expr {$best - 0.7}]}
    rect $layer [expr {$x - $half}] $pin_y [expr {$x + $half}] $end
    switch $layer {
        metal2 {
            square via2 $x $best 0.15
        }
        metal5 {
            square via4 $x $best 0.25
            square via3 $x $best 0.15
        }
        metal6 {
            square via5 $x $best 0.31
            square via4 $x $best 0.25
            square via3 $x $best 0.15
        }
    }
    set key "$net,$best"
    if {![dict exists $track_reach $key] || [dict get $track_reach $key] < $x} {
        dict set track_reach $key $x
    }
}

# shields reach as far as the tracks beside them
foreach guard $channel_guards {
    lassign $guard shield_y neighbour_y
    dict for {reach_key reach} $track_reach {
        lassign [split $reach_key ,] reach_net reach_y
        if {$reach_net ne "avss" && abs($reach_y - $neighbour_y) < 0.01} {
            set shield_key "avss,$shield_y"
            if {![dict exists $track_reach $shield_key] || [dict get $track_reach $shield_key] < $reach} {
                dict set track_reach $shield_key $reach
            }
        }
    }
}

# tracks on metal3 from the spine to the last pin, spines on metal4
set spine_span [dict create]
dict for {key reach} $track_reach {
    lassign [split $key ,] net track_y
    set x [dict get $spine_x $net]
    rect metal3 [expr {$x - 0.15}] [expr {$track_y - $track_width / 2.0}] \
                [expr {$reach + 0.15}] [expr {$track_y + $track_width / 2.0}]
    square via3 $x $track_y 0.15
    if {[dict exists $spine_span $net]} {
        lassign [dict get $spine_span $net] low high
        dict set spine_span $net [list [expr {min($low, $track_y)}] [expr {max($high, $track_y)}]]
    } else {
        dict set spine_span $net [list $track_y $track_y]
    }
}
dict for {net span} $spine_span {
    set x [dict get $spine_x $net]
    lassign $span low high
    if {$high - $low < 1.0} {
        set low [expr {$low - 0.5}]
        set high [expr {$high + 0.5}]
    }
    rect metal4 [expr {$x - $spine_width / 2.0}] [expr {$low - 0.15}] \
                [expr {$x + $spine_width / 2.0}] [expr {$high + 0.15}]
}

# shield spines over the whole height, tied to every avss track that passes under them
set spine_low Inf
set spine_high -Inf
dict for {net span} $spine_span {
    lassign $span low high
    set spine_low [expr {min($spine_low, $low - 0.65)}]
    set spine_high [expr {max($spine_high, $high + 0.65)}]
}
set avss_x [dict get $spine_x avss]
foreach x $shield_xs {
    rect metal4 [expr {$x - $spine_width / 2.0}] $spine_low [expr {$x + $spine_width / 2.0}] $spine_high
}
dict for {key reach} $track_reach {
    lassign [split $key ,] net track_y
    if {$net ne "avss"} continue
    foreach x $shield_xs {
        if {$x > $avss_x && $x < $reach} {
            square via3 $x $track_y 0.15
        }
    }
}

# port labels on the spines
set port_index 0
foreach net $ports {
    set x [dict get $spine_x $net]
    if {![dict exists $spine_span $net]} {
        # unused port, labelled on a stub of its own
        rect metal4 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 2.0
        dict set spine_span $net {0.15 0.15}
    }
    set low [lindex [dict get $spine_span $net] 0]
    rect metal4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$low + 0.15}]
    label $net c metal4
    port make [incr port_index]
}

select top cell
puts "int1 bounding box (um): [box values]"
gds write $out_dir/int1.gds
quit -noprompt
