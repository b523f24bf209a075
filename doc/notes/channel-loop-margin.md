# Differential phase margin in range A

With the first output stage (13 pF Miller capacitors, 300 ohm nulling resistors) the GBP was only 29 MHz
and the range A margin 41.7 degrees at tt. The output stage drives 200 ohm of feedback and has a gain of
only 3 to 4, so the Miller capacitance barely multiplies and the op node behaves like a plain capacitor.
Between the Rf(Cp + Cr) pole near 0.9 MHz and the Rf Cr zero the feedback factor takes about 40 degrees,
so the loop needs both more GBP and an earlier zero.

The Miller capacitors were cut to 2.3 pF with 2 kohm nulling resistors, which puts the GBP near 110 MHz
and its zero near the crossover, and Cr_A was raised from 90 to 110 pF (Cr_X from 20 to 40 pF). The
margins are now at least 54 degrees in both ranges at every corner (loop bench, schematic).
