// saith_reset_tb: the SAITH sequencer's reset test (SAITH architecture, section 2: no
// internal power-on reset; EN is held low while VDD ramps). Icarus starts every flop and the
// clock gate's latch unknown, and every digital input unknown. Then:
//   1. EN low, the clock and TFORCE still unknown: READY and FLAG must be known at once.
//   2. TFORCE low and the clock running, EN low: the reset proper.
//   3. EN rises (CLK low); through the wake, READY, heating, cooling and TFORCE.
//   4. Every input unknown again for a while (a glitching SoC), then EN low and TFORCE low.
//   5. EN rises (CLK high); through the wake, READY and a hot die.
// From 1 on (HYST from 2 on, since HYST = TFORCE while not ready), the outputs are sampled
// every 50 ns and at once after each input change but in 4; each unknown (X or Z) output at a
// sample adds one to reset_unknowns.
//
// Prints one line for each unknown, then "samples = N" and "reset_unknowns = N".
`timescale 1ns / 1ps

module saith_reset_tb;
    logic EN, CLK, TFORCE;  // unknown from time 0
    real  VBG = 1.2, T = 95.0;
    wire  FLAG, READY;

    saith dut (.EN(EN), .CLK(CLK), .VBG(VBG), .T(T), .TFORCE(TFORCE), .FLAG(FLAG), .READY(READY));
    wire HYST = dut.hyst;

    int samples = 0, unknowns = 0;
    bit watch_rf = 1'b0, watch_h = 1'b0;  // sampling READY and FLAG; HYST

    function automatic bit known(input logic v);
        return v === 1'b0 || v === 1'b1;
    endfunction

    task automatic sample(input string where);
        if (!watch_rf) return;
        samples++;
        if (!known(READY)) begin unknowns++; $display("UNKNOWN at %0t, %s: READY %b", $time, where, READY); end
        if (!known(FLAG))  begin unknowns++; $display("UNKNOWN at %0t, %s: FLAG %b", $time, where, FLAG); end
        if (watch_h && !known(HYST)) begin
            unknowns++;
            $display("UNKNOWN at %0t, %s: HYST %b", $time, where, HYST);
        end
    endtask

    string phase = "start";
    // Periodic samples fall 25 ns off every input change and clock edge (multiples of 50 ns).
    initial begin
        #25;
        forever begin sample(phase); #50; end
    end
    always @(READY, FLAG, HYST) #0 sample({phase, ", output change"});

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
