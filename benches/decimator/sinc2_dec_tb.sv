// Self-checking testbench of sinc2_dec on the modulator model's bitstream
`timescale 1ns/1ps
`default_nettype none

module sinc2_dec_tb;

    localparam real PERIOD      = 488.28125;
    localparam real VCM         = 0.9;
    localparam int  TAPS        = 511;
    localparam int  RATIO       = 256;
    localparam int  FIRST_VALID = 511;
    localparam int  MAX_WORDS   = 200;
    localparam int  MAX_EDGES   = FIRST_VALID + RATIO * MAX_WORDS + 16;

    logic        clk   = 1'b0;
    logic        reset = 1'b1;
    real         vin   = VCM;
    real         state;
    wire         dout;
    wire  [16:0] word;
    wire         valid;

    leotrim_model model (.clk(clk), .vin(vin), .swap(1'b0), .trim(5'd0), .dout(dout), .state(state));
    sinc2_dec dut (.clk(clk), .reset(reset), .dout(dout), .word(word), .valid(valid));

    real    level     = 0.0;
    real    amplitude = 0.0;
    real    frequency = 0.0;
    int     words     = 24;
    bit     running   = 1'b0;
    bit     bits [MAX_EDGES];
    int     edges     = 0;
    int     strobes   = 0;
    int     previous  = 0;
    int     failures  = 0;
    real    total     = 0.0;
    int     last, expected;

    // triangular weights of sinc2 by 256, newest bit first
    function automatic int weight(int j);
        return (j < RATIO) ? j + 1 : TAPS - j;
    endfunction

    function automatic int reference(int last);
        int sum = 0;
        for (int j = 0; j < TAPS; j++)
            if (last - 1 - j >= 0)
                sum += weight(j) * bits[last - 1 - j];
        return sum;
    endfunction

    always #(PERIOD / 2.0) clk = ~clk;

    // input, updated while the modulator samples (clk high)
    always @(posedge clk)
        vin = VCM + level + amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-9);

    // bits as the decimator takes them
    always @(negedge clk) begin
        if (running) begin
            if ($isunknown(dout)) begin
                $display("sinc2_dec_tb: dout unknown at falling edge %0d", edges);
                failures++;
            end
            bits[edges] = dout;
            edges++;
        end
    end

    // outputs, half a clock after the falling edge that set them
    always @(posedge clk) begin
        if (running && edges > 0) begin
            if ($isunknown({word, valid})) begin
                $display("sinc2_dec_tb: unknown output after falling edge %0d", edges - 1);
                failures++;
            end else if (valid) begin
                last     = edges - 1;
                expected = reference(last);
                if (strobes == 0 && last != FIRST_VALID) begin
                    $display("sinc2_dec_tb: first strobe at falling edge %0d, not %0d", last, FIRST_VALID);
                    failures++;
                end
                if (strobes > 0 && last - previous != RATIO) begin
                    $display("sinc2_dec_tb: strobe %0d clocks after the one before", last - previous);
                    failures++;
                end
                if (word != expected) begin
                    $display("sinc2_dec_tb: word %0d at falling edge %0d, reference %0d", word, last, expected);
                    failures++;
                end
                previous = last;
                strobes++;
                total += word;
            end
        end
    end

    initial begin
        void'($value$plusargs("level=%f", level));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("words=%d", words));
        if (words < 1 || words > MAX_WORDS)
            $fatal(1, "sinc2_dec_tb: words must be 1 to %0d", MAX_WORDS);

        // release between edges, once the model drives dout
        repeat (4) @(posedge clk);
        #(PERIOD / 4.0);
        reset   = 1'b0;
        running = 1'b1;

        // a few clocks past the last strobe, so that an extra one shows
        wait (edges == FIRST_VALID + RATIO * (words - 1) + 8);
        @(posedge clk);
        if (strobes != words) begin
            $display("sinc2_dec_tb: %0d strobes, expected %0d", strobes, words);
            failures += (strobes > words) ? strobes - words : words - strobes;
        end
        $display("words = %0d", strobes);
        $display("mean_word = %.1f", strobes > 0 ? total / strobes : 0.0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
