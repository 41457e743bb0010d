// Clock and input for the real-number model, driven from plusargs.
// The femtosecond precision holds the 2.048 MHz half period exactly.
`timescale 1ns/1fs

module leotrim_model_tb;

  localparam real RATE = 2.048e6;
  localparam real HALF = 0.5e9 / RATE;

  reg clk;
  real vin;
  reg [4:0] trim;
  reg swap;
  wire dout;
  real state;

  leotrim_model model (.clk(clk), .vin(vin), .swap(swap), .trim(trim), .dout(dout), .state(state));

  real level, amplitude, frequency, vcm;
  integer cycles, code, swapped;
  bit tone;

  function automatic real input_at(integer k);
    return tone ? vcm + amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * k / RATE) : level;
  endfunction

  initial begin
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
      $fatal(1, "leotrim_model_tb: +cycles=N is required");
    tone = $value$plusargs("tone_amplitude=%f", amplitude);
    if (tone) begin
      if (!$value$plusargs("tone_frequency=%f", frequency) || !$value$plusargs("vcm=%f", vcm))
        $fatal(1, "leotrim_model_tb: a tone needs +tone_frequency and +vcm");
    end else if (!$value$plusargs("vin=%f", level))
      $fatal(1, "leotrim_model_tb: +vin=V or +tone_amplitude=V is required");

    // trim code, sign-magnitude on the pins
    code = 0;
    void'($value$plusargs("trim=%d", code));
    if (code < -15 || code > 15)
      $fatal(1, "leotrim_model_tb: +trim=%0d is outside -15 to 15", code);
    trim = {code < 0, 4'(code < 0 ? -code : code)};

    // one chop state for the whole run
    swapped = 0;
    void'($value$plusargs("swap=%d", swapped));
    if (swapped != 0 && swapped != 1)
      $fatal(1, "leotrim_model_tb: +swap=%0d is neither 0 nor 1", swapped);
    swap = swapped;

    // Phase 2 of cycle k runs from its fall to the next rise, so one more rise ends the run.
    clk = 0;
    vin = input_at(0);
    for (integer k = 0; k < cycles; k++) begin
      #HALF clk = 1;
      vin = input_at(k);
      #HALF clk = 0;
    end
    #HALF clk = 1;
    #1 $finish;
  end

endmodule
