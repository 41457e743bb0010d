// Real-number model of the leotrim first-order modulator, one update a clock cycle.
// At clk rising the comparator decides on the integrator's state and dout follows 25 ns later.
// While clk is low (phase 2) the sampled input less the DAC level is integrated with gain g, less
// the leak of a finite OTA gain and whatever of the step has not settled when the phase ends.
// The step is applied at clk rising, once the phase's length is known from the clock itself.
// In the swapped state (swap retimed at clk rising) Cs takes the DAC level in phase 1 and vin in
// phase 2, so the signal's sign changes and the offset's does not, the DAC select is inverted and
// dout is D xor s. The trim code's step is part of the offset.
`timescale 1ns/1ps

module leotrim_model (input wire clk, input real vin, input wire swap, input wire [4:0] trim,
                      output reg dout, output real state);

  localparam int COUNT = 14;
  string names [COUNT];

  real g, gain_db, vos, trim_step, tau, slew, vth, vos_cmp, vn, vdac_low, vdac_high, vmid, state0;
  integer seed;
  real leak;

  real value [COUNT];
  bit seen [COUNT];

  integer dseq_file, state_file, dout_file;
  bit ready, d, s, decided, in_phase2;
  real sampled, offset, noise, fall_time;

  // parameter file
  function automatic string strip(string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    for (int i = 0; i < text.len(); i++)
      if (text[i] == "#") begin
        last = i - 1;
        break;
      end
    while (first <= last && (text[first] == " " || text[first] == "\t"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" ||
                             text[last] == "\n" || text[last] == "\r"))
      last--;
    if (first > last)
      return "";
    return text.substr(first, last);
  endfunction

  task automatic read_params(string path);
    integer file, line_number, fields, index;
    string line, text, name, word, rest;
    real number;
    integer whole;

    names = '{"g", "gain_db", "vos", "trim_step", "tau", "slew", "vth", "vos_cmp", "vn",
              "vdac_low", "vdac_high", "vmid", "state0", "seed"};
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "leotrim_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      text = strip(line);
      if (text.len() == 0)
        continue;
      fields = $sscanf(text, "%s %s %s", name, word, rest);
      if (fields != 2)
        $fatal(1, "leotrim_model: %s line %0d: expected a name and a value", path, line_number);
      index = -1;
      for (int i = 0; i < COUNT; i++)
        if (name == names[i])
          index = i;
      if (index < 0)
        $fatal(1, "leotrim_model: %s line %0d: unknown name %s", path, line_number, name);
      if (seen[index])
        $fatal(1, "leotrim_model: %s line %0d: %s given twice", path, line_number, name);
      if (name == "seed") begin
        if ($sscanf(word, "%d%s", whole, rest) != 1)
          $fatal(1, "leotrim_model: %s line %0d: %s is not an integer", path, line_number, word);
        number = whole;
      end else if ($sscanf(word, "%f%s", number, rest) != 1)
        $fatal(1, "leotrim_model: %s line %0d: %s is not a number", path, line_number, word);
      value[index] = number;
      seen[index] = 1;
    end
    $fclose(file);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i])
        $fatal(1, "leotrim_model: %s: %s is missing", path, names[i]);

    g = value[0];
    gain_db = value[1];
    vos = value[2];
    trim_step = value[3];
    tau = value[4];
    slew = value[5];
    vth = value[6];
    vos_cmp = value[7];
    vn = value[8];
    vdac_low = value[9];
    vdac_high = value[10];
    vmid = value[11];
    state0 = value[12];
    seed = value[13];
    if (!(g > 0) || !(tau > 0) || !(slew > 0) || !(vn >= 0))
      $fatal(1, "leotrim_model: %s: g, tau and slew must be positive and vn not negative", path);
  endtask

  // the part of a step left after a phase of the given length
  function automatic real unsettled(real step, real length);
    real size, slewing;
    size = step < 0 ? -step : step;
    if (size > slew * tau) begin
      slewing = (size - slew * tau) / slew;
      if (length <= slewing)
        size = size - slew * length;
      else
        size = slew * tau * $exp(-(length - slewing) / tau);
    end else
      size = size * $exp(-length / tau);
    return step < 0 ? -size : size;
  endfunction

  // sign-magnitude trim pins, bit 4 the sign
  function automatic integer trim_code(logic [4:0] pins);
    if ($isunknown(pins))
      $fatal(1, "leotrim_model: trim pins unknown at %0t", $realtime);
    return pins[4] ? -integer'(pins[3:0]) : integer'(pins[3:0]);
  endfunction

  // DAC level fed back, ref13 when D xor s
  function automatic real dac_level(bit decision, bit swapped);
    return (decision ^ swapped) ? vdac_high : vdac_low;
  endfunction

  // D from the replay file, or the end of the run
  function automatic bit next_d();
    string line, text;
    if (!$fgets(line, dseq_file)) begin
      $fclose(dseq_file);
      dseq_file = 0;
      $finish;
      return 0;
    end
    text = strip(line);
    if (text == "0")
      return 0;
    if (text == "1")
      return 1;
    $fatal(1, "leotrim_model: dseq value %s is neither 0 nor 1", text);
    return 0;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "leotrim_model: +params=FILE is required");
    read_params(path);
    leak = g / 10.0 ** (gain_db / 20.0);

    dseq_file = 0;
    state_file = 0;
    dout_file = 0;
    if ($value$plusargs("dseq=%s", path)) begin
      dseq_file = $fopen(path, "r");
      if (dseq_file == 0)
        $fatal(1, "leotrim_model: cannot open %s", path);
    end
    if ($value$plusargs("state_out=%s", path)) begin
      state_file = $fopen(path, "w");
      if (state_file == 0)
        $fatal(1, "leotrim_model: cannot write %s", path);
    end
    if ($value$plusargs("dout_out=%s", path)) begin
      dout_file = $fopen(path, "w");
      if (dout_file == 0)
        $fatal(1, "leotrim_model: cannot write %s", path);
    end

    state = state0;
    dout = 0;
    d = 0;
    s = 0;
    decided = 0;
    in_phase2 = 0;
    ready = 1;
  end

  // end of phase 2, then the swap retimed and the decision
  always @(posedge clk) begin
    real step, charge;
    if (!ready)
      $fatal(1, "leotrim_model: clk rose before the parameters were read, at time zero");
    if (in_phase2) begin
      if (s)
        charge = dac_level(d, s) - sampled;
      else
        charge = sampled - dac_level(d, s);
      step = g * (charge + offset + noise) - leak * (state - vmid);
      state = state + step - unsettled(step, ($realtime - fall_time) * 1e-9);
      in_phase2 = 0;
      if (state_file)
        $fwrite(state_file, "%.12e\n", state);
    end

    if ($isunknown(swap))
      $fatal(1, "leotrim_model: swap unknown at %0t", $realtime);
    s = swap;
    if (dseq_file)
      d = next_d();
    else
      d = state > vth + vos_cmp;
    dout <= #25 d ^ s;
    decided = 1;
  end

  // Start of phase 2: the input (held by Cs, or on it through phase 2 when swapped, as benches
  // move vin only while clk is high), the offset at this trim code and this cycle's noise.
  // A fall ahead of the first decision (x to 0 at time zero) is no phase 2.
  always @(negedge clk) if (decided) begin
    sampled = vin;
    offset = vos + trim_step * trim_code(trim);
    noise = vn * $dist_normal(seed, 0, 1000000) * 1e-6;
    fall_time = $realtime;
    in_phase2 = 1;
    if (dout_file)
      $fwrite(dout_file, "%0d\n", d ^ s);
  end

  final begin
    if (state_file)
      $fclose(state_file);
    if (dout_file)
      $fclose(dout_file);
  end

endmodule
