# datasheet plots from the bench folders of one signoff run: tclsh scripts/plots.tcl RUNDIR
# writes doc/plots/vco_tuning.png and doc/plots/loop_lock.png with gnuplot
lappend auto_path [file join [file dirname [info script]] lib]
package require shelq::measure
package require shelq::vco

set rundir [lindex $argv 0]
if {$rundir eq "" || ![file isdirectory $rundir]} {
    puts stderr "usage: tclsh scripts/plots.tcl RUNDIR (the spec folder of a signoff run)"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root doc plots]
file mkdir $outdir
set scratch [file join $root build plots]
file mkdir $scratch

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} result]} {
        error "plots: gnuplot failed: $result"
    }
}

# vco tuning curves at tt: each band's run holds vctrl at 0.85, 0.45 and 1.25 V in turn
set bank [file join $rundir vco_bank tt]
set lines [open [file join $scratch tuning.dat] w]
foreach path [lsort [glob -directory $bank band*_main.txt]] {
    regexp {band(\d+)_main\.txt$} [file tail $path] -> band
    set band [scan $band %d]
    set levels {0.85 0.45 1.25}
    set frequencies [vco::level_frequencies [measure::read_wrdata $path] [llength $levels] "band $band"]
    foreach v [lsort -real $levels] {
        puts $lines "$band $v [expr {[lindex $frequencies [lsearch -real $levels $v]] / 1e9}]"
    }
}
close $lines
gnuplot "
set terminal pngcairo size 640,420 font ',10'
set output '[file join $outdir vco_tuning.png]'
set title 'VCO bank at tt, schematic, settled tank at 0.45, 0.85 and 1.25 V (bench vco_bank)' noenhanced
set xlabel 'vctrl (V)'
set ylabel 'frequency (GHz)'
set grid
set key off
set xrange \[0.4:1.3\]
plot for \[band=0:15\] '[file join $scratch tuning.dat]' using (\$1 == band ? \$2 : NaN):3 with linespoints pt 7 ps 0.5, 4.72 with lines dt 2 lc rgb 'black', 4.88 with lines dt 2 lc rgb 'black'
"

# lock transient at tt: phase error by reference cycle and vctrl
set loop [file join $rundir loop tt]
set data [measure::read_wrdata [file join $loop loop.dat]]
set times [dict get $data time]
set half [expr {[lindex [lsort -real [dict get $data v(ref_clk)]] end] / 2}]
set ref [measure::edges $times [dict get $data v(ref_clk)] $half rise]
set fb [measure::edges $times [dict get $data v(fb_clk)] $half rise]
set errors [measure::phase_errors $ref $fb]
set out [open [file join $scratch phase.dat] w]
set cycle 0
foreach error $errors {
    puts $out "[incr cycle] [expr {$error * 1e12}]"
}
close $out
# ngspice's own step varies, so vctrl is written once every 100 ps of simulated time
set out [open [file join $scratch vctrl.dat] w]
set next 0.0
foreach t $times v [dict get $data v(vctrl)] {
    if {$t >= $next} {
        puts $out "[expr {$t * 1e6}] $v"
        set next [expr {$t + 100e-12}]
    }
}
close $out
gnuplot "
set terminal pngcairo size 640,480 font ',10'
set output '[file join $outdir loop_lock.png]'
set multiplot layout 2,1 title 'Settling run at tt from the preset, 1 ns initial error (bench loop)' noenhanced
set grid
set key off
set xlabel 'reference cycle'
set ylabel 'phase error (ps)'
plot '[file join $scratch phase.dat]' using 1:2 with linespoints pt 7 ps 0.4
set xlabel 'time (us)'
set ylabel 'vctrl (V)'
plot '[file join $scratch vctrl.dat]' using 1:2 with lines
unset multiplot
"
puts "plots: [file join $outdir vco_tuning.png] [file join $outdir loop_lock.png]"
