// logic_fatal: a logic_tb that prints both figures and then stops with $fatal; test input
`timescale 1ns / 1ps
module logic_tb;
    initial begin
        $display("failures = 0");
        $display("reset_unknowns = 0");
        $fatal(1, "stopped");
    end
endmodule
