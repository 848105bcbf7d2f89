// dac6 black box

(* blackbox *)
module dac6 (
    inout  VDD,
    inout  VSS,
    input  IBIAS,
    input  D0,
    input  D1,
    input  D2,
    input  D3,
    input  D4,
    input  D5,
    output IOUT
);
endmodule
