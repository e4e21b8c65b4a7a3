`timescale 1ns/1ps

// Code centres through the channel model, one held level a conversion
module centres_tb;

    logic       clk;
    logic       rst_n;
    real        vin;
    logic [3:0] code;
    logic       valid;
    logic       ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat;

    int level;
    int wrong;

    rubato_model_channel dut (.*);

    initial begin
        clk = 1'b0;
        forever #2.5 clk = ~clk;
    end

    // Level k is held through conversion k, whose code is registered at the
    // edge that ends it.
    initial begin
        rst_n = 1'b0;
        vin = 0.41875;
        wrong = 0;
        #18.75 rst_n = 1'b1;
        for (level = 0; level < 16; level++) begin
            vin = 0.41875 + 0.0375 * level;
            @(negedge ph_lat);
            #1;
            if (!valid)
                $fatal(1, "centres_tb: no valid code after conversion %0d", level);
            $display("centre %0d code %0d", level, code);
            if (code != level)
                wrong++;
        end
        $display("wrong_codes = %0d", wrong);
        $finish(0);
    end

endmodule
