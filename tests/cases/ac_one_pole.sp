ac_one_pole: Rf parallel Cf of known corner, 200 ohm at 8.5 MHz and 400 ohm at 6.5 MHz
.param rf=200 corner=8.5meg
* 2*pi written out, because a .param that uses pi fails after reset
.param cf={1/(6.283185307179586*rf*corner)}
iin 0 outp dc 0 ac 1
rfeedback outp outn {rf}
cfeedback outp outn {cf}
vreturn outn 0 0

.control
set wr_singlescale
set wr_vecnames
foreach scope a b
  strcmp other $scope b
  if $other = 0
    alterparam rf=400
    alterparam corner=6.5meg
    reset
  end
  ac dec 40 1k 200meg
  let zt = v(outp,outn)
  wrdata ac_{$scope}.txt zt
end
.endc
.end
