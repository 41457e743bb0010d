// The real-number model in chop mode, with the RTL decimator driving its swap and trim pins.
`timescale 1ns/1fs

module leotrim_chop_tb;

  localparam real RATE = 2.048e6;
  localparam real HALF = 0.5e9 / RATE;
  localparam int PERIOD = 1040;
  localparam real VCM = 0.9;

  reg clk;
  reg reset;
  real vin;
  reg [4:0] trim_code;
  wire [4:0] trim;
  wire swap;
  wire dout;
  real state;

  wire [16:0] word;
  wire valid;
  wire [17:0] chop_sum;
  wire signed [17:0] chop_difference;
  wire chop_valid;

  integer outputs, code, dither, written, since, out_file;
  real excursion;
  string path;

  // Pin routing. The decimator's outputs are unknown until its first reset edge, which comes
  // after the model's first decision, so the model sees swap low and the code as given until
  // reset is released. Without the dither the code as given stays on the trim pins.
  wire model_swap = reset ? 1'b0 : swap;
  wire [4:0] model_trim = (dither != 0 && !reset) ? trim : trim_code;

  leotrim_model model (.clk(clk), .vin(vin), .swap(model_swap), .trim(model_trim), .dout(dout), .state(state));

  sinc2_dec decimator (
      .clk(clk), .reset(reset), .dout(dout), .chop(1'b1), .trim_code(trim_code), .trim(trim),
      .swap(swap), .word(word), .valid(valid), .chop_sum(chop_sum),
      .chop_difference(chop_difference), .chop_valid(chop_valid));

  function automatic integer signed_code(logic [4:0] pins);
    return pins[4] ? -integer'(pins[3:0]) : integer'(pins[3:0]);
  endfunction

  initial begin
    if (!$value$plusargs("outputs=%d", outputs) || outputs < 1)
      $fatal(1, "leotrim_chop_tb: +outputs=N is required");
    if (!$value$plusargs("vin=%f", vin))
      $fatal(1, "leotrim_chop_tb: +vin=V is required");
    if (!$value$plusargs("dither=%d", dither) || (dither != 0 && dither != 1))
      $fatal(1, "leotrim_chop_tb: +dither=0 or +dither=1 is required");
    code = 0;
    void'($value$plusargs("trim=%d", code));
    if (code < -15 || code > 15)
      $fatal(1, "leotrim_chop_tb: +trim=%0d is outside -15 to 15", code);
    trim_code = {code < 0, 4'(code < 0 ? -code : code)};
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "leotrim_chop_tb: +out=FILE is required");
    out_file = $fopen(path, "w");
    if (out_file == 0)
      $fatal(1, "leotrim_chop_tb: cannot write %s", path);

    written = 0;
    since = 0;
    excursion = 0.0;
    reset = 1;
    clk = 0;

    // Reset is taken at clk falling; it is released between edges after four of them.
    repeat (4) begin
      #HALF clk = 1;
      #HALF clk = 0;
    end
    #HALF clk = 1;
    #(HALF / 2) reset = 0;
    #(HALF / 2) clk = 0;

    forever begin
      #HALF clk = 1;
      #HALF clk = 0;
    end
  end

  // largest excursion of the integrator, read while it is still
  always @(negedge clk) begin
    real away;
    away = state > VCM ? state - VCM : VCM - state;
    if (away > excursion)
      excursion = away;
  end

  // One strobe every chop period; the first comes one period after the last reset edge. The
  // strobe and the next period's trim code come on the same edge, so each output is written with
  // the code that the pins held a clock earlier.
  integer held;
  always @(posedge clk) if (!reset) begin
    since++;
    if (chop_valid) begin
      if (written > 0 && since != PERIOD)
        $fatal(1, "leotrim_chop_tb: chopped output %0d came %0d clocks after the previous one", written, since);
      $fwrite(out_file, "%0d %0d %0d\n", chop_sum, chop_difference, held);
      written++;
      since = 0;
      if (written == outputs) begin
        $fwrite(out_file, "excursion %.9e\n", excursion);
        $fclose(out_file);
        $finish;
      end
    end else if (since > PERIOD + 2)
      $fatal(1, "leotrim_chop_tb: no chopped output within %0d clocks (output %0d)", PERIOD + 2, written);
    held = signed_code(model_trim);
  end

endmodule
