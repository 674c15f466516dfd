// ------------------------------------------------------------------------------
// loop_logic.sv  Loop logic wrapped for ngspice d_cosim
// ------------------------------------------------------------------------------
`timescale 1ps / 1ps

// The Icarus shim of d_cosim connects each port's leftmost bit first and
// carries at most 32 bits a port. The ranges therefore ascend, so that an
// instance connects [ref fb early rst_n] and [o0 o1 ... o55] in bit order,
// and out_vec leaves as two ports of 32 and 24 bits.
module loop_logic #(
    parameter int PRESET_BAND     = 16,
    parameter int PRESET_INTEGER  = 16,
    parameter int PRESET_FRACTION = 0,
    parameter int START_TRACK     = 1,
    parameter int GAIN            = 'hc8c4,
    parameter int DIV_SEL         = 2
) (
    input  logic [0:3]   in_vec,
    output logic [0:31]  out_vec_low,
    output logic [32:55] out_vec_high
);

    // Register addresses
    localparam logic [3:0] CTRL_ADDRESS     = 4'd0;
    localparam logic [3:0] STATUS_ADDRESS   = 4'd1;
    localparam logic [3:0] PRESET_ADDRESS   = 4'd3;
    localparam logic [3:0] FRACTION_ADDRESS = 4'd4;
    localparam logic [3:0] GAIN_ADDRESS     = 4'd5;

    // ------------------------------------------------------------ inputs
    // adc_bridge passes X while an edge crosses its thresholds, and X on a
    // clock counts as an edge. Each line keeps its last known level instead.
    logic [3:0] line;

    initial begin
        #0;
        for (int i = 0; i < 4; i++)
            line[i] = in_vec[i];
    end

    always @(in_vec) begin
        for (int i = 0; i < 4; i++)
            if (in_vec[i] === 1'b0 || in_vec[i] === 1'b1)
                line[i] = in_vec[i];
    end

    wire reference = line[0];
    wire divided   = line[1];
    wire early     = line[2];
    wire reset_n   = line[3];

    // ------------------------------------------------------------ host writes
    logic [3:0]  host_step;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        we;

    always @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            host_step <= '0;
            addr      <= STATUS_ADDRESS;
            wdata     <= '0;
            we        <= 1'b0;
        end else begin
            if (host_step != 4'd15)
                host_step <= host_step + 4'd1;

            // The first writes land two edges after the reset synchronizer
            // releases, well inside the 16 cycles of RESET.
            we    <= 1'b1;
            wdata <= '0;
            case (host_step)
                4'd3: begin
                    addr  <= PRESET_ADDRESS;
                    wdata <= {1'b1, START_TRACK[0], 1'b0, PRESET_INTEGER[4:0],
                              3'd0, PRESET_BAND[4:0]};
                end
                4'd4: begin
                    addr  <= FRACTION_ADDRESS;
                    wdata <= {2'd0, PRESET_FRACTION[13:0]};
                end
                4'd5: begin
                    addr  <= GAIN_ADDRESS;
                    wdata <= GAIN[15:0];
                end
                4'd6: begin
                    addr  <= CTRL_ADDRESS;
                    wdata <= {13'd0, DIV_SEL[1:0], 1'b1};
                end
                default: begin
                    addr <= STATUS_ADDRESS;
                    we   <= 1'b0;
                end
            endcase
        end
    end

    // ------------------------------------------------------------ logic
    logic [15:0] rdata;
    logic [31:0] fine;
    logic [4:0]  band;
    logic        run;
    logic        pfd_en;
    logic        div_rst_n;
    logic [1:0]  div_sel;
    logic        lock;
    logic        lol;

    neetick_ctrl u_ctrl (
        .\ref      (reference),
        .fb        (divided),
        .rst_n     (reset_n),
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

    // ------------------------------------------------------------ lock hold count
    // held rises once lock has been high at 64 successive reference edges, so
    // the bench can stop its transient there and judge exactly those edges.
    logic [7:0] lock_edges;
    logic       held;

    always @(posedge reference or negedge reset_n) begin
        if (!reset_n)
            lock_edges <= '0;
        else if (!lock)
            lock_edges <= '0;
        else if (lock_edges != 8'd64)
            lock_edges <= lock_edges + 8'd1;
    end

    assign held = (lock_edges == 8'd64);

    // ------------------------------------------------------------ outputs
    // Every driven line passes an inverting line driver, so each leaves here
    // inverted. fine[2i+1] is not inverted because its block input is fpb(i).
    logic [55:0] out_vec;

    always_comb begin
        for (int i = 0; i < 16; i++) begin
            out_vec[2 * i]     = ~fine[2 * i];
            out_vec[2 * i + 1] = fine[2 * i + 1];
        end
        out_vec[36:32] = ~band;
        out_vec[37]    = ~run;
        out_vec[38]    = ~pfd_en;
        out_vec[39]    = ~div_rst_n;
        out_vec[41:40] = ~div_sel;

        // Observation only, true polarity
        out_vec[42]    = lock;
        out_vec[43]    = lol;
        out_vec[48:44] = u_ctrl.code;
        out_vec[49]    = u_ctrl.tracking;
        out_vec[50]    = held;
        out_vec[55:51] = '0;
    end

    // Bit by bit, because the port ranges ascend
    always_comb begin
        for (int k = 0; k < 32; k++)
            out_vec_low[k] = out_vec[k];
        for (int k = 32; k < 56; k++)
            out_vec_high[k] = out_vec[k];
    end

    initial
        $display("loop_logic: band %0d integer %0d fraction %0d track %0d gain 'h%h div_sel %0d",
                 PRESET_BAND, PRESET_INTEGER, PRESET_FRACTION, START_TRACK,
                 GAIN[15:0], DIV_SEL);

endmodule
