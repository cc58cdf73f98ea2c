* tupix_sc: Tupix bottom-plate switched-capacitor network with the mirrored half boundary (hand-written)

.subckt tupix_sc VDD VSS VBEA VBEB SUM VINT VREF1
+ T1 B1 B1B TA2 BA2 BA2B TU2 BU2 BU2B SWAP SWAPB RS RSB RO ROB TM0 TMV TMVB TM2 BR1 BR1B BR2
* phi1 lines are shared by both sampling capacitors and Cr (T1: top plates to VSS; B1, B1B: bottom
* plates to their phi1 input); the phi2 lines are gated by the decision in tupix_clk, so an idle
* capacitor floats through phi2 with its phi1 charge

* cap_cmim: PLUS = top plate, MINUS = bottom plate; every capacitor is a count of repeated units
* Cu = 6u x 6u, 54.96 fF at typical (36 um2 * 1.5 fF/um2 + 24 um * 0.04 fF/um)
* alpha*Cu = 10 units: one step alpha*Cu*dVBE/Cint <= 0.091 V
XCA0 TA BA cap_cmim w=6u l=6u
XCA1 TA BA cap_cmim w=6u l=6u
XCA2 TA BA cap_cmim w=6u l=6u
XCA3 TA BA cap_cmim w=6u l=6u
XCA4 TA BA cap_cmim w=6u l=6u
XCA5 TA BA cap_cmim w=6u l=6u
XCA6 TA BA cap_cmim w=6u l=6u
XCA7 TA BA cap_cmim w=6u l=6u
XCA8 TA BA cap_cmim w=6u l=6u
XCA9 TA BA cap_cmim w=6u l=6u
* top-plate switches, minimum NMOS (top plates see only VSS or the virtual ground, gate drive >= 1.08
* V): channel charge about 0.1 fC and gate leakage into SUM about 8 pA (tt) to 90 pA (fast_hot);
* R_on about 3 kohm, 1.7 ns on alpha*Cu. MOS junction areas: W * 0.34u, perimeters 2 * (W + 0.34u)
XMTA1 TA T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTA2 TA TA2 SUM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bottom plate to VBEA (phi1) and VBEB (phi2): transmission gates, since at -40 degC and 1.08 V the
* NMOS has under 0.35 V of drive at 0.76 V and at 125 degC the PMOS 0.44 V of VSG at 0.44 V;
* NMOS 1u + PMOS 2u, R_on 1.4-6.8 kohm over the corners, R_on*10*Cu <= 3.8 ns; with the HBT node's
* 26 kohm tau <= 18 ns, 26 tau in a phase
XMBA1N BA B1   VBEA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBA1P BA B1B  VBEA VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBA2N BA BA2  VBEB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBA2P BA BA2B VBEB VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCwTA TA VSS cparasitic c=6f
XCwBA BA VSS cparasitic c=16f

* Cu = 1 unit: one step Cu*VBE/Cint <= 0.095 V
XCU0 TU BU cap_cmim w=6u l=6u
* RU: rhigh in series with Cu's bottom plate, about 400 kohm at typical and 27 degC (240 kohm at bcs,
* 125 degC; 580 kohm at wcs, -40 degC). Every move of the plate, in both halves and both phases,
* goes through it: tau = RU*(Cu + 10 fF) = 15-40 ns, at least 12 tau in a phase. Without it the
* first half's transfer (VBEA -> VSS) fell in about 1 ns, faster than the OTA follows, and took SUM
* and TU below VSS (-84 mV at ff, 1.32 V, 125 degC), where the VSS-tied switches on them conduct
* (design review D2); with it the dip there is -37 mV (own transient). Larger RU would leave the
* plate unsettled at wcs, -40 degC (rhigh's spread and -2300 ppm/K)
XRU BU BUX VSS rhigh w=0.5u l=30.3u b=3
XMTU1 TU T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTU2 TU TU2 SUM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bottom plate (through RU) to X1 (phi1) and X2 (phi2): 0.5u + 1u gates, a tenth of alpha*Cu's load
XMBU1N BUX B1   X1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBU1P BUX B1B  X1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBU2N BUX BU2  X2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBU2P BUX BU2B X2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half multiplexers, set once a half (SWAP): first half X1 = VBEA, X2 = VSS; second half
* X1 = VSS, X2 = VBEB, so the Cu packet's sign turns with the swap (the reversed sampling order).
* Same sizes as the phase switches: in series they double Cu's R_on, 2*5 kohm*55 fF = 0.6 ns
XMX1AN X1 SWAPB VBEA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX1AP X1 SWAP  VBEA VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX1S  X1 SWAP  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX2BN X2 SWAP  VBEB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX2BP X2 SWAPB VBEB VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2S  X2 SWAPB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCwTU TU VSS cparasitic c=3f
XCwBU BU VSS cparasitic c=4f
XCwBUX BUX VSS cparasitic c=2f
XCwX1 X1 VSS cparasitic c=2f
XCwX2 X2 VSS cparasitic c=2f

* Cint = 8 units, top on SUM, bottom on CI
XCI0 SUM CI cap_cmim w=6u l=6u
XCI1 SUM CI cap_cmim w=6u l=6u
XCI2 SUM CI cap_cmim w=6u l=6u
XCI3 SUM CI cap_cmim w=6u l=6u
XCI4 SUM CI cap_cmim w=6u l=6u
XCI5 SUM CI cap_cmim w=6u l=6u
XCI6 SUM CI cap_cmim w=6u l=6u
XCI7 SUM CI cap_cmim w=6u l=6u
* reset at the start of a conversion: SUM to VSS and CI to VREF1 in phi1e (both on RS) while the OTA's output
* is disconnected (RO open); in phi2 the OTA closes its loop through Cint and keeps the charge that
* the reset left on SUM, so VINT = VREF1 + Vos*(1 + Csum/Cint) whatever the OTA did meanwhile, and
* the reference sees only Cint's charge, not the OTA (design review R7)
XMRS  SUM RS   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRC1N CI RS   VREF1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC1P CI RSB  VREF1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CI to VINT: 1u + 2u inside the OTA's loop, 440 fF * 5 kohm = 2 ns, a zero far above crossover
XMRON CI RO  VINT VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMROP CI ROB VINT VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCwSUM SUM VSS cparasitic c=10f
XCwCI CI VSS cparasitic c=14f

* Mirrored half boundary: in one cycle between the halves VINT -> 2*VREF1 - VINT, so that the
* second half (signal sign turned by the swap and the reversed Cu order) continues the first half's
* integration instead of restarting it, and the two halves add up to one conversion with a one-count
* quantization band whatever the OTA's offset makes of each half (design review F1, F2).
* Cm = 2*Cint = 16 units, bottom plate fixed on VSS: its top plate samples VINT = V in phi1 and
* gives -2*V*Cm/(2*Cint) = -2*V to VINT when it meets SUM in phi2.
* Cr = 2*Cint = 16 units, bottom plate on VREF1 for the whole first half (precharged, so the
* reference sees no charge at the boundary), to VSS in the mirror cycle's phi2: +2*VREF1.
* Sum: VINT -> VINT + 2*VREF1 - 2*V = 2*VREF1 - V. Cr recharges from VREF1's 4 pF decoupling in the
* next cycle (a dip of about 90 mV that recovers in a few us, while only the end of the half bears
* on the count). Errors: Cm's top-plate parasitic (about 8 fF: VINT*8/440 = 9 mV) and the OTA
* offset (2*Vos) shift the mirror level by millivolts, a fixed fraction of a count.
XCM00 CMT VSS cap_cmim w=6u l=6u
XCM01 CMT VSS cap_cmim w=6u l=6u
XCM02 CMT VSS cap_cmim w=6u l=6u
XCM03 CMT VSS cap_cmim w=6u l=6u
XCM04 CMT VSS cap_cmim w=6u l=6u
XCM05 CMT VSS cap_cmim w=6u l=6u
XCM06 CMT VSS cap_cmim w=6u l=6u
XCM07 CMT VSS cap_cmim w=6u l=6u
XCM08 CMT VSS cap_cmim w=6u l=6u
XCM09 CMT VSS cap_cmim w=6u l=6u
XCM10 CMT VSS cap_cmim w=6u l=6u
XCM11 CMT VSS cap_cmim w=6u l=6u
XCM12 CMT VSS cap_cmim w=6u l=6u
XCM13 CMT VSS cap_cmim w=6u l=6u
XCM14 CMT VSS cap_cmim w=6u l=6u
XCM15 CMT VSS cap_cmim w=6u l=6u
* Cm's top plate: to VSS outside the mirror cycle (0.3u NMOS); to VINT in its phi1 through a 0.3u/1u
* NMOS (VINT is 0.1-0.4 V, where the 0.6u PMOS beside it adds little): 19-42 kohm over the corners, so
* Cm's zero (4-9 MHz) sits near the OTA's hold loop's crossover and keeps that loop with Cm at 60 deg
* or more of phase margin (a 1u + 2u gate, 5 kohm, left it 49-51 deg at fast_hot: ota_ac's loop m1),
* while 880 fF * 42 kohm = 37 ns settles 13 times over in phi1; to SUM in its phi2 (0.3u NMOS near
* 0 V, about 6 kohm: 5 ns). XMM2 and XMR2 sit off on SUM in every other cycle and leak into it while
* a transfer takes SUM below VSS: at 1u they passed 0.33 of the 0.46 fC that a first-half Cu packet
* lost at ff, 125 degC (design review D2); at 0.3u, with RU, the halves' Cu gains there are 1.5 %
* apart against 1.7 % at 1u (int_step, own runs)
XMM0  CMT TM0  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMVN CMT TMV  VINT VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMVP CMT TMVB VINT VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMM2  CMT TM2  SUM  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCwCM CMT VSS cparasitic c=8f
XCR00 CRT CRB cap_cmim w=6u l=6u
XCR01 CRT CRB cap_cmim w=6u l=6u
XCR02 CRT CRB cap_cmim w=6u l=6u
XCR03 CRT CRB cap_cmim w=6u l=6u
XCR04 CRT CRB cap_cmim w=6u l=6u
XCR05 CRT CRB cap_cmim w=6u l=6u
XCR06 CRT CRB cap_cmim w=6u l=6u
XCR07 CRT CRB cap_cmim w=6u l=6u
XCR08 CRT CRB cap_cmim w=6u l=6u
XCR09 CRT CRB cap_cmim w=6u l=6u
XCR10 CRT CRB cap_cmim w=6u l=6u
XCR11 CRT CRB cap_cmim w=6u l=6u
XCR12 CRT CRB cap_cmim w=6u l=6u
XCR13 CRT CRB cap_cmim w=6u l=6u
XCR14 CRT CRB cap_cmim w=6u l=6u
XCR15 CRT CRB cap_cmim w=6u l=6u
* Cr's top plate: to VSS (T1, phi1e), 1u NMOS, or SUM (TM2), 0.3u as XMM2 (5 ns, and the leak);
* bottom plate: to VREF1 through a 1u + 2u gate (outside the mirror cycle and in its phi1), to VSS
* in its phi2
XMR1  CRT T1   VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2  CRT TM2  SUM   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRBN CRB BR1  VREF1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBP CRB BR1B VREF1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRB2 CRB BR2  VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCwCRT CRT VSS cparasitic c=6f
XCwCRB CRB VSS cparasitic c=20f
.ends tupix_sc
