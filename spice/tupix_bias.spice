* tupix_bias: PTAT bias for Tupix (hand-written).
*
* Ports: VDD VSS VBP VBN VBPC VBNC VREF1 VREF2
*   VBP   gate of a PMOS unit W=4u L=4u (source on VDD) that carries I = 1 uA
*   VBN   gate of an NMOS unit W=2u L=4u (source on VSS) that sinks 1 uA
*   VBPC  VBP - I*Rc (about 0.2-0.25 V): gate of PMOS cascodes under PMOS sources
*   VBNC  VBN + I*Rc (about 0.2-0.25 V): gate of NMOS cascodes on NMOS sinks
*   VREF1 about 0.5 V: comparator reference and first-half reset level
*   VREF2 VREF1 + about 75 mV: second-half reset level (half an integrator step)
* All four bias outputs are gate nodes: they drive gates only, no DC load.
*
* Reference: weak-inversion beta multiplier. MN1 (1x) and MN2 (8x, repeated instances) carry
* equal currents from the MP1/MP2 mirror; MN2's source sits on R0 (rppd). With both bulks on
* VSS the slope factor cancels: I*R0 = Vt*ln(K), K = 8, so I = Vt*ln 8 / R0, PTAT. At tt the
* run gives I*R0 = 66 mV (53.8 mV ideal; MN1 and MN2 sit in moderate inversion), I = 1.03 uA;
* 0.70 uA at slow_cold, 1.66 uA at fast_hot. MNC cascodes MN2, so that MN2's drain does not
* follow VDD (I moves 0.7 % from 1.08 to 1.32 V, 6 % without it).
* Start-up: MS1 mirrors the loop current into node SU. CSU holds SU at VSS while VDD ramps, so
* MS2 injects current into MN1's diode (through RX) until the loop runs; then MS1 pulls SU to
* VDD and MS2 sits at VSG = 0: the leg carries leakage only (0.4 pA at tt, 0.18 nA at
* fast_hot), and MS1 has VSD = 0. CBP and CN keep the loop's gate-source voltages at zero
* during the ramp, so the loop starts from the leg and not from the ramp's coupling.
* Cascode biases: a diode at unit current density in series with Rc (rhigh). I*Rc is a PTAT
* current times rhigh (-2300 ppm/K): about 0.21-0.24 V at the three corners.
* References: rhigh ladder from VDD with a PTAT current injected at VREF2. VREF1 takes a fifth
* of VDD (the OTA's output window follows VDD) plus about 0.26 V of injected I*R, which holds it
* at 0.46-0.52 V at both supply ends and -40..125 degC. rhigh (1360 ohm/sq) rather than rppd
* (260 ohm/sq): the ladder is 3.4 Mohm to stay near 0.7 uA, five times less area in rhigh; the
* VDD part is a ratio of equal resistors, so rhigh's process spread does not enter it, and its
* negative TC offsets the rise of the PTAT current in the injected part.
*
* Supply current at tt, 1.2 V: loop 2 x 1.03 uA, VBNC/VBN leg 1 uA, VBPC leg 0.5 uA, ladder
* 0.7 uA: 4.35 uA (run: bias_start, ibias_ua).
*
* MOS junction areas: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).

.subckt tupix_bias VDD VSS VBP VBN VBPC VBNC VREF1 VREF2

* ---- beta multiplier ----
* MP1, MP2: the PMOS unit itself (4u/4u), so VBP is exactly the gate that the core's
* mirror units and the other blocks' PMOS sources copy; L = 4u for output resistance.
XMP1 VC VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 VBP VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MN1: W/L = 5 at 1 uA keeps it near weak inversion (VGS 0.19 V at tt, 0.10 V at fast_hot);
* L = 2u for matching.
XMN1 VN VN VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* MN2: K = 8 repeated copies of MN1 (no m=), sources on R0.
XMN2a D2 VN NR VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2b D2 VN NR VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2c D2 VN NR VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2d D2 VN NR VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2e D2 VN NR VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2f D2 VN NR VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2g D2 VN NR VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2h D2 VN NR VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* RX: rhigh, 300 kohm, in branch 1 above MN1's diode: VC = VN + I*RX (0.30 V at tt) biases
* MNC, the cascode of MN2. Without it MN2's drain follows VDD, and its drain-induced barrier
* lowering (gds/I = 0.7 /V in weak inversion) moves I by 6 % from 1.08 to 1.32 V.
XRX VC VN VSS rhigh w=0.5u l=22.6u b=3
* MNC: cascode of MN2, wide (W/L = 20) so that its VGS is low: MN2 keeps VDS - VDSAT >= 0.10 V
* and MNC itself >= 0.17 V at every corner.
XMNC VBP VC D2 VSS sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XCw8 D2 VSS cparasitic c=3f
* R0: rppd, 63.8 kohm (4 folds of 30.8u, w = 0.5u), sets I = 1.03 uA at tt.
XR0 NR VSS VSS rppd w=0.5u l=30.8u b=3
XCw0 NR VSS cparasitic c=5f
XCw1 VN VSS cparasitic c=3f
* CBP: VBP decoupled to VDD (1 pF), so that a supply step moves the gate with the sources of
* every PMOS unit that copies VBP (the core's 1:8 mirror above all). CN: MN1's gate
* decoupled to VSS (0.5 pF). Together they hold the loop's gate-source voltages at zero
* while VDD ramps: the loop then starts from the start-up leg, not from the ramp's coupling.
XCBP VDD VBP cap_cmim w=26u l=26u
XCN VN VSS cap_cmim w=18u l=18u

* ---- start-up leg ----
* MS1: sense, 1/4 unit (W/L = 0.25) so it charges SU in well under 1 us once the loop runs.
XMS1 SU VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CSU: holds SU at VSS while VDD ramps (about 35 fF, ten times MS2's gate and MS1's drain).
XCSU SU VSS cap_cmim w=5u l=5u
* MS2: start device, injects about 1 uA into VC (RX, then MN1's diode) while SU is low;
* W/L = 0.3u/2u keeps its leakage at VSG = 0 below 0.2 nA at fast_hot.
XMS2 VC SU VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- VBPC leg (0.5 uA): PMOS diode at unit current density, then Rc, then a half sink ----
* MP4 (2u/4u at 0.5 uA, the unit's current density) reproduces VBP at PC; Rc (rhigh,
* 454 kohm) drops 0.21-0.24 V below it at the three corners; MN4a/b, two NMOS units in series on VBN (a 2u/8u),
* sink 0.5 uA. Half current keeps the cell under 5 uA.
XMP4 PC PC VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRC1 PC VBPC VSS rhigh w=0.5u l=34.5u b=3
XMN4a VBPC VBN N4 VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4b N4 VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- VBNC and VBN leg (1 uA): PMOS unit source, Rc, NMOS unit diode ----
* MN5 is the 2u/4u NMOS unit diode at 1 uA: its gate is VBN. Rc on top of it gives
* VBNC = VBN + I*Rc (Rc rhigh, 221 kohm: 0.22-0.23 V at the three corners). MP5 is a 4u/4u
* unit on VBP.
XMP5 VBNC VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRC2 VBNC VBN VSS rhigh w=0.5u l=16.5u b=3
XMN5 VBN VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- reference ladder ----
* R1 (2.60 Mohm) from VDD to VREF2, Rs (102 kohm) from VREF2 to VREF1 (the step), R2
* (676 kohm) to VSS: R1 = 3.85 R2 and Rs = 0.15 R2 give VREF1 a fifth of VDD (0.24 V at 1.2 V).
* MP6 (2u/4.4u, about 0.5 uA) injects the PTAT current at VREF2 and adds about 0.26 V of
* I*R(rhigh). The step is Rs/R2 = 0.15 of VREF1: 70-78 mV.
XRL1 VDD VREF2 VSS rhigh w=0.5u l=49.5u b=15
XRLS VREF2 VREF1 VSS rhigh w=0.5u l=15.3u b=1
XRL2 VREF1 VSS VSS rhigh w=0.5u l=25.5u b=7
XMP6 VREF2 VBP VDD VDD sg13_lv_pmos w=2u l=4.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* decoupling: 52u x 52u cap_cmim, about 4.06 pF each (>= 4 pF against Cint's 0.5 pF kick)
XCR1 VREF1 VSS cap_cmim w=52u l=52u
XCR2 VREF2 VSS cap_cmim w=52u l=52u

* ---- estimated wire loads of the outputs (they run to the core, OTA and comparator) ----
XCw2 VBP VSS cparasitic c=20f
XCw3 VBN VSS cparasitic c=10f
XCw4 VBPC VSS cparasitic c=10f
XCw5 VBNC VSS cparasitic c=10f
XCw6 VREF1 VSS cparasitic c=10f
XCw7 VREF2 VSS cparasitic c=10f
.ends tupix_bias
