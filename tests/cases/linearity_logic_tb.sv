`timescale 1ns/1ps

// Ideal channel around the linearity bench logic: the word is sampled at the
// end of c2, compared with known transition levels, and the Gray decisions are
// presented in c7, as the transistor channel does. The readout is printed.

module linearity_logic_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic g3, g2, g1, ha, hb;
    logic ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat, valid;
    logic [3:0] code;
    logic [15:0] word;

    int level [1:15];
    int offset [1:15] = `OFFSETS;
    int held;
    int channel_code;

    rubato_linearity_logic logic_under_test (.*);

    always #2.5 clk = ~clk;

    initial begin
        for (int k = 1; k <= 15; k++)
            level[k] = 20000 + 1875 * k + offset[k];
        {g3, g2, g1, ha, hb} = '0;
        #38.75 rst_n = 1'b1;
    end

    // sample at the end of c2, decide in c7
    always @(negedge ph_track) held = int'(word);
    always @(posedge ph_lat) begin
        channel_code = 0;
        for (int k = 1; k <= 15; k++)
            if (held >= level[k]) channel_code = k;
        g3 = channel_code >= 8;
        g2 = channel_code >= 4 && channel_code < 12;
        g1 = (channel_code >= 2 && channel_code < 6) || (channel_code >= 10 && channel_code < 14);
        ha = (channel_code >= 1 && channel_code < 5) || (channel_code >= 9 && channel_code < 13);
        hb = (channel_code >= 3 && channel_code < 7) || (channel_code >= 11 && channel_code < 15);
    end

    // readout, as the deck reads it
    initial begin
        #(40.0 + 122 * 40.0 + 0.6 * 5.0);
        for (int k = 1; k <= 15; k++) begin
            $display("transition_%02d = %0.6e", k, 20e-6 * real'(word));
            #5.0;
        end
        $display("bisection_resolution = %0.6e", 32 * 20e-6);
        $display("bisection_half_window = %0.6e", 4096 * 20e-6);
        $finish;
    end

endmodule
