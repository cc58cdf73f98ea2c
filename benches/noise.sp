* noise: sampled noise of the Tupix front end on the integrator's capacitors (.noise, an estimate)
*
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
* the clocked converter is estimated from .noise of the front end held in one sampling phase. Two
* copies of tupix_core, each with its own tupix_sc held in phi1 by static levels through 1 kohm,
* share one tupix_bias:
*   a  first half, phi1 (SWAP = 0): alpha*Cu and Cu sample VBEA, QA at I (the VBE sample)
*   b  second half, phi1 (SWAP = 1): alpha*Cu samples VBEA, QA now at 8I (the 8I node's sample,
*      which in the first half alpha*Cu takes from QB at the end of phi2)
* The voltage that a capacitor holds when its switches open is bottom plate minus top plate, so the
* outputs are v(BA, TA) of alpha*Cu and v(BU, TU) of Cu: the HBTs' shot noise, the mirror's and the
* bias's thermal and 1/f noise and the switches' thermal noise, each shaped by the node it crosses.
* Not here: the OTA, the phi2 top plates on the OTA's virtual ground, the comparator and VREF1
* (those act inside the loop), and the chopping of slow noise by the half boundary.
* rshunt (1 Tohm from every node) gives the summing node, the integrator's plates and VINT, which
* no OTA holds here, a DC level; it is 1e7 times the HBT node's resistance.

.options method=gear reltol=1e-4 rshunt=1e12 itl1=1000 itl6=1000

Vsup VDD 0 {vdd} ac 1
Xbias VDD 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
* static phase levels, each through 1 kohm
Vhi HI0 0 {vdd}
Rhi HI0 HI 1k
Rlo LO 0 1k

* copy a: first half phi1 (T1, B1 on: both capacitors sample, X1 = VBEA; RO closed, Cm on VSS, Cr on
* VREF1)
Xcorea VDD 0 VBP LO HI VBEAa VBEBa tupix_core
Xsca VDD 0 VBEAa VBEBa SUMa VINTa VREF1
+ HI HI LO LO LO HI LO LO HI LO HI LO HI HI LO HI LO HI LO HI LO LO tupix_sc
* copy b: second half phi1 (the same phase levels, SWAP = 1: QA at 8I, X1 = VSS)
Xcoreb VDD 0 VBP HI LO VBEAb VBEBb tupix_core
Xscb VDD 0 VBEAb VBEBb SUMb VINTb VREF1
+ HI HI LO LO LO HI LO LO HI HI LO LO HI HI LO HI LO HI LO HI LO LO tupix_sc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vbe_i_v = v(vbeaa)
let vbe_8i_v = v(vbeab)
echo "vbe_i_v = $&vbe_i_v"
echo "vbe_8i_v = $&vbe_8i_v"
noise v(xsca.ba, xsca.ta) vsup dec 20 1 1e10
let ua_uv = onoise_total * 1e6
echo "ua_uv = $&ua_uv"
setplot noise1
wrdata noise_ua.txt onoise_spectrum
noise v(xsca.bu, xsca.tu) vsup dec 20 1 1e10
let uu_uv = onoise_total * 1e6
echo "uu_uv = $&uu_uv"
setplot noise3
wrdata noise_uu.txt onoise_spectrum
noise v(xscb.ba, xscb.ta) vsup dec 20 1 1e10
let ub_uv = onoise_total * 1e6
echo "ub_uv = $&ub_uv"
setplot noise5
wrdata noise_ub.txt onoise_spectrum
.endc
.end
