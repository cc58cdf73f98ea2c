// logic_tb: self-checking bench of tupix_ctrl around the real-number model, and its reset test (hand-written)
`timescale 1ns / 1ps

// Prints `reset_unknowns = N` (outputs of tupix_ctrl that are x or z after rst_n is applied from the
// all-x start) and `failures = N` (failed checks). A failed check prints a FAIL line (the first 40).
// Checks:
//  - conversions with the model in the loop, both ranges, at -40, 27 and 125 degC with the plan's
//    front-end values, and one with offsets, leakage and a mirror-level error: the code equals the one
//    that the bench computes from the model's equations in a loop of its own, and equals the bench's
//    own count of the bits that it saw the controller take; with ideal values the count lies within one
//    count of N*mu, mu = alpha*dVBE / (VBE + alpha*dVBE);
//  - known bit patterns forced on bse: code = N1 in the precise range, 8*N1 in the fast range;
//  - every conversion: int_rst high at least two cycles before it, N/2 cycles with half = 0, one mirror
//    cycle (mir = 1, half = 1), N/2 cycles with half = 1, in that order; done high for one cycle, with
//    int_rst, at the end; code held after done; back to back with start held high, three int_rst
//    cycles between conversions (done and two of RESET);
//  - range and start changed in the middle of a conversion act only at the next RESET;
//  - rst_n low aborts at once (in the mirror cycle and in the second half): outputs at their reset
//    values within 1 ns, with no clock edge, and the next conversion is whole.
// The cycle is 1 us (1 MHz). The bench samples the controller's outputs and bse at the rising clock
// edge, as the controller does, and changes its own inputs 300 ns after a rising edge.
module logic_tb;
    import tupix_model_pkg::*;

    localparam int N_FAST    = 256;
    localparam int N_PRECISE = 2048;
    localparam int SLACK     = 40;      // cycles allowed beyond a conversion's own before a time-out
    localparam int MAX_PRINTED = 40;    // FAIL lines printed

    // controller ports; every input starts unknown (the reset test)
    logic        clk, rst_n, start, rng, bse_in;
    logic        int_rst, half, mir, done;
    logic [11:0] code;

    // model inputs and output
    real  vbe0, vbe1, dv0, dv1, alpha, g, q00, q10, q01, q11, lam, vth, vos, vm;
    logic bse_model;
    real  vint;

    // the bit fed to the controller: the model's, or a forced pattern
    logic forced, force_bit;
    int   pattern;                      // 0 LFSR, 1 all ones, 2 all zeros, 3 first half ones, 4 second half ones
    assign bse_in = forced ? force_bit : bse_model;

    tupix_ctrl dut (.clk(clk), .rst_n(rst_n), .start(start), .range(rng), .bse(bse_in),
                    .int_rst(int_rst), .half(half), .mir(mir), .done(done), .code(code));

    tupix_model mdl (.clk(clk), .int_rst(int_rst), .half(half), .mir(mir),
                     .vbe_h0(vbe0), .vbe_h1(vbe1), .dvbe_h0(dv0), .dvbe_h1(dv1),
                     .cu_cint_h0(g), .alpha_eff_h0(alpha), .cu_cint_h1(g), .alpha_eff_h1(alpha),
                     .q0_h0(q00), .q1_h0(q10), .q0_h1(q01), .q1_h1(q11),
                     .lambda0(lam), .lambda1(lam), .v_th(vth), .v_os(vos), .v_rst(vth), .v_m(vm),
                     .bse(bse_model), .v(vint));

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= MAX_PRINTED)
                $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
            else if (failures == MAX_PRINTED + 1)
                $display("FAIL lines after the first %0d are not printed (they are counted)", MAX_PRINTED);
        end
    endtask

    // ---- clock: held unknown for the reset test, then 1 MHz ----
    logic clk_on = 1'b0;
    initial begin
        clk = 1'bx;
        wait (clk_on);
        clk = 1'b0;
        forever #500 clk = ~clk;
    end

    // ---- monitor: the kind of each cycle, sampled at its closing rising edge ----
    // phase: 0 outside a conversion, 1 first half, 2 mirror cycle seen, 3 second half
    int   phase = 0;
    int   n_h0, n_mir, n_h1, n1_seen, rst_run, conv_rst_run;
    int   n_done = 0;                   // conversions ended (done seen)
    logic done_prev = 1'b0;
    // the last conversion's record, taken when done is seen
    int   r_h0, r_mir, r_h1, r_n1_seen, r_rst_run;
    logic [11:0] r_code;

    task automatic monitor_clear();
        phase = 0; n_h0 = 0; n_mir = 0; n_h1 = 0; n1_seen = 0; rst_run = 0; conv_rst_run = 0;
        done_prev = 1'b0;
    endtask

    logic monitor_on = 1'b0;
    always @(negedge rst_n) monitor_clear();

    always @(posedge clk) if (monitor_on && rst_n === 1'b1) begin
        check((^{int_rst, half, mir, done, code}) !== 1'bx, "an output of the controller is unknown");
        if (done) begin
            check(int_rst, "done high without int_rst");
            check(!done_prev, "done high for more than one cycle");
            if (!done_prev) begin
                check(phase == 3, $sformatf("done at phase %0d, not after the second half", phase));
                r_h0 = n_h0; r_mir = n_mir; r_h1 = n_h1; r_n1_seen = n1_seen;
                r_rst_run = conv_rst_run; r_code = code;
                n_done++;
            end
            phase = 0; n_h0 = 0; n_mir = 0; n_h1 = 0; n1_seen = 0;
        end
        done_prev = done;
        if (int_rst) begin
            check(phase == 0 || done, "int_rst high inside a conversion");
            check(!mir, "mir high with int_rst");
            check(!half, "half high with int_rst");
            if (phase != 0 && !done) phase = 0;
            rst_run++;
        end else if (mir) begin
            check(half, "mir high without half");
            check(phase == 1, $sformatf("mirror cycle at phase %0d, not after the first half", phase));
            phase = 2;
            n_mir++;
        end else if (!half) begin
            if (phase == 0) begin
                conv_rst_run = rst_run;
                phase = 1;
            end
            check(phase == 1, "half low after the mirror cycle");
            n_h0++;
            n1_seen += bse_in;
        end else begin
            check(phase == 2 || phase == 3,
                  $sformatf("half high at phase %0d, without a mirror cycle before it", phase));
            phase = 3;
            n_h1++;
            n1_seen += bse_in;
        end
        if (!int_rst) rst_run = 0;
    end

    // ---- forced patterns: the bit of conversion cycle c (c = 0 .. N-1) ----
    // pattern 0: a 16-bit maximal LFSR (x^16 + x^14 + x^13 + x^11 + 1) from a fixed seed, one step a cycle
    logic lfsr_bits[N_PRECISE];
    initial begin
        logic [15:0] r;
        r = 16'hACE1;
        for (int c = 0; c < N_PRECISE; c++) begin
            lfsr_bits[c] = r[0];
            r = {r[14:0], r[15] ^ r[13] ^ r[12] ^ r[10]};
        end
    end

    function automatic logic pattern_bit(input int pat, input int c, input int n);
        case (pat)
            1: return 1'b1;
            2: return 1'b0;
            3: return c < n / 2;
            4: return c >= n / 2;
            default: return c < N_PRECISE ? lfsr_bits[c] : 1'b0;
        endcase
    endfunction

    function automatic int pattern_ones(input int pat, input int n);
        int s = 0;
        for (int c = 0; c < n; c++) s += pattern_bit(pat, c, n);
        return s;
    endfunction

    int n_conv;                         // N of the conversion under way, for the pattern
    always @(negedge clk) if (forced === 1'b1) force_bit <= pattern_bit(pattern, n_h0 + n_h1, n_conv);

    // ---- the model's equations, evaluated by the bench in a loop of its own ----
    function automatic int bench_n1(input int n);
        real x, sg;
        logic b;
        int n1 = 0;
        x = vth;                                    // the reset level
        for (int h = 0; h < 2; h++) begin
            if (h == 1) x = 2.0 * vm - x;           // the mirror cycle
            sg = (h == 0) ? 1.0 : -1.0;
            for (int k = 0; k < n / 2; k++) begin
                b = (x < vth + vos) ^ h[0];
                n1 += b;
                x = vth + (1.0 - lam) * (x - vth)
                    + sg * (b ? g * (h ? vbe1 : vbe0) : -alpha * g * (h ? dv1 : dv0))
                    + (h ? (b ? q11 : q01) : (b ? q10 : q00));
            end
        end
        return n1;
    endfunction

    task automatic model_at(input real t);
        vbe0 = vbe_plan(t); vbe1 = vbe0;
        dv0 = dvbe_plan(t); dv1 = dv0;
        alpha = ALPHA; g = CU_CINT;
        q00 = 0.0; q10 = 0.0; q01 = 0.0; q11 = 0.0;
        lam = 0.0; vth = VREF1; vos = 0.0; vm = VREF1;
    endtask

    // ---- sequencing helpers ----
    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #300;
    endtask

    // wait for the next done (time-out after limit cycles); 1 if seen
    task automatic wait_done(input int limit, input string name, output bit seen);
        int d0 = n_done;
        seen = 0;
        for (int k = 0; k < limit && !seen; k++) begin
            @(posedge clk);
            #300;
            if (n_done != d0) seen = 1;
        end
        check(seen, {name, ": no done within the conversion's cycles"});
    endtask

    // after a time-out, an abort brings the controller back to IDLE for the next check
    task automatic recover();
        start = 1'b0;
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(3);
    endtask

    // the record of the last conversion against its range and expected count
    task automatic check_record(input string name, input bit precise, input int exp_n1);
        int n = precise ? N_PRECISE : N_FAST;
        int scale = precise ? 1 : 8;
        check(r_h0 == n / 2, $sformatf("%s: %0d first-half cycles, not %0d", name, r_h0, n / 2));
        check(r_mir == 1, $sformatf("%s: %0d mirror cycles, not 1", name, r_mir));
        check(r_h1 == n / 2, $sformatf("%s: %0d second-half cycles, not %0d", name, r_h1, n / 2));
        check(r_rst_run >= 2, $sformatf("%s: int_rst high %0d cycles before it, under 2", name, r_rst_run));
        check(r_code == 12'(r_n1_seen * scale),
              $sformatf("%s: code %0d, but %0d ones were taken (x%0d)", name, r_code, r_n1_seen, scale));
        check(r_code == 12'(exp_n1 * scale),
              $sformatf("%s: code %0d, expected %0d (N1 = %0d, x%0d)", name, r_code, exp_n1 * scale,
                        exp_n1, scale));
        $display("logic_tb: %s: code %0d, expected %0d; cycles %0d + %0d + %0d", name, r_code,
                 exp_n1 * scale, r_h0, r_mir, r_h1);
    endtask

    // one conversion from IDLE: start high for 4 cycles, then low; done; code held; back to IDLE
    task automatic convert_once(input string name, input bit precise, input int exp_n1);
        bit seen;
        logic [11:0] c;
        rng = precise;
        n_conv = precise ? N_PRECISE : N_FAST;
        start = 1'b1;
        cycles(4);
        start = 1'b0;
        wait_done(n_conv + SLACK, name, seen);
        if (!seen) begin
            recover();
            return;
        end
        check_record(name, precise, exp_n1);
        c = code;
        cycles(6);
        check(code == c, $sformatf("%s: code changed after done (%0d, then %0d)", name, c, code));
        check(int_rst && !half && !mir && !done && phase == 0,
              $sformatf("%s: not idle after done with start low", name));
    endtask

    // model in the loop: the bench's own count, and for ideal values the bound against N*mu
    task automatic convert_model(input string name, input bit precise, input bit ideal);
        int n = precise ? N_PRECISE : N_FAST;
        int e;
        real mu;
        forced = 1'b0;
        e = bench_n1(n);
        convert_once(name, precise, e);
        if (ideal) begin
            mu = alpha * dv0 / (vbe0 + alpha * dv0);
            check(e - n * mu < 1.0 && e - n * mu > -1.0,
                  $sformatf("%s: N1 = %0d is not within one count of N*mu = %.3f", name, e, n * mu));
        end
    endtask

    task automatic convert_forced(input string name, input bit precise, input int pat);
        int n = precise ? N_PRECISE : N_FAST;
        forced = 1'b1;
        pattern = pat;
        n_conv = n;
        convert_once(name, precise, pattern_ones(pat, n));
        forced = 1'b0;
    endtask

    // outputs at their reset values
    function automatic bit at_reset_values();
        return int_rst === 1'b1 && half === 1'b0 && mir === 1'b0 && done === 1'b0 && code === 12'd0;
    endfunction

    // ---- the reset test and the checks ----
    // an output is unknown if any bit is x or z (the reduction xor is then x; Icarus 13's $isunknown of
    // a concatenation keeps its first value, doc/failures.rst)
    int unknown_mask = 0;
    task automatic note_unknowns();
        if ((^int_rst) === 1'bx) unknown_mask |= 1;
        if ((^half) === 1'bx)    unknown_mask |= 2;
        if ((^mir) === 1'bx)     unknown_mask |= 4;
        if ((^done) === 1'bx)    unknown_mask |= 8;
        if ((^code) === 1'bx)    unknown_mask |= 16;
    endtask

    real temps[3] = '{-40.0, 27.0, 125.0};

    initial begin
        bit seen;
        int e1, e2;
        string nm;

        // reset test: every input unknown, the clock stopped at x; rst_n applied
        model_at(27.0);
        #10 rst_n = 1'b0;
        #10 note_unknowns();
        // the clock runs, the other inputs still unknown, rst_n still low
        clk_on = 1'b1;
        #3300 note_unknowns();
        // rst_n released between clock edges with the inputs defined, start low
        start = 1'b0; rng = 1'b0; forced = 1'b0; force_bit = 1'b0; pattern = 0; n_conv = N_FAST;
        #100 rst_n = 1'b1;
        cycles(3);
        note_unknowns();
        $display("reset_unknowns = %0d", $countones(unknown_mask));
        $display("logic_tb: unknown after reset (int_rst half mir done code): %b%b%b%b%b",
                 unknown_mask[0], unknown_mask[1], unknown_mask[2], unknown_mask[3], unknown_mask[4]);

        monitor_clear();
        monitor_on = 1'b1;
        cycles(2);
        check(at_reset_values(), "outputs not at their reset values in IDLE");

        // model in the loop, both ranges, three temperatures, ideal values
        foreach (temps[i]) begin
            model_at(temps[i]);
            convert_model($sformatf("model fast %0.0f degC", temps[i]), 1'b0, 1'b1);
            convert_model($sformatf("model precise %0.0f degC", temps[i]), 1'b1, 1'b1);
        end

        // offsets of both halves, leakage, comparator offset and mirror-level error (27 degC)
        model_at(27.0);
        vbe1 = vbe0 + 0.4e-3; dv1 = dv0 * 0.998;
        q00 = 0.9e-3; q10 = 1.3e-3; q01 = 0.7e-3; q11 = 1.1e-3;
        lam = 2.0e-4; vos = 2.0e-3; vm = VREF1 + 4.0e-3;
        convert_model("model fast 27 degC, offsets", 1'b0, 1'b0);
        convert_model("model precise 27 degC, offsets", 1'b1, 1'b0);
        model_at(27.0);

        // known patterns forced on bse
        for (int p = 0; p < 5; p++) begin
            convert_forced($sformatf("pattern %0d fast", p), 1'b0, p);
            convert_forced($sformatf("pattern %0d precise", p), 1'b1, p);
        end

        // back to back with start held high; range changed in the middle of each conversion acts
        // only at the next RESET; start dropped in the middle of the last one ends the run at DONE
        model_at(125.0);
        e1 = bench_n1(N_FAST);
        e2 = bench_n1(N_PRECISE);
        rng = 1'b0;
        start = 1'b1;
        cycles(70);                      // into the first (fast) conversion's first half
        check(!int_rst && !half, "back to back: the fast conversion is not in its first half");
        rng = 1'b1;
        wait_done(N_FAST + SLACK, "range to precise mid-conversion", seen);
        if (seen) begin
            check_record("range to precise mid-conversion (still fast)", 1'b0, e1);
            cycles(200);                 // into the next conversion, precise since its RESET
            rng = 1'b0;
            cycles(1200);                // into its second half
            check(!int_rst && half && !mir, "back to back: the precise conversion is not in its second half");
            start = 1'b0;                // start dropped mid-conversion
            cycles(100);
            start = 1'b1;                // and a short start pulse, still mid-conversion
            cycles(3);
            start = 1'b0;
            wait_done(N_PRECISE + SLACK, "range to fast mid-conversion", seen);
            if (seen) begin
                check_record("range to fast mid-conversion (still precise)", 1'b1, e2);
                check(r_rst_run == 3, $sformatf("back to back: %0d int_rst cycles between conversions, not 3",
                                                r_rst_run));
                e1 = n_done;
                cycles(N_FAST + SLACK);  // start low at DONE: idle, no further conversion
                check(n_done == e1 && int_rst && !half && !mir && !done,
                      "start dropped mid-conversion: not idle after DONE");
                check(phase == 0, "start dropped mid-conversion: a conversion began after DONE");
            end else recover();
        end else recover();
        start = 1'b0;

        // rst_n aborts at once: in the mirror cycle, and in the second half
        for (int a = 0; a < 2; a++) begin
            nm = a == 0 ? "abort in the mirror cycle" : "abort in the second half";
            rng = 1'b1;
            start = 1'b1;
            cycles(4);
            start = 1'b0;
            if (a == 0) begin
                // the mirror cycle: the 2 sync + 2 RESET cycles, then 1024 first-half cycles
                for (int k = 0; k < N_PRECISE && !(mir === 1'b1); k++) cycles(1);
                check(mir === 1'b1, {nm, ": no mirror cycle found"});
            end else begin
                cycles(N_PRECISE / 2 + 300);
                check(half === 1'b1 && mir === 1'b0, {nm, ": not in the second half"});
            end
            check(code !== 12'd0, {nm, ": code already 0 before the abort (nothing to see)"});
            rst_n = 1'b0;
            #1 check(at_reset_values(), {nm, ": outputs not at their reset values 1 ns after rst_n"});
            cycles(5);
            check(at_reset_values(), {nm, ": outputs left their reset values while rst_n is low"});
            rst_n = 1'b1;
            cycles(3);
            check(int_rst && phase == 0, {nm, ": the controller left IDLE after the abort"});
            // the next conversion is whole
            model_at(-40.0);
            convert_model({nm, ", then a fast conversion"}, 1'b0, 1'b1);
            model_at(27.0);
        end

        $display("logic_tb: %0d checks, %0d conversions", checks, n_done);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
