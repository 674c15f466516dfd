// ------------------------------------------------------------------------------
// fb_counter.sv  Free-running fb edge count, Gray-coded into ref
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module fb_counter #(
    parameter int WIDTH = 13
) (
    input  logic             clock,
    input  logic             fb,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);

    // ------------------------------------------------------------ fb domain
    // fb stands still while the divider is held reset, so reset_n can be
    // released on ref without a synchronizer of its own in this domain.
    logic [WIDTH-1:0] binary_fb;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray_fb;

    assign binary_next = binary_fb + 1'b1;

    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            binary_fb <= '0;
            gray_fb   <= '0;
        end else begin
            binary_fb <= binary_next;
            gray_fb   <= binary_next ^ (binary_next >> 1);
        end
    end

    // ------------------------------------------------------------ ref domain
    // Only one bit of gray_fb changes per fb edge, so a sample caught
    // mid-change is the old or the new count, never a mixture.
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray_fb;
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary
    function automatic logic [WIDTH-1:0] binary_of(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] binary;
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    assign count = binary_of(gray_sync);

endmodule
