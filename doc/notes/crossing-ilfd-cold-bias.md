# ILFD window lost at -40 C with high resistors

## Seen

At the two crossings that pair -40 C with the high resistor and capacitor corner, the ILFD window at the calibrated code is about 4.2 to 4.7 % wide, and both ILFD rows miss on both benches. The VCO and both of its buffers run at about 60 to 65 % of their current at tt there, and the injection swing falls with them.

| Crossing | ilfd_lock f_low, f_high (GHz) | ilfd_core f_low, f_high (GHz) | Range, lock and core (%) | VCO current (mA) | VCO amplitude (V) | Delivered drive (V) |
|---|---|---|---|---|---|---|
| ss_cold | 4.7828, 4.8659 | 4.7796, 4.8667 | 4.16, 4.24 | 2.14 | 0.807 | 0.331 |
| ff_passive_high | 4.7714, 4.8765 | 4.768, 4.875 | 4.61, 4.65 | 2.05 | 0.974 | 0.312 |
| ff_hot (for comparison) | 4.6892, 4.9849 | 4.7013, 4.9778 | 8.55, 8.15 | 4.04 | 1.489 | 0.582 |
| tt (vco_bank only) | | | | 3.32 | 1.269 | |

The limits are at most 4.70 GHz and at least 4.90 GHz. The drive typed into bench ilfd_core is 0.5405, 0.4884 and 0.5173 V at tt, ss and ff. Every other row of these two crossings is met, among them the VCO band rows and lock_cycles_count.

## Cause

The bias core is a beta multiplier on res_high_po, whose current goes as one over the mobility and the square of the resistor. At -40 C the mobility is at its highest, which lowers the current, and the high resistor corner lowers it further (the filter's res_high_po reads 18.7 kOhm at ss_cold against 17.0 kOhm at tt). The mirrors carry the drop into the VCO (2.05 to 2.14 mA against 3.32 mA at tt), vco_buf_inj (0.85 to 0.93 mA against 1.42 mA) and vco_buf_div (0.69 to 0.76 mA against 1.17 mA). The injection swing at the ILFD falls to about 0.31 to 0.33 V, and the locking range falls with it. The signed-off corners never put the resistor high and the temperature low together. At ss the heat offsets the high resistors, and at ff the low resistors offset the cold.

## Fix

None in the blocks. Raising the mirror ratios by 1.6 to restore the cold current would add about 6.4 mW at tt (5.9 mA of VCO and buffer current at 1.8 V), which takes active power from 30.5 mW past its 36 mW row. A bias current that does not fall at the cold, high-resistor end needs a different reference (a temperature-compensated or bandgap-derived current), which changes the bias block and is listed as pending.

## Run

`make crossings` at commit ac5a530 (benches ilfd_lock, vco_bank, crossing_drive and ilfd_core at each crossing), and `signoff sim signoff/shelq.toml vco_bank --corner tt` at commit e9efe76 for the currents at tt. The ILFD core is the extraction of the drawn layout in every bench that holds it, and the other blocks are schematics.
