startup_rc: outputs that settle with time constants of 1 and 1.5 us, after a 2 us ramp and from a preset at vdd
* the slower output is outn after the ramp and outp after the preset
.param preset=0 vdd=1.8
vsupply vdd 0 pwl(0 {preset*vdd} 2u {vdd})
vtarget target 0 pwl(0 {preset*0.7} 2u {preset*0.7} 2.001u 0.7)
rsettlep outp target {1k + preset*500}
csettlep outp 0 1n
rsettlen outn target {1.5k - preset*500}
csettlen outn 0 1n
.ic v(outp)={preset*vdd} v(outn)={preset*vdd}

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 5n 20u 0 5n uic
wrdata startup_ramp.txt outp outn

alterparam preset=1
reset
tran 5n 20u 0 5n uic
wrdata startup_preset.txt outp outn
.endc
.end
