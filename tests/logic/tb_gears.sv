// ------------------------------------------------------------------------------
// tb_gears.sv  Gear steps on balanced windows in ACQUIRE
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_gears;

    `include "host.svh"

    logic [15:0] value;

    // Plays one window and checks the gear and state that follow
    task automatic window_then(input int early_count, input int shift, input logic [2:0] state);
        play_window(early_count);
        check(dut.shift == shift && dut.state == state,
              $sformatf("after a window of %0d early: shift %0d state %0d, expected %0d and %0d",
                        early_count, dut.shift, dut.state, shift, state));
    endtask

    initial begin
        power_up();
        write_register(PRESET, preset_word(16, 16, 0));

        // ------------------------------------------------------------ default gears
        wait_state(ACQUIRE, 30);
        check(run && pfd_en && div_rst_n, "ACQUIRE runs the DCO with the PFD on");
        check(band == 5'd16 && dut.code == 5'd16, "ACQUIRE starts at band 16 and fine 16");
        check(dut.shift == 4'd4, "ACQUIRE starts at 2^-4");
        read_register(STATUS, value);
        check(value[15:12] == 4'd4 && value[10:8] == ACQUIRE, "STATUS shows the gear and ACQUIRE");

        align_window();
        window_then(21, 4, ACQUIRE);
        window_then(11, 4, ACQUIRE);
        window_then(20, 6, ACQUIRE);
        window_then(12, 8, ACQUIRE);
        window_then(22, 8, ACQUIRE);
        window_then(16, 10, ACQUIRE);
        check(!lock, "no lock in ACQUIRE");
        window_then(17, 12, TRACK);
        check(!lock, "lock waits for a balanced window in TRACK");
        read_register(STATUS, value);
        check(value[15:12] == 4'd12 && value[10:8] == TRACK, "STATUS shows the last gear and TRACK");

        align_window();
        window_then(15, 12, TRACK);
        check(lock, "lock after a balanced window in TRACK");

        // ------------------------------------------------------------ thresholds from GAIN
        write_register(GAIN, gain_word(6, 10, 4, 28));
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 4);
        check(!lock && !run, "restart drops lock and stops the DCO");
        wait_state(ACQUIRE, 30);
        check(dut.shift == 4'd6, "first gear from GAIN");
        align_window();
        window_then(19, 6, ACQUIRE);
        window_then(18, 8, ACQUIRE);
        window_then(14, 10, TRACK);

        // ------------------------------------------------------------ odd gear span
        write_register(GAIN, gain_word(5, 12, 8, 28));
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 4);
        wait_state(ACQUIRE, 30);
        align_window();
        window_then(16, 7, ACQUIRE);
        window_then(16, 9, ACQUIRE);
        window_then(16, 11, ACQUIRE);
        window_then(16, 12, TRACK);

        finish_bench();
    end

endmodule
