`timescale 1ns/1ps

// The array bench's sweep on the channel model: 35 held levels half an LSB
// apart from 0.38 V, ideal taps and lines, and each pair's line difference at
// the decision in nA, printed for scripts/crossings.py.
module array_tb;

    logic       clk;
    logic       rst_n;
    real        vin;
    logic [3:0] code;
    logic       valid;
    logic       ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat;

    string names [5];

    rubato_model_channel dut (.*);

    initial begin
        clk = 1'b0;
        forever #2.5 clk = ~clk;
    end

    initial begin
        names = '{"g3", "g2", "g1", "ha", "hb"};
        rst_n = 1'b0;
        vin = 0.38;
        #18.75 rst_n = 1'b1;
        for (int level = 0; level < 35; level++) begin
            vin = 0.38 + 0.01875 * level;
            @(posedge ph_intg);
            #0.01;
            $display("vin_%02d = %.6f", level, vin);
            $display("hold_%02d = %.6f", level, dut.analog.held);
            for (int pair = 0; pair < 5; pair++)
                $display("%s_%02d = %.4f", names[pair], level,
                         1e9 * (dut.analog.line_current[2 * pair] - dut.analog.line_current[2 * pair + 1]));
        end
        $finish(0);
    end

endmodule
