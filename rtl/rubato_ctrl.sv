`timescale 1ns/1ps

// Sequencer and decoder for one RUBATO channel. A 3-bit counter walks the
// eight cycles of a conversion, and every phase is a flop loaded from the
// cycle about to start, so the drivers never see decode glitches. A negedge
// flop moves the hold release and the start of comparator tracking to the
// middle of c3. At the end of c7 the five decisions are decoded from Gray
// code and registered, with valid from the first full conversion on.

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
    logic       reset_c01;
    logic       hold_c23;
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
            ph_track   <= 1'b1;
            reset_c01  <= 1'b0;
            hold_c23   <= 1'b0;
            ph_sel     <= 1'b0;
            trk_late   <= 1'b0;
            ph_intg    <= 1'b0;
            ph_lat     <= 1'b0;
        end else begin
            ph_track   <= (next_cycle == 3'd7) || (next_cycle <= 3'd2);
            reset_c01  <= (next_cycle <= 3'd1);
            hold_c23   <= (next_cycle == 3'd2) || (next_cycle == 3'd3);
            ph_sel     <= (next_cycle >= 3'd3) && (next_cycle <= 3'd6);
            trk_late   <= (next_cycle == 3'd4);
            ph_intg    <= (next_cycle == 3'd5) || (next_cycle == 3'd6);
            ph_lat     <= (next_cycle == 3'd7);
        end
    end

    // Half-cycle flop, high from the falling edge in c3 to the one in c4. It
    // cuts ph_hold short and starts ph_trk early. Each output below changes on
    // one input at a time, so the gates cannot glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            mid_c3 <= 1'b0;
        else
            mid_c3 <= (cycle == 3'd3);
    end

    // Reset holds through c1, so the units integrate on their taps for one
    // cycle against two before the decision. With equal intervals the channel
    // read the codes near both ends of the range one code low at tt.
    assign ph_rst  = reset_c01;
    assign ph_hold = hold_c23 & ~mid_c3;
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
