# sahel-echo

sahel-echo is a fully differential transimpedance receiver for one element of a capacitive micromachined ultrasonic transducer (CMUT) array, built on SKY130 for 1.62 to 1.98 V and 0 to 85 °C. It converts the element current to a differential voltage with 200 Ω (range A) or 400 Ω (range B) of transimpedance, selected by a static pin, and reaches at least 5 MHz of bandwidth with the element's full 915 pF on the summing node. The channel is a two-stage operational amplifier (PMOS-input folded cascode and class-AB output stage with floating-transistor quiescent control and Miller compensation with nulling resistors), a continuous-time common-mode loop that holds the outputs at 0.7 V, and the range network of Rf, Cr and transmission gates.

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
  ibias ──► rx_bias ──► vbp, vbpc, vbnc, vbn for rx_fc, rx_out and rx_cmfb
```

Only SIGNOFF PASS from `signoff run signoff/sahel_echo.toml` is signed off. The present state is SIGNOFF OPEN: every failing item stands in signoff/pending.

## Results

rx_fc and rx_out are drawn (layout/), and every bench simulates them as extracted by Magic (capacitance only) with rx_bias, rx_cmfb and rx_range as schematics with estimated wire loads and MIM bottom plates. Every figure below comes from the run `signoff run signoff/sahel_echo.toml` of 2026-12-25 on this tree (within `.ci/run` on a clean clone), bench named in the last column; "extracted" means rx_fc and rx_out extracted and the other blocks schematic. The worst figure is taken over the five corners tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C, res and cap high), ss_hot (1.62 V, 85 °C, high), ff_cold (1.98 V, 0 °C, low) and ss_cold_rc_low (1.62 V, 0 °C, low).

| Row | Limit | tt | Worst (corner) | Met | Source | Bench |
|---|---|---|---|---|---|---|
| bw_a, range A bandwidth | ≥ 5 MHz | 8.50 MHz | 6.64 MHz (ss_hot) | yes | extracted | ac |
| bw_b, range B bandwidth | ≥ 4 MHz | 6.52 MHz | 5.08 MHz (ss_hot) | yes | extracted | ac |
| bw_b_stretch | ≥ 5 MHz | 6.52 MHz | 5.08 MHz (ss_hot) | yes (stretch) | extracted | ac |
| noise_b, range B input noise at 3 MHz | ≤ 150 pA/√Hz | 91.1 pA/√Hz | 107.5 pA/√Hz (ss_hot) | yes | extracted | noise |
| noise_b_stretch | ≤ 100 pA/√Hz | 91.1 pA/√Hz | 107.5 pA/√Hz (ss_hot) | no (stretch, pending) | extracted | noise |
| pm_dm_a, differential margin, range A | ≥ 50° | 72.9° | 53.9° (ss_cold_rc_low) | yes | extracted | loop |
| pm_dm_b, differential margin, range B | ≥ 50° | 71.2° | 55.3° (ss_cold_rc_low) | yes | extracted | loop |
| pm_cm_a, common-mode margin, range A | ≥ 50° | 68.1° | 51.2° (ss_cold_rc_low) | yes | extracted | loop |
| pm_cm_b, common-mode margin, range B | ≥ 50° | 72.9° | 62.8° (ss_cold_rc_low) | yes | extracted | loop |
| thd_a, range A THD, 3 MHz, 1.0 Vpp | ≤ −45 dBc | −46.6 dBc | −45.8 dBc (ss_cold_rc_low) | yes | extracted | thd |
| mc_vocm, output common-mode error, 30 samples | ±50 mV | | −24.8 to +22.3 mV (ss_cold) | yes | extracted | mismatch |
| mc_vod, output offset, 30 samples | ±10 mV | | −0.96 to +1.57 mV (ss_cold) | yes | extracted | mismatch |
| power, supply power at tt | ≤ 28 mW | 16.4 mW | (tt only) | yes | extracted | power |
| echo_tt, pulse-echo error at tt | ±1.5 dB | +0.33 dB (A), +0.32 dB (B) | | yes | extracted | echo |
| echo, pulse-echo error | ±3 dB | +0.33 dB | +1.16 dB (ss_hot, A), −0.79 dB (ff_cold, A) | yes | extracted | echo |
| startup, settling after start | ≤ 10 µs | 5.6 µs (ramp), 4.9 µs (preset) | not settled in the 20 µs run (ss_cold, ramp); 8.4 µs (ss_cold_rc_low, ramp) at the other corners | no (pending) | extracted | startup |
| op_settle_ac, _noise, _loop, operating point against the settled transient | ≤ 1 mV | 0.00002 mV | 0.00006 mV (ff_cold) | yes | extracted | ac, noise, loop |
| range_ron, range A switch at 0.76 V | ≤ 10 Ω (ss_cold) | | 1.32 Ω (ss_cold) | yes | schematic (switch alone) | range_ron |
| model_zt_b, model against transistors | ±1 dB | | | not built (pending) | | model |

Other figures of the same run, at tt: low-frequency transimpedance 199.7 Ω and 399.6 Ω (within 1% of the range values), GBP 74 to 78 MHz (ac) and 77 to 78 MHz (loop), formula bandwidth √(GBP/(2π·Rf·915 pF)) 8.0 MHz (A) and 5.8 MHz (B), differential crossover 13.2 MHz (A) and 8.5 MHz (B), common-mode crossover 3.5 MHz (A) and 3.9 MHz (B). Block currents at tt are 0.04 mA (rx_bias, plus the 0.05 mA reference), 1.53 mA (rx_fc), 7.16 mA (rx_out), 0.32 mA (rx_cmfb) and 0 (rx_range).

Idle power of the channel at each corner, from the startup bench of the same run (supply current after the preset start, times the supply):

| Corner | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low |
|---|---|---|---|---|---|
| Idle power | 16.4 mW | 10.0 mW | 12.7 mW | 37.4 mW | 10.1 mW |
| Idle current | 9.09 mA | 6.17 mA | 7.86 mA | 18.87 mA | 6.22 mA |

The specification sets power at typical only. The idle current follows the pfet corner through the wide floating pfets of the class-AB control, which is why ff_cold draws about twice the typical power.

### Drawn blocks

| Block | Area (lvs) | DRC, LVS | Own row | tt | Worst (corner) |
|---|---|---|---|---|---|
| rx_fc | 22254 µm² | zero errors (KLayout deck and Magic's full rules), match | gm_fc, 4.9 to 9.6 mS | 6.49 mS | 5.68 mS (ss_hot) |
| rx_out | 48920 µm² | zero errors, match | iq_out, 2.0 to 15.8 mA per side | 3.58 mA | 2.19 mA (ss_cold), 8.80 mA (ff_cold) |

These come from `signoff run signoff/rx_fc.toml` and `signoff run signoff/rx_out.toml` (SIGNOFF PASS each, 2026-12-25, extracted). The other three blocks are schematics; their area is not drawn yet. The layouts, from `make layout-plots`:

![rx_fc layout](doc/rx_fc_layout.png) ![rx_out layout](doc/rx_out_layout.png)

### Crossings

ss at 1.62 V and 85 °C with low passives, ff at 1.62 V and 85 °C with low passives, and ss at 1.98 V at both temperatures were run outside CI on the schematic for the ac, noise, loop and thd benches. Every binding row holds there on the schematic, the tightest being pm_dm_b 56.6° and thd_a −46.2 dBc at ss, 1.62 V, 85 °C, low. The two low-passive crossings at 85 °C were also run with rx_fc and rx_out extracted: thd_a is −44.9 dBc at ss, 1.62 V, 85 °C, low, 0.08 dB short of −45, and stands in signoff/pending; every other row holds (the design note "Crossings of process, supply, temperature and passives").

The pulse-echo burst at tt, from the echo bench of the same run (extracted rx_fc and rx_out):

![Pulse-echo burst at tt](doc/echo_tt.png)

## Use

| Command | What it does |
|---|---|
| `make test` | runs the tests of the measurement scripts, draws rx_fc and rx_out into build/gds/, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws build/gds/rx_fc.gds and build/gds/rx_out.gds with the klayout.db scripts in layout/ |
| `make layout-plots` | writes doc/rx_fc_layout.png and doc/rx_out_layout.png from the built GDS |
| `make echo` | runs the pulse-echo bench at tt and writes doc/echo_tt.png |

The project needs `signoff` (the sign-off command, with `signoff help`), ngspice 45, Magic, Netgen, KLayout, the SKY130 kit under $PDK_ROOT, a Python with the klayout module in $PYTHON_EXE (default /opt/eda/bin/python3), and Python 3 with venv. The Makefile installs numpy, pytest and matplotlib from PyPI into build/venv. `.ci/run` checks for these, prints signoff/pending and calls `make test`. The whole CI run on a clean clone took 44 minutes on 8 cores (`.ci/run`, 2026-12-25, of which the channel's spec check took 39 minutes), over the 30-minute aim, because each extracted channel holds about 2,200 transistor fingers and needs about 2 GB in ngspice.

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
| benches/ | the ngspice decks of the channel, the element (cmut.spice), the bench surroundings (fixture.spice), and the block benches rx_fc_gm.sp and rx_out_iq.sp |
| layout/ | the klayout.db scripts that draw rx_fc and rx_out |
| scripts/ | waveform readings (measure.py), the bench post-processing (post.py), the echo plot and the layout plot |
| tests/ | tests of the readings and decks, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the channel's configuration (sahel_echo.toml), one configuration per drawn block (rx_fc.toml, rx_out.toml), the locked limits and the open items (pending) |
| doc/ | the design review table, the design notes and the plots |

## Benches

Every bench drives the channel from the Butterworth-van-Dyke element (C0 831.88 pF, R0 207 Ω, L0 28.2 µH, C1 73.30 pF, 10 pF of wiring) on inp and an identical dummy on inn, with 5 pF on each output, the bias current and vcm through their source impedances, and the range pin through 1 kΩ.

| Bench | Analysis | Figures |
|---|---|---|
| ac | AC, current source at inp, both ranges | bw_a_mhz, bw_b_mhz, zt_a_lf_ohm, zt_b_lf_ohm, gbp, formula bandwidth, op_settle_mv |
| noise | .noise of range B to v(outp, outn), referred to the source at inp | in_b_pa, op_settle_mv |
| range_ron | DC sweep of the range A switch nfet alone, 0.65 to 0.85 V on its channel | ron_ohm at 0.76 V and the sweep |
| loop | AC, series probes at the pair gates, double injection at cmfb | pm_dm_a_deg, pm_dm_b_deg, pm_cm_a_deg, pm_cm_b_deg, gbp_mhz, op_settle_mv |
| thd | transient, 3 MHz in the motional branch, drive set in two passes for 1.0 Vpp | thd_a_dbc |
| mismatch | transient, range B, 30 fixed-seed samples at ss_cold | vocm_err_mv, vod_mv |
| rx_fc_gm (rx_fc.toml) | AC on rx_fc alone with rx_bias, op and on held at vdd − 0.65 V, cmfb found by a DC search | gm_ms |
| rx_out_iq (rx_out.toml) | transient on rx_out alone with rx_bias, outputs held at 0.7 V, op and on driven to zero output current | iq_side_ma |
| power | transient, idle, one supply per block | power_mw and each block's current |
| echo | transient, eight-cycle 3.5 MHz burst in the motional branch, both ranges | zt_err_db per range |
| startup | transient, one channel run twice: a 2 µs supply ramp, then outputs and inputs preset at vdd | settle_us per case, idle current and power, floating-pair Vds |

Settling is counted when both outputs stay within 10 mV of their final values, and a final common mode more than 50 mV from vcm fails the bench. The common-mode loop reading is taken at the last crossover, because its return ratio is negative below 1 MHz (the design note "Common-mode loop reading and compensation").

## Open items

signoff/pending lists the rows and parts not yet met or built, each with its reason and best figure: the startup row (at ss_cold the ramp case of the extracted channel ends in a common-mode limit cycle, the design note "Common-mode loop on the extracted core"), the range B noise stretch row, range A THD at the extracted crossing ss, 1.62 V, 85 °C with low passives, the real-number SystemVerilog model and its row, the two planted circuit faults, the overload run, the datasheet, and the res_high_po voltage coefficient that the kit leaves out. ngspice reaches the operating point only through its transient fallback in some benches at the slow corners, which signoff notes; the op_settle rows hold each small-signal bench's operating point within 1 mV of the settled transient (the design note "Operating point convergence"). Design failures and their fixes are kept in doc/notes/.
