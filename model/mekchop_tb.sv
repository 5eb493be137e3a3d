// Self-checking testbench of the model: vvp mekchop_tb.vvp, from the project's root
`timescale 1ns / 1ps

module mekchop_tb;

  localparam string IDEAL = "tests/cases/model_ideal.params";
  localparam real STEP_PF = 0.1;
  localparam real STOP_NS = 400e3;

  // Averages are taken over whole excitation periods once the filter has settled.
  localparam real WINDOW_START_NS = 380e3;
  localparam int WINDOW_SAMPLES = 800;

  // Tolerances: 1 uV is 5e-6 of the 200 mV reading and 1e-4 of the 10 mV an offset would leave.
  localparam real TIGHT_V = 1e-6;

  int passed = 0;
  int failed = 0;

  mekchop ideal();
  mekchop finite_gain();
  mekchop window();
  mekchop input_loop();
  mekchop swing();
  mekchop offset_high();
  mekchop offset_low();
  mekchop injection_high();
  mekchop injection_low();
  mekchop residue();
  mekchop loader();

  function automatic void check(string name, real value, real expected, real tolerance);
    if (value - expected <= tolerance && expected - value <= tolerance) begin
      passed++;
      $display("pass  %-28s %.9f V (expected %.9f)", name, value, expected);
    end else begin
      failed++;
      $display("FAIL  %-28s %.9f V (expected %.9f +- %.1e)", name, value, expected, tolerance);
    end
  endfunction

  function automatic void check_error(string name, string error, string expected);
    bit found = 0;
    for (int position = 0; position + expected.len() <= error.len(); position++)
      if (error.substr(position, position + expected.len() - 1) == expected)
        found = 1;
    if (found) begin
      passed++;
      $display("pass  %-28s %s", name, error);
    end else begin
      failed++;
      $display("FAIL  %-28s expected an error with \"%s\", got \"%s\"", name, expected, error);
    end
  endfunction

  // Ideal parameters, then dC steps from 0 to the given level at 10 us
  `define PREPARE(channel, level_pf) \
    channel.load_parameters(IDEAL, error); \
    if (error != "") $fatal(1, "%s", error); \
    channel.add_stimulus(0.0, 0.0); \
    channel.add_stimulus(10e-6, 0.0); \
    channel.add_stimulus(10.2e-6, level_pf); \
    channel.add_stimulus(STOP_NS * 1e-9, level_pf);

  `define SET(channel, name, value) \
    error = channel.set_parameter(name, value); \
    if (error != "") $fatal(1, "%s", error);

  initial begin : tests
    string error;
    real beta, gain_40_db, expected, factor;
    real ideal_v, finite_gain_v, window_v, input_loop_v, swing_v;
    real offset_high_v, offset_low_v, injection_high_v, injection_low_v, residue_v;

    // parameter files
    loader.load_parameters("tests/cases/model_no_such.params", error);
    check_error("missing parameter file", error, "cannot read parameter file");
    loader.load_parameters("tests/cases/model_missing_name.params", error);
    check_error("missing name", error, "no value for tau_ns");
    loader.load_parameters("tests/cases/model_garbled.params", error);
    check_error("garbled number", error, "cf_pf is not a number: 1,0");
    loader.load_parameters("tests/cases/model_garbled_unit.params", error);
    check_error("number with a unit", error, "tau_ns is not a number: 1ns");
    loader.load_parameters("tests/cases/model_unknown_name.params", error);
    check_error("unknown name", error, "unknown parameter ota_gain_db");

    // 4·dC·Vp/Cf
    `PREPARE(ideal, STEP_PF)

    // loop gain of exactly 40 dB at every swing
    `PREPARE(finite_gain, STEP_PF)
    beta = 0.0685;
    gain_40_db = 40.0 + 20.0 * $log10(2.0 / beta);
    `SET(finite_gain, "a0_db", gain_40_db)
    `SET(finite_gain, "a0_fs_db", gain_40_db)

    // a window of ln(100) time constants leaves 1 % unsettled
    `PREPARE(window, STEP_PF)
    `SET(window, "tau_ns", 730.0 / $ln(100.0))

    // input CM loop of 20 dB with e = 0.25 pF on K = 10 pF
    `PREPARE(input_loop, STEP_PF)
    `SET(input_loop, "t_icm_db", 20.0)
    `SET(input_loop, "k_pf", 10.0)
    `SET(input_loop, "e_pf", 0.25)

    // full swing, 0.41 V a side, where the loop gain is 40 dB
    `PREPARE(swing, 0.41)
    `SET(swing, "a0_fs_db", gain_40_db)

    // what repeats in both halves cancels
    `PREPARE(offset_high, 0.0)
    `SET(offset_high, "offset_mv", 5.0)
    `PREPARE(offset_low, 0.0)
    `SET(offset_low, "offset_mv", -5.0)
    `PREPARE(injection_high, 0.0)
    `SET(injection_high, "injection_fc", 5.0)
    `PREPARE(injection_low, 0.0)
    `SET(injection_low, "injection_fc", -5.0)

    // what follows the excitation does not
    `PREPARE(residue, 0.0)
    `SET(residue, "residue_mv", 1.0)

    ideal.start(STOP_NS);
    finite_gain.start(STOP_NS);
    window.start(STOP_NS);
    input_loop.start(STOP_NS);
    swing.start(STOP_NS);
    offset_high.start(STOP_NS);
    offset_low.start(STOP_NS);
    injection_high.start(STOP_NS);
    injection_low.start(STOP_NS);
    residue.start(STOP_NS);

    // mid-step samples, so no sample meets an event of the model
    ideal_v = 0.0; finite_gain_v = 0.0; window_v = 0.0; input_loop_v = 0.0; swing_v = 0.0;
    offset_high_v = 0.0; offset_low_v = 0.0; injection_high_v = 0.0; injection_low_v = 0.0; residue_v = 0.0;
    for (int sample = 0; sample < WINDOW_SAMPLES; sample++) begin
      #(WINDOW_START_NS + 12.5 + 25.0 * sample - $realtime);
      ideal_v += ideal.vdiff() / WINDOW_SAMPLES;
      finite_gain_v += finite_gain.vdiff() / WINDOW_SAMPLES;
      window_v += window.vdiff() / WINDOW_SAMPLES;
      input_loop_v += input_loop.vdiff() / WINDOW_SAMPLES;
      swing_v += swing.vdiff() / WINDOW_SAMPLES;
      offset_high_v += offset_high.vdiff() / WINDOW_SAMPLES;
      offset_low_v += offset_low.vdiff() / WINDOW_SAMPLES;
      injection_high_v += injection_high.vdiff() / WINDOW_SAMPLES;
      injection_low_v += injection_low.vdiff() / WINDOW_SAMPLES;
      residue_v += residue.vdiff() / WINDOW_SAMPLES;
    end

    check("sensitivity, ideal", ideal_v, 4.0 * STEP_PF * 0.5 / 1.0, TIGHT_V);
    check("sensitivity, 40 dB loop", finite_gain_v, 0.2 / (1.0 + 1.0 / 100.0), TIGHT_V);
    check("sensitivity, 1 % unsettled", window_v, 0.2 * 0.99, TIGHT_V);
    factor = 1.0 + 1.0 / (2.0 * 10.0 * 11.0) - 0.25 / (10.0 * 11.0);
    check("sensitivity, input CM loop", input_loop_v, 0.2 * factor, TIGHT_V);
    check("full swing, 40 dB loop", swing_v, 4.0 * 0.41 * 0.5 / (1.0 + 1.0 / 100.0), TIGHT_V);
    check("offset +5 mV", offset_high_v, 0.0, TIGHT_V);
    check("offset -5 mV", offset_low_v, 0.0, TIGHT_V);
    check("injection +5 fC", injection_high_v, 0.0, TIGHT_V);
    check("injection -5 fC", injection_low_v, 0.0, TIGHT_V);
    check("residue 1 mV", residue_v, 2e-3, TIGHT_V);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "model tests failed");
  end

endmodule
