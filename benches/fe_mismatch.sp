* fe_mismatch: the front end's share of the conversion error under HBT and mirror mismatch
*
* tupix_bias + tupix_core at {vdd}, -40..125 degC in 1 degC steps, in both SWAP states. Run with
* mismatch samples: each sample is one draw of the kit's mismatch (npn13G2: 10 % area per instance).
* Both ranges are chopped the same way: the first half of a conversion runs with SWAP = 0, the second
* with the currents swapped and the signal's sign turned, so the count averages both states; the fast
* range has no trim, the precise range the one offset trim at 27 degC. An ideal converter is assumed:
* this is the front end alone.
*   SWAP = 0: VBE = V(VBEA), dVBE = V(VBEB) - V(VBEA);  SWAP = 1: VBE = V(VBEB), dVBE = V(VBEA) - V(VBEB)
*   mu = alpha*dVBE / (VBE + alpha*dVBE);  T = rd_a*mu - rd_b + rd_c*(mu - rd_mu0)^2
* Prints:
*   fast_fe_err_c     largest |T((mu_0 + mu_1)/2) - temp|, typical constants, no trim (fast range)
*   fast_unswapped_err_c  largest |T(mu_0) - temp|: a fast conversion as it would be without the swap
*   precise_fe_err_c  largest |T((mu_0 + mu_1)/2) - temp| after the 27 degC offset trim

.include $ROOT/model/readout.inc
.options method=gear reltol=1e-4

Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Vsw sws 0 0
Rsw sws swap 1k
Vswb swsb 0 {vdd}
Rswb swsb swapb 1k
Xbias vdd 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
Xcore vdd 0 VBP swap swapb VBEA VBEB tupix_core

.control
set num_threads=1
dc temp -40 125 1
alter vsw dc = $&vsup
alter vswb dc = 0
dc temp -40 125 1
let tc = vector(166) - 40
let vbe0 = dc1.v(vbea)
let dvbe0 = dc1.v(vbeb) - dc1.v(vbea)
let vbe1 = dc2.v(vbeb)
let dvbe1 = dc2.v(vbea) - dc2.v(vbeb)
let mu0 = rd_alpha*dvbe0/(vbe0 + rd_alpha*dvbe0)
let mu1 = rd_alpha*dvbe1/(vbe1 + rd_alpha*dvbe1)
let mup = (mu0 + mu1)/2
let tn = rd_a*mu0 - rd_b + rd_c*(mu0 - rd_mu0)*(mu0 - rd_mu0)
let tp = rd_a*mup - rd_b + rd_c*(mup - rd_mu0)*(mup - rd_mu0)
* the 27 degC point is index 67 of the sweep
let trim = tp[67] - 27
let ef = vecmax(abs(tp - tc))
let en = vecmax(abs(tn - tc))
let ep = vecmax(abs(tp - trim - tc))
echo "fast_fe_err_c = $&ef"
echo "fast_unswapped_err_c = $&en"
echo "precise_fe_err_c = $&ep"
.endc
.end
