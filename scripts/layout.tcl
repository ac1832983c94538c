# draw the ilfd leaf in Magic: tclsh scripts/layout.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
set gds [file join $outdir ilfd.gds]
file mkdir $outdir
file delete -force $gds

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "layout: PDK_ROOT is not set"
    exit 1
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set log [file join $outdir magic.log]

# Magic exits 0 after most script errors, so its log is searched as well
cd $outdir
set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root layout ilfd.tcl] \
    < /dev/null > $log 2>@1} result]
set in [open $log]
set text [read $in]
close $in
if {$failed || [regexp -line {^(Error|.*invalid command name|.*can't read)} $text line]} {
    puts stderr "layout: magic failed, see $log"
    if {[info exists line]} {puts stderr $line}
    exit 1
}
if {![file exists $gds] || [file size $gds] == 0} {
    puts stderr "layout: magic wrote no $gds, see $log"
    exit 1
}
puts "layout: $gds"
