# Model bench stopped in the wake measurement

The model bench at tt (`signoff sim signoff/shelq.toml model --corner tt`) stopped in top::wake with "the ilfd is not locked to a quarter of the vco at the end of the record". The bench had fitted every block by then, but a bench that exits non-zero gives no figures, so the bandwidth, margin and jitter rows were lost with the relock row.

The wake record itself shows the ILFD locked. Over 50 to 100 ns after wake the VCO ran at 4.8191 GHz and the ILFD at a ratio of 4.0026, and from 150 ns to the end of the record (255 ns) the ratio held at 4.0000 (4.8245 GHz against 1.2061 GHz). The criterion of top::lock_time, which asks every ILFD cycle to move against the VCO edges by under 2 % of a VCO period, rejected that record.

The fix belongs in top::lock_time. Until then the bench cannot give a relock figure, and the scratch run that gave the figures of the model results used a wake delay of 150 ns read from this record, with the droop from top::standby_leakage.

The whole run on a clean clone stopped the same way at tt, with a record in which the ILFD runs at exactly four times below the VCO from 100 ns on (4.8245 against 1.2061 GHz). The edge times are interpolated between 4.17 ps steps, so one ILFD cycle measured against the VCO edges scatters by more than 0.02 of a VCO period while the average holds exactly. The test should judge the accumulated phase of the ILFD against the VCO over a span of cycles, which catches a slip and ignores the scatter.

top::lock_time now judges the ILFD phase accumulated against the VCO edges over spans of 16 ILFD edges. The whole run at tt (`signoff sim signoff/shelq.toml model --corner tt`) passed the wake step with a wake delay of 124 ns and a droop of 4.57 mV over 1 ms of standby.
