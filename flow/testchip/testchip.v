// dac6 test chip

module testchip (
    input  d0,
    input  d1,
    input  d2,
    input  d3,
    input  d4,
    input  d5,
    input  ibias,
    output iout
);

  wire [5:0] code;

  // buffer the code inputs
  // Timing-driven placement takes these out and its port buffering puts the
  // same cell back, so each code input still has one buffer from its pad.
  sg13g2_buf_1 buffer0 (.A(d0), .X(code[0]));
  sg13g2_buf_1 buffer1 (.A(d1), .X(code[1]));
  sg13g2_buf_1 buffer2 (.A(d2), .X(code[2]));
  sg13g2_buf_1 buffer3 (.A(d3), .X(code[3]));
  sg13g2_buf_1 buffer4 (.A(d4), .X(code[4]));
  sg13g2_buf_1 buffer5 (.A(d5), .X(code[5]));

  // take the reference and the output straight to the pads
  dac6 dac (
      .IBIAS(ibias),
      .D0(code[0]),
      .D1(code[1]),
      .D2(code[2]),
      .D3(code[3]),
      .D4(code[4]),
      .D5(code[5]),
      .IOUT(iout)
  );

endmodule
