`timescale 1ns/1ps

// Reset test of the control block. Reset is asserted from time 0 with the
// clock running and the decisions unknown, and every output bit is checked
// for x or z just after and just before each clock edge, until a few
// conversions after release.

module rubato_logic_reset_tb;

    localparam real PERIOD = 5.0;
    localparam real MARGIN = 0.1;
    localparam int RESET_CYCLES = 4;
    localparam int CONVERSIONS_AFTER = 4;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       g3, g2, g1, ha, hb;
    logic       ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat;
    logic [3:0] code;
    logic       valid;

    rubato_ctrl control (.*);

    always #(PERIOD / 2) clk = ~clk;

    int unknown_outputs = 0;
    int samples = 0;
    bit sampling = 1'b0;

    task automatic sample(string when);
        logic [11:0] outputs;
        outputs = {ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat, code, valid};
        samples++;
        for (int b = 0; b < 12; b++)
            if ($isunknown(outputs[b])) begin
                unknown_outputs++;
                if (unknown_outputs <= 40)
                    $display("unknown output at %0.3f ns (%s edge): bit %0d of {phases, code, valid} is %b",
                             $realtime, when, b, outputs[b]);
            end
    endtask

    always @(clk)
        if (sampling) begin
            #(MARGIN);
            sample("after");
            #(PERIOD / 2 - 2 * MARGIN);
            sample("before");
        end

    // known decisions after release, new ones each cycle from a fixed seed
    integer seed = 11;
    always @(posedge clk)
        if (rst_n === 1'b1)
            {g3, g2, g1, ha, hb} <= 5'($random(seed));

    initial begin
        // The nonblocking assignment lands after every flop waits on it, so
        // the x to 0 step of rst_n is the reset edge.
        {g3, g2, g1, ha, hb} = 5'bx;
        rst_n <= 1'b0;
        sampling = 1'b1;
        #(MARGIN);
        sample("reset");

        repeat (RESET_CYCLES) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        {g3, g2, g1, ha, hb} = 5'b10110;

        repeat (8 * CONVERSIONS_AFTER + 2) @(posedge clk);
        sampling = 1'b0;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
