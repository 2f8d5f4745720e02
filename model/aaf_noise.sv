// Seeded Gaussian noise streams
module aaf_noise #(
    parameter int COUNT = 1
);
  // 2**-53, the spacing of 53-bit fractions
  localparam real ULP = 1.0 / 9007199254740992.0;

  longint unsigned state[COUNT];
  real spare[COUNT];
  bit has_spare[COUNT];
  bit enabled;

  // splitmix64 output function
  function automatic longint unsigned mix(input longint unsigned z);
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // Seed every stream from a hash of the seed and its index. Offsetting splitmix64 states by
  // the index would give copies of one sequence shifted by a few draws.
  task automatic start(input longint unsigned seed, input bit on);
    for (int index = 0; index < COUNT; index++) begin
      state[index] = mix(seed ^ mix(64'(index) + 1));
      spare[index] = 0.0;
      has_spare[index] = 0;
    end
    enabled = on;
  endtask

  // Uniform on [-1, 1) from the top 53 bits
  function automatic real uniform(input int index);
    state[index] += 64'h9E3779B97F4A7C15;
    return 2.0 * real'(mix(state[index]) >> 11) * ULP - 1.0;
  endfunction

  // Draw every stream at once, each scaled by its own deviation. Verilator inlines every call
  // site, so one call a step keeps the run about twice as fast as a call per source. The
  // polar form of Box-Muller needs no sine or cosine, and it keeps the second value of a pair.
  task automatic draw(input real deviation[COUNT], output real sample[COUNT]);
    real a, b, radius;
    for (int index = 0; index < COUNT; index++) begin
      if (!enabled || deviation[index] == 0.0) begin
        sample[index] = 0.0;
      end else if (has_spare[index]) begin
        has_spare[index] = 0;
        sample[index] = deviation[index] * spare[index];
      end else begin
        do begin
          a = uniform(index);
          b = uniform(index);
          radius = a * a + b * b;
        end while (radius >= 1.0 || radius == 0.0);
        radius = $sqrt(-2.0 * $ln(radius) / radius);
        spare[index] = b * radius;
        has_spare[index] = 1;
        sample[index] = deviation[index] * a * radius;
      end
    end
  endtask
endmodule
