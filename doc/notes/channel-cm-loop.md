# Common-mode loop reading and compensation

The return ratio at the cmfb node is negative below about 1 MHz (phase 180 degrees). The pair's own
common-mode path is positive feedback: the inputs follow the outputs through Rf, the tail current falls
as the common source rises, and the folded nodes turn that into a large common-mode output. That inner
loop has a gain near 300 alone and is held by the CMFB, so the loop broken at cmfb is unstable on its own.
Above the pole of Rf with both elements (about 0.9 MHz) the inner loop drops below one and the return
ratio becomes an ordinary negative-feedback loop. The Nyquist plot then encircles -1 once
counterclockwise, which is what one unstable open-loop pole needs, and the margin is read at the
crossover. The loop reading takes the last downward crossing and prints the low-frequency phase beside
the margin so that the state of the inner loop is visible.

With the Miller capacitors cut for the differential loop, the common-mode loop crossed over near twice
the differential loop, because it has no feedback factor, and its margin fell to 21 degrees. A pole-zero lag
network on the sense midpoint (3.0 kohm and 53 pF) cuts the high-frequency common-mode gain to about a
sixth while keeping the full gain at DC for the common-mode error. Margins are now at least 54 degrees
at every corner (loop bench, schematic).

The systematic common-mode error was 35 mV at tt because the cmfb sinks were sized for 0.7 mA when the
loads and the output stage leave only 0.61 mA. They are now 61 units each.
