// Self-checking testbench of the model: known sections, then the whole model at every code
module habfcg_model_tb;
  localparam real PI = 3.14159265358979;
  localparam real STEP = 1e-12;

  bilinear_section pole();
  bilinear_section pair();
  habfcg_model dut();

  int failures = 0;
  logic checked;

  task automatic expect_near(input string what, input real value, input real expected, input real tolerance);
    if (value != value || !(value - expected <= tolerance && expected - value <= tolerance)) begin
      $display("FAIL %s: %g, expected %g within %g", what, value, expected, tolerance);
      failures++;
    end else
      $display("ok   %s: %g (expected %g)", what, value, expected);
  endtask

  // amplitude of a section's steady response to a unit sine, over its last ten periods
  task automatic sine_gain(input int which, input real frequency, output real gain);
    int index, count, settle;
    real y, peak;
    count = $rtoi(40.0 / (frequency * STEP));
    settle = count - $rtoi(10.0 / (frequency * STEP));
    peak = 0.0;
    if (which == 0)
      pole.clear();
    else
      pair.clear();
    for (index = 0; index < count; index++) begin
      if (which == 0)
        pole.run($sin(2.0 * PI * frequency * index * STEP), y);
      else
        pair.run($sin(2.0 * PI * frequency * index * STEP), y);
      if (y != y)
        $fatal(1, "FAIL: a section gave NaN");
      if (index >= settle && (y > peak || -y > peak))
        peak = y > 0 ? y : -y;
    end
    gain = peak;
  endtask

  // |N(jw) / D(jw)| of second-order polynomials
  function automatic real magnitude(input real n0, input real n1, input real d0, input real d1, input real d2,
                                    input real frequency);
    real w;
    w = 2.0 * PI * frequency;
    magnitude = $sqrt((n0 * n0 + n1 * n1 * w * w) / ((d0 - d2 * w * w) * (d0 - d2 * w * w) + d1 * d1 * w * w));
  endfunction

  initial begin
    real corner, low, high, middle, gain, gm5, cgs5, cl, r;
    real expected_peak, expected_at, measured_peak, frequency, reference;
    int index;

    // single pole at 2 GHz: bisect for the -3 dB frequency
    corner = 2e9;
    pole.set_polynomials(1.0, 0.0, 0.0, 1.0, 1.0 / (2.0 * PI * corner), 0.0, STEP);
    low = 0.2e9;
    high = 20e9;
    for (index = 0; index < 14; index++) begin
      middle = $sqrt(low * high);
      sine_gain(0, middle, gain);
      if (gain > $sqrt(0.5))
        low = middle;
      else
        high = middle;
    end
    expect_near("single pole f3dB (GHz)", $sqrt(low * high) / 1e9, corner / 1e9, 0.02 * corner / 1e9);

    // M5's stage with its gate-resistor zero: peaking against the formula
    gm5 = 1e-3;
    cgs5 = 20e-15;
    cl = 80e-15;
    r = 12e3;
    pair.set_polynomials(1.0, r * cgs5, 0.0, gm5, cgs5 + cl, r * cgs5 * cl, STEP);
    reference = magnitude(1.0, r * cgs5, gm5, cgs5 + cl, r * cgs5 * cl, 1e6);
    expected_peak = 0.0;
    expected_at = 0.0;
    for (frequency = 0.1e9; frequency < 10e9; frequency = frequency * 1.02)
      if (magnitude(1.0, r * cgs5, gm5, cgs5 + cl, r * cgs5 * cl, frequency) > expected_peak) begin
        expected_peak = magnitude(1.0, r * cgs5, gm5, cgs5 + cl, r * cgs5 * cl, frequency);
        expected_at = frequency;
      end
    measured_peak = 0.0;
    for (frequency = 0.7 * expected_at; frequency < 1.4 * expected_at; frequency = frequency * 1.02) begin
      sine_gain(1, frequency, gain);
      if (gain > measured_peak)
        measured_peak = gain;
    end
    expect_near("zero and pole pair peaking (dB)", 20.0 * $log10(measured_peak / reference),
                20.0 * $log10(expected_peak / reference), 0.05);
    if (20.0 * $log10(expected_peak / reference) < 1.0)
      $fatal(1, "FAIL: the pair under test has too little peaking to check");

    // whole model at a typical fit, every code, with noise
    dut.gm1 = 1.45e-3;
    dut.cgs1 = 8e-15;
    dut.c_in = 62e-15;
    dut.gm2_low = 3.95e-3;
    dut.gm2_high = 5.93e-3;
    dut.tau_m2 = 63e-12;
    dut.loop_gain = 8.8;
    dut.loop_tau1 = 79e-12;
    dut.loop_tau2 = 1.09e-21;
    dut.gm1_drain = 1.64e-3;
    dut.gm5 = 0.93e-3;
    dut.cgs5 = 8e-15;
    dut.c_load = 87e-15;
    for (index = 0; index < 8; index++)
      dut.r_gate[index] = 4.9e3 + 0.47e3 * index;
    dut.buffer_gain = 0.89;
    dut.buffer_pole_hz = 7e9;
    dut.buffer_zero_hz = 60e9;
    dut.buffer_coupling_hz = 0.0;
    dut.coupling_hz = 0.0;
    dut.out_level = 0.656;
    dut.noise_white = 2.7e-22;
    dut.noise_rising = 1.9e-41;
    dut.seed = 1;
    dut.step = 2e-12;
    dut.r_return_outer = 300.0;
    dut.c_return_outer = 1e-12;
    dut.r_return_inner = 700.0;
    dut.c_return_inner = 3e-12;
    checked = 1'b0;
    // the diode's shunt takes its share against the loop through the return filter and in
    reference = dut.buffer_gain * dut.gm1_drain * (1.0 + dut.loop_gain)
                / (dut.gm2_low + dut.gm1 * (1.0 + dut.loop_gain)) / dut.gm5
                / (1.0 + dut.G_SHUNT * (dut.R_CONTACT + dut.R_BOND + dut.r_return_outer + dut.r_return_inner
                                        + 1.0 / (dut.gm2_low + dut.gm1 * (1.0 + dut.loop_gain))));
    for (index = 0; index < 8; index++) begin
      dut.noise_on = 0;
      dut.configure(index);
      // the return filter settles in a few ns
      repeat (10000)
        dut.advance(20e-6);
      expect_near($sformatf("settled out at code %0d (mV)", index), 1e3 * (dut.out - dut.out_level),
                  1e3 * 20e-6 * reference, 0.005 * 1e3 * 20e-6 * reference);
      dut.noise_on = 1;
      dut.configure(index);
      repeat (2500) begin
        dut.advance(20e-6);
        if (dut.out != dut.out || $isunknown(dut.code) || $isunknown(dut.noise_on))
          $fatal(1, "FAIL: unknown output at code %0d", index);
      end
      checked = 1'b1;
    end
    if ($isunknown(checked) || !checked)
      $fatal(1, "FAIL: the model check did not run");

    // M1's gate coupling: long after a step the loop no longer drives M1's gate
    // The couplings settle over microseconds, so these checks step by 1 ns. Only the settled
    // level is checked, which the coarse step leaves exact.
    dut.step = 1e-9;
    dut.noise_on = 0;
    dut.coupling_hz = 0.4e6;
    dut.configure(0);
    repeat (40000)
      dut.advance(20e-6);
    reference = dut.buffer_gain * dut.gm1_drain / (dut.gm2_low + dut.gm1) / dut.gm5
                / (1.0 + dut.G_SHUNT * (dut.R_CONTACT + dut.R_BOND + dut.R_RETURN + dut.r_return_outer
                                        + dut.r_return_inner + 1.0 / (dut.gm2_low + dut.gm1)));
    expect_near("out after M1's coupling settles (mV)", 1e3 * (dut.out - dut.out_level), 1e3 * 20e-6 * reference,
                0.005 * 1e3 * 20e-6 * reference);

    // buffer's coupling: out returns to its level
    dut.coupling_hz = 0.0;
    dut.buffer_coupling_hz = 0.2e6;
    dut.configure(0);
    repeat (10)
      dut.advance(20e-6);
    middle = dut.out - dut.out_level;
    repeat (40000)
      dut.advance(20e-6);
    expect_near("out after the buffer's coupling settles (mV)", 1e3 * (dut.out - dut.out_level), 0.0,
                0.002 * 1e3 * middle);

    if (failures != 0)
      $fatal(1, "FAIL: %0d checks failed", failures);
    $display("PASS");
    $finish;
  end
endmodule
