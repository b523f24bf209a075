noise: input-referred current noise of range B at 3 MHz
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 {vdd}
rrange rsrc range 1k
iin 0 inp dc 0 ac 1
xdut vdd 0 ibias vcm inp inn outp outn range rx_channel

.control
* the sparse solver stays, because KLU breaks .noise
noise v(outp,outn) iin dec 20 100k 10meg
setplot noise1
meas noise inoise3m find inoise_spectrum at=3meg
meas noise onoise3m find onoise_spectrum at=3meg
let in_pa = inoise3m*1e12
let out_nv = onoise3m*1e9
echo "in_b_pa = $&in_pa"
echo "out_b_nv = $&out_nv"
.endc
.end
