// ------------------------------------------------------------------------------
// tb_integral.sv  Accumulator sign, gear step sizes and clamps
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_integral;

    `include "host.svh"

    logic [18:0] previous;
    logic [15:0] value;
    int          highest_code;
    int          highest_value;

    // Restarts into TRACK with the given gear, from band 16 and fine 16
    task automatic track_with_shift(input int shift);
        write_register(GAIN, gain_word(4, shift, 8, 28));
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 4);
        wait_state(TRACK, 40);
        check(dut.shift == shift, $sformatf("TRACK uses shift %0d", shift));
    endtask

    initial begin
        power_up();
        write_register(PRESET, preset_word(16, 16, 1));
        write_register(GAIN, gain_word(4, 4, 8, 28));
        wait_state(TRACK, 30);

        // ------------------------------------------------------------ sign
        decide(0, 2);
        previous = dut.u_accumulator.value;
        decide(1, 16);
        check(dut.u_accumulator.value == previous - 19'd16384, "16 early decisions at 2^-4 lower the code by one");
        check(dut.code <= 5'd16, "early lowers the fine code");
        read_register(CODES, value);
        check(value[9:5] == 5'd15, "CODES integer falls to 15");
        previous = dut.u_accumulator.value;
        decide(0, 16);
        check(dut.u_accumulator.value == previous + 19'd16384, "16 late decisions at 2^-4 raise the code by one");

        // ------------------------------------------------------------ step sizes
        for (int shift = 4; shift <= 12; shift += 2) begin
            track_with_shift(shift);
            decide(0, 2);
            previous = dut.u_accumulator.value;
            decide(0, 8);
            check(dut.u_accumulator.value - previous == 19'd8 << (14 - shift),
                  $sformatf("8 late decisions at 2^-%0d", shift));
            previous = dut.u_accumulator.value;
            decide(1, 3);
            check(previous - dut.u_accumulator.value == 19'd3 << (14 - shift),
                  $sformatf("3 early decisions at 2^-%0d", shift));
        end

        // ------------------------------------------------------------ upper clamp
        // At band 0 no faster band exists, so the integer rests at its clamp
        write_register(PRESET, preset_word(0, 16, 1));
        track_with_shift(4);
        highest_code  = 0;
        highest_value = 0;
        for (int i = 0; i < 400; i++) begin
            decide(0);
            if (int'(dut.code) > highest_code)
                highest_code = dut.code;
            if (int'(dut.u_accumulator.value) > highest_value)
                highest_value = dut.u_accumulator.value;
        end
        check(dut.u_accumulator.value == MAXIMUM, "accumulator held at 30 plus the largest fraction");
        check(highest_value == MAXIMUM, "accumulator never passes its maximum");
        check(highest_code == 31, "fine code reaches 31 and no further");
        check(dut.code >= 5'd30, "fine code stays at the top");
        read_register(CODES, value);
        check(value[9:5] == 5'd30, "CODES integer held at 30");
        check(band == 5'd0, "band stays at 0 with the integer at 30");
        read_register(STATUS, value);
        check(value[5] && value[3], "STATUS flags the loop resting at band 0");

        // ------------------------------------------------------------ lower clamp
        write_register(PRESET, preset_word(31, 16, 1));
        track_with_shift(4);
        decide(1, 600);
        check(dut.u_accumulator.value == 19'd0, "accumulator held at zero");
        check(dut.code == 5'd0 && fine == 32'd0, "fine code 0 turns every line off");
        check(band == 5'd31, "band stays at 31 with the integer at 0");
        read_register(STATUS, value);
        check(value[5], "STATUS flags the loop resting at band 31");
        decide(0, 1);
        check(dut.u_accumulator.value != 19'd0, "accumulator leaves zero on a late decision");

        finish_bench();
    end

endmodule
