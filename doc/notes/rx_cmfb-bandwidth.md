# rx_cmfb bandwidth

## Design

The path from output common mode to the rx_fc cmfb sinks has three parts.
These are the sense midpoint, the vcm-side pair drains with the PMOS mirror, and the cmfb diode loaded by the two 500/1 sinks.
In the final sizing the single-pole equivalents from phase at 50 MHz are as follows.

| corner | mirror node (MHz) | cmfb node (MHz) | -3 dB of the whole path (MHz) |
|---|---|---|---|
| tt | 77 | 94 | 37 |
| ss_cold | 68 | 93 | 32 |
| ss_hot | 60 | 86 | 33 |
| ff_cold | 94 | 100 | 40 |

## Sense midpoint

The pair gates load the midpoint with more capacitance than the model reports as cgg (about 1.2 pF for a 1.6 mm pair against 0.67 pF of cgg).
With 1 pF across each 30 kohm sense resistor the fast sense gain fell to 0.62, and the first sizing had a -3 dB point of 6.6 MHz.
The pair was reduced to 0.9 mm per side and the caps raised to 2 pF each, so the fast sense gain is now about 0.85.
The remaining doublet sits near 2.5 MHz and costs about 5 degrees there.

## Mirror

Probing the pair drain current showed that the pair drain and tail parasitics, not the PMOS gates, set most of the lag at the mirror node.
Those poles depend only on the current density of the pair, which the ss_cold headroom fixes, so the mirror is made short and dense to keep its gm high.
The PMOS mirror uses l=0.3.
A l=0.15 pfet mirror gives 2.1 times its input current at tt (4.6 times at ff_cold) when its output sits 0.4 V (tt) to 0.6 V (ff_cold) below its diode, because of drain-induced barrier lowering.
A l=0.5 mirror matches within 3 percent but places the mirror node near 52 MHz at ss_hot.

## Testbench note

Testbenches must give vbn and vbp the filter capacitance of rx_bias (1.8 pF).
With a bare diode-connected reference shared by several copies of the block, the tail drains coupled into vbn through their overlap capacitance.
The -3 dB point then read 21 MHz instead of 35 MHz.

## Later change

In the closed channel the sense caps were removed and a pole-zero lag network (3.0 kohm and 53 pF from the
midpoint to vss) was put on the midpoint instead, because the common-mode loop has no feedback factor and
crossed over near twice the differential loop. See the note on the common-mode loop.
