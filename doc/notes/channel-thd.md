# Range A THD at ss_cold

Range A THD was -35.9 dBc at ss_cold and -41.0 dBc at ss_hot once tt met -45 dBc. Four changes were
tried and recorded (thd bench, all four corners, schematic).

| Change | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| starting point, Miller 2.3 pF | -45.6 | -35.9 | -41.0 | -45.9 |
| floating pfet 600 to 3600 um, so the output nfet follows op | -47.5 | -43.4 | -47.3 | -53.4 |
| stronger common-mode loop at 3 MHz (lag network with less attenuation) | -47.2 | -41.8 | -46.5 | -53.1 |
| range switch nfet 2400 to 7200 um | -47.5 | -44.3 | -47.9 | -53.3 |
| input pair 2.4 to 4.8 mm per side | -47.3 | -45.0 | -48.0 | -53.2 |

The stronger common-mode loop made things worse and was not kept. The second harmonic dominates. The
input common mode swings by about 62 mV at 3 MHz, because the signal enters one input only, and the tail
nearly leaves saturation at ss_cold, so the pair's transconductance is modulated at the signal
frequency. After the noise change (degenerated sinks, higher folding nodes) the figures are -47.0, -46.7,
-48.6 and -52.0 dBc.
