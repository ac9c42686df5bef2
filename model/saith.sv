// Behavioural view of the SAITH macro for SoC simulation: the front end's real-number model and the sequencer's RTL
`timescale 1ns / 1ps

module saith (
    input  logic EN,
    input  logic CLK,
    input  real  VBG,
    input  real  T,
    input  logic TFORCE,
    output logic FLAG,
    output logic READY,
    output logic WARN
);
    wire trip, hyst, wtrip, whyst;

    saith_afe u_afe (
        .en(EN), .vbg(VBG), .t_c(T), .hyst(hyst), .whyst(whyst), .trip(trip), .wtrip(wtrip)
    );

    saith_seq u_seq (
        .clk(CLK), .en(EN), .trip(trip), .tforce(TFORCE), .wtrip(wtrip),
        .ready(READY), .flag(FLAG), .hyst(hyst), .warn(WARN), .whyst(whyst)
    );
endmodule
