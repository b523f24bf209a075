# Common-mode loop on the extracted core

With rx_fc and rx_out extracted, the common-mode loop lost margin and, at the slow corners, its start-up. Every figure here is from `signoff sim signoff/sahel_echo.toml BENCH --corner CORNER` on scratch copies of the project (rx_fc and rx_out extracted, the other blocks schematic) unless it says schematic (`--schematic`).

## Margin at ss_cold_rc_low

pm_cm_a at ss_cold_rc_low fell from 54.2° on the schematic to 43.8° extracted, with the crossover moving from 2.72 to 2.14 MHz. Extracting rx_fc alone gave 46.3°. The loop gain near the crossover is 1.3 dB lower extracted, and the phase there is steep: the return ratio reads −137° at 2 MHz and −122° at 3.2 MHz, because the lag on the sense midpoint (pole near 0.1 MHz, zero near 0.8 MHz) still takes phase below 3 MHz. A lower crossover therefore costs margin quickly.

## Attempts

| Change in rx_cmfb | pm_cm_a, rc_low | thd_a, rc_low | startup, ss_cold |
|---|---|---|---|
| none (lag leg 3.0 k, 68 pF) | 43.8° | −47.1 dBc | ramp case not settled in 20 µs |
| lag leg 3.3 k (kept) | 51.2° | −45.8 dBc | ramp case not settled in 20 µs |
| lag leg 3.7 k | 56.8° | −44.7 dBc | 15.3 µs (ramp) |
| lag leg 4.3 k, 5.6 k (schematic) | 63.5°, 64.8° | −43.9, −42.4 dBc | 6.3, not run |
| lag capacitor 100 pF (schematic) | 58.9° | −47.6 dBc | not settled in 20 µs |
| lag capacitor 136 pF (schematic) | 61.7° | −47.6 dBc | latched, outputs at 1.42 V |
| lag leg 3.7 k with 100 pF (schematic) | 64.7° | −45.6 dBc | 10.5 µs |

A longer lag leg raises the loop gain above the lag zero, which moves the crossover up to where the phase has recovered, but the stronger loop at 3 MHz drives op and on harder with the input common-mode swing, and range A THD falls (the design note "Margin and distortion with slow transistors and low passives"). A larger lag capacitor moves the pole and the zero down together and keeps the gain at 3 MHz, but it slows the loop's large-signal recovery, and start-up fails. The 3.3 k leg is the longest that keeps thd_a within −45 dBc at rc_low on the extracted core.

## Start-up at the slow corners

Extracted, the ramp case of the startup bench at ss_cold ends in a limit cycle: after the supply ramp both outputs swing together from rail to rail with a period of about 3 µs for the rest of the 20 µs run, while the preset case settles in about 6 µs. On the schematic the same case settles in 8.5 µs. The common-mode return ratio is negative at low frequency (the loop through the pair and Rf is positive feedback alone, the design note "Common-mode loop reading and compensation"), and its phase passes within 10° of −180° near 1 MHz where the gain is still above one. The loop is therefore only conditionally stable: when the cmfb pairs and the output stage saturate, the effective gain falls, the crossover drops into that region, and the common mode oscillates. None of the changes above removes the phase dip, which needs a lower gain for the inner loop through the tail, and the row startup stays in signoff/pending with its figures.
