# xschem leaf to SPICE subcircuit: tclsh scripts/netlist.tcl xschem/LEAF.sch build/netlist/LEAF.spice
lassign $argv schematic netlist
if {$schematic eq "" || $netlist eq ""} {
    puts stderr "usage: tclsh scripts/netlist.tcl SCHEMATIC NETLIST"
    exit 2
}
set cell [file rootname [file tail $schematic]]
set outdir [file normalize [file dirname $netlist]]
file mkdir $outdir

# xschem wants its own folder in HOME, and runs started together need the memory undo
file mkdir [file join $::env(HOME) .xschem]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
file delete -force $netlist
if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $outdir -N [file tail $netlist] $schematic 2>@1} result]} {
    puts stderr "netlist: xschem failed on $schematic: $result"
    exit 1
}
if {![file exists $netlist]} {
    puts stderr "netlist: xschem wrote no netlist for $schematic"
    exit 1
}
set in [open $netlist]
set text [read $in]
close $in
if {![regexp -line "^\\.subckt $cell " $text] || ![regexp -line {^\.ends} $text]} {
    file delete $netlist
    puts stderr "netlist: $netlist has no subcircuit $cell"
    exit 1
}

# no instance of an own subcircuit may carry m=
foreach line [split $text \n] {
    if {[regexp {^x\S*\s.*\s(shelq_\S+|[a-z_0-9]+)\s.*\mm=(\S+)} [string tolower $line] -> sub m] &&
        ![string match sky130_fd_pr__* $sub] && $m ne "1"} {
        puts stderr "netlist: $cell repeats an own subcircuit with m=$m: $line"
        exit 1
    }
}
puts "netlist: $netlist"
