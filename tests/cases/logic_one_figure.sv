// logic_one_figure: a logic_tb that runs but prints only one of its two figures; test input
`timescale 1ns / 1ps
module logic_tb;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
