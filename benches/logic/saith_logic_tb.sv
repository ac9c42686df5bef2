// Self-checking testbench of the SAITH sequencer around the front end's real-number model
`timescale 1ns / 1ps

module saith_logic_tb;
    // Die temperatures. T_COOL, T_MID and T_HOT lie outside the specification's windows, so
    // they decide TRIP whatever the fit: below both main thresholds, between them (and below
    // the WARN fall), and above both. T_WARN lies between the WARN rise and the main rise, and
    // the WARN hysteresis point is taken from the model's own WARN trips, found by a ramp.
    localparam real T_COOL = 55.0;
    localparam real T_MID  = 88.0;
    localparam real T_WARN = 109.0;
    localparam real T_HOT  = 135.0;
    localparam int  READY_EDGE = 15;  // 2 + 12 + 1

    // EN is driven low at 100 ns, as an SoC's reset drives it: the clear is on EN falling, and a
    // variable set low by its declaration makes no edge.
    logic EN, CLK = 1'b0, TFORCE = 1'b0;
    real  VBG = 1.2, T = T_COOL;
    wire  FLAG, READY, WARN;

    saith dut (.EN(EN), .CLK(CLK), .VBG(VBG), .T(T), .TFORCE(TFORCE), .FLAG(FLAG), .READY(READY),
               .WARN(WARN));

    wire HYST  = dut.hyst;
    wire TRIP  = dut.trip;
    wire WHYST = dut.whyst;
    wire WTRIP = dut.wtrip;

    // Checks
    int checks = 0, failures = 0;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s (EN=%b TFORCE=%b T=%0.2f TRIP=%b WTRIP=%b READY=%b FLAG=%b HYST=%b WARN=%b WHYST=%b)",
                     $time, what, EN, TFORCE, T, TRIP, WTRIP, READY, FLAG, HYST, WARN, WHYST);
        end
    endtask

    // The outputs against the sequencer's equations, given the state the bench expects
    task automatic expect_out(input logic ready, input logic trip, input logic wtrip, input string what);
        logic flag_x, hyst_x, warn_x, whyst_x;
        flag_x  = !ready | trip | TFORCE;
        hyst_x  = TFORCE | (ready & trip);
        warn_x  = !ready | trip | TFORCE | wtrip;
        whyst_x = TFORCE | (ready & wtrip);
        check(READY === ready,  $sformatf("%s: READY %b, expected %b", what, READY, ready));
        check(TRIP === trip,    $sformatf("%s: TRIP %b, expected %b", what, TRIP, trip));
        check(WTRIP === wtrip,  $sformatf("%s: WTRIP %b, expected %b", what, WTRIP, wtrip));
        check(FLAG === flag_x,  $sformatf("%s: FLAG %b, expected %b", what, FLAG, flag_x));
        check(HYST === hyst_x,  $sformatf("%s: HYST %b, expected %b", what, HYST, hyst_x));
        check(WARN === warn_x,  $sformatf("%s: WARN %b, expected %b", what, WARN, warn_x));
        check(WHYST === whyst_x, $sformatf("%s: WHYST %b, expected %b", what, WHYST, whyst_x));
    endtask

    // Clock, stopped and restarted at a level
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

    task automatic stop_clock(input logic level);
        wait (CLK !== level);
        wait (CLK === level);
        #100 clk_on = 1'b0;
    endtask

    // The next toggle must fall on the free-running phase: rising at 500 ns into the
    // microsecond, falling at 0 ns.
    task automatic start_clock;
        while ($time % 1000 != (CLK ? 600 : 100)) #1;
        clk_on = 1'b1;
    endtask

    // Monitors for the whole run
    always @(READY) begin
        if (READY === 1'b1)
            check(CLK === 1'b1 && $realtime == t_clk_rise && EN === 1'b1,
                  "READY rose other than at a clock edge with EN high");
        else if (READY === 1'b0)
            check($realtime == t_en_fall, "READY fell other than at EN falling");
        else
            check(1'b0, "READY unknown");
    end
    always @(FLAG)  check(FLAG === 1'b0 || FLAG === 1'b1, "FLAG unknown");
    always @(HYST)  check(HYST === 1'b0 || HYST === 1'b1, "HYST unknown");
    always @(WARN)  check(WARN === 1'b0 || WARN === 1'b1, "WARN unknown");
    always @(WHYST) check(WHYST === 1'b0 || WHYST === 1'b1, "WHYST unknown");
    // Checked a nanosecond after each change, once both gates have settled
    always @(FLAG, WARN) #1 if (FLAG === 1'b1) check(WARN === 1'b1, "WARN low while FLAG is high");

    bit flag_hold = 1'b0;
    always @(FLAG) if (flag_hold) check(FLAG === 1'b1, "FLAG dropped on a hot die");
    always @(WARN) if (flag_hold) check(WARN === 1'b1, "WARN dropped on a hot die");

    // Wake with EN rising at phase_ns after the clock's falling edge: READY low to the 14th
    // edge and high from the 15th, FLAG and WARN high and both switches at TFORCE until then.
    task automatic wake(input int phase_ns, input string what);
        int e0, k;
        logic exp_ready;
        check(EN === 1'b0 && READY === 1'b0, {what, ": starts with EN and READY low"});
        #1000;
        while ($time % 1000 != phase_ns) #1;
        check(CLK === (phase_ns >= 500), {what, ": clock level at EN"});
        EN = 1'b1;
        e0 = n_edges;
        #1 check(READY === 1'b0 && FLAG === 1'b1 && WARN === 1'b1, {what, ": just after EN"});
        for (k = 1; k <= 20; k++) begin
            @(posedge CLK) #10;
            check(n_edges - e0 == k, {what, ": edge count"});
            exp_ready = (k >= READY_EDGE);
            check(READY === exp_ready,
                  $sformatf("%s: READY %b after edge %0d, expected %b", what, READY, k, exp_ready));
            if (k < READY_EDGE) begin
                check(FLAG === 1'b1, $sformatf("%s: FLAG low while waking, edge %0d", what, k));
                check(WARN === 1'b1, $sformatf("%s: WARN low while waking, edge %0d", what, k));
                check(HYST === TFORCE, $sformatf("%s: HYST not TFORCE while waking, edge %0d", what, k));
                check(WHYST === TFORCE, $sformatf("%s: WHYST not TFORCE while waking, edge %0d", what, k));
            end
        end
    endtask

    task automatic sleep(input string what);
        EN = 1'b0;
        #1 expect_out(1'b0, 1'b0, 1'b0, {what, ": EN low"});
    endtask

    task automatic set_temp(input real t_c);
        T = t_c;
        #5;
    endtask

    // Die ramps in 0.25 C steps: where an output turns, and how often
    real rise_c, fall_c, warn_rise_c, warn_fall_c, warn_mid_c, turned_c;

    task automatic ramp(input real from_c, input real to_c, input bit of_warn, output real at_c,
                        output int turns);
        real step;
        logic last;
        step = (to_c > from_c) ? 0.25 : -0.25;
        T = from_c;
        #5 last = of_warn ? WARN : FLAG;
        turns = 0;
        at_c = -999.0;
        while ((step > 0.0) ? (T < to_c) : (T > to_c)) begin
            T = T + step;
            #5;
            if ((of_warn ? WARN : FLAG) !== last) begin
                turns++;
                at_c = T;
                last = of_warn ? WARN : FLAG;
            end
        end
    endtask

    // Every combination of TRIP, WTRIP and TFORCE at one READY level, the comparators' outputs
    // forced on the model's nets; a physically impossible TRIP without WTRIP included.
    logic forced_trip, forced_wtrip;

    task automatic truth_table(input logic ready, input string what);
        for (int k = 0; k < 8; k++) begin
            {forced_trip, forced_wtrip, TFORCE} = 3'(k);
            force dut.trip = forced_trip;
            force dut.wtrip = forced_wtrip;
            #5 expect_out(ready, forced_trip, forced_wtrip,
                          $sformatf("%s, forced TRIP %0d WTRIP %0d TFORCE %0d", what, forced_trip,
                                    forced_wtrip, TFORCE));
            #100;
        end
        release dut.trip;
        release dut.wtrip;
        TFORCE = 1'b0;
        #5;
    endtask

    // The model's own decisions once ready, at the three die temperatures that decide them,
    // TFORCE low and high; the die left cool. TFORCE closes the main switch, so at T_WARN the
    // hot tap makes TRIP read hot.
    task automatic by_temperature;
        real temps[3] = '{T_COOL, T_WARN, T_HOT};
        logic trips[3][2] = '{'{1'b0, 1'b0}, '{1'b0, 1'b1}, '{1'b1, 1'b1}};
        logic wtrips[3] = '{1'b0, 1'b1, 1'b1};
        for (int k = 0; k < 6; k++) begin
            TFORCE = k[0];
            set_temp(temps[k / 2]);
            expect_out(1'b1, trips[k / 2][k % 2], wtrips[k / 2],
                       $sformatf("ready, %0.0f C, TFORCE %0d", temps[k / 2], k[0]));
            #100;
        end
        TFORCE = 1'b0;
        set_temp(T_COOL);
    endtask

    // The run
    int i, turns;
    int phases[6] = '{10, 250, 490, 510, 750, 990};  // CLK low for the first three, high for the rest
    int pulse_at[3] = '{100, 200, 600};  // short EN pulses: start (ns into the microsecond)
    int pulse_ns[3] = '{300, 600, 350};  //   and width: no edge inside, one rising edge, CLK high

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #100 EN = 1'b0;
        #1900;
        check(READY === 1'b0 && FLAG === 1'b1 && WARN === 1'b1 && HYST === 1'b0 && WHYST === 1'b0,
              "off state at start");

        // READY on the 15th edge at six clock phases
        for (i = 0; i < 6; i++) begin
            wake(phases[i], $sformatf("wake at phase %0d ns", phases[i]));
            expect_out(1'b1, 1'b0, 1'b0, "cool after READY");
            #3300 sleep("after wake");
        end

        // Truth tables: off, waking, ready
        truth_table(1'b0, "off");
        for (i = 0; i < 2; i++) begin
            TFORCE = i[0];
            set_temp(T_HOT);
            expect_out(1'b0, 1'b0, 1'b0, $sformatf("off, hot die, TFORCE %0d", i));
        end
        TFORCE = 1'b0;
        set_temp(T_COOL);
        // waking: between edges 10 and 11, the model settled
        #1000 while ($time % 1000 != 250) #1;
        EN = 1'b1;
        repeat (10) @(posedge CLK);
        #10;
        truth_table(1'b0, "waking");
        wait (READY === 1'b1);
        #10;
        truth_table(1'b1, "ready");
        by_temperature();
        expect_out(1'b1, 1'b0, 1'b0, "ready, cool again");

        // WARN rise and fall in the cool state, turning between the WARN rise and the main rise
        ramp(T_COOL, T_WARN, 1'b1, warn_rise_c, turns);
        check(turns == 1, $sformatf("WARN turned %0d times on the way to T_WARN", turns));
        check(FLAG === 1'b0, "FLAG low at T_WARN");
        ramp(T_WARN, T_COOL, 1'b1, warn_fall_c, turns);
        check(turns == 1, $sformatf("WARN turned %0d times on the way down from T_WARN", turns));
        warn_mid_c = (warn_rise_c + warn_fall_c) / 2.0;
        check(warn_rise_c - warn_fall_c >= 1.0, "WARN hysteresis of at least four steps");

        // Cool state, WARN's hysteresis: kept between its trips, dropped below
        set_temp(T_WARN);      expect_out(1'b1, 1'b0, 1'b1, "heated to T_WARN: WARN");
        set_temp(warn_mid_c);  expect_out(1'b1, 1'b0, 1'b1, "cooled into WARN's hysteresis: kept");
        set_temp(T_MID);       expect_out(1'b1, 1'b0, 1'b0, "cooled below the WARN fall: dropped");
        set_temp(warn_mid_c);  expect_out(1'b1, 1'b0, 1'b0, "heated into WARN's hysteresis: stays low");

        // Tripped state: entered by TRIP, kept through the hysteresis, left below the release
        set_temp(T_MID);   expect_out(1'b1, 1'b0, 1'b0, "heated to mid from cool: stays cool");
        set_temp(T_HOT);   expect_out(1'b1, 1'b1, 1'b1, "heated past the rising trip: tripped");
        set_temp(T_MID);   expect_out(1'b1, 1'b1, 1'b1, "cooled to mid: tripped, WARN held");
        set_temp(T_COOL);  expect_out(1'b1, 1'b0, 1'b0, "cooled below the release: cool");
        set_temp(T_MID);   expect_out(1'b1, 1'b0, 1'b0, "heated to mid again: stays cool");

        // The main trips, each output turning once each way; once tripped, WARN falls with FLAG
        ramp(T_COOL, T_HOT, 1'b0, rise_c, turns);
        check(turns == 1, $sformatf("FLAG turned %0d times on the way up", turns));
        ramp(T_HOT, T_COOL, 1'b0, fall_c, turns);
        check(turns == 1, $sformatf("FLAG turned %0d times on the way down", turns));
        ramp(T_COOL, T_HOT, 1'b1, turned_c, turns);
        check(turns == 1 && turned_c == warn_rise_c, "WARN turned once, at its own rise, on the way up");
        ramp(T_HOT, T_COOL, 1'b1, turned_c, turns);
        check(turns == 1 && turned_c == fall_c, "WARN turned once, at the main release, on the way down");
        $display("model trips seen by the bench: rising %0.2f C, falling %0.2f C, WARN rising %0.2f C, WARN falling %0.2f C (0.25 C steps)",
                 rise_c, fall_c, warn_rise_c, warn_fall_c);
        check(rise_c >= 105.0 && rise_c <= 125.0, "rising trip inside 105 to 125 C");
        check(fall_c >= 65.0 && fall_c <= 85.0, "falling release inside 65 to 85 C");
        check(warn_rise_c >= 95.0 && warn_rise_c <= 105.0, "WARN rise inside 95 to 105 C");
        check(rise_c - warn_rise_c >= 10.0 && rise_c - warn_rise_c <= 20.0, "WARN 10 to 20 C below the rising trip");
        check(warn_fall_c > T_MID && warn_rise_c < T_WARN, "T_MID and T_WARN outside WARN's hysteresis");

        // Tripped state entered by TFORCE: kept between the trips, dropped below them
        set_temp(T_MID);           expect_out(1'b1, 1'b0, 1'b0, "mid, before TFORCE");
        TFORCE = 1'b1; #5          expect_out(1'b1, 1'b1, 1'b1, "TFORCE at mid");
        #2000 TFORCE = 1'b0; #5    expect_out(1'b1, 1'b1, 1'b1, "TFORCE released at mid: kept");
        set_temp(T_COOL);          expect_out(1'b1, 1'b0, 1'b0, "cooled below the release: dropped");
        TFORCE = 1'b1; #5          expect_out(1'b1, 1'b0, 1'b0, "TFORCE at cool");
        check(FLAG === 1'b1 && HYST === 1'b1 && WARN === 1'b1 && WHYST === 1'b1,
              "TFORCE at cool: FLAG, HYST, WARN and WHYST high");
        #2000 TFORCE = 1'b0; #5    expect_out(1'b1, 1'b0, 1'b0, "TFORCE released at cool: dropped");
        check(FLAG === 1'b0 && WARN === 1'b0, "TFORCE released at cool: FLAG and WARN low");

        // EN low drops the tripped state and the held WARN: a die between the trips wakes cool,
        // and one inside WARN's hysteresis wakes with WARN low
        set_temp(T_HOT); set_temp(T_MID);
        expect_out(1'b1, 1'b1, 1'b1, "tripped at mid before the EN cycle");
        #300 sleep("EN cycle from the tripped state");
        wake(700, "wake after the EN cycle at mid");
        expect_out(1'b1, 1'b0, 1'b0, "mid after the EN cycle: cool");
        set_temp(T_WARN); set_temp(warn_mid_c);
        expect_out(1'b1, 1'b0, 1'b1, "WARN held inside its hysteresis before the EN cycle");
        #300 sleep("EN cycle with WARN held");
        wake(200, "wake after the EN cycle inside WARN's hysteresis");
        expect_out(1'b1, 1'b0, 1'b0, "inside WARN's hysteresis after the EN cycle: WARN low");
        set_temp(T_COOL);
        TFORCE = 1'b1; #5
        sleep("EN low with TFORCE high");
        check(HYST === 1'b1 && FLAG === 1'b1 && WARN === 1'b1 && WHYST === 1'b1,
              "forced with EN low: HYST, FLAG, WARN and WHYST high");
        TFORCE = 1'b0; #5 expect_out(1'b0, 1'b0, 1'b0, "TFORCE released with EN low");

        // A hot die from EN on: FLAG and WARN never drop, READY included
        set_temp(T_HOT);
        flag_hold = 1'b1;
        wake(300, "wake on a hot die");
        expect_out(1'b1, 1'b1, 1'b1, "hot after READY");
        #5000 flag_hold = 1'b0;
        set_temp(T_COOL);  expect_out(1'b1, 1'b0, 1'b0, "hot wake cooled below the release");

        // Clock stopped after READY, low then high: the outputs still follow the comparators
        for (i = 0; i < 2; i++) begin
            stop_clock(i[0]);
            #3000;
            check(READY === 1'b1, $sformatf("READY holds with the clock stopped %0d", i));
            set_temp(T_WARN);      expect_out(1'b1, 1'b0, 1'b1, $sformatf("clock stopped %0d, WARN", i));
            set_temp(warn_mid_c);  expect_out(1'b1, 1'b0, 1'b1, $sformatf("clock stopped %0d, WARN kept", i));
            set_temp(T_HOT);       expect_out(1'b1, 1'b1, 1'b1, $sformatf("clock stopped %0d, heated", i));
            set_temp(T_MID);       expect_out(1'b1, 1'b1, 1'b1, $sformatf("clock stopped %0d, mid: kept", i));
            set_temp(T_COOL);      expect_out(1'b1, 1'b0, 1'b0, $sformatf("clock stopped %0d, cooled", i));
            TFORCE = 1'b1; #5      check(FLAG === 1'b1 && HYST === 1'b1 && WARN === 1'b1 && WHYST === 1'b1,
                                         "clock stopped, TFORCE");
            TFORCE = 1'b0; #5      expect_out(1'b1, 1'b0, 1'b0, "clock stopped, TFORCE released");
            // EN low clears READY at once, with no clock edge
            #1000 sleep($sformatf("EN low with the clock stopped %0d", i));
            #2000 check(READY === 1'b0, "READY stays low with the clock stopped");
            start_clock();
            #3000 check(READY === 1'b0 && FLAG === 1'b1 && WARN === 1'b1, "clock restarted with EN low");
            wake(600, "wake after the clock restarted");
            expect_out(1'b1, 1'b0, 1'b0, "cool after READY");
        end
        #1250 sleep("EN low with CLK low");
        wake(400, "wake");
        #1750 sleep("EN low with CLK high");

        // EN pulses shorter than a clock: READY stays low, and the next wake is exact
        for (i = 0; i < 3; i++) begin
            #2000 while ($time % 1000 != pulse_at[i]) #1;
            EN = 1'b1;
            #(pulse_ns[i]) EN = 1'b0;
            #1 expect_out(1'b0, 1'b0, 1'b0, $sformatf("after EN pulse %0d", i));
            repeat (30) begin
                @(posedge CLK) #10;
                check(READY === 1'b0 && FLAG === 1'b1 && WARN === 1'b1,
                      $sformatf("READY low after the short EN pulse %0d", i));
            end
            wake(250, $sformatf("wake after EN pulse %0d", i));
            expect_out(1'b1, 1'b0, 1'b0, "cool after READY");
            #500 sleep("after pulse test");
        end

        #5000;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung wait ends at 5 ms, about ten times the run, with one failure more.
    initial begin
        #5ms;
        failures++;
        $display("FAIL at %0t: the bench ran past its time limit", $time);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
