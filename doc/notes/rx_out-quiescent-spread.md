# rx_out quiescent current spread

The first cut split the control current about evenly between the floating pfet and the floating nfet,
with every floating and replica device at l = 0.15 um. The quiescent current per side was 2.67 mA at tt,
1.07 mA at ss_cold and 8.1 mA at ff_cold.

The cause is the drain voltage dependence of the short pfets. The output pfet works at vdd - 0.7 V while
its diode replica works at its own source-gate voltage, and at ff_cold this moves the output pfet
threshold by -0.13 V against the replica. The floating pfet has the same problem, because its drain
voltage follows vdd. The pfet loop error reaches the nfet current in proportion to the share of
control current carried by the floating pfet. The nfet loop is accurate once the floating nfet and its
replica use l = 1 um.

The fix makes the l = 1 um floating nfet carry about 90 % of the control current and the floating pfet
about 8 % at tt. The quiescent current per side is now 2.53 mA at tt, 1.91 mA at ss_cold, 2.38 mA at
ss_hot and 3.90 mA at ff_cold.

Note that the same small pfet share also sets the low-frequency coupling from op to gn_p, which is only
0.03 to 0.07 (0.45 at ff_cold). The output nfet therefore adds little to the transconductance seen from
op at low frequency, and the incremental gain from op to outp falls from 3.5 to 1.6 at outp = 0.45 V at
ss_cold. With a 3 MHz current drive into op giving 0.25 V peak on outp, the open-loop HD2 is -27 to
-32 dBc per side at tt, ss_cold and ss_hot, and it cancels in the differential output. HD3 is -41 dBc or
lower. A larger pfet share would raise the coupling but widen the spread of the quiescent current again.

## Later change

In the whole channel the weak coupling from op to gn_p left the output pfet to do nearly all of the
sinking at ss_cold, and range A THD there was -35.9 dBc. The floating pfet was widened from 600 to
3600 um, so that the output nfet follows op, and the quiescent spread was accepted in exchange. The
channel idle current is now 8.99 mA at tt, 6.13 mA at ss_cold, 7.82 mA at ss_hot and 18.4 mA at
ff_cold (startup bench, preset case, schematic).
rx_out draws 7.10 mA at tt against the 5.4 mA of the budget (power bench), because the wider floating
pfet raises the quiescent current. The channel stays at 16.2 mW against the 28 mW limit.
