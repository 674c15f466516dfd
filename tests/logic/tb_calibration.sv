// ------------------------------------------------------------------------------
// tb_calibration.sv  Band search, fine preset, CAL_FAIL and band steps
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_calibration;

    `include "host.svh"

    // ---------------------------------------------------------------- oscillator
    // Period map T = T0 (1 + 0.056 band) (1 - code / 512), the shape of the
    // DCO's switched-capacitor bank and constant-step legs.
    localparam real BAND_RATIO = 0.056;

    real base_ps = 300.0;
    int  ratio   = 8;

    function automatic real period_ps(input int band_value, input real code_value);
        return base_ps * (1.0 + BAND_RATIO * band_value) * (1.0 - code_value / 512.0);
    endfunction

    // Places the target (2.5 ns / ratio) at a band and real fine code
    task automatic place_target(input real band_value, input real code_value);
        base_ps = 2500.0 / ratio / ((1.0 + BAND_RATIO * band_value) * (1.0 - code_value / 512.0));
    endtask

    always begin
        fb = 1'b0;
        wait (!fb_follows_ref && run === 1'b1 && div_rst_n === 1'b1);
        while (run === 1'b1 && div_rst_n === 1'b1) begin
            #(ratio * period_ps(band, dut.code) / 2000.0) fb = 1'b1;
            #(ratio * period_ps(band, dut.code) / 2000.0) fb = 1'b0;
        end
    end

    // ---------------------------------------------------------------- Gray crossing
    // The ref-domain count must trail the true edge count by the two
    // synchronizer flops and the Gray register, never more, and must
    // never take a value that was not a count.
    int fb_edges = 0;
    int edges_history[4];
    int crossing_misses = 0;
    int crossing_checks = 0;
    logic [12:0] last_gray = '0;
    int gray_misses = 0;

    always @(posedge fb) fb_edges++;

    always @(posedge dut.u_fb_counter.gray_fb or negedge dut.u_fb_counter.gray_fb or
             dut.u_fb_counter.gray_fb) begin
        if (!$isunknown(dut.u_fb_counter.gray_fb)) begin
            if ($countones(dut.u_fb_counter.gray_fb ^ last_gray) > 1 && dut.u_fb_counter.gray_fb != 0)
                gray_misses++;
            last_gray = dut.u_fb_counter.gray_fb;
        end
    end

    always @(posedge clock) begin
        if (!fb_follows_ref && reset_n_seen()) begin
            int lag;
            lag = (edges_history[2] - int'(dut.u_fb_counter.count)) & 8191;
            crossing_checks++;
            if (lag > 1 && lag < 8190)
                crossing_misses++;
        end
        edges_history[3] = edges_history[2];
        edges_history[2] = edges_history[1];
        edges_history[1] = edges_history[0];
        edges_history[0] = fb_edges;
    end

    function automatic bit reset_n_seen();
        return dut.reset_n === 1'b1 && dut.u_fb_counter.binary_fb != 0;
    endfunction

    // ---------------------------------------------------------------- search run
    logic [15:0] value;
    int  search_cycles;
    int  preset_cycles;
    int  trial_bands[$];
    int  preset_band_steps;
    int  end_state;

    // Restarts the loop and follows the search to ACQUIRE or CAL_FAIL
    task automatic run_search(input int limit = 3000);
        int waited;
        int last_band;
        trial_bands.delete();
        search_cycles     = 0;
        preset_cycles     = 0;
        preset_band_steps = 0;
        write_register(CTRL, {11'd0, 1'b1, 1'b0, 2'(ratio - 6), 1'b1});
        wait_state(RESET_STATE, 4);
        waited = 0;
        while (dut.state != BAND_SEARCH && waited < 40) begin
            tick();
            waited++;
        end
        while (dut.state == BAND_SEARCH && waited < limit) begin
            if (dut.u_calibration.window_end)
                trial_bands.push_back(band);
            tick();
            search_cycles++;
            waited++;
        end
        last_band = band;
        while (dut.state == FINE_PRESET && waited < limit) begin
            tick();
            preset_cycles++;
            waited++;
            if (band != last_band)
                preset_band_steps++;
            last_band = band;
        end
        end_state = dut.state;
        tick(2);
    endtask

    // Expected band: the one whose fine 16 is nearest the target
    function automatic int nearest_band();
        real best;
        int  chosen;
        best   = 1.0e9;
        chosen = 0;
        for (int b = 0; b < 32; b++) begin
            real distance;
            distance = period_ps(b, 16.0) - 2500.0 / ratio;
            if (distance < 0)
                distance = -distance;
            if (distance < best) begin
                best   = distance;
                chosen = b;
            end
        end
        return chosen;
    endfunction

    // A count is only good to one edge, so the search may end one band off
    // with the preset code making up the difference.
    task automatic expect_lock_start(input string what, input int band_wanted, input real code_wanted,
                                     input real code_tolerance);
        real error;
        error = period_ps(band, dut.code) * ratio / 2500.0 - 1.0;
        check(end_state == ACQUIRE, $sformatf("%s: ACQUIRE after the preset, state %0d", what, end_state));
        if (int'(band) == band_wanted)
            check(dut.code >= code_wanted - code_tolerance && dut.code <= code_wanted + code_tolerance,
                  $sformatf("%s: preset code %0d, expected %.1f", what, dut.code, code_wanted));
        else
            check(int'(band) == band_wanted - 1 || int'(band) == band_wanted + 1,
                  $sformatf("%s: band %0d, expected %0d", what, band, band_wanted));
        check(error > -0.008 && error < 0.008,
              $sformatf("%s: preset period %.2f %% from the target", what, 100.0 * error));
    endtask

    int  bands[5] = '{3, 11, 16, 24, 29};
    int  expected_band;
    real band_step_codes;
    real local_step;
    logic [18:0] before_step;
    int  band_before;

    initial begin
        cycle_limit    = 100000;
        fb_follows_ref = 0;
        power_up();

        // ------------------------------------------------------------ search bits and windows
        for (int i = 0; i < 5; i++) begin
            place_target(bands[i], 16.0);
            run_search();
            check(trial_bands.size() == 5, $sformatf("five search windows, saw %0d", trial_bands.size()));
            check(trial_bands[0] == 16, "bit 4 is tried first at band 16");
            check(search_cycles == 3 * (4 + 32) + (4 + 64) + (4 + 256),
                  $sformatf("search takes 3 x 32, 64 and 256 counted cycles, took %0d", search_cycles));
            expect_lock_start($sformatf("target at band %0d code 16", bands[i]), bands[i], 16.0, 2.0);
        end
        check(crossing_checks > 2000 && crossing_misses == 0,
              $sformatf("Gray count trails fb by at most one edge, %0d misses in %0d",
                        crossing_misses, crossing_checks));
        check(gray_misses == 0, $sformatf("Gray count changes one bit at a time, %0d misses", gray_misses));

        // ------------------------------------------------------------ half a band step
        // Target half-way between two bands, a little nearer the slower one
        place_target(12.0, 16.0 - 0.6 * (period_ps(13, 16.0) - period_ps(12, 16.0)) / period_ps(12, 1.0) * 512.0);
        expected_band = nearest_band();
        run_search();
        check(end_state == ACQUIRE && int'(band) >= expected_band - 1 && int'(band) <= expected_band,
              $sformatf("between bands: band %0d, nearest %0d", band, expected_band));

        // ------------------------------------------------------------ band step fit
        place_target(16.0, 16.0);
        run_search();
        band_step_codes = dut.u_calibration.band_step / 16384.0;
        local_step      = (period_ps(band + 1, 16.0) / period_ps(band, 16.0) - 1.0) * 496.0;
        check(band_step_codes > 0.65 * local_step && band_step_codes < 1.35 * local_step,
              $sformatf("fitted band step %.2f codes, local step %.2f", band_step_codes, local_step));

        // ------------------------------------------------------------ preset exit rules
        place_target(31.0, 1.0);
        run_search();
        expect_lock_start("band 31, code 1", 31, 1.0, 2.0);
        check(preset_band_steps == 0, "no band beyond 31 to step to");

        place_target(0.0, 29.5);
        run_search();
        expect_lock_start("band 0, code 29.5", 0, 29.5, 1.5);
        check(preset_band_steps == 0, "no band below 0 to step to");

        // Far from fine 16 in a middle band: one step and one recount
        place_target(20.0, 30.5);
        run_search();
        check(end_state == ACQUIRE, "middle band, code 30.5: ACQUIRE");
        check(preset_band_steps <= 1, $sformatf("at most one band step in FINE_PRESET, saw %0d", preset_band_steps));
        check(preset_band_steps == 0 || preset_cycles > 256,
              "a band step in FINE_PRESET is followed by a 256-cycle recount");
        check(dut.code <= 30, "the preset stays within 0 to 30");
        check(period_ps(band, dut.code) > 2500.0 / ratio * 0.985 && period_ps(band, dut.code) < 2500.0 / ratio * 1.015,
              $sformatf("preset within 1.5 %% of the target, band %0d code %0d", band, dut.code));

        // ------------------------------------------------------------ CAL_FAIL
        place_target(0.0, 30.0);
        base_ps = base_ps * 1.03;
        run_search();
        check(end_state == CAL_FAIL, $sformatf("target beyond band 0 at fine 30 ends in CAL_FAIL, state %0d", end_state));
        read_register(STATUS, value);
        check(value[2] && value[10:8] == CAL_FAIL, "STATUS shows cal_fail");
        tick(5);
        check(!run && !div_rst_n && !pfd_en && !lock, "CAL_FAIL stops the DCO and holds the divider");
        tick(300);
        check(dut.state == CAL_FAIL, "CAL_FAIL holds until a restart");

        place_target(31.0, 0.0);
        base_ps = base_ps * 0.97;
        run_search();
        check(end_state == CAL_FAIL, "target beyond band 31 at fine 0 ends in CAL_FAIL");

        // Restart after the target has come into range
        place_target(16.0, 16.0);
        run_search();
        read_register(STATUS, value);
        check(end_state == ACQUIRE && !value[2], "a restart leaves CAL_FAIL and clears cal_fail");

        // ------------------------------------------------------------ restart and div_sel
        tick(100);
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 4);
        wait_state(BAND_SEARCH, 30);
        check(!pfd_en && run, "restart in ACQUIRE runs the search again");

        ratio = 6;
        place_target(9.0, 14.0);
        run_search();
        check(div_sel == 2'd0, "div_sel reaches the divider in RESET");
        expect_lock_start("divide by 6 after a div_sel change", 9, 14.0, 2.0);

        ratio = 7;
        write_register(CTRL, 16'h0003);
        wait_state(RESET_STATE, 4);
        tick(2);
        check(div_sel == 2'd1, "a div_sel change alone returns to RESET");
        ratio = 8;

        // ------------------------------------------------------------ band step in TRACK
        write_register(PRESET, preset_word(12, 30, 1));
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 4);
        wait_state(TRACK, 40);
        align_window();
        decide(0, 60);
        band_before = band;
        before_step = dut.u_accumulator.value;
        check(band == 5'd12, "one resting window does not step the band");
        decide(0, 4);
        wait_state(ACQUIRE, 40);
        check(int'(band) == band_before - 1, $sformatf("two resting windows step the band faster, band %0d", band));
        check(dut.u_accumulator.value[18:14] == before_step[18:14] - 5'd16,
              "the accumulator moves by the default band step after a PRESET start");
        check(lol, "the band step in TRACK sets lol");

        // Clamp reached inside a window during capture: no band step
        write_register(PRESET, preset_word(12, 28, 0));
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 4);
        wait_state(ACQUIRE, 40);
        decide(0, 40);
        for (int i = 0; i < 200; i++)
            decide(i % 2);
        check(band == 5'd12, "a clamp during phase capture leaves the band alone");

        // Integer at 0 in ACQUIRE steps the band slower
        write_register(PRESET, preset_word(30, 2, 0));
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 4);
        wait_state(ACQUIRE, 40);
        decide(1, 140);
        check(band == 5'd31, $sformatf("integer at 0 in ACQUIRE steps to band 31, band %0d", band));
        decide(1, 600);
        check(band == 5'd31, "the band stops at 31 and never wraps");
        read_register(STATUS, value);
        check(value[5], "STATUS flags the loop resting at band 31");

        finish_bench();
    end

endmodule
