# rx_out layout

The output stage is drawn by layout/rx_out.py with klayout.db, and `make layout` writes build/gds/rx_out.gds.
Before drawing, the script reads cells/rx_out.spice and stops if any W, L or nf there differs from the drawn
fingers. The block is 163.3 um wide and 299.6 um tall (48920 um2).

![rx_out layout](../rx_out_layout.png)

## Rows

The transistors sit in seven rows between tap stripes. A finger is W/nf tall and no taller than 27.5 um, so no
point of a diffusion lies more than 14.6 um from a tap contact above or below it. The rows are listed from the
bottom.

| Row | Each half | Centre |
|---|---|---|
| 1, output nfets | nout, 146 fingers of 27.395 um | nrep_out, 2 of 17 um |
| 2, control sinks | ncasc, 2 of 25 um at the outer end | nsink, two groups of 8 fingers of 25 um with sink_p and sink_n interleaved, nrep_sink between them |
| 3, floating nfets | nfloat, 14 of 25.715 um | nrep_float, 2 of 20 um |
| 4, floating pfets | pfloat, 131 of 27.48 um, in a well on op or on | prep_float, 37 of 27.025 um, in a well on replica_p |
| 5, control sources | pcasc, 59 of 27.12 um | psource, 60 fingers of 26.665 um with source_p and source_n interleaved in pairs |
| 6, output pfets | pout, 146 of 27.395 um | prep_source, 3 of 26.665 um |
| 7, output pfets | pout, 146 of 27.395 um | prep_out, 6 of 26.665 um |

The outp half is drawn on the left, and the outn half is its mirror image about the vertical axis with the
nets renamed. The replicas and the shared sink and source rows sit on the axis. A comparison of the GDS with
its own mirror image shows only three differences. The first is the metal2 tracks of source_p and source_n
(and of sink_p and sink_n), which must pass each other over the interleaved centre rows, so each takes its own
track over its cascode. The second is the six bias and replica trunks on the axis, and the third is the vdd
and vss labels, which are placed on the left only.

## Wells, taps and trunks

The floating pfets and prep_float each sit in a separate well, with an n-tap stripe above and below on the net
of that well (op, on or replica_p). The other pfets, prep_out and prep_source included, share one well on vdd.
All p-tap stripes are on vss, which is the only substrate tie. Metal2 buses run along each row over the
fingers, and metal3 trunks run down the block to join them (op, gn_p, outp and the supplies on each half, and
the bias and replica nets on the axis). vbpc and vbnc cross the halves on metal4. The ports are labelled in
the top cell under their schematic names, on metal3, or on metal4 for vbpc and vbnc.

## Miller branches

Each half has two 44 um by 44 um MIMs (3.9 pF) and two 5.73 um by 52.9 um res_high_po strips. The op branch
(cmiller_p1 and rzero_p1) sits by the output pfet rows, with its capacitor above them and its resistor at the
outer edge. The gn_p branch (cmiller_p2 and rzero_p2) sits by the output nfet row, with its capacitor below it
and its resistor at the outer edge. Each resistor joins the top plate of its capacitor and the op or gn_p
trunk on metal4, and the bottom plate lies on the outp or outn metal3. The two 32 um replica MIMs sit on the
axis, the one on vbabp at the top and the one on vbabn at the bottom.

## Checks

`signoff run signoff/rx_out.toml` passed every check on the layout described here (SIGNOFF PASS). DRC found no
error in the kit's KLayout deck or in Magic's full rules (198 s), LVS matched uniquely with 42 devices after
parallel fingers were merged (129 s), and extraction took 122 s. The whole run took 9 minutes with two jobs on
a shared machine. Antenna and density rules were not run.

## Unstrapped tap stripe

The first drawing passed DRC and LVS, but the p-tap stripe above the floating nfet row was joined to nothing
on metal. The vss trunks stopped at the point where the supply trunks change from vss to vdd. That point lay
halfway between the floating nfet and floating pfet rows, which is below that stripe. LVS cannot see such a
stripe, because the substrate joins it to vss, and DRC passed with it. As a result, the upper 11 um of the
floating nfet fingers were more than 15 um from a tied tap contact. The fault was found by tracing the metal
net of each tap stripe with klayout.db, with the substrate left out. The change point now lies in the gap
between that stripe and the floating pfet wells, so the vss trunk on each half reaches the stripe. The area
did not change.

## Quiescent current

The iq bench biases rx_out from rx_bias, fed with 50 uA through a 20 Mohm source resistance, and holds both
outputs at 0.7 V. A free op would run to a rail, because the control source and sink differ by tens of uA,
which rx_fc absorbs in the channel. Therefore op and on are tied together and driven from vdd. A coarse sweep
and a fine sweep find the drive for which no current flows into the outputs, as in the idle channel. A 2 us
transient is then run at that drive. The figure iq_side_ma is half the supply current of the block, so it
includes a share of the control and replica branches. From the schematic at tt, the output devices carry 3.40
mA of the 3.58 mA.

| Corner | iq_side_ma, extracted | iq_side_ma, schematic | v_op (V) | Control difference into op (uA) |
|---|---|---|---|---|
| tt | 3.578 | 3.578 | 1.176 | 30.0 |
| ss_cold | 2.191 | 2.198 | 0.857 | 18.7 |
| ss_hot | 2.973 | 2.980 | 1.048 | 12.4 |
| ff_cold | 8.801 | 8.789 | 1.378 | 108.7 |
| ss_cold_rc_low | 2.210 | 2.218 | 0.856 | 31.3 |

The extracted figures come from `signoff run signoff/rx_out.toml`, and the schematic figures from `signoff sim
signoff/rx_out.toml iq --schematic`. The last two columns are from the extracted runs. At tt the figure agrees
with the channel. `signoff sim signoff/sahel_echo.toml power --schematic --corner tt` gives 7.155 mA for
rx_out, and twice 3.578 is 7.156 mA. At ff_cold the power bench gives 16.89 mA against 17.58 mA here, because
the outputs of the channel settle at 0.726 V there instead of 0.7 V. This was read from a copy of the power
bench that prints the outputs.

The control difference is larger than the note on control branch balance expects (3.8 uA at most). The control
source units sit in triode, with 22 mV across them at ff_cold, 72 mV at tt and 142 mV at ss_hot (schematic).
The source then delivers 160 uA against 190 uA in the sink at tt, and 79 uA against 188 uA at ff_cold.

## Limits of iq_out

The row iq_out holds iq_side_ma between 2.0 and 15.8 mA at every corner.

The maximum comes from the power row. At 1.8 V, 28 mW allows 15.56 mA for the channel. The other blocks draw
1.89 mA at tt (0.04 mA in rx_bias with the 0.05 mA reference, 1.49 mA in rx_fc, 0.31 mA in rx_cmfb and none in
rx_range). This leaves 13.67 mA for rx_out, or 6.83 mA per side at tt. The row applies at every corner, so the
allowance is carried to ff_cold with the spread accepted in the note on the quiescent current spread. That
note gives 8.99 mA for the channel at tt and 18.4 mA at ff_cold. Less the 1.89 mA of the other blocks, rx_out
draws 7.10 mA and 16.51 mA, a ratio of 2.33. Thus 6.83 mA times 2.33 is 15.9 mA, which is rounded down to 15.8
mA.

The minimum comes from range A distortion and the output pole at ss_cold_rc_low. There, range A THD is worst
(-47.3 dBc as designed) and the output pole sets the differential margin (56.4 degrees). The quiescent current
was lowered on scratch copies of rx_out by widening both output replicas (prep_out and nrep_out) by the same
factor. Each copy was run with `signoff sim` of iq, thd and loop at ss_cold_rc_low on a scratch configuration,
from the schematic. The first row was run with `signoff sim signoff/sahel_echo.toml thd loop --schematic
--corner ss_cold_rc_low`.

| Replica widths | iq_side_ma | thd_a_dbc | pm_dm_a_deg |
|---|---|---|---|
| as designed | 2.218 | -47.3 | 56.4 |
| 1.1 times | 2.047 | -46.0 | 54.8 |
| 1.2 times | 1.903 | -44.5 | 53.2 |
| 1.28 times | 1.804 | -43.2 | no figure (loop gain below 1 at the lowest frequency) |
| 1.4 times | 1.676 | -41.2 | 50.5 |
| 1.6 times | 1.503 | -38.2 | 48.0 |

By linear interpolation, THD reaches the -45 dBc of the specification at 1.95 mA, and the margin reaches 50
degrees at 1.64 mA. Distortion therefore sets the minimum, which is rounded up to 2.0 mA. The lowest extracted
figure (2.19 mA at ss_cold) is about 10 % above it.
