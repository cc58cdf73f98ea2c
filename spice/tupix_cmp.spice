* tupix_cmp: sampled-input PMOS StrongARM latch with a NAND SR latch (hand-written).
*
* Ports: VDD VSS INP INN CK BS BSB
*   INP  comparator reference VREF1 (ladder tap, >= 4 pF to VSS), about 0.5 V
*   INN  integrator output VINT (OTA output), VREF1 +- 0.15 V
*   CK   from tupix_clk: low = reset and track, rising edge = decision
*   BS   1 when INN < INP, valid a few ns after CK rises, held by the SR latch until the
*        next decision (the latch holds through the whole reset phase)
*   BSB  complement of BS
*
* Topology. Inputs near 0.5 V at 1.08 V supply leave a PMOS pair about 0.5 V of gate drive,
* an NMOS pair almost none: the latch is the StrongARM turned upside down. While CK is low
* (TRK high, TAILG high) MR1..MR4 hold the pair's drains X1/X2 and the outputs O1/O2 at VSS
* and the tail switch MT is off: no static current. When MT turns on, the pair charges
* X1/X2 at rates set by its gates, the cross-coupled PMOS M3/M4 pass that to O1/O2 and the
* NMOS M5/M6 regenerate. The lower gate wins: INN < INP -> X2 rises first -> O2 = VDD ->
* BS = 1. O1/O2 go through equal inverters (I1/I2; reset-high active-low S/R) into the NAND
* SR latch, which keeps BS while the StrongARM resets.
*
* Sampled inputs (kickback). When MT turns on, the pair's channels form and pull their
* charge through the gates. Straight on the pins this kicks INN (an OTA output, 0.3 pF in
* the bench) by about 50 mV against 6 mV on INP (4 pF), and the decision follows the kick,
* not the inputs. So each gate sits on its own MIM sampling cap CS1/CS2 (0.2 pF) behind
* a transmission gate that tracks while CK is low and opens before MT turns on: the kick
* lands on two equal caps (common mode, 45 mV at the decision), and the pins see only the
* charge left when the gates reconnect. Clock order from CK, with CKD = CK behind two
* inverters (about 0.3 ns) and CKS = CK behind two L = 4 um inverters (about 8 ns):
*   TRK   = !(CK | CKD): reset of X1, X2, O1, O2; ends at once when CK rises, starts after
*           CKD has fallen (MT already off);
*   TAILG = !(CK & CKD): MT on only after CKD rises (gates isolated, reset off), off as soon
*           as CK falls;
*   TRS   = !(CK | CKS): tracking; ends at once when CK rises, starts only after the tail
*           has drained into the reset drains. Reconnecting with TRK instead leaves the
*           gates up to 0.2 V above the pins at fast_hot (the tail still at VDD) and kicks
*           INN by 15 mV in the bench.
*
* Offset (<= 5 mV, worst of 30 samples, every corner). The kit draws sigma(dVT) =
* 2.2 mV*um/sqrt(WL) per lv PMOS, 3.9 mV*um/sqrt(WL) per lv NMOS, 1 %/sqrt(area/um2) per
* MIM. Input-referred share of each device's offset, from 20 mV gate steps (1 % for a cap)
* on the nominal models in the bench's ramp, and the sigma it gives:
*   M1/M2  1.0   pair 10 um x 1 um (WL 10 um2)                     0.98 mV
*   M3/M4  0.19  4 um x 0.5 um (WL 2 um2)                           0.41 mV
*   M5/M6  0.17  4 um x 1 um (WL 4 um2)                             0.47 mV
*   CX1/CX2 0.08 mV per 0.1 %: 20 fF MIM (13 um2, 0.28 %)           0.33 mV
*   MR1/MR2 < 0.01 (with CX1/CX2), MR3/MR4, I1/I2, sampling switches, CS1/CS2: < 0.1 mV
*   RSS about 1.2 mV, so about 3 mV for the worst of 30. Mismatch run of the bench at tt,
*   5 samples: -0.01 to 1.50 mV (sigma 0.63 mV).
* What the sizes came from: with X1/X2 at their own 6 fF, the reset switches' turn-off
* charge mismatch (28 mV sigma at minimum size, share 0.06) cost 1.7 mV, so CX1/CX2 were
* added (the integration gain is set by the pair's gm/I, not by C); with M3/M4 at
* 2 um x 1 um the PMOS latch engaged late and the NMOS latch's share rose to 0.4 (1.6 mV),
* so M3/M4 went back to L = 0.5 um, four wide.

* benches/cmp_offset.sp at tt / slow_cold / fast_hot: decision delay at 5 mV overdrive
* 4.2 / 10.0 / 3.1 ns (30 ns allowed); current at 1 MHz 0.31 / 0.23 / 0.69 uA (1 uA
* allowed; at fast_hot most of it is leakage); largest pin excursion in a cycle INN 0.8 /
* 0.7 / 1.1 mV (5 kOhm, 0.3 pF source), INP 0.18 / 0.08 / 0.22 mV (250 kOhm, 4 pF).
* Load on INN: 0.2 pF plus the pair's gate while tracking (CK low, after CKS), the
* transmission gate's few fF otherwise.

.subckt tupix_cmp VDD VSS INP INN CK BS BSB
* ---- clock shaping (minimum gates; the second CKD inverter is long to add ~0.3 ns) ----
XMA1P CKN1 CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMA1N CKN1 CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMA2P CKD CKN1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMA2N CKD CKN1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* TAILG = NAND(CK, CKD): drives MT
XMB1P TAILG CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMB2P TAILG CKD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMB1N TAILG CK NB1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMB2N NB1 CKD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* TRK = NOR(CK, CKD): the four reset gates
XMC1P NC1 CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMC2P TRK CKD NC1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMC1N TRK CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMC2N TRK CKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* CKS = CK behind two L = 4 um inverters (about 8 ns): the gates reconnect only after the
* tail has drained through the pair into the reset drains and the channel charge is back
XME1P CKS1 CK VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XME1N CKS1 CK VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XME2P CKS CKS1 VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XME2N CKS CKS1 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* TRS = NOR(CK, CKS): the input transmission gates' NMOS (track); TRSB = !TRS their PMOS
XMF1P NF1 CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMF2P TRS CKS NF1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMF1N TRS CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMF2N TRS CKS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMD1P TRSB TRS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMD1N TRSB TRS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* ---- input sampling: transmission gates (W = 0.6 um: R_on*C < 10 ns at slow_cold;
* injection is common mode)
XMSN1 GP TRS INP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMSP1 GP TRSB INP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMSN2 GN TRS INN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMSP2 GN TRSB INN VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* sampling caps, 11.5 um square MIM (0.2 pF): the kick stays common mode and < 60 mV
XCS1 GP VSS cap_cmim w=11.5u l=11.5u
XCS2 GN VSS cap_cmim w=11.5u l=11.5u
* ---- StrongARM ----
* tail switch: wide enough that its drop stays < 50 mV at the pair's peak current
XMT TAIL TAILG VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: large W*L for matching, bulk on VDD (one shared n-well)
XM1 X1 GP TAIL VDD sg13_lv_pmos w=10.0u l=1.0u ng=1 as=3.40p ad=3.40p ps=20.68u pd=20.68u
XM2 X2 GN TAIL VDD sg13_lv_pmos w=10.0u l=1.0u ng=1 as=3.40p ad=3.40p ps=20.68u pd=20.68u
* cross-coupled PMOS stacked on the pair's drains
XM3 O1 O2 X1 VDD sg13_lv_pmos w=4.0u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 O2 O1 X2 VDD sg13_lv_pmos w=4.0u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled NMOS to VSS
XM5 O1 O2 VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 O2 O1 VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* integration caps on the pair's drains (20 fF MIM): the reset switches' turn-off charge
* lands on X1/X2 and its mismatch reads as offset in inverse proportion to their capacitance
XCX1 X1 VSS cap_cmim w=3.6u l=3.6u
XCX2 X2 VSS cap_cmim w=3.6u l=3.6u
* reset switches: X1, X2, O1, O2 to VSS while TRK is high (small: hundreds of ns to act)
XMR1 X1 TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR2 X2 TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR3 O1 TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR4 O2 TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* output inverters: equal loads on O1/O2; reset-low O -> reset-high active-low S/R
XI1P R_N O1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XI1N R_N O1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XI2P S_N O2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XI2N S_N O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* ---- NAND SR latch: BS = !(S_N & BSB), BSB = !(R_N & BS); S_N low (O2 high) sets BS ----
XS1PA BS S_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS1PB BS BSB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS1NA BS S_N NS1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS1NB NS1 BSB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS2PA BSB R_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS2PB BSB BS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS2NA BSB R_N NS2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS2NB NS2 BS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* ---- estimated wire loads: the gate nets run from the MIM caps to the pair, the tail and
* drain nets span the pair, TAILG runs to the tail switch
XCW1 TAIL VSS cparasitic c=2f
XCW2 X1 VSS cparasitic c=1f
XCW3 X2 VSS cparasitic c=1f
XCW4 TAILG VSS cparasitic c=2f
XCW5 GP VSS cparasitic c=2f
XCW6 GN VSS cparasitic c=2f
.ends tupix_cmp
