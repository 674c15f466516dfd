// ------------------------------------------------------------------------------
// tb_delta_sigma.sv  Modulator average over 2^14 cycles
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_delta_sigma;

    `include "checks.svh"

    logic        clock   = 1'b0;
    logic        reset_n = 1'b0;
    logic        enable  = 1'b0;
    logic [18:0] accumulator = '0;
    wire  [4:0]  next_code;
    wire  [4:0]  code;

    delta_sigma dut (
        .clock       (clock),
        .reset_n     (reset_n),
        .enable      (enable),
        .accumulator (accumulator),
        .next_code   (next_code),
        .code        (code)
    );

    always #1.25 clock = ~clock;

    // Fractions in counts of 2^-14, with the integer they ride on
    int fractions [10] = '{0, 1, 2, 4096, 5461, 8192, 12345, 16382, 16383, 9999};
    int integers  [10] = '{12, 12, 0, 7, 20, 16, 3, 29, 30, 30};

    longint total;
    int     lowest;
    int     highest;
    int     expected;

    initial begin
        #2 reset_n = 1'b1;

        for (int n = 0; n < 10; n++) begin

            // Residue cleared while disabled
            @(negedge clock);
            enable      = 1'b0;
            accumulator = {integers[n][4:0], fractions[n][13:0]};
            repeat (2) @(negedge clock);
            check(code == integers[n], $sformatf("disabled modulator passes integer %0d", integers[n]));

            // Average over exactly 2^14 codes
            enable  = 1'b1;
            total   = 0;
            lowest  = 32;
            highest = -1;
            repeat (16384) begin
                @(negedge clock);
                total += code;
                if (int'(code) < lowest)
                    lowest = code;
                if (int'(code) > highest)
                    highest = code;
            end
            expected = integers[n] * 16384 + fractions[n];
            check(total >= expected - 1 && total <= expected + 1,
                  $sformatf("sum %0d over 2^14 cycles for %0d + %0d/2^14, expected %0d",
                            total, integers[n], fractions[n], expected));
            check(lowest == integers[n], $sformatf("lowest code %0d", lowest));
            check(highest == integers[n] + (fractions[n] != 0), $sformatf("highest code %0d", highest));
        end

        finish_bench();
    end

endmodule
