# rx_range range A switch and its body

## Design

The range A branch on each side is closed by a transmission gate at the summing-node end. The summing node sits near 0.7 V, so the pfet half has less than 0.8 V of source-gate voltage and conducts almost nothing. The nfet half carries the branch and is sized alone. Its p-well is tied to vss.

## Problem

A first 100 um probe nfet (L = 0.15 um) with its well on vss measured 180 ohm at ss_cold with 0.76 V on its channel. Back bias of 0.7 V raises the threshold, and at 1.62 V of gate drive and 0 C only about 0.1 V of overdrive is left. The same device with its well tied to the source measured 47 ohm.

## Fix

The nfet was widened to 2400 um (48 fingers of 50 um), which gives 7.9 ohm at ss_cold and 0.76 V and 0.84 ohm at tt and 0.7 V. The tt value is taken out of R_X, so the range A pair is 200 ohm at tt.

A source-tied well was not used. It needs a deep n-well, which is outside the device set of the project and whose junctions are not modelled. In range B the switch drain follows outn through R_X, so a well held at the summing node would see its drain junction forward biased whenever outn falls about 0.5 V below the summing node, which happens when the outputs saturate during the transmit burst.

## Common-mode sensitivity

The price of the vss well is a steep rise of on-resistance with the summing-node voltage. The table gives the nfet at ss_cold, measured with 1 mV across it. The pfet half changes these figures by less than 1 % below 0.85 V.

| Channel voltage (V) | Well on vss (ohm) | Well on source (ohm) |
|---|---|---|
| 0.65 | 1.96 | 1.07 |
| 0.70 | 3.28 | 1.36 |
| 0.75 | 6.69 | 1.88 |
| 0.76 | 7.93 | 2.03 |
| 0.80 | 17.2 | 2.89 |
| 0.85 | 55.7 | 5.14 |

Range A moves from 225.3 ohm to 226.4 ohm between 0.70 V and 0.76 V at ss_cold and reaches 237.6 ohm at 0.85 V. The summing-node common mode must therefore stay below about 0.8 V at the slow corners. Distortion from the switch is small because the switch sees only a few millivolts and the even-order term is common to both sides. With 1.0 Vpp differential at 3 MHz and 25 mV of virtual-ground error on the summing nodes, the network alone gives -82 dBc of differential THD at ss_cold.

## Later change

The input common mode swings by about 62 mV at 3 MHz in the THD test, and at ss_cold the slope of this
table (about 77 ohm/V near 0.73 V) turned that swing into differential second harmonic. The nfet was
tripled to 7200 um (144 fingers), which gave 0.9 dB at ss_cold, and R_X was raised to take out the
0.28 ohm that the wider switch has at tt. The table above was measured on the 2400 um switch and was not
run again.
