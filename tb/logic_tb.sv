// Serial load testbench
//
// Frame rule under test: SDI is taken MSB first on SCLK rising while CSN is
// low, and CSN rising loads the last 8 bits of the frame when the frame had
// 8 or more clocks. A frame of fewer than 8 clocks (0 included) leaves the
// code unchanged. RSTN low clears the code to 0 and drops the bits of the
// frame in progress, so only clocks after its release count.
//
// The reference model keeps the bits of the current frame in a queue, fed by
// the stimulus tasks, and is checked against the code register after every
// frame and every reset.
`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD = 50.0;
    localparam int  SEED = 20240611;
    localparam int  RANDOM_FRAMES = 600;

    logic       sclk;
    logic       sdi;
    logic       csn;
    logic       rstn;
    logic [7:0] code;

    serial_load dut (
        .sclk (sclk),
        .sdi  (sdi),
        .csn  (csn),
        .rstn (rstn),
        .code (code)
    );

    // Reference model
    bit       frame_bits[$];
    bit [7:0] model_code = 8'd0;
    int       failures = 0;
    int       checks = 0;
    int       seed = SEED;

    function automatic void model_load();
        int size = frame_bits.size();
        if (size >= 8)
            for (int i = 0; i < 8; i++)
                model_code[7 - i] = frame_bits[size - 8 + i];
        frame_bits.delete();
    endfunction

    function automatic void model_reset();
        frame_bits.delete();
        model_code = 8'd0;
    endfunction

    task automatic check(string label);
        checks++;
        if (code !== model_code) begin
            failures++;
            $display("MISMATCH %s: code %b, expected %b (%0d)", label, code, model_code, model_code);
        end
    endtask

    // Bus cycles at 50 ns per SCLK period
    task automatic select();
        csn = 1'b0;
        #(PERIOD / 2);
    endtask

    task automatic clock_bit(bit value);
        sdi = value;
        #(PERIOD / 2);
        sclk = 1'b1;
        frame_bits.push_back(value);
        #(PERIOD / 2);
        sclk = 1'b0;
    endtask

    task automatic deselect(real gap = PERIOD);
        #(PERIOD / 2);
        csn = 1'b1;
        model_load();
        #(gap);
    endtask

    task automatic send_bits(bit [15:0] bits, int length, string label, real gap = PERIOD);
        select();
        for (int i = length - 1; i >= 0; i--)
            clock_bit(bits[i]);
        deselect(gap);
        check(label);
    endtask

    task automatic send_code(bit [7:0] value, string label);
        send_bits({8'd0, value}, 8, label);
    endtask

    task automatic reset_pulse(string label);
        rstn = 1'b0;
        model_reset();
        #(PERIOD);
        check(label);
        rstn = 1'b1;
        #(PERIOD);
    endtask

    function automatic int random_range(int low, int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    initial begin
        bit [15:0] bits;
        int length;

        // Reset and release with the bus idle
        sclk = 1'b0;
        sdi = 1'b0;
        csn = 1'b1;
        rstn = 1'b0;
        #(2 * PERIOD);
        model_reset();
        check("reset");
        rstn = 1'b1;
        #(PERIOD);

        // Run the directed codes
        $display("directed codes");
        send_code(8'd255, "code 255");
        send_code(8'd0, "code 0");
        for (int i = 0; i < 8; i++)
            send_code(8'd1 << i, $sformatf("code %0d", 1 << i));
        send_code(8'd15, "code 15");
        send_code(8'd16, "code 16");
        send_code(8'd127, "code 127");
        send_code(8'd128, "code 128");
        for (int value = 0; value < 256; value += 37)
            send_code(8'(value), $sformatf("code %0d", value));

        // Run frames of other lengths
        $display("short and long frames");
        send_code(8'hA5, "before short frames");
        send_bits(16'h005A, 7, "7 clocks");
        send_bits(16'h0000, 0, "0 clocks");
        send_bits(16'h0000, 0, "second 0 clocks");
        send_bits(16'h0001, 1, "1 clock");
        send_bits(16'h01C3, 9, "9 clocks");
        send_bits(16'hBEEF, 16, "16 clocks");
        send_bits(16'h0FFF, 12, "12 clocks");
        send_bits(16'h007F, 7, "7 clocks after long frame");

        // Reset in the middle of a frame
        $display("reset in mid-frame");
        send_code(8'h3C, "before mid-frame reset");
        select();
        for (int i = 0; i < 5; i++)
            clock_bit(1'b1);
        #(PERIOD / 4);
        rstn = 1'b0;
        model_reset();
        #(PERIOD / 4);
        check("mid-frame reset held");
        rstn = 1'b1;
        for (int i = 7; i >= 0; i--)
            clock_bit(i[0]);
        deselect();
        check("8 clocks after mid-frame reset");

        send_code(8'hC3, "before reset in short frame");
        select();
        for (int i = 0; i < 6; i++)
            clock_bit(1'b0);
        rstn = 1'b0;
        model_reset();
        #(PERIOD / 4);
        rstn = 1'b1;
        for (int i = 0; i < 4; i++)
            clock_bit(1'b1);
        deselect();
        check("4 clocks after mid-frame reset");

        reset_pulse("reset between frames");
        send_code(8'h81, "after reset between frames");

        // Run frames back to back
        $display("back-to-back frames");
        for (int i = 0; i < 16; i++) begin
            bits = 16'(i * 8'h1D + 8'h07);
            send_bits(bits, 8, $sformatf("back-to-back %0d", i), PERIOD / 2);
        end
        send_bits(16'h0003, 3, "back-to-back short", PERIOD / 2);
        send_bits(16'h0255, 10, "back-to-back long", PERIOD / 2);

        // Run seeded random frames
        $display("random frames, seed %0d", SEED);
        for (int frame = 0; frame < RANDOM_FRAMES; frame++) begin
            bits = 16'($random(seed));
            length = random_range(0, 12);
            if (random_range(0, 39) == 0) begin
                select();
                for (int i = 0; i < length; i++)
                    clock_bit(bits[i]);
                rstn = 1'b0;
                model_reset();
                #(PERIOD / 4);
                check($sformatf("random frame %0d reset", frame));
                rstn = 1'b1;
                for (int i = 0; i < 8; i++)
                    clock_bit(bits[15 - i]);
                deselect();
                check($sformatf("random frame %0d after reset", frame));
            end else begin
                send_bits(bits, length, $sformatf("random frame %0d, %0d clocks", frame, length),
                          PERIOD / 2 * random_range(1, 4));
            end
            if ((frame + 1) % 100 == 0)
                $display("random frame %0d of %0d done, %0d mismatches", frame + 1,
                         RANDOM_FRAMES, failures);
        end

        $display("%0d checks done", checks);
        $display("testbench complete");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
