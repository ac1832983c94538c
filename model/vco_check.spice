* vco known answer, frequency at two control voltages
.param f0=4.8g v0=0.85 kvco=87meg kvco2=20meg
.model vco_first vco f0={f0} v0={v0} kvco={kvco} kvco2={kvco2}
ven en 0 1.8
vlow low 0 0.85
vhigh high 0 1.15
nlow low en low_p low_n vco_first
nhigh high en high_p high_n vco_first
.options method=trap
.meas tran low_start when v(low_p)=0.9 rise=10
.meas tran low_stop when v(low_p)=0.9 rise=90
.meas tran high_start when v(high_p)=0.9 rise=10
.meas tran high_stop when v(high_p)=0.9 rise=90
.meas tran f_low param='80/(low_stop-low_start)'
.meas tran f_high param='80/(high_stop-high_start)'
.meas tran expected_low param='f0'
.meas tran expected_high param='f0+kvco*0.3+kvco2*0.09'
.control
pre_set num_threads=1
pre_osdi build/model/vco.osdi
tran 4p 20n 0 4p uic
quit
.endc
.end
