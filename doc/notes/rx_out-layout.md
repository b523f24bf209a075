# rx_out layout

The output stage is drawn by layout/rx_out.py with klayout.db, and `make layout` writes build/gds/rx_out.gds.
Before drawing, the script reads cells/rx_out.spice and stops if any W, L or nf there differs from the drawn
fingers. The block is 183.8 um wide and 299.9 um tall (55118 um2).

![rx_out layout](../rx_out_layout.png)

## Rows

The transistors sit in seven rows between tap stripes. A finger is W/nf tall and no taller than 27.5 um, so no
point of a diffusion lies more than 14.6 um from a tap contact above or below it. The rows are listed from the
bottom.

| Row | Each half | Centre |
|---|---|---|
| 1, output nfets | nout, 146 fingers of 27.395 um | nrep_out, 2 of 17 um |
| 2, control sinks | ncasc, 2 of 25 um at the outer end | nsink, two groups of 8 fingers of 25 um with sink_p and sink_n interleaved, nrep_sink and nrep_casc between them on one diffusion |
| 3, floating nfets | nfloat, 14 of 25.715 um | nrep_float, 2 of 20 um |
| 4, floating pfets | pfloat, 131 of 27.48 um at l = 0.17 um, in a well on op or on | prep_float, 37 of 27.025 um at l = 0.17 um, in a well on replica_p |
| 5, control sources | pcasc, 59 of 27.12 um, then prep_casc (3 of 26.665 um) and prep_top (1 of 26.665 um at l = 5 um) at the outer end | psource, 60 fingers of 27.465 um with source_p and source_n interleaved in pairs |
| 6, output pfets | pout, 146 of 27.395 um at l = 0.17 um | prep_source, 3 of 26.665 um |
| 7, output pfets | pout, 146 of 27.395 um at l = 0.17 um | prep_out, 6 of 26.665 um at l = 0.17 um |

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
the bias and replica nets on the axis). vbpcl and vbnc cross the halves on metal4, and vbpcl reaches
nrep_casc through a trunk beside the axis. The source of each prep_top joins the n-tap stripe below its row
on metal1. The ports are labelled in the top cell under their schematic names, on metal3, or on metal4 for
vbpc and vbnc. vbpc drives no device in the block, so its label sits on a metal4 square of its own above
the control source row.

## Miller branches

Each half has two 44 um by 44 um MIMs (3.9 pF) and two 5.73 um by 52.9 um res_high_po strips. The op branch
(cmiller_p1 and rzero_p1) sits by the output pfet rows, with its capacitor above them and its resistor at the
outer edge. The gn_p branch (cmiller_p2 and rzero_p2) sits by the output nfet row, with its capacitor below it
and its resistor at the outer edge. Each resistor joins the top plate of its capacitor and the op or gn_p
trunk on metal4, and the bottom plate lies on the outp or outn metal3. The two 32 um replica MIMs sit on the
axis, the one on vbabp at the top and the one on vbabn at the bottom.

## Checks

`signoff run signoff/rx_out.toml` passed every check on the layout described here (SIGNOFF PASS). DRC found no
error in the kit's KLayout deck or in Magic's full rules (113 s), LVS matched uniquely with 47 devices after
parallel fingers were merged (60 s), and extraction took 54 s. The whole run took 2 minutes on a shared
machine. Antenna and density rules were not run.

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
outputs at 0.7 V. A free op would run to a rail, because any difference between the control source and sink
would pull it there, while rx_fc absorbs it in the channel. Therefore op and on are tied together and driven
from vdd. A coarse sweep and a fine sweep find the drive for which no current flows into the outputs, as in
the idle channel. A 2 us transient is then run at that drive. The figure iq_side_ma is half the supply
current of the block, so it includes a share of the control and replica branches. The bench also prints the
source and sink current of each side and the drain voltage of the source units, read from its own copies of
one source and one sink (their sizes are held to the cell by a test).

| Corner | iq_side_ma, extracted | iq_side_ma, schematic | v_op (V) | Control difference into op (uA) |
|---|---|---|---|---|
| tt | 3.021 | 3.021 | 1.078 | -1.2 |
| ss_cold | 2.153 | 2.160 | 0.793 | 6.6 |
| ss_hot | 2.753 | 2.760 | 0.967 | -1.0 |
| ff_cold | 3.859 | 3.851 | 1.264 | -4.1 |
| ss_cold_rc_low | 2.187 | 2.194 | 0.792 | 2.9 |

The extracted figures come from `signoff run signoff/rx_out.toml`, and the schematic figures from `signoff sim`
of the iq bench. The last two columns are from the extracted runs, and a positive difference means that the
sink takes more than the source delivers. The branch currents are listed in the note on control branch
balance.

## Limits of iq_out

The row iq_out holds iq_side_ma between 2.0 and 5.3 mA at every corner.

The maximum comes from the channel's idle power at ff_cold, which the design holds to 25 mW. With rx_out
extracted, `signoff sim signoff/sahel_echo.toml startup --corner ff_cold` gives 23.08 mW, with 4.82 mA per
side here. Each further mA per side adds about 4 mW at 1.98 V, so 25 mW is reached near 5.3 mA. The
earlier maximum of 15.8 mA was carried from the power row at tt with the spread of the l = 0.15 um loop.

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
