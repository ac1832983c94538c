lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure

set fvco 4.8e9
set fout [expr {$fvco / 2}]
set vdd [bench::env vdd]
set settle 10e-9
set cycles 9
set stop [expr {$settle + $cycles / $fout}]
set step [expr {1 / (50 * $fvco)}]
set wrdata [file join [bench::dir] quad_edges.txt]

# tank drive, 1.2 V peak differential about 0.8 V, 50 ohm each side
set body "
vsup vdd 0 {vdd}
vdrv vdd_out 0 {vdd}
vstandby standby 0 0
vvco_en vco_en 0 {vdd}
vinj_en inj_bias_en 0 0
vcp_en cp_en 0 0
vtank_p tank_p_src 0 sin(0.8 0.6 $fvco 0 0 0)
vtank_n tank_n_src 0 sin(0.8 0.6 $fvco 0 0 180)
rtank_p tank_p_src tank_p 50
rtank_n tank_n_src tank_n 50

xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias
xbufd vdd 0 vco_en ibn_bufd tank_p tank_n div_p div_n vco_buf_div
xcml vdd 0 standby ibn_cml div_p div_n i_p i_n q_p q_n cml_div2
xoip vdd_out 0 standby i_p i_n clk_i_p cml2cmos
xoin vdd_out 0 standby i_n i_p clk_i_n cml2cmos
xoqp vdd_out 0 standby q_p q_n clk_q_p cml2cmos
xoqn vdd_out 0 standby q_n q_p clk_q_n cml2cmos
cload_ip clk_i_p 0 200f
cload_qp clk_q_p 0 200f
cload_in clk_i_n 0 200f
cload_qn clk_q_n 0 200f

* diode loads on the bias outputs that this bench leaves unused
xload_vco ibp_vco ibp_vco vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
xload_ilfd ibp_ilfd ibp_ilfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
xload_bufi ibn_bufi ibn_bufi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xload_cp ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
cload_preset vpreset 0 1p
cload_vinj vinj 0 1p

.option method=trap
.control
tran $step $stop 0 $step
meas tran i_out avg i(vdrv) from=$settle to=$stop
let ip = v(clk_i_p)
let qp = v(clk_q_p)
let in = v(clk_i_n)
let qn = v(clk_q_n)
set wr_vecnames
set wr_singlescale
wrdata $wrdata ip qp in qn
rusage time
quit
.endc
"
set log [bench::ngspice [bench::deck quad $body {}]]

# settled edges of the four phases
set data [measure::read_wrdata $wrdata]
set times [dict get $data time]
foreach phase {ip qp in qn} {
    set values {}
    set settled_times {}
    foreach time $times value [dict get $data $phase] {
        if {$time >= $settle} {
            lappend settled_times $time
            lappend values $value
        }
    }
    dict set rises $phase [measure::crossings $settled_times $values [expr {$vdd / 2}] rise]
    dict set falls $phase [measure::crossings $settled_times $values [expr {$vdd / 2}] fall]
}

set spacing [measure::quadrature_error [dict get $rises ip] [dict get $rises qp] [dict get $rises in] [dict get $rises qn]]

# duty cycle of every complete period, worst over the phases
set duty_error 0.0
foreach phase {ip qp in qn} {
    set rise_edges [dict get $rises $phase]
    set fall_edges [dict get $falls $phase]
    set count 0
    foreach start [lrange $rise_edges 0 end-1] next [lrange $rise_edges 1 end] {
        foreach fall $fall_edges {
            if {$fall > $start && $fall < $next} {
                set error [expr {abs(100.0 * ($fall - $start) / ($next - $start) - 50.0)}]
                if {$error > $duty_error} {
                    set duty_error $error
                }
                incr count
                break
            }
        }
    }
    if {$count < 2} {
        error "quad: $phase has fewer than two complete periods"
    }
}

bench::figure spacing_error_deg $spacing
bench::figure duty_error_pct $duty_error
bench::figure output_current_ma [expr {-[bench::meas $log i_out] * 1e3}]
bench::figure cpu_s [bench::cpu $log]
