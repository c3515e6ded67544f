# usage: tclsh scripts/ports.tcl CELL NETLIST
# the top-level port order that spice/mahsigma.spice relies on

set ports {
    int1   {avdd avss inp inn refp refn vcm vcmi vbp vbpc vbn vbnc vbcm p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib fbp fbpb fbn fbnb x1p x1n}
    int2   {avdd avss x1p x1n refp refn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib fbp fbpb fbn fbnb x2p x2n}
    cmp    {avdd avss x2p x2n p1 p1b p2d p2db rsti rstib fbp fbpb fbn fbnb dout}
    clkgen {avdd avss clk rst vbn p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib}
    bias   {avdd avss ibias vbp vbpc vbn vbnc vcmi vbcm}
}

lassign $argv cell netlist
if {![dict exists $ports $cell]} {
    puts stderr "ports: no port list for $cell"
    exit 1
}
if {[catch {open $netlist} chan]} {
    puts stderr "ports: $netlist was not written"
    exit 1
}
# xschem folds long lines onto + continuations
set found ""
set text [regsub -all {\n\+} [read $chan] " "]
close $chan
foreach line [split $text "\n"] {
    if {[string match -nocase ".subckt $cell *" $line]} {
        set found [lrange $line 2 end]
        break
    }
}

if {$found eq ""} {
    puts stderr "ports: $netlist has no .subckt $cell"
    exit 1
}
if {$found ne [dict get $ports $cell]} {
    puts stderr "ports: $cell has ($found), expected ([dict get $ports $cell])"
    exit 1
}
