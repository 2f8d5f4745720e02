// Filter model testbench
module aaf_model_tb;
  localparam real PI = 3.14159265358979323846;
  localparam real SAMPLE_RATE = 64000.0;
  localparam int PARAMETERS = 28;
  localparam string NAMES[PARAMETERS] = '{
      "temp_k", "r1", "r2", "r3", "rf", "rg",
      "c1", "c2", "c3", "cn2", "c12", "c13", "c23", "c1o", "c3o", "ci1", "ci2", "ci3",
      "a0", "gbw_hz", "amp_white", "amp_flicker", "amp_output", "buf_white", "buf_flicker",
      "supply_gain", "supply_zero_hz", "supply_pole_hz"};

  aaf_model model ();

  function automatic void fail(input string message);
    $fatal(1, "aaf_model_tb: %s", message);
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Check a decimal number with optional sign, fraction and exponent, and nothing else
  function automatic bit is_number(input string text);
    int position, digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_whole(input string text);
    if (text.len() == 0 || text.len() > 18) return 0;
    for (int position = 0; position < text.len(); position++)
      if (!is_digit(text[position])) return 0;
    return 1;
  endfunction

  // Reject infinities and NaN after conversion
  function automatic real to_real(input string what, input string text);
    real value;
    if (!is_number(text)) fail($sformatf("%s: '%s' is not a number", what, text));
    value = text.atoreal();
    if (value != value || value > 1e300 || value < -1e300) fail($sformatf("%s: '%s' is out of range", what, text));
    return value;
  endfunction

  // plusargs
  function automatic bit given(input string name, output string text);
    text = "";
    return $value$plusargs({name, "=%s"}, text) != 0;
  endfunction

  function automatic string text_arg(input string name);
    string text;
    if (!given(name, text) || text.len() == 0) fail($sformatf("+%s=... is required", name));
    return text;
  endfunction

  function automatic real real_arg(input string name, input real fallback);
    string text;
    if (!given(name, text)) return fallback;
    return to_real({"+", name}, text);
  endfunction

  function automatic longint unsigned whole_arg(input string name, input longint unsigned fallback);
    string text;
    longint unsigned value;
    if (!given(name, text)) return fallback;
    if (!is_whole(text)) fail($sformatf("+%s: '%s' is not a whole number", name, text));
    void'($sscanf(text, "%d", value));
    return value;
  endfunction

  function automatic bit flag_arg(input string name);
    string text;
    if (!given(name, text)) return 0;
    if (text != "0" && text != "1") fail($sformatf("+%s: '%s' must be 0 or 1", name, text));
    return text == "1";
  endfunction

  // Count whole 64 kS/s periods in a duration
  function automatic longint samples_in(input string name, input real seconds);
    real periods;
    longint count;
    if (seconds < 0.0) fail($sformatf("+%s=%g s must not be negative", name, seconds));
    periods = seconds * SAMPLE_RATE;
    count = longint'(periods);
    if (periods - real'(count) > 1e-6 || real'(count) - periods > 1e-6)
      fail($sformatf("+%s=%g s is not a whole number of 64 kS/s periods", name, seconds));
    return count;
  endfunction

  // Split a line into tokens at blanks, dropping any comment
  function automatic void tokens(input string line, output string words[$]);
    string word;
    byte character;
    words.delete();
    word = "";
    for (int position = 0; position < line.len(); position++) begin
      character = line[position];
      if (character == "#") break;
      if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(character)};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  function automatic bit known(input string name);
    foreach (NAMES[index]) if (NAMES[index] == name) return 1;
    return 0;
  endfunction

  // Read the parameter file, one name and value a line
  task automatic read_parameters(input string path, output real setting[string]);
    int file, line_number;
    string line, where, missing;
    string words[$];
    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("cannot open the parameter file %s", path));
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      where = $sformatf("%s line %0d", path, line_number);
      tokens(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2) fail($sformatf("%s: expected a name and one value, found %0d words", where, words.size()));
      if (!known(words[0])) fail($sformatf("%s: unknown parameter '%s'", where, words[0]));
      if (setting.exists(words[0])) fail($sformatf("%s: parameter '%s' is given twice", where, words[0]));
      setting[words[0]] = to_real($sformatf("%s, %s", where, words[0]), words[1]);
    end
    $fclose(file);
    missing = "";
    foreach (NAMES[index]) if (!setting.exists(NAMES[index])) missing = {missing, " ", NAMES[index]};
    if (missing.len() > 0) fail($sformatf("%s: missing parameters:%s", path, missing));
  endtask

  initial begin
    string params_path, out_path;
    longint unsigned steps, seed;
    bit noise_on, impulse, every_step;
    real vin_amp, vin_hz, vdd_amp, vdd_hz, h, t, vin, vdd, out;
    longint settle_steps, record_steps, points;
    real setting[string];
    int file;

    // arguments
    params_path = text_arg("params");
    out_path = text_arg("out");
    steps = whole_arg("steps", 64);
    seed = whole_arg("seed", 1);
    noise_on = flag_arg("noise");
    impulse = flag_arg("impulse");
    every_step = flag_arg("every_step");
    vin_amp = real_arg("vin_amp", 0.0);
    vin_hz = real_arg("vin_hz", 0.0);
    vdd_amp = real_arg("vdd_amp", 0.0);
    vdd_hz = real_arg("vdd_hz", 0.0);
    if (steps < 1 || steps > 65536) fail($sformatf("+steps=%0d must lie from 1 to 65536", steps));
    if (vin_hz < 0.0 || vdd_hz < 0.0) fail("+vin_hz and +vdd_hz must not be negative");
    settle_steps = samples_in("settle", real_arg("settle", 0.0)) * longint'(steps);
    record_steps = samples_in("length", to_real("+length", text_arg("length"))) * longint'(steps);
    if (record_steps == 0) fail("+length must hold at least one sample");
    h = 1.0 / (SAMPLE_RATE * real'(steps));

    // model
    read_parameters(params_path, setting);
    model.configure(setting, h, seed, noise_on);
    file = $fopen(out_path, "w");
    if (file == 0) fail($sformatf("cannot write %s", out_path));
    $display("aaf_model_tb: h = %.6e s, %0d settle steps, %0d record steps, noise %0d, seed %0d", h, settle_steps,
             record_steps, noise_on, seed);

    // Run with t = 0 at the first recorded point, where the impulse sits
    points = 0;
    for (longint k = -settle_steps; k < record_steps; k++) begin
      t = real'(k) * h;
      vin = vin_amp * $sin(2.0 * PI * vin_hz * t);
      if (impulse && k == 0) vin += 1.0 / h;
      vdd = vdd_amp * $sin(2.0 * PI * vdd_hz * t);
      model.step(vin, vdd, out);
      if (k >= 0 && (every_step || k % longint'(steps) == 0)) begin
        $fdisplay(file, "%.10e", out);
        points++;
      end
    end
    $fclose(file);
    $display("aaf_model_tb: wrote %0d points to %s", points, out_path);
    $finish;
  end
endmodule
