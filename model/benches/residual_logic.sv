`timescale 1ns/1ps

// Bench logic of the residual run: the channel's control block and two
// bisections of the comparator offset side by side, one for each path of
// model/benches/residual.sp. Conversion 0 plays no difference and is not
// counted. From conversion 1 on, each conversion is one round of both
// bisections, halved by the decisions that come back in its strobe.

module rubato_residual_logic #(
    parameter int ROUNDS = 9
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision_a,
    input  logic        decision_b,
    output logic        ph_track,
    output logic        ph_rst,
    output logic        ph_hold,
    output logic        ph_sel,
    output logic        ph_trk,
    output logic        ph_intg,
    output logic        ph_lat,
    output logic [13:0] word_a,
    output logic [13:0] word_b
);

    // Difference in units of 10 pA; the window is +-4096 units (40.96 nA).
    localparam int HALF_WINDOW = 4096;

    logic [3:0] code;
    logic       valid;
    int         conversion;
    int         low_a, high_a, low_b, high_b;
    int         next_low_a, next_high_a, next_low_b, next_high_b;

    rubato_ctrl control (
        .clk, .rst_n, .g3(1'b0), .g2(1'b0), .g1(1'b0), .ha(1'b0), .hb(1'b0),
        .ph_track, .ph_rst, .ph_hold, .ph_sel, .ph_trk, .ph_intg, .ph_lat,
        .code, .valid
    );

    always_comb begin
        next_low_a = decision_a ? low_a : $signed(word_a);
        next_high_a = decision_a ? $signed(word_a) : high_a;
        next_low_b = decision_b ? low_b : $signed(word_b);
        next_high_b = decision_b ? $signed(word_b) : high_b;
    end

    // ph_lat is high through c7, so an edge that sees it ends the conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            conversion <= 0;
            low_a  <= -HALF_WINDOW;
            high_a <= HALF_WINDOW;
            low_b  <= -HALF_WINDOW;
            high_b <= HALF_WINDOW;
            word_a <= '0;
            word_b <= '0;
        end else if (ph_lat && conversion <= ROUNDS) begin
            conversion <= conversion + 1;
            if (conversion > 0) begin
                low_a  <= next_low_a;
                high_a <= next_high_a;
                low_b  <= next_low_b;
                high_b <= next_high_b;
                word_a <= 14'((next_low_a + next_high_a) >>> 1);
                word_b <= 14'((next_low_b + next_high_b) >>> 1);
            end
        end
    end

endmodule
