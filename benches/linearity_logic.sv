`timescale 1ns/1ps

// Bench logic of the linearity run: the channel's control block and a bisection
// of all 15 transitions. Conversion f (f >= 1) judges slot f-1, which belongs
// to transition (f-1) mod 15 + 1, so one round is 15 conversions and the first
// conversion after reset only warms up. The input word moves at the end of c0,
// which leaves c1 and c2 for the track-and-hold to settle. After the last round
// the final estimates are played once each for the deck to read back.

module rubato_linearity_logic #(
    parameter int ROUNDS = 8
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
    output logic [15:0] word
);

    // input word in units of 20 uV, so a tap is a whole number; the window is
    // 8192 units (164 mV, 4.4 LSB) and eight rounds leave 32 units (0.64 mV)
    localparam int SLOTS = 15 * ROUNDS;
    localparam int HALF_WINDOW = 4096;

    logic [15:0] low  [1:15];
    logic [15:0] high [1:15];
    logic [9:0]  frame;
    logic        reset_seen;

    rubato_ctrl control (.*);

    function automatic logic [15:0] tap(input int k);
        return 16'(20000 + 1875 * k);
    endfunction

    // at the end of c0 of conversion f: the code holds conversion f-1, which
    // judged slot f-2, and conversion f takes slot f-1
    int judged, judged_k, next_slot, next_k;
    logic [15:0] judged_middle;

    always_comb begin
        judged = int'(frame) - 2;
        judged_k = judged % 15 + 1;
        next_slot = int'(frame) - 1;
        next_k = next_slot < SLOTS ? next_slot % 15 + 1 : next_slot - SLOTS + 1;
        judged_middle = 16'((32'(low[judged_k]) + 32'(high[judged_k])) / 2);
    end

    // ph_rst spans two cycles; the bisection steps once, at the end of c0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_seen <= 1'b0;
        else
            reset_seen <= ph_rst;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame <= '0;
            word  <= tap(1);
            for (int k = 1; k <= 15; k++) begin
                low[k]  <= tap(k) - 16'(HALF_WINDOW);
                high[k] <= tap(k) + 16'(HALF_WINDOW);
            end
        end else if (ph_rst && !reset_seen) begin
            if (frame != '1)
                frame <= frame + 10'd1;
            if (judged >= 0 && judged < SLOTS) begin
                if (code >= 4'(judged_k))
                    high[judged_k] <= judged_middle;
                else
                    low[judged_k] <= judged_middle;
            end
            if (next_slot >= 0 && next_slot < SLOTS + 15)
                word <= 16'((32'(low[next_k]) + 32'(high[next_k])) / 2);
        end
    end

endmodule
