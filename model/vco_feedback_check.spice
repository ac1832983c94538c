* vco_feedback known answer, div4 at a sixteenth of the curve and its first edge after the release
.param f0=4.8g v0=0.85 kvco=87meg kvco2=20meg delay=300p release=5n
.model feedback_first vco_feedback f0={f0} v0={v0} kvco={kvco} kvco2={kvco2} fnom=4.8g ratio=16 delay={delay}
ven en 0 1.8
vrst rst 0 pwl(0 1.8 {release - 25p} 1.8 {release + 25p} 0)
vlow low 0 0.85
vhigh high 0 1.15
nlow low en rst low_out feedback_first
nhigh high en rst high_out feedback_first
.options method=trap trtol=0.3
.meas tran first when v(low_out)=0.9 rise=1
.meas tran low_start when v(low_out)=0.9 rise=2
.meas tran low_stop when v(low_out)=0.9 rise=12
.meas tran high_start when v(high_out)=0.9 rise=2
.meas tran high_stop when v(high_out)=0.9 rise=12
.meas tran f_low param='16*10/(low_stop-low_start)'
.meas tran f_high param='16*10/(high_stop-high_start)'
.meas tran expected_low param='f0'
.meas tran expected_high param='f0+kvco*0.3+kvco2*0.09'
.meas tran expected_first param='release+delay+16/(4*4.8g)'
.control
pre_set num_threads=1
pre_osdi build/model/vco_feedback.osdi
tran 1p 45n 0 5p uic
quit
.endc
.end
