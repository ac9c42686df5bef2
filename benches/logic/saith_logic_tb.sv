// saith_logic_tb: self-checking bench of the SAITH sequencer (rtl/saith_seq.sv, with the
// kit's clock gate sky130_fd_sc_hd__dlclkp_1) around the front end's real-number model,
// through the macro's behavioural view model/saith.sv (SAITH architecture, sections 2 and 5).
//
// The clock is 1 MHz: rising edges at 500 ns + k us, high for the second half of each
// microsecond. The die temperatures are chosen outside the specification's windows (rising
// trip 105 to 125 C, falling release 65 to 85 C), so that each decides TRIP whatever the
// model's fitted parameters:
//   T_COOL = 55 C   below both thresholds       TRIP = 0 whatever HYST
//   T_MID  = 95 C   between the thresholds      TRIP = HYST
//   T_HOT  = 135 C  above both thresholds       TRIP = 1 whatever HYST
//
// Prints one line for each failed check, then "checks = N" and "failures = N".
`timescale 1ns / 1ps

module saith_logic_tb;
    localparam real T_COOL = 55.0;
    localparam real T_MID  = 95.0;
    localparam real T_HOT  = 135.0;
    localparam int  READY_EDGE = 15;  // READY on the 15th clock edge after EN (2 + 12 + 1)

    // EN starts unknown and is driven low at 100 ns, as an SoC's reset drives it: the
    // sequencer's clear is asynchronous on EN falling, and a variable set low by its
    // declaration makes no edge (the flops would stay unknown; see the reset test).
    logic EN, CLK = 1'b0, TFORCE = 1'b0;
    real  VBG = 1.2, T = T_COOL;
    wire  FLAG, READY;

    saith dut (.EN(EN), .CLK(CLK), .VBG(VBG), .T(T), .TFORCE(TFORCE), .FLAG(FLAG), .READY(READY));

    wire HYST = dut.hyst;  // the sequencer's divider-switch output
    wire TRIP = dut.trip;  // the front end's comparator output

    // ---- checks ----
    int checks = 0, failures = 0;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s (EN=%b TFORCE=%b T=%0.2f TRIP=%b READY=%b FLAG=%b HYST=%b)",
                     $time, what, EN, TFORCE, T, TRIP, READY, FLAG, HYST);
        end
    endtask

    // The outputs against the sequencer's equations, given the state the bench expects.
    task automatic expect_out(input logic ready, input logic trip, input string what);
        logic flag_x, hyst_x;
        flag_x = !ready | trip | TFORCE;
        hyst_x = TFORCE | (ready & trip);
        check(READY === ready,  $sformatf("%s: READY %b, expected %b", what, READY, ready));
        check(FLAG === flag_x, $sformatf("%s: FLAG %b, expected %b", what, FLAG, flag_x));
        check(HYST === hyst_x, $sformatf("%s: HYST %b, expected %b", what, HYST, hyst_x));
    endtask

    // ---- clock: runs while clk_on, and stops at the level it has ----
    bit clk_on = 1'b1;
    int n_edges = 0;
    realtime t_clk_rise = -1.0, t_en_fall = -1.0;

    initial forever begin
        #500;
        if (clk_on) CLK = ~CLK;
    end
    always @(posedge CLK) begin
        n_edges++;
        t_clk_rise = $realtime;
    end
    always @(negedge EN) t_en_fall = $realtime;

    // Stop the clock at a level, 100 ns into that half-cycle.
    task automatic stop_clock(input logic level);
        wait (CLK !== level);
        wait (CLK === level);
        #100 clk_on = 1'b0;
    endtask

    // Restart in step with the free-running phase: the next toggle (at a multiple of 500 ns)
    // must be a rising edge at 500 ns into the microsecond, or a falling one at 0 ns.
    task automatic start_clock;
        while ($time % 1000 != (CLK ? 600 : 100)) #1;
        clk_on = 1'b1;
    endtask

    // ---- monitors, for the whole run ----
    // READY rises only at a clock edge and falls only with EN.
    always @(READY) begin
        if (READY === 1'b1)
            check(CLK === 1'b1 && $realtime == t_clk_rise && EN === 1'b1,
                  "READY rose other than at a clock edge with EN high");
        else if (READY === 1'b0)
            check($realtime == t_en_fall, "READY fell other than at EN falling");
        else
            check(1'b0, "READY unknown");
    end
    // No output is ever unknown: every input is driven from time 0.
    always @(FLAG) check(FLAG === 1'b0 || FLAG === 1'b1, "FLAG unknown");
    always @(HYST) check(HYST === 1'b0 || HYST === 1'b1, "HYST unknown");
    // A hot die: FLAG may not drop for an instant while flag_hold is set.
    bit flag_hold = 1'b0;
    always @(FLAG) if (flag_hold) check(FLAG === 1'b1, "FLAG dropped on a hot die");

    // ---- wake: EN rises at the given phase of the clock (ns after the falling edge) ----
    // Checks READY 10 ns after each of the first 20 edges: low to the 14th, high from the 15th;
    // FLAG and HYST follow the not-ready equations until READY.
    task automatic wake(input int phase_ns, input string what);
        int e0, k;
        logic exp_ready;
        check(EN === 1'b0 && READY === 1'b0, {what, ": starts with EN and READY low"});
        #1000;
        while ($time % 1000 != phase_ns) #1;
        check(CLK === (phase_ns >= 500), {what, ": clock level at EN"});
        EN = 1'b1;
        e0 = n_edges;
        #1 expect_out(1'b0, TRIP, {what, ": just after EN"});
        for (k = 1; k <= 20; k++) begin
            @(posedge CLK) #10;
            check(n_edges - e0 == k, {what, ": edge count"});
            exp_ready = (k >= READY_EDGE);
            check(READY === exp_ready,
                  $sformatf("%s: READY %b after edge %0d, expected %b", what, READY, k, exp_ready));
            if (k < READY_EDGE) begin
                check(FLAG === 1'b1, $sformatf("%s: FLAG low while waking, edge %0d", what, k));
                check(HYST === TFORCE, $sformatf("%s: HYST not TFORCE while waking, edge %0d", what, k));
            end
        end
    endtask

    // EN low, checked at once with no clock edge needed.
    task automatic sleep(input string what);
        EN = 1'b0;
        #1 expect_out(1'b0, 1'b0, {what, ": EN low"});
        check(TRIP === 1'b0, {what, ": TRIP clamped low with EN low"});
    endtask

    task automatic set_temp(input real t_c, input string what);
        T = t_c;
        #5;
    endtask

    // ---- die temperature ramps: where FLAG turns, and that it turns once ----
    real rise_c, fall_c;

    task automatic ramp(input real from_c, input real to_c, output real turned_c,
                        output int turns);
        real step;
        logic last;
        step = (to_c > from_c) ? 0.25 : -0.25;
        T = from_c;
        #5 last = FLAG;
        turns = 0;
        turned_c = -999.0;
        while ((step > 0.0) ? (T < to_c) : (T > to_c)) begin
            T = T + step;
            #5;
            if (FLAG !== last) begin
                turns++;
                turned_c = T;
                last = FLAG;
            end
        end
    endtask

    // FLAG and HYST for the four combinations of TRIP (die hot or cool) and TFORCE, at one READY
    // level; the die left cool and TFORCE low.
    task automatic combinations(input logic ready, input string what);
        for (int k = 0; k < 4; k++) begin
            TFORCE = k[0];
            set_temp(k[1] ? T_HOT : T_COOL, what);
            check(TRIP === k[1], $sformatf("%s: TRIP %b, expected %b", what, TRIP, k[1]));
            expect_out(ready, k[1], $sformatf("%s, TRIP %0d, TFORCE %0d", what, k[1], k[0]));
            #100;
        end
        TFORCE = 1'b0;
        set_temp(T_COOL, what);
    endtask

    // ---- the run ----
    int i, turns;
    int phases[6] = '{10, 250, 490, 510, 750, 990};  // CLK low for the first three, high for the rest
    int pulse_at[3] = '{100, 200, 600};  // short EN pulses: start (ns into the microsecond)
    int pulse_ns[3] = '{300, 600, 350};  //   and width: no edge inside, one rising edge, CLK high

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #100 EN = 1'b0;
        #1900;
        check(READY === 1'b0 && FLAG === 1'b1 && HYST === 1'b0, "off state at start");

        // 1. READY on exactly the 15th clock edge after EN, at six phases of the clock, cool die.
        for (i = 0; i < 6; i++) begin
            wake(phases[i], $sformatf("wake at phase %0d ns", phases[i]));
            expect_out(1'b1, 1'b0, "cool after READY");
            #3300 sleep("after wake");
        end

        // 2. FLAG and HYST for every combination of TRIP, TFORCE and READY.
        // Off (EN low): READY 0, TRIP clamped 0.
        for (i = 0; i < 2; i++) begin
            TFORCE = i[0];
            set_temp(T_HOT, "off");
            expect_out(1'b0, 1'b0, $sformatf("off, hot die, TFORCE %0d", i));
            check(TRIP === 1'b0, "TRIP clamped low with EN low");
        end
        TFORCE = 1'b0;
        // Waking (READY 0, EN high, front end settled): between edges 10 and 11.
        set_temp(T_COOL, "waking");
        #1000 while ($time % 1000 != 250) #1;
        EN = 1'b1;
        repeat (10) @(posedge CLK);
        #10;
        combinations(1'b0, "waking");
        wait (READY === 1'b1);
        #10;
        // Ready (READY 1).
        combinations(1'b1, "ready");
        expect_out(1'b1, 1'b0, "ready, cool again");

        // 3. Tripped state entered by TRIP, kept through the hysteresis, left below the release.
        set_temp(T_MID, "mid");    expect_out(1'b1, 1'b0, "heated to mid from cool: stays cool");
        set_temp(T_HOT, "hot");    expect_out(1'b1, 1'b1, "heated past the rising trip: tripped");
        set_temp(T_MID, "mid");    expect_out(1'b1, 1'b1, "cooled to mid: tripped state kept");
        check(HYST === 1'b1, "switch closed in the tripped state");
        set_temp(T_COOL, "cool");  expect_out(1'b1, 1'b0, "cooled below the release: cool");
        set_temp(T_MID, "mid");    expect_out(1'b1, 1'b0, "heated to mid again: stays cool");

        // The trips the bench sees, and FLAG turning once each way (no chatter).
        ramp(T_COOL, T_HOT, rise_c, turns);
        check(turns == 1, $sformatf("FLAG turned %0d times on the way up", turns));
        ramp(T_HOT, T_COOL, fall_c, turns);
        check(turns == 1, $sformatf("FLAG turned %0d times on the way down", turns));
        $display("model trips seen by the bench: rising %0.2f C, falling %0.2f C (0.25 C steps)",
                 rise_c, fall_c);
        check(rise_c >= 105.0 && rise_c <= 125.0, "rising trip inside 105 to 125 C");
        check(fall_c >= 65.0 && fall_c <= 85.0, "falling release inside 65 to 85 C");

        // 4. Tripped state entered by TFORCE: kept between the trips, dropped below them.
        set_temp(T_MID, "mid");    expect_out(1'b1, 1'b0, "mid, before TFORCE");
        TFORCE = 1'b1; #5          expect_out(1'b1, 1'b1, "TFORCE at mid");
        #2000 TFORCE = 1'b0; #5    expect_out(1'b1, 1'b1, "TFORCE released at mid: kept");
        set_temp(T_COOL, "cool");  expect_out(1'b1, 1'b0, "cooled below the release: dropped");
        TFORCE = 1'b1; #5          expect_out(1'b1, 1'b0, "TFORCE at cool");
        check(FLAG === 1'b1 && HYST === 1'b1, "TFORCE at cool: FLAG and HYST high");
        #2000 TFORCE = 1'b0; #5    expect_out(1'b1, 1'b0, "TFORCE released at cool: dropped");
        check(FLAG === 1'b0, "TFORCE released at cool: FLAG low");

        // 5. EN low discards the tripped state: a die between the trips wakes cool.
        set_temp(T_HOT, "hot"); set_temp(T_MID, "mid");
        expect_out(1'b1, 1'b1, "tripped at mid before the EN cycle");
        #300 sleep("EN cycle from the tripped state");
        wake(700, "wake after the EN cycle at mid");
        expect_out(1'b1, 1'b0, "mid after the EN cycle: cool");
        // and with TFORCE high, EN low leaves HYST and FLAG forced high
        TFORCE = 1'b1; #5
        sleep("EN low with TFORCE high");
        check(HYST === 1'b1 && FLAG === 1'b1, "forced with EN low: HYST and FLAG high");
        TFORCE = 1'b0; #5 expect_out(1'b0, 1'b0, "TFORCE released with EN low");

        // 6. A hot die from EN on: FLAG never drops, READY included.
        set_temp(T_HOT, "hot");
        flag_hold = 1'b1;
        wake(300, "wake on a hot die");
        expect_out(1'b1, 1'b1, "hot after READY");
        #5000 flag_hold = 1'b0;
        set_temp(T_COOL, "cool");  expect_out(1'b1, 1'b0, "hot wake cooled below the release");

        // 7. The clock stops after READY, low then high: FLAG still follows TRIP, READY holds.
        for (i = 0; i < 2; i++) begin
            stop_clock(i[0]);
            #3000;
            check(READY === 1'b1, $sformatf("READY holds with the clock stopped %0d", i));
            set_temp(T_HOT, "hot");    expect_out(1'b1, 1'b1, $sformatf("clock stopped %0d, heated", i));
            set_temp(T_MID, "mid");    expect_out(1'b1, 1'b1, $sformatf("clock stopped %0d, mid: kept", i));
            set_temp(T_COOL, "cool");  expect_out(1'b1, 1'b0, $sformatf("clock stopped %0d, cooled", i));
            TFORCE = 1'b1; #5          check(FLAG === 1'b1 && HYST === 1'b1, "clock stopped, TFORCE");
            TFORCE = 1'b0; #5          expect_out(1'b1, 1'b0, "clock stopped, TFORCE released");
            // 8. EN low clears READY at once, with no clock edge.
            #1000 sleep($sformatf("EN low with the clock stopped %0d", i));
            #2000 check(READY === 1'b0, "READY stays low with the clock stopped");
            start_clock();
            #3000 check(READY === 1'b0 && FLAG === 1'b1, "clock restarted with EN low");
            wake(600, "wake after the clock restarted");
            expect_out(1'b1, 1'b0, "cool after READY");
        end
        // EN low in the middle of a running clock's low and high halves.
        #1250 sleep("EN low with CLK low");
        wake(400, "wake");
        #1750 sleep("EN low with CLK high");

        // 9. EN pulses shorter than a clock: READY stays low, and the next wake is exact.
        for (i = 0; i < 3; i++) begin
            #2000 while ($time % 1000 != pulse_at[i]) #1;
            EN = 1'b1;
            #(pulse_ns[i]) EN = 1'b0;
            #1 expect_out(1'b0, 1'b0, $sformatf("after EN pulse %0d", i));
            repeat (30) begin
                @(posedge CLK) #10;
                check(READY === 1'b0 && FLAG === 1'b1,
                      $sformatf("READY low after the short EN pulse %0d", i));
            end
            wake(250, $sformatf("wake after EN pulse %0d", i));
            expect_out(1'b1, 1'b0, "cool after READY");
            #500 sleep("after pulse test");
        end

        #5000;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that hangs (a wait for READY that never comes) stops at 5 ms of simulated
    // time, about ten times the run's length, with one failure more.
    initial begin
        #5ms;
        failures++;
        $display("FAIL at %0t: the bench ran past its time limit", $time);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
