// ------------------------------------------------------------------------------
// tb_monitor.sv  Monitor request, counts, results and aborts
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_monitor;

    `include "host.svh"

    localparam logic [15:0] REQUEST = 16'h000d;
    localparam logic [15:0] RESTART = 16'h0015;

    logic [15:0] value;

    // Balanced windows until lock, from ACQUIRE or TRACK
    task automatic lock_again(input int limit);
        int windows = 0;
        align_window();
        while (!lock && windows < limit) begin
            play_window(16);
            windows++;
        end
        check(lock, $sformatf("lock within %0d balanced windows", limit));
    endtask

    // One request in lock with every decision early, so a live accumulator would move
    task automatic run_monitor(input int low_code, input int target, input bit expect_pass);
        logic [18:0] frozen;
        int          low_cycles  = 0;
        int          high_cycles = 0;
        int          waited      = 0;
        bit          moved       = 0;
        bit          proportional = 0;

        write_register(MON_CODE, low_code[15:0]);
        write_register(MON_TARGET, target[15:0]);
        write_register(CTRL, REQUEST);
        wait_state(MONITOR, 4);
        frozen = dut.u_accumulator.value;
        read_register(STATUS, value);
        check(!value[7] && !value[4] && !value[6], "a request taken clears dropped, done and pass");

        early = 1'b1;
        while (dut.state === MONITOR && waited < 13000) begin
            tick();
            waited++;
            if (dut.state !== MONITOR)
                break;
            moved        |= (dut.u_accumulator.value !== frozen);
            proportional |= pfd_en;
            if (dut.line_code == 5'(low_code))
                low_cycles++;
            else if (dut.line_code == 5'(low_code + 16))
                high_cycles++;
        end
        early = 1'b0;

        check(waited == 12312, $sformatf("MONITOR lasts 12312 cycles, took %0d", waited));
        check(!moved && !proportional, "accumulator frozen and pfd_en low throughout");
        check(low_cycles >= 4096 && high_cycles >= 4096,
              $sformatf("codes %0d and %0d held through their counts (%0d and %0d cycles)",
                        low_code, low_code + 16, low_cycles, high_cycles));
        check(dut.state == ACQUIRE && dut.shift == 4'd4, "back to ACQUIRE at the first gear");

        // fb follows ref, so every window holds exactly 4096 edges
        read_register(MON_COUNT, value);
        check(value == 16'd4096, $sformatf("MON_COUNT reads 4096, not wrapped (%0d)", value));
        read_register(MON_GAIN, value);
        check(value == 16'd0, $sformatf("MON_GAIN reads 0 with fb tied to ref (%0d)", $signed(value)));
        read_register(STATUS, value);
        check(value[4] && value[6] == expect_pass,
              $sformatf("done set, pass %0d for MON_TARGET %0d", expect_pass, target));
        lock_again(8);
    endtask

    initial begin
        power_up();

        // ------------------------------------------------------------ dropped requests
        write_register(CTRL, REQUEST);
        tick(2);
        read_register(STATUS, value);
        check(value[7] && dut.state == RESET_STATE, "a request in RESET is dropped and flagged");
        write_register(PRESET, preset_word(16, 20, 1));
        wait_state(TRACK, 30);
        write_register(CTRL, REQUEST);
        tick(2);
        check(dut.state == TRACK && !lock, "a request in TRACK before lock is dropped");
        lock_again(4);

        // ------------------------------------------------------------ counts and pass bit
        run_monitor(8, 4096, 1);
        run_monitor(0, 4098, 1);
        run_monitor(15, 4099, 0);
        run_monitor(15, 4094, 1);

        // ------------------------------------------------------------ results held
        align_window();
        repeat (16) play_window(16);
        read_register(MON_COUNT, value);
        check(value == 16'd4096, "MON_COUNT held after the loop locks again");
        read_register(STATUS, value);
        check(value[4] && value[6], "done and pass held after the loop locks again");

        // ------------------------------------------------------------ restart during a count
        write_register(MON_TARGET, 16'd4096);
        write_register(CTRL, REQUEST);
        wait_state(MONITOR, 4);
        tick(6000);
        write_register(CTRL, RESTART);
        wait_state(RESET_STATE, 4);
        read_register(STATUS, value);
        check(!value[4] && !value[6], "a restart during a count leaves neither done nor pass");
        check(!run && !pfd_en, "RESET stops the loop");

        finish_bench();
    end

endmodule
