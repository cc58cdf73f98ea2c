// tupix_ctrl: conversion control and counting of the Tupix temperature sensor (hand-written)
`timescale 1ns / 1ps

module tupix_ctrl (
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
    // Both ranges are one chopped conversion: RESET (int_rst high two cycles), N/2 CONVERT cycles with
    // half = 0, one MIRROR cycle (mir = 1 and half = 1: the integrator's state is carried into the
    // second half mirrored about the comparator threshold, no reset), N/2 CONVERT cycles with
    // half = 1, DONE (code valid, done high one cycle). N = 256 (range = 0) or 2048 (range = 1).
    localparam int N_HALF_FAST    = 128;
    localparam int N_HALF_PRECISE = 1024;

    typedef enum logic [2:0] {IDLE = 3'd0, RESET = 3'd1, CONVERT = 3'd2, MIRROR = 3'd3,
                              DONE = 3'd4} state_t;

    state_t      state;
    logic [1:0]  start_sync;
    logic        precise;
    logic [9:0]  cyc;        // cycle within RESET or within one half
    logic [11:0] n1;         // ones counted so far (<= 2048)

    wire [9:0] n_last = precise ? 10'(N_HALF_PRECISE - 1) : 10'(N_HALF_FAST - 1);

    // clk is the clock block's CKC, which rises as the late phi2 ends a cycle: bse (decided at the
    // start of that cycle's phi1) has been stable about 450 ns, and the outputs for the next cycle
    // change 1-3 ns later, inside the non-overlap gap before phi1 (5-30 ns, rows clk_gap and
    // clk_ctl_window): clock-to-output plus wire must stay below it. start passes a two-flop
    // synchroniser; range is latched when a RESET begins; range and start changes act only at the
    // next RESET; rst_n (asynchronous, active low) aborts at once to IDLE.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_sync <= 2'b00;
        else        start_sync <= {start_sync[0], start};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            int_rst <= 1'b1;
            half    <= 1'b0;
            mir     <= 1'b0;
            done    <= 1'b0;
            code    <= 12'd0;
            precise <= 1'b0;
            cyc     <= 10'd0;
            n1      <= 12'd0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE, DONE: begin
                    int_rst <= 1'b1;
                    half    <= 1'b0;
                    mir     <= 1'b0;
                    if (start_sync[1]) begin
                        state   <= RESET;
                        precise <= range;
                        cyc     <= 10'd0;
                        n1      <= 12'd0;
                    end else begin
                        state <= IDLE;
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
                    // a conversion cycle: count its bit
                    n1 <= n1 + 12'(bse);
                    if (cyc == n_last) begin
                        cyc <= 10'd0;
                        if (!half) begin
                            state <= MIRROR;         // the half boundary: swap and mirror
                            half  <= 1'b1;
                            mir   <= 1'b1;
                        end else begin
                            state   <= DONE;
                            int_rst <= 1'b1;
                            half    <= 1'b0;
                            done    <= 1'b1;
                            // N1 * (precise ? 1 : 8); the readout takes mu = (N1 - 1/2)/(N - 1),
                            // the centre of the one-count band (tupix/conv.py)
                            code    <= precise ? (n1 + 12'(bse))
                                               : ((n1 + 12'(bse)) << 3);
                        end
                    end else begin
                        cyc <= cyc + 10'd1;
                    end
                end
                MIRROR: begin
                    state <= CONVERT;
                    mir   <= 1'b0;
                end
                default: state <= IDLE;
            endcase
        end
    end
endmodule
