`timescale 1ns/1ps

// Sequencer and decoder for one RUBATO channel. A 3-bit counter walks the
// eight cycles of a conversion, and every phase is a flop loaded from the
// cycle about to start, so the drivers never see decode glitches. Negedge
// flops end the two line holds in the middle of c1 and c3, where comparator
// tracking also starts. At the end of c7 the five decisions are decoded from
// Gray code and registered, with valid from the first full conversion on.

module rubato_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       g3,
    input  logic       g2,
    input  logic       g1,
    input  logic       ha,
    input  logic       hb,
    output logic       ph_track,
    output logic       ph_rst,
    output logic       ph_hold,
    output logic       ph_sel,
    output logic       ph_trk,
    output logic       ph_intg,
    output logic       ph_lat,
    output logic [3:0] code,
    output logic       valid
);

    logic [2:0] cycle;
    logic [2:0] next_cycle;
    logic       running;
    logic       hold_c1;
    logic       hold_c3;
    logic       mid_c1;
    logic       trk_late;
    logic       mid_c3;
    logic       g0;
    logic [3:0] binary;

    assign next_cycle = cycle + 3'd1;

    // cycle counter, parked on c7 in reset so the first edge starts c0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= 3'd7;
            running <= 1'b0;
        end else begin
            cycle   <= next_cycle;
            running <= 1'b1;
        end
    end

    // phases loaded from the cycle about to start
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            // Hold in reset, so the bootstrap is charged before the first track.
            ph_track   <= 1'b0;
            ph_rst     <= 1'b0;
            hold_c1    <= 1'b0;
            hold_c3    <= 1'b0;
            ph_sel     <= 1'b0;
            trk_late   <= 1'b0;
            ph_intg    <= 1'b0;
            ph_lat     <= 1'b0;
        end else begin
            ph_track   <= (next_cycle == 3'd7) || (next_cycle <= 3'd2);
            ph_rst     <= (next_cycle == 3'd0);
            hold_c1    <= (next_cycle == 3'd1);
            hold_c3    <= (next_cycle == 3'd3);
            ph_sel     <= (next_cycle >= 3'd3) && (next_cycle <= 3'd6);
            trk_late   <= (next_cycle == 3'd4);
            ph_intg    <= (next_cycle == 3'd5) || (next_cycle == 3'd6);
            ph_lat     <= (next_cycle == 3'd7);
        end
    end

    // Half-cycle flops, high from the falling edge in c1 (c3) to the one in c2
    // (c4). They end each line hold after half a cycle and start ph_trk early.
    // Each term below changes on one input at a time, so the gates cannot glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mid_c1 <= 1'b0;
            mid_c3 <= 1'b0;
        end else begin
            mid_c1 <= (cycle == 3'd1);
            mid_c3 <= (cycle == 3'd3);
        end
    end

    // The units integrate on their taps in c1 and c2 and on the held input in
    // c3 and c4, so the two intervals are equal. The lines are held for the
    // first half of each, so their drains follow the same history in both.
    assign ph_hold = (hold_c1 & ~mid_c1) | (hold_c3 & ~mid_c3);
    assign ph_trk  = trk_late | mid_c3;

    // Gray to binary
    assign g0        = ha ^ hb;
    assign binary[3] = g3;
    assign binary[2] = binary[3] ^ g2;
    assign binary[1] = binary[2] ^ g1;
    assign binary[0] = binary[1] ^ g0;

    // output register, loaded on the edge that ends c7
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 4'd0;
            valid <= 1'b0;
        end else if (running && cycle == 3'd7) begin
            code  <= binary;
            valid <= 1'b1;
        end
    end

endmodule
