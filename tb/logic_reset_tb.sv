// Reset from an unknown state
//
// Every register starts unknown. RSTN is asserted while SCLK, SDI and CSN
// toggle among 0, 1 and X, then released with CSN high and SCLK idle. Every
// output bit that is X or Z is counted at each sample while reset is held,
// after its release and after one frame.
`timescale 1ns/1ps

module logic_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int  SEED = 20240612;
    localparam int  SAMPLES = 40;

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

    int seed = SEED;
    int unknown_outputs = 0;
    int samples = 0;

    function automatic logic random_level();
        case ($unsigned($random(seed)) % 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    task automatic sample(string label);
        int count = 0;
        samples++;
        for (int i = 0; i < 8; i++)
            if (code[i] === 1'bx || code[i] === 1'bz)
                count++;
        if (count > 0)
            $display("UNKNOWN %s: code %b", label, code);
        unknown_outputs += count;
    endtask

    initial begin
        // Leave every input unknown
        #(2 * PERIOD);
        $display("before reset: code %b", code);

        // Assert reset with the bus toggling
        rstn = 1'b0;
        #(PERIOD / 10);
        sample("reset asserted");
        for (int i = 0; i < SAMPLES; i++) begin
            sclk = random_level();
            sdi = random_level();
            csn = random_level();
            #(PERIOD / 4);
            sample($sformatf("reset held, step %0d", i));
        end
        $display("reset held for %0d steps", SAMPLES);

        // Release reset with CSN high and SCLK idle
        sclk = 1'b0;
        sdi = random_level();
        csn = 1'b1;
        #(PERIOD);
        rstn = 1'b1;
        for (int i = 0; i < SAMPLES; i++) begin
            sdi = random_level();
            #(PERIOD / 4);
            sample($sformatf("after release, step %0d", i));
        end
        $display("idle after release for %0d steps", SAMPLES);

        // Load one frame
        csn = 1'b0;
        #(PERIOD / 2);
        for (int i = 0; i < 8; i++) begin
            sdi = i[0];
            #(PERIOD / 2);
            sclk = 1'b1;
            #(PERIOD / 2);
            sclk = 1'b0;
            sample($sformatf("frame, clock %0d", i));
        end
        #(PERIOD / 2);
        csn = 1'b1;
        #(PERIOD);
        sample("after frame");
        $display("frame loaded: code %b", code);

        $display("%0d samples of 8 outputs", samples);
        $display("testbench complete");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
