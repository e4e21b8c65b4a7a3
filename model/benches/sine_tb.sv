`timescale 1ns/1ps

// Coherent sine through the channel model; prints one code a conversion.
module sine_tb;

    logic       clk;
    logic       rst_n;
    real        vin;
    logic [3:0] code;
    logic       valid;
    logic       ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat;

    int  samples;
    int  cycles;
    int  recorded;
    int  skipped;
    real centre;
    real amplitude;
    real frequency;
    real phase;

    rubato_model_channel dut (.*);

    initial begin
        if (!$value$plusargs("samples=%d", samples))
            samples = 2048;
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 1007;
        centre = 0.7;
        amplitude = 0.3;
        phase = 0.3;
        // 25 MS/s: eight 5 ns cycles a conversion
        frequency = cycles / (samples * 40e-9);
        $display("samples = %0d", samples);
        $display("cycles = %0d", cycles);
        $display("amplitude = %f", amplitude);
    end

    // 200 MHz clock, reset released a quarter cycle before a rising edge
    initial begin
        clk = 1'b0;
        forever #2.5 clk = ~clk;
    end

    initial begin
        rst_n = 1'b0;
        #18.75 rst_n = 1'b1;
    end

    // Input, refreshed on every clock edge: the track-and-hold opens on one.
    initial begin
        vin = centre;
        forever begin
            vin = centre + amplitude * $sin(6.283185307179586 * frequency * $realtime * 1e-9 + phase);
            @(clk);
        end
    end

    // The code register loads on the edge that ends c7, where ph_lat falls.
    initial begin
        recorded = 0;
        skipped = 0;
    end

    always @(negedge ph_lat) begin
        #1;
        if (valid) begin
            if (skipped < 2)
                skipped++;
            else begin
                $display("code %0d", code);
                recorded++;
                if (recorded == samples) begin
                    $display("end");
                    $finish(0);
                end
            end
        end
    end

endmodule
