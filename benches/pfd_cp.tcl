lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::pump

set levels {0.45 0.85 1.25}
set cpu 0.0

# detector alone at zero lag, loaded by the pump
set timing [pump::detector]
bench::figure reset_overlap_ps [expr {1e12 * [dict get $timing reset_overlap_s]}]
bench::figure delay_ps [expr {1e12 * [dict get $timing delay_s]}]
set cpu [expr {$cpu + [dict get $timing cpu_s]}]

# static offset, dead zone and slope gain over the window at code 1
set worst 0.0
set flattest Inf
foreach level $levels {
    set tag [string map {. _} $level]
    set result [pump::slope $level 1]
    set offset [dict get $result offset_s]
    set dc [expr {([dict get $result up_a] + [dict get $result dn_a]) / 2}]
    set ratio [expr {[dict get $result icp_eff_a] / [dict get $result wide_a]}]
    bench::figure static_error_ps_$tag [expr {1e12 * $offset}]
    bench::figure dead_zone_ratio_$tag $ratio
    bench::figure slope_gain_$tag [expr {[dict get $result icp_eff_a] / $dc}]
    if {abs($offset) > abs($worst)} {
        set worst $offset
    }
    set flattest [expr {min($flattest, $ratio)}]
    set cpu [expr {$cpu + [dict get $result cpu_s]}]
    if {$level == 0.85} {
        set mid $result
    }
}
bench::figure dead_zone_ratio $flattest
bench::figure icp_eff_ua_code1 [expr {1e6 * [dict get $mid icp_eff_a]}]

# static offset of every other code at mid window, from the chord
foreach code {0 1 2 3} {
    if {$code == 1} {
        set offset [dict get $mid offset_s]
        set dc [list [dict get $mid up_a] [dict get $mid dn_a]]
    } else {
        set result [pump::offset 0.85 $code]
        set offset [dict get $result offset_s]
        set cpu [expr {$cpu + [dict get $result cpu_s]}]
        set dc [pump::dc 0.85 $code]
    }
    bench::figure icp_dc_ua_code$code [expr {1e6 * ([lindex $dc 0] + [lindex $dc 1]) / 2}]
    bench::figure static_error_ps_code$code [expr {1e12 * $offset}]
    if {abs($offset) > abs($worst)} {
        set worst $offset
    }
}
bench::figure static_error_ps [expr {1e12 * abs($worst)}]
bench::figure cpu_s $cpu
