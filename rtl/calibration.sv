// ------------------------------------------------------------------------------
// calibration.sv  Band search, fine preset, band step fit
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module calibration (
    input  logic        clock,
    input  logic        reset_n,

    // Sequencer
    input  logic        in_reset,
    input  logic        searching,
    input  logic        presetting,
    input  logic [4:0]  reset_band,
    input  logic        hop_faster,
    input  logic        hop_slower,
    output logic        search_done,
    output logic        preset_done,
    output logic        preset_fail,

    // fb count in the ref domain
    input  logic [9:0]  count,

    // Codes
    output logic [4:0]  band,
    output logic [4:0]  preset_integer,
    output logic [18:0] band_step
);

    // ------------------------------------------------------------ constants
    localparam logic [3:0]  SETTLE_LAST   = 4'd3;
    localparam logic [18:0] STEP_MAXIMUM  = {5'd30, 14'h3fff};

    // Used after a PRESET start, where no search counts exist
    localparam logic [18:0] STEP_DEFAULT  = {5'd16, 14'd0};

    localparam logic [5:0]  FIT_CYCLES    = 6'd40;

    // ------------------------------------------------------------ window timing
    logic        need_count;
    logic        counting;
    logic [3:0]  settle;
    logic [8:0]  timer;
    logic [9:0]  start;
    logic [9:0]  measured;
    logic [8:0]  last_cycle;
    logic [2:0]  bit_index;
    logic        window_end;
    logic        active;

    assign active   = searching || (presetting && need_count);
    assign measured = count - start;

    // 32-cycle windows for bits 4 to 2, 64 for bit 1, 256 for bit 0 and the preset
    always_comb begin
        if (presetting || bit_index == 3'd0)
            last_cycle = 9'd255;
        else if (bit_index == 3'd1)
            last_cycle = 9'd63;
        else
            last_cycle = 9'd31;
    end

    assign window_end = active && counting && (timer == last_cycle);

    // ------------------------------------------------------------ search decision
    // A bit is kept while the count at the trial band is at least the target
    // less half a band step. The step is taken as 1/64 of the count, about
    // half a band near mid-range, so the search ends on the band whose
    // fine 16 lies nearest the target.
    logic [15:0] scaled_count;
    logic [15:0] threshold;
    logic        keep;
    logic [4:0]  decided_band;
    logic [12:0] normalized;

    assign scaled_count = {measured, 6'd0};
    assign threshold    = ({7'd0, last_cycle} + 16'd1) * 16'd63;
    assign keep         = scaled_count >= threshold;

    always_comb begin
        decided_band = band;
        if (!keep)
            decided_band[bit_index] = 1'b0;
        if (bit_index != 3'd0)
            decided_band[bit_index - 3'd1] = 1'b1;
    end

    // Every count scaled to a 256-cycle window
    always_comb begin
        if (bit_index == 3'd0)
            normalized = {3'd0, measured};
        else if (bit_index == 3'd1)
            normalized = {1'b0, measured, 2'd0};
        else
            normalized = {measured, 3'd0};
    end

    // ------------------------------------------------------------ fit sums
    logic [7:0]  sum_band;
    logic [15:0] sum_count;
    logic [20:0] sum_product;
    logic [12:0] sum_square;

    // ------------------------------------------------------------ fine preset
    // The 256-cycle count moves by 0.53 to 0.63 of a count per fine code
    // over the corners, so the preset is 16 plus 7/4 of a code per count
    // of error, rounded.
    logic               recounted;
    logic [9:0]         last_measured;
    logic signed [12:0] preset_value;
    logic               fit_done;
    logic               evaluate;
    logic               too_slow;
    logic               too_fast;
    logic               acceptable;
    logic               in_range;
    logic [4:0]         clamped;

    logic signed [12:0] count_error;

    assign count_error  = 13'sd256 - $signed({3'd0, last_measured});
    assign preset_value = 13'sd16 + ((13'sd7 * count_error + 13'sd2) >>> 2);
    assign evaluate     = presetting && !need_count;
    assign too_slow     = preset_value > 13'sd28;
    assign too_fast     = preset_value < 13'sd2;
    assign acceptable       = !too_slow && !too_fast;
    assign in_range     = (preset_value >= 13'sd0) && (preset_value <= 13'sd30);

    assign clamped = (preset_value > 13'sd30) ? 5'd30
                   : (preset_value < 13'sd0)  ? 5'd0
                   : preset_value[4:0];

    assign search_done    = searching && window_end && (bit_index == 3'd0);
    assign preset_integer = clamped;

    // Outside 2 to 28 the band steps once and counts again. After that
    // recount, or at an end band, any preset from 0 to 30 is taken.
    logic step_band;

    always_comb begin
        preset_done = 1'b0;
        preset_fail = 1'b0;
        step_band   = 1'b0;
        if (evaluate) begin
            if (acceptable)
                preset_done = 1'b1;
            else if ((too_slow && band == 5'd0) || (too_fast && band == 5'd31)) begin
                preset_done = in_range;
                preset_fail = !in_range;
            end else if (recounted)
                preset_done = 1'b1;
            else
                step_band = 1'b1;
        end
    end

    // ------------------------------------------------------------ band step fit
    // Least-squares slope of the search counts against band, by a serial
    // divider started on entry to FINE_PRESET. The preset does not wait for
    // it: the divider finishes within 40 cycles, in ACQUIRE if need be, and
    // a band step takes two closed-loop windows at least.
    logic signed [24:0] numerator;
    logic        [15:0] denominator;
    logic        [39:0] dividend;
    logic        [16:0] remainder;
    logic        [16:0] trial;
    logic        [39:0] quotient;
    logic        [5:0]  fit_count;
    logic               fit_loaded;

    assign numerator   = $signed({4'd0, sum_product}) * 25'sd5
                       - $signed({17'd0, sum_band}) * $signed({9'd0, sum_count});
    assign denominator = {3'd0, sum_square} * 16'd5 - {8'd0, sum_band} * {8'd0, sum_band};
    assign trial       = {remainder[15:0], dividend[39]};
    assign fit_done    = fit_loaded && (fit_count == 6'd0);

    // ------------------------------------------------------------ registers
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            band          <= 5'd16;
            counting      <= 1'b0;
            settle        <= '0;
            timer         <= '0;
            start         <= '0;
            bit_index     <= 3'd4;
            sum_band      <= '0;
            sum_count     <= '0;
            sum_product   <= '0;
            sum_square    <= '0;
            need_count    <= 1'b0;
            recounted     <= 1'b0;
            last_measured <= '0;
            dividend      <= '0;
            remainder     <= '0;
            quotient      <= '0;
            fit_count     <= '0;
            fit_loaded    <= 1'b0;
            band_step     <= STEP_DEFAULT;
        end else if (in_reset) begin
            band          <= reset_band;
            counting      <= 1'b0;
            settle        <= '0;
            timer         <= '0;
            bit_index     <= 3'd4;
            sum_band      <= '0;
            sum_count     <= '0;
            sum_product   <= '0;
            sum_square    <= '0;
            need_count    <= 1'b0;
            recounted     <= 1'b0;
            fit_count     <= '0;
            fit_loaded    <= 1'b0;
            band_step     <= STEP_DEFAULT;
        end else begin
            // Window: settle after a band change, then count
            if (active && !counting) begin
                if (settle == SETTLE_LAST) begin
                    counting <= 1'b1;
                    start    <= count;
                    timer    <= '0;
                end
                settle <= settle + 4'd1;
            end else if (window_end) begin
                counting <= 1'b0;
                settle   <= '0;
            end else if (counting)
                timer <= timer + 9'd1;

            // Search bits
            if (searching && window_end) begin
                band        <= decided_band;
                bit_index   <= (bit_index == 3'd0) ? 3'd0 : bit_index - 3'd1;
                sum_band    <= sum_band + {3'd0, band};
                sum_count   <= sum_count + {3'd0, normalized};
                sum_product <= sum_product + {3'd0, band} * {8'd0, normalized};
                sum_square  <= sum_square + {8'd0, band} * {8'd0, band};
                if (bit_index == 3'd0) begin
                    last_measured <= measured;
                    need_count    <= !keep;
                end
            end

            // Fine preset counts and band steps
            if (presetting && need_count && window_end) begin
                last_measured <= measured;
                need_count    <= 1'b0;
            end
            if (step_band) begin
                band       <= too_slow ? band - 5'd1 : band + 5'd1;
                recounted  <= 1'b1;
                need_count <= 1'b1;
            end

            // Fit divider
            if (presetting && !fit_loaded) begin
                fit_loaded <= 1'b1;
                fit_count  <= FIT_CYCLES;
                remainder  <= '0;
                quotient   <= '0;
                dividend   <= (numerator < 0) ? {25'(-numerator), 15'd0} : 40'd0;
            end else if (fit_loaded && fit_count != 6'd0) begin
                fit_count <= fit_count - 6'd1;
                dividend  <= {dividend[38:0], 1'b0};
                if (trial >= {1'b0, denominator}) begin
                    remainder <= trial - {1'b0, denominator};
                    quotient  <= {quotient[38:0], 1'b1};
                end else begin
                    remainder <= trial;
                    quotient  <= {quotient[38:0], 1'b0};
                end
            end else if (fit_done) begin
                band_step <= (quotient > {21'd0, STEP_MAXIMUM}) ? STEP_MAXIMUM : quotient[18:0];
            end

            // Band steps in the closed loop
            if (hop_faster)
                band <= band - 5'd1;
            else if (hop_slower)
                band <= band + 5'd1;
        end
    end

endmodule
