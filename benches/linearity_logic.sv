`timescale 1ns/1ps

// Bench logic of the linearity run: the channel's control block and a bisection
// of all 15 transitions. Conversion f (f >= 1) judges slot f-1, which belongs
// to transition (f-1) mod 15 + 1, so one round is 15 conversions and the first
// conversion after reset only warms up. The input word moves at the start of c7,
// when the track-and-hold starts to follow it. After the last round the final
// estimates are played one a clock cycle for the deck to read back.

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
    logic        intg_seen;
    logic [4:0]  readout;

    rubato_ctrl control (.*);

    function automatic logic [15:0] tap(input int k);
        return 16'(20000 + 1875 * k);
    endfunction

    // at the start of c7 of conversion g: the code holds conversion g-1, which
    // took slot g-2, and conversion g+1 takes slot g
    int judged, judged_k, next_slot, next_k;
    logic [15:0] judged_middle;

    always_comb begin
        judged = int'(frame) - 2;
        judged_k = judged % 15 + 1;
        next_slot = int'(frame);
        next_k = next_slot % 15 + 1;
        judged_middle = 16'((32'(low[judged_k]) + 32'(high[judged_k])) / 2);
    end

    // ph_intg spans c5 and c6; seen high twice, the next cycle is c7
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            intg_seen <= 1'b0;
        else
            intg_seen <= ph_intg;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame   <= '0;
            readout <= '0;
            word    <= tap(1);
            for (int k = 1; k <= 15; k++) begin
                low[k]  <= tap(k) - 16'(HALF_WINDOW);
                high[k] <= tap(k) + 16'(HALF_WINDOW);
            end
        end else if (int'(frame) > SLOTS + 1) begin
            // readout, one final estimate a cycle, transition 1 first
            if (readout < 5'd15) begin
                readout <= readout + 5'd1;
                word <= 16'((32'(low[readout + 5'd1]) + 32'(high[readout + 5'd1])) / 2);
            end
        end else if (ph_intg && intg_seen) begin
            frame <= frame + 10'd1;
            if (judged >= 0 && judged < SLOTS) begin
                if (code >= 4'(judged_k))
                    high[judged_k] <= judged_middle;
                else
                    low[judged_k] <= judged_middle;
            end
            if (next_slot < SLOTS)
                word <= 16'((32'(low[next_k]) + 32'(high[next_k])) / 2);
        end
    end

endmodule
