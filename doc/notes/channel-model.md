# Real-number model of the channel

model/rx_channel.sv is the channel for chip-level simulation in Icarus (`iverilog -g2012`). It is the differential mode of the channel drawn as one inverting transimpedance stage: the element current enters the summing node, on which sit the element (its Butterworth-van Dyke branches as in benches/cmut.spice) and a further shunt capacitance, and the amplifier output is fed back through Rf ∥ Cr. The amplifier is a two-pole gain, A(s) = A0 / ((1 + s/p1)(1 + s/p2)) with p1 = 2π·GBP/A0. Its output w is split into the two sides, each passed through g(u) = u + k2·u² + k3·u³ and limited to the output range, so k2 shows in the output common mode and k3 in the differential output. Noise is an input voltage en at the amplifier input, a white current in at the summing node (it holds 4kT/Rf), and the thermal noise of both elements' motional resistors, each from a seeded Gaussian generator. A range change moves the feedback network, the shunt capacitance and the amplifier's parameters from one range's values to the other's with the range-change time constant. scripts/model.py writes the parameters as an include file, runs Icarus and reads the record. The model's integration is a fourth-order Runge-Kutta step of 250 ps, whose |Zt| agrees with the frequency-domain expression within 0.001 dB at 3 MHz (tests/test_model.py).

## Parameters from block simulations

The model bench (`signoff sim signoff/sahel_echo.toml model`, scripts/model_bench.py) runs three decks at each corner through the corner's header and netlist, so rx_fc and rx_out are extracted:

| Deck | What it gives |
|---|---|
| benches/model_range.sp | rx_range alone: Rf at 1 kHz and Cr at 1 MHz from the current through the network with outn driven, the shunt capacitance on inp from the drive at inp, and the range-change time constant from the settling of the network current after a step of the range pin |
| benches/model_output.sp | rx_out with rx_bias, op and on moved apart about the drive that leaves no output current at 0.7 V, into the range A network per side: the output limits from the ends of a dc sweep, then k2 and k3 from the harmonics of a 3 MHz current driven into op and on, as the folded cascode drives them |
| benches/model_channel.sp | the channel with its pair gates driven apart and the summing nodes held at ac ground by 1 F, so the outputs see the range network and the element but nothing is fed back: the loaded gain, fitted by A0, GBP and p2 from 1 kHz to 100 MHz (least squares in log magnitude and phase), and the pair's gate capacitance. The same deck then gives the transistors' closed-loop transimpedance with the current into inp, and the range B .noise spectrum |

en and in are solved from the .noise densities at 300 kHz and 10 MHz. The closed-loop transimpedance never enters the parameters.

The loaded gain is not a two-pole response. Between 1 and 10 MHz its phase stays near −82° while |A|·f rises from 74 to 92 MHz, and above 20 MHz the phase falls faster than one pole allows. The best two-pole fit over 1 kHz to 100 MHz is out by up to 4.8 dB and 42° at its worst point (fit_b_worst_db and fit_b_worst_deg, printed at each corner), and it puts GBP at 91 to 97 MHz and p2 at 70 to 88 MHz at tt. At 3 MHz the fit is close, and the model meets the transistors there within 0.3 dB at every corner. Near the closed-loop bandwidth it is not: at tt the model's transimpedance is up to about 2 dB above the transistors' near 8 MHz (the datasheet's transimpedance plot). A fit over 1 kHz to 20 or 30 MHz drives p2 to infinity, because the measured phase there leads a single pole.

At ff_cold the stage's terms at 3 MHz are both negative (k2 = −0.13 /V, k3 = −0.056 /V²), and the stage's slope would reach zero at 1.80 V per side, beyond the 1.13 V that the outputs can swing. The model stops its linear states just short of that point, so that it cannot latch on the fold.

The summing-node shunt is 41 pF in range A and 15 pF in range B. Most of range A's is the gate of the 14.4 mm switch, whose gate is at ac ground, and its junctions, which range B leaves on inp alone.

## Against the transistors

From `signoff sim signoff/sahel_echo.toml model`, rx_fc and rx_out extracted, with the sense bypass in rx_cmfb:

| Corner | zt_b_delta_db | Transistors, range B at 3 MHz | zt_ratio_db | en | in |
|---|---|---|---|---|---|
| tt | −0.00 dB | 418.3 Ω | 6.026 dB | 4.16 nV/√Hz | 17.9 pA/√Hz |
| ss_cold | +0.18 dB | 435.6 Ω | 6.022 dB | 3.89 nV/√Hz | 16.5 pA/√Hz |
| ss_hot | +0.29 dB | 452.2 Ω | 6.023 dB | 4.97 nV/√Hz | 17.6 pA/√Hz |
| ff_cold | −0.10 dB | 371.6 Ω | 6.025 dB | 3.96 nV/√Hz | 20.0 pA/√Hz |
| ss_cold_rc_low | −0.07 dB | 373.9 Ω | 6.022 dB | 3.86 nV/√Hz | 19.2 pA/√Hz |

The fitted noise meets .noise within 0.5 dB at 3 and 20 MHz at every corner. At 100 kHz it is 1.2 to 1.9 dB low (20.8 against 25.0 pA/√Hz at tt), because the transistors' density turns up below 250 kHz with flicker noise that a white current does not hold. The model's time-domain record at tt (`make model-noise`, the record "Channel model input-referred noise") gives 20.5, 88.7 and 483 pA/√Hz at 0.1, 3 and 20 MHz against .noise 25.0, 91.1 and 480.

## Distortion

The output stage's terms are taken at 3 MHz, with the stage driven by currents into op and on through 100 kΩ feeds whose dc current is carried by sources, so that the Miller branches close the stage's own loop as they do in the channel. A dc sweep of the same stage gives k3 = 1.93 /V² and k2 = −0.62 /V at tt, because at dc the Miller branches are open. At 3 MHz the stage gives k3 = 0.15 /V² and k2 = −0.05 /V at 0.98 Vpp. The sine is raised over its first microsecond, because a sine that starts at full amplitude leaves a charge on op and on that the feeds take microseconds to remove, and an offset of 0.1 to 0.3 V in the differential output then spoils the harmonics.

With the dc terms the model gave −34.3 dBc at 1.0 Vpp and 3 MHz in range A, 12 dB worse than thd_a. With the 3 MHz terms it gives −53.7 dBc against thd_a −46.6 dBc at tt (`make model-thd`, the record "Channel model distortion against output amplitude"), 7 dB better than the transistors. The model leaves out the input pair and the input common mode. With the element on inp alone the input common mode moves by ±60 to 70 mV at 3 MHz, and the error voltage at the pair is tens of millivolts, so the rest of the distortion is expected there, but that was not run. The model's THD record is therefore a lower bound on the transistors' distortion, not an estimate of it.
