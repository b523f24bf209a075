# Margin and distortion with slow transistors and low passives

At ss_cold_rc_low (ss, 1.62 V, 0 °C, res and cap low) the first release gave 40.8° of differential margin in range A, 46.1° in range B and −41.5 dBc of range A THD, while ss_cold with high passives gave 54.3°, 61.8° and −46.7 dBc. Every figure below is from the schematic, with `signoff sim` of the loop and thd benches on scratch copies of the cells.

## Margin

Low Rf and Cr lift the Rf·Cr zero from 7.2 to about 9.5 MHz, and low Miller capacitors lift the GBP to about 120 MHz, so the crossover stays near 13.6 MHz while the output pole falls with the slow transistors. A paper fit of the loop put the output pole near 42 MHz there, which caps range A near 42° whatever the crossover. Larger Cr gained little (range A 42.2° with Cr_X at 54 pF, range B 50.1° with Cr_B at 84 pF), and output devices 1.5 times wider moved range A by 2° at most.

The lever is the Miller branch. A larger nulling resistor moves its zero down towards the crossover, where it returns the phase that the output pole takes, and a larger capacitor brings the crossover down to meet it.

| Miller C, nulling R | pm_dm_a, rc_low | pm_dm_b, rc_low | pm_dm_a, ss_cold | bw_a, bw_b at ss_hot |
|---|---|---|---|---|
| 2.3 pF, 2.0 k (first release) | 40.8° | 46.1° | 54.3° | 8.3, 6.2 MHz |
| 2.3 pF, 4.0 k | 46.2° | 52.3° | 53.4° | |
| 3.2 pF, 2.0 k | 45.7° | 48.9° | 62.8° | |
| 4.2 pF, 3.0 k | 56.1° | 57.1° | 70.1° | 6.5, 4.97 MHz |
| 3.9 pF, 3.0 k (kept) | 54.6° | 56.2° | 67.8° | 6.6, 5.09 MHz |

The GBP falls from about 110 to 70 MHz at tt, which bandwidth can afford (5 and 4 MHz are the limits).

## Distortion

The harmonic that fails is the second. At 3 MHz the input common mode swings by 79 mV at rc_low against 60 mV at ss_cold, because lower Rf and Cr lower |1 + Y·Zf|. The common-mode loop then drives op and on with that swing (6.8 mV against 4.3 mV), and the output stage mixes it with the differential drive. Attempts, range A THD at rc_low with the 4.2 pF, 3.0 k branch unless stated:

| Change | THD at rc_low | Kept |
|---|---|---|
| none (Miller 2.3 pF, 2.0 k) | −41.5 dBc | |
| Miller 4.2 pF, 3.0 k alone | −41.2 dBc | yes, for the margin |
| cascode bias resistors 25% longer (higher folding nodes, lower vbpc) | −41.1, −41.8 dBc | no |
| input pair 7.2 mm per side | −41.4 dBc | no |
| range switch nfet doubled | −41.9 dBc | yes |
| output devices 1.5 times wider | −43.1 dBc | no, 22 mW at tt |
| cmfb sense 41 k per side with a 68 pF lag | −45.4 dBc, pm_cm_a 54.6° | yes |
| range switch doubled and cmfb sense 41 k with a 68 pF lag together | −46.0 dBc, startup 9.7 µs at ss_cold | yes |

A weaker common-mode loop above 1 MHz lowers the swing on op and on, so the sense resistors were raised from 30 to 41 k per side, and the lag capacitor from 53 to 68 pF keeps the common-mode margin. Sense resistors of 57 k reached −49.8 dBc but left 31.8° of common-mode margin, and a 57 pF lag capacitor with 41 k left 49.6°. The slower common-mode loop also lengthens start-up (8.4 µs at ss_cold against 4.8), which sets how far this can go.

With Miller 3.9 pF and 3.0 k, 41 k sense resistors, a 68 pF lag capacitor and a 14.4 mm range switch, range A THD is −46.0 dBc at rc_low and every other row holds at the five corners on the schematic. The kept design's margins at rc_low are 54.6° (pm_dm_a), 56.2° (pm_dm_b), 54.2° (pm_cm_a) and 62.7° (pm_cm_b); its ss_cold figure of 67.8° was read later with `signoff sim signoff/sahel_echo.toml loop --corner ss_cold --schematic`, after the drawn blocks lost their wire estimates.

## Extracted

With rx_fc and rx_out extracted and the cmfb lag leg raised to 3.3 k (the design note "Common-mode loop on the extracted core"), `signoff run signoff/sahel_echo.toml` gives at ss_cold_rc_low 53.9° (pm_dm_a), 55.3° (pm_dm_b), 51.2° (pm_cm_a), 62.8° (pm_cm_b) and −45.8 dBc (thd_a).
