# rx_range range A switch and its body

## Design

The range A branch on each side is closed by a transmission gate at the summing-node end. The summing node sits near 0.7 V, so the pfet half has less than 0.8 V of source-gate voltage and conducts almost nothing. The nfet half carries the branch and is sized alone, 14400 um wide (288 fingers of 50 um) at L = 0.15 um. Its p-well is tied to vss.

## Problem

A first 100 um probe nfet (L = 0.15 um) with its well on vss measured 180 ohm at ss_cold with 0.76 V on its channel. Back bias of 0.7 V raises the threshold, and at 1.62 V of gate drive and 0 C only about 0.1 V of overdrive is left. The same device with its well tied to the source measured 47 ohm.

## Fix

The nfet was widened to 2400 um (48 fingers), which gave 7.9 ohm at ss_cold and 0.76 V. The input common mode swings by about 62 mV at 3 MHz in the THD test, and at ss_cold the slope of that switch (about 77 ohm/V near 0.73 V) turned the swing into differential second harmonic. The nfet was then tripled to 7200 um, which gained 0.9 dB of THD at ss_cold, and doubled to 14400 um for range A THD at ss_cold_rc_low (see the note on margin and distortion with slow transistors and low passives). R_X was trimmed a little under 400 ohm for the 0.28 ohm of the 7200 um switch at tt; the 14400 um switch is 0.18 ohm there, which moves range A by less than 0.05 ohm.

A source-tied well was not used. It needs a deep n-well, which is outside the device set of the project and whose junctions are not modelled. In range B the switch drain follows outn through R_X, so a well held at the summing node would see its drain junction forward biased whenever outn falls about 0.5 V below the summing node, which happens when the outputs saturate during the transmit burst.

## On-resistance

The range_ron bench holds the switch nfet alone, with its gate at vdd, its p-well on vss and 1 mV from drain to source, and sweeps the channel voltage from 0.65 to 0.85 V. The row range_ron holds it to 10 ohm at 0.76 V at ss_cold, where the budget is set. The figures below come from `signoff sim signoff/sahel_echo.toml range_ron --corner NAME`, one corner at a time, on the schematic. The 7200 um switch was run at every corner before it was doubled, and the 14400 um switch at ss_cold.

| Channel voltage (V) | 7200 um, ss_cold (ohm) | 7200 um, tt (ohm) | 14400 um, ss_cold (ohm) |
|---|---|---|---|
| 0.65 | 0.654 | 0.238 | 0.327 |
| 0.70 | 1.09 | 0.280 | 0.547 |
| 0.75 | 2.23 | 0.344 | 1.11 |
| 0.76 | 2.64 | 0.360 | 1.32 |
| 0.80 | 5.73 | 0.448 | 2.86 |
| 0.85 | 18.7 | 0.640 | 9.37 |

| Corner | 7200 um at 0.76 V (ohm) |
|---|---|
| tt | 0.360 |
| ss_cold | 2.64 |
| ss_hot | 1.58 |
| ff_cold | 0.125 |
| ss_cold_rc_low | 2.64 |

The resistance scales with the number of fingers. The 14400 um figures are half of the 7200 um ones at every point of the ss_cold sweep to four digits, and the 7200 um figures are a third of those of the 2400 um switch within 1 %, so the other corners of the 14400 um switch are half of the table above. The pfet half changed the earlier figures by less than 1 % below 0.85 V and is left out.

## Common-mode sensitivity

The price of the vss well is a steep rise of on-resistance with the summing-node voltage. At ss_cold the 14400 um switch stays within the 10 ohm budget over the whole sweep. From 0.70 to 0.76 V it adds 0.8 ohm in series with the 449 ohm R_X branch, which moves range A by about 0.2 ohm (computed from the table and the range resistances of the ac bench). Distortion from the switch is small because the switch sees only a few millivolts and the even-order term is common to both sides.
