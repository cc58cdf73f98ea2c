* bias_start: Tupix bias start-up from a 10 us supply ramp, loaded by its real mirrors
*
* tupix_bias with tupix_core on VBP (SWAP tied low: I into QA, 8I into QB) and a dummy 4u/4u
* PMOS unit on VBP whose drain current flows into the 0 V source Vsns: the measured current.
* VDD ramps from 0 V at t = 0 to {vdd} at 10 us through 10 ohm; the run lasts 110 us.
* Prints:
*   settle_us   time after the ramp's end (10 us) until i(Vsns) stays within 2 % of its value
*               at the end of the run; 999 if it never settles (final current below 0.1 uA,
*               or still outside 2 % in the last 10 us of the run)
*   i_final_ua  i(Vsns) at the end of the run
*   ibias_ua    supply current of tupix_bias alone at the end of the run
*   istart_na   current of the start-up device (MS2) at the end of the run

.options method=gear reltol=1e-4

Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 10
* 0 V source in tupix_bias's supply: measures the bias cell's own current
Vib vdd vddb 0
Xbias vddb 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
Xcore vdd 0 VBP 0 vdd VBEA VBEB tupix_core
* dummy PMOS unit on VBP: the measured current
XMD isns VBP vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vsns isns 0 0

.save i(vsns) i(vib) v(vdd) v(vbp) @n.xbias.xms2.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 20n 110u 0 50n
let ii = i(vsns)
let np = length(ii)
let ifin = ii[np-1]
let tol = 0.02*abs(ifin)
let bad = abs(ii - ifin) gt tol
let tbad = bad*time
let tlast = vecmax(tbad)
let settle = (tlast - 10u)*1e6
if settle < 0
  let settle = 0
end
if abs(ifin) < 1e-7
  let settle = 999
end
if tlast > 100u
  let settle = 999
end
let i_final_ua = ifin*1e6
let ibias_ua = i(vib)[np-1]*1e6
let istart_na = @n.xbias.xms2.nsg13_lv_pmos[ids][np-1]*1e9
echo "settle_us = $&settle"
echo "i_final_ua = $&i_final_ua"
echo "ibias_ua = $&ibias_ua"
echo "istart_na = $&istart_na"
.endc
.end
