// Reset test of sinc2_dec on a random bitstream, in both modes
`timescale 1ns/1ps
`default_nettype none

module sinc2_dec_reset_tb;

    localparam real PERIOD       = 488.28125;
    localparam int  TAPS         = 511;
    localparam int  RATIO        = 256;
    localparam int  FIRST_VALID  = 511;
    localparam int  STATE_LENGTH = 520;
    localparam int  CHOP_PERIOD  = 2 * STATE_LENGTH;

    logic        clk       = 1'b0;
    logic        reset     = 1'b0;
    logic        dout      = 1'b0;
    logic        chop      = 1'b0;
    logic [4:0]  trim_code = 5'b00110;
    wire         swap, valid, chop_valid;
    wire  [4:0]  trim;
    wire  [16:0] word;
    wire  [17:0] chop_sum;
    wire signed [17:0] chop_difference;

    sinc2_dec dut (
        .clk(clk), .reset(reset), .dout(dout), .chop(chop), .trim_code(trim_code), .trim(trim),
        .swap(swap), .word(word), .valid(valid), .chop_sum(chop_sum),
        .chop_difference(chop_difference), .chop_valid(chop_valid)
    );

    sinc2_dec_checker #(.NAME("sinc2_dec_reset_tb")) reference (
        .clk(clk), .reset(reset), .dout(dout), .chop(chop), .trim_code(trim_code), .trim(trim),
        .swap(swap), .word(word), .valid(valid), .chop_sum(chop_sum),
        .chop_difference(chop_difference), .chop_valid(chop_valid)
    );

    integer seed     = 20240611;
    int     failures = 0;

    always #(PERIOD / 2.0) clk = ~clk;

    // random bit a cycle, changed while clk is high as the comparator does
    always @(posedge clk)
        dout <= #25 $urandom(seed) & 1;

    task automatic hold_reset(int cycles, bit mode, logic [4:0] code);
        @(posedge clk);
        #(PERIOD * 0.3);
        reset     = 1'b1;
        chop      = mode;
        trim_code = code;
        repeat (cycles) @(negedge clk);
        #(PERIOD * 0.2);
        reset = 1'b0;
    endtask

    // strobes since the last look
    task automatic expect_strobes(int words, int chopped, string after);
        if (reference.words != words || reference.chopped != chopped) begin
            $display("sinc2_dec_reset_tb: %0d words and %0d chopped words %s, expected %0d and %0d",
                     reference.words, reference.chopped, after, words, chopped);
            failures++;
        end
        reference.words   = 0;
        reference.chopped = 0;
    endtask

    initial begin
        // outputs are unknown until the first reset, which comes mid-run
        repeat (300) @(posedge clk);
        hold_reset(5, 1'b0, 5'b00110);

        // two words, then reset again while the third is being summed
        repeat (FIRST_VALID + RATIO + 100) @(negedge clk);
        expect_strobes(2, 0, "after the first release");
        hold_reset(3, 1'b0, 5'b10001);
        repeat (FIRST_VALID + 2 * RATIO + 10) @(negedge clk);
        expect_strobes(3, 0, "after the second release");

        // chop high through reset, then reset in the swapped state of the second period
        hold_reset(4, 1'b1, 5'b01110);
        repeat (CHOP_PERIOD + STATE_LENGTH + 200) @(negedge clk);
        expect_strobes(0, 1, "after a release in the chop mode");
        hold_reset(2, 1'b1, 5'b11111);

        // a new code mid-period waits for the next period
        repeat (CHOP_PERIOD / 2) @(negedge clk);
        #(PERIOD * 0.3);
        trim_code = 5'b00000;
        repeat (3 * CHOP_PERIOD / 2 + 10) @(negedge clk);
        expect_strobes(0, 2, "after a reset in the middle of a chop period");

        // reset in the normal state of a chop period, back to the normal mode
        repeat (300) @(negedge clk);
        expect_strobes(0, 0, "in the normal state");
        hold_reset(3, 1'b0, 5'b01010);
        repeat (FIRST_VALID + RATIO + 10) @(negedge clk);
        expect_strobes(2, 0, "after leaving the chop mode by reset");

        $display("unknowns = %0d", reference.unknowns);
        $display("failures = %0d", failures + reference.failures);
        $finish;
    end

endmodule

`default_nettype wire
