Block benches at the crossings
==============================

Each block's shortest bench (the OTA, bias, comparator, clock block and front end), run once outside CI at the
crossings that the specification's ranges allow: (a) slow and cold, ss, 1.08 V, -40 degC, wcs
passives (the slow_cold corner); (b) fast MOS at the low supply and hot, ff, 1.08 V, 125 degC, bcs
passives; (c) passives against transistors at 27 degC and 1.2 V: ss MOS with bcs resistors, caps
and HBT, and ff MOS with wcs ones. Schematic netlists with junction areas and estimated wire loads.
Figures as printed by the runs named in the last column; limits are the rows' (ota_gain,
ota_phase_margin, bias_settle, bias_dip, cmp_offset_corners, cmp_delay). The OTA's design targets
(70 dB, 60 deg, every device >= 50 mV VDS - VDSAT) are not rows, and a miss of one is listed below
the table.

Run commands: (a) ``signoff sim signoff/tupix.toml BENCH --corner slow_cold --samples 0``;
(b) ``signoff sim signoff/tupix.toml BENCH --corner fast_hot --at vdd=1.08 --samples 0``;
(c) ``make bench CORNER=ss PASSIVES=bcs VDD=1.2 TEMP=27 BENCHES="ota_ac bias_start bias_dip
cmp_offset clk_gap fe_supply"`` and the same with ``CORNER=ff PASSIVES=wcs``. The clock block's rows
(clk_gap, clk_early, clk_ctl_window) and supply_shift are limits too. The switched-capacitor network
has no bench of its own short enough; it runs in the whole conversions (conv_fast at slow_cold and at
fast_hot, -40 and 125 degC).

.. list-table::
   :header-rows: 1

   * - bench
     - point
     - figure
     - limit
     - run
   * - ota_ac
     - (a) ss, 1.08 V, -40 degC
     - gain_db 76.76; pm_deg 68.08 (phi2 alpha*Cu 68.08, phi2 Cu 73.30, hold 78.32); 8.11 uA
     - >= 60 dB, >= 55 deg
     - (a)
   * - ota_ac
     - (b) ff, 1.08 V, 125 degC, bcs
     - gain_db 65.96; pm_deg 66.69 (75.79, 66.69, 81.85); 20.44 uA
     - >= 60 dB, >= 55 deg
     - (b)
   * - ota_ac
     - (c) ss MOS, bcs passives
     - gain_db 73.91; pm_deg 65.26 (74.92, 65.26, 80.82); 12.85 uA
     - >= 60 dB, >= 55 deg
     - (c)
   * - ota_ac
     - (c) ff MOS, wcs passives
     - gain_db 74.76; pm_deg 75.13 (81.50, 75.13, 84.31); 12.34 uA
     - >= 60 dB, >= 55 deg
     - (c)
   * - bias_start
     - (a)
     - settle_us 0; i_final 0.705 uA
     - <= 20 us
     - (a)
   * - bias_start
     - (b)
     - settle_us 0; i_final 1.645 uA
     - <= 20 us
     - (b)
   * - bias_start
     - (c) ss MOS, bcs passives
     - settle_us 0; i_final 1.110 uA
     - <= 20 us
     - (c)
   * - bias_start
     - (c) ff MOS, wcs passives
     - settle_us 0; i_final 0.978 uA
     - <= 20 us
     - (c)
   * - bias_dip
     - (a)
     - settle_us 0.92 (dip to the stop level 0.363 V: 0; to 0 V: 0.92)
     - <= 20 us
     - (a)
   * - bias_dip
     - (b)
     - settle_us 0 (stop level 0.135 V: 0; 0 V: 0)
     - <= 20 us
     - (b)
   * - bias_dip
     - (c) ss MOS, bcs passives
     - settle_us 0 (stop level 0.319 V: 0; 0 V: 0)
     - <= 20 us
     - (c)
   * - bias_dip
     - (c) ff MOS, wcs passives
     - settle_us 0 (stop level 0.216 V: 0; 0 V: 0)
     - <= 20 us
     - (c)
   * - cmp_offset
     - (a)
     - offset_mv -0.0029; delay_ns 10.48
     - +-5 mV; <= 30 ns
     - (a)
   * - cmp_offset
     - (b)
     - offset_mv -0.029; delay_ns 5.27
     - +-5 mV; <= 30 ns
     - (b)
   * - cmp_offset
     - (c) ss MOS, bcs passives
     - offset_mv 0.032; delay_ns 5.40
     - +-5 mV; <= 30 ns
     - (c)
   * - cmp_offset
     - (c) ff MOS, wcs passives
     - offset_mv -0.022; delay_ns 3.62
     - +-5 mV; <= 30 ns
     - (c)
   * - clk_gap
     - (a) ss, 1.08 V, -40 degC
     - gap_ns 8.466; early_ns 1.670; ck_ns 2.290; ckc_window_ns 8.143; 0.332 uA
     - 5-30 ns; >= 1 ns; >= 3 ns
     - (a)
   * - clk_gap
     - (b) ff, 1.08 V, 125 degC
     - gap_ns 10.137; early_ns 1.840; ck_ns 2.325; ckc_window_ns 9.990; 0.683 uA
     - 5-30 ns; >= 1 ns; >= 3 ns
     - (b)
   * - clk_gap
     - (c) ss MOS, bcs passives (the block has none; MOS at ss)
     - gap_ns 8.703; early_ns 1.650; ckc_window_ns 8.481
     - 5-30 ns; >= 1 ns; >= 3 ns
     - (c)
   * - clk_gap
     - (c) ff MOS, wcs passives (MOS at ff)
     - gap_ns 6.889; early_ns 1.347; ckc_window_ns 6.764
     - 5-30 ns; >= 1 ns; >= 3 ns
     - (c)
   * - fe_supply
     - (a) slow_cold (the bench sweeps 1.08 and 1.32 V and -40..125 degC itself), extracted core
     - shift_c 0.187 degC
     - <= 0.5 degC
     - (a)
   * - fe_supply
     - (b) ff at 1.08 V and 125 degC lies inside the fast_hot run's own sweep, extracted core
     - shift_c 0.058 degC (signoff run signoff/core.toml, fast_hot)
     - <= 0.5 degC
     - signoff run signoff/core.toml
   * - fe_supply
     - (c) ss MOS, bcs passives and HBT, schematic core
     - shift_c 0.145 degC
     - <= 0.5 degC
     - (c)
   * - fe_supply
     - (c) ff MOS, wcs passives and HBT, schematic core
     - shift_c 0.061 degC
     - <= 0.5 degC
     - (c)

Every row holds at every crossing. Listed, not mended: at (b) the OTA misses two of its design
targets, not a row. Its gain is 65.96 dB (design 70 dB; the row is 60 dB), and with VINT at VREF1
+- 0.15 V its NMOS cascodes MC1/MC2 have -6 to +3 mV of VDS - VDSAT, the mirror MP1/MP2 46 mV and
the pair 47 mV (operating points of the OTA on the bias block, not a committed bench). The cause is
the folded stack itself: at 1.08 V the mirror's VSG (0.65 V, which the mirror and its cascode
need at the fast, hot |VT| of 0.23 V), the NMOS cascode and the folding node (0.26 V, which the
sinks need and the pair allows) leave about 26 mV to share between all of them. The signed-off
corners (slow_cold, fast_hot at 1.32 V) keep every device at 58 mV or more.

bias_dip's stop level is found by the bench itself at each point (bisection on the current at the
end of the 5 us hold, stopped meaning below 1 % of the running current): 0.13-0.36 V, well below
the 0.6 V first expected, because the beta multiplier runs on at reduced current down to there.
