.subckt tupix_ota VDD VSS INP INN OUT VBP VBN VBPC VBNC
* tupix_ota: the integrator's amplifier, a PMOS-input folded cascode (inputs at VSS) with a
* common-source second stage; a folded cascode alone gave 47-55 dB in this kit (NMOS gm/gds 30-40).
* I is the bias block's PTAT unit current (1.03 uA tt, 0.70 slow_cold, 1.66 fast_hot), which
* holds the weak-inversion gm of the pair, and so the loop bandwidth, over temperature.
* Supply 4 I + 0.5 I + 2 x 1 I + 5 I, 12.4 uA at tt (ota_ac). VDS - VDSAT of every device with
* VINT at its reset level (make size): 50 mV or more at ss and ff, 1.08 and 1.32 V, -40 and 125 degC
* (MNB is a diode); the tightest are the mirror and its cascodes at ff, 125 degC, the NMOS cascodes at
* ss, 1.08 V, 125 degC and the sinks at ff, 1.08 V, 125 degC (50-51 mV).
* Junction areas: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).

* tail, 4 I: four 4u/4u PMOS units in one device (250 mV of margin or more, ss, 1.08 V, 125 degC)
XMT TAIL VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* pair, 2 I each, INN on the mirror side (the second stage inverts once more); W/L = 2 keeps
* VSG - VDSAT near 0.33 V at fast_hot, above the folding nodes (87 mV of margin at ff, 1.08 V,
* 125 degC); bulk on VDD, whose body effect raises |VT| and the pair's headroom
XM1 F1 INN TAIL VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 F2 INP TAIL VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* local bias of the folding sinks: half a PMOS unit into a one-finger diode, so the sinks run at
* a quarter of the unit's current density (VDSAT 0.09-0.17 V instead of 0.15-0.20 V)
XMB NB VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* folding sinks, 3 I: six 2u/2u fingers each, repeated width at MNB's density
XMS1 F1 NB VSS VSS sg13_lv_nmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMS2 F2 NB VSS VSS sg13_lv_nmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* NMOS cascodes at I: 4u/2u, low VGS puts F1/F2 near 0.22-0.25 V under VBNC (tupix_bias), which gives
* the sinks 51 mV at ff, 1.08 V, 125 degC and leaves the pair 87 mV (2u wide gave the sinks 56 mV)
XMC1 X VBNC F1 VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 O1 VBNC F2 VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wide-swing mirror: MP1/MP2 and their cascode share VSG(MP) between them, so the pair of margins
* is VSG(MP) - VDSAT(MP) - VDSAT(MPC), about |VT| less the cascode's weak-inversion VDSAT: 0.11 V at
* ff, 125 degC, the tightest point. W/L = 0.57 (1.13u/2u) lowers VSG(MP) below W/L = 1/3's 0.70 V
* at ss, 1.08 V, 125 degC, which had left XMC1/XMC2 80 mV into triode, and L = 2u keeps 3 mV more
* of that pair of margins than 1.5u; at 3u the gates (5.1 um2) took the Cu loop's margin to 40 deg
XMP1 Y1 X VDD VDD sg13_lv_pmos w=1.13u l=2u ng=1 as=0.384p ad=0.384p ps=2.94u pd=2.94u
XMP2 Y2 X VDD VDD sg13_lv_pmos w=1.13u l=2u ng=1 as=0.384p ad=0.384p ps=2.94u pd=2.94u
* PMOS cascodes on VBPC: wide (W/L = 24, weak inversion, VDSAT 0.15 V at 125 degC); VBPC (tupix_bias)
* splits VSG(MP) so that MP and MPC keep 50 mV or more at ss and ff, 1.08 and 1.32 V, -40 and 125 degC
XMPC1 X VBPC Y1 VDD sg13_lv_pmos w=24u l=1u ng=6 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMPC2 O1 VBPC Y2 VDD sg13_lv_pmos w=24u l=1u ng=6 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* second stage, 5 I: four MP1-like gates (1.15u/2u) over five NMOS units, so MO runs at 1.23 times
* MP's density and holds O1 near X: at 1.25 (1.13u) O1 sat 18 mV below X at ss, 125 degC (XMC2 at
* 49 mV), at 1.21 (1.17u) above it at ff, 1.32 V, 125 degC (XMPC2 at 46 mV) (make size)
XMO1 OUT O1 VDD VDD sg13_lv_pmos w=1.15u l=2u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XMO2 OUT O1 VDD VDD sg13_lv_pmos w=1.15u l=2u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XMO3 OUT O1 VDD VDD sg13_lv_pmos w=1.15u l=2u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XMO4 OUT O1 VDD VDD sg13_lv_pmos w=1.15u l=2u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XMN OUT VBN VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* Miller compensation: about 0.28 pF in series with about 80 kohm (rppd 0.5u x 150u), which puts
* the zero in the left half plane near the phi2 loops' output pole (Cint and the comparator's
* 0.2 pF sampling cap); of ota_ac's five loops the phi2 loop with Cu (beta about 0.8) is the worst,
* 58.7 deg at fast_hot; a longer rppd (100-120 kohm) took the hold loop to 20 deg there
XRZ O1 OZ VSS rppd w=0.5u l=150u
XCC OZ OUT cap_cmim w=13.5u l=13.5u
* wire loads: O1 and OUT run to the compensation and the output stage
XCw0 O1 VSS cparasitic c=3f
XCw1 F1 VSS cparasitic c=2f
XCw2 F2 VSS cparasitic c=2f
XCw3 OUT VSS cparasitic c=5f
.ends tupix_ota
