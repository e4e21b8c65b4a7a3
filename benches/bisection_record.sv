`timescale 1ns/1ps

// Record of the linearity bench logic for runs in Icarus, printed as the
// linearity deck measures it (same names, same instants).

module rubato_bisection_record #(
    parameter int ROUNDS = 4,
    parameter bit CODE_PASS = 1'b1
) (
    input logic [3:0]  code,
    input logic [16:0] estimate
);

    localparam real T0 = 40.0;
    localparam real FRAME = 40.0;
    localparam real TCLK = 5.0;
    localparam int PASS_FIRST = 19 + 15 * ROUNDS;

    task automatic wait_until(input real instant);
        #(instant - $realtime);
    endtask

    // a code is read half a cycle after the register loads it, an estimate
    // half a cycle after the start of the c7 that plays it
    initial begin
        for (int j = 0; j < 18; j++) begin
            wait_until(T0 + (j + 2) * FRAME + 0.5 * TCLK);
            $display("sweep_code_%02d = %0d", j, code);
        end
        for (int k = 1; k <= 15; k++) begin
            wait_until(T0 + (PASS_FIRST - 15 + k) * FRAME + 7.5 * TCLK);
            $display("transition_%02d = %0.6e", k, 10e-6 * real'(estimate));
        end
        if (CODE_PASS) begin
            for (int m = 0; m < 30; m++) begin
                wait_until(T0 + (PASS_FIRST + m + 1) * FRAME + 0.5 * TCLK);
                if (m < 16)
                    $display("code_up_%02d = %0d", m, code);
                else
                    $display("code_down_%02d = %0d", 30 - m, code);
            end
        end
        $display("bisection_resolution = %0.6e", 0.0375 / real'(2 ** ROUNDS));
        $finish;
    end

endmodule
