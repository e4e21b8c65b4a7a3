`timescale 1ns/1ps

// Bench logic of the comparator run: the channel's control block and the line
// difference of every conversion. Conversions 0 to 2 take -20, +20 and -20 nA
// for the decision check, conversion 3 takes none on constant lines for the
// settling check, and from conversion 4 on each conversion is one round of a
// bisection of the offset, halved by the decision that comes back at the end of
// its strobe. After the last round the final bracket is played, low for one
// clock cycle and then high, for the deck to read back.
// The rounds run back to back, so the comparator's memory of the conversion
// before (about 2.6 nA either way at tt) enters every round.

module rubato_comparator_logic #(
    parameter int ROUNDS = 13
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    output logic        ph_track,
    output logic        ph_rst,
    output logic        ph_hold,
    output logic        ph_sel,
    output logic        ph_trk,
    output logic        ph_intg,
    output logic        ph_lat,
    output logic        flat,
    output logic [17:0] word
);

    // Difference in units of 10 pA. The window is +-32768 units (327.68 nA),
    // and 13 rounds leave 8 units (0.08 nA).
    localparam int HALF_WINDOW = 32768;
    localparam int FIRST_ROUND = 4;
    localparam int LAST_ROUND = FIRST_ROUND + ROUNDS - 1;

    logic [3:0] code;
    logic       valid;
    int         conversion;
    int         low;
    int         high;
    int         new_low;
    int         new_high;
    logic       readout;

    rubato_ctrl control (
        .clk, .rst_n, .g3(1'b0), .g2(1'b0), .g1(1'b0), .ha(1'b0), .hb(1'b0),
        .ph_track, .ph_rst, .ph_hold, .ph_sel, .ph_trk, .ph_intg, .ph_lat,
        .code, .valid
    );

    // bracket after the decision on the current word
    always_comb begin
        new_low = low;
        new_high = high;
        if (decision)
            new_high = $signed(word);
        else
            new_low = $signed(word);
    end

    // ph_lat is high through c7, so an edge that sees it ends the conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            conversion <= 0;
            low        <= -HALF_WINDOW;
            high       <= HALF_WINDOW;
            word       <= -18'sd2000;
            flat       <= 1'b0;
            readout    <= 1'b0;
        end else if (readout) begin
            word    <= 18'(high);
            readout <= 1'b0;
        end else if (ph_lat && conversion <= LAST_ROUND) begin
            conversion <= conversion + 1;
            case (conversion)
                0: word <= 18'sd2000;
                1: word <= -18'sd2000;
                2: begin
                    word <= '0;
                    flat <= 1'b1;
                end
                3: begin
                    flat <= 1'b0;
                    word <= 18'((low + high) >>> 1);
                end
                default: begin
                    low  <= new_low;
                    high <= new_high;
                    if (conversion < LAST_ROUND) begin
                        word <= 18'((new_low + new_high) >>> 1);
                    end else begin
                        word    <= 18'(new_low);
                        readout <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
