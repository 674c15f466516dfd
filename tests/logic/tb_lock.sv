// ------------------------------------------------------------------------------
// tb_lock.sv  Lock and loss-of-lock rules in TRACK
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_lock;

    `include "host.svh"

    logic [15:0] value;

    // Gear after each late window from 2^-12
    logic [3:0] expected_shift [6] = '{4'd12, 4'd10, 4'd8, 4'd6, 4'd4, 4'd4};

    task automatic enter_track();
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 4);
        wait_state(TRACK, 30);
        align_window();
    endtask

    initial begin
        power_up();
        write_register(PRESET, preset_word(16, 16, 1));
        wait_state(TRACK, 30);
        align_window();

        // ------------------------------------------------------------ lock
        check(!lock && !lol, "TRACK starts without lock");
        play_window(28);
        check(!lock && !lol && dut.shift == 4'd12, "a one-sided window neither sets lock nor raises the gear");
        play_window(21);
        check(lock && !lol && dut.shift == 4'd12, "a window of 21 sets lock");
        read_register(STATUS, value);
        check(value[1:0] == 2'b01, "STATUS shows lock");
        play_window(16);
        check(lock && !lol, "balanced window keeps lock");

        // ------------------------------------------------------------ one bad window
        play_window(28);
        check(lock && !lol && dut.state == TRACK, "one window of 28 early keeps lock");
        check(dut.shift == 4'd12, "one window of 28 early holds the gear");
        play_window(16);
        play_window(4);
        check(lock && !lol && dut.shift == 4'd12, "one window of 28 late keeps lock and the gear");
        play_window(28);
        play_window(27);
        check(lock && !lol && dut.shift == 4'd12, "27 early does not count as one-sided");
        play_window(28);
        check(lock && !lol && dut.shift == 4'd12, "a window of 27 restarts the pair");
        play_window(4);
        check(lock && !lol && dut.shift == 4'd12, "28 early then 28 late hold the gear");

        // ------------------------------------------------------------ first gear
        play_window(16);
        play_window(28);
        play_window(28);
        check(lock && !lol && dut.shift == 4'd10, "two windows of 28 early raise the gear and keep lock");
        play_window(31);
        play_window(30);
        play_window(28);
        check(lock && !lol && dut.shift == 4'd4, "repeated one-sided windows reach the first gear and keep lock");
        // The window before was decided at 2^-6
        play_window(29);
        check(lock && !lol && dut.state == TRACK, "one window decided at the first gear keeps lock");
        play_window(3);
        check(lock && !lol && dut.state == TRACK, "an opposite window at the first gear keeps lock");
        repeat (3) begin
            play_window(29);
            play_window(3);
        end
        check(lock && !lol && dut.state == TRACK && dut.shift == 4'd4,
              "alternating one-sided windows at the first gear keep lock");
        play_window(16);
        play_window(29);
        play_window(29);
        play_window(29);
        check(lock && !lol && dut.state == TRACK && dut.shift == 4'd4, "a balanced window restarts the count");
        play_window(23);
        play_window(29);
        check(lock && !lol && dut.state == TRACK, "a window of 23 restarts the count");
        play_window(28);
        check(lol && !lock, "two early windows at the first gear set lol and drop lock");
        check(dut.state == ACQUIRE && dut.shift == 4'd4, "lol returns to ACQUIRE at the first gear");
        check(pfd_en && run, "loop stays closed after lol");
        read_register(STATUS, value);
        check(value[1:0] == 2'b10 && value[10:8] == ACQUIRE, "STATUS shows lol in ACQUIRE");

        // Relock
        align_window();
        repeat (3) play_window(16);
        check(dut.state == ACQUIRE && lol, "lol held through ACQUIRE");
        play_window(16);
        check(dut.state == TRACK && lol && !lock, "back in TRACK, lol still set");
        play_window(21);
        check(lock && !lol, "a window of 21 sets lock again and clears lol");

        // Alternating signs never count
        repeat (4) begin
            play_window(0);
            play_window(32);
        end
        check(lock && !lol && dut.shift == 4'd12, "one-sided windows of alternating sign hold the gear and lock");

        // Seven late windows from the last gear
        foreach (expected_shift[i]) begin
            play_window(0);
            check(lock && !lol && dut.shift == expected_shift[i],
                  $sformatf("late window %0d of 7 gives shift %0d with lock, expected %0d",
                            i + 1, dut.shift, expected_shift[i]));
        end
        play_window(0);
        check(lol && !lock && dut.state == ACQUIRE, "the seventh late window sets lol");

        // ------------------------------------------------------------ state change clears the detector
        enter_track();
        play_window(16);
        repeat (6) play_window(29);
        check(lock && dut.shift == 4'd4, "locked at the first gear before restart");
        enter_track();
        check(dut.shift == 4'd12, "restart returns to the last gear");
        play_window(29);
        check(dut.shift == 4'd12, "restart cleared the last window");
        repeat (5) play_window(29);
        check(!lol && dut.state == TRACK, "restart cleared the earlier one-sided windows");
        play_window(29);
        check(lol && dut.state == ACQUIRE, "seventh one-sided window after restart sets lol");

        // A window cut short by a state change does not count
        enter_track();
        repeat (20) decide(1);
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 4);
        wait_state(TRACK, 30);
        check(dut.u_lock_detector.position <= 5'd1 && dut.u_lock_detector.early_count <= 6'd1,
              "state change restarts the window and drops its decisions");

        // ------------------------------------------------------------ threshold from GAIN
        write_register(GAIN, gain_word(4, 12, 8, 22));
        enter_track();
        repeat (2) play_window(10);
        check(dut.shift == 4'd10, "22 late is one-sided when GAIN says so");
        enter_track();
        repeat (7) play_window(22);
        check(lol, "22 early is one-sided when GAIN says so");
        write_register(GAIN, gain_word(4, 12, 8, 31));
        enter_track();
        repeat (7) play_window(30);
        check(!lol && dut.state == TRACK && dut.shift == 4'd12, "30 of one sign is not one-sided at 31");

        // ------------------------------------------------------------ single gear
        write_register(GAIN, gain_word(12, 12, 8, 28));
        enter_track();
        play_window(16);
        play_window(29);
        check(lock && !lol, "one one-sided window keeps lock when the gears are one");
        play_window(3);
        check(lock && !lol, "an opposite window keeps lock when the gears are one");
        play_window(3);
        check(lol && dut.state == ACQUIRE, "two late windows set lol when the gears are one");

        finish_bench();
    end

endmodule
