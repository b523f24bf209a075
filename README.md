# sahel-echo

sahel-echo is a fully differential transimpedance receiver for one element of a capacitive micromachined ultrasonic transducer (CMUT) array, built on SKY130 for 1.62 to 1.98 V and 0 to 85 °C. It converts the element current to a differential voltage with 200 Ω (range A) or 400 Ω (range B) of transimpedance, selected by a static pin, and reaches at least 5 MHz of bandwidth with the element's full 915 pF on the summing node. The channel is a two-stage operational amplifier (PMOS-input folded cascode and class-AB output stage with floating-transistor quiescent control and Miller compensation with nulling resistors), a continuous-time common-mode loop that holds the outputs at 0.7 V, an input common-mode hold that takes the element's common-mode current at the summing nodes, and the range network of Rf, Cr and transmission gates.

```
                      range ──────────────────────┐
                                           ┌──────┴──────┐
        ┌──────────────────────────────────┤  rx_range   ├───────────────────────┐
        │                                  │ Rf ∥ Cr, TG │                       │
  element ── inp ─┐                        └─────────────┘            ┌── outp ──┼── 5 pF
                  │   ┌────────┐  op, on   ┌──────────┐               │          │
                  ├───┤ rx_fc  ├──────────►│  rx_out  ├───────────────┤          │
  dummy   ── inn ─┘   │ PMOS   │           │ class AB │               └── outn ──┼── 5 pF
                      │ folded │           └──────────┘                          │
                      └───▲────┘                │ outp, outn                     │
                    cmfb  │   ┌──────────┐      │                                │
                          └───┤ rx_cmfb  │◄─────┘         vcm (0.7 V) ───────────┘
                              └──────────┘
  ibias ──► rx_bias ──► vbp, vbpc, vbnc, vbn, vbtc and pw for rx_fc, rx_out, rx_cmfb and rx_cmhold
  rx_cmhold: senses inp and inn, injects equal currents into both, reference from outp and outn
```

Only SIGNOFF PASS from `signoff run signoff/sahel_echo.toml` is signed off. The present state is SIGNOFF OPEN for the channel, with every locked row met and one project row, the model's range A error at ss_cold_rc_low, listed in signoff/pending, and SIGNOFF PASS for each drawn block (`.ci/run` of 2026-12-25 on a clean clone). signoff/pending also lists two stretch rows, the idle power goal at ff_cold, the kit's missing resistor voltage coefficient and the four blocks not drawn yet, which gate nothing. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with its limit, typical and worst figure, the idle power at each corner, the areas, the real-number model and the curves.

## Results

rx_fc and rx_out are drawn (layout/), and every bench simulates them as extracted by Magic (capacitance only, parallel fingers merged with their mismatch multipliers) with rx_bias, rx_cmfb, rx_range and rx_cmhold as schematics with estimated wire loads and MIM bottom plates. The table below is the datasheet's, printed by `python3 scripts/datasheet_rows.py build/signoff/sahel_echo/spec/values.csv signoff/sahel_echo.limits.toml signoff/sahel_echo.toml` from the run `signoff run signoff/sahel_echo.toml` of 2026-12-25, over the five corners tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C, res and cap high), ss_hot (1.62 V, 85 °C, high), ff_cold (1.98 V, 0 °C, low) and ss_cold_rc_low (1.62 V, 0 °C, low).

| Row | Limit | tt | Worst (where) | Met | Source | Bench |
|---|---|---|---|---|---|---|
| bw_a | ≥ 5 MHz | 8.426 MHz | 6.572 MHz (ss_hot) | yes | extracted | ac |
| bw_b | ≥ 4 MHz | 6.348 MHz | 4.947 MHz (ss_hot) | yes | extracted | ac |
| bw_b_stretch | ≥ 5 MHz | 6.348 MHz | 4.947 MHz (ss_hot) | no (stretch) | extracted | ac |
| noise_b | ≤ 150 pA/rtHz | 105 pA/rtHz | 119 pA/rtHz (ss_hot) | yes | extracted | noise |
| noise_b_stretch | ≤ 100 pA/rtHz | 105 pA/rtHz | 119 pA/rtHz (ss_hot) | no (stretch) | extracted | noise |
| pm_dm_a | ≥ 50 deg | 69.99 deg | 53.67 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_dm_b | ≥ 50 deg | 69.45 deg | 55.7 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_cm_a | ≥ 50 deg | 72.69 deg | 67.98 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_cm_b | ≥ 50 deg | 73.13 deg | 67.53 deg (ss_cold_rc_low) | yes | extracted | loop |
| tone_cm | ≤ 100 mV | 14.25 mV | 32.95 mV (ss_cold) | yes | extracted | tone |
| tone_cm_1mhz | ≤ 300 mV | 13.41 mV | 27.57 mV (ss_cold_rc_low) | yes | extracted | tone |
| thd_a | ≤ -45 dBc | -50.92 dBc | -48.8 dBc (ff_cold) | yes | extracted | thd |
| mc_vocm | -50 to 50 mV |  | -31.75 mV (ss_cold sample 4) | yes | extracted | mismatch |
| mc_vod | -10 to 10 mV |  | -4.524 mV (ss_cold sample 30) | yes | extracted | mismatch |
| power | ≤ 28 mW | 18.17 mW | 18.17 mW (tt) | yes | extracted | power |
| echo_tt | -1.5 to 1.5 dB | 0.6668 dB | 0.6668 dB (tt) | yes | extracted | echo |
| echo | -3 to 3 dB | 0.6668 dB | 1.531 dB (ss_hot) | yes | extracted | echo |
| startup | ≤ 10 us | 3.149 us | 6.228 us (ss_hot) | yes | extracted | startup |
| model_zt_b | -1 to 1 dB | -0.05351 dB | -0.1534 dB (ss_hot) | yes | model against extracted | model |
| op_settle_ac | ≤ 1 mV | 3.91e-05 mV | 0.006968 mV (ff_cold) | yes | extracted | ac |
| op_settle_noise | ≤ 1 mV | 4e-05 mV | 0.006968 mV (ff_cold) | yes | extracted | noise |
| op_settle_loop | ≤ 1 mV | 3.9e-05 mV | 0.006968 mV (ff_cold) | yes | extracted | loop |
| cm_gain_margin_a | ≥ 20 dB | 46.96 dB | 43.7 dB (ss_cold_rc_low) | yes | extracted | loop |
| cm_gain_margin_b | ≥ 20 dB | 46.97 dB | 43.69 dB (ss_cold_rc_low) | yes | extracted | loop |
| pm_hold_a | ≥ 50 deg | 99.71 deg | 95.76 deg (ss_hot) | yes | extracted | loop |
| pm_hold_b | ≥ 50 deg | 90.27 deg | 85.27 deg (ss_cold) | yes | extracted | loop |
| range_ron | ≤ 10 ohm |  | 1.321 ohm (ss_cold) | yes | schematic, switch alone | range_ron |
| model_range_ratio | 5.72 to 6.32 dB | 6.027 dB | 6.027 dB (ff_cold) | yes | model against extracted | model |
| model_err_a_db | ≤ 1 dB | 0.6065 dB | 3.263 dB (ss_cold_rc_low) | no | model against extracted | model |
| model_err_b_db | ≤ 1 dB | 0.1964 dB | 0.8097 dB (ss_cold_rc_low) | yes | model against extracted | model |
| model_err_a_deg | ≤ 10 deg | 2.481 deg | 5.733 deg (ss_cold_rc_low) | yes | model against extracted | model |
| model_err_b_deg | ≤ 10 deg | 3.278 deg | 3.983 deg (ss_hot) | yes | model against extracted | model |

The common-mode loop is stable by design. A full-scale 1 MHz tone in range A at ss_cold, which drove the first design into a rail-to-rail common-mode limit cycle, moves the output common mode by 26.6 mV, and the least common-mode return ratio at any 180° crossing below crossover is 43.7 dB. rx_fc's tail is cascoded, with the pair's well forward-biased to give it headroom, and the input common-mode hold takes the element's common-mode current at the summing nodes (the design notes "Common-mode loop" and "Range A distortion"). The sense bypass of the earlier design is gone, and startup is met without it at every corner. The three planted faults, the range switch's gate drives swapped (caught by echo_tt and by model_range_ratio), the CMFB error amplifier's inputs swapped (startup) and a pair finger on the wrong drain in rx_fc (lvs of signoff/rx_fc.toml), are [[fault]] entries of the configurations.

rx_fc (24803 µm²) and rx_out (55118 µm²) pass `signoff run signoff/rx_fc.toml` and `signoff run signoff/rx_out.toml` with zero DRC errors in the KLayout deck and Magic's full rules and an LVS match. Their layouts, from `make layout-plots`:

![rx_fc layout](doc/rx_fc_layout.png) ![rx_out layout](doc/rx_out_layout.png)

## Use

| Command | What it does |
|---|---|
| `make test` | runs the tests of the measurement scripts, draws rx_fc and rx_out into build/gds/, extracts them, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws build/gds/rx_fc.gds and build/gds/rx_out.gds with the klayout.db scripts in layout/ |
| `make extract` | builds build/merged/rx_fc.spice and build/merged/rx_out.spice from the GDS, the drawn blocks as every bench simulates them (Magic's merge of parallel fingers, with mult and the fingers' junctions, checked net by net) |
| `make layout-plots` | writes doc/rx_fc_layout.png and doc/rx_out_layout.png from the built GDS |
| `make echo` | runs the pulse-echo bench at tt and writes doc/echo_tt.png (`ECHO_RUN=` takes the echo run of a whole run instead) |
| `make model-thd` | runs the model bench and the thd bench at tt, then the model's THD against output amplitude into doc/records/model_thd_tt.md |
| `make model-noise` | the model's range B noise spectrum from 100 kHz to 20 MHz into doc/records/model_noise_tt.md, from the model bench run at tt |
| `make overload` | the overload run of range B at three times full scale on the transistors, at tt, ss_cold and ff_cold (records/sahel_echo_records.toml) |
| `make datasheet-plots` | writes doc/zt_frequency.png and doc/noise_spectrum.png from the ac, noise and model runs at tt (`signoff sim ... --corner tt`, run first where build/ has none) and the model's noise record |

Every target that simulates draws and extracts the layouts first, so each works on a fresh clone. The long records use runs that are already in build/ when they are there, so after a design change the run folders named in the Makefile are removed first.

The project needs `signoff` (the sign-off command, with `signoff help`), ngspice 45, Magic, Netgen, KLayout, the SKY130 kit under $PDK_ROOT, Icarus Verilog 13 for the model, a Python with the klayout module in $PYTHON_EXE (default /opt/eda/bin/python3), and Python 3 with venv. The Makefile installs numpy, pytest and matplotlib from PyPI into build/venv. `.ci/run` checks for these, prints signoff/pending and calls `make test`. `.ci/run` prints its time on its last line. With the drawn blocks simulated from their merged extraction (56 devices in place of 2,340 fingers), `signoff run signoff/sahel_echo.toml` took 327 s on 8 cores (2026-12-25), against 38 minutes for the spec check and 19 for the faults, and 61 minutes for the whole CI run, before.

While designing, one bench at one corner runs with `signoff sim signoff/sahel_echo.toml BENCH --corner tt` (add `--schematic` to simulate the drawn blocks from their schematics), and all five corners of one bench with `signoff sim signoff/sahel_echo.toml BENCH`. `signoff extract signoff/rx_fc.toml rx_fc` extracts one drawn block and matches it in seconds.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 50 µA bias current sunk into rx_bias |
| vcm | input | 0.7 V common-mode reference, gate load only |
| inp, inn | analog | summing nodes, element on inp, dummy element on inn |
| outp, outn | analog | differential output, common mode 0.7 V |
| range | digital, static | low selects range A (200 Ω), high selects range B (400 Ω) |

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and rx_channel.spice, which wires them once as rx_channel_open (the loop bench's probe nets brought out) and closes those nets in rx_channel |
| benches/ | the ngspice decks of the channel, the element (cmut.spice), the bench surroundings (fixture.spice), the block benches rx_fc_gm.sp and rx_out_iq.sp, the model bench's decks (model_*.sp) and the overload deck |
| model/ | the real-number SystemVerilog model of the channel (rx_channel.sv) and its Icarus testbench |
| layout/ | the klayout.db scripts that draw rx_fc and rx_out |
| scripts/ | waveform readings (measure.py), the bench post-processing (post.py), the model bench (model_bench.py), the model runner and its long records (model.py), the overload reading, the area estimate, the datasheet table and plots |
| records/ | the configuration of the runs too long for CI (the overload run), outside signoff/ |
| tests/ | tests of the readings and decks, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the channel's configuration (sahel_echo.toml), one configuration per drawn block (rx_fc.toml, rx_out.toml), the locked limits and the open items (pending) |
| doc/ | the datasheet, the design review table, the design notes, the long records of the model (records/, generated by the make targets that name them) and the plots |

## Benches

Every bench drives the channel from the Butterworth-van-Dyke element (C0 831.88 pF, R0 207 Ω, L0 28.2 µH, C1 73.30 pF, 10 pF of wiring) on inp and an identical dummy on inn, with 5 pF on each output, the bias current and vcm through their source impedances, and the range pin through 1 kΩ.

| Bench | Analysis | Figures |
|---|---|---|
| ac | AC, current source at inp, both ranges, transimpedance written for post.py and the datasheet plot | bw_a_mhz, bw_b_mhz, zt_a_lf_ohm, zt_b_lf_ohm, gbp, formula bandwidth, op_settle_mv |
| noise | .noise of range B to v(outp, outn) from 100 kHz to 20 MHz, referred to the source at inp | in_b_pa at 3 MHz, op_settle_mv |
| range_ron | DC sweep of the range A switch nfet alone, 0.65 to 0.85 V on its channel | ron_ohm at 0.76 V and the sweep |
| loop | AC from 1 kHz, series probes at the pair gates, double injection at cmfb | pm_dm_a_deg, pm_dm_b_deg, pm_cm_a_deg, pm_cm_b_deg, the common-mode phase at 1 kHz, cm_gm_a_db and cm_gm_b_db, gbp_mhz, supply current with the loop closed, op_settle_mv |
| thd | transient, 3 MHz in the motional branch, drive set in two passes for 1.0 Vpp | thd_a_dbc |
| mismatch | transient, range B, 30 fixed-seed samples at ss_cold, 0.5 mA of common-mode current into both inputs for 200 ns before the window | vocm_err_mv and vod_mv (the window's point farthest from its target), the window's mean and span |
| rx_fc_gm (rx_fc.toml) | AC on rx_fc alone with rx_bias, op and on held at vdd − 0.65 V, cmfb found by a DC search | gm_ms |
| rx_out_iq (rx_out.toml) | transient on rx_out alone with rx_bias, outputs held at 0.7 V, op and on driven to zero output current | iq_side_ma |
| power | transient, idle, one supply per block | power_mw and each block's current |
| tone | transient, 10 µs tones at 1, 2 and 3.5 MHz in the motional branch, both ranges, each set for 1.0 Vpp from the element's impedance | cm_dev_mv (2 and 3.5 MHz) and cm_dev_1mhz_mv, the largest departure of the output common mode from 0.7 V over the last 4 µs, with each tone's differential amplitude and span beside it |
| echo | transient, eight-cycle 3.5 MHz burst in the motional branch, both ranges | zt_err_db per range |
| startup | transient, one channel run twice: a 2 µs supply ramp, then outputs and inputs preset at vdd | settle_us and final_cm_v per case, idle current and power, floating-pair Vds |
| model | command (scripts/model_bench.py): rx_range alone, rx_out alone, the channel's loaded gain and .noise, then the model in Icarus | zt_b_delta_db, zt_ratio_db and the model's parameters |
| overload (records/) | transient, range B, two cycles of 3.75 mA at 200 kHz into inp | recovery_us, final_cm_v, peaks |

Settling is counted when both outputs stay within 10 mV of their final values. An output that ends more than 50 mV from vcm, or that is still outside its band at the end of the run, reads as the whole span after the start, with its final common mode beside it. The common-mode margin is read at the last crossover. Because the pair's own common-mode path is positive, the return ratio starts near 180° at 1 kHz, and cm_gm_a_db and cm_gm_b_db give the least gain at any ±180° crossing below the crossover (the design note "Common-mode loop").

## Open items

signoff/pending lists what is not met yet, each with its reason and best figure: the model's range A error at ss_cold_rc_low (3.26 dB against 1 dB, at the top of its band), the range B noise and bandwidth stretch rows, the idle power at ff_cold (27.0 mW against the 25 mW goal), the res_high_po voltage coefficient that the kit leaves out, and rx_range, rx_cmfb, rx_bias and rx_cmhold, which are not drawn yet. The model's THD record is 8 dB better than the transistors at 1.0 Vpp, because it holds the output stage's distortion and not the input pair's (the design note "Real-number model of the channel"). ngspice reaches the operating point only through its transient fallback in some benches at the slow corners, which signoff notes; the op_settle rows hold each small-signal bench's operating point within 1 mV of the settled transient (the design note "Operating point convergence"). Design failures and their fixes are kept in doc/notes/.
