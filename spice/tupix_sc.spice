* tupix_sc: bottom-plate switched-capacitor network of the Tupix integrator (hand-written).
*
* Ports: VDD VSS VBEA VBEB SUM VINT VREF1 VREF2
*        TA1 TA2 BA1 BA1B BA2 BA2B TU1 TU2 BUA BUAB BUS BUB BUBB RS RC1 RC1B RC2 RC2B RO ROB
*   VBEA VBEB  the HBT nodes of tupix_core (0.44 V at 125 degC up to 0.76 V at -40 degC)
*   SUM        the OTA's inverting input (virtual ground at VSS: the OTA's INP is VSS)
*   VINT       the OTA output
*   VREF1/2    reset levels from the bias ladder (decoupled there)
*   phases     from tupix_clk, rail to rail; the contract is the header of tupix_afe.spice.
*              A name ending in B is the complement that drives a PMOS gate.
*
* Capacitors (cap_cmim, PLUS = top plate, MINUS = bottom plate):
*   unit Cu = 6u x 6u: 36 um2 * 1.5 fF/um2 + 24 um * 0.04 fF/um = 54.96 fF at typical
*   alpha*Cu = 10 repeated units (top TA, bottom BA); Cu = 1 unit (top TU, bottom BU);
*   Cint = 8 repeated units (top on SUM, bottom on CI). One step of VINT is
*   Cu*VBE/Cint <= 0.095 V and alpha*Cu*dVBE/Cint <= 0.091 V.
* Top plates see only about 0 V (VSS or the virtual ground): NMOS switches alone, gate
* drive 1.08 V at least. Bottom plates at VBEA/VBEB: transmission gates, since at -40 degC
* and 1.08 V the NMOS has under 0.35 V of gate drive at 0.76 V (the PMOS conducts), and at
* 125 degC the PMOS has 0.44 V of VSG at 0.44 V (the NMOS conducts).
*
* Switch sizes (the on-resistances act inside the loops of benches/ota_ac.sp):
*   alpha*Cu bottom (BA1, BA2): NMOS 1.0u/0.13u + PMOS 2.0u/0.13u. R_on (DC, 1 mV across):
*     4.0-6.8 kohm at slow_cold over 0.70-0.76 V, 3.7-5.1 kohm at tt over 0.5-0.7 V,
*     1.4-1.5 kohm at fast_hot over 0.44-0.52 V: R_on*10*Cu <= 3.8 ns (<= 20 ns); with the
*     HBT node's 26 kohm, tau <= 18 ns, 26 tau in a 480 ns phase. The gate's weak point is
*     mid-rail at ss and 1.08 V (59 kohm at 0.5 V), a level VBE reaches only when hot.
*     A phi2 step of 35-130 mV through this network settles to within 6 uV (slow_cold) and
*     0.2 uV (tt, fast_hot) of its final drift line in 480 ns.
*   Cu bottom (BUA, BUB): NMOS 0.5u/0.13u + PMOS 1.0u/0.13u (one tenth of the load).
*   BUS (Cu bottom to VSS): NMOS 0.5u/0.13u.
*   top plates TA1, TA2, TU1, TU2 and RS: NMOS 0.3u/0.13u (R_on about 3 kohm at VGS >=
*     1.08 V: 1.7 ns on alpha*Cu). Minimum-size for two reasons: their channel charge
*     (W*L*Cox*Vov/2, about 0.1 fC) lands on SUM, and an on switch's gate leaks through
*     the 2 nm oxide into SUM (about 8 pA at tt, 90 pA at fast_hot for 0.3u/0.13u; with the
*     OTA's input gate, 14 pA at tt and 70 pA at fast_hot, VINT drifts by about 50 uV/us
*     at tt and 0.3 mV/us at fast_hot during phi2). Both repeat every cycle; the chopping
*     of the precise range cancels them and int_step measures them for the model.
*   RO (CI to VINT): NMOS 1.0u/0.13u + PMOS 2.0u/0.13u: in series with Cint inside the OTA's
*     loop; 440 fF * 5 kohm = 2 ns, a zero well above the loop's crossover.
*   RC1, RC2 (CI to VREF1/VREF2): NMOS 0.5u/0.13u + PMOS 1.0u/0.13u.
* Wire loads (cparasitic): SUM 10 fF, CI 8 fF, TA 6 fF, BA 8 fF, TU 3 fF, BU 3 fF, and
* the MIM bottom plates' own load to the substrate (about 0.8 fF a unit on BA and CI).
* MOS junction areas: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).

.subckt tupix_sc VDD VSS VBEA VBEB SUM VINT VREF1 VREF2
+ TA1 TA2 BA1 BA1B BA2 BA2B TU1 TU2 BUA BUAB BUS BUB BUBB RS RC1 RC1B RC2 RC2B RO ROB

* ---- alpha*Cu: 10 units, top TA, bottom BA ----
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
* top-plate switches
XMTA1 TA TA1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTA2 TA TA2 SUM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bottom-plate transmission gates: BA to VBEA (phi1), BA to VBEB (phi2)
XMBA1N BA BA1  VBEA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBA1P BA BA1B VBEA VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBA2N BA BA2  VBEB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBA2P BA BA2B VBEB VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCwTA TA VSS cparasitic c=6f
XCwBA BA VSS cparasitic c=16f

* ---- Cu: 1 unit, top TU, bottom BU ----
XCU0 TU BU cap_cmim w=6u l=6u
XMTU1 TU TU1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTU2 TU TU2 SUM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* BU to VBEA (first half phi1), to VSS, to VBEB (second half phi2)
XMBUAN BU BUA  VBEA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBUAP BU BUAB VBEA VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBUS  BU BUS  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBUBN BU BUB  VBEB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBUBP BU BUBB VBEB VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCwTU TU VSS cparasitic c=3f
XCwBU BU VSS cparasitic c=4f

* ---- Cint: 8 units, top on SUM, bottom on CI ----
XCI0 SUM CI cap_cmim w=6u l=6u
XCI1 SUM CI cap_cmim w=6u l=6u
XCI2 SUM CI cap_cmim w=6u l=6u
XCI3 SUM CI cap_cmim w=6u l=6u
XCI4 SUM CI cap_cmim w=6u l=6u
XCI5 SUM CI cap_cmim w=6u l=6u
XCI6 SUM CI cap_cmim w=6u l=6u
XCI7 SUM CI cap_cmim w=6u l=6u
* reset: SUM to VSS; CI to VREF1 or VREF2; CI to VINT in normal operation
XMRS  SUM RS   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRC1N CI RC1  VREF1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC1P CI RC1B VREF1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRC2N CI RC2  VREF2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC2P CI RC2B VREF2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRON CI RO  VINT VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMROP CI ROB VINT VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCwSUM SUM VSS cparasitic c=10f
XCwCI CI VSS cparasitic c=14f
.ends tupix_sc
