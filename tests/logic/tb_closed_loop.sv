// ------------------------------------------------------------------------------
// tb_closed_loop.sv  Acquisition and lock against a sampled loop
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_closed_loop;

    `include "host.svh"

    // Proportional gain, fb shift per fine code and cycle, and BBPD noise
    localparam real KP       = 0.13;
    localparam real STEP_PS  = 4.9;
    localparam int  NOISE_FS = 1500;
    localparam int  SEED     = 7;

    real target   = 20.3;
    real error_ps = 0.0;
    int  seed     = SEED;
    bit  model_on = 0;

    int       lol_events;
    int       lock_cycle;
    int       settle_cycles;
    real      code_sum;
    bit       lock_dropped;
    bit [3:0] lowest_shift;

    // Phase error after each edge, positive when fb is late
    always @(posedge clock) begin
        if (model_on) begin
            #0.2;
            error_ps = (1.0 - KP) * error_ps - (dut.code - target) * STEP_PS
                     + $dist_normal(seed, 0, NOISE_FS) / 1000.0;
            early = (error_ps < 0.0);
        end
    end

    always @(posedge lol) lol_events++;

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            tick();
            cycles++;
        end
    endtask

    initial begin
        cycle_limit = 20000;
        power_up();
        write_register(PRESET, preset_word(16, 16, 0));
        wait_state(ACQUIRE, 30);
        model_on = 1;

        // ------------------------------------------------------------ acquisition
        wait_lock(1000, lock_cycle);
        $display("lock_cycles = %0d", lock_cycle);
        check(lock, $sformatf("lock %0d cycles after ACQUIRE, within 1000", lock_cycle));
        check(dut.shift == 4'd12, "last gear in lock");
        check(lol_events == 0, "no lol on the way to lock");

        // ------------------------------------------------------------ hold
        // Single one-sided windows come up here and hold the gear
        code_sum = 0.0;
        lowest_shift = dut.shift;
        repeat (4096) begin
            tick();
            code_sum += dut.code;
            if (dut.shift < lowest_shift)
                lowest_shift = dut.shift;
        end
        check(lock && lol_events == 0, $sformatf("lock held for 4096 cycles, %0d lol", lol_events));
        check(lowest_shift == 4'd12, $sformatf("last gear held for 4096 cycles, lowest shift %0d", lowest_shift));
        check(code_sum / 4096.0 > target - 0.05 && code_sum / 4096.0 < target + 0.05,
              $sformatf("mean code %f near the target %f", code_sum / 4096.0, target));

        // ------------------------------------------------------------ small frequency step
        // 0.7 code (0.15 %) is followed by raised gears with lock held
        target = 21.0;
        lowest_shift = dut.shift;
        lock_dropped = 0;
        repeat (32 * 8) begin
            tick();
            if (dut.shift < lowest_shift)
                lowest_shift = dut.shift;
            if (!lock)
                lock_dropped = 1;
        end
        check(lowest_shift <= 4'd10, $sformatf("a 0.7 code step raises the gear, to shift %0d", lowest_shift));
        check(!lock_dropped && lol_events == 0, $sformatf("lock held through the step, %0d lol", lol_events));
        settle_cycles = 0;
        while (dut.shift != 4'd12 && settle_cycles < 2000) begin
            tick();
            settle_cycles++;
        end
        $display("gear_return_cycles = %0d", settle_cycles + 32 * 8);
        check(dut.shift == 4'd12, "last gear again after the step");
        code_sum = 0.0;
        repeat (1024) begin
            tick();
            code_sum += dut.code;
        end
        check(code_sum / 1024.0 > target - 0.05 && code_sum / 1024.0 < target + 0.05,
              $sformatf("mean code %f near the new target", code_sum / 1024.0));
        check(lock && lol_events == 0, "no lol after the step");

        // ------------------------------------------------------------ large frequency step
        // 4.7 codes leave the decisions one-sided through one held gear,
        // four raised gears and two windows at the first gear. The step
        // lands on a window start, as every wait above ends on one.
        target = 25.7;
        tick(32 * 6);
        check(lock && lol_events == 0, $sformatf("lock held for 6 windows after the step, %0d lol", lol_events));
        tick(32);
        check(lol_events == 1, $sformatf("a 4.7 code step sets lol within 7 windows, %0d", lol_events));
        check(!lock, "lock dropped after the step");
        wait_lock(2000, lock_cycle);
        $display("relock_cycles = %0d", lock_cycle);
        check(lock, $sformatf("lock again after %0d cycles", lock_cycle));
        code_sum = 0.0;
        repeat (1024) begin
            tick();
            code_sum += dut.code;
        end
        check(code_sum / 1024.0 > target - 0.05 && code_sum / 1024.0 < target + 0.05,
              $sformatf("mean code %f near the new target", code_sum / 1024.0));
        check(lol_events == 1, "no further lol");

        finish_bench();
    end

endmodule
