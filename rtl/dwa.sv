// Data-weighted averaging pointer for the eight unit cells.
`timescale 1ns / 1ps

module dwa #(
    parameter int STARTUP_CYCLES = 48  // 24 us at 2 MHz
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] code,
    input  logic       test_en,
    input  logic [2:0] test_sel,
    output logic [7:0] unit_on,
    output logic [7:0] unit_test,
    output logic       hold        // VSET held near VSS through the start-up interval
);

    // One bit at least, so that a build with no interval still elaborates
    localparam int COUNT_BITS = (STARTUP_CYCLES > 0) ? $clog2(STARTUP_CYCLES + 1) : 1;

    logic [2:0] pointer;
    logic [3:0] level;
    logic [7:0] window;
    logic [15:0] run;
    logic [7:0] test_mask;
    logic [COUNT_BITS-1:0] held;  // edges held at level 0 since reset
    logic started;

    // START-UP INTERVAL
    // The first STARTUP_CYCLES rising edges of clk after rst_n rises register level 0 whatever
    // the code, and edge STARTUP_CYCLES + 1 is the first to register the code.
    assign started = (held == STARTUP_CYCLES);

    // LEVEL CLAMP
    assign level = !started ? 4'd0 : (code > 4'd8) ? 4'd8 : code;

    // ROTATED WINDOW
    // Bits pointer to pointer+level-1, modulo 8
    assign run    = {8'd0, 8'hff >> (4'd8 - level)} << pointer;
    assign window = run[7:0] | run[15:8];

    // TEST DECODE
    assign test_mask = test_en ? (8'd1 << test_sel) : 8'd0;

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held      <= '0;
            pointer   <= 3'd0;
            unit_on   <= 8'd0;
            unit_test <= 8'd0;
        end else begin
            if (!started)
                held <= held + 1'b1;
            pointer   <= pointer + level[2:0];
            unit_on   <= window & ~test_mask;
            unit_test <= test_mask;
        end
    end

    // VSET HOLD
    // hold is set by reset and cleared by the edge that registers the first code. A build with no
    // interval ties it low, even in reset, because those decks start after the interval has passed.
    generate
        if (STARTUP_CYCLES > 0) begin : hold_register
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n)
                    hold <= 1'b1;
                else
                    hold <= !started;
            end
        end else begin : no_hold
            assign hold = 1'b0;
        end
    endgenerate

endmodule
