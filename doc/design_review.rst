Design review of the plan: the project's table
==============================================

Findings of the review made before design (R1-R8) and of a second reading of the plan (C1-C3). Each
row: the failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Figures name the run that made them; "tt" is typical process at 1.20 V and 27 degC.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by (run and figure)
   * - R1
     - The OTA offset adds to every charge packet (top plates on the reference in phi1, on SUM = ref + Vos
       in phi2): about 3 degC per mV untrimmed.
     - serious
     - Precise range chopped: the second half swaps the HBT currents, reverses the Cu order and inverts
       the comparator's sense, so the signal changes sign and the offset does not.
     - ``int_step`` at tt (python -m tupix.intstep --corner tt): per-cycle offset steps q0 = -0.026 /
       +0.070 mV and q1 = -0.024 / -0.078 mV at VINT in the first / second half (input-referred: divide
       by Cu/Cint = 0.125). The counts of each half of a conv_precise are not recorded yet (conv_precise
       not run, signoff/pending). ``precise_error_mismatch`` waits for the model.
   * - R2
     - A ladder tap cannot refill the top plates in phi1 (11-16 mV left, following the last bit).
     - serious
     - Top plates on VSS in phi1, PMOS-input OTA with its INP on VSS (tupix_ota, tupix_sc); the ladder
       gives only the comparator reference and reset levels, decoupled by 4 pF MIM.
     - ``int_step`` at tt: ref_residual_uv = 0.006 uV (budget 20 uV), the largest top-plate voltage at
       the end of phi1.
   * - R3
     - Phase margin benched in a loop that never occurs (all caps on SUM at once).
     - serious
     - ``ota_ac`` breaks the three real loops, each with its loads (real SC network, core and comparator)
       and prints the lowest margin; the OTA (two stages, Miller) is sized for the worst.
     - ``ota_ac`` at tt (signoff sim): pm_a = 74.7 deg (phi2, alpha*Cu), pm_u = 63.6 deg (phi2, Cu),
       pm_h = 75.5 deg (phi1 hold), gain 77.6 dB; rows ota_phase_margin and ota_gain at every corner.
   * - R4
     - The precise error budget did not close (2.6 degC per temperature at slow_cold).
     - serious
     - Chopping with the HBT swap, half-step interleaved resets, per-temperature budget.
     - Front-end process line, python -m tupix.frontend, run once outside CI: after the 27 degC trim,
       0.90 degC at 125 degC and 0.55 degC at -40 degC at ss/wcs, 1.08 V (plan: 1.08 degC at 125 degC);
       0.33 degC at ff/bcs, 1.32 V. The whole row waits for the model.
   * - R5
     - The longest CI run passes 30 minutes at the plan's rates.
     - moderate
     - Measured: a 20-cycle tupix_afe run at tt takes 108 s of CPU (406 accepted time points a cycle,
       gear, reltol 1e-4, no controller); with the controller in d_cosim about 7 s a cycle. Still open:
       conv_precise (about 4 hours) is not run in CI.
     - doc/failures.rst ("CPU time of a whole conversion"); signoff/pending rows precise_tt, power.
   * - R6
     - The supply budget covered the front end only (reference moves 0.11 V over the supply range).
     - moderate
     - Chopping cancels reference and offset paths in the precise range; int_step to run at both
       supplies for the model.
     - ``fe_supply`` (supply_shift): 0.075 degC at tt; int_step at 1.08 and 1.32 V waits for the model.
   * - R7
     - The reset fought the OTA through the reference tap (37 mV high, relaxing afterwards).
     - moderate
     - Reset in two steps: in phi1 SUM to VSS and Cint's output plate to VREFx with the OTA disconnected,
       in phi2 the OTA closes its loop through Cint: VINT = VREFx + Vos (1 + Csum/Cint); the ladder sees
       only Cint's charge.
     - ``int_step`` at tt: reset_err_mv = 1.68 mV (largest of both halves).
   * - R8
     - No early phi2: the bottom-plate switch opened before the SUM switch at 125 degC.
     - moderate
     - Early phases at both phase ends in tupix_clk (top plates open first).
     - ``clk_gap`` (row clk_early, at least 1 ns): 1.42 ns at tt, 1.58 ns slow_cold, 1.43 ns fast_hot.
   * - C1
     - Fast range leaves HBT (and OTA) mismatch uncorrected; no row or bench saw it.
     - serious
     - HBT part fixed: XCH swaps the currents and exchanges the sampled nodes for the fast range's last
       128 cycles, without reset, keeping the sign. The OTA offset in the fast range stays uncorrected:
       not measured under mismatch yet (int_step with samples, for the model).
     - ``fe_mismatch`` (row fast_fe_mismatch, 30 samples at tt): worst 14.3 degC without the exchange,
       1.55 degC with it (front end alone, ideal converter).
   * - C2
     - The model would take int_step's integrator errors at one temperature per corner, so a loss at
       125 degC only would pass unseen.
     - serious
     - Not built yet: the rule is written into the model's item (int_step at -40, 27 and 125 degC for
       every corner and sample, interpolated over temperature, trim with the 27 degC values).
     - signoff/pending: model.
   * - C3
     - Comparator offset (20 mV allowed) shifts the two halves' quantization in opposite directions and
       spoils the half-step interleave; the model never receives it.
     - moderate
     - Comparator held to 5 mV (sampled inputs, large pair, drain caps); the model's v_os is to come
       from cmp_offset (written into the model's item).
     - Rows cmp_offset (30 samples at tt, |offset| at most 5 mV) and cmp_offset_corners.
