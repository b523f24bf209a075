# rx_out quiescent current spread

The four pfets of the floating-pfet loop (the output pfets, the floating pfets and their two replicas) are
l = 0.17 um, and the floating nfets and their replica are l = 1 um. The floating nfet carries most of the
control current, so the accurate nfet loop sets most of the quiescent current. Per side it is 2.15 mA at
ss_cold, 3.02 mA at tt, 2.75 mA at ss_hot, 3.86 mA at ff_cold and 2.19 mA at ss_cold_rc_low (iq bench of
`signoff run signoff/rx_out.toml`, extracted). At ff it still rises with the supply, from 2.71 mA at 1.62 V
to 3.85 mA at 1.98 V (schematic), because the output and floating pfets work at drain voltages that follow
vdd while their diode replicas do not.

## History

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

### Later change

In the whole channel the weak coupling from op to gn_p left the output pfet to do nearly all of the
sinking at ss_cold, and range A THD there was -35.9 dBc. The floating pfet was widened from 600 to
3600 um, so that the output nfet follows op, and the quiescent spread was accepted in exchange. The
channel idle current is now 8.99 mA at tt, 6.13 mA at ss_cold, 7.82 mA at ss_hot and 18.4 mA at
ff_cold (startup bench, preset case, schematic).
rx_out draws 7.10 mA at tt against the 5.4 mA of the budget (power bench), because the wider floating
pfet raises the quiescent current. The channel stays at 16.2 mW against the 28 mW limit.

### Supply dependence and the l = 0.16 um loop

With the 3600 um floating pfet, the quiescent current rose from 2.2 mA per side at ss_cold to 8.9 mA at
ff_cold, and the channel drew 37 mW at idle at ff_cold. In the iq bench the supply alone moves it at the
ff corner (0 C) from 3.2 mA at 1.62 V to 4.9 mA at 1.8 V and 8.9 mA at 1.98 V. Both the output pfet and
the floating pfet work at drain voltages that follow vdd, while their diode replicas do not, and the
threshold shift of the l = 0.15 um devices pushes the control current into the floating pfet (150 of
188 uA at ff_cold). The quiescent current is close to the sum of the two loops' products divided by the
sink current, so the pfet loop's error adds to it directly, and its share also sets the coupling from op
to gn_p that range A distortion needs at ss_cold_rc_low.

The attempts below were run on scratch copies of rx_out with the cascode bias of the note on control
branch balance, from the schematic: iq at every corner with `signoff sim` of the iq bench, thd and loop
at ss_cold_rc_low and startup at ff_cold with `signoff sim` of the channel configuration. The lowest
margin of the four loop rows is pm_dm_a in every case.

| Change | iq_side_ma, ss_cold to ff_cold | thd_a_dbc | pm_dm_a_deg | idle_mw at ff_cold |
|---|---|---|---|---|
| none (l = 0.15 um) | 2.220 to 8.912 | -46.7 | 56.4 | 39.9 |
| prep_out 240 um, nrep_out 32 um | 2.258 to 7.619 | -46.8 | 56.5 | 34.6 |
| prep_out 320 um, nrep_out 31 um | 2.280 to 6.871 | -44.4 | 56.6 | 31.5 |
| prep_out 480 um, nrep_out 30 um | 2.303 to 6.017 | -41.0 | 56.7 | 28.0 |
| floating pfet and its replica at l = 0.18 um | 2.271 to 6.488 | -45.7 | 56.6 | 30.0 |
| output pfet and its replica at l = 0.18 um | 2.091 to 3.961 | -45.0 | 53.0 | 19.5 |
| all four loop pfets at l = 0.18 um | 2.120 to 3.601 | -47.0 | 53.1 | 18.1 |
| the same with nrep_out 31 um | 2.270 to 3.827 | -46.0 | 54.4 | 19.0 |
| all four loop pfets at l = 0.16 um (chosen) | 2.186 to 4.810 | -47.9 | 55.4 | 23.0 |

Widening prep_out lowers the pfet loop's product at every corner, and range A distortion fails once it
is cut by a third. A longer channel takes the supply dependence out instead. At l = 0.18 um, however,
vbabp fell to 0.10 V at ss_cold, where nrep_sink leaves saturation, and the floating pair kept 0.13 V.
At l = 0.16 um vbabp is 0.19 V and the floating pair keeps 0.19 V at ss_cold (schematic, probe of the iq
bench). prep_out, prep_float, the output pfets and the floating pfets were made l = 0.16 um, with the same
widths and finger counts, and later l = 0.17 um (the design note "Range A distortion with fast transistors
below 1.98 V").
