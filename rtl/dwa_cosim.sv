// One input and one output vector around the DWA pointer, for ngspice's d_cosim.
`timescale 1ns / 1ps

module dwa_cosim #(
    parameter int STARTUP_CYCLES = 48
) (
    input  logic [9:0]  pins_in,   // clk, rst_n, code[3:0], test_en, test_sel[2:0]
    output logic [16:0] pins_out   // unit_on[7:0], unit_test[7:0], hold
);

    dwa #(.STARTUP_CYCLES(STARTUP_CYCLES)) core (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .code     (pins_in[5:2]),
        .test_en  (pins_in[6]),
        .test_sel (pins_in[9:7]),
        .unit_on  (pins_out[7:0]),
        .unit_test(pins_out[15:8]),
        .hold     (pins_out[16])
    );

endmodule
