// Noise stream test top
module model_noise_top;
  localparam real SAMPLE_RATE = 64000.0;

  aaf_noise #(.COUNT(2)) noise ();

  initial begin
    string out_path;
    longint unsigned seed;
    int count, steps, enabled, file;
    real density, h;
    real deviation[2], sample[2];

    // arguments
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_noise_top: +out=... is required");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("count=%d", count)) count = 1000;
    if (!$value$plusargs("steps=%d", steps)) steps = 64;
    if (!$value$plusargs("density=%f", density)) density = 1.0;
    if (!$value$plusargs("enabled=%d", enabled)) enabled = 1;

    // Write two streams of white noise of the given density, one pair a line
    h = 1.0 / (SAMPLE_RATE * real'(steps));
    deviation[0] = $sqrt(density / (2.0 * h));
    deviation[1] = deviation[0];
    noise.start(seed, enabled != 0);
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "model_noise_top: cannot write %s", out_path);
    for (int index = 0; index < count; index++) begin
      noise.draw(deviation, sample);
      $fdisplay(file, "%.10e %.10e", sample[0], sample[1]);
    end
    $fclose(file);
    $display("model_noise_top: wrote %0d pairs to %s", count, out_path);
    $finish;
  end
endmodule
