// tupix_model: real-number model of the Tupix modulator, one step a clock cycle (hand-written)
`timescale 1ns / 1ps

// The plan's values, used where no block simulation gives them: alpha about 10, Cint = 8 Cu, VREF1
// about 0.5 V (reset level, mirror level and comparator threshold), and the front end's VBE and dVBE
// at -40, 27 and 125 degC (VBE falls about 1.6 mV/K from 0.71 V at -40 degC to 0.45 V at 125 degC;
// dVBE = (kT/q) ln 8, 42.5 / 54.7 / 72.6 mV), straight lines between those points.
package tupix_model_pkg;
    localparam real ALPHA   = 10.0;
    localparam real CU_CINT = 1.0 / 8.0;
    localparam real VREF1   = 0.5;

    function automatic real plan_line(input real t, input real y_m40, input real y_27,
                                      input real y_125);
        if (t <= 27.0) return y_m40 + (y_27 - y_m40) * (t + 40.0) / 67.0;
        else           return y_27 + (y_125 - y_27) * (t - 27.0) / 98.0;
    endfunction

    // VBE at I [V]: 0.71 V and 0.45 V at the ends, 0.604 V at 27 degC on the line between them
    function automatic real vbe_plan(input real t);
        return plan_line(t, 0.71, 0.71 + (0.45 - 0.71) * 67.0 / 165.0, 0.45);
    endfunction

    // dVBE = VBE(8I) - VBE(I) [V]
    function automatic real dvbe_plan(input real t);
        return plan_line(t, 0.0425, 0.0547, 0.0726);
    endfunction
endpackage

// Per cycle and half h (half = 0, 1), s = +1 in the first half and -1 in the second:
//     v <- v_th + (1 - lambda(bse))*(v - v_th)
//          + s*[ bse ? +cu_cint_h*vbe_h : -alpha_eff_h*cu_cint_h*dvbe_h ] + q_h(bse)
//     bs = (v < v_th + v_os);   bse = bs xor half
//     v <- v_rst in a reset cycle (int_rst);   v <- 2*v_m - v in the mirror cycle (mir)
// v is VINT. In the circuit (tupix_sc, tupix_clk) a bse = 1 cycle moves Cu's bottom plate VBEA -> VSS
// in the first half and VINT rises by Cu*VBE/Cint; a bse = 0 cycle moves alpha*Cu's bottom plate
// VBEA -> VBEB (+dVBE in the first half, -dVBE after the swap) and VINT falls by alpha*Cu*dVBE/Cint in
// the first half; the second half's reversed Cu order and the swap turn both signs, so s = -1. Each
// half has its own gains cu_cint_h (a Cu packet's, Cu/Cint) and alpha_eff_h (an alpha*Cu packet's over
// it): the halves move their bottom plates in opposite directions, and a summing node that dips below
// VSS in one of them loses charge there only (design review D4). The
// comparator gives bs = 1 when VINT < VREF1 (+ its offset). A reset or mirror cycle moves no packet.
// The controller's outputs (int_rst, half, mir) change as a cycle begins; the model takes the cycle's
// phi1 decision and phi2 transfer at the falling edge of the controller's clock, halfway through the
// cycle, so bse is stable when the controller counts it at the next rising edge.
// The leakage acts on VINT's distance from the threshold, and differs with the capacitor that
// moves: the OTA's finite gain leaves the switched top plate a little off the virtual ground, so a
// bse = 0 cycle (alpha*Cu) loses about alpha times what a bse = 1 cycle (Cu) loses.
// The parameters are real inputs, so that a run can feed block-simulation values (tupix/model.py:
// each half's gains, offset steps, the leakage, the reset and mirror levels, the comparator's offset,
// at the conversion's supply and temperature) and change them between conversions.
module tupix_model (
    input  logic clk,         // the controller's clock (CKC)
    input  logic int_rst,     // from tupix_ctrl
    input  logic half,
    input  logic mir,
    input  real  vbe_h0,      // VBE of the HBT at I, first half [V]
    input  real  vbe_h1,      // the same, second half (the other HBT after the swap)
    input  real  dvbe_h0,     // dVBE = VBE(8I) - VBE(I), first half [V]
    input  real  dvbe_h1,     // the same, second half
    input  real  cu_cint_h0,  // Cu/Cint, first half: the gain of a Cu packet onto VINT
    input  real  alpha_eff_h0,// alpha*Cu's effective ratio to Cu, first half
    input  real  cu_cint_h1,  // the same, second half
    input  real  alpha_eff_h1,
    input  real  q0_h0,       // offset step [V] of a bse = 0 cycle, first half
    input  real  q1_h0,       // offset step [V] of a bse = 1 cycle, first half
    input  real  q0_h1,       // the same, second half
    input  real  q1_h1,
    input  real  lambda0,     // integrator leakage a bse = 0 cycle
    input  real  lambda1,     // integrator leakage a bse = 1 cycle
    input  real  v_th,        // VREF1: the comparator's threshold before its offset [V]
    input  real  v_os,        // comparator offset [V]
    input  real  v_rst,       // VINT after a reset cycle [V]
    input  real  v_m,         // mirror level [V]
    output logic bse,         // the bit used, to tupix_ctrl
    output real  v            // VINT at the end of the cycle's phi2 [V]
);
    logic bs;
    real  s, vbe_h, dvbe_h, q_h, cu_cint_h, alpha_eff_h;

    initial v = 0.0;

    always @(negedge clk) begin
        // phi1: the comparator decides on VINT as the cycle begins
        bs  = (v < v_th + v_os);
        bse <= bs ^ half;
        // phi2 (controls not yet known, as before a reset: no transfer, bse unknown)
        if ((^{int_rst, half, mir}) === 1'bx) begin
            bse <= 1'bx;
        end else if (int_rst) begin
            v = v_rst;
        end else if (mir) begin
            v = 2.0 * v_m - v;
        end else begin
            s      = half ? -1.0 : 1.0;
            vbe_h  = half ? vbe_h1 : vbe_h0;
            dvbe_h = half ? dvbe_h1 : dvbe_h0;
            q_h    = half ? ((bs ^ half) ? q1_h1 : q0_h1) : ((bs ^ half) ? q1_h0 : q0_h0);
            cu_cint_h   = half ? cu_cint_h1 : cu_cint_h0;
            alpha_eff_h = half ? alpha_eff_h1 : alpha_eff_h0;
            v = v_th + (1.0 - ((bs ^ half) ? lambda1 : lambda0)) * (v - v_th)
                + s * ((bs ^ half) ? cu_cint_h * vbe_h : -alpha_eff_h * cu_cint_h * dvbe_h)
                + q_h;
        end
    end
endmodule
