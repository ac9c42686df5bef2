// saith_seq: the SAITH wake-up sequencer (SAITH architecture, sections 1-2 and 5).
//
// EN high starts a blanking count of the 1 MHz clock while the analog front end
// settles; READY then lets TRIP through to FLAG. EN low clears every flop at once.
//
//   clk -> kit clock gate (GATE = en) -> gclk -> 2-flop EN synchroniser
//       -> blanking counter (N clocks, then holds) -> READY flop
//   FLAG = !READY | TRIP | TFORCE        HYST = TFORCE | (READY & TRIP)
//
// READY rises on the 15th clock edge after EN: 2 synchroniser clocks, N = 12
// blanking clocks, 1 clock for the READY flop. That is 14 to 15 us after EN
// whatever the clock's phase, so the wake budget's 4.5 us spare (READY at 14 us)
// holds at the worst phase.
module saith_seq (
    input  logic clk,     // 1 MHz from the SoC
    input  logic en,      // 1 = on; low clears everything (no power-on reset: EN is held low on ramp)
    input  logic trip,    // comparator: 1 = hot
    input  logic tforce,  // test: 1 forces the tripped state
    output logic ready,   // 1 once blanking has ended
    output logic flag,    // 1 = PA must be off
    output logic hyst     // closes the divider switch (hot threshold)
);
    // Blanking clocks; at 1 MHz, N = 12 covers the 7.5 us analog settling budget
    // with READY at 14 us (DR-4).
    localparam int unsigned N = 12;
    localparam int unsigned W = $clog2(N + 1);

    // The kit's integrated clock gate: with EN low its latch holds GCLK low, so
    // only its own clock pin toggles in power-down (about 15 nA at 1 MHz, DR-11)
    // and every flop below sits still, leaking only.
    logic gclk;
    sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));

    // Every flop is cleared asynchronously by EN low: READY falls within gate
    // delays (FLAG rises at once) and the tripped state is discarded, so the next
    // wake starts cool. EN's release is asynchronous to the clock; only s1 has
    // D different from its reset value on the first gated edge, so only s1 can go
    // metastable, and s2 gives it a whole clock to settle.
    logic       s1, s2;
    logic [W-1:0] cnt;

    always_ff @(posedge gclk or negedge en) begin
        if (!en) begin
            s1    <= 1'b0;
            s2    <= 1'b0;
            cnt   <= '0;
            ready <= 1'b0;
        end else begin
            s1 <= 1'b1;
            s2 <= s1;
            // Count N clocks once synchronised, then hold: nothing toggles after READY
            // but the gated clock into the flops.
            if (s2 && cnt != W'(N)) cnt <= cnt + 1'b1;
            // READY is a flop, not a decode of the counter, so it cannot glitch
            // while the counter's bits change.
            ready <= (cnt == W'(N));
        end
    end

    // Combinational from TRIP: no flop samples TRIP (no metastability), and after
    // READY a stopped clock never holds the flag low. HYST stays 0 until READY, so
    // the first decision is against the rising threshold (a die between the trips
    // wakes cool).
    assign flag = !ready | trip | tforce;
    assign hyst = tforce | (ready & trip);
endmodule
