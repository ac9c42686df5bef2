// saith_afe: real-number behavioural model of SAITH's analog front end (SAITH
// architecture, section 7), for event-driven simulation of the macro and its sequencer.
// Not synthesisable. The transistor-level circuit is spice/saith_afe.spice.
//
//   T_K  = T + 273.15                                     die temperature in kelvin
//   V_T  = k T_K / q
//   V_D  = V_G0 - (V_G0 - V_D0) T_K/T0 - (eta - 1) V_T ln(T_K/T0)   pnp_05v5 emitter, fed by the reference
//   VA   = VBG + V_BUF_OS                                 unity-gain buffer
//   TAP  = VA (K_C + (K_H - K_C) HYST)                    divider; HYST closes the switch (hot threshold)
//   TRIP = V_D < TAP - V_OS                               comparator, 1 = hot
//
// The architecture's smooth state x is HYST here, a logic level from the sequencer; the
// positive feedback (TRIP -> HYST -> TAP) closes through rtl/saith_seq.sv.
//
// EN low: every analog node is clamped and the comparator's output stage pulls out2 to VSS
// (cells/saith_comp.sch, MC4), so TRIP is 0 at once. From EN rising, the front end settles
// for T_SETTLE_US (reference start-up, buffer slew and settling, comparator decision; the
// architecture's wake budget, section 5); TRIP is X until then, because the circuit's TRIP
// is a level that nothing may use yet. The sequencer masks it until READY.
//
// X in, X out: an unknown EN gives an unknown TRIP; an unknown HYST gives an unknown TRIP
// only where the two thresholds disagree.
`timescale 1ns / 1ps

module saith_afe #(
    // ---- The tt fit, typed in from the model bench's run at tt on the extracted blocks
    // (signoff sim signoff/saith.toml model --corner tt --samples 0, 2026-12-25): vg0_v 1.1026,
    // vd0_v 0.5549, eta 6.0776, kc 0.4298, kh 0.4933, vbo_mv 0.3605, vos_mv -0.7175; its model
    // trips 114.75 C rising and 75.15 C falling, the transistors' 114.83 and 75.09 C. Settling:
    // the wake budget's 7.5 us (architecture, section 5).
    parameter real V_G0        = 1.1026,   // V, extrapolated bandgap of the diode law
    parameter real V_D0        = 0.5549,   // V, V_D at T0
    parameter real T0          = 368.15,   // K, reference temperature (95 C)
    parameter real ETA         = 6.0776,   // temperature exponent, diode and its current together
    parameter real K_C         = 0.4298,   // tap ratio, switch open (cool: rising trip)
    parameter real K_H         = 0.4933,   // tap ratio, switch closed (hot: falling release)
    parameter real V_BUF_OS    = 0.3605e-3, // V, buffer offset (VA - VBG)
    parameter real V_OS        = -0.7175e-3, // V, comparator offset: trips at V_D = TAP - V_OS
    parameter real T_SETTLE_US = 7.5       // us, EN rising to a valid TRIP
) (
    input  logic en,     // 1 = on
    input  real  vbg,    // V, bandgap reference (0 = missing: reads cool)
    input  real  t_c,    // C, die temperature
    input  logic hyst,   // 1 = divider switch closed (hot threshold)
    output logic trip    // 1 = hot (V_D below the tap)
);
    localparam real K_OVER_Q = 8.617333262e-5;  // V/K, Boltzmann constant over electron charge

    function automatic real v_d(input real temp_c);
        real tk;
        tk = temp_c + 273.15;
        return V_G0 - (V_G0 - V_D0) * tk / T0 - (ETA - 1.0) * K_OVER_Q * tk * $ln(tk / T0);
    endfunction

    function automatic logic decide(input real tap, input real vd);
        return (vd < tap - V_OS);
    endfunction

    // Settling: t_up is the time of the last EN rise. Each rise schedules a re-evaluation
    // T_SETTLE_US later by toggling settle_tick (a stale one, left by an earlier and
    // shorter pulse, re-evaluates harmlessly).
    realtime t_up;
    logic    en_was;
    bit      settle_tick;

    real  va, vd, tap_c, tap_h;
    logic trip_c, trip_h, settled;

    always @(en, vbg, t_c, hyst, settle_tick) begin
        if (en === 1'b1 && en_was !== 1'b1) begin
            t_up = $realtime;
            settle_tick <= #(T_SETTLE_US * 1000.0) ~settle_tick;
        end
        en_was = en;

        va      = vbg + V_BUF_OS;
        vd      = v_d(t_c);
        tap_c   = va * K_C;
        tap_h   = va * K_H;
        trip_c  = decide(tap_c, vd);
        trip_h  = decide(tap_h, vd);
        settled = (en === 1'b1) && ($realtime - t_up >= T_SETTLE_US * 1000.0 - 1.0e-3);
        if (en === 1'b0)         trip = 1'b0;     // clamped
        else if (en !== 1'b1)    trip = 1'bx;     // unknown enable
        else if (!settled)       trip = 1'bx;     // waking: not yet a decision
        else if (hyst === 1'b0)  trip = trip_c;
        else if (hyst === 1'b1)  trip = trip_h;
        else                     trip = (trip_c === trip_h) ? trip_c : 1'bx;
    end
endmodule
