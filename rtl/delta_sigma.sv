// ------------------------------------------------------------------------------
// delta_sigma.sv  First-order fraction modulator and fine code register
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module delta_sigma (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic [18:0] accumulator,
    output logic [4:0]  next_code,
    output logic [4:0]  code
);

    logic [13:0] residue;
    logic [14:0] sum;
    logic        carry;

    assign sum   = {1'b0, residue} + {1'b0, accumulator[13:0]};
    assign carry = enable & sum[14];

    // The integer part stops at 30, so the carry cannot wrap the code
    assign next_code = accumulator[18:14] + {4'd0, carry};

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            residue <= '0;
            code    <= 5'd16;
        end else begin
            residue <= enable ? sum[13:0] : 14'd0;
            code    <= next_code;
        end
    end

endmodule
