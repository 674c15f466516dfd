// ------------------------------------------------------------------------------
// register_block.sv  Host registers on the reference clock
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module register_block (
    input  logic        clock,
    input  logic        reset_n,

    // Host port
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // Status and codes
    input  logic        lock,
    input  logic        lol,
    input  logic        band_limit,
    input  logic        band_stuck,
    input  logic        cal_fail,
    input  logic [2:0]  state,
    input  logic [3:0]  shift,
    input  logic [4:0]  code,
    input  logic [4:0]  integer_part,
    input  logic [4:0]  band,

    // Monitor results
    input  logic        monitor_done,
    input  logic        monitor_pass,
    input  logic        request_dropped,
    input  logic [12:0] frequency_count,
    input  logic [13:0] gain_count,

    // CTRL
    output logic        enable,
    output logic [1:0]  div_sel,
    output logic        monitor_request,
    output logic        restart,
    output logic        ratio_changed,

    // PRESET and PRESET_FRACTION
    output logic [4:0]  preset_band,
    output logic [4:0]  preset_integer,
    output logic        preset_track,
    output logic        preset_enable,
    output logic [13:0] preset_fraction,

    // GAIN
    output logic [3:0]  first_shift,
    output logic [3:0]  last_shift,
    output logic [3:0]  balanced_limit,
    output logic [3:0]  one_sided_limit,

    // Monitor settings
    output logic [15:0] monitor_target,
    output logic [15:0] monitor_tolerance,
    output logic [3:0]  monitor_code
);

    localparam logic [3:0] CTRL            = 4'd0;
    localparam logic [3:0] STATUS          = 4'd1;
    localparam logic [3:0] CODES           = 4'd2;
    localparam logic [3:0] PRESET          = 4'd3;
    localparam logic [3:0] PRESET_FRACTION = 4'd4;
    localparam logic [3:0] GAIN            = 4'd5;
    localparam logic [3:0] MON_TARGET      = 4'd6;
    localparam logic [3:0] MON_TOL         = 4'd7;
    localparam logic [3:0] MON_COUNT       = 4'd8;
    localparam logic [3:0] MON_GAIN        = 4'd9;
    localparam logic [3:0] MON_CODE        = 4'd10;

    logic write_ctrl;

    assign write_ctrl = we && (addr == CTRL);

    // Writes
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            enable            <= 1'b1;
            div_sel           <= 2'd2;
            monitor_request   <= 1'b0;
            restart           <= 1'b0;
            ratio_changed     <= 1'b0;
            preset_band       <= 5'd16;
            preset_integer    <= 5'd16;
            preset_track      <= 1'b0;
            preset_enable     <= 1'b0;
            preset_fraction   <= '0;
            first_shift       <= 4'd4;
            last_shift        <= 4'd12;
            balanced_limit    <= 4'd8;
            one_sided_limit   <= 4'd12;
            monitor_target    <= 16'd4096;
            monitor_tolerance <= 16'd2;
            monitor_code      <= 4'd8;
        end else begin
            monitor_request <= write_ctrl && wdata[3];
            restart         <= write_ctrl && wdata[4];
            ratio_changed   <= write_ctrl && (wdata[2:1] != div_sel);

            if (we) begin
                case (addr)
                    CTRL: begin
                        enable  <= wdata[0];
                        div_sel <= wdata[2:1];
                    end
                    PRESET: begin
                        preset_band    <= wdata[4:0];
                        preset_integer <= wdata[12:8];
                        preset_track   <= wdata[14];
                        preset_enable  <= wdata[15];
                    end
                    PRESET_FRACTION:
                        preset_fraction <= wdata[13:0];
                    GAIN: begin
                        first_shift     <= wdata[3:0];
                        last_shift      <= wdata[7:4];
                        balanced_limit  <= wdata[11:8];
                        one_sided_limit <= wdata[15:12];
                    end
                    MON_TARGET:
                        monitor_target <= wdata;
                    MON_TOL:
                        monitor_tolerance <= wdata;
                    MON_CODE:
                        monitor_code <= wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // MON_GAIN reads sign-extended
    logic [15:0] gain_word;

    assign gain_word = {{2{gain_count[13]}}, gain_count};

    // Reads are combinational from addr
    always_comb begin
        case (addr)
            CTRL:            rdata = {13'd0, div_sel, enable};
            STATUS:          rdata = {shift, 1'b0, state, request_dropped, monitor_pass, band_stuck,
                                      monitor_done, band_limit, cal_fail, lol, lock};
            CODES:           rdata = {1'b0, band, integer_part, code};
            PRESET:          rdata = {preset_enable, preset_track, 1'b0, preset_integer, 3'd0, preset_band};
            PRESET_FRACTION: rdata = {2'd0, preset_fraction};
            GAIN:            rdata = {one_sided_limit, balanced_limit, last_shift, first_shift};
            MON_TARGET:      rdata = monitor_target;
            MON_TOL:         rdata = monitor_tolerance;
            MON_COUNT:       rdata = {3'd0, frequency_count};
            MON_GAIN:        rdata = gain_word;
            MON_CODE:        rdata = {12'd0, monitor_code};
            default:         rdata = 16'd0;
        endcase
    end

endmodule
