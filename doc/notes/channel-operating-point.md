# Operating point convergence

ngspice's gmin and source stepping fail on the channel at most corners, and the operating point is then
found by ngspice's transient fallback, which signoff notes for each bench where it happens. A nodeset at
the working point (outputs and inputs at 0.7 V, op and on at vdd - 0.65 V) helps at some corners only.
The option rshunt=1e10 in the configuration (a 10 Gohm shunt on every node, at most 0.2 nA) removes the
fallback from the ac, noise and power benches at every corner. The loop, thd and echo benches still use
it at ss_cold and ss_hot, and the mismatch bench in most samples. A shunt of 1 Gohm made it worse. In the
one case compared by hand (ac bench at ss_cold, with and without a nodeset that converged) the outputs
agreed within 0.1 mV. The cause is not yet found.

The outputs at vdd are no longer a second solution (see the note on the common-mode latch), and offsets
and idle currents are taken from transients.
