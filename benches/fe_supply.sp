* fe_supply: Tupix front end (tupix_bias + tupix_core) through the readout formula,
* -40 to 125 degC at 1.08 V and 1.32 V, both SWAP states.
*
* Per supply and SWAP state (the precise range averages the two states):
*   SWAP = 0: VBE = V(VBEA), dVBE = V(VBEB) - V(VBEA)
*   SWAP = 1: VBE = V(VBEB), dVBE = V(VBEA) - V(VBEB)
*   mu_s = alpha*dVBE / (VBE + alpha*dVBE),  mu = (mu_0 + mu_1)/2
*   T = rd_a*mu - rd_b + rd_c*(mu - rd_mu0)^2   (constants from model/readout.inc)
* Prints:
*   shift_c      largest |T(1.32 V) - T(1.08 V)| over -40..125 degC
*   t_err_max_c  largest |T(1.08 V) - temp| (for information: the constants are set at typical)
* Writes fe_supply_data.txt in the run folder: a header line of names, then one row per
* temperature (-40 to 125 degC in 5 degC steps): temp, then V(VBEA) V(VBEB) for
* (1.08 V, SWAP=0) (1.08 V, SWAP=1) (1.32 V, SWAP=0) (1.32 V, SWAP=1), in volts.
* The supply feeds through 10 ohm, the SWAP levels through 1 kohm.

.include $ROOT/model/readout.inc
* the bias as its schematic: the drawn-core configuration (signoff/core.toml) lists tupix_core alone
.include $ROOT/spice/tupix_bias.spice
.options method=gear reltol=1e-4

Vsup vsup 0 1.08
Rsup vsup vdd 10
Vsw sws 0 0
Rsw sws swap 1k
Vswb swsb 0 1.08
Rswb swsb swapb 1k
Xbias vdd 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
Xcore vdd 0 VBP swap swapb VBEA VBEB tupix_core

.control
set num_threads=1
* 1.08 V, SWAP = 0 (dc1) and SWAP = 1 (dc2)
alter vsup dc = 1.08
alter vsw dc = 0
alter vswb dc = 1.08
dc temp -40 125 5
alter vsw dc = 1.08
alter vswb dc = 0
dc temp -40 125 5
* 1.32 V, SWAP = 0 (dc3) and SWAP = 1 (dc4)
alter vsup dc = 1.32
alter vsw dc = 0
alter vswb dc = 1.32
dc temp -40 125 5
alter vsw dc = 1.32
alter vswb dc = 0
dc temp -40 125 5

let tc = vector(34)*5 - 40
let vbe_l0 = dc1.v(vbea)
let dvbe_l0 = dc1.v(vbeb) - dc1.v(vbea)
let vbe_l1 = dc2.v(vbeb)
let dvbe_l1 = dc2.v(vbea) - dc2.v(vbeb)
let vbe_h0 = dc3.v(vbea)
let dvbe_h0 = dc3.v(vbeb) - dc3.v(vbea)
let vbe_h1 = dc4.v(vbeb)
let dvbe_h1 = dc4.v(vbea) - dc4.v(vbeb)
let mu_l = (rd_alpha*dvbe_l0/(vbe_l0 + rd_alpha*dvbe_l0) + rd_alpha*dvbe_l1/(vbe_l1 + rd_alpha*dvbe_l1))/2
let mu_h = (rd_alpha*dvbe_h0/(vbe_h0 + rd_alpha*dvbe_h0) + rd_alpha*dvbe_h1/(vbe_h1 + rd_alpha*dvbe_h1))/2
let t_l = rd_a*mu_l - rd_b + rd_c*(mu_l - rd_mu0)*(mu_l - rd_mu0)
let t_h = rd_a*mu_h - rd_b + rd_c*(mu_h - rd_mu0)*(mu_h - rd_mu0)
let shift = vecmax(abs(t_h - t_l))
let terr = vecmax(abs(t_l - tc))
echo "shift_c = $&shift"
echo "t_err_max_c = $&terr"

let va_l0 = dc1.v(vbea)
let vb_l0 = dc1.v(vbeb)
let va_l1 = dc2.v(vbea)
let vb_l1 = dc2.v(vbeb)
let va_h0 = dc3.v(vbea)
let vb_h0 = dc3.v(vbeb)
let va_h1 = dc4.v(vbea)
let vb_h1 = dc4.v(vbeb)
set wr_singlescale
set wr_vecnames
wrdata fe_supply_data.txt va_l0 vb_l0 va_l1 vb_l1 va_h0 vb_h0 va_h1 vb_h1
.endc
.end
