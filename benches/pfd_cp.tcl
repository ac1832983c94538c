lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::pump

set levels {0.45 0.85 1.25}
set cpu 0.0

# ref_clk from the kit buffer that the ports table names, fb_clk from the last /2
set pump::inputs chip
set drive [pump::drive]
bench::figure ref_edge_ps [expr {1e12 * [dict get $drive ref_edge_s]}]
bench::figure ref_delay_ps [expr {1e12 * [dict get $drive ref_delay_s]}]
bench::figure fb_delay_ps [expr {1e12 * [dict get $drive fb_delay_s]}]
set cpu [expr {$cpu + [dict get $drive cpu_s]}]

# detector alone at zero lag, loaded by the pump
set timing [pump::detector]
bench::figure reset_overlap_ps [expr {1e12 * [dict get $timing reset_overlap_s]}]
bench::figure delay_ps [expr {1e12 * [dict get $timing delay_s]}]
set cpu [expr {$cpu + [dict get $timing cpu_s]}]

# dead zone and slope gain over the window at code 1
set flattest Inf
foreach level $levels {
    set tag [string map {. _} $level]
    set result [pump::slope $level 1]
    set dc [expr {([dict get $result up_a] + [dict get $result dn_a]) / 2}]
    set ratio [expr {[dict get $result icp_eff_a] / [dict get $result wide_a]}]
    bench::figure dead_zone_ratio_$tag $ratio
    bench::figure slope_gain_$tag [expr {[dict get $result icp_eff_a] / $dc}]
    set flattest [expr {min($flattest, $ratio)}]
    set cpu [expr {$cpu + [dict get $result cpu_s]}]
    set offsets(1,$level) [dict get $result offset_s]
    if {$level == 0.85} {
        set currents(1) [list [dict get $result up_a] [dict get $result dn_a]]
        bench::figure icp_eff_ua_code1 [expr {1e6 * [dict get $result icp_eff_a]}]
    }
}
bench::figure dead_zone_ratio $flattest

# static offset over the window at every code, from the chord where no slope was run
set worst 0.0
foreach code {0 1 2 3} {
    foreach level $levels {
        if {![info exists offsets($code,$level)]} {
            set result [pump::offset $level $code]
            set offsets($code,$level) [dict get $result offset_s]
            set cpu [expr {$cpu + [dict get $result cpu_s]}]
        }
        set offset $offsets($code,$level)
        bench::figure static_error_ps_code${code}_[string map {. _} $level] [expr {1e12 * $offset}]
        if {abs($offset) > abs($worst)} {
            set worst $offset
        }
    }
    if {![info exists currents($code)]} {
        set currents($code) [pump::dc 0.85 $code]
    }
    bench::figure icp_dc_ua_code$code [expr {1e6 * ([lindex $currents($code) 0] + [lindex $currents($code) 1]) / 2}]
}
bench::figure static_error_ps [expr {1e12 * abs($worst)}]
bench::figure cpu_s $cpu
