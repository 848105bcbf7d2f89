// Segment thermometer decoder
`timescale 1ns/1ps

// Scalar ports, because they become the pin labels of the hardened block
module decoder8 (
    input  logic D4,
    input  logic D5,
    input  logic D6,
    input  logic D7,
    output logic T0,
    output logic T1,
    output logic T2,
    output logic T3,
    output logic T4,
    output logic T5,
    output logic T6,
    output logic T7,
    output logic T8,
    output logic T9,
    output logic T10,
    output logic T11,
    output logic T12,
    output logic T13,
    output logic T14
);

    logic [3:0] msb;

    assign msb = {D7, D6, D5, D4};

    // Segment k is on from code 16 (k + 1)
    assign T0  = msb > 4'd0;
    assign T1  = msb > 4'd1;
    assign T2  = msb > 4'd2;
    assign T3  = msb > 4'd3;
    assign T4  = msb > 4'd4;
    assign T5  = msb > 4'd5;
    assign T6  = msb > 4'd6;
    assign T7  = msb > 4'd7;
    assign T8  = msb > 4'd8;
    assign T9  = msb > 4'd9;
    assign T10 = msb > 4'd10;
    assign T11 = msb > 4'd11;
    assign T12 = msb > 4'd12;
    assign T13 = msb > 4'd13;
    assign T14 = msb > 4'd14;

endmodule
