// logic_syntax_error: a logic_tb that Icarus cannot compile (a missing semicolon); test input
`timescale 1ns / 1ps
module logic_tb;
    initial begin
        $display("failures = 0")
        $display("reset_unknowns = 0");
    end
endmodule
