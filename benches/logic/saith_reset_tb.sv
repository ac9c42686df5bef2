// Reset test of the SAITH sequencer: no output may be unknown once EN is driven low
`timescale 1ns / 1ps

module saith_reset_tb;
    logic EN, CLK, TFORCE;  // unknown from time 0
    real  VBG = 1.2, T = 95.0;
    wire  FLAG, READY, WARN;

    saith dut (.EN(EN), .CLK(CLK), .VBG(VBG), .T(T), .TFORCE(TFORCE), .FLAG(FLAG), .READY(READY),
               .WARN(WARN));
    wire HYST  = dut.hyst;
    wire WHYST = dut.whyst;

    int samples = 0, unknowns = 0;
    // READY, FLAG and WARN are watched from EN low on. HYST and WHYST equal TFORCE until READY,
    // so they are watched from TFORCE low on.
    bit watch_rf = 1'b0, watch_h = 1'b0;

    function automatic bit known(input logic v);
        return v === 1'b0 || v === 1'b1;
    endfunction

    task automatic sample(input string where);
        if (!watch_rf) return;
        samples++;
        if (!known(READY)) begin unknowns++; $display("UNKNOWN at %0t, %s: READY %b", $time, where, READY); end
        if (!known(FLAG))  begin unknowns++; $display("UNKNOWN at %0t, %s: FLAG %b", $time, where, FLAG); end
        if (!known(WARN))  begin unknowns++; $display("UNKNOWN at %0t, %s: WARN %b", $time, where, WARN); end
        if (watch_h && !known(HYST)) begin
            unknowns++;
            $display("UNKNOWN at %0t, %s: HYST %b", $time, where, HYST);
        end
        if (watch_h && !known(WHYST)) begin
            unknowns++;
            $display("UNKNOWN at %0t, %s: WHYST %b", $time, where, WHYST);
        end
    endtask

    string phase = "start";
    // Periodic samples fall 25 ns off every input change and clock edge (multiples of 50 ns).
    initial begin
        #25;
        forever begin sample(phase); #50; end
    end
    always @(READY, FLAG, HYST, WARN, WHYST) #0 sample({phase, ", output change"});

    // The clock, once started: rising at 500 ns into each microsecond.
    bit clk_on = 1'b0;
    initial forever begin
        #500;
        if (clk_on) CLK = (CLK === 1'b1) ? 1'b0 : 1'b1;
    end

    task automatic run_us(input int us);
        repeat (us) #1000;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        // 0: everything unknown.
        #2100;
        // 1: EN low alone.
        phase = "EN low, clock and TFORCE unknown";
        EN = 1'b0;
        watch_rf = 1'b1;
        #1 sample(phase);
        run_us(3);
        // 2: the reset proper; the clock leaves its unknown level with a rising edge at 5.5 us.
        phase = "reset: EN low, TFORCE low, clock running";
        TFORCE = 1'b0;
        watch_h = 1'b1;
        #1 sample(phase);
        clk_on = 1'b1;
        run_us(10);
        // 3: EN rises with CLK low, 250 ns into the microsecond.
        while ($time % 1000 != 250) #1;
        phase = "after EN, die between the trips";
        EN = 1'b1;
        #1 sample(phase);
        run_us(20);
        phase = "ready: warning";  T = 109.0; #1 sample(phase); run_us(3);
        phase = "ready: heated";   T = 135.0; #1 sample(phase); run_us(3);
        phase = "ready: mid";      T = 95.0;  #1 sample(phase); run_us(3);
        phase = "ready: cooled";   T = 55.0;  #1 sample(phase); run_us(3);
        phase = "ready: TFORCE";   TFORCE = 1'b1; #1 sample(phase); run_us(2);
        phase = "ready: released"; TFORCE = 1'b0; #1 sample(phase); run_us(2);
        // 4: every input unknown again: outputs may be unknown; not sampled.
        watch_rf = 1'b0; watch_h = 1'b0;
        clk_on = 1'b0;
        EN = 1'bx; TFORCE = 1'bx; CLK = 1'bx;
        run_us(5);
        phase = "EN low again, from unknown";
        EN = 1'b0; TFORCE = 1'b0;
        watch_rf = 1'b1; watch_h = 1'b1;
        #1 sample(phase);
        run_us(2);
        while ($time % 1000 != 100) #1;
        CLK = 1'b0; clk_on = 1'b1;
        run_us(5);
        // 5: EN rises with CLK high, 750 ns into the microsecond, on a hot die.
        while ($time % 1000 != 750) #1;
        phase = "after EN, hot die";
        T = 135.0;
        EN = 1'b1;
        #1 sample(phase);
        run_us(20);
        phase = "ready: EN low";   EN = 1'b0; #1 sample(phase); run_us(3);
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
