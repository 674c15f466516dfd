// ------------------------------------------------------------------------------
// tb_gears.sv  Gear steps in ACQUIRE and TRACK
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
        window_then(29, 4, ACQUIRE);
        window_then(3, 4, ACQUIRE);
        window_then(21, 6, ACQUIRE);
        window_then(28, 6, ACQUIRE);
        window_then(27, 8, ACQUIRE);
        window_then(16, 10, ACQUIRE);
        check(!lock, "no lock in ACQUIRE");
        window_then(5, 12, TRACK);
        check(!lock, "lock waits for a window in TRACK");
        read_register(STATUS, value);
        check(value[15:12] == 4'd12 && value[10:8] == TRACK, "STATUS shows the last gear and TRACK");

        align_window();
        window_then(21, 12, TRACK);
        check(lock && !lol, "a window of 21 sets lock");
        window_then(15, 12, TRACK);
        check(lock, "lock held after a balanced window");

        // ------------------------------------------------------------ TRACK gears
        window_then(28, 12, TRACK);
        check(lock && !lol, "a single one-sided window holds the gear and lock");
        window_then(28, 10, TRACK);
        check(lock && !lol, "two early one-sided windows raise the gear and keep lock");
        read_register(STATUS, value);
        check(value[15:12] == 4'd10, "STATUS shows the raised gear");
        window_then(21, 10, TRACK);
        check(lock && !lol, "a window of 21 keeps the raised gear and lock");
        window_then(24, 10, TRACK);
        window_then(16, 12, TRACK);
        window_then(16, 12, TRACK);

        // Opposite signs
        window_then(0, 12, TRACK);
        window_then(32, 12, TRACK);
        window_then(0, 12, TRACK);
        check(lock && !lol, "one-sided windows of opposite sign hold the gear and lock");

        // Late windows up to the first gear
        window_then(2, 10, TRACK);
        window_then(4, 8, TRACK);
        window_then(3, 6, TRACK);
        window_then(1, 4, TRACK);
        check(lock && !lol, "lock held while the gear rises to the first");
        window_then(32, 4, TRACK);
        window_then(0, 4, TRACK);
        window_then(32, 4, TRACK);
        check(lock && !lol, "one-sided windows of opposite sign at the first gear keep lock");

        // Windows apart
        window_then(23, 4, TRACK);
        window_then(29, 4, TRACK);
        window_then(23, 4, TRACK);
        window_then(29, 4, TRACK);
        check(lock && !lol, "one-sided windows at the first gear apart keep lock");
        window_then(12, 6, TRACK);
        window_then(29, 6, TRACK);
        window_then(20, 8, TRACK);
        window_then(29, 8, TRACK);
        window_then(23, 8, TRACK);
        check(lock && !lol, "one-sided windows apart hold the gear and lock");

        // ------------------------------------------------------------ thresholds from GAIN
        write_register(GAIN, gain_word(6, 10, 4, 28));
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 4);
        check(!lock && !run, "restart drops lock and stops the DCO");
        wait_state(ACQUIRE, 30);
        check(dut.shift == 4'd6, "first gear from GAIN");
        align_window();
        window_then(29, 6, ACQUIRE);
        window_then(19, 8, ACQUIRE);
        window_then(14, 10, TRACK);
        window_then(19, 10, TRACK);
        check(lock, "a window of 19 sets lock");
        window_then(31, 10, TRACK);
        window_then(31, 8, TRACK);
        window_then(19, 8, TRACK);
        check(lock && dut.shift == 4'd8, "19 of 32 is not balanced at 4 and holds the gear");
        window_then(18, 10, TRACK);
        check(lock && dut.shift == 4'd10, "18 of 32 is balanced at 4 and lowers the gear");
        window_then(31, 10, TRACK);
        window_then(31, 8, TRACK);
        window_then(31, 6, TRACK);
        window_then(31, 6, TRACK);
        check(!lol, "the raised gear stops at the first from GAIN");
        window_then(18, 8, TRACK);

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
        window_then(30, 12, TRACK);
        window_then(30, 10, TRACK);
        window_then(30, 8, TRACK);
        window_then(30, 6, TRACK);
        window_then(30, 5, TRACK);
        check(!lol, "the raised gear stops at the first");
        window_then(16, 7, TRACK);
        window_then(16, 9, TRACK);
        window_then(16, 11, TRACK);
        window_then(16, 12, TRACK);
        window_then(16, 12, TRACK);

        // ------------------------------------------------------------ adjacent gears
        // The loop bench's settling run tracks at 2^-5 with 2^-4 above it
        write_register(GAIN, gain_word(4, 5, 8, 28));
        write_register(PRESET, preset_word(16, 16, 1));
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 4);
        wait_state(TRACK, 30);
        check(dut.shift == 4'd5, "PRESET starts TRACK at the last gear");
        align_window();
        window_then(16, 5, TRACK);
        window_then(28, 5, TRACK);
        window_then(28, 4, TRACK);
        window_then(27, 4, TRACK);
        window_then(16, 5, TRACK);
        check(lock && !lol, "lock held over a raise between adjacent gears");

        finish_bench();
    end

endmodule
