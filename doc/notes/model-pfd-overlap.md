# Model detector overlap 210 ps

The behavioural detector was set with its AND delay at the reset delay less one gate delay, for 200 ps of UP and DN overlap. A 60 ns run of the first-cut loop, with up_a and dn_a written out, showed 210 ps between the DN rise and the common fall.

The d_dff clears its output after its reset delay and then adds its fall delay, so the flip-flop contributes two gate delays to the reset path.

The AND delay is now pfd_reset less two gate delays. The same 60 ns run then showed an overlap of 200 ps.
