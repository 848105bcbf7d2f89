// 8-bit DAC logic for d_cosim
`timescale 1ns/1ps

// Keep one input and one output vector, because d_cosim maps ports by
// direction and vector order (MSB first), not by name.
module dac8_cosim (
    input  logic [3:0]  pins,
    output logic [11:0] drive
);

    logic [4:0] binary;
    logic [6:0] segment;

    dac8_logic logic8 (
        .sclk    (pins[3]),
        .sdi     (pins[2]),
        .csn     (pins[1]),
        .rstn    (pins[0]),
        .binary  (binary),
        .segment (segment)
    );

    assign drive = {segment, binary};

endmodule
