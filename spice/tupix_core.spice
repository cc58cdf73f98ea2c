* tupix_core: bipolar front end of Tupix, 1:8 PMOS mirror, current steering, QA and QB
* (hand-written).
*
* Ports: VDD VSS VBP SWAP SWAPB VBEA VBEB
*   VBP        gate bias from tupix_bias (a 4u/4u PMOS unit carries I = 1 uA)
*   SWAP SWAPB rail-to-rail complements from tupix_clk
*              SWAP = 0: I -> VBEA (QA), 8I -> VBEB (QB)   (first half, fast range)
*              SWAP = 1: I -> VBEB (QB), 8I -> VBEA (QA)   (second half of a precise conversion)
*   VBEA VBEB  the two diode-connected HBT groups; each is loaded by the SC network's
*              sampling caps (about 0.6 pF switched on each phase)
*
* VBE = VBE(I), dVBE = VBE(8I) - VBE(I) = (kT/q) ln 8 (with the ratio of equal HBT groups).
*
* Mirror: nine identical 4u/4u units (repeated instances, no m=): W*L = 16 um^2 each for
* matching, L = 4u for output resistance so that the 1:8 ratio moves little with supply.
* The single unit feeds node NI, the eight feed node N8 (they sit in the middle of the
* drawn 3x3 array). Headroom at slow_cold (1.08 V, -40 degC, I = 0.69 uA): VBE(8I) = 0.770 V
* leaves 0.311 V, the switch takes 6.5 mV and the unit's VDSAT is 0.13 V: VSD - VDSAT = 0.18 V
* on the 8I side, 0.22 V on the I side (0.33 / 0.39 V at tt, 0.51 / 0.59 V at fast_hot).
*
* Steering switches: PMOS, gate low = on. The body of each pair sits on its source
* (NI or N8, one n-well each), so the switch has no body effect and conducts from VSG = VBE
* (0.48 V at fast_hot, I side). The off switch's gate is at VDD, above its source and drain by
* 0.5 V or more: its channel leakage stays far below the current it blocks. Its drain-to-well
* junction sees at most dVBE forward (< 80 mV): pA at most, at 125 degC.
* I switches W/L = 2u/0.3u, 8I switches four times wider (8u/0.3u): VSD 3.6 / 6.5 mV at
* slow_cold, 7 / 12 mV at tt, 15 / 23 mV at fast_hot. L above minimum for matching.
*
* HBTs: QA and QB are four npn13G2 (Nx = 1) each, repeated instances, collector = base.
* selft = 0: self-heating per unit is 2 mK on the I side (0.25 uA * 0.7 V * 11 K/mW) and at
* most 17 mK on the 8I side (2 uA * 0.77 V), and the kit's thermal node stalls transients in
* the cold.
*
* MOS junction areas: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).

.subckt tupix_core VDD VSS VBP SWAP SWAPB VBEA VBEB

* ---- 1:8 mirror ----
XMU0 NI VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU1 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU2 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU3 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU4 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU5 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU6 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU7 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU8 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wire loads: NI and N8 run from the array to the switches
XCw0 NI VSS cparasitic c=5f
XCw1 N8 VSS cparasitic c=8f

* ---- steering switches ----
* SWAP = 0: SIA and S8B on. SWAP = 1: SIB and S8A on.
XSIA VBEA SWAP  NI NI sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSIB VBEB SWAPB NI NI sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS8B VBEB SWAP  N8 N8 sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS8A VBEA SWAPB N8 N8 sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- QA: four npn13G2, diode-connected (selft = 0, see above) ----
XQA1 VBEA VBEA VSS VSS npn13G2 Nx=1 selft=0
XQA2 VBEA VBEA VSS VSS npn13G2 Nx=1 selft=0
XQA3 VBEA VBEA VSS VSS npn13G2 Nx=1 selft=0
XQA4 VBEA VBEA VSS VSS npn13G2 Nx=1 selft=0
* ---- QB ----
XQB1 VBEB VBEB VSS VSS npn13G2 Nx=1 selft=0
XQB2 VBEB VBEB VSS VSS npn13G2 Nx=1 selft=0
XQB3 VBEB VBEB VSS VSS npn13G2 Nx=1 selft=0
XQB4 VBEB VBEB VSS VSS npn13G2 Nx=1 selft=0
* wire loads: VBEA and VBEB run from the HBT array to the SC network
XCw2 VBEA VSS cparasitic c=10f
XCw3 VBEB VSS cparasitic c=10f
.ends tupix_core
