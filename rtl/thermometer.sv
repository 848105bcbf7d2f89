// Segment thermometer decoder
`timescale 1ns/1ps

module thermometer (
    input  logic [2:0] msb,
    output logic [6:0] segment
);

    always_comb begin
        for (int j = 0; j < 7; j++)
            segment[j] = (msb > 3'(j));
    end

endmodule
