# Operating point convergence

ngspice's gmin and source stepping fail on the channel at most corners, and the operating point is then
found by ngspice's transient fallback. In the one case compared by hand (ac bench at ss_cold, with and without a nodeset that converged) the
outputs agreed within 0.1 mV. signoff notes each bench where the fallback is used. A nodeset at the working point (outputs and
inputs at 0.7 V, op and on at vdd - 0.65 V) helps at some corners only. The cause is not yet found.
The outputs at vdd are no longer a second solution (see the note on the common-mode latch), and offsets
and idle currents are taken from transients.
