* rx_channel: one receiver channel, wiring only

* rx_channel_open holds the whole wiring with the loops open and one supply per block
* gp and gn are the pair gates, apart from the summing nodes inp and inn
* cmdrive is the rx_cmfb output, cmgate the rx_fc cmfb gates
* holdmid is the rx_cmhold sense midpoint, holdgate its error-pair gates
* pgagp and pgagn are the rx_pga pair gates, apart from its summing nodes sump and sumn
* pgadrvp and pgadrvn are the rx_pga output drains, apart from tgc_outp and tgc_outn where its strings,
* its common-mode sense and the load start
.subckt rx_channel_open vss ibias vcm inp inn outp outn range gp gn cmdrive cmgate holdmid holdgate
+ tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ sump sumn pgagp pgagn pgadrvp pgadrvn
+ vddbias vddfc vddout vddcmfb vddrange vddhold vddatten vddpga
xbias vddbias vss ibias vbp vbpc vbnc vbn vbtc cs pw rx_bias
xfc vddfc vss gp gn op on cmgate vbp vbpc vbnc vbn vbtc cs pw rx_fc
xout vddout vss op on outp outn vbp vbnc vbn rx_out
xcmfb vddcmfb vss outp outn vcm cmdrive vbn vbp rx_cmfb
xrange vddrange vss inp inn outp outn range rx_range
xhold vddhold vss inp inn outp outn vbn vbp vbnc holdmid holdgate rx_cmhold
xatten vddatten vss outp outn sump sumn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 rx_atten
xpga vddpga vss sump sumn pgagp pgagn pgadrvp pgadrvn tgc_outp tgc_outn vcm fine0 fine1 fine2 fine3 fine4 fine5
+ vbp vbn rx_pga

* wire estimates between blocks
cwinp inp vss 200f
cwinn inn vss 200f
cwoutp outp vss 200f
cwoutn outn vss 200f
cwop op vss 50f
cwon on vss 50f
cwcmfb cmdrive vss 50f
cwcs cs vss 50f
cwsump sump vss 50f
cwsumn sumn vss 50f
cwtgcp tgc_outp vss 50f
cwtgcn tgc_outn vss 50f
.ends rx_channel_open

* loops closed, one supply
.subckt rx_channel vdd vss ibias vcm inp inn outp outn range tgc_outp tgc_outn
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
xcore vss ibias vcm inp inn outp outn range inp inn cmfb cmfb hold hold
+ tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ sump sumn sump sumn tgc_outp tgc_outn
+ vdd vdd vdd vdd vdd vdd vdd vdd rx_channel_open
.ends rx_channel
