// ------------------------------------------------------------------------------
// neetick_ctrl.sv  Neetick loop logic top level
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module neetick_ctrl (
    input  logic        \ref ,
    input  logic        fb,
    input  logic        rst_n,
    input  logic        early,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [31:0] fine,
    output logic [4:0]  band,
    output logic        run,
    output logic        pfd_en,
    output logic        div_rst_n,
    output logic [1:0]  div_sel,
    output logic        lock,
    output logic        lol
);

    // ------------------------------------------------------------ clock
    // ref is a SystemVerilog keyword, so the port is an escaped identifier
    // and is renamed here once.
    logic clock;

    assign clock = \ref ;

    // ------------------------------------------------------------ reset
    logic reset_n;

    reset_sync u_reset_sync (
        .clock       (clock),
        .reset_in_n  (rst_n),
        .reset_out_n (reset_n)
    );

    // ------------------------------------------------------------ decision capture
    // The BBPD can take most of a cycle to resolve near lock, so early is
    // sampled on the falling edge of ref and used on the next rising edge.
    logic early_sampled;

    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n)
            early_sampled <= 1'b0;
        else
            early_sampled <= early;
    end

    // ------------------------------------------------------------ registers
    logic        enable;
    logic [1:0]  ratio;
    logic        monitor_request;
    logic        restart;
    logic        ratio_changed;
    logic [4:0]  preset_band;
    logic [4:0]  preset_integer;
    logic        preset_track;
    logic        preset_enable;
    logic [13:0] preset_fraction;
    logic [3:0]  first_shift;
    logic [3:0]  last_shift;
    logic [3:0]  balanced_limit;
    logic [3:0]  one_sided_limit;
    logic [15:0] monitor_target;
    logic [15:0] monitor_tolerance;
    logic [3:0]  monitor_code;

    logic [2:0]  state;
    logic [3:0]  shift;
    logic [4:0]  code;
    logic [4:0]  next_code;
    logic [18:0] accumulated;
    logic        band_limit;
    logic        band_stuck;
    logic        cal_fail;
    logic        monitor_done;
    logic        monitor_pass;
    logic        request_dropped;
    logic [12:0] frequency_count;
    logic [13:0] gain_count;

    assign band_limit = (band == 5'd0) || (band == 5'd31);

    register_block u_registers (
        .clock             (clock),
        .reset_n           (reset_n),
        .addr              (addr),
        .wdata             (wdata),
        .we                (we),
        .rdata             (rdata),
        .lock              (lock),
        .lol               (lol),
        .band_limit        (band_limit),
        .band_stuck        (band_stuck),
        .cal_fail          (cal_fail),
        .state             (state),
        .shift             (shift),
        .code              (code),
        .integer_part      (accumulated[18:14]),
        .band              (band),
        .monitor_done      (monitor_done),
        .monitor_pass      (monitor_pass),
        .request_dropped   (request_dropped),
        .frequency_count   (frequency_count),
        .gain_count        (gain_count),
        .enable            (enable),
        .div_sel           (ratio),
        .monitor_request   (monitor_request),
        .restart           (restart),
        .ratio_changed     (ratio_changed),
        .preset_band       (preset_band),
        .preset_integer    (preset_integer),
        .preset_track      (preset_track),
        .preset_enable     (preset_enable),
        .preset_fraction   (preset_fraction),
        .first_shift       (first_shift),
        .last_shift        (last_shift),
        .balanced_limit    (balanced_limit),
        .one_sided_limit   (one_sided_limit),
        .monitor_target    (monitor_target),
        .monitor_tolerance (monitor_tolerance),
        .monitor_code      (monitor_code)
    );

    // ------------------------------------------------------------ sequencer
    logic in_reset;
    logic searching;
    logic presetting;
    logic search_done;
    logic preset_done;
    logic preset_fail;
    logic hop_faster;
    logic hop_slower;
    logic closed_loop;
    logic tracking;
    logic clear_detector;
    logic window_done;
    logic balanced;
    logic one_sided;
    logic mostly_early;
    logic monitor_finished;
    logic monitor_accepted;
    logic monitor_dropped;
    logic monitoring;
    logic leave;

    sequencer u_sequencer (
        .clock            (clock),
        .reset_n          (reset_n),
        .enable           (enable),
        .restart          (restart),
        .ratio_changed    (ratio_changed),
        .preset_enable    (preset_enable),
        .preset_track     (preset_track),
        .monitor_request  (monitor_request),
        .monitor_finished (monitor_finished),
        .monitor_accepted (monitor_accepted),
        .monitor_dropped  (monitor_dropped),
        .monitoring       (monitoring),
        .leave            (leave),
        .search_done      (search_done),
        .preset_done      (preset_done),
        .preset_fail      (preset_fail),
        .integer_part     (accumulated[18:14]),
        .band             (band),
        .hop_faster       (hop_faster),
        .hop_slower       (hop_slower),
        .band_stuck       (band_stuck),
        .first_shift      (first_shift),
        .last_shift       (last_shift),
        .window_done      (window_done),
        .balanced         (balanced),
        .one_sided        (one_sided),
        .mostly_early     (mostly_early),
        .clear_detector   (clear_detector),
        .state            (state),
        .shift            (shift),
        .in_reset         (in_reset),
        .searching        (searching),
        .presetting       (presetting),
        .closed_loop      (closed_loop),
        .tracking         (tracking),
        .cal_fail         (cal_fail),
        .run              (run),
        .pfd_en           (pfd_en),
        .div_rst_n        (div_rst_n),
        .lock             (lock),
        .lol              (lol)
    );

    lock_detector u_lock_detector (
        .clock           (clock),
        .reset_n         (reset_n),
        .clear           (clear_detector),
        .enable          (closed_loop),
        .early           (early_sampled),
        .balanced_limit  (balanced_limit),
        .one_sided_limit (one_sided_limit),
        .window_done     (window_done),
        .balanced        (balanced),
        .one_sided       (one_sided),
        .mostly_early    (mostly_early)
    );

    // ------------------------------------------------------------ calibration
    logic [12:0] fb_count;
    logic [4:0]  found_integer;
    logic [18:0] band_step;

    fb_counter u_fb_counter (
        .clock   (clock),
        .fb      (fb),
        .reset_n (reset_n),
        .count   (fb_count)
    );

    calibration u_calibration (
        .clock          (clock),
        .reset_n        (reset_n),
        .in_reset       (in_reset),
        .searching      (searching),
        .presetting     (presetting),
        .reset_band     (preset_enable ? preset_band : 5'd16),
        .hop_faster     (hop_faster),
        .hop_slower     (hop_slower),
        .search_done    (search_done),
        .preset_done    (preset_done),
        .preset_fail    (preset_fail),
        .count          (fb_count[9:0]),
        .band           (band),
        .preset_integer (found_integer),
        .band_step      (band_step)
    );

    // ------------------------------------------------------------ integral path
    // PRESET is applied throughout RESET, so the code lines have settled
    // before run rises.
    localparam logic [18:0] MAXIMUM = {5'd30, 14'h3fff};

    logic [18:0] start_value;
    logic [18:0] load_value;
    logic [19:0] raised;
    logic        load;

    assign start_value = preset_enable ? {preset_integer, preset_fraction}
                                       : {5'd16, 14'd0};

    // A band step moves the accumulator the other way by the fitted step
    assign raised = {1'b0, accumulated} + {1'b0, band_step};

    assign load_value = in_reset    ? start_value
                      : preset_done ? {found_integer, 14'd0}
                      : hop_faster  ? ((accumulated < band_step) ? 19'd0 : accumulated - band_step)
                      : (raised > {1'b0, MAXIMUM}) ? MAXIMUM : raised[18:0];

    assign load = in_reset || preset_done || hop_faster || hop_slower;

    accumulator u_accumulator (
        .clock     (clock),
        .reset_n   (reset_n),
        .load      (load),
        .preset    (load_value),
        .integrate (closed_loop),
        .early     (early_sampled),
        .shift     (shift),
        .value     (accumulated)
    );

    // ------------------------------------------------------------ monitor
    logic       dither;
    logic       drive;
    logic [4:0] drive_code;

    monitor u_monitor (
        .clock           (clock),
        .reset_n         (reset_n),
        .accepted        (monitor_accepted),
        .dropped         (monitor_dropped),
        .active          (monitoring),
        .in_reset        (in_reset),
        .abort           (leave),
        .finished        (monitor_finished),
        .count           (fb_count),
        .target          (monitor_target),
        .tolerance       (monitor_tolerance),
        .low_code        (monitor_code),
        .frequency_count (frequency_count),
        .gain_count      (gain_count),
        .done            (monitor_done),
        .pass            (monitor_pass),
        .request_dropped (request_dropped),
        .dither          (dither),
        .drive           (drive),
        .drive_code      (drive_code)
    );

    delta_sigma u_delta_sigma (
        .clock       (clock),
        .reset_n     (reset_n),
        .enable      (closed_loop || dither),
        .accumulator (accumulated),
        .next_code   (next_code),
        .code        (code)
    );

    // ------------------------------------------------------------ code lines
    logic [31:0] next_fine;
    logic [4:0]  line_code;
    logic [4:0]  decoded_code;

    assign decoded_code = drive ? drive_code : next_code;

    thermometer u_thermometer (
        .code  (decoded_code),
        .lines (next_fine)
    );

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            fine      <= {16'd0, 16'hffff};
            line_code <= 5'd16;
            div_sel   <= 2'd2;
        end else begin
            fine      <= next_fine;
            line_code <= decoded_code;
            if (in_reset)
                div_sel <= ratio;
        end
    end

endmodule
