// Real-number model of the Appvane buck converter with its package pins, inductor and output capacitor.
`timescale 1ps / 1ps

module appvane (
  input  real  pvin,           // cell voltage at the pvin pin, V
  input  real  avin,
  input  real  pgnd,
  input  real  agnd,
  output real  sw,             // die side of the sw pin, V
  output real  vout,
  input  real  vref,
  input  logic en,
  input  real  iload,          // load current drawn from vout, A
  output logic hs,             // high side on
  output real  input_energy,   // drawn from pvin and avin since time 0, J
  output real  output_energy   // delivered by the inductor at vout since time 0, J
);

  // BOARD
  localparam real L_OUT = 2.2e-6;
  localparam real R_DCR = 0.1;
  localparam real C_OUT = 4.7e-6;
  localparam real R_ESR = 10e-3;
  localparam real R_PIN_27C = 57e-3;   // one 1.13 mm gold bond wire
  localparam real PIN_TC = 3.4e-3;

  // ERROR AMPLIFIER AND DIVIDER
  localparam real R_DIVIDER = 120e3;
  localparam real GM = 40e-6;
  localparam real I_TAIL = 4.5e-6;
  localparam real R_OTA = 50e6;
  localparam real R_Z = 1.3e6;
  localparam real C_Z = 8.7e-12;
  localparam real C_VE = 0.14e-12;     // VCO gates and wire
  localparam real VE_HEADROOM = 0.12;
  localparam real I_SOFT = 60e-9;
  localparam real C_SOFT = 10e-12;
  localparam real T_BIAS = 0.7e-6;     // bias start-up after en

  // VCO FOLDBACK
  localparam int  FOLD_LEVELS = 5;
  localparam real MIN_SHARE = 0.01;    // minimum current while folded back
  localparam real T_EARLY = 30e-9;     // where the threshold table was read in the on-time

  // SOLVER
  localparam real DT_IDLE = 50e-9;
  localparam real DT_SWITCH = 10e-9;
  localparam real DT_AMP = 25e-9;
  localparam int  TABLE_SIZE = 16;

  // CHARACTERISED PARAMETERS
  real r_hs, r_ls, q_gate, e_switch, v_diode, t_dead;
  real f_clamp, slope, t_peak, t_min_on, i_zcd, t_zcd;
  real iq_idle, q_cycle, v_fold;
  real fold_level [FOLD_LEVELS];       // vout, V
  real fold_cut [FOLD_LEVELS];         // frequency that the foldback takes off, Hz
  real ve_table [TABLE_SIZE];
  real f_table [TABLE_SIZE];
  real ith_table [TABLE_SIZE];
  int  table_length;

  // STATE
  typedef enum logic [2:0] {OFF, IDLE, HIGH, DEAD, LOW, DIODE} phase_t;
  phase_t phase, after_dead;
  real il, vcap, ve, vz, vss, ramp;
  real now, t_prev, t_enable, t_high, t_event;
  logic event_pending, ready, hold, enabled;
  real r_pin, ve_clamp, vtop;

  // LOSS METERS, J since time 0
  real loss_high, loss_low, loss_pins, loss_dcr, loss_diode, loss_gate, loss_switching, loss_quiescent;

  // Piecewise-linear VCO table against VE, held flat beyond its ends
  function automatic real lookup(input real x, input logic want_threshold);
    real y0, y1;
    int k;
    k = 1;
    while (k < table_length - 1 && x > ve_table[k]) k++;
    y0 = want_threshold ? ith_table[k-1] : f_table[k-1];
    y1 = want_threshold ? ith_table[k] : f_table[k];
    if (x <= ve_table[0]) return y0;
    if (x >= ve_table[table_length-1]) return y1;
    return y0 + (y1 - y0) * (x - ve_table[k-1]) / (ve_table[k] - ve_table[k-1]);
  endfunction

  function automatic real parameter_value(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "appvane: no characterised value for %s", name);
    return value;
  endfunction

  function automatic real minimum(input real a, input real b);
    return a < b ? a : b;
  endfunction

  function automatic real maximum(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // Frequency that the foldback takes off, linear between the characterised levels from 0 V and
  // falling to zero above the last
  function automatic real fold_frequency(input real v);
    int k;
    real cut;
    k = 1;
    while (k < FOLD_LEVELS - 1 && v > fold_level[k]) k++;
    cut = fold_cut[k-1] + (fold_cut[k] - fold_cut[k-1]) * (v - fold_level[k-1]) / (fold_level[k] - fold_level[k-1]);
    return maximum(minimum(cut, f_clamp), 0.0);
  endfunction

  function automatic real frequency(input real v_error, input real v_out);
    real f;
    f = lookup(v_error, 1'b0) - fold_frequency(v_out);
    if (f < 0.0) f = 0.0;
    if (hold) f = f + MIN_SHARE * f_clamp;
    return f;
  endfunction

  function automatic real threshold(input real v_error, input real on_time);
    real base;
    base = hold ? ith_table[0] : lookup(v_error, 1'b1);
    return base - slope * maximum(on_time - T_EARLY, 0.0);
  endfunction

  // Inductor drive and loop resistance of each phase
  function automatic real drive_voltage(input phase_t p, input real current);
    case (p)
      HIGH:  return pvin - pgnd;
      DEAD:  return current > 0.0 ? -v_diode : pvin - pgnd + v_diode;
      DIODE: return current > 0.0 ? -v_diode : pvin - pgnd + v_diode;
      default: return 0.0;
    endcase
  endfunction

  function automatic real loop_resistance(input phase_t p);
    case (p)
      HIGH: return 2.0 * r_pin + r_hs + R_DCR;
      LOW:  return 2.0 * r_pin + r_ls + R_DCR;
      default: return 2.0 * r_pin + R_DCR;
    endcase
  endfunction

  // PARAMETERS FROM THE CHARACTERISATION
  initial begin
    real temp, level;
    string name;
    r_hs = parameter_value("r_hs");
    r_ls = parameter_value("r_ls");
    q_gate = parameter_value("q_gate");
    e_switch = parameter_value("e_switch");
    f_clamp = parameter_value("f_clamp");
    slope = parameter_value("slope");
    t_peak = parameter_value("t_peak");
    t_min_on = parameter_value("t_min_on");
    i_zcd = parameter_value("i_zcd");
    t_zcd = parameter_value("t_zcd");
    iq_idle = parameter_value("iq_idle");
    q_cycle = parameter_value("q_cycle");
    v_diode = parameter_value("v_diode");
    t_dead = parameter_value("t_dead");
    v_fold = parameter_value("v_fold");
    temp = parameter_value("temp");
    table_length = 0;
    name = "ve_1=%f";
    while (table_length < TABLE_SIZE && $value$plusargs(name, level)) begin
      ve_table[table_length] = level;
      table_length++;
      f_table[table_length-1] = parameter_value($sformatf("f_%0d", table_length));
      ith_table[table_length-1] = parameter_value($sformatf("ith_%0d", table_length));
      name = $sformatf("ve_%0d=%%f", table_length + 1);
    end
    if (table_length < 2) $fatal(1, "appvane: the VCO table needs two levels or more");
    r_pin = R_PIN_27C * (1.0 + PIN_TC * (temp - 27.0));

    // the characterised levels hold the minimum current where the hold was asserted
    for (int k = 0; k < FOLD_LEVELS; k++) begin
      fold_level[k] = parameter_value($sformatf("fold_v_%0d", k + 1));
      fold_cut[k] = f_clamp - parameter_value($sformatf("fold_f_%0d", k + 1))
                    + MIN_SHARE * f_clamp * parameter_value($sformatf("fold_hold_%0d", k + 1));
    end

    // VE where the VCO current reaches the clamp, which the start-up hold replica holds
    ve_clamp = ve_table[table_length-1];
    for (int k = table_length - 1; k >= 0; k--)
      if (f_table[k] >= 0.99 * f_clamp) ve_clamp = ve_table[k];
  end

  // STARTING STATE
  // Steady-state runs start from the output and error voltage that they settle to, with the
  // bias and soft start done, as the transistor benches do.
  initial begin
    real value;
    phase = OFF;
    after_dead = LOW;
    il = 0.0;
    vcap = 0.0;
    ve = 0.0;
    vz = 0.0;
    vss = 0.0;
    ramp = 0.0;
    hs = 1'b0;
    hold = 1'b0;
    ready = 1'b0;
    enabled = 1'b0;
    event_pending = 1'b0;
    t_event = 0.0;
    t_high = 0.0;
    t_prev = 0.0;
    t_enable = -1.0;
    input_energy = 0.0;
    output_energy = 0.0;
    loss_high = 0.0;
    loss_low = 0.0;
    loss_pins = 0.0;
    loss_dcr = 0.0;
    loss_diode = 0.0;
    loss_gate = 0.0;
    loss_switching = 0.0;
    loss_quiescent = 0.0;
    if ($value$plusargs("vout_start=%f", value)) vcap = value;
    if ($value$plusargs("ve_start=%f", value)) begin
      ve = value;
      vz = value;
      vss = 1.0;
      enabled = 1'b1;
      ready = 1'b1;
      t_enable = -T_BIAS;
      phase = IDLE;
    end
    vout = vcap;
    sw = vcap;
  end

  // PHASE CHANGES
  task automatic enter(input phase_t next);
    phase = next;
    hs = (next == HIGH);
    event_pending = 1'b0;
    if (next == HIGH) begin
      t_high = now;
      input_energy = input_energy + pvin * q_gate + e_switch;
      loss_gate = loss_gate + pvin * q_gate;
      loss_switching = loss_switching + e_switch;
    end
    if (next == DEAD) begin
      event_pending = 1'b1;
      t_event = now + t_dead;
    end
  endtask

  task automatic dead_time(input phase_t next);
    enter(DEAD);
    after_dead = next;
  endtask

  task automatic clock_set();
    input_energy = input_energy + avin * q_cycle;
    loss_quiescent = loss_quiescent + avin * q_cycle;
    case (phase)
      IDLE, DIODE: enter(HIGH);
      LOW: dead_time(HIGH);   // continuous conduction
      default: ;              // the latch is set already, or the set falls in a dead time
    endcase
  endtask

  // NEXT STEP
  function automatic real step_size();
    real dt, rate, gap, f;
    dt = (phase == OFF || phase == IDLE) ? DT_IDLE : DT_SWITCH;
    if (event_pending) dt = minimum(dt, t_event - now);
    rate = (drive_voltage(phase, il) - vout - loop_resistance(phase) * il) / L_OUT;
    case (phase)
      HIGH: if (!event_pending) begin
        gap = threshold(ve, now - t_high) - il;
        if (rate + slope > 0.0) dt = minimum(dt, maximum(gap, 0.0) / (rate + slope));
      end
      LOW: if (!event_pending && rate < 0.0) dt = minimum(dt, maximum(il - i_zcd, 0.0) / -rate);
      DIODE, DEAD: if (il * rate < 0.0) dt = minimum(dt, -il / rate);
      default: ;
    endcase
    if (ready) begin
      f = frequency(ve, vout);
      if (f > 0.0) dt = minimum(dt, maximum(1.0 - ramp, 0.0) / f);
    end
    if (!ready && enabled) dt = minimum(dt, maximum(t_enable + T_BIAS - now, 0.0));
    return maximum(dt, 1e-12);
  endfunction

  // ADVANCE THE CONTINUOUS STATE
  task automatic advance(input real dt);
    real r, target, decay, il_next, il_mean, il_square, ic, vfb, reference, i_ota, h, n_steps;

    // inductor, with the drive and resistance of the phase held over the step
    if (phase == OFF || phase == IDLE) begin
      il_next = 0.0;
    end else begin
      r = loop_resistance(phase);
      target = (drive_voltage(phase, il) - vout) / r;
      decay = $exp(-r * dt / L_OUT);
      il_next = target + (il - target) * decay;
      if ((phase == DIODE || phase == DEAD) && il * il_next <= 0.0) il_next = 0.0;
    end
    il_mean = 0.5 * (il + il_next);
    il_square = (il * il + il * il_next + il_next * il_next) / 3.0;

    // energy meters
    if (phase == HIGH || ((phase == DIODE || phase == DEAD) && il_mean < 0.0))
      input_energy = input_energy + pvin * il_mean * dt;
    if (ready) begin
      input_energy = input_energy + avin * iq_idle * dt;
      loss_quiescent = loss_quiescent + avin * iq_idle * dt;
    end
    output_energy = output_energy + vout * il_mean * dt;
    loss_pins = loss_pins + 2.0 * r_pin * il_square * dt;
    loss_dcr = loss_dcr + R_DCR * il_square * dt;
    if (phase == HIGH) loss_high = loss_high + r_hs * il_square * dt;
    if (phase == LOW) loss_low = loss_low + r_ls * il_square * dt;
    if (phase == DIODE || phase == DEAD) loss_diode = loss_diode + v_diode * (il_mean < 0.0 ? -il_mean : il_mean) * dt;
    il = il_next;

    // output capacitor with its ESR and the divider
    ic = il - iload - vout / R_DIVIDER;
    vcap = vcap + ic * dt / C_OUT;
    vout = (vcap + R_ESR * (il - iload)) / (1.0 + R_ESR / R_DIVIDER);

    // error amplifier, Rz and Cz to ground, in steps short against Rz C_VE
    vtop = avin - VE_HEADROOM;
    n_steps = $ceil(dt / DT_AMP);
    h = dt / n_steps;
    vfb = 0.5 * vout;
    for (int k = 0; k < int'(n_steps); k++) begin
      if (!ready) begin
        ve = 0.0;
        vss = 0.0;
      end else if (hold) begin
        ve = ve_clamp;
        vss = vfb;
      end else begin
        vss = minimum(vss + I_SOFT / C_SOFT * h, avin);
        reference = minimum(vref, vss);
        i_ota = I_TAIL * $tanh(GM * (reference - vfb) / I_TAIL);
        ve = (ve + h / C_VE * (i_ota + vz / R_Z)) / (1.0 + h / C_VE * (1.0 / R_OTA + 1.0 / R_Z));
        ve = maximum(minimum(ve, vtop), 0.0);
      end
      vz = vz + (ve - vz) / R_Z * h / C_Z;
    end

    // VCO ramp as a phase from 0 to 1
    if (ready) ramp = ramp + frequency(ve, vout) * dt;
  endtask

  // DECISIONS AT THE END OF A STEP
  task automatic shut_down();
    enabled = 1'b0;
    ready = 1'b0;
    hold = 1'b0;
    ramp = 0.0;
    if (il != 0.0 && phase != DIODE) enter(DIODE);
    else if (il == 0.0 && phase != OFF) enter(OFF);
  endtask

  task automatic switching();
    // start-up hold while more than half of the foldback current flows
    hold = vout < v_fold;

    case (phase)
      HIGH: begin
        if (!event_pending && il >= threshold(ve, now - t_high) - 1e-6) begin
          event_pending = 1'b1;
          t_event = maximum(now + t_peak, t_high + t_min_on);
        end
        if (event_pending && now >= t_event - 1e-12) dead_time(LOW);
      end
      DEAD: if (now >= t_event - 1e-12) begin
        if (after_dead == HIGH) enter(HIGH);
        else if (il > i_zcd) enter(LOW);
        else enter(il == 0.0 ? IDLE : DIODE);
      end
      LOW: begin
        if (!event_pending && il <= i_zcd + 1e-9) begin
          event_pending = 1'b1;
          t_event = now + t_zcd;
        end
        if (event_pending && now >= t_event - 1e-12) enter(il == 0.0 ? IDLE : DIODE);
      end
      DIODE: if (il == 0.0) enter(IDLE);
      default: ;
    endcase

    if (ramp >= 1.0 - 1e-9) begin
      ramp = 0.0;
      clock_set();
    end
  endtask

  task automatic decide();
    if (!en) begin
      shut_down();
    end else begin
      if (!enabled) begin
        enabled = 1'b1;
        t_enable = now;
      end
      if (!ready && now >= t_enable + T_BIAS - 1e-12) begin
        ready = 1'b1;
        if (phase == OFF) enter(IDLE);
      end
      if (ready) switching();
    end
  endtask

  // SOLVER
  // Steps end on odd picoseconds and the testbench acts on even ones, so that no input change
  // or sample shares a time step with the solver and both simulators see one order of events.
  always begin
    longint step;
    step = longint'($ceil(step_size() * 1e12));
    if ((($time + step) % 2) == 0) step++;
    #(step);
    now = $time * 1e-12;
    advance(now - t_prev);
    t_prev = now;
    decide();
    if (phase == HIGH) sw = pvin - il * (r_pin + r_hs);
    else if (phase == LOW) sw = -il * (r_pin + r_ls);
    else if (phase == DEAD || phase == DIODE) sw = il > 0.0 ? -v_diode : (il < 0.0 ? pvin + v_diode : vout);
    else sw = vout;
  end

endmodule
