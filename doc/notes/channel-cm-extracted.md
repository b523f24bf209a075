# Common-mode loop on the extracted core

The common-mode loop now has a tail cascode in rx_fc and no sense bypass (the design note "Common-mode loop"). Start-up without the bypass, with rx_fc and rx_out extracted by the merged extraction (`signoff sim signoff/sahel_echo.toml startup --corner CORNER`, ramp case first, then preset):

| Corner | Settling (µs) | Final common mode (V) |
|---|---|---|
| tt | 4.70, 5.12 | 0.700 |
| ss_cold | 6.05, 6.08 | 0.691 |
| ss_hot | 5.88, 6.05 | 0.694 |
| ff_cold | 2.22, 4.14 | 0.704 |
| ss_cold_rc_low | 3.98, 4.27 | 0.692 |

## History

The rest of this note describes the loop before the tail cascode, with the 3.3 kΩ lag leg and the sense bypass.

With rx_fc and rx_out extracted, the common-mode loop lost margin and, at the slow corners, its start-up. Every figure here is from `signoff sim signoff/sahel_echo.toml BENCH --corner CORNER` on scratch copies of the project (rx_fc and rx_out extracted, the other blocks schematic) unless it says schematic (`--schematic`).

### Margin at ss_cold_rc_low

pm_cm_a at ss_cold_rc_low fell from 54.2° on the schematic to 43.8° extracted, with the crossover moving from 2.72 to 2.14 MHz. Extracting rx_fc alone gave 46.3°. The loop gain near the crossover is 1.3 dB lower extracted, and the phase there is steep: the return ratio reads −137° at 2 MHz and −122° at 3.2 MHz, because the lag on the sense midpoint (pole near 0.1 MHz, zero near 0.8 MHz) still takes phase below 3 MHz. A lower crossover therefore costs margin quickly.

### Attempts

| Change in rx_cmfb | pm_cm_a, rc_low | thd_a, rc_low | startup, ss_cold |
|---|---|---|---|
| none (lag leg 3.0 k, 68 pF) | 43.8° | −47.1 dBc | ramp case not settled in 20 µs |
| lag leg 3.3 k (kept) | 51.2° | −45.8 dBc | ramp case not settled in 20 µs |
| lag leg 3.7 k | 56.8° | −44.7 dBc | 15.3 µs (ramp) |
| lag leg 4.3 k, 5.6 k (schematic) | 63.5°, 64.8° | −43.9, −42.4 dBc | 6.3, not run |
| lag capacitor 100 pF (schematic) | 58.9° | −47.6 dBc | not settled in 20 µs |
| lag capacitor 136 pF (schematic) | 61.7° | −47.6 dBc | latched, outputs at 1.42 V |
| lag leg 3.7 k with 100 pF (schematic) | 64.7° | −45.6 dBc | 10.5 µs |
| lag leg 3.3 k with the sense bypass (kept) | 51.2° | −45.8 dBc | 5.9 µs (ramp), 5.0 µs (preset) |

A longer lag leg raises the loop gain above the lag zero, which moves the crossover up to where the phase has recovered, but the stronger loop at 3 MHz drives op and on harder with the input common-mode swing, and range A THD falls (the design note "Margin and distortion with slow transistors and low passives"). A larger lag capacitor moves the pole and the zero down together and keeps the gain at 3 MHz, but it slows the loop's large-signal recovery, and start-up fails. The 3.3 k leg is the longest that keeps thd_a within −45 dBc at rc_low on the extracted core.

### Start-up at the slow corners

Extracted, the ramp case of the startup bench at ss_cold ended in a limit cycle: after the supply ramp both outputs swung together from rail to rail with a period of about 3 µs for the rest of the 20 µs run, while the preset case settled in about 5 µs. On the schematic the same case settles in 8.5 µs. The common-mode return ratio is negative at low frequency (the loop through the pair and Rf is positive feedback alone, the design note "Common-mode loop reading and compensation"), and its phase passes within 10° of −180° near 1 MHz where the gain is still above one. The loop is therefore only conditionally stable. Sampled every 0.5 µs, the cycle is a relaxation: the outputs sit 1.5 to 2 µs at each rail, the pair's positive loop gives the hysteresis, and the sense midpoint, 20.5 kΩ against the 68 pF lag capacitor, is the timer. None of the lag changes above removes it.

The fix is a sense bypass in rx_cmfb: two lvt nfet diodes, one each way, across each 41 kΩ sense resistor. Once an output is about 0.6 V from the midpoint, the diodes pull the midpoint and the lag capacitor after it, so the loop corrects at once instead of overshooting to the other rail. At 0.25 V across, the swing of one side at full scale, each diode passes 0.02 to 4.6 nA over ss at 0 °C to ff at 85 °C, against about 6 µA in the sense resistor, and at 0.8 V it passes 77 to 135 µA (single-device dc sweeps). With the bypass, on scratch copies and then in the whole run of `.ci/run` (ramp case first, then preset):

| Bench, corner | Without | With the bypass |
|---|---|---|
| startup, ss_cold | 18 µs, not settled (ramp), 5.2 µs (preset) | 5.9 µs, 5.0 µs |
| startup, tt | 5.6 µs, 4.9 µs | 2.6 µs, 4.0 µs |
| startup, ss_hot | 6.4 µs, 4.8 µs | 3.7 µs, 4.7 µs |
| startup, ff_cold | 5.5 µs, 6.7 µs | 2.3 µs, 6.0 µs |
| startup, ss_cold_rc_low | 8.4 µs, 4.0 µs | 3.5 µs, 3.8 µs |
| loop, ss_cold_rc_low | pm_cm_a 51.2°, pm_dm_a 53.9° | 51.2°, 53.9° |
| thd, ss_cold_rc_low | −45.8 dBc | −45.8 dBc |
| ac and noise, tt | 8.50 and 6.51 MHz, 91.1 pA/√Hz | the same |

The whole run of the channel with the bypass is in the README and the datasheet.
