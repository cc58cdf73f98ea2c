// ctrl_log: bench wrapper of tupix_ctrl for the transistor benches (d_cosim, Icarus); bench only.
// Same ports as tupix_ctrl. It writes ctrl_log.txt in the run folder: at each done, the code and
// the count of each half (first half: half = 0; second half: half = 1); and ctrl_progress.txt, a line
// at each conversion cycle counted since the start, which the bench polls for its progress line.
`timescale 1ns / 1ps

module ctrl_log (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        range,
    input  logic        bse,
    output logic        int_rst,
    output logic        half,
    output logic        mir,
    output logic        done,
    output logic [11:0] code
);
    tupix_ctrl u_ctrl (.*);

    integer fd, fp;
    integer n_h0, n_h1, cyc_h0, cyc_h1, cyc_all;
    initial begin
        fd = $fopen("ctrl_log.txt", "w");
        fp = $fopen("ctrl_progress.txt", "w");
        n_h0 = 0; n_h1 = 0; cyc_h0 = 0; cyc_h1 = 0; cyc_all = 0;
    end

    // the controller counts bse at the end (clk rising) of each CONVERT cycle (state 2)
    always @(posedge clk) begin
        if (rst_n && u_ctrl.state == 3'd2) begin
            if (u_ctrl.half) begin n_h1 = n_h1 + bse; cyc_h1 = cyc_h1 + 1; end
            else             begin n_h0 = n_h0 + bse; cyc_h0 = cyc_h0 + 1; end
            cyc_all = cyc_all + 1;
            $fwrite(fp, "cycle %0d t_ps %0t\n", cyc_all, $time);
            $fflush(fp);
        end
    end

    always @(posedge done) begin
        $fwrite(fd, "done t_ps=%0t code=%0d n1_first=%0d n1_second=%0d cycles_first=%0d cycles_second=%0d\n",
                $time, code, n_h0, n_h1, cyc_h0, cyc_h1);
        $fflush(fd);
        n_h0 = 0; n_h1 = 0; cyc_h0 = 0; cyc_h1 = 0;
    end
endmodule
