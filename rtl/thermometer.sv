// ------------------------------------------------------------------------------
// thermometer.sv  Fine code to thermometer line decode
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module thermometer (
    input  logic [4:0]  code,
    output logic [31:0] lines
);

    always_comb begin
        for (int j = 0; j < 32; j++)
            lines[j] = (j < code);
    end

endmodule
