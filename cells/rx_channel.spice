* rx_channel: one receiver channel, wiring only

* rx_channel_open holds the whole wiring with the loops open and one supply per block
* gp and gn are the pair gates, apart from the summing nodes inp and inn
* cmdrive is the rx_cmfb output, cmgate the rx_fc cmfb gates
* holdmid is the rx_cmhold sense midpoint, holdgate its error-pair gates
.subckt rx_channel_open vss ibias vcm inp inn outp outn range gp gn cmdrive cmgate holdmid holdgate
+ vddbias vddfc vddout vddcmfb vddrange vddhold
xbias vddbias vss ibias vbp vbpc vbnc vbn vbtc cs pw rx_bias
xfc vddfc vss gp gn op on cmgate vbp vbpc vbnc vbn vbtc cs pw rx_fc
xout vddout vss op on outp outn vbp vbnc vbn rx_out
xcmfb vddcmfb vss outp outn vcm cmdrive vbn vbp rx_cmfb
xrange vddrange vss inp inn outp outn range rx_range
xhold vddhold vss inp inn outp outn vbn vbp vbnc holdmid holdgate rx_cmhold

* wire estimates between blocks
cwinp inp vss 200f
cwinn inn vss 200f
cwoutp outp vss 200f
cwoutn outn vss 200f
cwop op vss 50f
cwon on vss 50f
cwcmfb cmdrive vss 50f
cwcs cs vss 50f
.ends rx_channel_open

* loops closed, one supply
.subckt rx_channel vdd vss ibias vcm inp inn outp outn range
xcore vss ibias vcm inp inn outp outn range inp inn cmfb cmfb hold hold vdd vdd vdd vdd vdd vdd rx_channel_open
.ends rx_channel
