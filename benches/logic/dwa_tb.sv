// Self-checking testbench of the DWA pointer against cycle vectors from its Python reference.
`timescale 1ns / 1ps

module dwa_tb;

    localparam realtime HALF_PERIOD = 250ns;  // clk_logic at 2 MHz

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] code;
    logic       test_en;
    logic [2:0] test_sel;
    logic [7:0] unit_on;
    logic [7:0] unit_test;
    logic       hold;

    logic [7:0] expected_on;
    logic [7:0] expected_test;
    logic       expected_hold;
    string      path;
    int         file;
    int         fields;
    int         cycle = 0;
    int         failures = 0;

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

    always #(HALF_PERIOD) clk = ~clk;

    // fields is -1 at the end of the file
    task automatic read_vector();
        fields = $fscanf(file, "%h %h %h %h %h %h %h\n", rst_n, code, test_en, test_sel, expected_on, expected_test,
                         expected_hold);
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no vector file given (+vectors=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %0s", path);

        // DRIVE ON THE FALLING EDGE, COMPARE AFTER THE RISING EDGE
        @(negedge clk);
        read_vector();
        while (fields != -1) begin
            if (fields != 7)
                $fatal(1, "vector line %0d is garbled", cycle + 1);

            @(posedge clk);
            #1ns;
            if (unit_on !== expected_on || unit_test !== expected_test || hold !== expected_hold) begin
                failures++;
                $display("mismatch at cycle %0d: unit_on expected %h got %h, unit_test expected %h got %h, hold expected %h got %h",
                         cycle, expected_on, unit_on, expected_test, unit_test, expected_hold, hold);
            end
            cycle++;

            @(negedge clk);
            read_vector();
        end

        $fclose(file);
        $display("cycles = %0d, failures = %0d", cycle, failures);
        $finish;
    end

endmodule
