// saith: behavioural model of the SAITH thermal-shutdown macro (SAITH architecture, section 7).
//
// Pins as the macro's (architecture, sections 2 and 3), with the die temperature in place of CLK:
//   VDD VSS  supply; outputs swing between them, logic inputs read as fractions of VDD
//   EN       1 = on
//   VBG      the bandgap voltage (a gate: draws no current)
//   T        die temperature as a voltage against VSS, 1 V = 1 C
//   TFORCE   1 forces the tripped state
//   FLAG     1 = over temperature, not ready or forced
//   READY    1 once blanking has ended
//
// Equations, with T_K = V(T) + 273.15 (review DR-10):
//   V_D   = V_G0 - (V_G0 - V_D0) T_K/T0 - (eta - 1) V_T ln(T_K/T0)     diode voltage
//   VA    = VBG + V_BO                                                 buffer output
//   TAP   = VA (k_c + (k_h - k_c) x)                                   divider tap
//   y     = tanh((TAP - V_D - V_os)/V_w)                               comparator, +1 = hot
//   tau dx/dt = 1 - (1 - TFORCE)(1 - EN r (1 + y)/2) - x               x follows HYST
//   r     = ready state: an RC that charges while EN is high and is discharged fast while EN is
//           low; READY when it passes one half, a blanking time after EN (DR-9: EN low clears it,
//           and x relaxes to TFORCE, so the tripped state is dropped)
//   READY = r
//   FLAG  = 1 - (1 - x)(1 - y)/2 r (1 - TFORCE)
// FLAG carries the comparator's decision (1 - y)/2 besides the state x, as the circuit's
// FLAG = !READY | TRIP | TFORCE carries TRIP: with x alone, FLAG dipped for about tau at READY
// on a die already past the rising trip (SAITH design notes).
//
// Continuous time only (ddt and internal nodes): no events, timers or transition filters.
// The parameters' defaults are the architecture's estimates; saith.fit fits them to the
// blocks' transistor simulations at a corner (python3 -m saith.model prints them).

`include "constants.vams"
`include "disciplines.vams"

module saith(VDD, VSS, EN, VBG, T, TFORCE, FLAG, READY);
    inout VDD, VSS;
    input EN, VBG, T, TFORCE;
    output FLAG, READY;
    electrical VDD, VSS, EN, VBG, T, TFORCE, FLAG, READY;
    // Internal states, as voltages: x (the tripped state, HYST) and s (the ready RC, 0 to 1).
    electrical x, s;

    // Diode: V_D(T) of the pnp fed by the reference (architecture 4: 0.58 V at 75 C, 0.50 V at
    // 115 C, 0.80 V at -40 C give these three).
    parameter real vg0 = 1.145 from (0:inf);        // V, extrapolated bandgap of the law
    parameter real vd0 = 0.540 from (0:inf);        // V, V_D at t0
    parameter real eta = 5.16;                      // temperature exponent, diode and current together
    parameter real t0 = 368.15 from (0:inf);        // K, reference temperature (95 C)
    // Divider ratios, cold (rising trip) and hot (switch closed): V_D(115 C)/1.2 and V_D(75 C)/1.2.
    parameter real kc = 0.42 from (0:1);
    parameter real kh = 0.48 from (0:1);
    parameter real vbo = 0.0;                       // V, buffer offset (VA - VBG)
    parameter real vos = 0.0;                       // V, comparator offset: trips at V_D = TAP - vos
    parameter real vw = 10e-6 from (0:inf);         // V, comparator transition width
    // s, time constant of x. TFORCE reaches HYST through gates, so x must follow it well inside
    // func's 3 us pulse: at 1 us (the comparator's decision budget) x reached only 0.95, whose
    // tap lies under V_D at fall + 2 C, and the keep case dropped (SAITH design notes).
    parameter real tau = 100e-9 from (0:inf);
    parameter real tblank = 14e-6 from (0:inf);     // s, EN to READY: 2 + 12 clocks at 1 MHz
    parameter real tready = 50e-9 from (0:inf);     // s, READY's edge, as time
    parameter real tclear = 10e-9 from (0:inf);     // s, ready RC discharge while EN is low
    parameter real vlogic = 0.05 from (0:inf);      // logic inputs' transition, fraction of VDD
    parameter real rout = 1e3 from (0:inf);         // ohm, output resistance of FLAG and READY
    parameter real idd_on = 15.7e-6 from [0:inf);   // A, supply current enabled (architecture 5)
    parameter real idd_off = 0.1e-6 from [0:inf);   // A, supply current with EN low

    real vdd, en, tforce, tk, vt, vd, va, tap, y, tauready, ready, flag;

    analog begin
        // Logic inputs as smooth fractions of VDD.
        vdd = max(V(VDD, VSS), 0.1);
        en = 0.5 * (1 + tanh((V(EN, VSS) / vdd - 0.5) / vlogic));
        tforce = 0.5 * (1 + tanh((V(TFORCE, VSS) / vdd - 0.5) / vlogic));

        // Diode voltage at the die temperature, in kelvin.
        tk = max(V(T, VSS) + `P_CELSIUS0, 1.0);
        vt = `P_K * tk / `P_Q;
        vd = vg0 - (vg0 - vd0) * tk / t0 - (eta - 1) * vt * ln(tk / t0);

        // Buffer, divider with its hysteresis switch, comparator.
        va = V(VBG, VSS) + vbo;
        tap = va * (kc + (kh - kc) * V(x));
        y = tanh((tap - vd - vos) / vw);

        // Ready RC: tauready ds/dt = EN (1 - s) - (1 - EN) s tauready/tclear, so s reaches one
        // half tblank after EN; READY is a smooth step of s at one half, tready wide in time.
        tauready = tblank / ln(2.0);
        I(s) <+ ddt(tauready * V(s));
        I(s) <+ -en * (1 - V(s)) + (1 - en) * V(s) * tauready / tclear;
        ready = 0.5 * (1 + tanh((V(s) - 0.5) / (tready * 0.5 / tauready)));

        // Tripped state: tau dx/dt = 1 - (1 - TFORCE)(1 - EN r (1 + y)/2) - x.
        I(x) <+ ddt(tau * V(x));
        I(x) <+ V(x) - (1 - (1 - tforce) * (1 - en * ready * (1 + y) / 2));

        flag = 1 - (1 - V(x)) * (1 - y) / 2 * ready * (1 - tforce);

        // Outputs between VSS and VDD, through rout; the supply draws the enabled or idle current.
        I(FLAG, VSS) <+ (V(FLAG, VSS) - flag * V(VDD, VSS)) / rout;
        I(READY, VSS) <+ (V(READY, VSS) - ready * V(VDD, VSS)) / rout;
        I(VDD, VSS) <+ idd_off + (idd_on - idd_off) * en;
    end
endmodule
