// ------------------------------------------------------------------------------
// tb_thermometer.sv  Thermometer decode of every fine code
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_thermometer;

    `include "checks.svh"

    logic [4:0]  code;
    wire  [31:0] lines;
    logic [31:0] expected;

    thermometer dut (
        .code  (code),
        .lines (lines)
    );

    initial begin
        for (int k = 0; k < 32; k++) begin
            code = k[4:0];
            #1;
            expected = '0;
            for (int j = 0; j < k; j++)
                expected[j] = 1'b1;
            check(lines === expected, $sformatf("code %0d gives %h", k, lines));
            check($countones(lines) == k, $sformatf("code %0d turns on %0d half-legs", k, k));
        end

        // Half-leg order N0, P0, N1, P1
        code = 5'd1;
        #1 check(lines[0] && !lines[1], "code 1 turns on fine[0], the NMOS half-leg 0");
        code = 5'd2;
        #1 check(lines[1] && !lines[2], "code 2 adds fine[1], the PMOS half-leg 0");
        code = 5'd31;
        #1 check(!lines[31], "fine[31] stays off at the top code");

        finish_bench();
    end

endmodule
