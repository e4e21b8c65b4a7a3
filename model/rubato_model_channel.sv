`timescale 1ns/1ps

// RUBATO channel for logic simulation: the control block driving the model
module rubato_model_channel #(
    parameter int SEED_OFFSET = 0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    output logic [3:0] code,
    output logic       valid,
    output logic       ph_track,
    output logic       ph_rst,
    output logic       ph_hold,
    output logic       ph_sel,
    output logic       ph_trk,
    output logic       ph_intg,
    output logic       ph_lat
);

    logic g3, g2, g1, ha, hb;

    rubato_ctrl control (
        .clk, .rst_n, .g3, .g2, .g1, .ha, .hb,
        .ph_track, .ph_rst, .ph_hold, .ph_sel, .ph_trk, .ph_intg, .ph_lat,
        .code, .valid
    );

    rubato_model #(.SEED_OFFSET(SEED_OFFSET)) analog (
        .ph_track, .ph_rst, .ph_hold, .ph_sel, .ph_trk, .ph_intg, .ph_lat,
        .vin, .g3, .g2, .g1, .ha, .hb
    );

endmodule
