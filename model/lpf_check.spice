* lpf known answer, impedance of the filter against the formula
.param r=17k rtg=0.85k c1=12p c2=0.8p cs='c1*c2/(c1+c2)'
.model lpf_first lpf r={r} rtg={rtg} c1={c1} c2={c2}
iin 0 vctrl dc 0 ac 1
nlpf vctrl cap 0 lpf_first
* dc path for the operating point only
rdc vctrl 0 1e15
.meas ac z_100k find vm(vctrl) at=100k
.meas ac z_1meg find vm(vctrl) at=1meg
.meas ac z_10meg find vm(vctrl) at=10meg
.meas ac expected_100k param='sqrt(1+(6.2831853*100k*(r+rtg)*c1)**2)/(6.2831853*100k*(c1+c2)*sqrt(1+(6.2831853*100k*(r+rtg)*cs)**2))'
.meas ac expected_1meg param='sqrt(1+(6.2831853*1meg*(r+rtg)*c1)**2)/(6.2831853*1meg*(c1+c2)*sqrt(1+(6.2831853*1meg*(r+rtg)*cs)**2))'
.meas ac expected_10meg param='sqrt(1+(6.2831853*10meg*(r+rtg)*c1)**2)/(6.2831853*10meg*(c1+c2)*sqrt(1+(6.2831853*10meg*(r+rtg)*cs)**2))'
.control
pre_set num_threads=1
pre_osdi build/model/lpf.osdi
ac dec 10 100k 10meg
quit
.endc
.end
