# Overload recovery in range B

A high input common mode can turn the PMOS input pair off, and the common-mode loop could then latch with both outputs high (the design note "Common-mode latch at the first operating point"). The overload bench drives the channel in range B, where 1.25 mA peak of input current gives the full-scale 1.0 Vpp differential output, with two cycles of 3.75 mA peak (three times full scale) at 200 kHz. The current goes from an ideal source straight into inp, because the motional branch is a high impedance at 200 kHz. The channel settles for 2 µs, the burst runs from 2 to 12 µs, and the run ends at 40 µs with a 5 ns step.

Recovery is counted from the end of the burst until both outputs stay within 10 mV of their final values, which are their means over the last 1 µs. An output still leaving that band in the last 1 µs, or a final common mode more than 50 mV from vcm, counts as not recovered, and the recovery time is then the whole 28 µs after the burst.

## With the input common-mode hold

rx_cmhold clamps the summing nodes during the burst, and the record (`signoff sim records/sahel_echo_records.toml overload --corner CORNER`) recovers in 0.11, 0.04 and 0.02 µs at tt, ss_cold and ff_cold, with the input common mode peaking at 0.80, 0.95 and 0.79 V (the design note "Range A distortion"). The sections below describe the design before the tail cascode and the hold.

## History

### Before the sense bypass

Each corner was first run, before the sense bypass was added to rx_cmfb, with `signoff sim records/sahel_echo_records.toml overload --corner CORNER`, with rx_fc and rx_out extracted and the other blocks schematic. ss_hot and ss_cold_rc_low were not run.

| Figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| Peak differential output during the burst (burst_vod_peak_v) | 1.77 V | 1.55 V | 1.27 V |
| Highest output during the burst (burst_out_max_v) | 1.80 V | 1.62 V | 1.40 V |
| Peak input common mode (input_cm_peak_v) | 1.84 V | 1.94 V | 1.35 V |
| Recovered (recovered) | yes | yes | yes |
| Recovery after the burst (recovery_us) | 1.68 µs | 2.26 µs | 0.56 µs |
| Final output common mode (final_cm_v) | 0.698 V | 0.689 V | 0.726 V |
| Final against the level before the burst (final_shift_mv) | below 0.001 mV | below 0.001 mV | below 0.001 mV |

The channel recovers at the three corners run, and the common-mode loop does not latch. At tt and ss_cold the outputs clip at both rails during the burst, and the input common mode rises above vdd, so the input pair is cut off for part of each cycle. The common-mode loop still returns both outputs to their levels from before the burst. At ff_cold the outputs stay off the rails (0.06 to 1.40 V).

Note that the ideal source has no compliance limit, and nothing in the channel or the bench clamps the summing nodes, so they go beyond the supplies during the burst (inp reaches 2.01 V at tt and ranges from −0.25 to 2.41 V at ss_cold).

### With the sense bypass

The sense bypass in rx_cmfb (the design note "Common-mode loop on the extracted core") conducts on excursions like these, so the run was made again with it, with `signoff sim records/sahel_echo_records.toml overload --corner CORNER`:

| Figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| Peak differential output during the burst | 1.50 V | 1.48 V | 1.27 V |
| Highest output during the burst | 1.68 V | 1.62 V | 1.43 V |
| Peak input common mode | 1.57 V | 1.65 V | 1.38 V |
| Recovered | yes | yes | yes |
| Recovery after the burst | 1.66 µs | 2.09 µs | 0.56 µs |
| Final output common mode | 0.698 V | 0.689 V | 0.726 V |

The bypass pulls the sense midpoint after the outputs during the burst, so the common-mode loop holds the input common mode 0.27 to 0.29 V lower at tt and ss_cold, and the recovery is a little shorter. At ff_cold, where the outputs stay off the rails, the figures hardly move.

## Running

The bench is benches/overload.sp and its figures come from scripts/overload.py. Its configuration, records/sahel_echo_records.toml, lies outside signoff/ and is not run in CI, because each extracted corner needs 6 to 12 minutes and about 2 GB in ngspice. At ss_cold the operating point was reached by true gmin stepping after dynamic gmin stepping failed, and no corner needed the transient fallback.
