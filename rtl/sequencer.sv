// ------------------------------------------------------------------------------
// sequencer.sv  Start-up, gear and lock state machine
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer (
    input  logic       clock,
    input  logic       reset_n,

    // Control
    input  logic       enable,
    input  logic       restart,
    input  logic       ratio_changed,
    input  logic       preset_enable,
    input  logic       preset_track,
    input  logic [3:0] first_shift,
    input  logic [3:0] last_shift,

    // Monitor
    input  logic       monitor_request,
    input  logic       monitor_finished,
    output logic       monitor_accepted,
    output logic       monitor_dropped,
    output logic       monitoring,
    output logic       leave,

    // Calibration
    input  logic       search_done,
    input  logic       preset_done,
    input  logic       preset_fail,
    input  logic [4:0] integer_part,
    input  logic [4:0] band,
    output logic       hop_faster,
    output logic       hop_slower,
    output logic       band_stuck,

    // Lock detector
    input  logic       window_done,
    input  logic       balanced,
    input  logic       one_sided,
    input  logic       mostly_early,
    output logic       clear_detector,

    // State and gear
    output logic [2:0] state,
    output logic [3:0] shift,
    output logic       in_reset,
    output logic       searching,
    output logic       presetting,
    output logic       closed_loop,
    output logic       tracking,
    output logic       cal_fail,

    // Block controls
    output logic       run,
    output logic       pfd_en,
    output logic       div_rst_n,
    output logic       lock,
    output logic       lol
);

    // State encoding
    localparam logic [2:0] RESET       = 3'd0;
    localparam logic [2:0] BAND_SEARCH = 3'd1;
    localparam logic [2:0] FINE_PRESET = 3'd2;
    localparam logic [2:0] ACQUIRE     = 3'd3;
    localparam logic [2:0] TRACK       = 3'd4;
    localparam logic [2:0] MONITOR     = 3'd5;
    localparam logic [2:0] CAL_FAIL    = 3'd6;

    localparam logic [3:0] RESET_LAST  = 4'd15;

    logic [2:0] next_state;
    logic [3:0] next_shift;
    logic [3:0] geared_shift;
    logic [3:0] raised_shift;
    logic [3:0] reset_count;
    logic       at_first_gear;
    logic       first_gear_one_sided;
    logic       last_one_sided;
    logic       last_mostly_early;
    logic       repeated;
    logic       next_lock;
    logic       next_lol;

    assign in_reset    = (state == RESET);
    assign searching   = (state == BAND_SEARCH);
    assign presetting  = (state == FINE_PRESET);
    assign closed_loop = (state == ACQUIRE) || (state == TRACK);
    assign tracking    = (state == TRACK);
    assign cal_fail    = (state == CAL_FAIL);
    assign monitoring  = (state == MONITOR);
    assign leave       = !enable || restart || ratio_changed;

    // The monitor is taken only from a held lock
    assign monitor_accepted = monitor_request && tracking && lock && !leave;
    assign monitor_dropped  = monitor_request && !monitor_accepted;

    // ------------------------------------------------------------ band step
    // The band steps only after the integer has rested at 0 or 30 through
    // two whole one-sided windows in a row. A clamp reached during phase
    // capture leaves within a window and must not move the band.
    logic high_throughout;
    logic low_throughout;
    logic rested_high;
    logic rested_low;
    logic rested_high_before;
    logic rested_low_before;
    logic want_faster;
    logic want_slower;
    logic hop;

    assign rested_high = window_done && one_sided && high_throughout && (integer_part == 5'd30);
    assign rested_low  = window_done && one_sided && low_throughout  && (integer_part == 5'd0);
    assign want_faster = closed_loop && rested_high && rested_high_before;
    assign want_slower = closed_loop && rested_low  && rested_low_before;

    // Band 0 is the fastest; the band never wraps past 0 or 31
    assign hop_faster  = !leave && !monitor_accepted && want_faster && (band != 5'd0);
    assign hop_slower  = !leave && !monitor_accepted && want_slower && (band != 5'd31);
    assign hop         = hop_faster || hop_slower;

    // Gear steps, stopping at the last and first gears
    assign geared_shift  = ({1'b0, shift} + 5'd2 >= {1'b0, last_shift}) ? last_shift
                                                                       : shift + 4'd2;
    assign raised_shift  = ({1'b0, shift} <= {1'b0, first_shift} + 5'd2) ? first_shift
                                                                        : shift - 4'd2;
    assign at_first_gear = (shift == first_shift);

    // One-sided twice in a row with one sign, as a frequency error is
    assign repeated      = one_sided && last_one_sided && (mostly_early == last_mostly_early);

    // Next state
    always_comb begin
        next_state = state;
        next_shift = shift;
        next_lock  = lock;
        next_lol   = lol;

        case (state)
            RESET: begin
                next_lock = 1'b0;
                next_lol  = 1'b0;
                if (enable && reset_count == RESET_LAST) begin
                    next_shift = first_shift;
                    if (!preset_enable)
                        next_state = BAND_SEARCH;
                    else if (preset_track) begin
                        next_state = TRACK;
                        next_shift = last_shift;
                    end else
                        next_state = ACQUIRE;
                end
            end

            BAND_SEARCH: begin
                if (leave)
                    next_state = RESET;
                else if (search_done)
                    next_state = FINE_PRESET;
            end

            FINE_PRESET: begin
                if (leave)
                    next_state = RESET;
                else if (preset_fail)
                    next_state = CAL_FAIL;
                else if (preset_done)
                    next_state = ACQUIRE;
            end

            CAL_FAIL: begin
                if (leave)
                    next_state = RESET;
            end

            // A window that is not one-sided steps the gear down. The slow
            // proportional path correlates the decisions, so waiting for a
            // balanced window at every gear stalled the lock under noise.
            ACQUIRE: begin
                if (leave)
                    next_state = RESET;
                else if (hop)
                    next_shift = first_shift;
                else if (window_done && !one_sided) begin
                    next_shift = geared_shift;
                    if (geared_shift == last_shift)
                        next_state = TRACK;
                end
            end

            // Gear follows the error, lol only at the first gear. Near lock
            // the decisions are correlated over about 16 cycles, so a single
            // one-sided window, such as the modulator's rest near a whole
            // code gives, neither raises the gear nor holds lock off.
            TRACK: begin
                if (leave)
                    next_state = RESET;
                else if (monitor_accepted)
                    next_state = MONITOR;
                else if (hop) begin
                    next_state = ACQUIRE;
                    next_shift = first_shift;
                    next_lol   = 1'b1;
                end else if (window_done && repeated && at_first_gear && first_gear_one_sided) begin
                    next_state = ACQUIRE;
                    next_shift = first_shift;
                    next_lol   = 1'b1;
                end else if (window_done && repeated)
                    next_shift = raised_shift;
                else if (window_done && !one_sided) begin
                    if (balanced)
                        next_shift = geared_shift;
                    next_lock = 1'b1;
                    next_lol  = 1'b0;
                end
            end

            // The accumulator stays frozen, so ACQUIRE starts at the code held
            MONITOR: begin
                if (leave)
                    next_state = RESET;
                else if (monitor_finished) begin
                    next_state = ACQUIRE;
                    next_shift = first_shift;
                end
            end

            default:
                next_state = RESET;
        endcase

        if (next_state != TRACK)
            next_lock = 1'b0;
    end

    assign clear_detector = (next_state != state) || hop;

    // State registers
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state                <= RESET;
            shift                <= 4'd4;
            reset_count          <= '0;
            first_gear_one_sided <= 1'b0;
            last_one_sided       <= 1'b0;
            last_mostly_early    <= 1'b0;
            lock                 <= 1'b0;
            lol                  <= 1'b0;
            high_throughout      <= 1'b1;
            low_throughout       <= 1'b1;
            rested_high_before   <= 1'b0;
            rested_low_before    <= 1'b0;
            band_stuck           <= 1'b0;
        end else begin
            state <= next_state;
            shift <= next_shift;
            lock  <= next_lock;
            lol   <= next_lol;

            if (state != RESET || !enable)
                reset_count <= '0;
            else if (reset_count != RESET_LAST)
                reset_count <= reset_count + 4'd1;

            // One-sided window taken at the first gear
            if (clear_detector)
                first_gear_one_sided <= 1'b0;
            else if (window_done)
                first_gear_one_sided <= one_sided && at_first_gear;

            // Sign of the last window
            if (clear_detector)
                last_one_sided <= 1'b0;
            else if (window_done) begin
                last_one_sided    <= one_sided;
                last_mostly_early <= mostly_early;
            end

            // Integer resting at a clamp
            if (clear_detector || window_done || !closed_loop) begin
                high_throughout <= 1'b1;
                low_throughout  <= 1'b1;
            end else begin
                high_throughout <= high_throughout && (integer_part == 5'd30);
                low_throughout  <= low_throughout  && (integer_part == 5'd0);
            end

            if (clear_detector) begin
                rested_high_before <= 1'b0;
                rested_low_before  <= 1'b0;
            end else if (window_done) begin
                rested_high_before <= rested_high;
                rested_low_before  <= rested_low;
            end

            // Loop resting beyond an end band
            if (in_reset)
                band_stuck <= 1'b0;
            else if ((want_faster && band == 5'd0) || (want_slower && band == 5'd31))
                band_stuck <= 1'b1;
            else if (window_done && !rested_high && !rested_low)
                band_stuck <= 1'b0;
        end
    end

    // Run, PFD enable and divider release share one edge
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            run       <= 1'b0;
            pfd_en    <= 1'b0;
            div_rst_n <= 1'b0;
        end else begin
            run       <= (next_state != RESET) && (next_state != CAL_FAIL);
            pfd_en    <= (next_state == ACQUIRE) || (next_state == TRACK);
            div_rst_n <= (next_state != RESET) && (next_state != CAL_FAIL);
        end
    end

endmodule
