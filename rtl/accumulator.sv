// ------------------------------------------------------------------------------
// accumulator.sv  Bang-bang integral path with clamped integer part
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module accumulator (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        load,
    input  logic [18:0] preset,
    input  logic        integrate,
    input  logic        early,
    input  logic [3:0]  shift,
    output logic [18:0] value
);

    // Integer part 18:14, fraction 13:0
    localparam logic [18:0] MAXIMUM = {5'd30, 14'h3fff};
    localparam logic [18:0] START   = {5'd16, 14'h0000};

    logic [3:0]  shift_used;
    logic [18:0] step;
    logic [19:0] raised;
    logic [18:0] raised_capped;
    logic [18:0] lowered_capped;
    logic [18:0] next_value;

    assign shift_used = (shift > 4'd14) ? 4'd14 : shift;
    assign step       = 19'd1 << (5'd14 - {1'b0, shift_used});
    assign raised     = {1'b0, value} + {1'b0, step};

    assign raised_capped  = (raised > {1'b0, MAXIMUM}) ? MAXIMUM : raised[18:0];
    assign lowered_capped = (value < step) ? 19'd0 : value - step;

    // Early means a fast DCO, so the code falls
    always_comb begin
        next_value = value;
        if (load)
            next_value = (preset > MAXIMUM) ? MAXIMUM : preset;
        else if (integrate && early)
            next_value = lowered_capped;
        else if (integrate)
            next_value = raised_capped;
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            value <= START;
        else
            value <= next_value;
    end

endmodule
