// SAITH wake-up sequencer.
//
// EN high starts a blanking count of the 1 MHz clock while the analog front end settles, and
// READY then lets TRIP through to FLAG and WTRIP through to WARN. The outputs are gates on TRIP,
// WTRIP and TFORCE, so no flop samples a comparator and a stopped clock never holds a flag low.
// HYST and WHYST stay open until READY, so the first decisions are taken against the rising
// thresholds. EN low clears every flop at once, which drops any tripped state.
module saith_seq (
    input  logic clk,
    input  logic en,
    input  logic trip,
    input  logic tforce,
    input  logic wtrip,
    output logic ready,
    output logic flag,
    output logic hyst,
    output logic warn,
    output logic whyst
);
    // 2 synchroniser clocks + N + 1 puts READY on the 15th edge after EN
    localparam int unsigned N = 12;
    localparam int unsigned W = $clog2(N + 1);

    // The kit's clock gate holds GCLK low while EN is low, so in power-down only its own clock
    // pin toggles.
    logic gclk;
    sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));

    // EN synchroniser and blanking counter
    logic         s1, s2;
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
            if (s2 && cnt != W'(N)) cnt <= cnt + 1'b1;
            // READY is a flop, not a decode, so it cannot glitch while the count changes.
            ready <= (cnt == W'(N));
        end
    end

    // Shutdown and warning
    assign flag  = !ready | trip | tforce;
    assign hyst  = tforce | (ready & trip);
    assign warn  = !ready | trip | tforce | wtrip;
    assign whyst = tforce | (ready & wtrip);
endmodule
