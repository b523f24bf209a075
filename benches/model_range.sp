model_range: the feedback network alone, both ranges, and the switch settling
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param rng=0
vdd vdd 0 {vdd}
* the pulse holds its first value for the ac runs
vrange rsrc 0 pulse({rng*vdd} {(1-rng)*vdd} 1u 1n 1n 2u 10u)
rrange rsrc range 1k
voutn outn 0 dc 0.7 ac 1
voutp outp 0 dc 0.7
vinp inp 0 dc 0.7
vinn inn 0 dc 0.7
xdut vdd 0 inp inn outp outn range rx_range

.control
set wr_singlescale
set wr_vecnames
foreach scope a b
  strcmp other $scope b
  if $other = 0
    alterparam rng=1
    reset
  end

  * from outn with inp held, then from inp with outn held
  alter @voutn[acmag]=1
  alter @vinp[acmag]=0
  ac dec 10 1k 100meg
  let through = i(vinp)
  wrdata feedback_{$scope}.txt through
  alter @voutn[acmag]=0
  alter @vinp[acmag]=1
  ac dec 10 1k 100meg
  let total = -i(vinp)
  wrdata input_{$scope}.txt total
end

* range pin stepped a to b at 1 us and back at 3 us, 0.1 V across the network
alterparam rng=0
reset
alter @voutn[acmag]=0
alter @vinp[acmag]=0
alter voutn dc = 0.8
tran 0.2n 5u 0 0.2n
let through = i(vinp)
let pin = v(range)
wrdata switch.txt through pin
.endc
.end
