// Self-checking testbench of the Appvane model for Icarus and Verilator.
`timescale 1ps / 1ps

module appvane_tb;

  real vin, vref, iload, ground, sw, vout, input_energy, output_energy;
  logic en, hs;

  appvane dut (
    .pvin(vin), .avin(vin), .pgnd(ground), .agnd(ground), .sw(sw), .vout(vout), .vref(vref),
    .en(en), .iload(iload), .hs(hs), .input_energy(input_energy), .output_energy(output_energy)
  );

  localparam real V_TARGET = 1.2;
  localparam real BAND = 0.036;        // 3 % of 1.2 V
  localparam real DRIFT_LIMIT = 3.6e-3;
  localparam real SAMPLE = 10e-9;

  int failures = 0;
  real window_seconds;
  real r_load = 0.0;                   // resistive load while non-zero, else iload as set
  int csv = 0;
  real vdd;

  // SAMPLED RECORD
  // Every 10 ns the testbench checks the outputs and keeps running sums for the measuring
  // window and the largest inductor current.
  real sum_vout, sum_time, peak_il, record_every, next_record;
  logic recording = 1'b0;
  int unknown_samples = 0;

  function automatic logic bad_real(input real value);
    return value != value || value > 1e6 || value < -1e6;
  endfunction

  always begin
    wait_seconds(SAMPLE);
    if ($isunknown(hs) || $isunknown(en) || bad_real(sw) || bad_real(vout) || bad_real(input_energy))
      unknown_samples++;
    if (r_load > 0.0) iload = vout / r_load;
    sum_vout += vout * SAMPLE;
    sum_time += SAMPLE;
    if (dut.il > peak_il) peak_il = dut.il;
    if (recording && $time * 1e-12 >= next_record - 1e-12) begin
      $fdisplay(csv, "%.4f,%.6f,%.3f,%.5f,%.4f,%.4f", $time * 1e-6, vout, dut.il * 1e3, dut.ve,
                vin, iload * 1e3);
      next_record += record_every;
    end
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL: %s", what);
  endtask

  // Even picoseconds only, see the model's solver
  task automatic wait_seconds(input real seconds);
    longint half;
    half = longint'(seconds * 0.5e12);
    #(2 * half);
  endtask

  function automatic string load_name(input real amps);
    return $sformatf("%0gma", amps * 1e3);
  endfunction

  // LOSS TERMS OF THE MODEL
  real loss_start [8], loss_end [8];

  function automatic string loss_name(input int k);
    case (k)
      0: return "high_side";
      1: return "low_side";
      2: return "pins";
      3: return "dcr";
      4: return "diode";
      5: return "gate";
      6: return "switching";
      default: return "quiescent";
    endcase
  endfunction

  function automatic real loss(input int k);
    case (k)
      0: return dut.loss_high;
      1: return dut.loss_low;
      2: return dut.loss_pins;
      3: return dut.loss_dcr;
      4: return dut.loss_diode;
      5: return dut.loss_gate;
      6: return dut.loss_switching;
      default: return dut.loss_quiescent;
    endcase
  endfunction

  // STEADY LOAD
  // The window runs over whole switching cycles, from one high-side turn-on to another, with
  // at least `pulses` cycles and `least` seconds. Drift compares the mean output over the last
  // and first third of a second span as long as the window, run right after it, because the
  // window's length is known only once it ends.
  task automatic steady(input real amps, input real settle, input int pulses, input real least,
                        output real efficiency, output real fsw, output real v_mean,
                        output real peak, output real drift, output real iq);
    real t0, t1, e_in0, e_out0, third, first_sum, first_time, last_sum, last_time, limit;
    int edges;
    iload = amps;
    wait_seconds(settle);
    limit = $time * 1e-12 + 20e-3;
    fork : first_edge
      @(posedge hs);
      begin
        wait_seconds(20e-3);
        fail($sformatf("no switching cycle within 20 ms at %s", load_name(amps)));
      end
    join_any
    disable fork;  // ends the time-out branch; the bench forks nowhere else, and Verilator 5.032 rejects a named disable here
    t0 = $time * 1e-12;
    for (int k = 0; k < 8; k++) loss_start[k] = loss(k);
    e_in0 = input_energy;
    e_out0 = output_energy;
    sum_vout = 0.0;
    sum_time = 0.0;
    peak_il = 0.0;
    edges = 0;
    while ((edges < pulses || $time * 1e-12 - t0 < least) && $time * 1e-12 <= limit) begin
      @(posedge hs);
      edges++;
    end
    t1 = $time * 1e-12;
    for (int k = 0; k < 8; k++) loss_end[k] = loss(k);
    window_seconds = t1 - t0;
    efficiency = 100.0 * (output_energy - e_out0) / (input_energy - e_in0);
    fsw = edges / (t1 - t0);
    v_mean = sum_vout / sum_time;
    peak = peak_il;
    iq = dut.iq_idle + dut.q_cycle * fsw;

    // drift over a second span of the window's length, last third against first
    third = (t1 - t0) / 3.0;
    sum_vout = 0.0;
    sum_time = 0.0;
    wait_seconds(third);
    first_sum = sum_vout;
    first_time = sum_time;
    wait_seconds(third);
    sum_vout = 0.0;
    sum_time = 0.0;
    wait_seconds(third);
    last_sum = sum_vout;
    last_time = sum_time;
    drift = last_sum / last_time - first_sum / first_time;

    if (v_mean < V_TARGET - BAND || v_mean > V_TARGET + BAND)
      fail($sformatf("vout %.4f V at %s is outside 1.164 to 1.236 V", v_mean, load_name(amps)));
    if (drift > DRIFT_LIMIT || drift < -DRIFT_LIMIT)
      fail($sformatf("vout drifts %.2f mV at %s", drift * 1e3, load_name(amps)));
  endtask

  task automatic print_steady(input real amps, input real settle);
    real efficiency, fsw, v_mean, peak, drift, iq;
    string name;
    name = load_name(amps);
    steady(amps, settle, 16, 40e-6, efficiency, fsw, v_mean, peak, drift, iq);
    for (int k = 0; k < 8; k++)
      $display("loss_%s_%s_mw = %.5f", loss_name(k), name, (loss_end[k] - loss_start[k]) / window_seconds * 1e3);
    $display("efficiency_%s_pct = %.4f", name, efficiency);
    $display("fsw_%s_khz = %.3f", name, fsw * 1e-3);
    $display("vout_%s_v = %.5f", name, v_mean);
    $display("peak_%s_ma = %.3f", name, peak * 1e3);
    $display("drift_%s_mv = %.3f", name, drift * 1e3);
  endtask

  // RESET
  // en low holds every output known and the high side off; en high starts the converter
  // from an empty output capacitor.
  task automatic reset_test();
    int counted;
    en = 1'b0;
    iload = 0.0;
    counted = unknown_samples;
    repeat (500) begin
      wait_seconds(SAMPLE);
      if (hs !== 1'b0) fail("high side on while en is low");
    end
    en = 1'b1;
    wait_seconds(20e-6);
    if (unknown_samples != counted) fail($sformatf("%0d samples with an unknown output", unknown_samples - counted));
    $display("reset_unknown_samples = %0d", unknown_samples - counted);
  endtask

  // TRANSIENT RECORDS
  task automatic open_record(input string path, input real every);
    csv = $fopen(path, "w");
    if (csv == 0) $fatal(1, "can't write %s", path);
    $fdisplay(csv, "time_us,vout_v,il_ma,ve_v,vin_v,iload_ma");
    record_every = every;
    next_record = $time * 1e-12;
    recording = 1'b1;
  endtask

  task automatic close_record();
    recording = 1'b0;
    $fclose(csv);
  endtask

  // Time after `from` at which vout last entered the band and stayed in it until `until`
  real last_outside;
  logic watching = 1'b0;
  always @(vout) if (watching && (vout < V_TARGET - BAND || vout > V_TARGET + BAND)) last_outside = $time * 1e-12;

  task automatic startup_test(input string path, input real amps);
    real t_enable;
    // a resistor, as in the transistor bench, so that the load lets go of a low output
    en = 1'b0;
    r_load = V_TARGET / amps;
    open_record(path, 0.5e-6);
    wait_seconds(10e-6);
    en = 1'b1;
    t_enable = $time * 1e-12;
    peak_il = 0.0;
    last_outside = t_enable;
    watching = 1'b1;
    wait_seconds(1.2e-3);
    watching = 1'b0;
    close_record();
    if (last_outside > $time * 1e-12 - 50e-6) begin
      fail($sformatf("vout not within 3 %% of 1.2 V at the end of the start-up (%.4f V)", vout));
      $display("startup_regulated = 0");
    end else begin
      $display("startup_regulated = 1");
      $display("startup_vout_us = %.2f", (last_outside - t_enable) * 1e6);
    end
    $display("startup_vout_end_v = %.4f", vout);
    $display("startup_peak_il_ma = %.2f", peak_il * 1e3);
  endtask

  task automatic ramp_to(inout real value, input real target, input real seconds);
    real start;
    start = value;
    for (int k = 1; k <= 100; k++) begin
      wait_seconds(seconds / 100.0);
      value = start + (target - start) * k / 100.0;
    end
  endtask

  task automatic extremes(input real seconds, output real low, output real high);
    low = vout;
    high = vout;
    repeat (int'(seconds / SAMPLE)) begin
      wait_seconds(SAMPLE);
      if (vout < low) low = vout;
      if (vout > high) high = vout;
    end
  endtask

  task automatic load_step_test(input string path);
    real low, high, low2, high2, v_before;
    iload = 0.1e-3;
    open_record(path, 0.5e-6);
    wait_seconds(400e-6);
    v_before = vout;
    ramp_to(iload, 100e-3, 1e-6);
    extremes(400e-6, low, high);
    ramp_to(iload, 0.1e-3, 1e-6);
    extremes(400e-6, low2, high2);
    close_record();
    $display("step_undershoot_mv = %.3f", (v_before - low) * 1e3);
    $display("step_overshoot_mv = %.3f", (high2 - V_TARGET) * 1e3);
    if (low < V_TARGET - BAND) fail($sformatf("vout falls to %.4f V after the load step", low));
    if (high2 > V_TARGET + BAND) fail($sformatf("vout rises to %.4f V after the load release", high2));
  endtask

  task automatic line_step_test(input string path, input real amps);
    real low, high, low2, high2;
    iload = amps;
    open_record(path, 0.5e-6);
    wait_seconds(300e-6);
    ramp_to(vin, 3.3, 10e-6);
    extremes(400e-6, low, high);
    ramp_to(vin, 2.2, 10e-6);
    extremes(400e-6, low2, high2);
    close_record();
    $display("line_rise_overshoot_mv = %.3f", (high - V_TARGET) * 1e3);
    $display("line_fall_undershoot_mv = %.3f", (V_TARGET - low2) * 1e3);
    if (low < V_TARGET - BAND || high > V_TARGET + BAND || low2 < V_TARGET - BAND || high2 > V_TARGET + BAND)
      fail("vout leaves 3 % of 1.2 V during the line step");
  endtask

  // SWEEP
  task automatic sweep_test(input string path, input int points);
    real amps, efficiency, fsw, v_mean, peak, drift, iq;
    csv = $fopen(path, "w");
    if (csv == 0) $fatal(1, "can't write %s", path);
    $fdisplay(csv, "load_ma,efficiency_pct,fsw_khz,vout_v,peak_ma,iq_ua,drift_mv");
    for (int k = 0; k < points; k++) begin
      amps = 0.1e-3 * 10.0 ** (3.0 * k / (points - 1));
      steady(amps, k == 0 ? 400e-6 : 150e-6, 16, 40e-6, efficiency, fsw, v_mean, peak, drift, iq);
      $fdisplay(csv, "%.5f,%.4f,%.4f,%.6f,%.3f,%.3f,%.4f", amps * 1e3, efficiency, fsw * 1e-3, v_mean,
                peak * 1e3, iq * 1e6, drift * 1e3);
    end
    $fclose(csv);
    $display("sweep_points = %0d", points);
  endtask

  // TEST SELECTION
  initial begin
    string test, path;
    real value;
    ground = 0.0;
    vref = 0.6;
    iload = 0.0;
    en = 1'b1;
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd");
    vin = vdd;
    if (!$value$plusargs("test=%s", test)) test = "bench";
    if (!$value$plusargs("out=%s", path)) path = "record.csv";
    if (test == "bench") begin
      print_steady(30e-3, 200e-6);
      print_steady(1e-3, 300e-6);
      reset_test();
    end else if (test == "sweep") begin
      sweep_test(path, 25);
    end else if (test == "startup") begin
      if (!$value$plusargs("load_ma=%f", value)) value = 30.0;
      startup_test(path, value * 1e-3);
    end else if (test == "load_step") begin
      load_step_test(path);
    end else if (test == "line_step") begin
      vin = 2.2;
      line_step_test(path, 30e-3);
    end else begin
      $fatal(1, "unknown test %s", test);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
