// sinc2 decimator for the modulator's bitstream, by 256 from 2.048 MHz to 8 kS/s.
// Two accumulators add up dout on every falling edge of clk, and every 256th edge two difference
// stages turn the second accumulator into the triangular-weighted sum of the 511 bits before that
// edge, a 17-bit word from 0 (all zeros) to 65536 (all ones) with a one-clock valid strobe.
// After reset the first word is dropped because its window is only half filled, so the first
// valid strobe comes on the 512th falling edge after reset is released.

`timescale 1ns/1ps
`default_nettype none

module sinc2_dec (
    input  wire        clk,
    input  wire        reset,
    input  wire        dout,
    output reg  [16:0] word,
    output reg         valid
);

    // Every register wraps modulo 2^17. The differences undo the accumulators exactly in that
    // arithmetic, and the true output never exceeds 65536 < 2^17, so a wrapped accumulator
    // still gives the right word.
    localparam int WIDTH = 17;

    logic [WIDTH-1:0] integral1, integral2;
    logic [WIDTH-1:0] integral1_next, integral2_next;
    logic [WIDTH-1:0] integral2_last, difference1, difference1_last;
    logic [7:0]       phase;
    logic             primed;
    logic             decimate;

    assign integral1_next = integral1 + {{(WIDTH-1){1'b0}}, dout};
    assign integral2_next = integral2 + integral1_next;
    assign decimate       = (phase == 8'd255);
    assign difference1    = integral2 - integral2_last;

    // dout is stable when clk falls, a half period after the comparator decided
    always_ff @(negedge clk) begin
        if (reset) begin
            integral1        <= '0;
            integral2        <= '0;
            integral2_last   <= '0;
            difference1_last <= '0;
            phase            <= '0;
            primed           <= 1'b0;
            word             <= '0;
            valid            <= 1'b0;
        end else begin
            integral1 <= integral1_next;
            integral2 <= integral2_next;
            phase     <= phase + 8'd1;
            valid     <= 1'b0;

            if (decimate) begin
                integral2_last   <= integral2;
                difference1_last <= difference1;
                word             <= difference1 - difference1_last;
                valid            <= primed;
                primed           <= 1'b1;
            end
        end
    end

endmodule

`default_nettype wire
