lappend auto_path [file join [file dirname [info script]] lib]
package require shelq::bench
package require shelq::measure
package require shelq::ilfd

# bands that the logic's search picks for 4.72 and 4.88 GHz, from vco_bank on
# the schematic (signoff sim signoff/shelq.toml vco_bank --corner C, band_4p72 and band_4p88)
set chosen {tt {8 5} ss {4 1} ff {14 10}}
set window {0.55 1.15}
set settle 12e-9
set stop 16e-9
set step 4e-12

set corner [bench::env corner]
if {![dict exists $chosen $corner]} {
    error "inj_drive: no chosen bands for corner $corner"
}

# the ilfd as the buffer's load, at its calibrated code
set code [dict get [ilfd::calibrate 147.5e6] code]
bench::figure ilfd_code $code %d

# output swing at inj, vco running on each chosen band at both ends of the drift window
set middle [expr {($settle + $stop) / 2}]
set swings {}
set commons {}
foreach band [dict get $chosen $corner] {
    foreach vctrl $window {
        set name swing_${band}_[format %03.0f [expr {100 * $vctrl}]]
        set path [file join [bench::dir] $name.txt]
        set body "[ilfd::vco_circuit $band $vctrl $code]
.option method=trap
.tran $step $stop $settle $step
.control
set wr_vecnames
set wr_singlescale
run
let vdiff = v(vco_p) - v(vco_n)
wrdata $path vdiff v(inj)
rusage
.endc
"
        ilfd::run $name $body
        set data [measure::read_wrdata $path]
        set times [dict get $data time]
        set edges [measure::crossings $times [dict get $data vdiff] 0 rise]
        if {[llength $edges] < 10} {
            error "inj_drive: vco did not run on band $band at $vctrl V"
        }
        set frequency [measure::frequency $edges]
        set early_times {}
        set early_values {}
        set late_times {}
        set late_values {}
        foreach time $times value [dict get $data v(inj)] {
            if {$time <= $middle} {
                lappend early_times $time
                lappend early_values $value
            } else {
                lappend late_times $time
                lappend late_values $value
            }
        }
        set early [measure::tone_amplitude $early_times $early_values $frequency]
        set late [measure::tone_amplitude $late_times $late_values $frequency]

        # a swing still moving by 3 % over the last 4 ns has not settled
        if {abs($late - $early) > 0.03 * $late} {
            error "inj_drive: swing on band $band at $vctrl V still settling\
                    ([format %.3f $early] V, then [format %.3f $late] V)"
        }
        set total 0.0
        foreach value $late_values {
            set total [expr {$total + $value}]
        }
        set tag b${band}_[format %03.0f [expr {100 * $vctrl}]]
        bench::figure vco_ghz_$tag [expr {$frequency / 1e9}]
        bench::figure swing_v_$tag $late
        lappend swings $late
        lappend commons [expr {$total / [llength $late_values]}]
    }
}
lassign [measure::worst $swings min] smallest index
bench::figure swing_min_v $smallest
bench::figure common_v [lindex $commons $index]

# dc output with the vco held off, as during calibration
set body "[ilfd::chain $code ilfd ilfd::buffer_drive]
[ilfd::buffer_drive free]
.control
op
let rest = v(inj)
print rest
rusage
.endc
"
set log [ilfd::run rest $body]
bench::figure rest_v [bench::meas $log rest]

# output impedance at 4.8 GHz at the operating point of the loop, the ilfd
# current taken out through a probe so that only the buffer is seen
set circuit [ilfd::vco_circuit [lindex [dict get $chosen $corner] 0] 0.85 $code]
set front [ilfd::buffer_drive front]
if {[string first $front $circuit] < 0} {
    error "inj_drive: no vco_buf_inj in the chain"
}
set circuit [string map [list $front "xbufi vdd 0 inj_bias_en ibn_bufi vco_p vco_n out vco_buf_inj
vprobe out inj 0
itest 0 out dc 0 ac 1"] $circuit]
set body "$circuit
.control
ac lin 1 4.8g 4.8g
let zout = v(out) / (1 - i(vprobe))
let r_out = real(zout)
let x_out = imag(zout)
print r_out x_out
rusage
.endc
"
set log [ilfd::run output $body]
bench::figure r_out_ohm [bench::meas $log r_out] %.1f
bench::figure x_out_ohm [bench::meas $log x_out] %.1f
bench::figure cpu_s $ilfd::cpu %.1f
