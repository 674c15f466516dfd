// ------------------------------------------------------------------------------
// host.svh  Clock, neetick_ctrl instance and host tasks
// ------------------------------------------------------------------------------

    `include "checks.svh"

    // ---------------------------------------------------------------- constants
    localparam real PERIOD = 2.5;

    localparam logic [3:0] CTRL            = 4'd0;
    localparam logic [3:0] STATUS          = 4'd1;
    localparam logic [3:0] CODES           = 4'd2;
    localparam logic [3:0] PRESET          = 4'd3;
    localparam logic [3:0] PRESET_FRACTION = 4'd4;
    localparam logic [3:0] GAIN            = 4'd5;
    localparam logic [3:0] MON_TARGET      = 4'd6;
    localparam logic [3:0] MON_TOL         = 4'd7;
    localparam logic [3:0] MON_COUNT       = 4'd8;
    localparam logic [3:0] MON_GAIN        = 4'd9;
    localparam logic [3:0] MON_CODE        = 4'd10;

    localparam logic [2:0] RESET_STATE     = 3'd0;
    localparam logic [2:0] BAND_SEARCH     = 3'd1;
    localparam logic [2:0] FINE_PRESET     = 3'd2;
    localparam logic [2:0] ACQUIRE         = 3'd3;
    localparam logic [2:0] TRACK           = 3'd4;
    localparam logic [2:0] MONITOR         = 3'd5;
    localparam logic [2:0] CAL_FAIL        = 3'd6;

    localparam logic [15:0] GAIN_DEFAULT   = 16'hc8c4;
    localparam logic [18:0] MAXIMUM        = {5'd30, 14'h3fff};

    // ---------------------------------------------------------------- device
    logic        clock = 1'b0;
    logic        fb    = 1'b0;
    logic        rst_n = 1'bx;
    logic        early = 1'b0;
    logic [3:0]  addr  = '0;
    logic [15:0] wdata = '0;
    logic        we    = 1'b0;
    wire  [15:0] rdata;
    wire  [31:0] fine;
    wire  [4:0]  band;
    wire         run;
    wire         pfd_en;
    wire         div_rst_n;
    wire  [1:0]  div_sel;
    wire         lock;
    wire         lol;

    neetick_ctrl dut (
        .\ref      (clock),
        .fb        (fb),
        .rst_n     (rst_n),
        .early     (early),
        .addr      (addr),
        .wdata     (wdata),
        .we        (we),
        .rdata     (rdata),
        .fine      (fine),
        .band      (band),
        .run       (run),
        .pfd_en    (pfd_en),
        .div_rst_n (div_rst_n),
        .div_sel   (div_sel),
        .lock      (lock),
        .lol       (lol)
    );

    // fb follows ref unless a bench runs its own oscillator
    bit fb_follows_ref = 1;

    always #(PERIOD / 2) clock = ~clock;
    always @(clock) if (fb_follows_ref) fb <= #(0.4) clock;

    // ---------------------------------------------------------------- watchdog
    int cycle       = 0;
    int cycle_limit = 200000;

    always @(posedge clock) begin
        cycle++;
        if (cycle > cycle_limit) begin
            check(0, "cycle limit reached");
            finish_bench();
        end
    end

    // ---------------------------------------------------------------- output checks
    // Every output must be known once reset has been asserted, and the
    // lines must always be the thermometer of the code in use.
    bit watching = 0;

    always @(negedge clock) begin
        if (watching) begin
            if (^{rdata, fine, band, run, pfd_en, div_rst_n, div_sel, lock, lol} === 1'bx) begin
                unknowns++;
                $display("FAIL unknown output at %0t ps", $time);
            end else if (fine !== (32'hffff_ffff >> (32 - dut.line_code))) begin
                unknowns++;
                $display("FAIL fine %h is not the thermometer of code %0d at %0t ps",
                         fine, dut.line_code, $time);
            end
        end
    end

    // ---------------------------------------------------------------- host tasks
    task automatic tick(input int count = 1);
        repeat (count) @(posedge clock);
        #0.2;
    endtask

    task automatic assert_reset();
        #0.3 rst_n = 1'b0;
        #0.1 watching = 1;
    endtask

    task automatic release_reset();
        @(posedge clock);
        #0.3 rst_n = 1'b1;
        tick();
    endtask

    task automatic power_up();
        assert_reset();
        tick(3);
        release_reset();
        tick(2);
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge clock);
        addr  = address;
        wdata = data;
        we    = 1'b1;
        tick();
        we    = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        addr = address;
        #0.05 data = rdata;
    endtask

    task automatic wait_state(input logic [2:0] wanted, input int limit);
        int waited = 0;
        while (dut.state !== wanted && waited < limit) begin
            tick();
            waited++;
        end
        check(dut.state === wanted, $sformatf("state %0d reached within %0d cycles", wanted, limit));
    endtask

    // Decisions are set just after a rising edge, as the BBPD resolves
    task automatic decide(input logic value, input int count = 1);
        repeat (count) begin
            early = value;
            tick();
        end
    endtask

    // Waits until the next edge starts a lock detector window
    task automatic align_window();
        while (dut.u_lock_detector.position != 5'd0)
            tick();
    endtask

    // One 32-cycle window holding the given number of early decisions
    task automatic play_window(input int early_count);
        for (int i = 0; i < 32; i++)
            decide(((i + 1) * early_count) / 32 != (i * early_count) / 32);
    endtask

    function automatic logic [15:0] preset_word(input int band_value, input int integer_value,
                                                input bit track, input bit enable_preset = 1);
        return {enable_preset, track, 1'b0, integer_value[4:0], 3'd0, band_value[4:0]};
    endfunction

    function automatic logic [15:0] gain_word(input int first, input int last,
                                              input int balanced, input int one_sided);
        return {4'(one_sided - 16), 4'(balanced), 4'(last), 4'(first)};
    endfunction
