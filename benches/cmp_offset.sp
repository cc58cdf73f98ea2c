* cmp_offset: tupix_cmp threshold, decision delay and supply current
*
* INP: 0.5 V through 250 kOhm (the ladder tap) decoupled by 4 pF, as VREF1 is.
* INN: driven through 5 kOhm with 0.3 pF (the OTA's closed-loop output and its load).
* CKB (deciding while low), TR and TRB (tracking while TR is high): through 1 kOhm with 1 ns edges,
* with gaps between deciding and tracking as tupix_clk gives them.
* BS and BSB each drive one gate (an inverter) plus wire, as in tupix_clk.
*
* Run 1 (20 MHz CK): INN ramps up from INP - 12 mV to INP + 12 mV in 12 us (0.1 mV a
* decision), holds, and ramps down. The threshold on each ramp is the mean of INN at the
* last decision before BS flips and at the one that flips it (0.1 mV apart).
*   offset_mv = mean of both ramps' thresholds - INP;  hyst_mv = up-ramp - down-ramp threshold
* Run 2 (1 MHz CK, the product rate): INN alternates between threshold - 5 mV and
* threshold + 5 mV (changing while the inputs track), so BS flips at every decision.
*   delay_ns = CKB fall (VDD/2) -> BS at VDD/2, the slower of both directions
*   i_cmp_ua = average comparator supply current over two cycles
*   kick_inn_mv, kick_inp_mv = largest excursion of INN / INP from their sources in a cycle

.options method=gear reltol=1e-4
.csparam vddc = {vdd}

Vdd VDD 0 {vdd}
* the comparator has its own supply source so that its current is measured alone
Vdc VDDC 0 {vdd}

* reference: 0.5 V tap, 250 kOhm, 4 pF
Vref REFS 0 0.5
Rref REFS INP 250k
Cref INP 0 4p

* integrator output: ramp (run 1), square wave (run 2) through the OTA's output resistance
Vinn INNS 0 PULSE(0.488 0.512 0.5u 12u 12u 1u 100u)
Rinn INNS INN 5k
Cinn INN 0 0.3p

* clocks as tupix_clk gives them, each through 1 kOhm with 1 ns edges: CKB low (deciding) for 22 ns,
* then 3 ns of gap, TR high (tracking) for 22 ns, 3 ns of gap; 20 MHz
Vck CKS 0 PULSE({vdd} 0 1n 1n 1n 21n 50n)
Rck CKS CKB 1k
XCck CKB 0 cparasitic c=3f
Vtr TRS 0 PULSE(0 {vdd} 26n 1n 1n 21n 50n)
Rtr TRS TR 1k
Vtrb TRBS 0 PULSE({vdd} 0 26n 1n 1n 21n 50n)
Rtrb TRBS TRB 1k

XDUT VDDC 0 INP INN CKB TR TRB BS BSB tupix_cmp

* loads: one gate each (as in tupix_clk) and wire
XLP1 BSL BS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XLN1 BSL BS 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XLP2 BSBL BSB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XLN2 BSBL BSB 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XCw1 BS 0 cparasitic c=5f
XCw2 BSB 0 cparasitic c=5f

* start the latch from a defined state (BS = 1, INN starts below INP); the input gates sit on their
* sampling caps behind open gates at t = 0 (TR low), so their operating point is held at the pins'
* levels, then released
.ic v(BS)=1.2 v(BSB)=0 v(xdut.GP)=0.5 v(xdut.GN)=0.488

.control
set num_threads=1
save v(inp) v(inn) v(inns) v(refs) v(ckb) v(bs) i(vdc)
let half = vddc/2
let ck0 = 1.5e-9
let tck = 50e-9
* ---- run 1: threshold ----
tran 0.1n 25.6u 0 0.5n
let tdn = -1
let tup = -1
meas tran tdn when v(bs)=half fall=1 td=0.4u > /dev/null
meas tran tup when v(bs)=half rise=1 td=13.4u > /dev/null
if (tdn < 0) | (tup < 0)
  echo "cmp_offset: BS did not flip on a ramp"
  quit 1
end
* decision edges that flipped BS, and the ones just before them; INN as sampled (TR falling, 3 ns
* before the decision)
let kdn = floor((tdn - ck0)/tck)
let kup = floor((tup - ck0)/tck)
let t1 = kdn*tck + ck0 - 3n
let t0 = t1 - tck
let t3 = kup*tck + ck0 - 3n
let t2 = t3 - tck
meas tran va0 find v(inn) at=t0 > /dev/null
meas tran va1 find v(inn) at=t1 > /dev/null
meas tran vb0 find v(inn) at=t2 > /dev/null
meas tran vb1 find v(inn) at=t3 > /dev/null
meas tran vp find v(inp) at=t1 > /dev/null
let thup = (va0 + va1)/2
let thdn = (vb0 + vb1)/2
let vth = (thup + thdn)/2
let offset_mv = (vth - vp)*1000
let hyst_mv = (thup - thdn)*1000
set numdgt=7
print offset_mv hyst_mv
* ---- run 2: delay and current at 1 MHz ----
let vlo = vth - 5m
let vhi = vth + 5m
alter @vinn[pulse] = [ $&vlo $&vhi 0.75u 1n 1n 999n 2u ]
* (CKB low from 0 to 500 ns of each microsecond: the decision starts with its fall at 1 us)
alter @vck[pulse] = [ 0 $&vddc 500n 1n 1n 499n 1u ]
alter @vtr[pulse] = [ 0 $&vddc 510n 1n 1n 479n 1u ]
alter @vtrb[pulse] = [ 0 $&vddc 990n 1n 1n 519n 1u ]
tran 0.1n 5u 0 1n
let dfa = -1
let dri = -1
let qc = 0
meas tran dfa trig v(ckb) val=half fall=1 td=2.9u targ v(bs) val=half fall=1 td=2.9u > /dev/null
meas tran dri trig v(ckb) val=half fall=1 td=3.9u targ v(bs) val=half rise=1 td=3.9u > /dev/null
meas tran qc integ i(vdc) from=2.9u to=4.9u > /dev/null
if (dfa < 0) | (dri < 0)
  echo "cmp_offset: BS did not flip at 5 mV overdrive"
  quit 1
end
let delay_ns = 1e9*dfa
if dri gt dfa
  let delay_ns = 1e9*dri
end
let i_cmp_ua = -qc/2u*1e6
* kickback: the pins' largest excursion from their sources over one cycle (decision at
* 3.0015 us, reset at 3.5015 us; INN's own step at 3.75 us is left out)
let wk = (time ge 3.0u) & (time le 3.7u)
let kick_inn_mv = 1000*vecmax(abs(v(inn) - v(inns))*wk)
let kick_inp_mv = 1000*vecmax(abs(v(inp) - v(refs))*wk)
print delay_ns i_cmp_ua kick_inn_mv kick_inp_mv
.endc
.end
