// ------------------------------------------------------------------------------
// lock_detector.sv  Decision balance over 32-cycle windows
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module lock_detector (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       enable,
    input  logic       early,
    input  logic [3:0] balanced_limit,
    input  logic [3:0] one_sided_limit,
    output logic       window_done,
    output logic       balanced,
    output logic       one_sided,
    output logic       mostly_early
);

    logic [4:0] position;
    logic [5:0] early_count;
    logic [5:0] early_total;
    logic [5:0] late_total;
    logic [5:0] imbalance;
    logic [5:0] one_sided_count;

    // Totals include the decision taken on this edge
    assign early_total = early_count + {5'd0, early};
    assign late_total  = 6'd32 - early_total;
    assign imbalance   = (early_total > late_total) ? early_total - late_total
                                                    : late_total - early_total;

    // The one-sided count is 16 plus the GAIN field
    assign one_sided_count = {2'b01, one_sided_limit};

    assign window_done  = enable && (position == 5'd31);
    assign mostly_early = early_total > late_total;
    assign balanced     = imbalance <= {2'b00, balanced_limit};
    assign one_sided    = (early_total >= one_sided_count)
                       || (late_total >= one_sided_count);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            position    <= '0;
            early_count <= '0;
        end else if (clear) begin
            position    <= '0;
            early_count <= '0;
        end else if (enable) begin
            position    <= position + 5'd1;
            early_count <= window_done ? 6'd0 : early_total;
        end
    end

endmodule
