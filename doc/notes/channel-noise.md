# Range B input noise

Range B noise at 3 MHz is set by the current sources around the folding nodes, not by the input pair. A current injected at op or on reaches the output about 3.6 times as strongly as the element's current, because the summing node's admittance at 3 MHz (about 20 mS) is that much larger than the pair's gm, so every source whose gm/Id is close to the pair's is nearly as noisy as the pair.

The breakdown below comes from `make noise-breakdown`, which runs the bench noise_groups of records/sahel_echo_records.toml (a .noise point at 3 MHz with ngspice's per-device summary) at tt and ss_hot on the schematic of every block, because the merged extraction renumbers its devices. scripts/noise_groups.py sums each device's own output noise power into its group and refers it to the input through the total transimpedance. The tail and its cascode, the bias lines and rx_cmfb appear only in common mode and cancel at the differential output. The run includes rx_atten and rx_pga at code 17 on the outputs, which add 0.16 pA/√Hz at ss_hot and change no other figure of the table.

| Group | Share at tt | pA/√Hz at tt | Share at ss_hot | pA/√Hz at ss_hot |
|---|---|---|---|---|
| rx_out control sources and sinks | 43.4 % | 69.4 | 43.3 % | 78.6 |
| rx_fc fixed folding sinks | 15.3 % | 41.1 | 15.8 % | 47.5 |
| input pair | 12.9 % | 37.9 | 13.4 % | 43.8 |
| pmos loads and their cascodes | 12.5 % | 37.2 | 12.7 % | 42.6 |
| rx_fc cmfb sinks with their degeneration | 10.4 % | 33.9 | 10.4 % | 38.5 |
| rx_cmhold | 3.3 % | 19.1 | 2.4 % | 18.5 |
| both elements | 0.8 % | 9.3 | 0.7 % | 10.1 |
| Rf | 0.7 % | 8.9 | 0.6 % | 9.0 |
| nmos cascodes | 0.5 % | 7.7 | 0.3 % | 6.6 |
| total | | 105.3 | | 119.5 |

Within the rx_out group the two control sinks give about 35 % of the noise power and the two control sources about 9 %.

## The rise with the tail cascode and the forward-biased well

The same bench on the channel before the common-mode repair (rx_fc without the tail cascode and with its well on the common source, no rx_cmhold) gives 91.3 pA/√Hz at tt and 107.6 at ss_hot, with the same shares within 1.5 points. Every internal group rose by 10 to 15 % referred to the input (rx_out control 60.2 to 69.4, fixed sinks 36.0 to 41.1, loads 33.3 to 37.2, cmfb sinks 29.7 to 33.9 pA/√Hz at tt), while Rf and the elements did not move. A uniform rise of the current sources means that the pair's gm fell, which the operating point confirms (an op analysis of the range B channel in a scratch deck that is not kept, schematic):

| Figure | tt before | tt now | ss_hot before | ss_hot now |
|---|---|---|---|---|
| pair current per side | 488 µA | 452 µA | 483 µA | 459 µA |
| pair gm per side | 7.30 mS | 6.50 mS | 6.21 mS | 5.72 mS |
| gm/Id | 15.0 V⁻¹ | 14.4 V⁻¹ | 12.9 V⁻¹ | 12.5 V⁻¹ |
| gmbs | 1.81 mS | 2.17 mS | 1.72 mS | 2.12 mS |
| tail current | 975 µA | 914 µA | not read | not read |
| tail drain voltage | 0.54 V | 0.18 V | not read | not read |

The cause is therefore the pair's transconductance, 11 % lower at tt and 8 % at ss_hot, in two parts. The cascode leaves the tail 0.18 V of drain voltage at tt where it had 0.54 V, and the l = 0.5 tail device gives 6 % less current there (914 µA against 975 µA at the same vbp). The forward-biased well raises the pair's body transconductance by a fifth, so gm/Id fell by 4 %. The tail and cascode devices themselves add no differential noise. The hold adds 19 pA/√Hz in quadrature, about 1.7 pA/√Hz of the total at tt.

A tail of 108 p_units in place of 100 would give the pair its former current back for about 0.14 mW, and is the first candidate for the noise work. It was not tried, because it moves the tail's headroom at ss_cold, which the common-mode repair set.

## History

Range B noise was 152 pA/√Hz at ss_hot against 150 in the first release. A breakdown at 3 MHz and tt then gave 50 % from the rx_fc cmfb sinks, 21 % from the rx_out control sinks, 8 % each from the fixed sinks and the pmos loads, and only 7 % from the input pair. The cmfb sinks got 300 Ω of source degeneration, matched by 871 Ω under the cmfb output diode so the mirror ratio is kept, and the nmos cascodes were made short and wide to lift the folding nodes to about 0.45 V for the extra drop. Noise then fell to 92 pA/√Hz at tt and 108 pA/√Hz at ss_hot (noise bench, schematic). The budget of 75 pA/√Hz (3.5 nV/√Hz differential) assumed that the pair dominates, and is missed because the current sources, not the pair, set the noise.
