// Reset test of the DWA pointer: unknown outputs around reset, and hold through the start-up interval.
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
    logic       hold;
    logic [7:0] steady_on;    // the build with no interval, as the steady-state decks run it
    logic [7:0] steady_test;
    logic       steady_hold;

    logic running = 1'b0;
    int   seed = 91;
    int   checks = 0;
    int   unknown_outputs = 0;
    int   failures = 0;

    int   edges = 0;          // rising edges since rst_n rose
    logic counted = 1'b1;     // the release did not fall on a rising edge
    int   intervals_ended = 0;
    time  rose = 0;
    time  released = 0;

    dwa dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (code),
        .test_en  (test_en),
        .test_sel (test_sel),
        .unit_on  (unit_on),
        .unit_test(unit_test),
        .hold     (hold)
    );

    dwa #(.STARTUP_CYCLES(0)) steady (
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (code),
        .test_en  (test_en),
        .test_sel (test_sel),
        .unit_on  (steady_on),
        .unit_test(steady_test),
        .hold     (steady_hold)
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
            if ($isunknown(steady_on[unit]))
                unknown_outputs++;
            if ($isunknown(steady_test[unit]))
                unknown_outputs++;
        end
        if ($isunknown(hold))
            unknown_outputs++;
        if ($isunknown(steady_hold))
            unknown_outputs++;

        // Every call falls in reset or within 1 ns of its release, before a second edge.
        if (hold !== 1'b1 || steady_hold !== 1'b0) begin
            failures++;
            $display("hold %b and %b at %0.1f ns in or just after reset, expected 1 and 0", hold, steady_hold, $realtime);
        end
    endtask

    // INTERVAL
    // hold is compared half a nanosecond after every rising edge, off the whole-nanosecond grid of
    // the stimulus, so that no reset edge races the compare. A release that falls on a rising edge
    // may or may not count that edge, so the interval after such a release is not compared.
    always @(negedge rst_n) begin
        edges   = 0;
        counted = 1'b1;
    end

    always @(posedge rst_n) begin
        released = $time;
        if (rose == $time)
            counted = 1'b0;
    end

    always @(posedge clk) begin
        logic expected;

        rose = $time;
        if (released == $time)
            counted = 1'b0;
        if (rst_n === 1'b1)
            edges++;

        #0.5;
        expected = (rst_n !== 1'b1) || (edges <= dut.STARTUP_CYCLES);
        if (counted && hold !== expected) begin
            failures++;
            $display("hold %b after edge %0d at %0.1f ns, expected %b", hold, edges, $realtime, expected);
        end
        if (counted && rst_n === 1'b1 && edges == dut.STARTUP_CYCLES + 1)
            intervals_ended++;
        if (steady_hold !== 1'b0) begin
            failures++;
            $display("hold %b with no interval at %0.1f ns", steady_hold, $realtime);
        end
    end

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

        if (intervals_ended == 0)
            $fatal(1, "no start-up interval ran to its end");
        $display("checks = %0d, unknown_outputs = %0d, failures = %0d", checks, unknown_outputs, failures);
        $finish;
    end

endmodule
