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

Every figure below comes from the schematic (transistor netlists with junction areas and estimated wire loads, no layout extracted), from the run `signoff run signoff/sahel_echo.toml` of 2026-12-24 on this tree, bench named in the last column. The worst figure is taken over the four corners tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C, res and cap high), ss_hot (1.62 V, 85 °C, high) and ff_cold (1.98 V, 0 °C, low).

| Row | Limit | tt | Worst (corner) | Met | Bench |
|---|---|---|---|---|---|
| bw_a, range A bandwidth | ≥ 5 MHz | 10.6 MHz | 8.32 MHz (ss_hot) | yes | ac |
| bw_b, range B bandwidth | ≥ 4 MHz | 7.89 MHz | 6.16 MHz (ss_hot) | yes | ac |
| bw_b_stretch | ≥ 5 MHz | 7.89 MHz | 6.16 MHz (ss_hot) | yes (stretch) | ac |
| noise_b, range B input noise at 3 MHz | ≤ 150 pA/√Hz | 92.4 pA/√Hz | 108.5 pA/√Hz (ss_hot) | yes | noise |
| noise_b_stretch | ≤ 100 pA/√Hz | 92.4 pA/√Hz | 108.5 pA/√Hz (ss_hot) | no (stretch, pending) | noise |
| pm_dm_a, differential margin, range A | ≥ 50° | 57.3° | 54.3° (ss_cold) | yes | loop |
| pm_dm_b, differential margin, range B | ≥ 50° | 60.1° | 55.9° (ff_cold) | yes | loop |
| pm_cm_a, common-mode margin, range A | ≥ 50° | 58.6° | 54.2° (ss_cold) | yes | loop |
| pm_cm_b, common-mode margin, range B | ≥ 50° | 59.8° | 55.4° (ff_cold) | yes | loop |
| thd_a, range A THD, 3 MHz, 1.0 Vpp | ≤ −45 dBc | −47.0 dBc | −46.7 dBc (ss_cold) | yes | thd |
| mc_vocm, output common-mode error, 30 samples | ±50 mV | | −28.9 to +16.2 mV (ss_cold) | yes | mismatch |
| mc_vod, output offset, 30 samples | ±10 mV | | −0.83 to +1.45 mV (ss_cold) | yes | mismatch |
| power, supply power at tt | ≤ 28 mW | 16.2 mW | (tt only) | yes | power |
| echo_tt, pulse-echo error at tt | ±1.5 dB | +0.25 dB (A), +0.21 dB (B) | | yes | echo |
| echo, pulse-echo error | ±3 dB | +0.25 dB | +1.20 dB (ss_hot), −0.91 dB (ff_cold) | yes | echo |
| startup, settling after start | ≤ 10 µs | 3.9 µs (ramp), 3.0 µs (preset) | 4.8 µs (ss_cold, ramp) | yes | startup |
| model_zt_b, model against transistors | ±1 dB | | | not built (pending) | model |

Other figures of the same run, at tt: low-frequency transimpedance 199.7 Ω and 399.6 Ω (within 1% of the range values), GBP 104 MHz (ac) and 109 MHz (loop), formula bandwidth √(GBP/(2π·Rf·915 pF)) 9.5 MHz (A) and 7.0 MHz (B), differential crossover 14.2 MHz (A) and 10.2 MHz (B), common-mode crossover 6.4 MHz (A) and 7.0 MHz (B). Block currents at tt are 0.04 mA (rx_bias, plus the 0.05 mA reference), 1.49 mA (rx_fc), 7.10 mA (rx_out), 0.31 mA (rx_cmfb) and 0 (rx_range). The idle channel current is 9.0 mA at tt, 6.1 mA at ss_cold, 7.8 mA at ss_hot and 18.4 mA at ff_cold (startup bench), so power at ff_cold is about 36 mW. The specification sets power at typical only.

The pulse-echo burst at tt, from `make echo` (schematic):

![Pulse-echo burst at tt](doc/echo_tt.png)

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make echo` | runs the pulse-echo bench at tt and writes doc/echo_tt.png |
| `make test` | runs the tests of the measurement scripts, then `signoff run signoff/sahel_echo.toml` |

The project needs `signoff` (the sign-off command, with `signoff help`), ngspice 45, the SKY130 kit under $PDK_ROOT and Python 3 with venv. The Makefile installs numpy, pytest and matplotlib from PyPI into build/venv. `.ci/run` checks for these, prints signoff/pending and calls `make test`. The whole CI run on a clean clone took 27 s on 8 cores (`.ci/run`, 2026-12-24), within the 30-minute aim.

While designing, one bench at one corner runs with `signoff sim signoff/sahel_echo.toml BENCH --corner tt`, and all four corners of one bench with `signoff sim signoff/sahel_echo.toml BENCH`.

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
| benches/ | the ngspice decks, the element (cmut.spice), the bench surroundings (fixture.spice) |
| scripts/ | waveform readings (measure.py), the bench post-processing (post.py) and the echo plot |
| tests/ | tests of the readings, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the open items (pending) |
| doc/ | the design review table and the design notes |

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
| power | transient, idle, one supply per block | power_mw and each block's current |
| echo | transient, eight-cycle 3.5 MHz burst in the motional branch, both ranges | zt_err_db per range |
| startup | transient, 2 µs supply ramp, and outputs and inputs preset at vdd | settle_us per case, idle current, floating-pair Vds |

Settling is counted when both outputs stay within 10 mV of their final values, and a final common mode more than 50 mV from vcm fails the bench. The common-mode loop reading is taken at the last crossover, because its return ratio is negative below 1 MHz (doc/notes/channel-cm-loop.md).

## Open items

signoff/pending lists the rows and parts not yet met or built: the real-number SystemVerilog model and its row, the drawn rx_fc and rx_out with their analog configurations, the three planted faults, the datasheet and the range B noise stretch row. Every row is judged on the schematic. ngspice reaches the operating point only through its transient fallback in the loop, thd and echo benches at the slow corners and in most mismatch samples, which signoff notes (doc/notes/channel-operating-point.md). Design failures and their fixes are kept in doc/notes/.
