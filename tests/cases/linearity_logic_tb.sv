`timescale 1ns/1ps

// Ideal channel around the linearity bench logic. The word is sampled at the
// end of c2 and every Gray bit has its own comparators at the given transition
// levels, so levels out of order give the codes that a real channel gives.

`ifndef ROUNDS
`define ROUNDS 4
`endif
`ifndef CODE_PASS
`define CODE_PASS 1
`endif

module linearity_logic_tb;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic g3, g2, g1, ha, hb;
    logic ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat, valid;
    logic [3:0] code;
    logic [16:0] word, estimate;

    int level [1:15];
    int offset [1:15] = `OFFSETS;
    int held;

    rubato_linearity_logic #(.ROUNDS(`ROUNDS), .CODE_PASS(`CODE_PASS)) logic_under_test (.*);
    rubato_bisection_record #(.ROUNDS(`ROUNDS), .CODE_PASS(`CODE_PASS)) record (.code, .estimate);

    // rising edges at multiples of 5 ns, as in the deck
    always #2.5 clk = ~clk;

    // levels in units of 10 uV from tap k
    initial begin
        for (int k = 1; k <= 15; k++)
            level[k] = 40000 + 3750 * k + offset[k];
        {g3, g2, g1, ha, hb} = '0;
        #38.75 rst_n = 1'b1;
    end

    function automatic logic above(input int k);
        return held >= level[k];
    endfunction

    // sample at the end of c2, decide in c7
    always @(negedge ph_track) held = int'(word);
    always @(posedge ph_lat) begin
        g3 = above(8);
        g2 = above(4) ^ above(12);
        g1 = above(2) ^ above(6) ^ above(10) ^ above(14);
        ha = above(1) ^ above(5) ^ above(9) ^ above(13);
        hb = above(3) ^ above(7) ^ above(11) ^ above(15);
    end

endmodule
