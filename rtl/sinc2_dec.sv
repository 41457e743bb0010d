// sinc2 decimator for the modulator's bitstream, with a global chop mode that drives swap and trim.
// In the normal mode two accumulators take dout on every falling edge of clk, and every 256th edge
// two difference stages give the triangular-weighted sum of the 511 bits before it as a 17-bit
// word (0 for all zeros, 65536 for all ones) with a valid strobe.
// In the chop mode swap toggles every STATE_LENGTH clocks and the accumulators restart after each
// state's recovery cycles, so one whole 511-bit window from each state gives their sum and
// difference once a chop period.
// Each chop period also adds a pseudo-random step of one or two LSB to the trim code, held through
// both states, which chop cancels along with the modulator's own offset.

`timescale 1ns/1ps
`default_nettype none

module sinc2_dec #(
    parameter int          STATE_LENGTH = 520,
    parameter logic [15:0] DITHER_SEED  = 16'hACE1
) (
    input  wire               clk,
    input  wire               reset,
    input  wire               dout,
    input  wire               chop,
    input  wire        [4:0]  trim_code,
    output wire        [4:0]  trim,
    output reg                swap,
    output reg         [16:0] word,
    output reg                valid,
    output reg         [17:0] chop_sum,
    output reg  signed [17:0] chop_difference,
    output reg                chop_valid
);

    // Every register wraps modulo 2^17. The differences undo the accumulators exactly in that
    // arithmetic, and the true output never exceeds 65536 < 2^17, so a wrapped accumulator
    // still gives the right word.
    localparam int WIDTH = 17;
    localparam int TAPS  = 511;
    localparam int RATIO = 256;

    // positions in a chop state, counted in falling edges from its first bit
    localparam int RECOVERY    = STATE_LENGTH - TAPS;
    localparam int HALF_WINDOW = RECOVERY + RATIO - 2;
    localparam int LAST        = STATE_LENGTH - 1;
    localparam int COUNT_WIDTH = $clog2(STATE_LENGTH);

    if (RECOVERY < 1)
        $error("sinc2_dec: STATE_LENGTH must leave at least one recovery cycle before its window");
    if (DITHER_SEED == 16'd0)
        $error("sinc2_dec: an LFSR seeded with zero never leaves zero");

    logic [WIDTH-1:0]       integral1, integral2;
    logic [WIDTH-1:0]       integral1_next, integral2_next;
    logic [WIDTH-1:0]       integral2_last, difference1, difference1_last;
    logic [7:0]             phase;
    logic                   primed;
    logic                   decimate;

    logic                   chopping;
    logic [COUNT_WIDTH-1:0] count;
    logic [WIDTH-1:0]       half_integral, normal_word, state_word;
    logic [15:0]            lfsr, lfsr_now;
    logic [4:0]             trim_held;
    logic                   period_start, leaving;

    assign integral1_next = integral1 + {{(WIDTH-1){1'b0}}, dout};
    assign integral2_next = integral2 + integral1_next;
    assign decimate       = (phase == 8'd255);
    assign difference1    = integral2 - integral2_last;

    // Restarted at the window's first bit, the second accumulator holds I2(k) = sum of b_i (k - i)
    // over the first k bits, and I2(511) - 2 I2(255) weighs the 511 bits 1, 2 .. 256 .. 2, 1.
    assign state_word = integral2_next - {half_integral[WIDTH-2:0], 1'b0};

    // A chop period starts after the swapped state's last bit, a normal one at every word
    // boundary, and reset starts one too. Each takes its mode from chop.
    assign period_start = reset || (chopping ? (swap && count == LAST) : decimate);
    assign leaving      = chopping && period_start && !chop;
    assign lfsr_now     = reset ? DITHER_SEED : lfsr;

    // Combinational in the normal mode, so trim follows trim_code at once; registered at each
    // chop period's start otherwise.
    assign trim = chopping ? trim_held : trim_code;

    // x^16 + x^14 + x^13 + x^11 + 1, maximal length
    function automatic logic [15:0] lfsr_advance(input logic [15:0] value);
        return {value[14:0], value[15] ^ value[13] ^ value[12] ^ value[10]};
    endfunction

    // Bit 1 of the LFSR is the step's sign (1 negative) and bit 0 its size (1 for two LSB), so the
    // steps -2, -1, +1 and +2 come about equally often. The sum saturates at +-15, and zero is +0.
    function automatic logic [4:0] dithered(input logic [4:0] code, input logic [1:0] bits);
        logic signed [6:0] value;
        logic signed [6:0] step;
        logic        [6:0] magnitude;
        step  = bits[0] ? 7'sd2 : 7'sd1;
        value = code[4] ? -$signed({3'b000, code[3:0]}) : $signed({3'b000, code[3:0]});
        value = bits[1] ? value - step : value + step;
        if (value > 7'sd15)
            value = 7'sd15;
        if (value < -7'sd15)
            value = -7'sd15;
        magnitude = value < 0 ? -value : value;
        return {value < 0, magnitude[3:0]};
    endfunction

    // dout is stable when clk falls, a half period after the comparator decided
    always_ff @(negedge clk) begin
        valid      <= 1'b0;
        chop_valid <= 1'b0;

        // normal filter
        if (!chopping) begin
            integral1 <= integral1_next;
            integral2 <= integral2_next;
            phase     <= phase + 8'd1;

            if (decimate) begin
                integral2_last   <= integral2;
                difference1_last <= difference1;
                word             <= difference1 - difference1_last;
                valid            <= primed;
                primed           <= 1'b1;
            end

        // one window a state, the first bits after a swap left out
        end else begin
            if (count == COUNT_WIDTH'(RECOVERY)) begin
                integral1 <= {{(WIDTH-1){1'b0}}, dout};
                integral2 <= {{(WIDTH-1){1'b0}}, dout};
            end else begin
                integral1 <= integral1_next;
                integral2 <= integral2_next;
            end

            if (count == COUNT_WIDTH'(HALF_WINDOW))
                half_integral <= integral2_next;

            if (count == COUNT_WIDTH'(LAST)) begin
                count <= '0;
                if (!swap) begin
                    normal_word <= state_word;
                    swap        <= 1'b1;
                end else begin
                    chop_sum        <= {1'b0, normal_word} + {1'b0, state_word};
                    chop_difference <= $signed({1'b0, normal_word}) - $signed({1'b0, state_word});
                    chop_valid      <= 1'b1;
                end
            end else begin
                count <= count + 1'b1;
            end
        end

        // period start: mode, normal state and dither step
        if (period_start) begin
            chopping <= chop;
            count    <= '0;
            swap     <= 1'b0;
            if (chop) begin
                trim_held <= dithered(trim_code, lfsr_now[1:0]);
                lfsr      <= lfsr_advance(lfsr_advance(lfsr_now));
            end else if (reset) begin
                trim_held <= '0;
                lfsr      <= DITHER_SEED;
            end
        end

        // reset, or back to the normal filter, whose first word is then dropped
        if (reset || leaving) begin
            integral1        <= '0;
            integral2        <= '0;
            integral2_last   <= '0;
            difference1_last <= '0;
            phase            <= '0;
            primed           <= 1'b0;
            word             <= '0;
        end

        if (reset) begin
            valid           <= 1'b0;
            half_integral   <= '0;
            normal_word     <= '0;
            chop_sum        <= '0;
            chop_difference <= '0;
            chop_valid      <= 1'b0;
        end
    end

endmodule

`default_nettype wire
