`timescale 1ns/1ps

// Ideal comparator of a given offset (units of 10 pA) around the comparator
// bench logic: the decision is high when the word lies above the offset. It
// prints the words that the deck reads back after the last round.

module comparator_logic_tb;

`ifndef OFFSET
`define OFFSET 0
`endif

    logic clk = 1'b1;
    logic rst_n = 1'b1;
    logic decision;
    logic ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat, flat;
    logic [17:0] word;

    rubato_comparator_logic logic_under_test (.*);

    always #2.5 clk = ~clk;

    // the latch decides during c7 on the word of its conversion
    always @(posedge ph_lat)
        decision = $signed(word) > `OFFSET;

    initial begin
        #1 rst_n = 1'b0;
        #2.75 rst_n = 1'b1;
        // conversion k starts at 5 + 40k ns; the bracket is played from 685 ns
        #(5 + 17 * 40 + 2.5 - 3.75);
        $display("offset_low = %0d", $signed(word));
        $display("flat_at_end = %0d", flat);
        #5;
        $display("offset_high = %0d", $signed(word));
        $finish;
    end

    // schedule of the first conversions, read in the middle of each c4
    initial begin
        #(5 + 22.5);
        $display("word_0 = %0d flat_0 = %0d", $signed(word), flat);
        #40 $display("word_1 = %0d flat_1 = %0d", $signed(word), flat);
        #40 $display("word_2 = %0d flat_2 = %0d", $signed(word), flat);
        #40 $display("word_3 = %0d flat_3 = %0d", $signed(word), flat);
        #40 $display("word_4 = %0d flat_4 = %0d", $signed(word), flat);
    end

endmodule
