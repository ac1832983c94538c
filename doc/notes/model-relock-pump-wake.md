# Relock with the logic's wake edges and the pump's wake

The relock run of bench model now follows the wake from standby as the sequencer runs it, and its pump follows the transistor pump after cp_en.

## Wake edges

The clk edges from the wake write are taken from shelq_ctrl itself. The bench runs a short Icarus testbench (tests/cases/wake_sequence_tb.sv, about 0.1 s) that locks on written codes with phase_ok high, sleeps, writes the wake and counts the clk edges from the edge that takes the write until standby falls, div_rst falls and cp_en rises (model::wake_edges). The sequencer's clock starts again on the edge after the write, which moves STANDBY to WAKE. WAKE lasts wake_cycles + 1 edges and WAKE_TG one, and the registered controls follow the state by an edge.

| Control | clk edges after the wake write (wake_cycles 48) |
|---|---|
| standby low | 2 |
| tg_en high | 51 |
| div_rst low (release) | 52 |
| cp_en high | 52 |

The path from standby does not pass LOCK_ENTRY, so the pump is enabled with the release and not 20 clk cycles ahead of it as at a cold start. Its currents therefore start about 330 ns after the release, and the detector runs without them until then.

The release is placed 52 clk periods after the write edge plus the divider deck's release delay. The earlier count added the analog wake delay (wake_s) to 51 clk periods, which the logic does not wait for, so the release now comes 112, 130 and 89 ns sooner at tt, ss and ff. The bench prints awake_margin_ns, the time between the fall of standby and the release less wake_s, and prints no relock_us when it is not positive, because the blocks would then still be waking at the release.

## Pump wake

fit::pump_wake runs in the bench at the preset level and the pump code of 150 MHz, as in bench logic. The deck's pump currents are multiplied by its up and down gains on the time since cp_en rose. The lines that do this come from pump::wake_lines, which bench logic also uses, and its decks are unchanged. Without a wake in the parameters, model::loop_deck writes the same deck as before, so benches loop and cycles do not change.

## Figures

| Corner | release_us | Pump at half current (up, down) | Loop part, early and late end | relock_us before | relock_us after |
|---|---|---|---|---|---|
| tt | 0.694 | 344.6, 342.8 ns | 0.463, 0.803 us | 1.256 | 1.497 |
| ss | 0.694 | 332.5, 327.9 ns | 0.723, 0.789 us | 1.333 | 1.483 |
| ff | 0.694 | 334.1, 331.0 ns | 0.430, 0.750 us | 1.199 | 1.443 |

(model, fitted at each corner in the same run; the loop part is measured from the release)

The row is met at every corner with at least 0.50 us to spare. The pump's wake adds about 0.28 to 0.35 us to the worse end, and the exact release count takes back about 0.1 us. With the earlier count the same runs would read 1.609, 1.613 and 1.532 us. The worse end is the late one at every corner, whose first feedback edge lags the first compared reference edge by 1153, 571 and 980 ps. While the pump has no current, the error stays within 20 ps of its first value at tt and ff. At ss it grows by about 170 ps over the first 48 reference cycles, because the vctrl line droops by about 130 mV in standby and its charge, shared with C1 when the TG closes, leaves the control voltage about 20 mV low until the pump acts. The deck closes the TG a few nanoseconds before the release, while the logic closes it one clk cycle (13.3 ns) before, so the deck leaves the VCO slightly further off at the release, which is the safe side.

The other figures of the bench are unchanged: loop bandwidth 4.152 to 4.337, 3.777 to 4.499 and 3.617 to 4.068 MHz, phase margin 56.99, 56.92 and 53.94 deg, and jitter 0.549 ps at tt. The two relock decks took 28.7, 32.4 and 32.8 s of CPU and the pump's wake fit 1.5, 1.4 and 2.0 s.

## Run

`signoff sim signoff/shelq.toml model --corner C --out build/signoff/relock_C` at tt, ss and ff, three runs at once. The figures before come from the whole run in the README's results.
