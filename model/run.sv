// Runs the model from files: vvp mekchop.vvp +params=FILE +input=FILE +out=FILE [+noise_af=N +seed=S]
`timescale 1ns / 1ps

module run;

  localparam int MAX_ROWS = 2000000;

  mekchop channel();

  function automatic real number_argument(string name, real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if (!channel.is_number(text))
      $fatal(1, "+%s is not a number: %s", name, text);
    return text.atoreal();
  endfunction

  function automatic string path_argument(string name);
    string path;
    if (!$value$plusargs({name, "=%s"}, path) || path == "")
      $fatal(1, "no +%s=FILE given", name);
    return path;
  endfunction

  // Input table: "time_s dc_pf" a line, times rising
  task automatic read_stimulus(input string path, output real first_s, output real last_s);
    integer file;
    string line, time_text, value_text, extra;
    int line_number, rows, count;
    real time_s;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot read input table %s", path);
    rows = 0;
    for (line_number = 1; line_number <= MAX_ROWS; line_number++) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      line = channel.content(line);
      time_text = "";
      value_text = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", time_text, value_text, extra);
      if (time_text == "")
        continue;
      if (count != 2 || extra != "" || !channel.is_number(time_text) || !channel.is_number(value_text))
        $fatal(1, "%s line %0d: expected a time in s and dC in pF: %s", path, line_number, line);
      time_s = time_text.atoreal();
      if (rows == 0 && time_s < 0.0)
        $fatal(1, "%s line %0d: negative time", path, line_number);
      if (rows > 0 && time_s <= last_s)
        $fatal(1, "%s line %0d: time does not rise", path, line_number);
      if (rows == 0)
        first_s = time_s;
      last_s = time_s;
      channel.add_stimulus(time_s, value_text.atoreal());
      rows++;
    end
    if (line_number > MAX_ROWS)
      $fatal(1, "%s: more than %0d rows", path, MAX_ROWS);
    $fclose(file);
    if (rows < 2)
      $fatal(1, "%s: the table needs two rows or more", path);
  endtask

  initial begin : main
    string params_path, input_path, out_path, error;
    real first_s, last_s, step_ns, noise_af;
    integer out, seed;
    longint first_row, last_row;

    params_path = path_argument("params");
    input_path = path_argument("input");
    out_path = path_argument("out");
    noise_af = number_argument("noise_af", 0.0);
    seed = $rtoi(number_argument("seed", 1.0));
    // the interface's 25 ns; long records ask for a coarser step to keep the file small
    step_ns = number_argument("out_step_ns", 25.0);
    if (noise_af < 0.0 || step_ns <= 0.0)
      $fatal(1, "+noise_af must not be negative and +out_step_ns must be positive");

    channel.load_parameters(params_path, error);
    if (error != "")
      $fatal(1, "%s", error);
    read_stimulus(input_path, first_s, last_s);
    channel.set_noise(noise_af, seed);

    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "cannot write %s", out_path);

    // rows on the step's grid, from the table's first time to its last
    first_row = longint'($ceil(first_s * 1e9 / step_ns - 1e-9));
    last_row = longint'($floor(last_s * 1e9 / step_ns + 1e-9));
    channel.start(last_s * 1e9);
    for (longint row = first_row; row <= last_row; row++) begin
      #(row * step_ns - $realtime);
      // after the model's own events at this instant
      #0;
      $fwrite(out, "%.10g %.10g\n", $realtime * 1e-9, channel.vdiff());
    end
    $fclose(out);
  end

endmodule
