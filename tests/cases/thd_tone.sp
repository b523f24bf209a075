thd_tone: 1.0 Vpp differential tone at 3 MHz, second harmonic at -40 dBc and third at -46 dBc
vtonep outp secondp sin(0.7 0.25 3meg)
vsecond secondp 0 sin(0 5m 6meg)
vtonen outn thirdn sin(0.7 -0.25 3meg)
vthird thirdn 0 sin(0 -2.5m 9meg)

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 1n 4u 0 1n
let vod = v(outp) - v(outn)
wrdata thd.txt vod
.endc
.end
