# compile every model/*.va into build/model/*.osdi
set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build model]
file mkdir $outdir

set sources [lsort [glob -nocomplain -directory [file join $root model] *.va]]
if {[llength $sources] == 0} {
    puts stderr "model_build: no Verilog-A sources in model/"
    exit 1
}

foreach source $sources {
    set osdi [file join $outdir [file rootname [file tail $source]].osdi]
    if {[file exists $osdi] && [file mtime $osdi] >= [file mtime $source]} {
        puts "model_build: $osdi is up to date"
        continue
    }
    file delete -force $osdi
    if {[catch {exec openvaf $source -o $osdi 2>@1} result]} {
        puts stderr "model_build: openvaf failed on $source: $result"
        exit 1
    }
    if {![file exists $osdi]} {
        puts stderr "model_build: openvaf wrote nothing for $source"
        exit 1
    }
    puts "model_build: $osdi"
}
