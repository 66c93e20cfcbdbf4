// Reset test of the DWA pointer: counts output bits that are unknown while or just after reset.
`timescale 1ns / 1ps

module dwa_reset_tb;

    localparam int PERIOD = 500;  // clk_logic at 2 MHz, in ns
    localparam int TRIALS = 200;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] code;
    logic       test_en;
    logic [2:0] test_sel;
    logic [7:0] unit_on;
    logic [7:0] unit_test;

    logic running = 1'b0;
    int   seed = 91;
    int   checks = 0;
    int   unknown_outputs = 0;

    dwa dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (code),
        .test_en  (test_en),
        .test_sel (test_sel),
        .unit_on  (unit_on),
        .unit_test(unit_test)
    );

    initial begin
        wait (running);
        forever #(PERIOD / 2) clk = ~clk;
    end

    function automatic int pick(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    task automatic check();
        checks++;
        for (int unit = 0; unit < 8; unit++) begin
            if ($isunknown(unit_on[unit]))
                unknown_outputs++;
            if ($isunknown(unit_test[unit]))
                unknown_outputs++;
        end
    endtask

    task automatic drive_random();
        code     = pick(16);
        test_en  = pick(4) != 0;
        test_sel = pick(8);
    endtask

    initial begin
        // RESET BEFORE THE FIRST CLOCK EDGE
        // The inputs stay unknown here, so nothing but reset can clear the outputs.
        rst_n = 1'b0;
        #1;
        check();

        code     = 4'd5;
        test_en  = 1'b1;
        test_sel = 3'd3;
        #1;
        check();

        // CLOCK RUNNING UNDER RESET
        running = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1;
            check();
        end
        @(negedge clk);
        rst_n = 1'b1;

        // RESET FROM ARBITRARY STATES
        // Each trial runs random codes with test mode mostly on, then asserts reset at any
        // nanosecond of the clock period, offset 0 falling on the rising edge itself. Half of the
        // trials first wait out the start-up interval, so that reset also lands with units on.
        for (int trial = 0; trial < TRIALS; trial++) begin
            repeat (1 + pick(16) + pick(2) * dut.STARTUP_CYCLES) begin
                @(negedge clk);
                drive_random();
            end

            @(posedge clk);
            #(pick(PERIOD));
            rst_n = 1'b0;
            #1;
            check();

            #(pick(2 * PERIOD));
            check();
            rst_n = 1'b1;
            #1;
            check();
        end

        $display("checks = %0d, unknown_outputs = %0d", checks, unknown_outputs);
        $finish;
    end

endmodule
