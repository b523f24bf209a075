# Operating point convergence

## Cause

The common mode of the channel is held by two loops that act against each other. The input pair, Rf and
the output stage form a positive loop: a higher common mode on the summing nodes lifts the common source,
the tail current falls, the folding cascodes pull op and on down, and the outputs rise and lift the
summing nodes further through Rf. The CMFB amplifier closes a much stronger negative loop around it. At
the working point the two leave one strongly stable solution, but along ngspice's gmin and source
stepping paths the positive loop is not held, the continuation turns back, and ngspice falls back to its
transient operating point. signoff notes each bench where that happens.

The runs below used an `op` analysis on the channel wiring with the bench surroundings, in range A
unless the case says otherwise. Every figure in this note was taken with the first-release compensation
(Miller 2.3 pF and 2 kohm, 30 kohm sense resistors) and the 7200 um range switch.

| Case | ss_cold | ss_hot |
|---|---|---|
| pair gates driven with the difference of the summing nodes and a common mode held at 0.6975 V | dynamic gmin stepping | dynamic gmin stepping |
| pair gates driven with the common mode of the summing nodes and no difference | transient fallback | transient fallback |
| loop bench in range B with 100 gmin steps, 100 source steps and itl1=1000 | transient fallback | |
| loop bench in range B with the CMFB amplifier replaced by a linear source of 20 V/V | source stepping | |

Holding the common mode of the pair gates removes the fallback, and holding only the difference does
not, so the differential loop, floating gates and nodes without a DC path are not the cause. More steps
and iterations do not help, which points to a turning point of the continuation rather than a slow one.

A DC sweep of the held common mode from 0.3 to 1.3 V shows that the closed channel has a single
solution. With the CMFB loop closed, the output common mode crosses the held value once, at 0.6973 V,
with a slope of 0.04, and the slope stays below 0.72 over the whole sweep. With the cmfb gates held at
their working value (0.922 V) the slope at the crossing is 88, which is the gain of the positive loop
alone.

## Where the fallback remains

| Bench | tt | ss_cold |
|---|---|---|
| ac, noise, power, startup | none | none |
| loop | none | range B (range A at ss_hot) |
| thd | none | yes |
| echo | none | range A |
| mismatch | | 23 of 30 samples |

The option rshunt=1e10 in the configuration (a 10 Gohm shunt on every node, at most 0.2 nA) is kept
because it removes the fallback from the ac, noise and power benches. A shunt of 1 Gohm made it worse.

The fallback stops short of the Newton solution. In range A at ss_cold it left the summing nodes at
0.6975 V against 0.6973 V and the supply current at 6.147 mA against 6.132 mA. The loop bench figures at
ss_cold moved by up to 0.1 % (pm_dm_a 54.34 to 54.31 degrees, GBP 106.9 to 106.8 MHz) when the
reference channel left that bench, because range A then stopped falling back there.

## Distance from the settled state

Removing the cause needs a change to the common-mode design of rx_fc and rx_cmfb, so the small-signal
benches measure how far their operating point lies from the state that the channel settles to. After its
small-signal analysis, each of ac, noise and loop repeats `op` (ngspice finds the operating point of ac,
noise and op with the same routine), runs a 10 us transient, and post.py prints op_settle_mv, the largest
difference from the operating point at outp, outn, op and on over the last microsecond, once per range.
The rows op_settle_ac, op_settle_noise and op_settle_loop hold it within 1 mV at every corner.

| Bench | tt (mV) | ss_cold (mV) | ss_hot (mV) |
|---|---|---|---|
| ac, range A and B | 0.043, 0.043 | 3e-8, 5e-8 | |
| noise, range B | 0.043 | 5e-8 | |
| loop, range A and B | 0.043, 0.043 | 2e-8, 0.016 | 0.0054, 5e-8 |

At tt Newton converges directly, and the transient still settles 43 uV below op and on. That is within
Newton's tolerance at these high-impedance nodes, and the outputs move by 0.2 uV.

The outputs at vdd are no longer a second solution (see the note on the common-mode latch), and offsets
and idle currents are taken from transients.
