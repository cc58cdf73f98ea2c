* bias_dip: Tupix bias after a supply dip, loaded by its real mirrors
.options method=gear reltol=1e-4
.csparam vddc = {vdd}
.param vlow=0

* running at vdd from a 10 us start ramp; at 30 us the supply falls to vlow in 1 us, stays there
* 5 us and returns to vdd through a 10 us ramp that ends at 46 us; 10 ohm source resistance
Vsup vsup 0 PWL(0 0 10u {vdd} 30u {vdd} 31u {vlow} 36u {vlow} 46u {vdd})
Rsup vsup vdd 10
Vib vdd vddb 0
Xbias vddb 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
* the core's 1:8 mirror on VBP (SWAP low), as in the integrator
Xcore vdd 0 VBP 0 vdd VBEA VBEB tupix_core
* a dummy 4u/4u PMOS unit on VBP whose drain current into Vsns is the measured bias current
XMD isns VBP vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vsns isns 0 0

.save i(vsns) i(vib) v(vdd) v(vbp) v(xbias.su)

.control
set num_threads=1
* the highest dip level that stops the loop: bisection (7 steps, vdd/128) on the current at the
* end of the hold, stopped meaning below 1 % of the running current
set lo = 0
let hi0 = vddc
set hi = "$&hi0"
let k = 0
while k < 7
  let mid = ($lo + $hi)/2
  alterparam vlow = $&mid
  reset
  tran 20n 36u 0 50n
  meas tran irun find i(vsns) at=29.5u
  meas tran ihold find i(vsns) at=35.9u
  if ihold < 0.01*irun
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
  let k = k + 1
end
set dip_stop_v = "$lo"
* the two dips: that level, then 0 V; settle = time after the ramp's end (46 us) until i(Vsns)
* stays within 2 % of its value at the end of the run (126 us); 999 if it never settles (final
* current below 0.1 uA, or still outside 2 % in the last 10 us)
set c = 0
while $c < 2
  if $c = 0
    alterparam vlow = $dip_stop_v
  else
    alterparam vlow = 0
  end
  reset
  tran 20n 126u 0 50n
  let ii = i(vsns)
  let np = length(ii)
  let ifin = ii[np-1]
  let bad = abs(ii - ifin) gt 0.02*abs(ifin)
  let tlast = vecmax(bad*time)
  let st = (tlast - 46u)*1e6
  if st < 0
    let st = 0
  end
  if abs(ifin) < 1e-7
    let st = 999
  end
  if tlast > 116u
    let st = 999
  end
  meas tran ihold find i(vsns) at=35.9u
  let ifin_ua = ifin*1e6
  let ihold_na = ihold*1e9
  if $c = 0
    set settle_stop_us = "$&st"
    set i_final_ua = "$&ifin_ua"
    set ihold_stop_na = "$&ihold_na"
    set c = 1
  else
    set settle_zero_us = "$&st"
    set c = 2
  end
end
let settle_us = $settle_stop_us
if $settle_zero_us > settle_us
  let settle_us = $settle_zero_us
end
echo "settle_us = $&settle_us"
echo "settle_stop_us = $settle_stop_us"
echo "settle_zero_us = $settle_zero_us"
echo "dip_stop_v = $dip_stop_v"
echo "ihold_stop_na = $ihold_stop_na"
echo "i_final_ua = $i_final_ua"
.endc
.end
