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
       not run, signoff/pending). ``precise_error_mismatch`` (the model, 30 samples at every corner, CI
       of commit 9ab0d99): 1.36 degC at tt, 2.16 at slow_cold (1 of 30 outside 2 degC), 2.52 at fast_hot
       (9 of 30 outside): the halves' offset steps do not cancel fully (row R4 below, signoff/pending).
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
       0.33 degC at ff/bcs, 1.32 V. ``precise_error`` (the model, CI of commit 9ab0d99): 0.48 degC at
       tt, 1.47 at slow_cold (125 degC, 1.20 V), 1.51 at fast_hot (120 degC, 1.08 V); the front end
       alone gives 1.05 and 0.47 degC of that at slow_cold and fast_hot, the integrator's offset steps
       most of the rest (doc/failures.rst, signoff/pending: precise_error_mismatch).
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
     - Chopping cancels reference and offset paths in the precise range. The model's integrator runs are
       made at each corner's own supply (1.08 V slow_cold, 1.20 V tt, 1.32 V fast_hot), its front end at
       all three supplies: the integrator's own supply dependence is not in the model (within a corner),
       left to be measured (a run of model_precise's transients at the other supplies).
     - ``fe_supply`` (supply_shift): 0.075 degC at tt; ``precise_error`` over 1.08-1.32 V on the model.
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
     - HBT part fixed first by an exchange for the fast range's last 128 cycles; since the second
       landing both ranges are chopped through the mirrored half boundary (F1, F2), which also takes the
       OTA's and the comparator's offsets out of the fast range.
     - ``fe_mismatch`` (row fast_fe_mismatch, 30 samples at tt): worst 14.3 degC without the exchange,
       1.55 degC with it (front end alone, ideal converter). The whole fast range under mismatch: the
       project row fast_error_mismatch_model (the model, 30 samples at every corner, no trim, CI of commit
       9ab0d99): 4.06 degC at tt, 5.55 at slow_cold, 5.77 at fast_hot (limit 6).
   * - C2
     - The model would take int_step's integrator errors at one temperature per corner, so a loss at
       125 degC only would pass unseen.
     - serious
     - model_precise runs the integrator at -40, 27 and 125 degC in every corner and sample (one
       ngspice run a sample), and interpolates its offset steps, leak, reset and mirror levels through the
       three points; the trim uses the model's own 27 degC conversion.
     - ``precise_error`` and ``precise_error_mismatch`` (CI of commit 9ab0d99). The case was real: the
       offset steps at 125 degC differ from those at 27 degC by up to 2.8 mV (q0, fast_hot sample 1) and
       3.8 mV (q0, slow_cold sample 2), and every sample outside 2 degC fails at 115-125 degC.
   * - C3
     - Comparator offset (20 mV allowed) shifts the two halves' quantization in opposite directions and
       spoils the half-step interleave; the model never receives it.
     - moderate
     - Comparator held to 5 mV (sampled inputs, large pair, drain caps); the model takes v_os from the
       comparator's own short run in the same ngspice run and sample (twelve decisions on a 1 mV ramp).
     - Rows cmp_offset (30 samples at tt, offset within +-5 mV) and cmp_offset_corners; model_precise's
       v_os_mv (CI of commit 9ab0d99): -5.5 to +4.5 mV over the 90 samples; setting it to zero leaves the
       worst samples' error as it is (own runs of the model's bench on those parameters).

Review of the first landing (R9-R15) and of the plan's changes (F1-F5)
----------------------------------------------------------------------

Second landing. Figures name their runs: "own run" is ``python -m tupix.conv`` outside CI (schematic
netlists, the core's schematic without wire loads), "CI" is ``.ci/run`` on a clean clone (the drawn core
extracted, signoff/core.toml and signoff/tupix.toml).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by (run and figure)
   * - R9
     - The whole-circuit transient stopped at phase edges ('timestep too small', -40 degC at tt and
       fast_hot gave no value).
     - serious
     - The conversion benches feed VDD straight from its source (the unknown that failed was VDD behind
       1 ohm with femtofarads on it); the clock block's flip-flops are gone (the controller is clocked
       by CKC); SUM is held for the operating point only (it has no DC path, and slow_cold found no
       operating point without it). A rarer stop remains, at quiet instants with a 1e-19 s step, only
       with XSPICE instances present; the extracted core's zero-biased dummy HBTs made it frequent, and
       the signed-off netlist leaves them out. Under trap the stiff nodes ring from one step to the
       next (CLK, HALF, MIR behind 1 kohm, the HBTs' substrate networks); the bench reruns once under
       gear at reltol 1e-4, 50 ns, which damps them, when the trapezoidal run stops.
     - Own runs, fast range, -40 degC, schematic core: tt 0.28 degC, slow_cold 0.28 degC, ff at 1.32 V
       2.91 degC; conv_fast at all nine points in CI on the extracted core (README). doc/failures.rst.
   * - R10
     - A precise conversion cost about 4 hours (7 s of CPU a cycle).
     - serious
     - Clock block 274 -> 184 MOS; step control chosen by 20-cycle accuracy runs (tupix/stepcheck.py):
       ngspice forces trtol to 1 with XSPICE present, and of 20 settings trap at reltol 1e-3 with
       xmu 0.45 is the cheapest that holds VINT within 0.1 % of a step (1,633 iterations a microsecond
       against 3,989 for the gear reference). Not enough: conv_precise would take about 2 hours, and is
       not run in CI; 390 of the 428 points a cycle lie in the 25 ns after the CLK edges, the clock
       block's chain of gate transitions, which is the next lever.
     - signoff/pending rows precise_tt and power, with the attempts; doc/failures.rst ("Cost of a whole
       conversion").
   * - R11
     - The fast range left the OTA and comparator offsets uncorrected (about 3 degC per mV).
     - serious
     - Both ranges chopped the same way through the mirrored half boundary (F1, F2); XCH is gone.
     - Own runs, conv_fast at tt, 27 degC, five fixed-seed mismatch draws (seeds 1-5): README. The
       model's fast-range mismatch row fast_error_mismatch_model (30 samples at every corner, no trim,
       CI of commit 9ab0d99): at most 4.06 / 5.55 / 5.77 degC at tt / slow_cold / fast_hot (limit 6).
   * - R12
     - The bias might not restart after a supply dip.
     - moderate
     - bias_dip bench: the dip to the highest level that stops the loop (0.13-0.36 V) and to 0 V; the
       start-up restarts as it is (the start node follows the supply down through the sense device).
     - Row bias_dip at every corner: 0 us at tt and fast_hot, 0.92 us at slow_cold (signoff sim).
   * - R13
     - OTA output cascode with 16-29 mV of headroom and 18.7 uA at fast_hot.
     - moderate
     - Second stage at five units, mirror and output devices at W/L = 1/3, wider cascodes, VBPC moved.
     - make size and ota_ac: worst 58 mV at fast_hot; worst phase margin 66.9 deg; 12.6 uA at tt (20.7
       uA at fast_hot, left: PTAT on purpose, the power row is at tt). At ff, 1.08 V, 125 degC the
       design targets (70 dB, 50 mV) are missed, no row (doc/crossings.rst).
   * - R14
     - No wire loads on the nets between blocks nor on the gate-level nets of tupix_clk and tupix_cmp.
     - moderate
     - cparasitic on every net between blocks in tupix_afe (2-15 fF by estimated length), on the clock
       block's and the comparator's gate-level nets (0.5-3 fF).
     - conv_fast in CI; cmp_offset and clk_gap at every corner.
   * - R15
     - make convert TEMP=27 failed before ngspice (Icarus took TEMP as its temporary folder).
     - serious
     - Every tool the conversion starts gets the run folder's own temporary folder (TMPDIR, TEMP, TMP).
     - tests/test_readme_convert.py runs ``make convert RANGE=fast TEMP=27`` as typed until the
       transient starts, since the fourth landing in a copy of the tree of its own (D6).
   * - F1
     - A reset half a step off between the halves gives a two-count band once chopping makes the halves
       differ.
     - serious
     - The integrator's state is carried across the boundary mirrored about VREF1 (one mirror cycle:
       Cm = 2 Cint samples VINT, Cr = 2 Cint precharged to VREF1; VINT -> 2 VREF1 - VINT). Chosen over
       the two equivalents because it leaves the OTA as it is (an offset chopped inside it needs
       switches in its high-impedance nodes) and needs no extra decisions or count logic.
     - conv_fast prints mirror_err_mv: -14.7 mV (tt, 27 degC), -20.0 mV (tt, -40 degC), -17.5 mV (ff,
       1.32 V, -40 degC), -7.9 to -36.3 mV over three mismatch draws (the OTA offset enters it four
       times). ``make model IDEAL=1`` (the model with ideal values and the real controller, the halves'
       mu difference swept over one count, 21 x 11 points a temperature): band 0.947 / 0.949 / 0.951
       counts (fast) and 0.947 / 0.948 / 0.951 (precise) at -40 / 27 / 125 degC, against 1.90-1.97
       counts with a reset between the halves (the bench's own loop of the model's equations).
   * - F2
     - A chopped fast range with a reset between its halves leaves the 6 degC row.
     - serious
     - Fast range chopped through the same mirrored boundary; the readout takes the band's centre,
       mu = (N1 - 1/2)/(N - 1), for a conversion that starts at the threshold (the plan's
       (N1 + 1/2)/N read half a count high: doc/failures.rst).
     - fast_error at nine points in CI. ``make model IDEAL=1``: N1 - 1/2 - (N - 1)*mu within -0.47 to
       +0.49 counts with ideal values at -40, 27 and 125 degC, both ranges.
   * - F3
     - The model's block runs do not fit CI.
     - serious
     - A count budget: the model's run simulates 42 integrator cycles (three temperatures of twelve, six
       with a pushed current), the front end's .dc, and the comparator's twelve decisions, with the switch
       phases from ideal sources after tupix_clk's logic (the clock block's chains made a 14.7 us run cost
       62 s: doc/failures.rst).
     - model_precise in CI of commit 9ab0d99: 93 runs, 73-101 s of CPU each, 123.5 CPU-minutes in all
       (the CI's total stays over 200 CPU-minutes: signoff/pending ci_cpu_budget).
   * - F4
     - The extracted core turns self-heating back on.
     - moderate
     - make core writes the signed-off netlist from the extraction with selft = 0 on each npn13G2
       (``extracted = "build/core/tupix_core.spice"``).
     - signoff run signoff/core.toml (supply_shift 0.058-0.187 degC, extracted); conv_fast in CI runs
       the extracted core at -40 degC.
   * - F5
     - No option set met 150 points and 6 iterations a point.
     - moderate
     - Budgeted as their product: 2,260-2,640 iterations a cycle at the chosen step control, against
       about 900 in the plan. Not met.
     - conv_fast prints points_per_cycle, iterations_per_cycle and cpu_s; README.

Review of the second and third landings (D1-D8), of the fifth's host sequence (D9) and of the plan's changes (G1-G5)
--------------------------------------------------------------------------------------------------------------------

Fourth and fifth landings. "own run" is a run outside CI on that landing's netlist (the extracted core
where it says so); "CI" is ``.ci/run`` on a clean clone. The fifth landing's netlist: the OTA and
tupix_bias resized for headroom, Cm's phi1 switch at 0.3u/1u, RU in Cu's bottom-plate path and the
mirror network's SUM switches at 0.3u (commits 147039e and f648ac4); its own runs name the merged cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by (run and figure)
   * - D1
     - A conversion's CPU is Newton iterations x MOS evaluated: 534,000 a cycle, tupix_clk 184 MOS.
     - serious
     - tupix_clk from one delay line (two switching instants a delay, no chains), phi1 lines shared by
       both capacitors and Cr, the reset's phi1 lines merged, BSE a multiplexer of BS and BSB: 114
       MOS. The comparator clocked by the block's late phases, no clock shaping of its own: 27 MOS. 224
       MOS in all. The conversion benches print mos, rejected_per_cycle and iterations_x_mos.
       Budget of about 200,000 not met (signoff/pending, cycle_cost; doc/failures.rst with three
       attempts).
     - Own runs, tt, 27 degC, 20 cycles after the start-up: 531,000 before (1,681 iterations, 252
       points, 100 rejected, 316 MOS), 390,000 after at the step control that holds VINT (1,740, 308,
       130, 224). Timed 100-cycle run on the extracted core: 386,000, 177.5 s of CPU. conv_fast at
       nine points (CI run of commit a712ebb): 372,000-406,000 in the eight trapezoidal runs, 371-397 s
       of CPU each. Fifth landing (CI run of commit fcec11e): 375,600-408,200 in the seven trapezoidal runs,
       374-409 s each; 390,000 at tt, 27 degC.
   * - D2
     - The virtual ground at VSS loses charge in the hot corners.
     - serious
     - Fourth landing: the order at each phase start, a top plate on SUM before its bottom plate moves
       (e = 2 ns). Fifth landing: RU (rhigh, about 400 kohm, 15-40 ns with Cu) in series with Cu's
       bottom plate in both halves, and the mirror network's SUM switches XMM2 and XMR2 at 0.3u
       (tupix_sc). The dip is shrunk, not removed: at ff, 125 degC alpha_eff still moves 0.6-1.0 % from
       27 degC, against the 0.15 % acceptance (G3). What stays: SUM's dip itself and the idle
       capacitor's top plate, which floats through phi2 and leaks into SUM through its off switch
       (0.14 fC a cycle at ff, 125 degC). An ideal 0.1 V virtual ground (a what-if, not a design) left
       0.02-0.42 %; building it (a buffer of 6-8 uA, the mirror network re-referenced, the OTA's input
       off VSS) or holding the idle top plate on VSS in phi2 (a phi1 line a capacitor) is the next
       lever, not built. Five attempts in doc/failures.rst.
     - clk_early_start (1.98 / 2.02 / 2.32 ns at tt / slow_cold / fast_hot, signoff sim). int_step at ss
       and ff, 1.08 and 1.32 V, -40 / 27 / 125 degC (own runs, schematic cells of commit 601cc2a):
       first-half Cu gain at ff, 125 degC -0.78 / -0.98 % from 27 degC (1.08 / 1.32 V; -3.7 / -3.5 %
       before), the halves' Cu gains 1.33 / 1.50 % apart (4.7 / 4.5 % before).
   * - D3
     - The OTA leaves saturation inside the model's range.
     - moderate
     - The mirror and the second stage's PMOS at 1.13u/2u and 1.15u/2u (W/L 0.57 for a lower VSG),
       tupix_bias's Rc for VBPC (about 395 kohm) and VBNC (about 160 kohm); make size holds SUM for
       its operating point (it failed at ss, 1.32 V, -40 degC) and marks which negative margins are by
       design (switch, diode, stack, logic, clocked) and which are findings.
     - make size at ss and ff, 1.08 and 1.32 V, -40 and 125 degC (own runs, commit 147039e): every OTA
       device 50 mV or more of VDS - VDSAT (tightest: the mirror 50 mV at ff, 1.08 V, 125 degC, XMPC2
       50 mV at ff, 1.32 V, 125 degC, XMC2 51 mV at ss, 1.08 V, 125 degC, the sinks 51 mV at ff, 1.08 V,
       125 degC; before: XMC1/XMC2 -80 / -87 mV at ss, 1.08 V, 125 degC); FINDING: none at the eight
       points. int_step at ss, 1.08 V, 125 degC: g_a within 0.06 % of 27 degC (about -1 % with the
       old OTA).
   * - D4
     - The model's integrator runs at the corner's own supply only.
     - serious
     - model_precise runs the clock block and the integrator at 1.08 and 1.32 V (1.20 V on the line
       between: within 0.04 % in the gains, 28 uV in the offset steps and 0.4 mV in the reset and mirror
       levels of a run at 1.20 V, own run at tt) and fits each half's Cu and alpha*Cu gains from cycles
       with 1 uA pushed into VBEA and VBEB, in every transient; tupix_model takes each half's gains. 80
       integrator cycles a run (42 before; the count budget was about 60, missed), cpu_s printed. The
       conversion and the model share their helpers in tupix/sim.py (no import circle).
     - Own runs (cells before the fifth landing's OTA and SC changes): err_c tt 0.353 -> 0.300, slow_cold
       1.466 -> 1.113, fast_hot 0.656 -> 0.656 degC; slow_cold sample 2 2.158 -> 1.805, fast_hot sample 1
       1.526 -> 1.105 degC; 30 slow_cold samples at most 1.81 degC; CPU a run 102-110 -> 144-161 s. On
       the merged cells (own runs): err_c 0.388 / 1.113 / 0.379 degC, 173-180 s a run (loaded machine).
   * - D5
     - The model's phases are ideal; no transistor comparison in the precise range.
     - moderate
     - conv_precise runs the model on the same conversion and prints count_diff_precise; the model's
       replay follows tupix_clk (G1).
     - conv_precise is not in CI (its trapezoidal runs stop, signoff/pending precise_tt). Own runs on
       the one whole precise run at tt, 27 degC (cells of commit f93f1af): the model's precise code
       956 against the transistors' 956, count_diff_precise 0 (tupix.conv's model_agreement).
   * - D6
     - The README's second command destroyed the first one's result.
     - serious
     - The README-command test runs in a copy of the tree in pytest's temporary folder; nothing in
       make test writes into build/convert/.
     - tests/test_readme_convert.py: a finished result placed where the user's run is kept comes out
       byte for byte.
   * - D7
     - The main job read badly and bad input was not checked.
     - moderate
     - make convert prints progress every 30 s and a summary (temperature, error against the row,
       power in both ranges, times, folder, netlist); one checker of RANGE, CORNER, VDD, TEMP, SEED
       for convert, bench, size and model, exit 2 before any simulation; one meaning of each corner
       name everywhere.
     - tests/test_args.py (each bad input, through make as typed too).
   * - D8
     - Documents drift from the runs.
     - moderate
     - The README opens with what Tupix is, its block diagram, both parts' pins and the host's sequence;
       every figure in its table names its run and commit; doc/datasheet.rst is written from a
       hand-written template (doc/datasheet.rst.in) with the tables and plots of one CI run, host-side
       timing, the offset trim as the user's step, and each plot's tag and run. make core prints DRC
       errors, LVS and area; make size marks margins that are negative by design.
     - README and doc/datasheet.rst from the CI run of commit fcec11e; tests/test_datasheet.py.
   * - D9
     - Said: start low at done stops. start's fall passes the synchroniser, so another conversion follows.
     - moderate
     - Datasheet, README: lower start after RESET begins, at least two cycles before done.
     - Own Icarus run: two cycles before done, IDLE; one, another RESET.
   * - G1
     - The model judging the precise rows does not run the clock block it depends on.
     - serious
     - model_precise replays the new block's logic with edge times and order from a run of tupix_clk
       itself at the corner, in the same bench run.
     - tests/test_clk_replay.py (the replay against a transistor run of tupix_clk for every cycle kind);
       model_agreement.
   * - G2
     - A 2048-cycle run cannot carry a solver stop.
     - serious
     - step_retries printed. The stops' cause narrowed, not found at device level (doc/failures.rst):
       they fall in the comparator's decision, 16-21 ns after a CLK rise, or at a CLK rise itself; a
       clock of no breakpoints (a smooth tanh edge) stopped earlier, so the breakpoint is not the cause.
       conv_precise stays out of CI. make test starts signoff/tupix.toml first, beside pytest and
       signoff/core.toml.
     - CI run of commit a712ebb: conv_fast step_retries 0 at eight points, 1 at fast_hot, -40 degC. CI
       run of commit fcec11e (fifth landing's cells): 0 at seven points, 1 at fast_hot and at slow_cold,
       -40 degC (reruns under gear of 1,102 and 948 s); CI wall time 3541 s (80 minutes the bar), CPU
       total 389.9 min. Own precise runs: four of five stopped (signoff/pending precise_tt).
   * - G3
     - The integrator's acceptance measured the halves' agreement, not what the row feels.
     - serious
     - int_step prints each half's g_u and g_a and alpha_eff, the settling figure settle_uv (VINT at
       phi2's end against a line fitted to a phi2 held 0.5 us longer, per half) and the held phi2's drift;
       model_precise prints each half's gains at -40 and 125 degC against 27 degC at both supplies.
     - int_step (own runs, cells of commit 601cc2a, its bench of commit c670d8f, schematic core):
       alpha_eff and each half's g_u and g_a within 0.15 % of 27 degC at ss, 1.08 and 1.32 V (largest
       0.10 %) and at ff at -40 degC (0.12 %); missed at ff, 125 degC (0.6-1.0 %, D2). settle_uv at
       125 degC: 2.7 / 1.6 uV at ss, 1.08 / 1.32 V, 23.0 / 20.1 uV at ff against 20 uV (the idle
       plate's drift bends the fitted line; the Cu cycle's own figure is 3 uV).
   * - G4
     - The phase-margin row never sees the mirror cycle's Cm.
     - serious
     - ota_ac runs five loops: alpha*Cu, Cu, hold, and the mirror cycle's phi1 (Cm on VINT) and phi2 (Cm
       and Cr on SUM); gain_db and pm_deg are the lowest of five. On the cells before, the loop with Cm
       had 48.6 deg at fast_hot; Cm's phi1 switch at 0.3u/1u (19-42 kohm) puts its zero near the
       crossover.
     - ota_ac (own runs, the merged cells): pm 65.7 / 67.6 / 60.6 deg (tt / slow_cold / fast_hot; the
       lowest loops: Cu, alpha*Cu, the Cm loop), the Cm loop 69.4 / 74.2 / 60.6 deg, gain 77.4 / 79.7 /
       74.9 dB.
   * - G5
     - The plan's precise error budget did not add up.
     - serious
     - The plan's per-corner budget stands; model_precise takes each half's gains at both supplies (D4),
       and the fifth landing's OTA, Cm switch and Cu path cut the integrator's share.
     - CI run of commit fcec11e: precise_error_mismatch at most 1.00 / 1.48 / 0.90 degC at tt / slow_cold
       / fast_hot (0 of 90 samples outside 2 degC; 2.16 at slow_cold sample 2 before), nominal 0.39 /
       1.11 / 0.38 degC.
