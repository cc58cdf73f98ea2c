// tupix_ctrl: conversion control and counting of the Tupix temperature sensor (hand-written).
//
// One conversion: RESET (int_rst = 1 for two cycles), CONVERT (count the bit used, bse, over N
// cycles), DONE (code valid, done high one cycle). Fast range (range = 0): N = 256 in one piece,
// with xch = 1 for its last 128 cycles: the HBT currents swap and the front end's two nodes are
// sampled the other way round, without a reset and without changing the signal's sign, so the
// mismatch of the two HBT groups cancels to first order (xch is a port added to the plan's list
// for that reason).
// Precise range (range = 1): 1024 cycles with half = 0, a second RESET of two cycles with half = 1,
// then 1024 more cycles with half = 1. code = N1 * (precise ? 1 : 8), so mu = code / 2048 in both.
//
// Clocking: every flop takes the FALLING clk edge, the middle of a cycle. The comparator decides
// just after the rising edge (start of phi1) and the clock block forms bse from it, so bse has been
// stable for about 450 ns when it is sampled here. At the falling edge of cycle k the registers
// take their values for cycle k+1: state, int_rst and half. The analog clock block passes int_rst
// and half through rising-edge flip-flops of its own, so they act from the next rising edge, in
// the non-overlap gap before phi1, and a cycle is a RESET or CONVERT cycle on both sides alike.
// bse is counted at the falling edge of each CONVERT cycle.
//
// start passes a two-flop synchroniser; range is latched when a RESET begins; range and start
// changes act only at the next RESET. rst_n (asynchronous, active low) aborts at once to IDLE.
`timescale 1ns / 1ps

module tupix_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        range,
    input  logic        bse,
    output logic        int_rst,
    output logic        half,
    output logic        xch,
    output logic        done,
    output logic [11:0] code
);
    localparam int N_FAST = 256;
    localparam int N_HALF = 1024;
    localparam int N_XCH  = N_FAST / 2;     // fast range: cycles with xch = 0

    typedef enum logic [1:0] {IDLE = 2'd0, RESET = 2'd1, CONVERT = 2'd2, DONE = 2'd3} state_t;

    state_t      state;
    logic [1:0]  start_sync;
    logic        precise;
    logic [9:0]  cyc;        // cycle within RESET or within one CONVERT piece
    logic [11:0] n1;         // ones counted so far (<= 2048)

    wire [9:0] n_last = precise ? 10'(N_HALF - 1) : 10'(N_FAST - 1);

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) start_sync <= 2'b00;
        else        start_sync <= {start_sync[0], start};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            int_rst <= 1'b1;
            half    <= 1'b0;
            xch     <= 1'b0;
            done    <= 1'b0;
            code    <= 12'd0;
            precise <= 1'b0;
            cyc     <= 10'd0;
            n1      <= 12'd0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    int_rst <= 1'b1;
                    half    <= 1'b0;
                    xch     <= 1'b0;
                    if (start_sync[1]) begin
                        state   <= RESET;
                        precise <= range;
                        cyc     <= 10'd0;
                        n1      <= 12'd0;
                    end
                end
                RESET: begin
                    int_rst <= 1'b1;
                    if (cyc == 10'd1) begin
                        state   <= CONVERT;
                        int_rst <= 1'b0;
                        cyc     <= 10'd0;
                    end else begin
                        cyc <= cyc + 10'd1;
                    end
                end
                CONVERT: begin
                    // this is a conversion cycle: count its bit
                    n1 <= n1 + 12'(bse);
                    if (!precise && cyc == 10'(N_XCH - 1))
                        xch <= 1'b1;                 // fast range, second 128 cycles
                    if (cyc == n_last) begin
                        cyc     <= 10'd0;
                        int_rst <= 1'b1;
                        xch     <= 1'b0;
                        if (precise && !half) begin
                            state <= RESET;          // second half: swap, reversed order, inverted sense
                            half  <= 1'b1;
                        end else begin
                            state <= DONE;
                            half  <= 1'b0;
                            done  <= 1'b1;
                            code  <= precise ? (n1 + 12'(bse))
                                             : ((n1 + 12'(bse)) << 3);
                        end
                    end else begin
                        cyc <= cyc + 10'd1;
                    end
                end
                DONE: begin
                    int_rst <= 1'b1;
                    if (start_sync[1]) begin
                        state   <= RESET;
                        precise <= range;
                        cyc     <= 10'd0;
                        n1      <= 12'd0;
                    end else begin
                        state <= IDLE;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end
endmodule
