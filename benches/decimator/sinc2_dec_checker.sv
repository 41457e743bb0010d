// Reference checker of sinc2_dec's outputs in both modes, shared by its testbench and reset test
`timescale 1ns/1ps
`default_nettype none

module sinc2_dec_checker #(
    parameter int          STATE_LENGTH = 520,
    parameter logic [15:0] DITHER_SEED  = 16'hACE1,
    parameter string       NAME         = "sinc2_dec_checker"
) (
    input wire               clk,
    input wire               reset,
    input wire               dout,
    input wire               chop,
    input wire        [4:0]  trim_code,
    input wire        [4:0]  trim,
    input wire               swap,
    input wire        [16:0] word,
    input wire               valid,
    input wire        [17:0] chop_sum,
    input wire        [17:0] chop_difference,
    input wire               chop_valid
);

    localparam int TAPS     = 511;
    localparam int RATIO    = 256;
    localparam int PERIOD   = 2 * STATE_LENGTH;
    localparam int RECOVERY = STATE_LENGTH - TAPS;
    localparam int HISTORY  = 4096;
    localparam int REPORTED = 20;

    // counts read by the testbench
    int failures = 0;
    int unknowns = 0;
    int words    = 0;
    int chopped  = 0;
    real word_total       = 0.0;
    real sum_total        = 0.0;
    real difference_total = 0.0;

    // the falls since the last reset, and the mode segment that runs now
    bit          armed = 1'b0;
    bit          in_reset;
    int          edges;
    bit          bits [HISTORY];
    bit          cycle_swap [HISTORY];
    bit          chopping;
    int          start;
    logic [15:0] lfsr;
    logic [4:0]  period_code, period_trim;

    // what the outputs must show after the latest fall
    bit          fallen = 1'b0;
    bit          expect_valid, expect_chop_valid, period_started;
    int          expect_word, expect_normal, expect_swapped;
    bit          swap_at_rise;
    logic [4:0]  trim_before;
    bit          trim_seen = 1'b0;

    function automatic void fail(string message);
        if (failures < REPORTED)
            $display("%s: %s at %0t", NAME, message, $realtime);
        failures++;
    endfunction

    // triangular weights 1, 2 .. 256 .. 2, 1 over the 511 bits from first on
    function automatic int window(int first);
        int sum = 0;
        for (int i = 0; i < TAPS; i++)
            sum += ((i < RATIO) ? i + 1 : TAPS - i) * bits[(first + i) % HISTORY];
        return sum;
    endfunction

    // One $isunknown an output: on the concatenation Icarus 13 reported known outputs as unknown
    // once a failure message had formatted them.
    function automatic bit outputs_unknown();
        return $isunknown(trim) || $isunknown(swap) || $isunknown(word) || $isunknown(valid)
               || $isunknown(chop_sum) || $isunknown(chop_difference) || $isunknown(chop_valid);
    endfunction

    function automatic int code_value(logic [4:0] code);
        return code[4] ? -int'(code[3:0]) : int'(code[3:0]);
    endfunction

    // bench copy of the dither: taps 16, 14, 13 and 11, two shifts a period
    function automatic logic [15:0] shifted(logic [15:0] value);
        return {value[14:0], ^(value & 16'hB400)};
    endfunction

    function automatic logic [4:0] dither(logic [4:0] code, logic [15:0] state);
        int value = code_value(code) + (state[1] ? -1 : 1) * (state[0] ? 2 : 1);
        if (value > 15)
            value = 15;
        if (value < -15)
            value = -15;
        return value < 0 ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
    endfunction

    function automatic void start_period();
        period_code = trim_code;
        period_trim = dither(trim_code, lfsr);
        lfsr        = shifted(shifted(lfsr));
    endfunction

    // state of the cycle that this rise begins, as the modulator retimes swap
    always @(posedge clk)
        swap_at_rise <= swap;

    // each fall: the bit, the strobe it completes, and the next period
    always @(negedge clk) begin
        int position, r;
        expect_valid      = 1'b0;
        expect_chop_valid = 1'b0;
        period_started    = 1'b0;

        if (reset === 1'b1) begin
            armed          = 1'b1;
            in_reset       = 1'b1;
            edges          = 0;
            chopping       = chop;
            start          = 0;
            lfsr           = DITHER_SEED;
            period_started = 1'b1;
            if (chopping)
                start_period();
        end else if (armed) begin
            in_reset = 1'b0;
            r = edges;
            bits[r % HISTORY]       = dout;
            cycle_swap[r % HISTORY] = swap_at_rise;
            if ($isunknown(dout))
                fail($sformatf("dout unknown at falling edge %0d", r));
            edges++;
            position = r - start;

            if (!chopping) begin
                if (cycle_swap[r % HISTORY])
                    fail($sformatf("bit %0d taken in the swapped state in the normal mode", r));
                if (position % RATIO == RATIO - 1) begin
                    if (position >= TAPS) begin
                        expect_valid = 1'b1;
                        expect_word  = window(r - TAPS);
                    end
                    if (chop) begin
                        chopping       = 1'b1;
                        start          = r + 1;
                        period_started = 1'b1;
                        start_period();
                    end
                end
            end else begin
                if (cycle_swap[r % HISTORY] != (position % PERIOD >= STATE_LENGTH))
                    fail($sformatf("bit %0d taken in the wrong state, %0d falls into the chop period",
                                   r, position % PERIOD));
                if (position % PERIOD == PERIOD - 1) begin
                    expect_chop_valid = 1'b1;
                    expect_normal     = window(r - PERIOD + 1 + RECOVERY);
                    expect_swapped    = window(r - STATE_LENGTH + 1 + RECOVERY);
                    period_started    = 1'b1;
                    if (chop) begin
                        start_period();
                    end else begin
                        chopping = 1'b0;
                        start    = r + 1;
                    end
                end
            end
        end
        fallen = armed;
    end

    // outputs, half a clock after the fall that set them
    always @(posedge clk) begin
        int position, step;
        logic [4:0] trim_expected;
        if (fallen) begin
            if (outputs_unknown()) begin
                if (unknowns < REPORTED)
                    $display("%s: unknown output at %0t", NAME, $realtime);
                unknowns++;
            end else if (in_reset) begin
                trim_expected = chopping ? period_trim : trim_code;
                if (word != 0 || valid || swap || chop_sum != 0 || chop_difference != 0 || chop_valid)
                    fail("output not cleared in reset");
                if (trim != trim_expected)
                    fail($sformatf("trim %b in reset with chop %b, expected %b", trim, chopping, trim_expected));
            end else begin
                position = edges - start;

                // strobes and words
                if (valid != expect_valid)
                    fail($sformatf("valid %b after falling edge %0d, expected %b", valid, edges - 1, expect_valid));
                if (chop_valid != expect_chop_valid)
                    fail($sformatf("chop_valid %b after falling edge %0d, expected %b", chop_valid, edges - 1,
                                   expect_chop_valid));
                if (valid) begin
                    words++;
                    word_total += word;
                    if (expect_valid && word != expect_word)
                        fail($sformatf("word %0d after falling edge %0d, reference %0d", word, edges - 1, expect_word));
                end
                if (chop_valid) begin
                    chopped++;
                    sum_total        += chop_sum;
                    difference_total += $signed(chop_difference);
                    if (expect_chop_valid && chop_sum != expect_normal + expect_swapped)
                        fail($sformatf("chop_sum %0d after falling edge %0d, reference %0d + %0d", chop_sum,
                                       edges - 1, expect_normal, expect_swapped));
                    if (expect_chop_valid && $signed(chop_difference) != expect_normal - expect_swapped)
                        fail($sformatf("chop_difference %0d after falling edge %0d, reference %0d - %0d",
                                       $signed(chop_difference), edges - 1, expect_normal, expect_swapped));
                end

                // swap for the next cycle, which the modulator takes at this rise
                if (swap != (chopping && position % PERIOD >= STATE_LENGTH))
                    fail($sformatf("swap %b before falling edge %0d, %0d falls into the %s", swap, edges,
                                   position % PERIOD, chopping ? "chop period" : "normal mode"));

                // trim: the code itself, or the dither step
                if (!chopping) begin
                    if (trim != trim_code)
                        fail($sformatf("trim %b in the normal mode, trim_code %b", trim, trim_code));
                end else begin
                    step = code_value(trim) - code_value(period_code);
                    if (trim == 5'b10000)
                        fail("trim is negative zero");
                    else if ((step < -2 || step == 0 || step > 2) && !(trim == 5'b01111 && step >= 0)
                             && !(trim == 5'b11111 && step <= 0))
                        fail($sformatf("trim %b is %0d LSB from trim_code %b", trim, step, period_code));
                    if (trim != period_trim)
                        fail($sformatf("trim %b in the chop period, the LFSR gives %b", trim, period_trim));
                end
            end

            // a change of trim comes only with a new period
            if (trim_seen && !in_reset && !period_started && trim !== trim_before && !(!chopping && trim == trim_code))
                fail($sformatf("trim changed from %b to %b inside a period", trim_before, trim));
            trim_before = trim;
            trim_seen   = 1'b1;
        end
    end

    // glitches to X or Z between clocks
    always @(trim or swap or word or valid or chop_sum or chop_difference or chop_valid)
        if (armed && !reset && outputs_unknown()) begin
            if (unknowns < REPORTED)
                $display("%s: output went unknown at %0t", NAME, $realtime);
            unknowns++;
        end

endmodule

`default_nettype wire
