// Runs of the model for the model bench: impulse responses, a PRBS7 eye record, or trim steps
module habfcg_model_run;

  habfcg_model dut();

  string mode, folder;
  int file;

  task automatic open_file(input string name);
    file = $fopen({folder, "/", name}, "w");
    if (file == 0)
      $fatal(1, "habfcg_model_run: cannot write %s/%s", folder, name);
  endtask

  task automatic check(input real value);
    if (value != value || value > 1e30 || value < -1e30)
      $fatal(1, "habfcg_model_run: the output is not finite at code %0d", dut.code);
  endtask

  // noiseless impulse response of one ampere-second at codes first to last
  task automatic impulses(input real duration, input int first, input int last);
    int chosen, index, count;
    count = $rtoi(duration / dut.step);
    dut.noise_on = 0;
    for (chosen = first; chosen <= last; chosen++) begin
      dut.configure(chosen);
      open_file($sformatf("impulse_code%0d.txt", chosen));
      for (index = 0; index < count; index++) begin
        dut.advance(index == 0 ? 1.0 / dut.step : 0.0);
        check(dut.v_out);
        $fwrite(file, "%.6e %.9e\n", index * dut.step, dut.v_out);
      end
      $fclose(file);
    end
  endtask

  // PRBS7 from the average level, with linear edges centred on the bit boundaries
  task automatic eye(input int chosen, input int bits, input real bit_time, input real edge_time,
                     input real average, input real high, input real settle);
    bit pattern [0:4095];
    int index, bit_index, count, start;
    logic [6:0] shift;
    real time_now, current, previous_level, next_level, elapsed;
    shift = 7'h7f;
    for (index = 0; index < bits; index++) begin
      pattern[index] = shift[6] ^ shift[5];
      shift = {shift[5:0], pattern[index]};
    end
    if ($isunknown(shift))
      $fatal(1, "habfcg_model_run: the PRBS register is unknown");
    dut.noise_on = 1;
    dut.configure(chosen);
    open_file("eye.txt");
    start = -$rtoi(settle / dut.step);
    count = $rtoi(bits * bit_time / dut.step);
    for (index = start; index < count; index++) begin
      time_now = index * dut.step;
      current = average;
      if (time_now > -edge_time / 2) begin
        bit_index = $rtoi($floor((time_now + edge_time / 2) / bit_time));
        next_level = high * pattern[bit_index];
        previous_level = bit_index == 0 ? average : high * pattern[bit_index - 1];
        elapsed = time_now - (bit_index * bit_time - edge_time / 2);
        current = elapsed < edge_time ? previous_level + (next_level - previous_level) * elapsed / edge_time : next_level;
      end
      dut.advance(current - average);
      check(dut.out);
      // every other sample is plenty for 64 phases a bit, and halves the file
      if (time_now >= -bit_time && index % 2 == 0)
        $fwrite(file, "%.6e %.9e\n", time_now, dut.out);
    end
    $fclose(file);
  endtask

  // noiseless steps at every code; the bench adds the averaged tester noise
  task automatic steps(input real step_time, input real edge_time, input real stop, input real low, input real high);
    int chosen, index, count;
    real time_now, current;
    count = $rtoi(stop / dut.step) + 1;
    dut.noise_on = 0;
    for (chosen = 0; chosen < 8; chosen++) begin
      dut.configure(chosen);
      open_file($sformatf("step%0d.txt", chosen));
      for (index = 0; index < count; index++) begin
        time_now = index * dut.step;
        if (time_now <= step_time)
          current = low;
        else if (time_now < step_time + edge_time)
          current = low + (high - low) * (time_now - step_time) / edge_time;
        else
          current = high;
        dut.advance(current);
        check(dut.out);
        $fwrite(file, "%.6e %.9e\n", time_now, dut.out);
      end
      $fclose(file);
    end
  endtask

  initial begin
    int chosen, bits;
    real duration, bit_time, edge_time, average, high, low, settle, step_time, stop;
    dut.load_parameters();
    if (!($value$plusargs("mode=%s", mode) && $value$plusargs("folder=%s", folder)))
      $fatal(1, "habfcg_model_run: mode and folder are needed");
    if (mode == "impulse") begin
      if (!$value$plusargs("duration=%f", duration))
        $fatal(1, "habfcg_model_run: duration is needed");
      if ($value$plusargs("code=%d", chosen)) begin
        if (chosen < 0 || chosen > 7)
          $fatal(1, "habfcg_model_run: code %0d is not 0 to 7", chosen);
        impulses(duration, chosen, chosen);
      end else
        impulses(duration, 0, 7);
    end else if (mode == "eye") begin
      if (!($value$plusargs("code=%d", chosen) && $value$plusargs("bits=%d", bits)
            && $value$plusargs("bit_time=%f", bit_time) && $value$plusargs("edge=%f", edge_time)
            && $value$plusargs("average=%f", average) && $value$plusargs("high=%f", high)
            && $value$plusargs("settle=%f", settle)))
        $fatal(1, "habfcg_model_run: an eye setting is missing");
      eye(chosen, bits, bit_time, edge_time, average, high, settle);
    end else if (mode == "trim") begin
      if (!($value$plusargs("step_time=%f", step_time) && $value$plusargs("edge=%f", edge_time)
            && $value$plusargs("stop=%f", stop) && $value$plusargs("low=%f", low)
            && $value$plusargs("high=%f", high)))
        $fatal(1, "habfcg_model_run: a step setting is missing");
      steps(step_time, edge_time, stop, low, high);
    end else
      $fatal(1, "habfcg_model_run: unknown mode %s", mode);
    $display("habfcg_model_run: %s done", mode);
    $finish;
  end
endmodule
