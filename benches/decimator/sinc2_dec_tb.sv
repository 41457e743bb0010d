// Self-checking testbench of sinc2_dec on the modulator model's bitstream, in both modes
`timescale 1ns/1ps
`default_nettype none

module sinc2_dec_tb;

    localparam real PERIOD       = 488.28125;
    localparam real VCM          = 0.9;
    localparam int  TAPS         = 511;
    localparam int  RATIO        = 256;
    localparam int  STATE_LENGTH = 520;
    localparam int  MAX_FALLS    = 200000;

    // Start high, so that the decimator's first falling edge, in reset, sets swap and trim before
    // the model takes them at the first rise.
    logic        clk   = 1'b1;
    logic        reset = 1'b1;
    logic        chop  = 1'b0;
    logic [4:0]  trim_code;
    real         vin   = VCM;
    real         state;
    wire         dout, swap, valid, chop_valid;
    wire  [4:0]  trim;
    wire  [16:0] word;
    wire  [17:0] chop_sum;
    wire signed [17:0] chop_difference;

    leotrim_model model (.clk(clk), .vin(vin), .swap(swap), .trim(trim), .dout(dout), .state(state));

    sinc2_dec dut (
        .clk(clk), .reset(reset), .dout(dout), .chop(chop), .trim_code(trim_code), .trim(trim),
        .swap(swap), .word(word), .valid(valid), .chop_sum(chop_sum),
        .chop_difference(chop_difference), .chop_valid(chop_valid)
    );

    sinc2_dec_checker #(.NAME("sinc2_dec_tb")) reference (
        .clk(clk), .reset(reset), .dout(dout), .chop(chop), .trim_code(trim_code), .trim(trim),
        .swap(swap), .word(word), .valid(valid), .chop_sum(chop_sum),
        .chop_difference(chop_difference), .chop_valid(chop_valid)
    );

    real level     = 0.0;
    real amplitude = 0.0;
    real frequency = 0.0;
    int  code      = 0;
    int  chop_start = 0;
    int  words     = 0;
    int  periods   = 0;
    int  falls     = 0;
    int  first_change  = -1;
    int  second_change = -1;
    int  failures;

    always #(PERIOD / 2.0) clk = ~clk;

    // input, updated while the modulator samples (clk high)
    always @(posedge clk)
        vin = VCM + level + amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-9);

    // Flip chop half a clock after the given fall, so that the decimator first sees it on the
    // next one.
    always @(posedge clk)
        if (!reset && (reference.edges == first_change || reference.edges == second_change))
            chop <= ~chop;

    initial begin
        void'($value$plusargs("level=%f", level));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("trim_code=%d", code));
        void'($value$plusargs("chop=%d", chop_start));
        void'($value$plusargs("words=%d", words));
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("change=%d", first_change));
        void'($value$plusargs("change_back=%d", second_change));

        // by default a few clocks past the last strobe, so that an extra one shows
        if (!$value$plusargs("falls=%d", falls))
            falls = chop_start ? 2 * STATE_LENGTH * periods + 8 : TAPS + RATIO * (words - 1) + 8;
        if (code < -15 || code > 15)
            $fatal(1, "sinc2_dec_tb: trim_code must be -15 to +15");
        if (words < 0 || periods < 0 || words + periods < 1 || falls < 1 || falls > MAX_FALLS)
            $fatal(1, "sinc2_dec_tb: words, periods or falls out of range");
        trim_code = code < 0 ? {1'b1, 4'(-code)} : {1'b0, 4'(code)};
        chop      = chop_start != 0;

        // release between edges, once the model drives dout
        repeat (4) @(posedge clk);
        #(PERIOD / 4.0);
        reset = 1'b0;

        wait (reference.edges == falls);
        @(posedge clk);
        failures = reference.failures + reference.unknowns;
        if (reference.words != words) begin
            $display("sinc2_dec_tb: %0d words, expected %0d", reference.words, words);
            failures += (reference.words > words) ? reference.words - words : words - reference.words;
        end
        if (reference.chopped != periods) begin
            $display("sinc2_dec_tb: %0d chopped words, expected %0d", reference.chopped, periods);
            failures += (reference.chopped > periods) ? reference.chopped - periods : periods - reference.chopped;
        end
        $display("words = %0d", reference.words);
        $display("chopped = %0d", reference.chopped);
        $display("mean_word = %.1f", reference.words > 0 ? reference.word_total / reference.words : 0.0);
        $display("mean_sum = %.1f", reference.chopped > 0 ? reference.sum_total / reference.chopped : 0.0);
        $display("mean_difference = %.1f", reference.chopped > 0 ? reference.difference_total / reference.chopped : 0.0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
