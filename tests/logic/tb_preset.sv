// ------------------------------------------------------------------------------
// tb_preset.sv  RESET, PRESET start-up and the register block
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_preset;

    `include "host.svh"

    logic [15:0] value;
    int          edges;

    // MON_TARGET, MON_TOL, MON_COUNT, MON_GAIN and MON_CODE, then unused
    function automatic logic [15:0] monitor_reset(input int address);
        case (address)
            6:       return 16'd4096;
            7:       return 16'd2;
            10:      return 16'd8;
            default: return 16'd0;
        endcase
    endfunction

    // Counts rising edges of ref from the release of rst_n until run rises
    task automatic edges_to_run(output int count);
        count = 0;
        while (!run && count < 40) begin
            @(posedge clock);
            count++;
            #0.2;
        end
    endtask

    task automatic check_reset_outputs(input string when_seen);
        check(!run && !pfd_en && !div_rst_n && !lock && !lol,
              {"controls low ", when_seen});
        check(band == 5'd16 && dut.code == 5'd16 && fine == 32'h0000_ffff,
              {"band 16 and fine 16 ", when_seen});
        check(div_sel == 2'd2, {"div_sel 2 ", when_seen});
    endtask

    initial begin

        // ------------------------------------------------------------ RESET
        assert_reset();
        check_reset_outputs("from the assertion of rst_n");
        tick(3);
        check_reset_outputs("while rst_n is low");

        // Reset values
        read_register(CTRL, value);
        check(value == 16'h0005, "CTRL resets to enable and divide by 8");
        read_register(PRESET, value);
        check(value == 16'h1010, "PRESET resets to band 16, fine 16, off");
        read_register(PRESET_FRACTION, value);
        check(value == 16'h0000, "PRESET_FRACTION resets to 0");
        read_register(GAIN, value);
        check(value == GAIN_DEFAULT, "GAIN resets to 2^-4, 2^-12, 8 and 28");

        // ------------------------------------------------------------ PRESET to TRACK
        @(posedge clock);
        #0.3 rst_n = 1'b1;
        fork
            edges_to_run(edges);
            begin
                tick(3);
                write_register(PRESET, preset_word(5, 27, 1));
                write_register(PRESET_FRACTION, 16'd12345);
                write_register(CTRL, 16'h0003);
                tick(2);
                check(band == 5'd5 && dut.code == 5'd27, "PRESET codes applied during RESET");
                check(div_sel == 2'd1, "div_sel written during RESET");
                check(!run && !div_rst_n && !pfd_en, "still in RESET after the writes");
            end
        join
        check(edges == 18, $sformatf("run rises on edge %0d after rst_n, 2 to synchronize and 16 of RESET", edges));
        check(run && div_rst_n && pfd_en, "run, div_rst_n and pfd_en rise on one edge");
        check(dut.state == TRACK && dut.shift == 4'd12, "PRESET goes straight to TRACK at the last gear");
        check(dut.u_accumulator.value == {5'd27, 14'd12345}, "accumulator holds the preset integer and fraction");
        check(band == 5'd5 && dut.code == 5'd27, "band and fine code from PRESET");
        read_register(CODES, value);
        check(value == {1'b0, 5'd5, 5'd27, 5'd27}, "CODES shows band, integer and code");
        read_register(PRESET, value);
        check(value == preset_word(5, 27, 1), "PRESET reads back");
        read_register(PRESET_FRACTION, value);
        check(value == 16'd12345, "PRESET_FRACTION reads back");
        read_register(CTRL, value);
        check(value == 16'h0003, "CTRL reads back without the restart bit");
        for (int address = 6; address < 16; address++) begin
            read_register(address[3:0], value);
            check(value == monitor_reset(address), $sformatf("address %0d reads %0d", address, value));
        end

        // ------------------------------------------------------------ div_sel outside RESET
        write_register(CTRL, 16'h0001);
        check(div_sel == 2'd1, "div_sel holds while the loop runs");
        wait_state(RESET_STATE, 3);
        check(!run && !div_rst_n, "a new div_sel returns to RESET");
        tick();
        check(div_sel == 2'd0, "new div_sel applied in RESET");
        check(band == 5'd5 && dut.code == 5'd27, "PRESET codes applied again in RESET");
        edges_to_run(edges);
        check(edges + 1 == 16, $sformatf("RESET lasts 16 cycles after a restart, saw %0d", edges + 1));

        // ------------------------------------------------------------ PRESET to ACQUIRE
        write_register(PRESET, preset_word(9, 31, 0));
        write_register(CTRL, 16'h0011);
        wait_state(RESET_STATE, 3);
        tick(2);
        check(dut.code == 5'd30, "preset integer 31 is held at 30");
        wait_state(ACQUIRE, 20);
        check(dut.shift == 4'd4 && band == 5'd9, "PRESET into ACQUIRE at the first gear");

        // ------------------------------------------------------------ no PRESET
        write_register(PRESET, preset_word(9, 3, 1, 0));
        write_register(CTRL, 16'h0015);
        wait_state(RESET_STATE, 3);
        wait_state(BAND_SEARCH, 20);
        check(band == 5'd16 && dut.code == 5'd16, "without PRESET the search starts at band 16, fine 16");
        check(run && div_rst_n && !pfd_en, "the search runs the DCO with the PFD off");

        // ------------------------------------------------------------ enable
        write_register(CTRL, 16'h0004);
        wait_state(RESET_STATE, 3);
        tick(40);
        check(dut.state == RESET_STATE && !run, "enable low holds RESET");
        write_register(CTRL, 16'h0005);
        edges_to_run(edges);
        check(edges == 16, $sformatf("enable starts 16 cycles of RESET, saw %0d", edges));

        // ------------------------------------------------------------ rst_n while running
        tick(5);
        #0.5 rst_n = 1'b0;
        #0.05 check_reset_outputs("at once when rst_n falls mid-cycle");
        read_register(CTRL, value);
        check(value == 16'h0005, "rst_n restores CTRL");
        read_register(PRESET, value);
        check(value == 16'h1010, "rst_n clears PRESET");

        finish_bench();
    end

endmodule
