# Merged extraction of the drawn blocks

The benches simulate rx_fc and rx_out from a netlist that `make extract` builds from each block's GDS, build/merged/rx_fc.spice and build/merged/rx_out.spice. Each configuration that simulates the blocks (signoff/sahel_echo.toml, signoff/rx_fc.toml and signoff/rx_out.toml) names it as the cell's `extracted`, so signoff matches it against the schematic, checks that it holds at least half of the capacitance that its own Magic extraction finds, and simulates it in place of that extraction. The netlists are built, never committed, and `make signoff` and every make target that simulates the channel build them first.

## Build

Magic runs in batch with the kit's magicrc and scripts/extract_merged.tcl in build/merged/CELL/, which holds every scratch file. The extraction settings are those of signoff's own extraction: `extract do local`, `ext2spice lvs`, `ext2spice hierarchy off`, `ext2spice subcircuit top on`, `ext2spice cthresh 0`, `extract no resistance`, `extract do aliases` and `extract all`, so the wiring is capacitance only and every coupling capacitor is kept. The same extraction is written twice, once with one device per finger (unmerged.spice) and once after `ext2spice merge conservative` (merged.spice). `merge aggressive` is not used because it gives a fractional M and bins the merged device on its first finger's width.

scripts/merged_extraction.py then writes build/merged/CELL.spice from the two netlists and the cell's schematic:

| Step | What is written |
|---|---|
| Multiplier | every merged device keeps `m` = M and gets `mult` = M |
| Junctions | ad, as, pd and ps of each merged MOSFET from the sums of its fingers in the unmerged netlist |
| Ports | the schematic's ports, in its order |
| Net names | the schematic's name wherever a label or a single kit device fixes it, otherwise Magic's name |
| Wiring | every capacitor of the merged netlist, apart from a net's capacitance to itself |

Magic's `M=` multiplies a kit device's current, but the kit reads `mult` alone in its mismatch terms: 1/sqrt(l·w·mult) in the threshold of nfet_01v8 and pfet_01v8, 1/sqrt(w·l·mult) in the body of res_high_po (1/sqrt(w·mult) in its head) and 1/sqrt(wc·lc·mult) in cap_mim_m3_1. Without `mult` a device merged from M fingers would keep one finger's spread, sqrt(M) times too wide (13.9 times for the input pair's 192 fingers). The present layouts give no merged resistor or MIM, so only MOSFETs carry `mult`, but a merged resistor or MIM would get it the same way.

Magic's merge writes the first finger's ad and as for all M fingers, whichever way round the others lie, and leaves diffusion that no finger owns on one shorted dummy. Per net the junctions of the merged netlist as Magic writes it are then wrong by up to a factor of 2.5:

| Net | Fingers (µm²) | Magic's merge (µm²) |
|---|---|---|
| rx_fc cs | 4285.8 | 10741.5 |
| rx_fc vdd | 1015.3 | 992.0 |
| rx_fc vss | 46.5 | 62.0 |
| rx_fc dcp, dcn | 113.5 | 94.6 |
| rx_out replica_p (its well) | 172.1 | 168.2 |

The script therefore groups the unmerged fingers by model, sizes, gate, body and their pair of diffusion nets, which are the devices that Magic merges, and gives each merged device the group's area and perimeter on each diffusion net divided by its number of fingers. A shorted dummy takes half of its net's sum on each side. The group's number of fingers must equal the sum of M over its merged devices, or the build fails.

Unlabelled nets are named from the schematic so that a bench can probe them as it does on signoff's own extraction (the startup bench reads rx_out's gn_p and gn_n). A net takes the schematic's name only where one kit device of the schematic fits it with every other net already known, and the rest keep Magic's name. Every net of rx_fc and rx_out gets its schematic name.

The script stops on any line that it cannot read, on a port with no net, on a fractional M and on a net that only capacitors touch. After each build, `merged_extraction.py check` sums M × ad + M × as and M × pd + M × ps on every net of the merged netlist and of the unmerged one under the same names, and fails the make rule where they differ by more than 0.1% and 0.001 µm² (or µm).

## Figures

The junction table above, the comparison with signoff's own extraction and the ac bench timing below were measured on the layouts before rx_fc gained its tail cascode and rx_out its cascode replica (826 and 1425 fingers). There every net's junction area and perimeter agreed within 0.1% with signoff's own extraction (`signoff extract signoff/rx_fc.toml rx_fc`, build/extracted/CELL.spice), and the wiring was equal (7089.09 fF in rx_fc, 12889.2 fF in rx_out). The present layouts give these counts from `make extract`:

| Block | Kit instances, one per finger | Merged |
|---|---|---|
| rx_fc | 906 | 19 |
| rx_out | 1434 | 37 |

The ac bench at tt was run with rx_fc and rx_out extracted, once from signoff's own extraction (a scratch copy of signoff/sahel_echo.toml without `extracted`) and once from the merged netlists. ngspice's time and memory were read with /usr/bin/time, and the whole command's wall time includes signoff's own Magic extraction of both blocks (about 70 s), which it runs in both cases.

| Figure | One device per finger | Merged |
|---|---|---|
| bw_a_mhz | 8.49563 | 8.4962 (+0.007%) |
| bw_b_mhz | 6.51242 | 6.51286 (+0.007%) |
| zt_a_lf_ohm, zt_b_lf_ohm | 199.692, 399.607 | 199.692, 399.607 |
| ngspice time | 86 s | 1.7 s |
| ngspice peak memory | 2.05 GB | 81 MB |
| `signoff sim` wall time | 159 s | 72 s |

The test tests/test_merged_extraction.py holds one nfet_01v8 (l = 0.15 µm, Vgs = 0.55 V, Vds = 0.9 V) at tt with the kit's mismatch switch on and seed 1, as signoff's mismatch bench sets them, over 60 instances of each form. The merged form is the device line that the script writes. It fails if the merged form's σ/mean of the drain current differs from the nf form's by more than 25%, or if the form without `mult` is not at least 1.5 times wider than the nf form.

| Form | σ/mean over 60 samples |
|---|---|
| w = 16, nf = 4 | 6.88% |
| w = 4, M = 4 | 16.00% |
| w = 4, M = 4, mult = 4 (merged) | 7.84% |

The mismatch bench ran once on each form of the present layouts, before rx_cmhold was added to the channel, at ss_cold with its 30 samples and the seed that signoff sets: `signoff sim signoff/sahel_echo.toml mismatch --corner ss_cold` (merged) and the same command on a scratch copy of the configuration without `extracted` (one device per finger, from signoff's own extraction). Each form gives every instance its own draw, so the samples differ one by one and only the spread compares. The two spreads agree within the uncertainty of a standard deviation over 30 samples (about 13%).

| Figure over 30 samples | One device per finger | Merged |
|---|---|---|
| vocm_err_mv, range | −36.7 to +7.8 mV | −31.9 to +15.5 mV |
| vocm_err_mv, σ | 10.6 mV | 10.7 mV |
| vod_mv, range | −0.96 to +0.95 mV | −1.60 to +1.31 mV |
| vod_mv, σ | 0.50 mV | 0.58 mV |
| `signoff sim` wall time (3 cores unmerged, 2 merged) | 12.4 min | under 1 min |

`signoff run signoff/rx_fc.toml` of 2026-12-25 with the merged netlist gives SIGNOFF PASS: lvs (19 devices, 14 ports), drc, pex (8131 fF) and the gm_fc row (worst 5.29 mS at the five corners, limits 4.9 to 9.6), and the planted pair-finger fault is still refused by LVS. Its fault rebuilds build/merged/rx_fc.spice, so that the copy's benches never simulate a netlist of the unpatched layout. `signoff run signoff/rx_out.toml` gives SIGNOFF PASS: lvs (37 devices, 9 ports), drc, pex (13190 fF) and the iq_out row (2.18 to 4.82 mA, limits 2.0 to 5.3).

With the merged netlists `signoff run signoff/sahel_echo.toml` took 327 s on 8 cores (spec 164 s, the three faults 161 s). `.ci/run` prints the time of the whole CI run on its last line. Every `signoff run` and every fault copy still runs signoff's own Magic extraction of the drawn blocks for the capacitance comparison, about 20 s for rx_fc and 50 s for rx_out on one core, and `make extract` takes about 70 s for both.
