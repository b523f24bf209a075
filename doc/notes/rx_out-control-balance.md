# rx_out control branch balance

A cascoded unit carries less than the 10 uA of its diode reference, because its drain sits lower. Under
an l = 0.5 um cascode of the same density, a p_unit carries 8.9 uA and an n_unit 9.4 uA. Any difference
between the 20-unit source into op and the 20-unit sink from gn_p flows into the rx_fc output node.

An l = 0.15 um pfet cascode balanced the two branches within 1 % at tt. However, at ss_hot it kept only
0.21 V at rest and 0.09 V with outp sinking 2 mA at 0.45 V, and its gm/gds was about 7. This held the
resistance at op to about 0.3 Mohm.

The pfet cascode is now l = 0.5 um at twice the unit width, so the units keep 0.23 V and the cascode
reaches a gm/gds of about 100. The nfet cascode was narrowed to a quarter of the unit width, so the n_units sit at
0.14 V and their current drops to match. The source and sink now agree within 2.1 % at every corner
(3.8 uA at most), and rx_out alone presents 1.1 to 3.4 Mohm at op.

The figures above were taken in the channel, where the common-mode loop sets op and on. The block's own bench (benches/rx_out_iq.sp, op and on tied and driven to the voltage at which no current flows into the held outputs, schematic) finds the two branches further apart: the source units sit in triode with 72 mV across them at tt, 142 mV at ss_hot and 22 mV at ff_cold, and the sink exceeds the source by 30 µA per side at tt and by 109 µA at ff_cold (188 against 79 µA). In the channel the rx_fc cmfb sinks take up the difference. The two readings were not reconciled, and the bias of the source units against vbp and vbpc stays open.
