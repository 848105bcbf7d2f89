// 8-bit DAC control logic
`timescale 1ns/1ps

module dac8_logic (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       csn,
    input  logic       rstn,
    output logic [4:0] binary,
    output logic [6:0] segment
);

    logic [7:0] code;

    serial_load load (
        .sclk (sclk),
        .sdi  (sdi),
        .csn  (csn),
        .rstn (rstn),
        .code (code)
    );

    thermometer decode (
        .msb     (code[7:5]),
        .segment (segment)
    );

    assign binary = code[4:0];

endmodule
