// The search state machine as the trim search and start-up benches run it beside the transistors.
`timescale 1ns / 1ps

module rc_search_cosim (
    input  logic       clk,
    input  logic       rstn,
    input  logic       manual,
    input  logic [3:0] trim,
    input  logic       decision,
    output logic [3:0] code,
    output logic [3:0] found,
    output logic       done,
    output logic       tuner_en,
    output logic       tuner_rst,
    output logic       tuner_chg,
    output logic       tuner_strobe,
    output logic       tuner_swap,
    output logic [3:0] tuner_code
);
    rc_search search (
        .clk, .rstn, .manual, .trim, .decision, .code, .found, .done,
        .tuner_en, .tuner_rst, .tuner_chg, .tuner_strobe, .tuner_swap, .tuner_code
    );
endmodule
