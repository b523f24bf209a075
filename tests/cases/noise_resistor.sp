noise_resistor: 400 ohm at 27 C, with a capacitor for a 3 MHz output pole
* the input-referred noise is the resistor's own current, sqrt(4kT/R) = 6.44 pA/rtHz at 300.15 K
.temp 27
iin 0 outp dc 0 ac 1
rload outp outn 400
cload outp outn {1/(6.283185307179586*400*3meg)}
vreturn outn 0 0

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) iin dec 100 100k 20meg
setplot noise1
wrdata noise_b.txt inoise_spectrum onoise_spectrum
.endc
.end
