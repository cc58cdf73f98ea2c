// model_conv: conversions of the real-number model by the real controller, one a line of a parameter table (hand-written)
`timescale 1ns / 1ps

// The table (plusarg +table=FILE, written by tupix/model.py) holds one conversion a line: its number,
// the range (1 precise, 0 fast) and the model's inputs in tupix_model's port order, vbe_h0 .. v_m.
// Each conversion starts from IDLE, as the controller's reader starts one (start held four cycles);
// its code is printed as "conv <number> <code>" (-1 when done did not come), and the last line is
// "model_conv: end".
module model_conv;
    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, rng = 1'b0;
    logic        int_rst, half, mir, done, bse;
    logic [11:0] code;
    real         vbe0, vbe1, dv0, dv1, g0, alpha0, g1, alpha1, q00, q10, q01, q11, lam0, lam1;
    real         vth, vos, vrst, vm, vint;

    always #500 clk = ~clk;

    tupix_ctrl dut (.clk(clk), .rst_n(rst_n), .start(start), .range(rng), .bse(bse),
                    .int_rst(int_rst), .half(half), .mir(mir), .done(done), .code(code));

    tupix_model mdl (.clk(clk), .int_rst(int_rst), .half(half), .mir(mir),
                     .vbe_h0(vbe0), .vbe_h1(vbe1), .dvbe_h0(dv0), .dvbe_h1(dv1),
                     .cu_cint_h0(g0), .alpha_eff_h0(alpha0), .cu_cint_h1(g1), .alpha_eff_h1(alpha1),
                     .q0_h0(q00), .q1_h0(q10), .q0_h1(q01), .q1_h1(q11),
                     .lambda0(lam0), .lambda1(lam1), .v_th(vth), .v_os(vos), .v_rst(vrst), .v_m(vm),
                     .bse(bse), .v(vint));

    task automatic convert(input bit precise, output int c);
        int k;
        rng = precise;
        @(posedge clk); #300 start = 1'b1;
        repeat (4) @(posedge clk);
        #300 start = 1'b0;
        for (k = 0; k < 2100 && done !== 1'b1; k++) @(posedge clk);
        c = (done === 1'b1) ? int'(code) : -1;
    endtask

    initial begin
        string path;
        int    fd, n, id, precise, c;
        if (!$value$plusargs("table=%s", path)) begin
            $display("model_conv: no +table=FILE");
            $finish;
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("model_conv: cannot open %s", path);
            $finish;
        end
        #10 rst_n = 1'b1;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f\n", id, precise,
                        vbe0, vbe1, dv0, dv1, g0, alpha0, g1, alpha1, q00, q10, q01, q11, lam0, lam1,
                        vth, vos, vrst, vm);
            if (n == -1) break;                 // the end of the file
            if (n != 20) begin
                $display("model_conv: unparsed line after conversion %0d (%0d fields)", id, n);
                $finish;
            end
            convert(precise != 0, c);
            $display("conv %0d %0d", id, c);
        end
        $display("model_conv: end");
        $finish;
    end
endmodule
