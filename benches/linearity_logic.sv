`timescale 1ns/1ps

// Bench logic of the linearity and agreement runs: the channel's control block
// and a search of its 15 transitions. An ascending sweep of 18 conversions at
// the nominal code middles brackets every transition within one LSB, and
// ROUNDS interleaved rounds of 15 conversions halve each bracket. With
// CODE_PASS set, the channel then converts once at the middle of every
// bisected code, first ascending and then descending, so that a code missing
// from the conversions shows even where the bisected levels leave room for it.

module rubato_linearity_logic #(
    parameter int ROUNDS = 4,
    parameter bit CODE_PASS = 1'b1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        g3,
    input  logic        g2,
    input  logic        g1,
    input  logic        ha,
    input  logic        hb,
    output logic        ph_track,
    output logic        ph_rst,
    output logic        ph_hold,
    output logic        ph_sel,
    output logic        ph_trk,
    output logic        ph_intg,
    output logic        ph_lat,
    output logic [3:0]  code,
    output logic        valid,
    output logic [16:0] word,
    output logic [16:0] estimate
);

    // Inputs in units of 10 uV, so that a code middle is a whole number.
    // Conversion 0 warms up, conversions 1 to 18 are the sweep, then come the
    // rounds and the code pass (below the range, 14 middles up, above the
    // range, 14 middles down).
    localparam int POINTS = 18;
    localparam int SWEEP_FIRST = 1;
    localparam int ROUND_FIRST = SWEEP_FIRST + POINTS;
    localparam int SLOTS = 15 * ROUNDS;
    localparam int PASS_FIRST = ROUND_FIRST + SLOTS;
    localparam int PASS = CODE_PASS ? 30 : 0;
    localparam int LAST_ROUND_FIRST = PASS_FIRST - 15;

    logic [16:0] low       [1:15];
    logic [16:0] high      [1:15];
    logic        found     [1:15];
    logic [16:0] low_next  [1:15];
    logic [16:0] high_next [1:15];
    logic        found_next[1:15];
    logic [9:0]  frame;
    logic        intg_seen;

    rubato_ctrl control (
        .clk, .rst_n, .g3, .g2, .g1, .ha, .hb,
        .ph_track, .ph_rst, .ph_hold, .ph_sel, .ph_trk, .ph_intg, .ph_lat,
        .code, .valid
    );

    // sweep point j, 0.38125 V to 1.01875 V
    function automatic logic [16:0] point(input int j);
        return 17'(38125 + 3750 * j);
    endfunction

    function automatic logic [16:0] middle(input logic [16:0] a, input logic [16:0] b);
        return 17'((32'(a) + 32'(b)) / 2);
    endfunction

    // ph_intg spans c5 and c6; seen high twice, the next cycle is c7
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            intg_seen <= 1'b0;
        else
            intg_seen <= ph_intg;
    end

    // At the start of c7 of conversion f the code register holds conversion
    // f-1, and the word set now is sampled by conversion f+1. Conversion 17
    // (sweep point 16) is judged on the edge that sets the first round's input
    // for transition 1, so the brackets are updated here with blocking
    // assignments and read at once. A transition that no point has reached
    // yet keeps the top bracket, which is the one that the last point can
    // still give it.
    always @(posedge clk or negedge rst_n) begin
        int judged, conversion, k, m, j;

        if (!rst_n) begin
            frame    <= '0;
            word     <= point(0);
            estimate <= '0;
            for (k = 1; k <= 15; k++) begin
                low[k]   <= point(POINTS - 2);
                high[k]  <= point(POINTS - 1);
                found[k] <= 1'b0;
            end
        end else if (ph_intg && intg_seen) begin
            judged = int'(frame) - 1;
            conversion = int'(frame) + 1;

            // judge the code in the register
            for (k = 1; k <= 15; k++) begin
                low_next[k]   = low[k];
                high_next[k]  = high[k];
                found_next[k] = found[k];
            end
            if (judged >= SWEEP_FIRST && judged < ROUND_FIRST) begin
                j = judged - SWEEP_FIRST;
                for (k = 1; k <= 15; k++)
                    if (!found[k] && int'(code) >= k) begin
                        found_next[k] = 1'b1;
                        low_next[k]   = point(j > 0 ? j - 1 : 0);
                        high_next[k]  = point(j);
                    end
            end else if (judged >= ROUND_FIRST && judged < PASS_FIRST) begin
                k = (judged - ROUND_FIRST) % 15 + 1;
                if (int'(code) >= k)
                    high_next[k] = middle(low[k], high[k]);
                else
                    low_next[k] = middle(low[k], high[k]);
            end
            for (k = 1; k <= 15; k++) begin
                low[k]   <= low_next[k];
                high[k]  <= high_next[k];
                found[k] <= found_next[k];
            end

            // each estimate is played for one frame once its last round is judged
            k = int'(frame) - LAST_ROUND_FIRST;
            if (k >= 1 && k <= 15)
                estimate <= middle(low_next[k], high_next[k]);

            // input of the next conversion
            if (conversion >= SWEEP_FIRST && conversion < ROUND_FIRST) begin
                word <= point(conversion - SWEEP_FIRST);
            end else if (conversion >= ROUND_FIRST && conversion < PASS_FIRST) begin
                k = (conversion - ROUND_FIRST) % 15 + 1;
                word <= middle(low_next[k], high_next[k]);
            end else if (conversion >= PASS_FIRST && conversion < PASS_FIRST + PASS) begin
                m = conversion - PASS_FIRST;
                if (m == 0)
                    word <= point(0);
                else if (m == 15)
                    word <= point(POINTS - 1);
                else begin
                    k = m < 15 ? m : 30 - m;
                    word <= middle(middle(low_next[k], high_next[k]),
                                   middle(low_next[k + 1], high_next[k + 1]));
                end
            end

            frame <= frame + 10'd1;
        end
    end

endmodule
