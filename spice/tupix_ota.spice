* tupix_ota: integrator amplifier of Tupix, PMOS-input folded cascode with a common-source
* output stage (hand-written).
*
* Ports: VDD VSS INP INN OUT VBP VBN VBPC VBNC
*   INP   non-inverting input, tied to VSS in tupix_afe (the top-plate reference is VSS)
*   INN   inverting input, SUM (the virtual ground, about VSS)
*   OUT   VINT, about VREF1 (0.47-0.51 V) and VREF1 +- 0.1 V in operation
*   VBP   gate of a PMOS unit 4u/4u at VDD carrying the bias current I (1 uA at tt, PTAT)
*   VBN   gate of an NMOS unit 2u/4u at VSS sinking I
*   VBPC  VBP - 0.21..0.24 V, gate of the PMOS cascodes
*   VBNC  VBN + 0.22 V, gate of the NMOS cascodes
*
* Why two stages. The inputs sit at VSS, so the PMOS pair's drains (the folding nodes F1, F2)
* must stay below about 0.28 V at fast_hot, and the NMOS that sink there have an Early
* voltage of only 2-3 V in this kit (gm/gds of 30-40, nearly independent of L). A folded
* cascode alone gave 47-55 dB (below the 60 dB row); the second stage adds 25-30 dB and lets
* the first stage's output sit at VDD - VSG, where every cascode has room.
*
* First stage. Tail MT: 4 PMOS units (4 I). Pair M1/M2: 4u/2u at 2 I each, W/L = 2 keeps
* VSG - VDSAT near 0.3 V at fast_hot (the pair's drains may not rise above that) with
* gm/Id of 10-20. Bulk on VDD: the body effect raises |VT| and so the pair's headroom.
* Folding sinks MS1/MS2: 6 fingers 2u/2u each, biased from the local diode MNB (one finger)
* fed by half a PMOS unit (MB, 2u/4u): 3 I at a quarter of the unit's current density, so
* their VDSAT is about 0.12 V (0.17 V at fast_hot) instead of 0.15-0.20 V.
* NMOS cascodes MC1/MC2 (VBNC): 2u/2u at I; they put F1/F2 at 0.22-0.24 V.
* Load: wide-swing PMOS mirror MP1/MP2 (1u/2u, gates on X) under cascodes MPC1/MPC2 (16u/1u,
* VBPC). The mirror devices are at 4 times the unit's current density: their VSG sets X and
* leaves the mirror-side cascode MPC1 its VSD at fast_hot. The cascodes are wide (a low VSG
* puts their sources low, giving MP1/MP2 their VSD): at fast_hot VSG(MP1) is only 0.6 V
* for VSD(MP1) + VSD(MPC1), which have VDSAT of 0.31 V and 0.15 V.
*
* Second stage. MO1..MO4: four copies of MP1 (gate on O1), MN: 4 NMOS units (VBN), 4 I.
* MO at the same current density as MP1/MP2 puts O1 at the level of X: the first stage is
* balanced and its systematic offset stays at tens of uV.
* Miller compensation: CC (cap_cmim 13.5u x 13.5u, about 0.28 pF) in series with RZ (rppd
* 0.5u x 150u, about 80 kohm). RZ moves the right-half-plane zero into the left half plane,
* near the output pole of the phi2 loops (the comparator's 0.2 pF sampling cap and Cint).
* The worst of the three loops is phi2 with Cu (beta about 0.8, heaviest output load);
* phi2 with alpha*Cu sets the settling time constant (beta about 0.42).
*
* Supply current: 4 I + 2 I + 0.5 I + 4 I = 10.5 I (11.4 uA at tt; I is PTAT, so 7.3 uA at
* slow_cold and 18.7 uA at fast_hot).
* Headroom, VDS - VDSAT (PSP's vdss) from the operating point of benches/ota_ac.sp with VINT
* at 0.35 and 0.65 V: at slow_cold every device has 0.118 V or more (sinks MS1/MS2 0.118 V);
* at fast_hot MS1/MS2 0.058 V, MP1/MP2 0.051 V, MPC1 0.061 V, pair 0.109 V, and MPC2 only
* 0.016-0.029 V (O1 sits 45 mV above X there, because the sinks' low output resistance
* gives the cascode branch 2.1 uA against 1.7 uA in MO). MNB is a diode (VDS = VGS).
* MOS junction areas: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).

.subckt tupix_ota VDD VSS INP INN OUT VBP VBN VBPC VBNC
* ---- tail: 4 PMOS units in one device of 4 fingers of 4u/4u ----
XMT TAIL VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* ---- input pair (INN on the mirror side: the second stage inverts once more) ----
XM1 F1 INN TAIL VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 F2 INP TAIL VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- folding sinks and their local bias ----
XMB NB VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1 F1 NB VSS VSS sg13_lv_nmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMS2 F2 NB VSS VSS sg13_lv_nmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* ---- NMOS cascodes ----
XMC1 X  VBNC F1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 O1 VBNC F2 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- wide-swing PMOS mirror ----
XMP1 Y1 X VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 Y2 X VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC1 X  VBPC Y1 VDD sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPC2 O1 VBPC Y2 VDD sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* ---- output stage: four copies of MP1 over four NMOS units ----
XMO1 OUT O1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2 OUT O1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO3 OUT O1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO4 OUT O1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN OUT VBN VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* ---- Miller compensation ----
XRZ O1 OZ VSS rppd w=0.5u l=150u
XCC OZ OUT cap_cmim w=13.5u l=13.5u
* ---- wire loads: O1 and OUT run to the compensation and the output stage ----
XCw0 O1 VSS cparasitic c=3f
XCw1 F1 VSS cparasitic c=2f
XCw2 F2 VSS cparasitic c=2f
XCw3 OUT VSS cparasitic c=5f
.ends tupix_ota
