// Real-number model of habfcg, advanced by one fixed time step per call. The photodiode, its
// return filter, the bond wire and the FCG core's input form one small linear network, integrated with the trapezoidal
// rule. M1's drain current then drives M5's stage and the buffer, each a bilinear section of
// its own transfer function, and the buffer's input coupling follows as a first-order section.
// Seeded input-referred noise is added to the photocurrent.

// One section N(s)/D(s) of up to second order, discretised by the bilinear transform
module bilinear_section;
  real b0, b1, b2, a1, a2;
  real x1, x2, y1, y2;

  task automatic set_polynomials(input real n0, input real n1, input real n2,
                                 input real d0, input real d1, input real d2, input real step);
    real k, a0;
    k = 2.0 / step;
    a0 = d0 + d1 * k + d2 * k * k;
    b0 = (n0 + n1 * k + n2 * k * k) / a0;
    b1 = (2.0 * n0 - 2.0 * n2 * k * k) / a0;
    b2 = (n0 - n1 * k + n2 * k * k) / a0;
    a1 = (2.0 * d0 - 2.0 * d2 * k * k) / a0;
    a2 = (d0 - d1 * k + d2 * k * k) / a0;
    clear();
  endtask

  task automatic clear();
    x1 = 0.0;
    x2 = 0.0;
    y1 = 0.0;
    y2 = 0.0;
  endtask

  task automatic run(input real x, output real y);
    y = b0 * x + b1 * x1 + b2 * x2 - a1 * y1 - a2 * y2;
    x2 = x1;
    x1 = x;
    y2 = y1;
    y1 = y;
  endtask
endmodule

module habfcg_model;
  localparam int STATES = 9;
  localparam real PI = 3.14159265358979;

  // bench photodiode, bond wire and pad
  localparam real C_DIODE = 200e-15;
  localparam real G_SHUNT = 10e-6;
  localparam real R_CONTACT = 20.0;
  localparam real L_BOND = 1e-9;
  localparam real R_BOND = 0.251;
  localparam real C_PAD = 60e-15;

  // vpd's own bond wire and pad, in series with the photodiode and the input's wire
  localparam real L_RETURN = 1e-9;
  localparam real R_RETURN = 0.251;
  localparam real C_PAD_RETURN = 60e-15;

  // the photodiode's return filter in bias: R_outer from vdd, C_outer, R_inner to vpd, C_inner
  real r_return_outer, c_return_outer, r_return_inner, c_return_inner;

  // input stage: Yin(s) = gm2(s) + s Cin + (gm1 + s Cgs1)(1 + A(s))
  real gm1, cgs1, c_in;
  real gm2_low, gm2_high, tau_m2;
  real loop_gain, loop_tau1, loop_tau2;
  // yc reaches M1's gate through a 1 pF and 400 k coupling, a high-pass at coupling_hz
  real coupling_hz;

  // M1's drain current into o, M5's stage and the buffer
  real gm1_drain;
  real gm5, cgs5, c_load;
  real r_gate [0:7];
  real buffer_gain, buffer_pole_hz, buffer_zero_hz, buffer_coupling_hz;
  real out_level;

  // input-referred noise density squared: white + rising f^2 (A^2/Hz)
  real noise_white, noise_rising;
  integer seed;
  bit noise_on;

  real step;
  int code;

  // network capacitance x' + conductance x = source u, with the states v_diode, i_bond,
  // v_in, m2_lag, loop_w, loop_w_rate, v_return, v_filter and coupling_lag (rows in units of their
  // own equation)
  real capacitance [0:STATES-1][0:STATES-1];
  real conductance [0:STATES-1][0:STATES-1];
  real source [0:STATES-1];
  real implicit [0:STATES-1][0:STATES-1];
  real update [0:STATES-1][0:STATES-1];
  real drive [0:STATES-1];
  real state [0:STATES-1];
  real next [0:STATES-1];
  real last_input;
  real noise_last;
  real white_scale, rising_scale;

  real drain_current, v_o, v_follower, v_out, out;

  bilinear_section output_stage();
  bilinear_section buffer_stage();
  bilinear_section coupling_stage();

  // parameters from plusargs
  task automatic load_parameters();
    int index;
    string name;
    real value;
    if (!($value$plusargs("gm1=%f", gm1) && $value$plusargs("cgs1=%f", cgs1) && $value$plusargs("c_in=%f", c_in)
          && $value$plusargs("gm2_low=%f", gm2_low) && $value$plusargs("gm2_high=%f", gm2_high)
          && $value$plusargs("tau_m2=%f", tau_m2) && $value$plusargs("loop_gain=%f", loop_gain)
          && $value$plusargs("loop_tau1=%f", loop_tau1) && $value$plusargs("loop_tau2=%f", loop_tau2)
          && $value$plusargs("gm1_drain=%f", gm1_drain) && $value$plusargs("gm5=%f", gm5)
          && $value$plusargs("cgs5=%f", cgs5) && $value$plusargs("c_load=%f", c_load)
          && $value$plusargs("buffer_gain=%f", buffer_gain) && $value$plusargs("buffer_pole_hz=%f", buffer_pole_hz)
          && $value$plusargs("buffer_zero_hz=%f", buffer_zero_hz)
          && $value$plusargs("buffer_coupling_hz=%f", buffer_coupling_hz)
          && $value$plusargs("coupling_hz=%f", coupling_hz)
          && $value$plusargs("out_level=%f", out_level) && $value$plusargs("noise_white=%f", noise_white)
          && $value$plusargs("noise_rising=%f", noise_rising) && $value$plusargs("seed=%d", seed)
          && $value$plusargs("step=%f", step) && $value$plusargs("r_return_outer=%f", r_return_outer)
          && $value$plusargs("c_return_outer=%f", c_return_outer)
          && $value$plusargs("r_return_inner=%f", r_return_inner)
          && $value$plusargs("c_return_inner=%f", c_return_inner)))
      $fatal(1, "habfcg_model: a parameter is missing");
    for (index = 0; index < 8; index++) begin
      name = $sformatf("r_gate%0d=%%f", index);
      if (!$value$plusargs(name, value))
        $fatal(1, "habfcg_model: r_gate%0d is missing", index);
      r_gate[index] = value;
    end
  endtask

  // small dense inverse of implicit, in place, once per configuration
  task automatic invert_implicit();
    real work [0:STATES-1][0:2*STATES-1];
    real pivot, factor, swap;
    int row, column, other, best;
    for (row = 0; row < STATES; row++)
      for (column = 0; column < 2 * STATES; column++)
        work[row][column] = column < STATES ? implicit[row][column] : (column - STATES == row ? 1.0 : 0.0);
    for (column = 0; column < STATES; column++) begin
      best = column;
      for (row = column + 1; row < STATES; row++)
        if ((work[row][column] < 0 ? -work[row][column] : work[row][column])
            > (work[best][column] < 0 ? -work[best][column] : work[best][column]))
          best = row;
      for (other = 0; other < 2 * STATES; other++) begin
        swap = work[column][other];
        work[column][other] = work[best][other];
        work[best][other] = swap;
      end
      pivot = work[column][column];
      if (pivot == 0.0)
        $fatal(1, "habfcg_model: the network matrix is singular");
      for (other = 0; other < 2 * STATES; other++)
        work[column][other] = work[column][other] / pivot;
      for (row = 0; row < STATES; row++)
        if (row != column) begin
          factor = work[row][column];
          for (other = 0; other < 2 * STATES; other++)
            work[row][other] = work[row][other] - factor * work[column][other];
        end
    end
    for (row = 0; row < STATES; row++)
      for (column = 0; column < STATES; column++)
        implicit[row][column] = work[row][column + STATES];
  endtask

  task automatic configure(input int chosen);
    int row, column, inner;
    real resistance;
    code = chosen;
    for (row = 0; row < STATES; row++) begin
      source[row] = 0.0;
      for (column = 0; column < STATES; column++) begin
        capacitance[row][column] = 0.0;
        conductance[row][column] = 0.0;
      end
    end

    // photodiode: C_diode v_diode' = i_ph - G_shunt v_diode - i_bond
    capacitance[0][0] = C_DIODE;
    conductance[0][0] = G_SHUNT;
    conductance[0][1] = 1.0;
    source[0] = 1.0;

    // both bond wires: (L + L_return) i_bond' = v_diode + v_return - (R_contact + R_bond + R_return) i_bond - v_in
    capacitance[1][1] = L_BOND + L_RETURN;
    conductance[1][0] = -1.0;
    conductance[1][1] = R_CONTACT + R_BOND + R_RETURN;
    conductance[1][2] = 1.0;
    conductance[1][6] = -1.0;

    // return at vpd's pad: (C_inner + C_pad_return) v_return' = -i_bond - (v_return - v_filter) / R_inner
    capacitance[6][6] = c_return_inner + C_PAD_RETURN;
    conductance[6][1] = 1.0;
    conductance[6][6] = 1.0 / r_return_inner;
    conductance[6][7] = -1.0 / r_return_inner;

    // first section: C_outer v_filter' = (v_return - v_filter) / R_inner - v_filter / R_outer
    capacitance[7][7] = c_return_outer;
    conductance[7][7] = 1.0 / r_return_inner + 1.0 / r_return_outer;
    conductance[7][6] = -1.0 / r_return_inner;

    // input node: (C_pad + Cin) v_in' = i_bond - gm2(s) v_in - (gm1 + s Cgs1)(v_in + loop_gain (w - coupling_lag))
    // with A v_in = loop_gain w, and gm2 rising from gm2_low to gm2_high above M2's lag pole
    capacitance[2][2] = C_PAD + c_in + cgs1;
    capacitance[2][4] = cgs1 * loop_gain;
    capacitance[2][8] = -cgs1 * loop_gain;
    conductance[2][1] = -1.0;
    conductance[2][2] = gm2_high + gm1;
    conductance[2][3] = gm2_low - gm2_high;
    conductance[2][4] = gm1 * loop_gain;
    conductance[2][8] = -gm1 * loop_gain;

    // M2's lag: tau_m2 m2_lag' = v_in - m2_lag
    capacitance[3][3] = tau_m2;
    conductance[3][3] = 1.0;
    conductance[3][2] = -1.0;

    // x and y poles of A(s): tau2 w'' + tau1 w' + w = v_in
    capacitance[4][4] = 1.0;
    conductance[4][5] = -1.0;
    capacitance[5][5] = loop_tau2;
    conductance[5][5] = loop_tau1;
    conductance[5][4] = 1.0;
    conductance[5][2] = -1.0;

    // M1's gate coupling: coupling_lag' = 2 pi f_coupling (w - coupling_lag); a corner of 0 leaves it out
    capacitance[8][8] = 1.0;
    conductance[8][8] = 2.0 * PI * coupling_hz;
    conductance[8][4] = -2.0 * PI * coupling_hz;

    // trapezoidal rule: (2C/h + G) x[n+1] = (2C/h - G) x[n] + B (u[n] + u[n+1])
    for (row = 0; row < STATES; row++)
      for (column = 0; column < STATES; column++)
        implicit[row][column] = 2.0 * capacitance[row][column] / step + conductance[row][column];
    invert_implicit();
    for (row = 0; row < STATES; row++) begin
      drive[row] = 0.0;
      for (inner = 0; inner < STATES; inner++)
        drive[row] = drive[row] + implicit[row][inner] * source[inner];
      for (column = 0; column < STATES; column++) begin
        update[row][column] = 0.0;
        for (inner = 0; inner < STATES; inner++)
          update[row][column] = update[row][column]
              + implicit[row][inner] * (2.0 * capacitance[inner][column] / step - conductance[inner][column]);
      end
    end

    // M5's stage: Z5(s) = (1 + s R Cgs5) / (gm5 + s (Cgs5 + CL) + s^2 R Cgs5 CL)
    resistance = r_gate[chosen];
    output_stage.set_polynomials(1.0, resistance * cgs5, 0.0,
                                 gm5, cgs5 + c_load, resistance * cgs5 * c_load, step);

    // buffer: gain (1 + s / (2 pi f_zero)) / (1 + s / (2 pi f_pole)), then s / (s + 2 pi f_coupling)
    buffer_stage.set_polynomials(buffer_gain, buffer_gain / (2.0 * PI * buffer_zero_hz), 0.0,
                                 1.0, 1.0 / (2.0 * PI * buffer_pole_hz), 0.0, step);
    coupling_stage.set_polynomials(0.0, 1.0, 0.0, 2.0 * PI * buffer_coupling_hz, 1.0, 0.0, step);

    // white sequence of density noise_white, and the difference of one of density noise_rising / (2 pi)^2
    white_scale = $sqrt(noise_white / (2.0 * step)) / 1.0e6;
    rising_scale = $sqrt(noise_rising / (4.0 * PI * PI * 2.0 * step)) / 1.0e6;
    clear();
  endtask

  // back to the operating point
  task automatic clear();
    int row;
    for (row = 0; row < STATES; row++)
      state[row] = 0.0;
    last_input = 0.0;
    noise_last = 0.0;
    output_stage.clear();
    buffer_stage.clear();
    coupling_stage.clear();
    v_out = 0.0;
    out = out_level;
  endtask

  // $dist_normal gives integers, so it is drawn at a deviation of 1e6 and scaled down
  task automatic noise_sample(output real current);
    real rising;
    rising = rising_scale * $dist_normal(seed, 0, 1000000);
    current = white_scale * $dist_normal(seed, 0, 1000000) + (rising - noise_last) / step;
    noise_last = rising;
  endtask

  // one time step with the photocurrent (A, from the operating point) at its end
  task automatic advance(input real photocurrent);
    real noise, input_now, sum;
    noise = 0.0;
    if (noise_on)
      noise_sample(noise);
    input_now = photocurrent + noise;
    sum = last_input + input_now;
    last_input = input_now;
    // written out, since Icarus runs a loop here several times slower
    next[0] = update[0][0] * state[0] + update[0][1] * state[1] + update[0][2] * state[2] + update[0][3] * state[3]
            + update[0][4] * state[4] + update[0][5] * state[5] + update[0][6] * state[6] + update[0][7] * state[7]
            + update[0][8] * state[8] + drive[0] * sum;
    next[1] = update[1][0] * state[0] + update[1][1] * state[1] + update[1][2] * state[2] + update[1][3] * state[3]
            + update[1][4] * state[4] + update[1][5] * state[5] + update[1][6] * state[6] + update[1][7] * state[7]
            + update[1][8] * state[8] + drive[1] * sum;
    next[2] = update[2][0] * state[0] + update[2][1] * state[1] + update[2][2] * state[2] + update[2][3] * state[3]
            + update[2][4] * state[4] + update[2][5] * state[5] + update[2][6] * state[6] + update[2][7] * state[7]
            + update[2][8] * state[8] + drive[2] * sum;
    next[3] = update[3][0] * state[0] + update[3][1] * state[1] + update[3][2] * state[2] + update[3][3] * state[3]
            + update[3][4] * state[4] + update[3][5] * state[5] + update[3][6] * state[6] + update[3][7] * state[7]
            + update[3][8] * state[8] + drive[3] * sum;
    next[4] = update[4][0] * state[0] + update[4][1] * state[1] + update[4][2] * state[2] + update[4][3] * state[3]
            + update[4][4] * state[4] + update[4][5] * state[5] + update[4][6] * state[6] + update[4][7] * state[7]
            + update[4][8] * state[8] + drive[4] * sum;
    next[5] = update[5][0] * state[0] + update[5][1] * state[1] + update[5][2] * state[2] + update[5][3] * state[3]
            + update[5][4] * state[4] + update[5][5] * state[5] + update[5][6] * state[6] + update[5][7] * state[7]
            + update[5][8] * state[8] + drive[5] * sum;
    next[6] = update[6][0] * state[0] + update[6][1] * state[1] + update[6][2] * state[2] + update[6][3] * state[3]
            + update[6][4] * state[4] + update[6][5] * state[5] + update[6][6] * state[6] + update[6][7] * state[7]
            + update[6][8] * state[8] + drive[6] * sum;
    next[7] = update[7][0] * state[0] + update[7][1] * state[1] + update[7][2] * state[2] + update[7][3] * state[3]
            + update[7][4] * state[4] + update[7][5] * state[5] + update[7][6] * state[6] + update[7][7] * state[7]
            + update[7][8] * state[8] + drive[7] * sum;
    next[8] = update[8][0] * state[0] + update[8][1] * state[1] + update[8][2] * state[2] + update[8][3] * state[3]
            + update[8][4] * state[4] + update[8][5] * state[5] + update[8][6] * state[6] + update[8][7] * state[7]
            + update[8][8] * state[8] + drive[8] * sum;
    state[0] = next[0];
    state[1] = next[1];
    state[2] = next[2];
    state[3] = next[3];
    state[4] = next[4];
    state[5] = next[5];
    state[6] = next[6];
    state[7] = next[7];
    state[8] = next[8];

    // M1's drain current falls as in rises, so o rises
    drain_current = gm1_drain * (state[2] + loop_gain * (state[4] - state[8]));
    output_stage.run(drain_current, v_o);
    buffer_stage.run(v_o, v_follower);
    if (buffer_coupling_hz > 0.0)
      coupling_stage.run(v_follower, v_out);
    else
      v_out = v_follower;
    out = out_level + v_out;
  endtask
endmodule
