// 8-bit serial register for d_cosim
`timescale 1ns/1ps

// Keep one input and one output vector, because d_cosim maps ports by
// direction and vector order (MSB first), not by name.
module dac8_cosim (
    input  logic [3:0] pins,
    output logic [7:0] code
);

    serial_load load (
        .sclk (pins[3]),
        .sdi  (pins[2]),
        .csn  (pins[1]),
        .rstn (pins[0]),
        .code (code)
    );

endmodule
