// ------------------------------------------------------------------------------
// tb_reset_x.sv  No unknown output after reset under random traffic
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset_x;

    `include "host.svh"

    localparam int SEED   = 1;
    localparam int ROUNDS = 40;

    int          seed = SEED;
    logic [15:0] value;
    logic [3:0]  address;

    task automatic check_known(input string when_seen);
        check(^{rdata, fine, band, run, pfd_en, div_rst_n, div_sel, lock, lol} !== 1'bx,
              {"every output known ", when_seen});
    endtask

    initial begin
        #0.1 check(^{fine, band, run} === 1'bx, "outputs unknown before the first reset");
        assert_reset();
        check_known("as rst_n is asserted, before any clock edge");
        tick(2);
        release_reset();

        for (int round = 0; round < ROUNDS; round++) begin

            // Random decisions and writes, some of them to CTRL
            repeat ($urandom(seed) % 200 + 50) begin
                early = $urandom(seed) % 2;
                if ($urandom(seed) % 8 == 0) begin
                    address = $urandom(seed) % 6;
                    value   = $urandom(seed);
                    if (address == CTRL)
                        value[0] = ($urandom(seed) % 4 != 0);
                    write_register(address, value);
                end else
                    tick();
            end

            // Every register reads known
            for (int a = 0; a < 16; a++) begin
                read_register(a[3:0], value);
                check(^value !== 1'bx, $sformatf("address %0d reads known", a));
            end
            check_known($sformatf("in round %0d", round));

            // Reset at a random point in the cycle
            #($urandom(seed) % 2000 / 1000.0);
            rst_n = 1'b0;
            #0.05 check_known("as rst_n falls while running");
            check(!run && !pfd_en && !div_rst_n, "rst_n stops the loop at once");
            tick($urandom(seed) % 4 + 1);
            release_reset();
        end

        finish_bench();
    end

endmodule
