* ota_ac: stability and gain of tupix_ota in the integrator's five loops
*
* Five copies of the integrator, each with its own tupix_ota, tupix_sc (the real switches,
* held in one phase by static logic levels through 1 kohm), tupix_core (the real HBT nodes
* behind the bottom-plate switches) and tupix_cmp (the real comparator input on VINT);
* one tupix_bias feeds all five. The loops:
*   a  phi2 with alpha*Cu: SUM carries Cint, alpha*Cu through TA2 and BA2 to VBEB
*      (beta about 0.42; sets the settling time constant)
*   u  phi2 with Cu (first half): Cint, Cu through TU2 and BU2 to VSS (beta about 0.8)
*   h  phi1 hold: Cint, the off switches and the wire on SUM (beta about 0.9)
*   m1 the mirror cycle's phi1: the hold loop with Cm (16 units, 0.88 pF) on VINT through its
*      1u + 2u gate, the OTA's largest load (design review G4)
*   m2 the mirror cycle's phi2: Cm's and Cr's top plates on SUM through TM2 (1.76 pF more on
*      SUM: beta about 0.2), Cr's bottom plate on VSS
* Loop break at the OTA's INN gate: the OTA's INN is driven by Vt (ac 1) on top of node M;
* SUM (the loop's return, loaded by a replica of the INN gate, Crep, set to the input
* device's cgg after the operating point) reaches M through 1e12 H, and M is held at AC
* ground by 1 F. DC: VINT - 0.5 V reaches M through another 1e12 H, so the OTA settles
* at VINT = 0.5 V + offset with INN = SUM = M (about VSS), as in the integrator.
* T = -V(SUM)/V(INN) is the loop gain; A = V(VINT)/V(INN) the open-loop gain.
* Prints: gain_db (lowest DC gain of the five), pm_deg (lowest phase margin), ugf_mhz (the
* crossover of that loop), pm_a_deg pm_u_deg pm_h_deg pm_m1_deg pm_m2_deg, tau_a_ns (1/(2 pi f_c) of loop a),
* i_ota_ua (supply current of one OTA).
* rshunt (1 Tohm from every node) lets the operating point of the three comparators' latches
* converge at slow_cold; it is 1e4 times the highest node resistance in the OTA.

.options method=gear reltol=1e-4 rshunt=1e12 itl1=1000 itl6=1000
.nodeset v(BSa)={vdd} v(BSBa)=0 v(BSu)={vdd} v(BSBu)=0 v(BSh)={vdd} v(BSBh)=0
+ v(BSm1)={vdd} v(BSBm1)=0 v(BSm2)={vdd} v(BSBm2)=0

Vsup VDD 0 {vdd}
Xbias VDD 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
* static phase levels, each through 1 kohm
Vhi HI0 0 {vdd}
Rhi HI0 HI 1k
Rlo LO 0 1k

* loop a: phi2, alpha*Cu transfers (BSE = 0): TA2 and BA2 on; Cu idle (floating, its phi2 lines off);
* mirror caps idle; comparator tracking (CKB high, TR high)
Vma VDD VDDa dc 0
Xcorea VDD 0 VBP LO HI VBEAa VBEBa tupix_core
Xsca VDD 0 VBEAa VBEBa SUMa OUTa VREF1
+ LO LO HI HI HI LO LO LO HI LO HI LO HI HI LO HI LO HI LO HI LO LO tupix_sc
Xoa VDDa 0 0 INNa OUTa VBP VBN VBPC VBNC tupix_ota
Xcmpa VDD 0 VREF1 OUTa HI HI LO BSa BSBa tupix_cmp
XCwa OUTa 0 cparasitic c=10f
Crepa SUMa 0 60f
Vsha OUTa Da dc 0.5
Lba Da Ma 1e12
Lsa SUMa Ma 1e12
Cba Ma 0 1
Vta INNa Ma dc 0 ac 1
* loop u: phi2, Cu transfers (BSE = 1, first half): TU2 and BU2 (to VSS through X2) on; alpha*Cu idle
* (floating); comparator tracking
Vmu VDD VDDu dc 0
Xcoreu VDD 0 VBP LO HI VBEAu VBEBu tupix_core
Xscu VDD 0 VBEAu VBEBu SUMu OUTu VREF1
+ LO LO HI LO LO HI HI HI LO LO HI LO HI HI LO HI LO HI LO HI LO LO tupix_sc
Xou VDDu 0 0 INNu OUTu VBP VBN VBPC VBNC tupix_ota
Xcmpu VDD 0 VREF1 OUTu HI HI LO BSu BSBu tupix_cmp
XCwu OUTu 0 cparasitic c=10f
Crepu SUMu 0 60f
Vshu OUTu Du dc 0.5
Lbu Du Mu 1e12
Lsu SUMu Mu 1e12
Cbu Mu 0 1
Vtu INNu Mu dc 0 ac 1
* loop h: phi1 hold (no reset): SUM sees only Cint and the off switches; comparator deciding (CKB low,
* its sampling gates open)
Vmh VDD VDDh dc 0
Xcoreh VDD 0 VBP LO HI VBEAh VBEBh tupix_core
Xsch VDD 0 VBEAh VBEBh SUMh OUTh VREF1
+ HI HI LO LO LO HI LO LO HI LO HI LO HI HI LO HI LO HI LO HI LO LO tupix_sc
Xoh VDDh 0 0 INNh OUTh VBP VBN VBPC VBNC tupix_ota
Xcmph VDD 0 VREF1 OUTh LO LO HI BSh BSBh tupix_cmp
XCwh OUTh 0 cparasitic c=10f
Creph SUMh 0 60f
Vshh OUTh Dh dc 0.5
Lbh Dh Mh 1e12
Lsh SUMh Mh 1e12
Cbh Mh 0 1
Vth INNh Mh dc 0 ac 1

* loop m1: the mirror cycle's phi1: as loop h, with Cm's top plate on VINT (TMV, TMVB on; TM0 off)
Vmm1 VDD VDDm1 dc 0
Xcorem1 VDD 0 VBP LO HI VBEAm1 VBEBm1 tupix_core
Xscm1 VDD 0 VBEAm1 VBEBm1 SUMm1 OUTm1 VREF1
+ HI HI LO LO LO HI LO LO HI LO HI LO HI HI LO LO HI LO LO HI LO LO tupix_sc
Xom1 VDDm1 0 0 INNm1 OUTm1 VBP VBN VBPC VBNC tupix_ota
Xcmpm1 VDD 0 VREF1 OUTm1 LO LO HI BSm1 BSBm1 tupix_cmp
XCwm1 OUTm1 0 cparasitic c=10f
Crepm1 SUMm1 0 60f
Vshm1 OUTm1 Dm1 dc 0.5
Lbm1 Dm1 Mm1 1e12
Lsm1 SUMm1 Mm1 1e12
Cbm1 Mm1 0 1
Vtm1 INNm1 Mm1 dc 0 ac 1
* loop m2: the mirror cycle's phi2: Cm's and Cr's top plates on SUM (TM2), Cr's bottom plate on VSS
* (BR2); the sampling capacitors idle (floating); comparator tracking
Vmm2 VDD VDDm2 dc 0
Xcorem2 VDD 0 VBP LO HI VBEAm2 VBEBm2 tupix_core
Xscm2 VDD 0 VBEAm2 VBEBm2 SUMm2 OUTm2 VREF1
+ LO LO HI LO LO HI LO LO HI LO HI LO HI HI LO LO LO HI HI LO HI HI tupix_sc
Xom2 VDDm2 0 0 INNm2 OUTm2 VBP VBN VBPC VBNC tupix_ota
Xcmpm2 VDD 0 VREF1 OUTm2 HI HI LO BSm2 BSBm2 tupix_cmp
XCwm2 OUTm2 0 cparasitic c=10f
Crepm2 SUMm2 0 60f
Vshm2 OUTm2 Dm2 dc 0.5
Lbm2 Dm2 Mm2 1e12
Lsm2 SUMm2 Mm2 1e12
Cbm2 Mm2 0 1
Vtm2 INNm2 Mm2 dc 0 ac 1

.control
set num_threads=1
op
* replica of the INN gate on each broken SUM node
let cg = @n.xoa.xm1.nsg13_lv_pmos[cgg]
alter crepa c = cg
alter crepu c = cg
alter creph c = cg
alter crepm1 c = cg
alter crepm2 c = cg
let i_ota_ua = @vma[i] * 1e6
echo "i_ota_ua = $&i_ota_ua"
ac dec 40 1 1e10
let ta = -v(suma)/v(inna)
let tdba = db(ta)
let tpha = 180/pi*ph(ta)
let adba = db(v(outa)/v(inna))
let tu = -v(sumu)/v(innu)
let tdbu = db(tu)
let tphu = 180/pi*ph(tu)
let adbu = db(v(outu)/v(innu))
let th = -v(sumh)/v(innh)
let tdbh = db(th)
let tphh = 180/pi*ph(th)
let adbh = db(v(outh)/v(innh))
let tm1 = -v(summ1)/v(innm1)
let tdbm1 = db(tm1)
let tphm1 = 180/pi*ph(tm1)
let adbm1 = db(v(outm1)/v(innm1))
let tm2 = -v(summ2)/v(innm2)
let tdbm2 = db(tm2)
let tphm2 = 180/pi*ph(tm2)
let adbm2 = db(v(outm2)/v(innm2))
meas ac a0a find adba at=10
meas ac fca when tdba=0 fall=last
meas ac pha find tpha when tdba=0 fall=last
let pm_a_deg = 180 + pha
meas ac a0u find adbu at=10
meas ac fcu when tdbu=0 fall=last
meas ac phu find tphu when tdbu=0 fall=last
let pm_u_deg = 180 + phu
meas ac a0h find adbh at=10
meas ac fch when tdbh=0 fall=last
meas ac phh find tphh when tdbh=0 fall=last
let pm_h_deg = 180 + phh
meas ac a0m1 find adbm1 at=10
meas ac fcm1 when tdbm1=0 fall=last
meas ac phm1 find tphm1 when tdbm1=0 fall=last
let pm_m1_deg = 180 + phm1
meas ac a0m2 find adbm2 at=10
meas ac fcm2 when tdbm2=0 fall=last
meas ac phm2 find tphm2 when tdbm2=0 fall=last
let pm_m2_deg = 180 + phm2
let gain_db = min(min(min(a0a, a0u), min(a0h, a0m1)), a0m2)
let pm_deg = pm_a_deg
let ugf_mhz = fca/1e6
if pm_u_deg < pm_deg
  let pm_deg = pm_u_deg
  let ugf_mhz = fcu/1e6
end
if pm_h_deg < pm_deg
  let pm_deg = pm_h_deg
  let ugf_mhz = fch/1e6
end
if pm_m1_deg < pm_deg
  let pm_deg = pm_m1_deg
  let ugf_mhz = fcm1/1e6
end
if pm_m2_deg < pm_deg
  let pm_deg = pm_m2_deg
  let ugf_mhz = fcm2/1e6
end
let tau_a_ns = 1e9/(2*pi*fca)
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_a_deg = $&pm_a_deg"
echo "pm_u_deg = $&pm_u_deg"
echo "pm_h_deg = $&pm_h_deg"
echo "pm_m1_deg = $&pm_m1_deg"
echo "pm_m2_deg = $&pm_m2_deg"
echo "tau_a_ns = $&tau_a_ns"
.endc
.end
