rx_fc_gm: differential transconductance of the first stage at 1 MHz, outputs held at vdd - 0.65 V
.include $ROOT/cells/rx_bias.spice

vdd vdd 0 {vdd}
ibias vdd ibias 50u
xbias vdd 0 ibias vbp vbpc vbnc vbn vbtc cs pw rx_bias

vsupply vdd vddfc 0
xdut vddfc 0 inp inn op on cmfb vbp vbpc vbnc vbn vbtc cs pw rx_fc
vinp inp 0 dc 0.7 ac 0.5
vinn inn 0 dc 0.7 ac -0.5
vop op 0 {vdd-0.65}
von on 0 {vdd-0.65}
vcmfb cmfb 0 0.6

.control
* cmfb search: a coarse and a fine dc sweep find where the held outputs take no net dc current,
* as with rx_out's gates on op and on
dc vcmfb 0.2 1.4 10m
let net = i(vop) + i(von)
meas dc coarse when net=0
let low = coarse - 10m
let high = coarse + 10m
dc vcmfb $&low $&high 0.5m
let net = i(vop) + i(von)
meas dc fine when net=0
set balance = $&fine
alter vcmfb = $balance

op
let residual_na = 1e9*(i(vop) + i(von))
let supply_ma = 1000*i(vsupply)
let cs_v = v(cs)
echo "cmfb_v = $balance"
echo "residual_na = $&residual_na"
echo "i_fc_ma = $&supply_ma"
echo "v_cs = $&cs_v"

* port currents are taken into rx_fc, so gm is positive: a rise on inp pulls op down and outp up
ac lin 1 1meg 1meg
let gm = (i(von) - i(vop))/(v(inp) - v(inn))
let gm_ms = 1000*real(gm)
let phase_deg = 180/pi*cph(gm)
echo "gm_ms = $&gm_ms"
echo "gm_phase_deg = $&phase_deg"
.endc
.end
