// Data-weighted averaging pointer for the eight unit cells.
`timescale 1ns / 1ps

module dwa (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] code,
    input  logic       test_en,
    input  logic [2:0] test_sel,
    output logic [7:0] unit_on,
    output logic [7:0] unit_test
);

    logic [2:0] pointer;
    logic [3:0] level;
    logic [7:0] window;
    logic [15:0] run;
    logic [7:0] test_mask;

    // LEVEL CLAMP
    assign level = (code > 4'd8) ? 4'd8 : code;

    // ROTATED WINDOW
    // Bits pointer to pointer+level-1, modulo 8
    assign run    = {8'd0, 8'hff >> (4'd8 - level)} << pointer;
    assign window = run[7:0] | run[15:8];

    // TEST DECODE
    assign test_mask = test_en ? (8'd1 << test_sel) : 8'd0;

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pointer   <= 3'd0;
            unit_on   <= 8'd0;
            unit_test <= 8'd0;
        end else begin
            pointer   <= pointer + level[2:0];
            unit_on   <= window & ~test_mask;
            unit_test <= test_mask;
        end
    end

endmodule
