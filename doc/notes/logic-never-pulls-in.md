# Lock timeout of the sequencer not held by any logic case

## Seen

With the LOCKING timeout deleted from rtl/shelq_seq.sv, every case of the logic bench passed, because every case pulled in and locked long before 20 us.

## Cause

No case kept the loop from pulling in, so the only path from LOCKING back to PRESET without a lock was never taken.

## Fix

Case never_pulls_in (tt, 150 MHz, 256-cycle windows) reverses the bench's pump, so the loop pushes vctrl away from lock and phase_ok never holds. The host waits for lock entry, then for lost_lock, then for eight more ILFD counts, and ends. The case requires that the logic never locked, that lost_lock came 1500 clk cycles (20 us at 150 MHz) after the pump was enabled within three clk cycles, that the pump was off after the loss, and that the eight ILFD counts of a full recalibration followed it. The reversed pump is a bench setting only.

The first run missed with "no lock entry", because the host gave up after its 60 us limit while the band search was still running (lock entry comes at about 90 us). The limit is now 150 us. The case then passed with lost_lock 20.00 us after the pump enable and eight ILFD counts after it (32 s). With the timeout branch deleted in a scratch copy of rtl/shelq_seq.sv, the case missed with "no lost_lock after the pump was enabled at 90034.790 ns" (446 s, with the old 600 us limit).

## Run

Model fitted at tt by fit::corner in this bench's own run; `tclsh benches/logic.tcl never_pulls_in` on a scratch copy of the repository whose bench reads that fit, and on a scratch copy with the LOCKING timeout deleted.
