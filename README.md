# Tupix: die-temperature sensor IP on IHP SG13G2

Tupix turns die temperature into a code for the dark-current and black-level compensation of a CMOS
image sensor. An npn13G2 front end (QA, QB: four units each, fed I and 8I by a 1:8 PMOS mirror) gives
VBE and dVBE; a first-order incremental charge-balancing converter integrates -VBE and +alpha*dVBE
(alpha = 10) into a count N1, and the readout formula turns mu = N1/N into degrees:

    T = A*mu - B + C*(mu - mu0)^2     (A, B, C, mu0 fitted at typical: model/readout.inc)

Both ranges are one chopped conversion: two halves of N/2 cycles (N = 256 fast, 2048 precise); in the
second half the HBT currents swap, the Cu path's sampling order reverses and the comparator's sense
inverts, and between the halves one mirror cycle carries the integrator's state across, mirrored about
VREF1 (VINT -> 2*VREF1 - VINT), so that the halves add up to one conversion with a one-count band whatever
the OTA's offset makes of each half. The readout centres the band: mu = (N1 + 1/2)/N. The precise range
has one offset trim at 27 degC. Supply 1.08-1.32 V (sg13_lv devices), 1 MHz clock.

```
              VBP                      VBEA/VBEB               SUM        VINT
 tupix_bias ------> tupix_core (1:8 mirror, QA/QB) ---> tupix_sc (Cu, 10 Cu, Cint = 8 Cu, <--> tupix_ota
   | VREF1, VBN, VBPC, VBNC                 ^ SWAP       Cm = Cr = 16 Cu)  ^ phases        | VINT
   +---------------------------------------------------------------> tupix_cmp <---------+
                                            |                        ^ CK   | BS
 CLK -----------------------------------> tupix_clk (phases, gating, BSE = BS xor HALF) ----> BSE, CKC
                                            ^ INT_RST HALF MIR                                |
                                     tupix_ctrl (rtl/tupix_ctrl.sv, clocked by CKC, counts BSE) <--+
```

## Results

Tags: **schematic** (transistors with estimated wire loads), **model** (the real-number model; not
built yet), **extracted** (drawn core, `signoff run signoff/core.toml`). "signoff sim" runs were made with
`signoff sim signoff/tupix.toml BENCH --corner C`; the CI run is `signoff run signoff/tupix.toml`.

| figure | value | limit | corner | tag | run |
|---|---|---|---|---|---|
| fast_error (conv_fast.err_c) | tt: 1.52 (27), 0.47 (125) degC; slow_cold: 1.04 (-40), 1.19 (27), 2.35 (125); fast_hot: 1.52 (27), 3.29 (125); -40 degC at tt and fast_hot: no value (ngspice stops, pending) | <= 6 degC | all | schematic | CI run of commit 5acbf59 (.ci/run, SIGNOFF OPEN, 2853 s) |
| supply_shift (fe_supply.shift_c) | 0.075 degC | <= 0.5 degC | tt | schematic | signoff sim fe_supply |
| supply_shift (fe_supply.shift_c) | 0.058 to 0.187 degC (worst slow_cold) | <= 0.5 degC | tt, slow_cold, fast_hot | extracted | signoff run signoff/core.toml |
| drawn core (tupix_core) | 3327 um2, 70.5 fF of wiring; 0 DRC errors, LVS match (21 devices) | | | extracted | signoff run signoff/core.toml |
| ota_gain (ota_ac.gain_db) | 77.6 dB | >= 60 dB | tt | schematic | signoff sim ota_ac |
| ota_phase_margin (ota_ac.pm_deg) | 63.6 deg (loops: 74.7 / 63.6 / 75.5) | >= 55 deg | tt | schematic | signoff sim ota_ac |
| ota_gain (ota_ac.gain_db) | 74.4 dB (slow_cold 76.8, fast_hot 71.6) | >= 60 dB | tt | schematic | signoff sim ota_ac |
| ota_phase_margin (ota_ac.pm_deg) | 70.8 deg (loops: 78.2 / 70.8 / 86.2); slow_cold 68.1, fast_hot 66.9 | >= 55 deg | tt | schematic | signoff sim ota_ac |
| bias_settle (bias_start.settle_us) | 0 us (starts during the ramp) | <= 20 us | tt | schematic | signoff sim bias_start |
| bias_dip (bias_dip.settle_us) | 0 us (slow_cold 0.92, fast_hot 0) | <= 20 us | tt | schematic | signoff sim bias_dip |
| fast_fe_mismatch (front end, 30 samples) | 1.55 degC (14.3 without XCH) | <= 6 degC | tt | schematic | signoff sim fe_mismatch --samples 30 |
| clk_gap / clk_early | 7.04 ns / 1.42 ns | 5-30 ns / >= 1 ns | tt | schematic | signoff sim clk_gap |
| int_step alpha_eff (half 0 / 1) | 10.007 / 9.995 | (model input) | tt | schematic | python -m tupix.intstep --corner tt |
| int_step q0, q1 (half 0 / 1) | -0.026, -0.024 / +0.070, -0.078 mV at VINT | (model input) | tt | schematic | python -m tupix.intstep --corner tt |
| int_step ref_residual_uv | 0.006 uV | <= 20 uV (budget) | tt | schematic | python -m tupix.intstep --corner tt |
| int_step reset_err_mv | 1.68 mV | (model input) | tt | schematic | python -m tupix.intstep --corner tt |
| front-end process line after trim | 0.90 degC at 125 degC | plan: 1.08 degC | ss/wcs, 1.08 V | schematic | python -m tupix.frontend --corner ss --vdd 1.08 |
| precise_tt, power | not run yet | <= 2 degC, <= 100 uW | tt | schematic | signoff/pending |
| precise_error rows, model_agreement | not built yet | <= 2 degC, <= 2 counts | all | model | signoff/pending |

The fast_error and int_step figures above were made before the OTA was resized for its headroom at
fast_hot (doc/failures.rst) and have not been run again since; the block benches at the crossings
are in doc/crossings.rst.

The CI run of commit 5acbf59 on a clean clone ended SIGNOFF OPEN in 2853 s (47.6 min) of wall time.
Every row of the specification is judged by the CI run at every corner; what is not met or not built
stands in `signoff/pending`, which CI prints.

## Set-up (two commands)

    make convert RANGE=fast TEMP=27     # one whole fast conversion on transistors at typical (about 30 min)
    make test                           # pytest, then signoff run on every configuration in signoff/

`make test` needs the tool `signoff` (the project's sign-off, on PATH). Only its last line
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
The kit (ihp-sg13g2 under $PDK_ROOT), ngspice 45 with d_cosim, Icarus Verilog and python3 are used as
installed on the machine; Python packages go into `.venv` in the clone (`make setup`).

## Other targets

    make size CORNER=tt                       # operating points: VDS - VDSAT margin and gm/ID per device
    make bench CORNER=ss VDD=1.08 TEMP=-40    # the block benches at one point
    make convert RANGE=precise TEMP=125       # a precise conversion (about 4 hours of CPU)
    make readout                              # refit model/readout.inc at typical (generated file)
    make core                                 # drawn core: GDS, the kit's DRC, LVS, extraction (about 40 s)
    make core-plot                            # doc/plots/core_layout.png from the built GDS

`.ci/run` is the CI entry: it sets up the venv, runs `make core` and then `make test`.

## Layout of the tree

    spice/    one block a file; tupix_afe.spice wires them      rtl/      tupix_ctrl.sv
    benches/  ngspice decks and the d_cosim wrapper              tupix/    measurement code (Python)
    model/    readout.inc (generated by make readout)           signoff/  configuration, locked limits, pending
    doc/      design_review.rst, failures.rst, plots/           tests/    pytest, cases/, faults/
    layout/   core.py (gdstk), pcells.py and plot.py (KLayout)
