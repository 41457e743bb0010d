// Reset test of sinc2_dec on a random bitstream
`timescale 1ns/1ps
`default_nettype none

module sinc2_dec_reset_tb;

    localparam real PERIOD      = 488.28125;
    localparam int  TAPS        = 511;
    localparam int  RATIO       = 256;
    localparam int  FIRST_VALID = 511;
    localparam int  MAX_EDGES   = 4096;

    logic        clk   = 1'b0;
    logic        reset = 1'b0;
    logic        dout  = 1'b0;
    wire  [16:0] word;
    wire         valid;

    sinc2_dec dut (.clk(clk), .reset(reset), .dout(dout), .word(word), .valid(valid));

    integer seed     = 20240611;
    bit     armed    = 1'b0;
    bit     bits [MAX_EDGES];
    int     edges    = 0;
    int     strobes  = 0;
    int     previous = 0;
    int     unknowns = 0;
    int     failures = 0;
    int     last, expected;

    function automatic int weight(int j);
        return (j < RATIO) ? j + 1 : TAPS - j;
    endfunction

    function automatic int reference(int newest);
        int sum = 0;
        for (int j = 0; j < TAPS; j++)
            if (newest - 1 - j >= 0)
                sum += weight(j) * bits[newest - 1 - j];
        return sum;
    endfunction

    always #(PERIOD / 2.0) clk = ~clk;

    // random bit a cycle, changed while clk is high as the comparator does
    always @(posedge clk)
        dout <= #25 $urandom(seed) & 1;

    // bits since the last release, counted as the decimator counts them
    always @(negedge clk) begin
        if (reset) begin
            armed   = 1'b1;
            edges   = 0;
            strobes = 0;
        end else if (armed) begin
            bits[edges] = dout;
            edges++;
        end
    end

    // every clock once reset has been sampled
    always @(posedge clk) begin
        if (armed) begin
            if ($isunknown(word) || $isunknown(valid)) begin
                if (unknowns < 10)
                    $display("sinc2_dec_reset_tb: unknown output at %0t", $realtime);
                unknowns++;
            end else if (reset) begin
                if (word != 0 || valid) begin
                    $display("sinc2_dec_reset_tb: word %0d, valid %b in reset", word, valid);
                    failures++;
                end
            end else if (valid) begin
                last     = edges - 1;
                expected = reference(last);
                if (strobes == 0 && last != FIRST_VALID) begin
                    $display("sinc2_dec_reset_tb: first strobe at falling edge %0d after release", last);
                    failures++;
                end
                if (strobes > 0 && last - previous != RATIO) begin
                    $display("sinc2_dec_reset_tb: strobe %0d clocks after the one before", last - previous);
                    failures++;
                end
                if (word != expected) begin
                    $display("sinc2_dec_reset_tb: word %0d, reference %0d", word, expected);
                    failures++;
                end
                previous = last;
                strobes++;
            end
        end
    end

    // glitches to X or Z between clocks
    always @(word or valid)
        if (armed && !reset && ($isunknown(word) || $isunknown(valid))) begin
            $display("sinc2_dec_reset_tb: output went unknown at %0t", $realtime);
            unknowns++;
        end

    task automatic hold_reset(int cycles);
        @(posedge clk);
        #(PERIOD * 0.3);
        reset = 1'b1;
        repeat (cycles) @(negedge clk);
        #(PERIOD * 0.2);
        reset = 1'b0;
    endtask

    initial begin
        // outputs are unknown until the first reset, which comes mid-run
        repeat (300) @(posedge clk);
        hold_reset(5);

        // two words, then reset again while the third is being summed
        repeat (FIRST_VALID + RATIO + 100) @(negedge clk);
        if (strobes != 2) begin
            $display("sinc2_dec_reset_tb: %0d strobes after the first release, expected 2", strobes);
            failures++;
        end
        hold_reset(3);

        repeat (FIRST_VALID + 2 * RATIO + 10) @(negedge clk);
        if (strobes != 3) begin
            $display("sinc2_dec_reset_tb: %0d strobes after the second release, expected 3", strobes);
            failures++;
        end

        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
