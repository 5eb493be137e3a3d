// Real-number model of the Mekchop channel, one process per physical step.
// Every half-period the sensor moves its charge at the excitation edge, the charge amplifier
// settles for the window and is sampled at the end of the half, and the demodulator shares that
// sample into its hold. The hold drains through the filter resistor into the output node, which
// the hub ADC's capacitor joins while it tracks. Voltages are deviations from vcm, in volts.
`timescale 1ns / 1ps

module mekchop;

  // Parameters
  localparam int PARAMETER_COUNT = 22;
  string names [PARAMETER_COUNT] = '{
    "vp", "cf_pf", "a0_db", "a0_fs_db", "beta", "tau_ns", "t_icm_db", "k_pf", "e_pf",
    "offset_mv", "injection_fc", "residue_mv", "t_half_ns", "t_window_ns", "cs_pf", "ch_pf",
    "r_lpf_kohm", "c_lpf_pf", "c_adc_pf", "adc_period_us", "adc_track_us", "adc_start_us"};

  // The headroom bench reads the loop gain with each output 0.41 V from vcm, and a0_fs_db is
  // that reading, so the gain between zero and full swing is interpolated against this swing.
  localparam real FULL_SWING_V = 0.41;

  real vp, cf_pf, a0_db, a0_fs_db, beta, tau_ns, t_icm_db, k_pf, e_pf;
  real offset_mv, injection_fc, residue_mv, t_half_ns, t_window_ns, cs_pf, ch_pf;
  real r_lpf_kohm, c_lpf_pf, c_adc_pf, adc_period_us, adc_track_us, adc_start_us;
  real values [PARAMETER_COUNT];
  bit given [PARAMETER_COUNT];

  // Run control
  real noise_af = 0.0;
  integer noise_seed = 1;
  real stop_ns = 0.0;
  bit running = 0;

  // Sensor imbalance dC(t) in pF, piecewise linear
  real stimulus_time_ns [$];
  real stimulus_dc_pf [$];
  int stimulus_index = 0;

  // State between the processes
  bit half_h = 1;
  real edge_ns, end_ns;
  event excitation, half_end, sampled;
  real dc_pf, mass_sign, charge_p, charge_n;
  real op_sample, on_sample;
  bit sample_half_h;
  real hold_1 = 0.0, hold_2 = 0.0;
  real outp = 0.0, outn = 0.0;
  real adc_p = 0.0, adc_n = 0.0;
  bit adc_tracking = 0;
  real filter_time_ns = 0.0;
  real decay_interval_ns = -1.0, decay_c_out_pf = -1.0, decay = 0.0;

  // Terms that stay fixed through a run, set by start
  real icm_factor, settled_fraction, inverse_gain, inverse_gain_slope, noise_sigma_pf;

  // Parameter file: "name value" a line, # starts a comment
  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_number(string text);
    int position = 0;
    bit digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits = 1;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits = 1;
      end
    end
    if (!digits)
      return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits = 1;
      end
      if (!digits)
        return 0;
    end
    return position == text.len();
  endfunction

  // Drops a comment and the line end
  function automatic string content(string line);
    int position;
    for (position = 0; position < line.len(); position++)
      if (line[position] == "#" || line[position] == "\n" || line[position] == 8'd13)
        break;
    return line.substr(0, position - 1);
  endfunction

  // Returns an error message, empty if the name is known
  function automatic string set_parameter(string name, real value);
    int index = -1;
    foreach (names[i])
      if (names[i] == name)
        index = i;
    if (index < 0)
      return {"unknown parameter ", name};
    values[index] = value;
    given[index] = 1;
    return "";
  endfunction

  task automatic load_parameters(input string path, output string error);
    localparam int MAX_LINES = 10000;
    integer file;
    string line, name, value, extra;
    int line_number, count;
    error = "";
    file = $fopen(path, "r");
    if (file == 0) begin
      error = {"cannot read parameter file ", path};
      return;
    end
    for (line_number = 1; line_number <= MAX_LINES; line_number++) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      line = content(line);
      name = "";
      value = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", name, value, extra);
      if (name == "")
        continue;
      if (count != 2 || value == "" || extra != "") begin
        error = $sformatf("%s line %0d: expected a name and a value", path, line_number);
        break;
      end
      if (!is_number(value)) begin
        error = $sformatf("%s line %0d: %s is not a number: %s", path, line_number, name, value);
        break;
      end
      error = set_parameter(name, value.atoreal());
      if (error != "") begin
        error = $sformatf("%s line %0d: %s", path, line_number, error);
        break;
      end
    end
    if (error == "" && line_number > MAX_LINES)
      error = $sformatf("%s: more than %0d lines", path, MAX_LINES);
    $fclose(file);
    if (error == "")
      foreach (names[i])
        if (!given[i] && error == "")
          error = {path, ": no value for ", names[i]};
  endtask

  // Stimulus and run control
  function automatic void add_stimulus(real time_s, real value_pf);
    stimulus_time_ns.push_back(time_s * 1e9);
    stimulus_dc_pf.push_back(value_pf);
  endfunction

  function automatic void set_noise(real density_af, integer seed);
    noise_af = density_af;
    noise_seed = seed;
  endfunction

  function automatic real parameter_value(string name);
    foreach (names[i])
      if (names[i] == name)
        return values[i];
    $fatal(1, "no parameter %s", name);
  endfunction

  function automatic void start(real until_ns);
    vp = parameter_value("vp");
    cf_pf = parameter_value("cf_pf");
    a0_db = parameter_value("a0_db");
    a0_fs_db = parameter_value("a0_fs_db");
    beta = parameter_value("beta");
    tau_ns = parameter_value("tau_ns");
    t_icm_db = parameter_value("t_icm_db");
    k_pf = parameter_value("k_pf");
    e_pf = parameter_value("e_pf");
    offset_mv = parameter_value("offset_mv");
    injection_fc = parameter_value("injection_fc");
    residue_mv = parameter_value("residue_mv");
    t_half_ns = parameter_value("t_half_ns");
    t_window_ns = parameter_value("t_window_ns");
    cs_pf = parameter_value("cs_pf");
    ch_pf = parameter_value("ch_pf");
    r_lpf_kohm = parameter_value("r_lpf_kohm");
    c_lpf_pf = parameter_value("c_lpf_pf");
    c_adc_pf = parameter_value("c_adc_pf");
    adc_period_us = parameter_value("adc_period_us");
    adc_track_us = parameter_value("adc_track_us");
    adc_start_us = parameter_value("adc_start_us");
    derive_terms();
    stop_ns = until_ns;
    running = 1;
  endfunction

  // Linear between the table's points, held outside them. Calls come in rising time.
  function real stimulus_at(real now_ns);
    int last;
    last = stimulus_dc_pf.size() - 1;
    if (last < 0)
      return 0.0;
    if (now_ns <= stimulus_time_ns[0])
      return stimulus_dc_pf[0];
    if (now_ns >= stimulus_time_ns[last])
      return stimulus_dc_pf[last];
    while (stimulus_index < last - 1 && stimulus_time_ns[stimulus_index + 1] <= now_ns)
      stimulus_index++;
    return stimulus_dc_pf[stimulus_index] + (stimulus_dc_pf[stimulus_index + 1] - stimulus_dc_pf[stimulus_index])
      * (now_ns - stimulus_time_ns[stimulus_index])
      / (stimulus_time_ns[stimulus_index + 1] - stimulus_time_ns[stimulus_index]);
  endfunction

  function real noise_pf();
    if (noise_af == 0.0)
      return 0.0;
    return noise_sigma_pf * 1e-6 * $dist_normal(noise_seed, 0, 1000000);
  endfunction

  function automatic real from_db(real gain_db);
    return 10.0 ** (gain_db / 20.0);
  endfunction

  function automatic void derive_terms();
    real loop_factor = 1.0 + from_db(t_icm_db);
    icm_factor = 1.0 + cf_pf / (2.0 * k_pf * loop_factor) - e_pf / (k_pf * loop_factor);
    settled_fraction = 1.0 - $exp(-t_window_ns / tau_ns);
    inverse_gain = 1.0 / from_db(a0_db);
    inverse_gain_slope = (1.0 / from_db(a0_fs_db) - inverse_gain) / (FULL_SWING_V * FULL_SWING_V);
    // one draw a half, so a one-sided density N becomes a sigma of N·sqrt(fs/2) at fs = 1/t_half
    noise_sigma_pf = noise_af * 1e-6 * $sqrt(0.5e9 / t_half_ns);
  endfunction

  // OTA gain at a swing of each output from vcm, 1/A quadratic in the swing
  function real ota_gain(real swing_v);
    return 1.0 / (inverse_gain + inverse_gain_slope * swing_v * swing_v);
  endfunction

  // Filter: each hold node (ch + cs) drains through r_lpf into its output node, exactly
  function void filter_advance(real now_ns);
    real c_hold, c_out, c_total, mean, difference;
    if (now_ns <= filter_time_ns)
      return;
    c_hold = ch_pf + cs_pf;
    c_out = c_lpf_pf + (adc_tracking ? c_adc_pf : 0.0);
    c_total = c_hold + c_out;
    // most steps are whole halves, so the last decay is kept
    if (now_ns - filter_time_ns != decay_interval_ns || c_out != decay_c_out_pf) begin
      decay_interval_ns = now_ns - filter_time_ns;
      decay_c_out_pf = c_out;
      decay = $exp(-decay_interval_ns / (r_lpf_kohm * c_hold * c_out / c_total));
    end

    mean = (c_hold * hold_1 + c_out * outp) / c_total;
    difference = (hold_1 - outp) * decay;
    hold_1 = mean + c_out / c_total * difference;
    outp = mean - c_hold / c_total * difference;

    mean = (c_hold * hold_2 + c_out * outn) / c_total;
    difference = (hold_2 - outn) * decay;
    hold_2 = mean + c_out / c_total * difference;
    outn = mean - c_hold / c_total * difference;

    if (adc_tracking) begin
      adc_p = outp;
      adc_n = outn;
    end
    filter_time_ns = now_ns;
  endfunction

  function real vdiff();
    filter_advance($realtime);
    return outp - outn;
  endfunction

  // Phase generator: reset, excitation edge, end of half
  // The event times are computed rather than read back, so they carry no picosecond rounding.
  initial begin : phases
    wait (running);
    for (int half = 0; half <= $rtoi(stop_ns / t_half_ns); half++) begin
      #(t_half_ns - t_window_ns);
      edge_ns = (half + 1) * t_half_ns - t_window_ns;
      -> excitation;
      #(t_window_ns);
      end_ns = (half + 1) * t_half_ns;
      -> half_end;
      half_h = !half_h;
    end
  end

  // Sensor: charge into each input at the excitation edge, in pC
  always @(excitation) begin : sensor
    dc_pf = stimulus_at(edge_ns) + noise_pf();
    mass_sign = half_h ? 1.0 : -1.0;
    charge_p = mass_sign * (dc_pf + e_pf) * vp;
    charge_n = mass_sign * (-dc_pf + e_pf) * vp;
  end

  // Charge amplifier: op at the end of the window, on its mirror
  always @(half_end) begin : charge_amplifier
    real step, loop_gain;
    step = (charge_p - charge_n) / cf_pf * icm_factor;
    loop_gain = beta * ota_gain(step < 0.0 ? -step : step) / 2.0;
    step = step / (1.0 + 1.0 / loop_gain) * settled_fraction;
    op_sample = 1e-3 * (offset_mv + injection_fc / cf_pf + mass_sign * residue_mv) + step;
    on_sample = -op_sample;
    sample_half_h = mass_sign > 0.0;
    -> sampled;
  end

  // Demodulator: the new sample shares with its hold at the start of the following half
  always @(sampled) begin : demodulator
    real sample_1, sample_2;
    filter_advance(end_ns);
    if (sample_half_h) begin
      sample_1 = op_sample;
      sample_2 = on_sample;
    end else begin
      sample_1 = on_sample;
      sample_2 = op_sample;
    end
    hold_1 = (ch_pf * hold_1 + cs_pf * sample_1) / (ch_pf + cs_pf);
    hold_2 = (ch_pf * hold_2 + cs_pf * sample_2) / (ch_pf + cs_pf);
  end

  // Hub ADC: shares its held charge with the output node as it starts tracking
  initial begin : hub_adc
    wait (running);
    #(adc_start_us * 1e3);
    repeat ($rtoi(stop_ns / (adc_period_us * 1e3)) + 1) begin
      filter_advance($realtime);
      outp = (c_lpf_pf * outp + c_adc_pf * adc_p) / (c_lpf_pf + c_adc_pf);
      outn = (c_lpf_pf * outn + c_adc_pf * adc_n) / (c_lpf_pf + c_adc_pf);
      adc_p = outp;
      adc_n = outn;
      adc_tracking = 1;
      #(adc_track_us * 1e3);
      filter_advance($realtime);
      adc_tracking = 0;
      #((adc_period_us - adc_track_us) * 1e3);
    end
  end

endmodule
