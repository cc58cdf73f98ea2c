// model_ideal: the model as an ideal converter, the halves' mu difference swept over one count (hand-written)
`timescale 1ns / 1ps

// The quantization band of one conversion through the mirrored half boundary (design review F1): the
// model with ideal values (alpha = 10, Cu/Cint = 1/8, no leakage, no comparator offset, mirror level
// at the threshold) and the plan's VBE and dVBE, converted by the real tupix_ctrl, both ranges, at
// -40, 27 and 125 degC. At each temperature two sweeps, crossed:
//   - the input: the temperature over one count of N*mu (one count is about
//     A/N = 695/N K) in 21 steps, so the count's fractional part goes round once;
//   - the halves' mu difference: an offset step q in every cycle of both halves, which keeps its sign
//     while the signal turns with the half (as an OTA offset does), so mu2 - mu1 = 2q / (Cu/Cint *
//     (VBE + alpha*dVBE)); q is set so that (N/2)*(mu2 - mu1) = 0, 0.1, .. 1.0 (11 steps).
// Error of a conversion, in counts: e = N1 - 1/2 - (N - 1)*mu, mu = alpha*dVBE / (VBE + alpha*dVBE)
// (the readout's mu = (N1 - 1/2)/(N - 1), tupix/conv.py, against the true one). Printed for each range and temperature:
// the band max(e) - min(e), its edges, and the same band that the bench's own loop of the model's
// equations gives with a reset to the threshold between the halves in place of the mirror (the case
// that F1 shows failing), as a check that the sweep sees a two-count band where there is one.
// Last line: band_counts = the widest band of the model with the controller, over both ranges and
// the three temperatures.
module model_ideal;
    import tupix_model_pkg::*;

    localparam int N_IN = 21;           // points of the input sweep
    localparam int N_Q  = 11;           // points of the halves' difference sweep

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, rng = 1'b0;
    logic        int_rst, half, mir, done, bse;
    logic [11:0] code;
    real         vbe, dv, q, vint;
    real         zero = 0.0, alpha = ALPHA, g = CU_CINT, vth = VREF1;

    always #500 clk = ~clk;

    tupix_ctrl dut (.clk(clk), .rst_n(rst_n), .start(start), .range(rng), .bse(bse),
                    .int_rst(int_rst), .half(half), .mir(mir), .done(done), .code(code));

    tupix_model mdl (.clk(clk), .int_rst(int_rst), .half(half), .mir(mir),
                     .vbe_h0(vbe), .vbe_h1(vbe), .dvbe_h0(dv), .dvbe_h1(dv),
                     .cu_cint_h0(g), .alpha_eff_h0(alpha), .cu_cint_h1(g), .alpha_eff_h1(alpha),
                     .q0_h0(q), .q1_h0(q), .q0_h1(q), .q1_h1(q),
                     .lambda0(zero), .lambda1(zero), .v_th(vth), .v_os(zero), .v_rst(vth), .v_m(vth),
                     .bse(bse), .v(vint));

    // the bench's own loop with a reset to the threshold between the halves (no mirror)
    function automatic int n1_reset_between(input int n);
        real x;
        logic b;
        int n1 = 0;
        for (int h = 0; h < 2; h++) begin
            x = vth;
            for (int k = 0; k < n / 2; k++) begin
                b = (x < vth) ^ h[0];
                n1 += b;
                x = x + (h ? -1.0 : 1.0) * (b ? g * vbe : -alpha * g * dv) + q;
            end
        end
        return n1;
    endfunction

    // one conversion from IDLE; returns N1 (code / 8 in the fast range), or -1 with no done
    task automatic convert(input bit precise, output int n1);
        int k;
        rng = precise;
        @(posedge clk); #300 start = 1'b1;
        repeat (4) @(posedge clk);
        #300 start = 1'b0;
        // done, sampled at a rising edge as the controller's reader samples it, is high for one cycle
        for (k = 0; k < 2100 && done !== 1'b1; k++) @(posedge clk);
        n1 = (done === 1'b1) ? (precise ? int'(code) : int'(code) / 8) : -1;
    endtask

    real temps[3] = '{-40.0, 27.0, 125.0};

    initial begin
        int n, n1, n1r, fails;
        real t, mu, e, er, lo, hi, lor, hir, widest, count_k;
        string rname;
        fails = 0;
        widest = 0.0;
        #10 rst_n = 1'b1;
        for (int r = 0; r < 2; r++) begin
            n = r ? 2048 : 256;
            rname = r ? "precise" : "fast";
            count_k = 695.0 / n;
            foreach (temps[i]) begin
                lo = 1e9; hi = -1e9; lor = 1e9; hir = -1e9;
                for (int j = 0; j < N_IN; j++) begin
                    t = temps[i] + count_k * j / (N_IN - 1);
                    vbe = vbe_plan(t);
                    dv = dvbe_plan(t);
                    mu = alpha * dv / (vbe + alpha * dv);
                    for (int m = 0; m < N_Q; m++) begin
                        q = (1.0 * m / (N_Q - 1)) * g * (vbe + alpha * dv) / n;
                        convert(r == 1, n1);
                        if (n1 < 0) fails++;
                        e = n1 - 0.5 - (n - 1) * mu;
                        if (e < lo) lo = e;
                        if (e > hi) hi = e;
                        n1r = n1_reset_between(n);
                        er = n1r - 0.5 - (n - 1) * mu;
                        if (er < lor) lor = er;
                        if (er > hir) hir = er;
                    end
                end
                if (hi - lo > widest) widest = hi - lo;
                $display("ideal converter, %s range, %0.0f degC: band %.3f counts (%.3f .. %.3f); with a reset between the halves %.3f counts (%.3f .. %.3f)",
                         rname, temps[i], hi - lo, lo, hi, hir - lor, lor, hir);
            end
        end
        if (fails) $display("model_ideal: %0d conversions ended without done", fails);
        else       $display("band_counts = %.3f", widest);
        $finish;
    end
endmodule
