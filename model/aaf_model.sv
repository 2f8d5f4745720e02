// Filter section real-number model

module aaf_model;
  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;

  // state and input vectors
  localparam int N1 = 0, N2 = 1, N3 = 2, OUT = 3, NODES = 4;
  localparam int VIN = 0, I_R1 = 1, I_R2 = 2, I_R3 = 3, I_RF = 4, I_RG = 5, E_AMP = 6, E_BUF = 7, E_OUT = 8;
  localparam int INPUTS = 9;
  localparam int WIDTH = NODES + NODES + 2 * INPUTS;

  // flicker banks, two poles a decade from 2 Hz to 200 kHz
  localparam int POLES = 11;
  localparam real LOWEST_POLE_HZ = 2.0;
  localparam real POLE_RATIO = 3.1622776601683795;

  // noise streams
  localparam int R1_NOISE = 0, R2_NOISE = 1, R3_NOISE = 2, RF_NOISE = 3, RG_NOISE = 4;
  localparam int AMP_WHITE = 5, BUF_WHITE = 6, AMP_OUTPUT = 7, AMP_FLICKER = 8, BUF_FLICKER = AMP_FLICKER + POLES;
  localparam int STREAMS = BUF_FLICKER + POLES;

  aaf_noise #(.COUNT(STREAMS)) noise ();

  real temp_k, r1, r2, r3, rf, rg;
  real c1, c2, c3, cn2, c12, c13, c23, c1o, c3o, ci1, ci2, ci3;
  real a0, gbw_hz, amp_white, amp_flicker, amp_output, buf_white, buf_flicker;
  real supply_gain, supply_zero_hz, supply_pole_hz;

  real h, tau;
  real capacitance[NODES][NODES], conductance[NODES][NODES];
  real drive[NODES][INPUTS], feedthrough[NODES][INPUTS];
  real advance[NODES][NODES], drive_new[NODES][INPUTS], drive_old[NODES][INPUTS];
  real x[NODES], u[INPUTS], u_prev[INPUTS];
  real pole_tau[POLES];
  real deviation[STREAMS], initial_deviation[STREAMS], sample[STREAMS];
  real flicker_state[2][POLES], flicker_input[2][POLES];
  real supply_tau_zero, supply_tau_pole, vs, vdd_prev;

  // Residual G x + B u + D u' - C x' of the node equations
  function automatic void residual(input real v[NODES], input real dv[NODES], input real w[INPUTS],
                                   input real dw[INPUTS], output real r[NODES]);
    real i_r1, i_r2, i_r3;
    real i_c1, i_c2, i_c3, i_cn2, i_c12, i_c13, i_c23, i_c1o, i_c3o, i_ci1, i_ci2, i_ci3;
    real vn, vo, dvo;

    // The amplifier's output noise sits between its pole and OUT, inside the loop, so the
    // loop holds it down in band and lets it through above the gain-bandwidth.
    vo = v[OUT] + w[E_OUT];
    dvo = dv[OUT] + dw[E_OUT];

    // resistor currents, noise current included
    i_r1 = (w[VIN] - v[N1]) / r1 + w[I_R1];
    i_r2 = (v[N1] - v[N2]) / r2 + w[I_R2];
    i_r3 = (v[N2] - v[N3]) / r3 + w[I_R3];

    // capacitor currents, named from node to node
    i_c1 = c1 * dv[N1];
    i_c2 = c2 * (dv[N2] - dvo);
    i_c3 = c3 * dv[N3];
    i_cn2 = cn2 * dv[N2];
    i_c12 = c12 * (dv[N1] - dv[N2]);
    i_c13 = c13 * (dv[N1] - dv[N3]);
    i_c23 = c23 * (dv[N2] - dv[N3]);
    i_c1o = c1o * (dv[N1] - dvo);
    i_c3o = c3o * (dv[N3] - dvo);
    i_ci1 = ci1 * (dv[N1] - dw[VIN]);
    i_ci2 = ci2 * (dv[N2] - dw[VIN]);
    i_ci3 = ci3 * (dv[N3] - dw[VIN]);

    // divider tap, VMB at the buffer's noise
    vn = (vo / rf + w[E_BUF] / rg + w[I_RF] - w[I_RG]) * (rf * rg / (rf + rg));

    r[N1] = i_r1 - i_r2 - i_c1 - i_c12 - i_c13 - i_c1o - i_ci1;
    r[N2] = i_r2 - i_r3 - i_cn2 - i_c2 + i_c12 - i_c23 - i_ci2;
    r[N3] = i_r3 - i_c3 + i_c13 + i_c23 - i_c3o - i_ci3;
    r[OUT] = a0 * (v[N3] + w[E_AMP] - vn) - v[OUT] - tau * dv[OUT];
  endfunction

  // Read C, G, B and D off the residual at unit vectors
  task automatic linearise();
    real v[NODES], dv[NODES], w[INPUTS], dw[INPUTS], r[NODES];
    for (int col = 0; col < NODES; col++) begin
      v = '{default: 0.0};
      dv = '{default: 0.0};
      w = '{default: 0.0};
      dw = '{default: 0.0};
      v[col] = 1.0;
      residual(v, dv, w, dw, r);
      for (int row = 0; row < NODES; row++) conductance[row][col] = r[row];
      v[col] = 0.0;
      dv[col] = 1.0;
      residual(v, dv, w, dw, r);
      for (int row = 0; row < NODES; row++) capacitance[row][col] = -r[row];
    end
    for (int col = 0; col < INPUTS; col++) begin
      v = '{default: 0.0};
      dv = '{default: 0.0};
      w = '{default: 0.0};
      dw = '{default: 0.0};
      w[col] = 1.0;
      residual(v, dv, w, dw, r);
      for (int row = 0; row < NODES; row++) drive[row][col] = r[row];
      w[col] = 0.0;
      dw[col] = 1.0;
      residual(v, dv, w, dw, r);
      for (int row = 0; row < NODES; row++) feedthrough[row][col] = r[row];
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Solve (C - h/2 G) x[n+1] = (C + h/2 G) x[n] + (h/2 B + D) u[n+1] + (h/2 B - D) u[n]
  task automatic discretise();
    real system[NODES][WIDTH];
    real scale, factor, swap;
    int pivot;

    // augmented rows
    for (int row = 0; row < NODES; row++) begin
      for (int col = 0; col < NODES; col++) begin
        system[row][col] = capacitance[row][col] - h / 2.0 * conductance[row][col];
        system[row][NODES + col] = capacitance[row][col] + h / 2.0 * conductance[row][col];
      end
      for (int col = 0; col < INPUTS; col++) begin
        system[row][2 * NODES + col] = h / 2.0 * drive[row][col] + feedthrough[row][col];
        system[row][2 * NODES + INPUTS + col] = h / 2.0 * drive[row][col] - feedthrough[row][col];
      end
    end

    // Scale each row to unit peak first. The node rows are in amperes and the amplifier row
    // in volts, so unscaled pivots would be chosen by units.
    for (int row = 0; row < NODES; row++) begin
      scale = 0.0;
      for (int col = 0; col < NODES; col++)
        if (magnitude(system[row][col]) > scale) scale = magnitude(system[row][col]);
      if (scale == 0.0) $fatal(1, "aaf_model: node %0d has no equation (all its elements are zero)", row);
      for (int col = 0; col < WIDTH; col++) system[row][col] /= scale;
    end

    // forward elimination with partial pivoting
    for (int col = 0; col < NODES; col++) begin
      pivot = col;
      for (int row = col + 1; row < NODES; row++)
        if (magnitude(system[row][col]) > magnitude(system[pivot][col])) pivot = row;
      if (magnitude(system[pivot][col]) < 1e-14)
        $fatal(1, "aaf_model: the step matrix is singular; check the capacitances and a0");
      if (pivot != col)
        for (int k = 0; k < WIDTH; k++) begin
          swap = system[col][k];
          system[col][k] = system[pivot][k];
          system[pivot][k] = swap;
        end
      for (int row = col + 1; row < NODES; row++) begin
        factor = system[row][col] / system[col][col];
        for (int k = col; k < WIDTH; k++) system[row][k] -= factor * system[col][k];
      end
    end

    // back substitution
    for (int col = NODES - 1; col >= 0; col--) begin
      for (int k = NODES; k < WIDTH; k++) system[col][k] /= system[col][col];
      system[col][col] = 1.0;
      for (int row = 0; row < col; row++) begin
        factor = system[row][col];
        for (int k = NODES; k < WIDTH; k++) system[row][k] -= factor * system[col][k];
        system[row][col] = 0.0;
      end
    end

    for (int row = 0; row < NODES; row++) begin
      for (int col = 0; col < NODES; col++) advance[row][col] = system[row][NODES + col];
      for (int col = 0; col < INPUTS; col++) begin
        drive_new[row][col] = system[row][2 * NODES + col];
        drive_old[row][col] = system[row][2 * NODES + INPUTS + col];
      end
    end
  endtask

  // Step one flicker bank, tau y' + y = w at every pole, and sum the poles
  task automatic flicker(input int bank, input int first_stream, output real sum);
    sum = 0.0;
    for (int pole = 0; pole < POLES; pole++) begin
      flicker_state[bank][pole] = ((pole_tau[pole] - h / 2.0) * flicker_state[bank][pole]
                                   + h / 2.0 * (sample[first_stream + pole] + flicker_input[bank][pole]))
                                  / (pole_tau[pole] + h / 2.0);
      flicker_input[bank][pole] = sample[first_stream + pole];
      sum += flicker_state[bank][pole];
    end
  endtask

  // Fill the input vector for the next instant
  task automatic draw_inputs(input real vin);
    real amp_flicker_noise, buf_flicker_noise;
    noise.draw(deviation, sample);
    flicker(0, AMP_FLICKER, amp_flicker_noise);
    flicker(1, BUF_FLICKER, buf_flicker_noise);
    u[VIN] = vin;
    u[I_R1] = sample[R1_NOISE];
    u[I_R2] = sample[R2_NOISE];
    u[I_R3] = sample[R3_NOISE];
    u[I_RF] = sample[RF_NOISE];
    u[I_RG] = sample[RG_NOISE];
    u[E_AMP] = sample[AMP_WHITE] + amp_flicker_noise;
    u[E_BUF] = sample[BUF_WHITE] + buf_flicker_noise;
    u[E_OUT] = sample[AMP_OUTPUT];
  endtask

  function automatic void require(input bit condition, input string name, input string rule);
    if (!condition) $fatal(1, "aaf_model: parameter %s must be %s", name, rule);
  endfunction

  task automatic configure(input real setting[string], input real step_s, input longint unsigned seed,
                           input bit noise_on);
    real thermal, pole_hz;

    // parameters
    temp_k = setting["temp_k"];
    r1 = setting["r1"];
    r2 = setting["r2"];
    r3 = setting["r3"];
    rf = setting["rf"];
    rg = setting["rg"];
    c1 = setting["c1"];
    c2 = setting["c2"];
    c3 = setting["c3"];
    cn2 = setting["cn2"];
    c12 = setting["c12"];
    c13 = setting["c13"];
    c23 = setting["c23"];
    c1o = setting["c1o"];
    c3o = setting["c3o"];
    ci1 = setting["ci1"];
    ci2 = setting["ci2"];
    ci3 = setting["ci3"];
    a0 = setting["a0"];
    gbw_hz = setting["gbw_hz"];
    amp_white = setting["amp_white"];
    amp_flicker = setting["amp_flicker"];
    amp_output = setting["amp_output"];
    buf_white = setting["buf_white"];
    buf_flicker = setting["buf_flicker"];
    supply_gain = setting["supply_gain"];
    supply_zero_hz = setting["supply_zero_hz"];
    supply_pole_hz = setting["supply_pole_hz"];

    // ranges
    require(temp_k > 0.0, "temp_k", "positive");
    require(r1 > 0.0 && r2 > 0.0 && r3 > 0.0 && rf > 0.0 && rg > 0.0, "r1, r2, r3, rf and rg", "positive");
    require(c1 >= 0.0 && c2 >= 0.0 && c3 >= 0.0 && cn2 >= 0.0, "c1, c2, c3 and cn2", "zero or positive");
    // A distributed resistor gives a small negative term between its ends, so couplings may take
    // either sign as long as every node keeps a positive total.
    require(c1 + c12 + c13 + c1o + ci1 > 0.0, "c1 with the couplings of N1", "positive");
    require(cn2 + c2 + c12 + c23 + ci2 > 0.0, "cn2 and c2 with the couplings of N2", "positive");
    require(c3 + c13 + c23 + c3o + ci3 > 0.0, "c3 with the couplings of N3", "positive");
    require(a0 > 0.0 && gbw_hz > 0.0, "a0 and gbw_hz", "positive");
    require(amp_white >= 0.0 && amp_flicker >= 0.0 && amp_output >= 0.0 && buf_white >= 0.0 && buf_flicker >= 0.0,
            "amp_white, amp_flicker, amp_output, buf_white and buf_flicker", "zero or positive");
    require(supply_zero_hz > 0.0 && supply_pole_hz > 0.0, "supply_zero_hz and supply_pole_hz", "positive");
    require(step_s > 0.0, "step", "positive");

    // step matrices
    h = step_s;
    tau = a0 / (2.0 * PI * gbw_hz);
    linearise();
    discretise();

    // Set each source's deviation for density S, sqrt(S/(2h)). A flicker pole fed with
    // S = K 2 ln(q) / (pi f) adds up with the others to K/f.
    thermal = 4.0 * BOLTZMANN * temp_k;
    deviation[R1_NOISE] = $sqrt(thermal / r1 / (2.0 * h));
    deviation[R2_NOISE] = $sqrt(thermal / r2 / (2.0 * h));
    deviation[R3_NOISE] = $sqrt(thermal / r3 / (2.0 * h));
    deviation[RF_NOISE] = $sqrt(thermal / rf / (2.0 * h));
    deviation[RG_NOISE] = $sqrt(thermal / rg / (2.0 * h));
    deviation[AMP_WHITE] = $sqrt(amp_white / (2.0 * h));
    deviation[BUF_WHITE] = $sqrt(buf_white / (2.0 * h));
    deviation[AMP_OUTPUT] = $sqrt(amp_output / (2.0 * h));
    for (int pole = 0; pole < POLES; pole++) begin
      pole_hz = LOWEST_POLE_HZ * POLE_RATIO ** pole;
      pole_tau[pole] = 1.0 / (2.0 * PI * pole_hz);
      deviation[AMP_FLICKER + pole] = $sqrt(amp_flicker * 2.0 * $ln(POLE_RATIO) / (PI * pole_hz) / (2.0 * h));
      deviation[BUF_FLICKER + pole] = $sqrt(buf_flicker * 2.0 * $ln(POLE_RATIO) / (PI * pole_hz) / (2.0 * h));
    end

    // supply coupling
    supply_tau_zero = 1.0 / (2.0 * PI * supply_zero_hz);
    supply_tau_pole = 1.0 / (2.0 * PI * supply_pole_hz);

    // Start the flicker poles in their stationary state, so the record needs no settle for them.
    // A pole's variance under the trapezoidal rule is S/(4 (tau + h/2)), which is the white
    // variance S/(2h) times h/(2 tau + h).
    noise.start(seed, noise_on);
    initial_deviation = deviation;
    for (int pole = 0; pole < POLES; pole++) begin
      initial_deviation[AMP_FLICKER + pole] *= $sqrt(h / (2.0 * pole_tau[pole] + h));
      initial_deviation[BUF_FLICKER + pole] *= $sqrt(h / (2.0 * pole_tau[pole] + h));
    end
    noise.draw(initial_deviation, sample);
    for (int pole = 0; pole < POLES; pole++) begin
      flicker_state[0][pole] = sample[AMP_FLICKER + pole];
      flicker_state[1][pole] = sample[BUF_FLICKER + pole];
    end

    // start at mid-rail with the first draw of every source
    noise.draw(deviation, sample);
    for (int pole = 0; pole < POLES; pole++) begin
      flicker_input[0][pole] = sample[AMP_FLICKER + pole];
      flicker_input[1][pole] = sample[BUF_FLICKER + pole];
    end
    x = '{default: 0.0};
    draw_inputs(0.0);
    u_prev = u;
    vs = 0.0;
    vdd_prev = 0.0;
  endtask

  // Advance one step to the inputs at the new instant
  task automatic step(input real vin, input real vdd, output real out);
    real x_next[NODES];
    draw_inputs(vin);
    for (int row = 0; row < NODES; row++) begin
      x_next[row] = 0.0;
      for (int col = 0; col < NODES; col++) x_next[row] += advance[row][col] * x[col];
      for (int col = 0; col < INPUTS; col++)
        x_next[row] += drive_new[row][col] * u[col] + drive_old[row][col] * u_prev[col];
    end
    x = x_next;
    u_prev = u;

    // supply term, tau_p vs' + vs = gain (vdd + tau_z vdd')
    vs = ((supply_tau_pole - h / 2.0) * vs
          + supply_gain * (supply_tau_zero * (vdd - vdd_prev) + h / 2.0 * (vdd + vdd_prev)))
         / (supply_tau_pole + h / 2.0);
    vdd_prev = vdd;
    out = x[OUT] + u[E_OUT] + vs;
  endtask
endmodule
