# rx_out pfet headroom at ss_cold

The floating pfet bias stacks two pfet source-gate voltages and a current sink between the rails, so the
stack has to fit into 1.62 V at ss_cold. At l = 0.15 um and 2.5 uA/um the pfet needs 0.81 V at tt and
0.94 V at ss_cold. At that density the stack has no room left for the sink, and the floating pair has
almost no drain voltage.

The output pfet was therefore widened to 8000 um (0.31 uA/um at 2.5 mA), and the floating pfet and its
replica run at 0.02 to 0.03 uA/um. Each of these pfets sits in its own well tied to its source.

The four pfets of the loop are l = 0.17 um, to keep the fast corner's drain-induced threshold shift out of
the quiescent current and the output (the notes on the quiescent current spread and on range A distortion
with fast transistors below 1.98 V). Each step in length takes about 40 mV from the stack. The margins at
ss_cold are listed below, from the schematic with op and on held as in the iq bench.

| Quantity at ss_cold | l = 0.15 um | l = 0.16 um | l = 0.17 um |
|---|---|---|---|
| vbabp (drain of the replica sink) | 0.25 V | 0.19 V | 0.146 V |
| Floating pair drain-source voltage | 0.22 V | 0.19 V | 0.159 V |
| vdd minus vbabn (replica source) | 0.21 V | 0.21 V | 0.21 V |

The replica sink's saturation voltage is 87 mV there. At l = 0.18 um vbabp fell to 0.10 V, at the knee of
the replica sink.
