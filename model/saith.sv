// saith: behavioural view of the SAITH macro for SoC simulation (SAITH architecture,
// sections 1, 2 and 7). The front end is the real-number model model/saith_afe.sv; the
// sequencer is the RTL itself (rtl/saith_seq.sv), with the kit's clock gate
// sky130_fd_sc_hd__dlclkp_1 from the kit's cell Verilog (compile with -DFUNCTIONAL
// -DUNIT_DELAY= and the kit's primitives.v).
//
// Supplies are not modelled: VDD and VSS are taken as valid. T is the die temperature,
// in C; VBG the bandgap voltage, in V. The front end's parameters are those of
// model/saith_afe.sv unless overridden here.
`timescale 1ns / 1ps

module saith (
    input  logic EN,      // 1 = on; held low by the SoC while VDD ramps
    input  logic CLK,     // 1 MHz from the SoC
    input  real  VBG,     // V, 1.2 V bandgap; valid before EN rises
    input  real  T,       // C, die temperature
    input  logic TFORCE,  // test: 1 forces the tripped state
    output logic FLAG,    // 1 = over temperature, not ready or forced
    output logic READY    // 1 once blanking has ended
);
    logic trip, hyst;

    saith_afe u_afe (
        .en(EN), .vbg(VBG), .t_c(T), .hyst(hyst), .trip(trip)
    );

    saith_seq u_seq (
        .clk(CLK), .en(EN), .trip(trip), .tforce(TFORCE),
        .ready(READY), .flag(FLAG), .hyst(hyst)
    );
endmodule
