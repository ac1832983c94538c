lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::top

set vdd [bench::env vdd]
set target $::top::fvco
# the ILFD loads vco_buf_inj at its mid code, as in the VCO benches
set code $::top::code_default
# the buffers' coupling caps and the converters' self-bias settle over tens of nanoseconds
set stop 66e-9
set window 10e-9
set step $::top::step
set wrdata [file join [bench::dir] quad_edges.txt]
set started [clock milliseconds]

# the band the logic picks at the preset, and the vctrl that holds it at the target
lassign [top::choose_band $target $code] band tried
lassign [top::solve_vctrl $band $target $code] vctrl kvco

# The path as in shelq_pll, each phase with its lane load. The tank starts from a
# differential kick that leaves no charge on the buffers' coupling caps, because an
# uneven start (.ic) holds a clock duty offset for tens of nanoseconds.
top::require_cells {cml_div2 ilfd ilfd_buf cml2cmos}
set body [top::vco_circuit $band $code $vctrl]
append body [top::vco_loads]
append body "
.ic v(ilfd_p)=1.0 v(ilfd_n)=0.4
ikick vco_p vco_n pulse(0 1m 0 10p 10p 100p 1)
vdrv vdd_out 0 {vdd}
xoip vdd_out 0 standby i_p i_n clk_i_p cml2cmos
xoin vdd_out 0 standby i_n i_p clk_i_n cml2cmos
xoqp vdd_out 0 standby q_p q_n clk_q_p cml2cmos
xoqn vdd_out 0 standby q_n q_p clk_q_n cml2cmos
cload_ip clk_i_p 0 200f
cload_qp clk_q_p 0 200f
cload_in clk_i_n 0 200f
cload_qn clk_q_n 0 200f

.option method=trap
.control
tran $step $stop 0 $step
meas tran i_out avg i(vdrv) from=[expr {$stop - $window}] to=$stop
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
set log [bench::ngspice [bench::deck quad $body {spice/coils.spice}]]

# edges of the four phases in the last window, and in each half of it
proc within {edges from to} {
    dict map {phase times} $edges {
        lmap t $times {
            if {$t < $from || $t > $to} continue
            set t
        }
    }
}

set data [measure::read_wrdata $wrdata]
set times [dict get $data time]
set from [expr {$stop - $window}]
set middle [expr {$stop - $window / 2}]
foreach phase {ip qp in qn} {
    set values [dict get $data $phase]
    dict set rises $phase [measure::edges $times $values [expr {$vdd / 2}] rise]
    dict set falls $phase [measure::edges $times $values [expr {$vdd / 2}] fall]
}
set rises [within $rises $from $stop]
set falls [within $falls $from $stop]

set spacing [measure::quadrature_error {*}[dict values $rises]]

# every mean gap must hold still between the halves of the window
set drift 0.0
foreach early [measure::quadrature_gaps {*}[dict values [within $rises $from $middle]]] \
        late [measure::quadrature_gaps {*}[dict values [within $rises $middle $stop]]] {
    set drift [expr {max($drift, abs($late - $early))}]
}
if {$drift > 0.05} {
    error "quad: a gap moves [format %.3f $drift] deg between the window's halves, the path has not settled"
}

set output_hz [measure::frequency [dict get $rises ip]]
if {abs($output_hz / ($target / 2) - 1) > 0.005} {
    error "quad: the path runs at [format %.4g $output_hz] Hz, not within 0.5 % of [format %.4g [expr {$target / 2}]] Hz"
}

set duty_error [measure::duty_error $rises $falls]

bench::figure spacing_error_deg $spacing
bench::figure spacing_drift_deg $drift
bench::figure duty_error_pct $duty_error
bench::figure band $band %d
bench::figure vctrl_v $vctrl
bench::figure output_ghz [expr {$output_hz / 1e9}] %.5g
bench::figure output_current_ma [expr {-[bench::meas $log i_out] * 1e3}]
bench::figure quad_cpu_s [bench::cpu $log]
bench::figure cpu_s [expr {([clock milliseconds] - $started) / 1000.0}]
