.subckt tupix_bias VDD VSS VBP VBN VBPC VBNC VREF1 VREF2
* tupix_bias: weak-inversion beta multiplier, I = Vt*ln(8)/R0 (PTAT, 1.03 uA at tt, 0.70 uA at
* slow_cold, 1.66 uA at fast_hot; the devices sit in moderate inversion, so I*R0 is 66 mV at tt),
* with a start-up leg, the gate biases of the other blocks and an rhigh reference ladder.
* Its four bias outputs drive gates only. Supply 4.35 uA at tt (bias_start: ibias_ua).
* Junction areas: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).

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

* start-up leg: CSU holds SU at VSS while VDD ramps, so MS2 injects into MN1's diode until the
* loop runs; then MS1 pulls SU to VDD and MS2 sits at VSG = 0 (0.4 pA at tt, 0.18 nA at fast_hot).
* After a supply dip MS1 conducts the other way (SU above VDD is then its source): SU follows the
* supply down, and the leg starts the loop again on the way back (bias_dip).
* MS1: sense, 1/4 unit (W/L = 0.25), so it charges SU in well under 1 us once the loop runs.
XMS1 SU VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CSU: holds SU at VSS while VDD ramps (about 35 fF, ten times MS2's gate and MS1's drain).
XCSU SU VSS cap_cmim w=5u l=5u
* MS2: start device, injects about 1 uA into VC (RX, then MN1's diode) while SU is low;
* W/L = 0.3u/2u keeps its leakage at VSG = 0 below 0.2 nA at fast_hot.
XMS2 VC SU VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* VBPC leg, 0.5 uA (half current keeps the cell under 5 uA). MP4 (2u/4u at 0.5 uA, the unit's
* density) reproduces VBP at PC.
XMP4 PC PC VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Rc: rhigh, about 395 kohm, PTAT current times rhigh's negative TC, so VBPC = VBP - about 0.2 V: this
* sets the OTA's PMOS cascodes so that its mirror (1.13u/2u) and cascodes keep >= 50 mV at ss and ff,
* 1.08 and 1.32 V, -40 and 125 degC (make size); 1 um longer takes 5 mV from the cascodes at ff,
* 1.32 V, 125 degC, 1 um shorter 5 mV from the mirror at ff, 1.08 V, 125 degC
XRC1 PC VBPC VSS rhigh w=0.5u l=30u b=3
* MN4a/b: two NMOS units in series on VBN (a 2u/8u) sink 0.5 uA
XMN4a VBPC VBN N4 VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4b N4 VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VBNC and VBN leg, 1 uA: MP5, a 4u/4u unit on VBP, into Rc over MN5, the 2u/4u NMOS unit diode
* whose gate is VBN; VBNC = VBN + I*Rc (rhigh, about 160 kohm): it sets the OTA's folding nodes low
* enough for its NMOS cascodes at ss, 1.08 V, 125 degC (50 mV) and high enough for its sinks at ff,
* 1.08 V, 125 degC (51 mV); 221 kohm left the cascodes 80 mV into triode there
XMP5 VBNC VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRC2 VBNC VBN VSS rhigh w=0.5u l=12u b=3
XMN5 VBN VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference ladder in rhigh (1360 ohm/sq: 3.4 Mohm at 0.7 uA in a fifth of rppd's area; the VDD
* part is a ratio of equal resistors, so rhigh's spread does not enter it). R1 (2.60 Mohm) from VDD to VREF2, Rs (102 kohm) from VREF2 to VREF1 (the step), R2
* (676 kohm) to VSS: R1 = 3.85 R2 and Rs = 0.15 R2 give VREF1 a fifth of VDD (0.24 V at 1.2 V).
* MP6 (2u/4.4u, about 0.5 uA) injects the PTAT current at VREF2 and adds about 0.26 V of
* I*R(rhigh), whose negative TC offsets the PTAT rise: VREF1 0.46-0.52 V at both supply ends,
* -40..125 degC. The step is Rs/R2 = 0.15 of VREF1: 70-78 mV.
XRL1 VDD VREF2 VSS rhigh w=0.5u l=49.5u b=15
XRLS VREF2 VREF1 VSS rhigh w=0.5u l=15.3u b=1
XRL2 VREF1 VSS VSS rhigh w=0.5u l=25.5u b=7
XMP6 VREF2 VBP VDD VDD sg13_lv_pmos w=2u l=4.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* decoupling: 52u x 52u cap_cmim, about 4.06 pF each (>= 4 pF against Cint's 0.5 pF kick)
XCR1 VREF1 VSS cap_cmim w=52u l=52u
XCR2 VREF2 VSS cap_cmim w=52u l=52u

* estimated wire loads of the outputs (they run to the core, OTA and comparator)
XCw2 VBP VSS cparasitic c=20f
XCw3 VBN VSS cparasitic c=10f
XCw4 VBPC VSS cparasitic c=10f
XCw5 VBNC VSS cparasitic c=10f
XCw6 VREF1 VSS cparasitic c=10f
XCw7 VREF2 VSS cparasitic c=10f
.ends tupix_bias
