// Real-number model of the leotrim first-order modulator, one update a clock cycle.
// At clk rising the comparator decides on the integrator's state and dout follows 25 ns later.
// While clk is low (phase 2) the sampled input less the DAC level is integrated with gain g, less
// the leak of a finite OTA gain and whatever of the step has not settled when the phase ends.
// The step is applied at clk rising, once the phase's length is known from the clock itself.
`timescale 1ns/1ps

module leotrim_model (input wire clk, input real vin, output reg dout, output real state);

  localparam int COUNT = 13;
  string names [COUNT];

  real g, gain_db, vos, tau, slew, vth, vos_cmp, vn, vdac_low, vdac_high, vmid, state0;
  integer seed;
  real leak;

  real value [COUNT];
  bit seen [COUNT];

  integer dseq_file, state_file, dout_file;
  bit ready, d, decided, in_phase2;
  real sampled, noise, fall_time;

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

    names = '{"g", "gain_db", "vos", "tau", "slew", "vth", "vos_cmp", "vn",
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
    tau = value[3];
    slew = value[4];
    vth = value[5];
    vos_cmp = value[6];
    vn = value[7];
    vdac_low = value[8];
    vdac_high = value[9];
    vmid = value[10];
    state0 = value[11];
    seed = value[12];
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
    decided = 0;
    in_phase2 = 0;
    ready = 1;
  end

  // end of phase 2, then the decision
  always @(posedge clk) begin
    real step;
    if (!ready)
      $fatal(1, "leotrim_model: clk rose before the parameters were read, at time zero");
    if (in_phase2) begin
      step = g * (sampled - (d ? vdac_high : vdac_low) + vos + noise) - leak * (state - vmid);
      state = state + step - unsettled(step, ($realtime - fall_time) * 1e-9);
      in_phase2 = 0;
      if (state_file)
        $fwrite(state_file, "%.12e\n", state);
    end

    if (dseq_file)
      d = next_d();
    else
      d = state > vth + vos_cmp;
    dout <= #25 d;
    decided = 1;
  end

  // Start of phase 2: the input held by Cs and this cycle's noise. A fall ahead of the first
  // decision (x to 0 at time zero) is no phase 2.
  always @(negedge clk) if (decided) begin
    sampled = vin;
    noise = vn * $dist_normal(seed, 0, 1000000) * 1e-6;
    fall_time = $realtime;
    in_phase2 = 1;
    if (dout_file)
      $fwrite(dout_file, "%0d\n", d);
  end

  final begin
    if (state_file)
      $fclose(state_file);
    if (dout_file)
      $fclose(dout_file);
  end

endmodule
