// ------------------------------------------------------------------------------
// monitor.sv  Open-loop frequency and gain counts
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module monitor (
    input  logic        clock,
    input  logic        reset_n,

    // Sequencer
    input  logic        accepted,
    input  logic        dropped,
    input  logic        active,
    input  logic        in_reset,
    input  logic        abort,
    output logic        finished,

    // fb count in the ref domain
    input  logic [12:0] count,

    // Registers
    input  logic [15:0] target,
    input  logic [15:0] tolerance,
    input  logic [3:0]  low_code,
    output logic [12:0] frequency_count,
    output logic [13:0] gain_count,
    output logic        done,
    output logic        pass,
    output logic        request_dropped,

    // Code lines
    output logic        dither,
    output logic        drive,
    output logic [4:0]  drive_code
);

    // ------------------------------------------------------------ constants
    localparam logic [1:0]  FREQUENCY   = 2'd0;
    localparam logic [1:0]  LOW         = 2'd1;
    localparam logic [1:0]  HIGH        = 2'd2;

    localparam logic [3:0]  SETTLE_LAST = 4'd7;
    localparam logic [11:0] WINDOW_LAST = 12'd4095;

    // ------------------------------------------------------------ steps
    logic [1:0]  step;
    logic        settling;
    logic [3:0]  settle;
    logic [11:0] timer;
    logic [12:0] start;
    logic [12:0] measured;
    logic [12:0] low_count;
    logic        window_end;

    assign measured   = count - start;
    assign window_end = active && !settling && (timer == WINDOW_LAST);
    assign finished   = window_end && (step == HIGH);

    // The modulator keeps dithering the frozen fraction for the frequency
    // count. The gain codes bypass it, because MON_CODE + 16 through the
    // accumulator would meet its clamp at 30.
    assign dither     = active && (step == FREQUENCY);
    assign drive      = active && (step != FREQUENCY);
    assign drive_code = {step == HIGH, low_code};

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            step      <= FREQUENCY;
            settling  <= 1'b1;
            settle    <= '0;
            timer     <= '0;
            start     <= '0;
            low_count <= '0;
        end else if (!active) begin
            step      <= FREQUENCY;
            settling  <= 1'b1;
            settle    <= '0;
            timer     <= '0;
        end else if (settling) begin
            settle <= settle + 4'd1;
            if (settle == SETTLE_LAST) begin
                settling <= 1'b0;
                start    <= count;
            end
        end else begin
            timer <= timer + 12'd1;
            if (window_end) begin
                settling <= 1'b1;
                settle   <= '0;
                step     <= (step == FREQUENCY) ? LOW : HIGH;
                if (step == LOW)
                    low_count <= measured;
            end
        end
    end

    // ------------------------------------------------------------ results
    logic [16:0] difference;
    logic [15:0] distance;

    assign difference = {4'd0, frequency_count} - {1'b0, target};
    assign distance   = difference[16] ? -difference[15:0] : difference[15:0];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            frequency_count <= '0;
            gain_count      <= '0;
            done            <= 1'b0;
            pass            <= 1'b0;
            request_dropped <= 1'b0;
        end else begin
            if (accepted) begin
                frequency_count <= '0;
                gain_count      <= '0;
            end else if (window_end && step == FREQUENCY)
                frequency_count <= measured;
            else if (finished)
                gain_count <= {1'b0, measured} - {1'b0, low_count};

            // A count cut short by RESET leaves neither bit set
            if (accepted || in_reset) begin
                done <= 1'b0;
                pass <= 1'b0;
            end else if (finished && !abort) begin
                done <= 1'b1;
                pass <= distance <= tolerance;
            end

            if (accepted)
                request_dropped <= 1'b0;
            else if (dropped)
                request_dropped <= 1'b1;
        end
    end

endmodule
