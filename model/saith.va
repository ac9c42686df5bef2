// SAITH thermal-shutdown macro, behavioural model (die temperature on T, 1 V = 1 C)
//
// T_K = V(T) + 273.15
// V_D   = V_G0 - (V_G0 - V_D0) T_K/T0 - (eta - 1) V_T ln(T_K/T0)
// V_W   = V_D - V_T ln(N_W),  ln N_W = ln n_wc + (ln n_wh - ln n_wc) w
// VA    = VBG + v_bor + (v_bof - v_bor) x
// TAP   = VA (k_c + (k_h - k_c) x)
// y     = tanh((TAP - V_D - V_os)/V_w),   V_os = v_osr + (v_osf - v_osr) x
// y_w   = tanh((TAP - V_W - V_osw)/V_w),  V_osw = v_oswr + (v_oswf - v_oswr) w
// tau dx/dt = 1 - (1 - TFORCE)(1 - EN r (1 + y)/2) - x       x follows HYST
// tau dw/dt = 1 - (1 - TFORCE)(1 - EN r (1 + y_w)/2) - w     w follows WHYST
// READY = r
// FLAG  = 1 - (1 - x)(1 - y)/2 r (1 - TFORCE)
// WARN  = 1 - (1 - w)(1 - y_w)/2 (1 - FLAG)

`include "constants.vams"
`include "disciplines.vams"

module saith(VDD, VSS, EN, VBG, T, TFORCE, FLAG, READY, WARN);
    inout VDD, VSS;
    input EN, VBG, T, TFORCE;
    output FLAG, READY, WARN;
    electrical VDD, VSS, EN, VBG, T, TFORCE, FLAG, READY, WARN;
    // tripped state, WARN's held state, ready RC
    electrical x, w, s;

    // diode law; defaults from the pnp at 1 uA (0.58 V at 75 C, 0.50 V at 115 C, 0.80 V at -40 C)
    parameter real vg0 = 1.145 from (0:inf);
    parameter real vd0 = 0.540 from (0:inf);
    parameter real eta = 5.16;
    parameter real t0 = 368.15 from (0:inf);
    // WARN diode current ratio, cool and held
    parameter real nwc = 2.25 from (1:inf);
    parameter real nwh = 3.0 from (1:inf);
    // divider, buffer, comparators
    parameter real kc = 0.42 from (0:1);
    parameter real kh = 0.48 from (0:1);
    parameter real vbor = 0.0;
    parameter real vbof = 0.0;
    parameter real vosr = 0.0;
    parameter real vosf = 0.0;
    parameter real voswr = 0.0;
    parameter real voswf = 0.0;
    parameter real vw = 10e-6 from (0:inf);
    // TFORCE reaches the switches through gates, so x and w must follow it well inside func's
    // 3 us pulse. At 1 us the keep case dropped.
    parameter real tau = 100e-9 from (0:inf);
    // ready RC
    parameter real tblank = 14e-6 from (0:inf);
    parameter real tready = 50e-9 from (0:inf);
    parameter real tclear = 10e-9 from (0:inf);
    // pins
    parameter real vlogic = 0.05 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real idd_on = 19.2e-6 from [0:inf);
    parameter real idd_off = 0.1e-6 from [0:inf);

    real vdd, en, tforce, tk, vt, vd, vwarn, va, tap, vos, vosw, y, yw, tauready, ready, flag, warn;

    analog begin
        // logic inputs
        vdd = max(V(VDD, VSS), 0.1);
        en = 0.5 * (1 + tanh((V(EN, VSS) / vdd - 0.5) / vlogic));
        tforce = 0.5 * (1 + tanh((V(TFORCE, VSS) / vdd - 0.5) / vlogic));

        // diodes
        tk = max(V(T, VSS) + `P_CELSIUS0, 1.0);
        vt = `P_K * tk / `P_Q;
        vd = vg0 - (vg0 - vd0) * tk / t0 - (eta - 1) * vt * ln(tk / t0);
        // ln N_W, not N_W, follows w: it stays defined where Newton overshoots w far below 0.
        vwarn = vd - vt * (ln(nwc) + (ln(nwh) - ln(nwc)) * V(w));

        // buffer, divider, comparators
        va = V(VBG, VSS) + vbor + (vbof - vbor) * V(x);
        tap = va * (kc + (kh - kc) * V(x));
        vos = vosr + (vosf - vosr) * V(x);
        vosw = voswr + (voswf - voswr) * V(w);
        y = tanh((tap - vd - vos) / vw);
        yw = tanh((tap - vwarn - vosw) / vw);

        // ready RC: s reaches one half tblank after EN and is cleared fast while EN is low
        tauready = tblank / ln(2.0);
        I(s) <+ ddt(tauready * V(s));
        I(s) <+ -en * (1 - V(s)) + (1 - en) * V(s) * tauready / tclear;
        ready = 0.5 * (1 + tanh((V(s) - 0.5) / (tready * 0.5 / tauready)));

        // switch states
        I(x) <+ ddt(tau * V(x));
        I(x) <+ V(x) - (1 - (1 - tforce) * (1 - en * ready * (1 + y) / 2));
        I(w) <+ ddt(tau * V(w));
        I(w) <+ V(w) - (1 - (1 - tforce) * (1 - en * ready * (1 + yw) / 2));

        // FLAG carries the decision y besides x, as the circuit's carries TRIP: with x alone it
        // dipped for about tau at READY on a die already past the trip.
        flag = 1 - (1 - V(x)) * (1 - y) / 2 * ready * (1 - tforce);
        warn = 1 - (1 - V(w)) * (1 - yw) / 2 * (1 - flag);

        // outputs
        I(FLAG, VSS) <+ (V(FLAG, VSS) - flag * V(VDD, VSS)) / rout;
        I(READY, VSS) <+ (V(READY, VSS) - ready * V(VDD, VSS)) / rout;
        I(WARN, VSS) <+ (V(WARN, VSS) - warn * V(VDD, VSS)) / rout;
        I(VDD, VSS) <+ idd_off + (idd_on - idd_off) * en;
    end
endmodule
