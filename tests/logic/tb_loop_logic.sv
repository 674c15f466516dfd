// ------------------------------------------------------------------------------
// tb_loop_logic.sv  d_cosim wrapper polarity, presets and input filtering
// ------------------------------------------------------------------------------
`timescale 1ps / 1ps

module tb_loop_logic;

    `include "checks.svh"

    localparam int PERIOD = 2500;

    // Each input passes X for 3 ps at every edge, as adc_bridge does
    logic       reference = 1'b0;
    logic       divided   = 1'b0;
    logic       early     = 1'b0;
    logic       reset_n   = 1'b0;
    logic [0:3] in_vec;
    wire  [0:31]  out_vec_low;
    wire  [32:55] out_vec_high;
    logic [55:0]  out_vec;

    initial in_vec = 4'b0000;

    always #(PERIOD / 2) begin
        in_vec[0] = 1'bx;
        #3 reference = ~reference;
        in_vec[0] = reference;
    end

    always @(reference) divided <= #400 reference;
    always @(divided) in_vec[1] = divided;

    always @(early) begin
        in_vec[2] = 1'bx;
        #3 in_vec[2] = early;
    end

    loop_logic #(
        .PRESET_BAND     (9),
        .PRESET_INTEGER  (21),
        .PRESET_FRACTION (8192),
        .START_TRACK     (1),
        .GAIN            ('hc8b4),
        .DIV_SEL         (1)
    ) wrapper (
        .in_vec       (in_vec),
        .out_vec_low  (out_vec_low),
        .out_vec_high (out_vec_high)
    );

    always @* begin
        for (int k = 0; k < 32; k++)
            out_vec[k] = out_vec_low[k];
        for (int k = 32; k < 56; k++)
            out_vec[k] = out_vec_high[k];
    end

    // Decisions alternate, set just after each rising edge
    always @(posedge reference) early <= #200 ~early;

    int          edges;
    int          code;
    logic [31:0] fine;

    // Checks every bit of out_vec against the controller's outputs
    task automatic check_mapping(input string when_seen);
        fine = wrapper.u_ctrl.fine;
        for (int i = 0; i < 16; i++) begin
            check(out_vec[2 * i] === ~fine[2 * i], $sformatf("out_vec[%0d] is ~fine %s", 2 * i, when_seen));
            check(out_vec[2 * i + 1] === fine[2 * i + 1], $sformatf("out_vec[%0d] is fine %s", 2 * i + 1, when_seen));
        end
        check(out_vec[36:32] === ~wrapper.u_ctrl.band, {"band inverted ", when_seen});
        check(out_vec[37] === ~wrapper.u_ctrl.run, {"run inverted ", when_seen});
        check(out_vec[38] === ~wrapper.u_ctrl.pfd_en, {"pfd_en inverted ", when_seen});
        check(out_vec[39] === ~wrapper.u_ctrl.div_rst_n, {"div_rst_n inverted ", when_seen});
        check(out_vec[41:40] === ~wrapper.u_ctrl.div_sel, {"div_sel inverted ", when_seen});
        check(out_vec[42] === wrapper.u_ctrl.lock, {"lock true ", when_seen});
        check(out_vec[43] === wrapper.u_ctrl.lol, {"lol true ", when_seen});
        check(out_vec[48:44] === $countones(fine), {"code matches the lines ", when_seen});
        check(out_vec[55:50] === 6'd0, {"spare bits low ", when_seen});
    endtask

    initial begin
        #1;
        check(^out_vec !== 1'bx, "out_vec known from the start");
        check(out_vec[37] && out_vec[39] && out_vec[38], "run, div_rst_n and pfd_en low at the start");
        check(out_vec[36:32] === ~5'd16 && out_vec[48:44] === 5'd16, "band 16 and fine 16 at the start");
        check_mapping("at the start");

        // Release between edges and count edges until run
        #(4 * PERIOD + 700);
        in_vec[3] = 1'bx;
        #3 reset_n = 1'b1;
        in_vec[3] = reset_n;
        edges = 0;
        while (out_vec[37] && edges < 40) begin
            @(posedge reference);
            edges++;
            #50;
        end
        check(edges == 18, $sformatf("run rises %0d edges after rst_n", edges));
        check(!out_vec[39] && !out_vec[38], "div_rst_n and pfd_en rise with run");
        check(out_vec[49], "TRACK bit set by START_TRACK");
        check(out_vec[36:32] === ~5'd9, "band from PRESET_BAND");
        check(out_vec[41:40] === ~2'd1, "div_sel from DIV_SEL");
        check(wrapper.u_ctrl.shift == 4'd11, "last gear from GAIN");
        check_mapping("after run rises");

        // Fraction 0.5 dithers the code between 21 and 22
        code = 0;
        repeat (64) begin
            @(posedge reference);
            #50 code += out_vec[48:44];
            check_mapping("while tracking");
        end
        check(code >= 64 * 21 + 28 && code <= 64 * 21 + 36, $sformatf("mean code %0d/64 near 21.5", code));
        check(out_vec[42], "lock after a balanced window");

        finish_bench();
    end

endmodule
