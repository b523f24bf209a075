# sahel-echo

sahel-echo is a fully differential transimpedance receiver for one element of a capacitive micromachined ultrasonic transducer (CMUT) array, built on SKY130 for 1.62 to 1.98 V and 0 to 85 °C, followed by time-gain compensation. It converts the element current to a differential voltage with 200 Ω (range A) or 400 Ω (range B) of transimpedance, selected by a static pin, and reaches at least 5 MHz of bandwidth with the element's full 915 pF on the summing node. The channel is a two-stage operational amplifier (PMOS-input folded cascode and class-AB output stage with floating-transistor quiescent control and Miller compensation with nulling resistors), a continuous-time common-mode loop that holds the outputs at 0.7 V, an input common-mode hold that takes the element's common-mode current at the summing nodes, and the range network of Rf, Cr and transmission gates. The time-gain chain after it is an R-2R ladder used in current mode (rx_atten, 6.02 dB a leg) into an inverting fully differential amplifier with tapped feedback strings (rx_pga, 1 dB a tap), which gives −17.1 to +18.0 dB over 36 codes. A sequencer in SystemVerilog (rtl/tgc_seq.sv) steps the code from the transmit trigger, joining neighbouring legs or taps for one clock at each step and switching on one edge at a jump.

```
                      range ──────────────────────┐
                                           ┌──────┴──────┐
        ┌──────────────────────────────────┤  rx_range   ├───────────────────────┐
        │                                  │ Rf ∥ Cr, TG │                       │
  element ── inp ─┐                        └─────────────┘            ┌── outp ──┼──┐  ┌──────────┐ sump,sumn ┌────────┐
                  │   ┌────────┐  op, on   ┌──────────┐               │          │  ├──┤ rx_atten ├──────────►│ rx_pga ├── tgc_outp
                  ├───┤ rx_fc  ├──────────►│  rx_out  ├───────────────┤          │  │  │ R-2R, sw │           │ inv. FD├── tgc_outn
  dummy   ── inn ─┘   │ PMOS   │           │ class AB │               └── outn ──┼──┘  └────▲─────┘           └───▲────┘
                      │ folded │           └──────────┘                          │          │ coarse_en[5:0]      │ fine_en[5:0]
                      └───▲────┘                │ outp, outn                     │     ┌────┴─────────────────────┴───┐
                    cmfb  │   ┌──────────┐      │                                │     │ tgc_seq (SystemVerilog)      │◄── clk, rst_n, trigger,
                          └───┤ rx_cmfb  │◄─────┘         vcm (0.7 V) ───────────┘     └──────────────────────────────┘    hold, configuration
                              └──────────┘
  ibias ──► rx_bias ──► vbp, vbpc, vbnc, vbn, vbtc and pw for rx_fc, rx_out, rx_cmfb, rx_cmhold and rx_pga
  rx_cmhold: senses inp and inn, injects equal currents into both, reference from outp and outn
```

Only SIGNOFF PASS from `signoff run signoff/sahel_echo.toml` is signed off. The present state is SIGNOFF OPEN for the channel, with every locked row met at the five corners and two project rows listed in signoff/pending: the model's range A error at ss_cold_rc_low, and the time-gain range from code 0 to 35 at the three slow corners (34.90 to 34.92 dB against 35 dB, met at typical in its own row tgc_range_tt). Each drawn block is SIGNOFF PASS. signoff/pending also lists two stretch rows, the idle power goal at ff_cold, the kit's missing resistor voltage coefficient, the six blocks not drawn yet and the sequencer's OpenROAD flow, which is not built yet. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with its limit, typical and worst figure, the idle power at each corner, the areas, the real-number model and the curves.

## Results

rx_fc and rx_out are drawn (layout/), and every bench simulates them as extracted by Magic (capacitance only, parallel fingers merged with their mismatch multipliers) with rx_bias, rx_cmfb, rx_range, rx_cmhold, rx_atten and rx_pga as schematics with estimated wire loads and MIM bottom plates. In the tgc_ramp and tgc_glitch benches the sequencer runs in Icarus through ngspice's d_cosim and drives the enables through bridges with 0.3 ns edges. The table below is the datasheet's, printed by `python3 scripts/datasheet_rows.py build/signoff/sahel_echo/spec/values.csv signoff/sahel_echo.limits.toml signoff/sahel_echo.toml` from the run `signoff run signoff/sahel_echo.toml` of 2026-12-26, over the five corners tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C, res and cap high), ss_hot (1.62 V, 85 °C, high), ff_cold (1.98 V, 0 °C, low) and ss_cold_rc_low (1.62 V, 0 °C, low).

| Row | Limit | tt | Worst (where) | Met | Source | Bench |
|---|---|---|---|---|---|---|
| bw_a | ≥ 5 MHz | 8.517 MHz | 6.616 MHz (ss_hot) | yes | extracted | ac |
| bw_b | ≥ 4 MHz | 6.381 MHz | 4.962 MHz (ss_hot) | yes | extracted | ac |
| bw_b_stretch | ≥ 5 MHz | 6.381 MHz | 4.962 MHz (ss_hot) | no (stretch) | extracted | ac |
| noise_b | ≤ 150 pA/rtHz | 105.1 pA/rtHz | 119 pA/rtHz (ss_hot) | yes | extracted | noise |
| noise_b_stretch | ≤ 100 pA/rtHz | 105.1 pA/rtHz | 119 pA/rtHz (ss_hot) | no (stretch) | extracted | noise |
| pm_dm_a | ≥ 50 deg | 68.2 deg | 52.84 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_dm_b | ≥ 50 deg | 68.27 deg | 54.83 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_cm_a | ≥ 50 deg | 71.64 deg | 67.23 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_cm_b | ≥ 50 deg | 71.97 deg | 66.67 deg (ss_cold_rc_low) | yes | extracted | loop |
| tone_cm | ≤ 100 mV | 15.55 mV | 34.43 mV (ss_cold_rc_low) | yes | extracted | tone |
| tone_cm_1mhz | ≤ 300 mV | 14.59 mV | 32.8 mV (ss_cold_rc_low) | yes | extracted | tone |
| thd_a | ≤ -45 dBc | -52.5 dBc | -47.56 dBc (ff_cold) | yes | extracted | thd |
| mc_vocm | -50 to 50 mV |  | -31.99 mV (ss_cold sample 4) | yes | extracted | mismatch |
| mc_vod | -10 to 10 mV |  | -4.071 mV (ss_cold sample 30) | yes | extracted | mismatch |
| power | ≤ 28 mW | 19.61 mW | 19.61 mW (tt) | yes | extracted | power |
| echo_tt | -1.5 to 1.5 dB | 0.6984 dB | 0.6984 dB (tt) | yes | extracted | echo |
| echo | -3 to 3 dB | 0.6984 dB | 1.563 dB (ss_hot) | yes | extracted | echo |
| startup | ≤ 10 us | 3.171 us | 6.253 us (ss_hot) | yes | extracted | startup |
| model_zt_b | -1 to 1 dB | -0.06354 dB | -0.1535 dB (ss_hot) | yes | model against extracted | model |
| tgc_ramp_tt | ≤ 0.3 dB | 0.1979 dB | 0.1979 dB (tt) | yes | extracted, sequencer in Icarus | tgc_ramp |
| tgc_ramp | ≤ 0.5 dB | 0.1979 dB | 0.1999 dB (ff_cold) | yes | extracted, sequencer in Icarus | tgc_ramp |
| pga_pm_dm | ≥ 50 deg | 60.61 deg | 50.64 deg (ss_cold_rc_low) | yes | extracted | tgc_loop |
| pga_pm_cm | ≥ 50 deg | 78.89 deg | 71.69 deg (ss_cold_rc_low) | yes | extracted | tgc_loop |
| tgc_seq_failures | ≤ 0  | 0  | 0  (tt) | yes | logic in Icarus | tgc_seq |
| tgc_seq_reset | ≤ 0  | 0  | 0  (tt) | yes | logic in Icarus | tgc_seq |
| op_settle_ac | ≤ 1 mV | 7e-08 mV | 0.02575 mV (ff_cold) | yes | extracted | ac |
| op_settle_noise | ≤ 1 mV | 1e-07 mV | 0.01223 mV (ff_cold) | yes | extracted | noise |
| op_settle_loop | ≤ 1 mV | 3e-08 mV | 0.02574 mV (ff_cold) | yes | extracted | loop |
| cm_gain_margin_a | ≥ 20 dB | 46.86 dB | 43.62 dB (ss_cold_rc_low) | yes | extracted | loop |
| cm_gain_margin_b | ≥ 20 dB | 46.86 dB | 43.62 dB (ss_cold_rc_low) | yes | extracted | loop |
| pm_hold_a | ≥ 50 deg | 99.79 deg | 95.8 deg (ss_hot) | yes | extracted | loop |
| pm_hold_b | ≥ 50 deg | 90.26 deg | 85.27 deg (ss_cold) | yes | extracted | loop |
| range_ron | ≤ 10 ohm |  | 1.321 ohm (ss_cold) | yes | schematic, switch alone | range_ron |
| thd_a_ff_low_supply | ≤ -45 dBc |  | -47.12 dBc (ff_cold temp=85 vdd=1.62) | yes | extracted | thd |
| model_range_ratio | 5.72 to 6.32 dB | 6.027 dB | 6.028 dB (ff_cold) | yes | model against extracted | model |
| model_err_a_db | ≤ 1 dB | 0.8295 dB | 3.308 dB (ss_cold_rc_low) | no | model against extracted | model |
| model_err_b_db | ≤ 1 dB | 0.1666 dB | 0.8659 dB (ss_cold_rc_low) | yes | model against extracted | model |
| model_err_a_deg | ≤ 10 deg | 2.418 deg | 6.678 deg (ss_cold_rc_low) | yes | model against extracted | model |
| model_err_b_deg | ≤ 10 deg | 3.269 deg | 3.945 deg (ss_hot) | yes | model against extracted | model |
| tgc_step_tt | ≤ 0.25 dB | 0.1969 dB | 0.1969 dB (tt) | yes | extracted | tgc_gain |
| tgc_step | ≤ 0.4 dB | 0.1969 dB | 0.1994 dB (ff_cold) | yes | extracted | tgc_gain |
| tgc_monotonic | ≥ 0.5 dB | 0.8237 dB | 0.8212 dB (ff_cold) | yes | extracted | tgc_gain |
| tgc_range_tt | ≥ 35 dB | 35.05 dB | 35.05 dB (tt) | yes | extracted | tgc_gain |
| tgc_range | ≥ 35 dB | 35.05 dB | 34.9 dB (ss_hot) | no | extracted | tgc_gain |
| tgc_bw_a | ≥ 5 MHz | 8.029 MHz | 6.09 MHz (ss_hot) | yes | extracted | tgc_gain |
| tgc_bw_b | ≥ 4 MHz | 6.195 MHz | 4.715 MHz (ss_hot) | yes | extracted | tgc_gain |
| pga_cm_gain_margin | ≥ 20 dB | 100 dB | 100 dB (tt) | yes | extracted | tgc_loop |
| tgc_noise_a | ≤ 1.2 dB | 0.9003 dB | 1.108 dB (ss_cold_rc_low) | yes | extracted | tgc_noise |
| tgc_noise_b | ≤ 0.5 dB | 0.2832 dB | 0.3417 dB (ss_cold_rc_low) | yes | extracted | tgc_noise |
| tgc_thd | ≤ -45 dBc | -52.68 dBc | -45.25 dBc (ss_cold_rc_low) | yes | extracted | tgc_thd |
| tgc_tone_cm | ≤ 100 mV | 2.227 mV | 12.91 mV (ss_cold_rc_low) | yes | extracted | tone |
| tgc_tone_cm_1mhz | ≤ 300 mV | 2.092 mV | 8.384 mV (ss_cold) | yes | extracted | tone |
| mc_pga_offset | -3 to 3 mV |  | -2.48 mV (ss_cold sample 7) | yes | extracted | mismatch |
| tgc_jump | ≤ 50 mV | 9.598 mV | 10.48 mV (ss_hot) | yes | extracted, sequencer in Icarus | tgc_ramp |
| tgc_settle | ≤ 0.3 us | 0.06037 us | 0.06934 us (ss_hot) | yes | extracted, sequencer in Icarus | tgc_ramp |
| tgc_glitch | ≤ 10 mV |  | 3.567 mV (ss_cold sample 6) | yes | extracted, sequencer in Icarus | tgc_glitch |
| tgc_power | ≤ 2.5 mW | 2.075 mW | 2.075 mW (tt) | yes | extracted | power |

Range A THD also holds with fast transistors below the top of the supply, at 1.62, 1.7 and 1.8 V and 0, 27 and 85 °C with low passives (row thd_a_ff_low_supply, worst −47.12 dBc at 1.62 V and 85 °C), because the four pfets of rx_out's floating-pfet loop are l = 0.17 µm (the design note "Range A distortion with fast transistors below 1.98 V").

The common-mode loop is stable by design. A full-scale 1 MHz tone in range A at ss_cold, which drove the first design into a rail-to-rail common-mode limit cycle, moves the output common mode by 23.8 mV at exactly 1.00 Vpp, now that the tone bench sets each drive in two passes, and the least common-mode return ratio at any 180° crossing below crossover is 43.6 dB. rx_fc's tail is cascoded, with the pair's well forward-biased to give it headroom, and the input common-mode hold takes the element's common-mode current at the summing nodes (the design notes "Common-mode loop" and "Range A distortion"). That repair cost 11% of the pair's gm, which is why range B noise rose from 91 to 105 pA/√Hz at tt (the design note "Range B input noise").

The time-gain chain keeps every locked row of the stage at the five corners with the ladder on its outputs, and meets every time-gain row at tt. Its steps at 3 MHz lie within 0.20 dB of their design steps at every corner, the PGA keeps 50.6° of differential margin (at code 0, by double injection) and 71.7° of common-mode margin at its worst corner with no ±180° crossing below crossover, the chain adds at most 1.11 dB (range A) and 0.34 dB (range B) of noise at code 35, and the ramp with the sequencer in the run settles each step within 70 ns with a jump excursion of at most 10.5 mV. The PGA draws its bias from rx_bias through local mirrors, because on the shared lines its common-mode signal took the stage's common-mode margin down to 6.3 dB (the design note "Programmable-gain amplifier").

The four planted faults, the range switch's gate drives swapped (caught by echo_tt and by model_range_ratio), the CMFB error amplifier's inputs swapped (startup), a pair finger on the wrong drain in rx_fc (lvs of signoff/rx_fc.toml) and the sequencer's make-before-break overlap removed (tgc_seq_failures, 708 failed checks), are [[fault]] entries of the configurations.

rx_fc (24803 µm²) and rx_out (55118 µm²) pass `signoff run signoff/rx_fc.toml` and `signoff run signoff/rx_out.toml` with zero DRC errors in the KLayout deck and Magic's full rules and an LVS match. Their layouts, from `make layout-plots`:

![rx_fc layout](doc/rx_fc_layout.png) ![rx_out layout](doc/rx_out_layout.png)

## Use

| Command | What it does |
|---|---|
| `make test` | runs the tests of the measurement scripts, draws rx_fc and rx_out into build/gds/, extracts them, compiles the sequencer for d_cosim, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws build/gds/rx_fc.gds and build/gds/rx_out.gds with the klayout.db scripts in layout/ |
| `make extract` | builds build/merged/rx_fc.spice and build/merged/rx_out.spice from the GDS, the drawn blocks as every bench simulates them (Magic's merge of parallel fingers, with mult and the fingers' junctions, checked net by net) |
| `make layout-plots` | writes doc/rx_fc_layout.png and doc/rx_out_layout.png from the built GDS |
| `make echo` | runs the pulse-echo bench at tt and writes doc/echo_tt.png (`ECHO_RUN=` takes the echo run of a whole run instead) |
| `make model-thd` | runs the model bench and the thd bench at tt, then the model's THD against output amplitude into doc/records/model_thd_tt.md |
| `make model-noise` | the model's range B noise spectrum from 100 kHz to 20 MHz into doc/records/model_noise_tt.md, from the model bench run at tt |
| `make overload` | the overload run of range B at three times full scale on the transistors, at tt, ss_cold and ff_cold (records/sahel_echo_records.toml) |
| `make noise-breakdown` | range B noise at 3 MHz by device group at tt and ss_hot, on the schematic (records/sahel_echo_records.toml) |
| `make tgc-plots` | writes doc/tgc_tt.png, the gain at every code and the ramp, from the tgc_gain and tgc_ramp runs at tt (run first where build/ has none) |
| `make cosim` | compiles rtl/tgc_seq.sv with Icarus into build/cosim/tgc_seq, which the tgc_ramp and tgc_glitch benches run through d_cosim |
| `make datasheet-plots` | writes doc/zt_frequency.png and doc/noise_spectrum.png from the ac, noise and model runs at tt (`signoff sim ... --corner tt`, run first where build/ has none) and the model's noise record |

Every target that simulates draws and extracts the layouts first, so each works on a fresh clone. The long records use runs that are already in build/ when they are there, so after a design change the run folders named in the Makefile are removed first.

The project needs `signoff` (the sign-off command, with `signoff help`), ngspice 45, Magic, Netgen, KLayout, the SKY130 kit under $PDK_ROOT, Icarus Verilog 13 for the model and the sequencer (ngspice's d_cosim loads the runtime of that version, so the module is compiled by its iverilog), a Python with the klayout module in $PYTHON_EXE (default /opt/eda/bin/python3), and Python 3 with venv. The Makefile installs numpy, pytest and matplotlib from PyPI into build/venv. `.ci/run` checks for these, prints signoff/pending and calls `make test`. `.ci/run` prints its time on its last line. With the drawn blocks simulated from their merged extraction (56 devices in place of 2,340 fingers), `signoff run signoff/sahel_echo.toml` took 550 s on 8 cores (2026-12-26, with range A THD at nine crossings of fast transistors and low supply), against 38 minutes for the spec check and 19 for the faults, and 61 minutes for the whole CI run, before.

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
| tgc_outp, tgc_outn | analog | time-gain output into the ADC, 2 pF per side, common mode vcm |
| coarse0 to coarse5 | digital | leg enables of rx_atten from tgc_seq's coarse_en, high selects leg k |
| fine0 to fine5 | digital | tap enables of rx_pga from tgc_seq's fine_en, high selects tap j |

The sequencer's own ports (clk at 20 MHz, rst_n, trigger, hold, code_start, code_stop, step_cycles, delay_cycles, and coarse_en, fine_en, code and ramping out) are in the design note "Gain sequencer". Code c selects leg 5 − ⌊c/6⌋ and tap c mod 6.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit per block, hand-written except rx_atten.spice, which cells/rx_atten.py types out, and rx_channel.spice, which wires them once as rx_channel_open (the loop benches' probe nets brought out) and closes those nets in rx_channel |
| rtl/ | the gain sequencer (tgc_seq.sv), its self-checking testbench and its reset test |
| benches/ | the ngspice decks of the channel, the element (cmut.spice), the bench surroundings (fixture.spice, with the ADC load and a held gain code), the sequencer's d_cosim wrapper (tgc_seq_cosim.spice), the block benches rx_fc_gm.sp and rx_out_iq.sp, the model bench's decks (model_*.sp) and the overload and noise breakdown decks |
| model/ | the real-number SystemVerilog model of the channel (rx_channel.sv) and its Icarus testbench |
| layout/ | the klayout.db scripts that draw rx_fc and rx_out |
| scripts/ | waveform readings (measure.py), the bench post-processing (post.py, and tgc_post.py for the time-gain benches), the sequencer's command bench (tgc_seq_bench.py), the model bench (model_bench.py), the model runner and its long records (model.py), the overload reading, the noise breakdown, the area estimate, the datasheet table and plots |
| records/ | the configuration of the runs kept out of CI (the overload run and the noise breakdown), outside signoff/ |
| tests/ | tests of the readings and decks, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the channel's configuration (sahel_echo.toml), one configuration per drawn block (rx_fc.toml, rx_out.toml), the locked limits and the open items (pending) |
| doc/ | the datasheet, the design review table, the design notes, the long records of the model (records/, generated by the make targets that name them) and the plots |

## Benches

Every bench drives the channel from the Butterworth-van-Dyke element (C0 831.88 pF, R0 207 Ω, L0 28.2 µH, C1 73.30 pF, 10 pF of wiring) on inp and an identical dummy on inn, with 5 pF on each output and 2 pF on each time-gain output, the bias current and vcm through their source impedances, and the range pin through 1 kΩ. The enables are held at code 17 through 1 kΩ each, except in the time-gain benches, which set their own codes or run the sequencer.

| Bench | Analysis | Figures |
|---|---|---|
| ac | AC, current source at inp, both ranges, transimpedance written for post.py and the datasheet plot | bw_a_mhz, bw_b_mhz, zt_a_lf_ohm, zt_b_lf_ohm, gbp, formula bandwidth, op_settle_mv |
| noise | .noise of range B to v(outp, outn) from 100 kHz to 20 MHz, referred to the source at inp | in_b_pa at 3 MHz, op_settle_mv |
| range_ron | DC sweep of the range A switch nfet alone, 0.65 to 0.85 V on its channel | ron_ohm at 0.76 V and the sweep |
| loop | AC from 1 kHz, series probes at the pair gates, double injection at cmfb | pm_dm_a_deg, pm_dm_b_deg, pm_cm_a_deg, pm_cm_b_deg, the common-mode phase at 1 kHz, cm_gm_a_db and cm_gm_b_db, gbp_mhz, supply current with the loop closed, op_settle_mv |
| thd | transient, 3 MHz in the motional branch, drive set in two passes for 1.0 Vpp | thd_a_dbc |
| mismatch | transient, range B, 30 fixed-seed samples at ss_cold, 0.5 mA of common-mode current into both inputs for 200 ns before the window, then again at code 30 | vocm_err_mv and vod_mv (the window's point farthest from its target), the window's mean and span; pga_offset_mv, the voltage between rx_pga's summing nodes at codes 29 and 30 |
| rx_fc_gm (rx_fc.toml) | AC on rx_fc alone with rx_bias, op and on held at vdd − 0.65 V, cmfb found by a DC search | gm_ms |
| rx_out_iq (rx_out.toml) | transient on rx_out alone with rx_bias, outputs held at 0.7 V, op and on driven to zero output current | iq_side_ma |
| power | transient, idle, one supply per block | power_mw, each block's current and tgc_power_mw (rx_atten and rx_pga) |
| tone | transient, 10 µs tones at 1, 2 and 3.5 MHz in the motional branch, both ranges, each drive set in two passes for 1.0 Vpp | cm_dev_mv (2 and 3.5 MHz) and cm_dev_1mhz_mv, the largest departure of the output common mode from 0.7 V over the last 4 µs, and the same at tgc_out with the chain at code 17 (tgc_cm_dev_mv, tgc_cm_dev_1mhz_mv), with each tone's differential amplitude and span beside it |
| echo | transient, eight-cycle 3.5 MHz burst in the motional branch, both ranges | zt_err_db per range |
| startup | transient, one channel run twice: a 2 µs supply ramp, then outputs and inputs preset at vdd | settle_us and final_cm_v per case, idle current and power, floating-pair Vds |
| model | command (scripts/model_bench.py): rx_range alone, rx_out alone, the channel's loaded gain and .noise, then the model in Icarus | zt_b_delta_db, zt_ratio_db and the model's parameters |
| tgc_gain | AC at 3 MHz at every code with the enables held, both ranges, and sweeps at codes 0 and 35 | step_err_db (each step against its design step of 1.00 dB, 1.02 dB at a coarse step), min_step_db, range_db, tgc_bw_a_mhz, tgc_bw_b_mhz |
| tgc_loop | AC, range B, rx_pga's differential loop by double injection at its pair gates at codes 0, 6, 12, 18, 24, 30 and 35, and its common-mode loop by double injection between its drains and tgc_out at codes 24 and 35 | pga_pm_dm_deg, pga_pm_cm_deg, pga_cm_gm_db |
| tgc_noise | .noise at 3 MHz, code 35, referred to the source at inp through the chain and at the stage's own output, both ranges | tgc_noise_a_db, tgc_noise_b_db |
| tgc_thd | transient, range A, 3 MHz in the motional branch, drive set in two passes for 1.0 Vpp at tgc_out, codes 17, 30 and 35 | thd_dbc |
| tgc_ramp | transient, range A, tgc_seq in Icarus through d_cosim: a jump from code 35 to 0, then codes 26 to 35 at 1 µs a step with a tone of 1.0 Vpp at code 35, then the same ramp silent | step_err_db, jump_mv (50 to 200 ns after the jump), settle_us (to within 0.1 dB of the step's tone), ramp_pedestal_mv and ramp_glitch_mv |
| tgc_glitch | transient, range B, tgc_seq through d_cosim, silent, codes 28 to 31 at 0.5 µs a step, 10 fixed-seed samples at ss_cold | pedestal_mv, glitch_mv |
| tgc_seq | command (scripts/tgc_seq_bench.py): the sequencer's self-checking testbench and reset test in Icarus | failures, reset_unknown |
| overload (records/) | transient, range B, two cycles of 3.75 mA at 200 kHz into inp | recovery_us, final_cm_v, peaks |
| noise_groups (records/) | .noise at 3 MHz, range B, on the schematic, with each device's contribution | each group's share of the output noise and its input-referred current |

Settling is counted when both outputs stay within 10 mV of their final values. An output that ends more than 50 mV from vcm, or that is still outside its band at the end of the run, reads as the whole span after the start, with its final common mode beside it. The common-mode margin is read at the last crossover. Because the pair's own common-mode path is positive, the return ratio starts near 180° at 1 kHz, and cm_gm_a_db and cm_gm_b_db give the least gain at any ±180° crossing below the crossover (the design note "Common-mode loop").

## Open items

signoff/pending lists what is not met yet, each with its reason and best figure: the model's range A error at ss_cold_rc_low (3.31 dB against 1 dB, at the top of its band), the time-gain range at ss_hot, ss_cold and ss_cold_rc_low (34.90 to 34.92 dB against 35 dB), the range B noise and bandwidth stretch rows, the idle power at ff_cold (25.6 mW against the 25 mW goal), the res_high_po voltage coefficient that the kit leaves out, rx_range, rx_cmfb, rx_bias, rx_cmhold, rx_atten and rx_pga, which are not drawn yet, and the sequencer's OpenROAD flow. The real-number model does not hold the time-gain chain yet. The model's THD record is 22 dB better than the transistors at 1.0 Vpp, because it holds the output stage's distortion and not the input pair's (the design note "Real-number model of the channel"). ngspice reaches the operating point only through its transient fallback in some benches at the slow corners, which signoff notes; the op_settle rows hold each small-signal bench's operating point within 1 mV of the settled transient (the design note "Operating point convergence"). Design failures and their fixes are kept in doc/notes/.
