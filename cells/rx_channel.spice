* rx_channel: one receiver channel, wiring only
.subckt rx_channel vdd vss ibias vcm inp inn outp outn range
xbias vdd vss ibias vbp vbpc vbnc vbn rx_bias
xfc vdd vss inp inn op on cmfb vbp vbpc vbnc vbn rx_fc
xout vdd vss op on outp outn vbp vbpc vbnc vbn rx_out
xcmfb vdd vss outp outn vcm cmfb vbn vbp rx_cmfb
xrange vdd vss inp inn outp outn range rx_range

* wire estimates between blocks
cwinp inp vss 200f
cwinn inn vss 200f
cwoutp outp vss 200f
cwoutn outn vss 200f
cwop op vss 50f
cwon on vss 50f
cwcmfb cmfb vss 50f
.ends rx_channel
