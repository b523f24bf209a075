# rx_out control branch balance

The control source of each half is 20 p_units on vbp (psource, 824 um at l = 0.5 um) under an l = 0.5 um
pfet cascode (pcasc, 1600 um). The cascode gates sit on vbpcl, which rx_out makes itself. Two n_units on
vbn (nrep_casc) pull one unit's current through each half's replica stack: an 80 um l = 0.5 um pfet
(prep_casc, one unit's share of the cascode at its own density) connected as a diode, under a
26.665/5 um pfet (prep_top) whose gate is also on vbpcl. The long pfet works in triode, and its drop
sets the drain voltage of the source units. vbpc from rx_bias is made for l = 0.15 um cascodes and now
drives nothing in rx_out. It stays a port.

The source units are 3 % wider than 20 p_units. A source unit works at about 0.25 V against the 1.0 V of
its diode reference in rx_bias, and carries about 9 % less current. The sink units are cascoded by
ncasc on vbnc as before and lose about 5 %.

| Corner | Source (uA) | Sink (uA) | Source unit Vds (mV) | Source unit Vdsat (mV) | iq_side_ma |
|---|---|---|---|---|---|
| tt | 191.4 | 190.2 | 264 | 76 | 3.021 |
| ss_cold | 184.0 | 190.8 | 242 | 71 | 2.153 |
| ss_hot | 193.6 | 192.8 | 290 | 86 | 2.753 |
| ff_cold | 192.0 | 187.8 | 253 | 71 | 3.859 |
| ss_cold_rc_low | 184.0 | 187.1 | 242 | 71 | 2.187 |

The figures are per side and come from `signoff run signoff/rx_out.toml` on the extracted layout (iq
bench, op and on held where no current flows into the outputs). The bench reads the branch currents from
its own copies of one source and one sink, biased at the gate and drain voltages of the drawn ones.
Source and sink agree within 3.6 % at every corner, and the source units keep more than three times
their saturation voltage. The quiescent current also reflects the l = 0.17 um floating-pfet loop
described in the note on the quiescent current spread.

## History

A cascoded unit carries less than the 10 uA of its diode reference, because its drain sits lower. Under
an l = 0.5 um cascode of the same density, a p_unit carries 8.9 uA and an n_unit 9.4 uA. Any difference
between the 20-unit source into op and the 20-unit sink from gn_p flows into the rx_fc output node.

An l = 0.15 um pfet cascode balanced the two branches within 1 % at tt. However, at ss_hot it kept only
0.21 V at rest and 0.09 V with outp sinking 2 mA at 0.45 V, and its gm/gds was about 7. This held the
resistance at op to about 0.3 Mohm.

The pfet cascode was then made l = 0.5 um at twice the unit width, on vbpc from rx_bias, and the nfet
cascode was narrowed to a quarter of the unit width. Taken in the channel, where the common-mode loop
sets op and on, source and sink agreed within 2.1 % at every corner. The block's own bench found the
source units in triode, because vbpc is set by an l = 0.15 um diode and the l = 0.5 um cascode needs
its gate about 0.3 V lower. The units kept 72 mV at tt (Vdsat 76 mV), 127 mV at ss_cold, 142 mV at
ss_hot and 22 mV at ff_cold, and the source delivered 160 uA against 190 uA in the sink at tt and 79 uA
against 188 uA at ff_cold (schematic, iq bench). In the channel the rx_fc cmfb sinks took up the
difference. The replica stack above replaced vbpc on the cascode gates.

A long pfet in triode was chosen over a resistor from vdd because its drop follows the pfet corner. On
the schematic, an l = 0.5 um triode pfet of 2 um gave 218 to 260 mV on the units, and the 26.665/5 um
pfet, which fits the cascode row as one finger, gives 242 to 289 mV. With exactly 20 unit widths the
source was 6.7 % below the sink at ss_cold, which the 3 % wider units bring to 3.6 %.
