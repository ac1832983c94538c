* ilfd known answer, locked, pulled and free-running against Adler's equation
.param ffree=1.2g flock=48meg
.model vco_sweep vco f0=4.8g v0=0 kvco=1g amp=0.8
.model ilfd_first ilfd ffree={ffree} flock={flock} ratio=4 ainj=0.8
von on 0 1.8
voff off 0 0

* centre, 3 % above (inside the range), 6 % above (outside), no injection
vcentre centre 0 0
vinside inside 0 0.144
voutside outside 0 0.288
ncentre centre on centre_p centre_n vco_sweep
ninside inside on inside_p inside_n vco_sweep
noutside outside on outside_p outside_n vco_sweep
nfree centre off free_p free_n vco_sweep
ncentre_divider centre_p centre_n centre_out centre_outn ilfd_first
ninside_divider inside_p inside_n inside_out inside_outn ilfd_first
noutside_divider outside_p outside_n outside_out outside_outn ilfd_first
nfree_divider free_p free_n free_out free_outn ilfd_first
.options method=trap

.meas tran centre_start when v(centre_out)=0.9 rise=20
.meas tran centre_stop when v(centre_out)=0.9 rise=60
.meas tran inside_start when v(inside_out)=0.9 rise=20
.meas tran inside_stop when v(inside_out)=0.9 rise=60
.meas tran free_start when v(free_out)=0.9 rise=20
.meas tran free_stop when v(free_out)=0.9 rise=60
.meas tran f_centre param='40/(centre_stop-centre_start)'
.meas tran f_inside param='40/(inside_stop-inside_start)'
.meas tran f_free param='40/(free_stop-free_start)'
.meas tran expected_centre param='1.2g'
.meas tran expected_inside param='4.944g/4'
.meas tran expected_free param='ffree'

* pulled: the mean frequency over whole beats is ffree + df - sqrt(df^2 - flock^2)
.meas tran outside_start when v(outside_out)=0.9 rise=100
.meas tran outside_stop when v(outside_out)=0.9 rise=1100
.meas tran f_outside param='1000/(outside_stop-outside_start)'
.meas tran expected_outside param='ffree+72meg-sqrt(72meg**2-flock**2)'
.control
pre_set num_threads=1
pre_osdi build/model/vco.osdi
pre_osdi build/model/ilfd.osdi
tran 4p 950n 0 4p uic
quit
.endc
.end
