// Real-number model of the SAITH analog front end, for event-driven simulation with the sequencer
`timescale 1ns / 1ps

module saith_afe #(
    // The tt fit, from the model bench on the extracted leaves: signoff sim signoff/saith.toml
    // model --corner tt, 2026-12-25. Its model trips 114.81 C rising, 75.06 C falling, WARN
    // 101.14 C rising and 96.53 C falling; the transistors' 114.83, 75.09, 101.17 and 96.55 C.
    // T_SETTLE_US is the wake budget's 7.5 us.
    parameter real V_G0        = 1.102573,   // V
    parameter real V_D0        = 0.554904,   // V, V_D at T0
    parameter real T0          = 368.15,     // K
    parameter real ETA         = 6.077605,
    parameter real K_C         = 0.429800,   // tap ratio, switch open
    parameter real K_H         = 0.493300,   // tap ratio, switch closed
    parameter real V_BUF_RISE  = 0.577712e-3, // V, VA - VBG, switch open
    parameter real V_BUF_FALL  = 0.143283e-3, // V, VA - VBG, switch closed
    parameter real V_OS_RISE   = -0.490000e-3, // V, main comparator on the cold tap
    parameter real V_OS_FALL   = -0.944997e-3, // V, main comparator on the hot tap
    parameter real N_W_COOL    = 2.277435,   // I_D/I_W, WHYST low
    parameter real N_W_HELD    = 3.043347,   // I_D/I_W, WHYST high
    parameter real V_OS_WRISE  = -0.499494e-3, // V, WARN comparator, WHYST low
    parameter real V_OS_WFALL  = -0.500000e-3, // V, WARN comparator, WHYST high
    parameter real T_SETTLE_US = 7.5         // us, EN rising to valid TRIP and WTRIP
) (
    input  logic en,
    input  real  vbg,
    input  real  t_c,
    input  logic hyst,
    input  logic whyst,
    output logic trip,
    output logic wtrip
);
    localparam real K_OVER_Q = 8.617333262e-5;  // V/K

    // Diode law
    function automatic real v_d(input real tk);
        return V_G0 - (V_G0 - V_D0) * tk / T0 - (ETA - 1.0) * K_OVER_Q * tk * $ln(tk / T0);
    endfunction

    // A comparator with an unknown select decides only where both of its thresholds agree.
    function automatic logic pick(input logic sel, input logic when_low, input logic when_high);
        if (sel === 1'b0) return when_low;
        if (sel === 1'b1) return when_high;
        return (when_low === when_high) ? when_low : 1'bx;
    endfunction

    // Settling after each EN rise
    realtime t_up;
    logic    en_was;
    bit      settle_tick;

    real  tk, vd, vw_cool, vw_held, tap_c, tap_h;
    logic settled, trip_c, trip_h, wtrip_c, wtrip_h;

    always @(en, vbg, t_c, hyst, whyst, settle_tick) begin
        if (en === 1'b1 && en_was !== 1'b1) begin
            t_up = $realtime;
            settle_tick <= #(T_SETTLE_US * 1000.0) ~settle_tick;
        end
        en_was = en;
        settled = (en === 1'b1) && ($realtime - t_up >= T_SETTLE_US * 1000.0 - 1.0e-3);

        tk      = t_c + 273.15;
        vd      = v_d(tk);
        vw_cool = vd - K_OVER_Q * tk * $ln(N_W_COOL);
        vw_held = vd - K_OVER_Q * tk * $ln(N_W_HELD);
        tap_c   = (vbg + V_BUF_RISE) * K_C;
        tap_h   = (vbg + V_BUF_FALL) * K_H;

        // TRIP = V_D < TAP, WTRIP = V_W < TAP, each less its own offset
        trip_c     = vd < tap_c - V_OS_RISE;
        trip_h     = vd < tap_h - V_OS_FALL;
        wtrip_c    = pick(whyst, vw_cool < tap_c - V_OS_WRISE, vw_held < tap_c - V_OS_WFALL);
        wtrip_h    = pick(whyst, vw_cool < tap_h - V_OS_WRISE, vw_held < tap_h - V_OS_WFALL);

        // EN low clamps both outputs low; while waking they are not yet decisions.
        if (en === 1'b0) begin
            trip  = 1'b0;
            wtrip = 1'b0;
        end else if (en !== 1'b1 || !settled) begin
            trip  = 1'bx;
            wtrip = 1'bx;
        end else begin
            trip  = pick(hyst, trip_c, trip_h);
            wtrip = pick(hyst, wtrip_c, wtrip_h);
        end
    end
endmodule
