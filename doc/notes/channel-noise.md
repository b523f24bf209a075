# Input noise at ss_hot

Range B noise was 152 pA/rtHz at ss_hot against 150. A breakdown at 3 MHz and tt (noise bench run by
hand with every device's contribution written out) gave 50 % from the rx_fc cmfb sinks, 21 % from the
rx_out control sinks, 8 % each from the fixed sinks and the PMOS loads, and only 7 % from the input pair.

The cmfb sinks got 300 ohm of source degeneration, matched by 871 ohm under the cmfb output diode so the
mirror ratio is kept, and the NMOS cascodes were made short and wide to lift the folding nodes to about
0.45 V for the extra drop. Noise is now 92 pA/rtHz at tt and 108 pA/rtHz at ss_hot (noise bench,
schematic). The stretch row (100 pA/rtHz) is met at tt and missed at ss_hot. The rx_out control sinks are
the next contributor.

The budget of 75 pA/rtHz (3.5 nV/rtHz differential) assumed that the pair dominates. It is missed at tt
(92.4 pA/rtHz) because the current sources, not the pair, set the noise.
