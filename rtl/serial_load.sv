// Serial code register
//
// SDI is shifted MSB first on SCLK rising while CSN is low, and the code
// register is loaded on CSN rising. Once RSTN has been low, a frame of
// exactly 8 clocks loads the code it carries, one of more than 8 clocks the
// last 8 bits shifted in, and one of fewer than 8 clocks (0 included) is
// ignored, the code register keeping its value. RSTN low clears the shift
// and code registers to 0 at any time, and a frame that RSTN interrupts
// counts only the clocks after its release.
//
// The clock count is never cleared by CSN, because a counter cleared
// asynchronously by CSN and sampled on the same CSN edge is a race. Instead
// the first SCLK of a frame opens it (open is set to the inverse of closed)
// and restarts the count, and CSN rising closes it (closed is set to open).
// Every crossing is then an ordinary flip-flop to flip-flop path between the
// SCLK and CSN clocks.
`timescale 1ns/1ps

module serial_load (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       csn,
    input  logic       rstn,
    output logic [7:0] code
);

    logic [7:0] shift;
    logic [3:0] count;
    logic       open;
    logic       closed;
    logic       complete;

    // Shift and count in the SCLK domain
    always_ff @(posedge sclk or negedge rstn) begin
        if (!rstn) begin
            shift <= 8'd0;
            count <= 4'd0;
            open  <= 1'b0;
        end else if (!csn) begin
            shift <= {shift[6:0], sdi};
            if (open == closed) begin
                count <= 4'd1;
                open  <= ~closed;
            end else if (count != 4'd8) begin
                count <= count + 4'd1;
            end
        end
    end

    // Load and close the frame in the CSN domain
    assign complete = (open != closed) && (count == 4'd8);

    always_ff @(posedge csn or negedge rstn) begin
        if (!rstn) begin
            code   <= 8'd0;
            closed <= 1'b0;
        end else begin
            if (complete)
                code <= shift;
            closed <= open;
        end
    end

endmodule
