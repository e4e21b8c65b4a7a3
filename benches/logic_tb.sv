`timescale 1ns/1ps

// Self-checking bench of the control block around the channel model. The
// phases are compared with the datasheet's table at the middle of every half
// cycle, and code and valid with the codes of the inputs applied. Every
// mismatch counts one failure.

module rubato_logic_tb;

    localparam real PERIOD = 5.0;
    localparam real QUARTER = PERIOD / 4;
    localparam real LSB = 0.0375;

    logic       clk = 1'b0;
    logic       rst_n;
    real        vin;
    logic [3:0] code;
    logic       valid;
    logic       ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat;

    rubato_model_channel channel (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Phase table, two characters a cycle (first and second half), c0 first.
    // ph_hold ends and ph_trk starts at the falling edge in c3.
    //                                    c0 c1 c2 c3 c4 c5 c6 c7
    localparam string TRACK_ROW = "11 11 11 00 00 00 00 11";
    localparam string RST_ROW   = "11 11 00 00 00 00 00 00";
    localparam string HOLD_ROW  = "00 00 11 10 00 00 00 00";
    localparam string SEL_ROW   = "00 00 00 11 11 11 11 00";
    localparam string TRK_ROW   = "00 00 00 01 11 00 00 00";
    localparam string INTG_ROW  = "00 00 00 00 00 11 11 00";
    localparam string LAT_ROW   = "00 00 00 00 00 00 00 11";

    // in reset the input is tracked and nothing else is asserted
    localparam logic [6:0] RESET_PHASES = 7'b1000000;

    function automatic logic table_bit(string row, int cycle, int half);
        return row[3 * cycle + half] == "1";
    endfunction

    function automatic logic [6:0] table_phases(int cycle, int half);
        return {table_bit(TRACK_ROW, cycle, half), table_bit(RST_ROW, cycle, half),
                table_bit(HOLD_ROW, cycle, half), table_bit(SEL_ROW, cycle, half),
                table_bit(TRK_ROW, cycle, half), table_bit(INTG_ROW, cycle, half),
                table_bit(LAT_ROW, cycle, half)};
    endfunction

    string phase_names [7] = '{"ph_track", "ph_rst", "ph_hold", "ph_sel", "ph_trk", "ph_intg", "ph_lat"};

    // bench state: cycle is -1 from reset until the first edge after release
    int         failures = 0;
    int         cycle = -1;
    int         conversions = 0;
    int         applied_code;
    int         tracked_code;
    logic [3:0] expected_code = 4'd0;
    logic       expected_valid = 1'b0;
    logic [6:0] expected_phases;
    int         seen [16];

    // inputs, one a conversion
    real input_levels [$];
    int  input_codes [$];

    task automatic add_input(real level, int expected);
        input_levels.push_back(level);
        input_codes.push_back(expected);
    endtask

    function automatic real centre(int k);
        return 0.41875 + LSB * k;
    endfunction

    // The next input is applied at the start of c4, well clear of the
    // tracking window (c7 to c2).
    task automatic apply_next_input();
        if (input_levels.size() > 0) begin
            vin = input_levels.pop_front();
            applied_code = input_codes.pop_front();
        end
    endtask

    // bench sequence, counted on its own from the release of reset
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle = -1;
            expected_code = 4'd0;
            expected_valid = 1'b0;
        end else begin
            if (cycle == 2)
                tracked_code = applied_code;
            if (cycle == 7) begin
                expected_code = 4'(tracked_code);
                expected_valid = 1'b1;
                conversions++;
            end
            cycle = (cycle + 1) % 8;
            if (cycle == 4)
                apply_next_input();
        end
    end

    task automatic fail(string what);
        failures++;
        if (failures <= 40)
            $display("mismatch at %0.3f ns, cycle %0d: %s", $realtime, cycle, what);
    endtask

    task automatic check_outputs(int half);
        logic [6:0] phases;
        phases = {ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat};
        expected_phases = (cycle < 0) ? RESET_PHASES : table_phases(cycle, half);
        for (int p = 0; p < 7; p++)
            if (phases[6 - p] !== expected_phases[6 - p])
                fail($sformatf("%s is %b, expected %b", phase_names[p], phases[6 - p], expected_phases[6 - p]));
        if (code !== expected_code)
            fail($sformatf("code is %b, expected %0d", code, expected_code));
        if (valid !== expected_valid)
            fail($sformatf("valid is %b, expected %b", valid, expected_valid));
        if (cycle == 0 && half == 0 && expected_valid && code === expected_code)
            seen[code]++;
    endtask

    // samples a quarter and three quarters into every cycle
    always @(posedge clk) begin
        #(QUARTER);
        check_outputs(0);
        #(2 * QUARTER);
        check_outputs(1);
    end

    task automatic run_cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // a little after the edge, so that the bench's count has moved on
    task automatic wait_for_cycle(int target);
        do begin
            @(posedge clk);
            #0.1;
        end while (cycle != target);
    endtask

    task automatic wait_for_inputs_left(int count);
        while (input_levels.size() > count)
            @(posedge clk);
    endtask

    // Reset in the middle of a cycle: the outputs must take their reset
    // values at once, without a clock edge.
    task automatic reset_at(int target, real offset);
        wait_for_cycle(target);
        #(offset);
        rst_n = 1'b0;
        #0.01;
        check_outputs(0);
    endtask

    task automatic release_reset();
        @(posedge clk);
        #(QUARTER);
        rst_n = 1'b1;
    endtask

    initial begin
        // every code centre upwards, the range's outsides, then a scrambled order
        for (int k = 0; k < 16; k++)
            add_input(centre(k), k);
        add_input(0.38, 0);
        add_input(1.02, 15);
        for (int k = 0; k < 16; k++)
            add_input(centre((7 * k + 3) % 16), (7 * k + 3) % 16);

        // Reset from time 0 with the clock running. The nonblocking assignment
        // lands after every flop waits on it, so the x to 0 step resets them.
        rst_n <= 1'b0;
        apply_next_input();
        run_cycles(3);
        release_reset();

        // runs until the scrambled inputs are half done
        wait_for_inputs_left(8);

        // reset after the falling edge in c3, held for three cycles
        reset_at(3, 3 * QUARTER);
        run_cycles(3);
        release_reset();
        wait_for_inputs_left(3);

        // reset while the latches strobe
        reset_at(7, QUARTER);
        run_cycles(2);
        release_reset();

        // the rest, and the code of the last input
        for (int k = 0; k < 6; k++)
            add_input(centre(15 - 3 * k), 15 - 3 * k);
        wait_for_inputs_left(0);
        run_cycles(24);

        for (int k = 0; k < 16; k++)
            if (seen[k] == 0)
                fail($sformatf("code %0d never came out right", k));
        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    end

    // guard against a hung sequence
    initial begin
        #20000;
        $display("bench timed out at %0.3f ns", $realtime);
        $fatal(1);
    end

endmodule
