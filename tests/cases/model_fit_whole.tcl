# fitted values with every key, a comment and a blank line, for the reader's test
corner ff
vdd 1.89

vco_band_hz {5.50e9 5.44e9 5.38e9 5.32e9 5.26e9 5.20e9 5.14e9 5.08e9 5.02e9 4.96e9 4.90e9 4.84e9 4.78e9 4.72e9 4.66e9 4.60e9}
kvco_hz_v {1.8e8 1.8e8 1.8e8 1.8e8 1.8e8 1.8e8 1.8e8 1.8e8 1.7e8 1.7e8 1.7e8 1.7e8 1.7e8 1.7e8 1.7e8 1.7e8}
kvco2_hz_v2 {-2e7 -2e7 -2e7 -2e7 -2e7 -2e7 -2e7 -2e7 -2e7 -2e7 -2e7 -2e7 -2e7 -2e7 -2e7 -2e7}
ilfd_code_hz {1.33e9 1.30e9 1.27e9 1.24e9 1.22e9 1.20e9 1.17e9 1.15e9}
ilfd_target_hz 1.208e9
ilfd_lock_hz 4.3e7
icp_code_a {2.2e-4 2.9e-4 3.6e-4 4.3e-4}
r_ohm 15000
c1_f 11e-12
c2_f 0.8e-12
vpreset_v 0.88
pfd_reset_s 280e-12
pfd_delay_s 220e-12
div_delay_s 620e-12
wake_s 103e-9
droop_v 4e-6
