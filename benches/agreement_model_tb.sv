`timescale 1ns/1ps

// The linearity bench logic around the real-number model, clocked and reset as
// in the agreement deck, without the code pass.

module agreement_model_tb #(
    parameter int ROUNDS = 4
);

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic g3, g2, g1, ha, hb;
    logic ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat, valid;
    logic [3:0] code;
    logic [16:0] word, estimate;
    real vin;

    rubato_linearity_logic #(.ROUNDS(ROUNDS), .CODE_PASS(1'b0)) bisection (
        .clk, .rst_n, .g3, .g2, .g1, .ha, .hb,
        .ph_track, .ph_rst, .ph_hold, .ph_sel, .ph_trk, .ph_intg, .ph_lat,
        .code, .valid, .word, .estimate
    );

    rubato_model channel (
        .ph_track, .ph_rst, .ph_hold, .ph_sel, .ph_trk, .ph_intg, .ph_lat,
        .vin, .g3, .g2, .g1, .ha, .hb
    );

    rubato_bisection_record #(.ROUNDS(ROUNDS), .CODE_PASS(1'b0)) record (.code, .estimate);

    // rising edges at multiples of 5 ns; reset ends a quarter cycle ahead of
    // the edge at 40 ns, which starts the first conversion
    always #2.5 clk = ~clk;
    initial #38.75 rst_n = 1'b1;

    // word in units of 10 uV
    always @(word) vin = 10e-6 * real'(word);

endmodule
