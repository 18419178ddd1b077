// Real-number model of gaurel_analog with its reference source
//
// One process moves the analog state from event to event: reference edges, the logic's outputs settling after
// them, tank edges at the divider's boundaries, divider outputs after their delay, and the PFD's reset. Between
// events the pump current is constant, so the filter is solved exactly and the tank's phase is the integral of
// its frequency over the filter's trajectory. Each comparison of the detector delivers the net charge that the
// pump gave on transistors for that pulse width and starting vtune. The reference source sits here because the
// event loop must know its edges ahead.
`timescale 1ps / 1fs

module gaurel_analog_model (
  output logic       ref_clk,
  output logic       fcnt,
  output logic       fdiv,
  input  logic       rst_n,
  input  logic       bias_en,
  input  logic       ldo_en,
  input  logic       out_en,
  input  logic [3:0] band,
  input  logic [3:0] icp,
  input  logic       cal_en,
  input  logic [1:0] cal_level,
  input  logic       pfd_en,
  input  logic       div_rst,
  input  logic       lock
);
  localparam int BANDS = 16;
  localparam int CODES = 16;
  localparam int MAX_POINTS = 512;
  localparam int CHARGE_ROWS = 16;
  localparam int CHARGE_POINTS = 64;
  localparam real NEVER = 1.0e9;

  // The logic's outputs are read this long after each reference edge, as their clock-to-output delay.
  localparam real LOGIC_DELAY = 1.0e-12;
  // Lock is flagged as false when it is declared with the last compared edges further apart than this.
  localparam real LOCK_PHASE_LIMIT = 100.0e-12;
  // The pump follows its charge table's slope over this much width.
  localparam real SLOPE_STEP = 1.0e-12;
  localparam real VTUNE_LOW = 0.27;
  localparam real VTUNE_HIGH = 1.33;
  // Half a period of fcnt is 4 tank cycles, and fdiv rises every 6 of those.
  localparam int TANK_CYCLES_PER_HALF = 4;
  localparam int HALVES_PER_FDIV = 6;

  // Parameters
  real fref, ref_duty, duration;
  real resistance, c1, c2, cvtune, varactor_resistance, pump_capacitance;
  real reset_delay, divider_delay, vreg_delay, ldo_delay;
  real cal_levels [3];
  real up_current [CODES];
  real down_current [CODES];
  int  pump_points;
  real pump_vtune [MAX_POINTS];
  real up_scale [MAX_POINTS];
  real down_scale [MAX_POINTS];
  int  charge_tables, charge_code;
  int  charge_rows [CODES];
  real charge_vtune [CODES][CHARGE_ROWS];
  int  charge_points [CODES][CHARGE_ROWS];
  real charge_width [CODES][CHARGE_ROWS][CHARGE_POINTS];
  real charge_value [CODES][CHARGE_ROWS][CHARGE_POINTS];
  bit  clamp_given;
  real stop_low, stop_high;
  int  band_points [2][BANDS];
  real band_vtune [2][BANDS][MAX_POINTS];
  real band_frequency [2][BANDS][MAX_POINTS];
  real swap_time, swap_ramp;
  real vtune_start, phase_error_start;
  int  manual_band, manual_icp, mode_manual, autorecal, half_chord;
  real fcnt_offset;
  int  phase_preset;
  bit  loaded = 0;

  // Analog state at time now
  real now;
  real vtune, vc1, vvaractor;
  real phase;
  real pump;
  bit  ref_flag, div_flag;
  real ref_flag_time, div_flag_time;
  real pulse_start, pulse_vtune, pulse_charge, reset_current;
  bit  running;
  real vreg_time, bias_time, ldo_time;
  bit  bias_seen, ldo_seen;

  // Divider
  bit  divider_held;
  real divider_origin;
  int  halves;
  localparam int QUEUE = 8;
  real fcnt_time [QUEUE];
  bit  fcnt_level [QUEUE];
  int  fcnt_pending;
  real fdiv_time [QUEUE];
  bit  fdiv_level [QUEUE];
  int  fdiv_pending;

  // Schedule
  real next_ref_rise, next_ref_fall, next_sample, next_reset;

  // Sampled logic outputs
  logic [3:0] band_now, icp_now;
  logic       cal_now, pfd_now, lock_now, rst_now;
  logic [1:0] level_now;

  // Records
  int  results;
  real last_cycle_time, last_cycle_phase;
  real last_phase_error;
  int  assertion_count;
  bit  vtune_outside, unknown_seen, table_missing_seen;

  // Parameter file

  function automatic void fail(string message);
    $display("gaurel_analog_model: %s", message);
    $fatal(1, message);
  endfunction

  task automatic read_parameters(string path);
    int fd, code, count, band_index, set_index;
    string key;
    real value;
    real values [2 * MAX_POINTS + 2];
    bit ended;

    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open parameter file ", path});
    code = $fscanf(fd, " %s %d", key, count);
    if (code != 2 || key != "gaurel_model_parameters" || count != 1) fail("parameter file lacks its title line");
    ended = 0;
    for (int s = 0; s < 2; s++) for (int b = 0; b < BANDS; b++) band_points[s][b] = 0;
    swap_time = NEVER;
    swap_ramp = 0.0;
    phase_preset = 0;
    vtune_start = 0.8;
    fcnt_offset = 0.0;
    varactor_resistance = 0.0;
    pump_capacitance = 0.0;
    charge_tables = 0;
    charge_code = -1;
    for (int k = 0; k < CODES; k++) charge_rows[k] = 0;
    clamp_given = 0;
    while (!ended) begin
      code = $fscanf(fd, " %s %d", key, count);
      if (code != 2) fail("unreadable line in the parameter file");
      if (count < 0 || count > 2 * MAX_POINTS + 2) fail({"bad value count for ", key});
      for (int i = 0; i < count; i++) begin
        code = $fscanf(fd, " %f", value);
        if (code != 1) fail({"unreadable value for ", key});
        values[i] = value;
      end
      case (key)
        "end": ended = 1;
        "fref_hz": fref = single(key, count, values[0]);
        "ref_duty": ref_duty = single(key, count, values[0]);
        "duration_s": duration = single(key, count, values[0]);
        "r_ohm": resistance = single(key, count, values[0]);
        "c1_f": c1 = single(key, count, values[0]);
        "c2_f": c2 = single(key, count, values[0]);
        "cvtune_f": cvtune = single(key, count, values[0]);
        "varactor_r_ohm": varactor_resistance = single(key, count, values[0]);
        "pump_c_f": pump_capacitance = single(key, count, values[0]);
        "reset_s": reset_delay = single(key, count, values[0]);
        "divider_delay_s": divider_delay = single(key, count, values[0]);
        "vreg_s": vreg_delay = single(key, count, values[0]);
        "ldo_s": ldo_delay = single(key, count, values[0]);
        "swap_time_s": swap_time = single(key, count, values[0]);
        "swap_ramp_s": swap_ramp = single(key, count, values[0]);
        "vtune0_v": vtune_start = single(key, count, values[0]);
        "fcnt_offset_s": fcnt_offset = single(key, count, values[0]);
        "phase_error_s": begin
          phase_error_start = single(key, count, values[0]);
          phase_preset = 1;
        end
        "manual": mode_manual = int'(single(key, count, values[0]));
        "band": manual_band = int'(single(key, count, values[0]));
        "icp": manual_icp = int'(single(key, count, values[0]));
        "autorecal": autorecal = int'(single(key, count, values[0]));
        "half_chord": half_chord = int'(single(key, count, values[0]));
        "cal_levels_v": begin
          if (count != 3) fail("cal_levels_v needs 3 values");
          for (int i = 0; i < 3; i++) cal_levels[i] = values[i];
        end
        "up_a", "down_a": begin
          if (count != CODES) fail({key, " needs 16 values"});
          for (int i = 0; i < CODES; i++)
            if (key == "up_a") up_current[i] = values[i]; else down_current[i] = values[i];
        end
        "pump_scale": begin
          // vtune, up scale, down scale, point after point
          if (count < 6 || count % 3 != 0) fail("pump_scale needs triples");
          pump_points = count / 3;
          for (int i = 0; i < pump_points; i++) begin
            pump_vtune[i] = values[3 * i];
            up_scale[i] = values[3 * i + 1];
            down_scale[i] = values[3 * i + 2];
          end
        end
        "charge_code": begin
          // opens the table of one pump code, whose rows follow
          if (charge_code >= 0 && charge_rows[charge_code] < 2) fail("a charge table needs two rows");
          charge_code = int'(single(key, count, values[0]));
          if (charge_code < 0 || charge_code >= CODES || real'(charge_code) != values[0]) fail("charge_code is not a pump code");
          if (charge_rows[charge_code] > 0) fail("a second charge table for one code");
          charge_tables++;
        end
        "charge_row": begin
          // starting vtune, then width and charge pairs; rows in rising vtune
          if (charge_code < 0) fail("charge_row before its charge_code");
          if (count < 5 || count % 2 != 1) fail("charge_row needs a vtune and pairs");
          if ((count - 1) / 2 > CHARGE_POINTS) fail("too many points in a charge row");
          if (charge_rows[charge_code] == CHARGE_ROWS) fail("too many charge rows");
          if (charge_rows[charge_code] > 0 && values[0] <= charge_vtune[charge_code][charge_rows[charge_code] - 1])
            fail("charge rows are not sorted by vtune");
          charge_vtune[charge_code][charge_rows[charge_code]] = values[0];
          charge_points[charge_code][charge_rows[charge_code]] = (count - 1) / 2;
          for (int i = 0; i < (count - 1) / 2; i++) begin
            charge_width[charge_code][charge_rows[charge_code]][i] = values[1 + 2 * i];
            charge_value[charge_code][charge_rows[charge_code]][i] = values[2 + 2 * i];
            if (i > 0 && charge_width[charge_code][charge_rows[charge_code]][i]
                         <= charge_width[charge_code][charge_rows[charge_code]][i - 1])
              fail("charge_row points are not sorted by width");
          end
          charge_rows[charge_code]++;
        end
        "pump_stop_v": begin
          if (count != 2 || !(values[0] < values[1])) fail("pump_stop_v needs a low and a high vtune");
          clamp_given = 1;
          stop_low = values[0];
          stop_high = values[1];
        end
        "vco_band", "swap_band": begin
          // band, then vtune and frequency pairs
          set_index = (key == "vco_band") ? 0 : 1;
          if (count < 3 || count % 2 != 1) fail({key, " needs a band and pairs"});
          band_index = int'(values[0]);
          if (band_index < 0 || band_index >= BANDS) fail({key, " has a band out of range"});
          band_points[set_index][band_index] = (count - 1) / 2;
          for (int i = 0; i < (count - 1) / 2; i++) begin
            band_vtune[set_index][band_index][i] = values[1 + 2 * i];
            band_frequency[set_index][band_index][i] = values[2 + 2 * i];
            if (i > 0 && band_vtune[set_index][band_index][i] <= band_vtune[set_index][band_index][i - 1])
              fail({key, " points are not sorted by vtune"});
          end
        end
        default: fail({"unknown key in the parameter file: ", key});
      endcase
    end
    $fclose(fd);

    for (int b = 0; b < BANDS; b++)
      if (band_points[0][b] < 1) fail("a band table is missing");
    if (swap_time < NEVER)
      for (int b = 0; b < BANDS; b++)
        if (band_points[1][b] < 1) fail("a band of the swapped tables is missing");
    if (!(fref > 50e6 && fref < 200e6)) fail("fref_hz missing or out of range");
    if (!(ref_duty > 0.2 && ref_duty < 0.8)) fail("ref_duty missing or out of range");
    if (!(duration > 0.0)) fail("duration_s missing");
    if (!(resistance > 0.0 && c1 > 0.0 && c2 >= 0.0 && cvtune >= 0.0 && c2 + cvtune > 0.0))
      fail("filter values missing");
    if (!(varactor_resistance >= 0.0 && pump_capacitance >= 0.0)) fail("varactor resistance or pump capacitance negative");
    if (varactor_resistance > 0.0 && !(c2 + pump_capacitance > 0.0 && cvtune > 0.0))
      fail("a varactor resistance needs the varactor and a capacitance on vtune");
    if (!(reset_delay > 0.0 && divider_delay >= 0.0)) fail("PFD or divider delay missing");
    if (divider_delay + fcnt_offset < 0.0) fail("fcnt_offset_s would put fcnt ahead of its tank edge");
    if (!(vreg_delay > 0.0)) fail("vreg_s missing");
    if (!(pump_points >= 2)) fail("pump_scale missing");
    for (int i = 0; i < CODES; i++)
      if (!(up_current[i] > 0.0 && down_current[i] > 0.0)) fail("pump currents missing");
    if (charge_code >= 0 && charge_rows[charge_code] < 2) fail("a charge table needs two rows");
  endtask

  function automatic real single(string key, int count, real value);
    if (count != 1) fail({key, " needs one value"});
    return value;
  endfunction

  // Tables

  function automatic real interpolate_band(int set_index, int b, real v);
    int n, i;
    n = band_points[set_index][b];
    if (n == 1) return band_frequency[set_index][b][0];
    i = 0;
    while (i < n - 2 && v > band_vtune[set_index][b][i + 1]) i++;
    return band_frequency[set_index][b][i] + (v - band_vtune[set_index][b][i])
           * (band_frequency[set_index][b][i + 1] - band_frequency[set_index][b][i])
           / (band_vtune[set_index][b][i + 1] - band_vtune[set_index][b][i]);
  endfunction

  function automatic real tank_frequency(real v, real t);
    real weight, f;
    if (!running) return 0.0;
    f = interpolate_band(0, int'(band_now), v);
    if (t >= swap_time) begin
      weight = (swap_ramp > 0.0) ? (t - swap_time) / swap_ramp : 1.0;
      if (weight > 1.0) weight = 1.0;
      f = (1.0 - weight) * f + weight * interpolate_band(1, int'(band_now), v);
    end
    return f > 0.0 ? f : 0.0;
  endfunction

  function automatic real pump_scale_at(bit up, real v);
    int i;
    if (v <= pump_vtune[0]) return up ? up_scale[0] : down_scale[0];
    if (v >= pump_vtune[pump_points - 1]) return up ? up_scale[pump_points - 1] : down_scale[pump_points - 1];
    i = 0;
    while (v > pump_vtune[i + 1]) i++;
    if (up)
      return up_scale[i] + (v - pump_vtune[i]) * (up_scale[i + 1] - up_scale[i]) / (pump_vtune[i + 1] - pump_vtune[i]);
    return down_scale[i] + (v - pump_vtune[i]) * (down_scale[i + 1] - down_scale[i]) / (pump_vtune[i + 1] - pump_vtune[i]);
  endfunction

  // Pump and PFD
  // A reference edge ahead of the divider means the tank is slow, so that flag sinks current from vtune
  // (frequency falls as vtune rises). Width is the divider's edge less the reference's.
  //
  // With a charge table the pump delivers, for each comparison, the net charge that it gave on transistors into
  // the filter and the varactors for that width, starting from that vtune. While one flag is up it follows the
  // table's slope at the width reached so far, and from the second edge to the reset it delivers the rest as a
  // constant current, so that the charge of every pulse is exact and the wide pulses of acquisition stay smooth.
  // Without a table it is an ideal rectangle at the held-output currents.

  function automatic real held_current(int code);
    return 0.5 * (up_current[code] + down_current[code]);
  endfunction

  function automatic real row_charge(int c, int r, real w);
    int n, i;
    n = charge_points[c][r];
    i = 0;
    while (i < n - 2 && w > charge_width[c][r][i + 1]) i++;
    return charge_value[c][r][i] + (w - charge_width[c][r][i]) * (charge_value[c][r][i + 1] - charge_value[c][r][i])
           / (charge_width[c][r][i + 1] - charge_width[c][r][i]);
  endfunction

  // The code's own table, or else the nearest measured code's (the lower one on a tie)
  function automatic int table_code(int code);
    for (int d = 0; d < CODES; d++) begin
      if (code - d >= 0 && charge_rows[code - d] > 0) return code - d;
      if (code + d < CODES && charge_rows[code + d] > 0) return code + d;
    end
    return -1;
  endfunction

  // A code without its own table gives the nearest table's charge at the width that holds the same held-output
  // charge, so the swing on vtune is the same. Beyond the end rows the end row follows the held current's drift.
  function automatic real pulse_charge_at(real w, real v);
    real scaled, q, weight;
    int c, r, last;
    c = table_code(int'(icp_now));
    scaled = w * held_current(int'(icp_now)) / held_current(c);
    last = charge_rows[c] - 1;
    if (v <= charge_vtune[c][0] || v >= charge_vtune[c][last]) begin
      r = (v <= charge_vtune[c][0]) ? 0 : last;
      q = row_charge(c, r, scaled);
      return q * pump_scale_at(q > 0.0, v) / pump_scale_at(q > 0.0, charge_vtune[c][r]);
    end
    r = 0;
    while (v > charge_vtune[c][r + 1]) r++;
    weight = (v - charge_vtune[c][r]) / (charge_vtune[c][r + 1] - charge_vtune[c][r]);
    return (1.0 - weight) * row_charge(c, r, scaled) + weight * row_charge(c, r + 1, scaled);
  endfunction

  function automatic real pump_current();
    real i, elapsed;
    i = 0.0;
    if (!pfd_now || cal_now) return 0.0;
    if (charge_tables == 0) begin
      if (div_flag) i += up_current[icp_now] * pump_scale_at(1, vtune);
      if (ref_flag) i -= down_current[icp_now] * pump_scale_at(0, vtune);
      return i;
    end
    if (ref_flag && div_flag) return reset_current;
    elapsed = now - pulse_start;
    if (div_flag) return (pulse_charge_at(-elapsed - SLOPE_STEP, pulse_vtune) - pulse_charge_at(-elapsed, pulse_vtune))
                         / SLOPE_STEP;
    if (ref_flag) return (pulse_charge_at(elapsed + SLOPE_STEP, pulse_vtune) - pulse_charge_at(elapsed, pulse_vtune))
                         / SLOPE_STEP;
    return 0.0;
  endfunction

  task automatic start_pulse();
    pulse_start = now;
    pulse_vtune = vtune;
    pulse_charge = 0.0;
  endtask

  // Filter
  // The pump drives vtune, which holds C2 and the pump's own capacitance. C1 hangs behind R and the varactors
  // behind their gate resistance. With a constant current i the total charge ramps, and the two differences
  // (vtune - vc1, vtune - vvaractor) follow a linear 2x2 system, solved here through its eigenvalues. Without a
  // varactor resistance the varactors sit on vtune and the system drops to one time constant.

  function automatic real node_capacitance();
    return (varactor_resistance > 0.0) ? c2 + pump_capacitance : c2 + cvtune + pump_capacitance;
  endfunction

  function automatic real filter_tau();
    return resistance * c1 * node_capacitance() / (c1 + node_capacitance());
  endfunction

  function automatic void filter_at(input real h, output real v, output real v1, output real vv);
    real charge, difference, settled, total, level;
    real a11, a12, a21, a22, s1, s3, d1, d3, x1, x3, trace, root, l1, l2, e1, e2;
    if (cal_now) begin
      level = cal_levels[cal_level_index()];
      v = level;
      v1 = level + (vc1 - level) * $exp(-h / (resistance * c1));
      vv = (varactor_resistance > 0.0) ? level + (vvaractor - level) * $exp(-h / (varactor_resistance * cvtune)) : level;
      return;
    end
    if (varactor_resistance <= 0.0) begin
      total = c1 + node_capacitance();
      charge = node_capacitance() * vtune + c1 * vc1 + pump * h;
      settled = pump * resistance * c1 / total;
      difference = settled + (vtune - vc1 - settled) * $exp(-h / filter_tau());
      v = (charge + c1 * difference) / total;
      v1 = v - difference;
      vv = v;
      return;
    end

    // differences x1 = vtune - vc1 and x3 = vtune - vvaractor, x' = A x + constant
    a11 = -1.0 / (resistance * node_capacitance()) - 1.0 / (resistance * c1);
    a12 = -1.0 / (varactor_resistance * node_capacitance());
    a21 = -1.0 / (resistance * node_capacitance());
    a22 = -1.0 / (varactor_resistance * node_capacitance()) - 1.0 / (varactor_resistance * cvtune);

    // steady differences, where the constant current splits by capacitance
    total = node_capacitance() + c1 + cvtune;
    s1 = pump * resistance * c1 / total;
    s3 = pump * varactor_resistance * cvtune / total;
    d1 = vtune - vc1 - s1;
    d3 = vtune - vvaractor - s3;

    // exp(A h) = (e1 (A - l2 I) - e2 (A - l1 I)) / (l1 - l2), both eigenvalues real and negative
    trace = a11 + a22;
    root = $sqrt((a11 - a22) * (a11 - a22) + 4.0 * a12 * a21);
    l1 = 0.5 * (trace + root);
    l2 = 0.5 * (trace - root);
    e1 = $exp(l1 * h);
    e2 = $exp(l2 * h);
    x1 = s1 + ((e1 * (a11 - l2) - e2 * (a11 - l1)) * d1 + (e1 - e2) * a12 * d3) / (l1 - l2);
    x3 = s3 + ((e1 - e2) * a21 * d1 + (e1 * (a22 - l2) - e2 * (a22 - l1)) * d3) / (l1 - l2);

    charge = node_capacitance() * vtune + c1 * vc1 + cvtune * vvaractor + pump * h;
    v = (charge + c1 * x1 + cvtune * x3) / total;
    v1 = v - x1;
    vv = v - x3;
  endfunction

  function automatic int cal_level_index();
    return (level_now > 2'd2) ? 2 : int'(level_now);
  endfunction

  function automatic real frequency_after(real h);
    real v, v1, vv;
    filter_at(h, v, v1, vv);
    return tank_frequency(vv, now + h);
  endfunction

  // Tank phase in cycles gained over h, by Simpson's rule on the filter's exact trajectory
  function automatic real phase_gained(real h);
    localparam int PANELS = 8;
    real sum, step;
    if (h <= 0.0) return 0.0;
    step = h / PANELS;
    sum = frequency_after(0.0) + frequency_after(h);
    for (int k = 1; k < PANELS; k++) sum += ((k % 2 == 1) ? 4.0 : 2.0) * frequency_after(k * step);
    return sum * step / 3.0;
  endfunction

  // Time from now at which the tank reaches the given phase, or NEVER
  function automatic real time_to_phase(real target, real horizon);
    real h, gained, f;
    if (!running || tank_frequency(vvaractor, now) <= 0.0) return NEVER;
    if (phase + phase_gained(horizon) < target) return NEVER;
    h = (target - phase) / tank_frequency(vvaractor, now);
    if (h > horizon) h = horizon;
    for (int k = 0; k < 20; k++) begin
      gained = phase_gained(h);
      f = frequency_after(h);
      if (f <= 0.0) break;
      h += (target - phase - gained) / f;
      if (h < 0.0) h = 0.0;
      if ((target - phase - gained) < 1e-9 && (target - phase - gained) > -1e-9) break;
    end
    return h;
  endfunction

  task automatic advance(real h);
    real v, v1, vv;
    if (h <= 0.0) return;
    phase += phase_gained(h);
    filter_at(h, v, v1, vv);
    pulse_charge += pump * h;
    // vtune goes no further than where the pump stops
    if (clamp_given && v < stop_low) v = stop_low;
    if (clamp_given && v > stop_high) v = stop_high;
    vtune = v;
    vc1 = v1;
    vvaractor = vv;
    now += h;
  endtask

  // Divider

  function automatic real next_boundary();
    return divider_origin + TANK_CYCLES_PER_HALF * (halves + 1);
  endfunction

  task automatic release_divider();
    divider_held = 0;
    divider_origin = $ceil(phase);
    halves = 0;
  endtask

  // Places the divider so that its next fdiv edge lands phase_error after the next reference edge.
  task automatic preset_divider_phase();
    real edge_time, edge_phase;
    int target_half;
    edge_time = next_ref_rise + phase_error_start - divider_delay;
    if (edge_time <= now) edge_time += 1.0 / fref;
    edge_phase = phase + phase_gained(edge_time - now);
    target_half = ((halves / HALVES_PER_FDIV) + 1) * HALVES_PER_FDIV;
    divider_origin = edge_phase - TANK_CYCLES_PER_HALF * target_half;
    while (next_boundary() <= phase) halves++;
    if (halves >= target_half) fail("divider preset passed its own edge");
  endtask

  // Records

  function automatic void record_event(string name, real value);
    $fdisplay(results, "event %s %.12e %.9e", name, now, value);
  endfunction

  function automatic void record_assertion(string name, real value);
    $display("%m: %s at %.6f us (%g)", name, now * 1e6, value);
    assertion_count++;
    $fdisplay(results, "assert %s %.12e %.9e", name, now, value);
  endfunction

  function automatic void record_register(string name, int value);
    $fdisplay(results, "register %s %0d", name, value);
  endfunction

  function automatic void finish_records();
    $fdisplay(results, "done %.12e %0d", now, assertion_count);
    $fclose(results);
  endfunction

  // Event handlers

  task automatic reference_rise();
    ref_clk <= 1'b1;
    $fdisplay(results, "cycle %.12e %.9e %.9e %.9e", now, vtune, vc1,
              (now > last_cycle_time) ? (phase - last_cycle_phase) / (now - last_cycle_time) : 0.0);
    last_cycle_time = now;
    last_cycle_phase = phase;
    if (pfd_now && !ref_flag) begin
      ref_flag = 1;
      ref_flag_time = now;
      if (div_flag) compare_edges(); else start_pulse();
    end
    next_ref_rise = now + 1.0 / fref;
    next_ref_fall = now + ref_duty / fref;
    next_sample = now + LOGIC_DELAY;
  endtask

  task automatic reference_fall();
    ref_clk <= 1'b0;
    next_ref_fall = NEVER;
    next_sample = now + LOGIC_DELAY;
  endtask

  task automatic divider_rise();
    if (pfd_now && !div_flag) begin
      div_flag = 1;
      div_flag_time = now;
      if (ref_flag) compare_edges(); else start_pulse();
    end
  endtask

  task automatic compare_edges();
    last_phase_error = div_flag_time - ref_flag_time;
    $fdisplay(results, "phase %.12e %.9e", ref_flag_time, last_phase_error);
    next_reset = now + reset_delay;
    if (charge_tables > 0)
      reset_current = (pulse_charge_at(last_phase_error, pulse_vtune) - pulse_charge) / reset_delay;
  endtask

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic bit loop_closed();
    return pfd_now === 1'b1 && cal_now !== 1'b1;
  endfunction

  function automatic bit loop_closed_now(logic pfd, logic cal);
    return pfd === 1'b1 && cal !== 1'b1;
  endfunction

  task automatic pfd_reset();
    ref_flag = 0;
    div_flag = 0;
    next_reset = NEVER;
  endtask

  // fcnt may be skewed against fdiv by fcnt_offset, which sets where its edges sit against REF in lock.
  task automatic tank_boundary();
    halves++;
    if (fcnt_pending == QUEUE || fdiv_pending == QUEUE) fail("divider output queue overflow");
    fcnt_time[fcnt_pending] = now + divider_delay + fcnt_offset;
    fcnt_level[fcnt_pending] = halves[0];
    fcnt_pending++;
    if (halves % HALVES_PER_FDIV == 0 || halves % HALVES_PER_FDIV == 2) begin
      fdiv_time[fdiv_pending] = now + divider_delay;
      fdiv_level[fdiv_pending] = halves % HALVES_PER_FDIV == 0;
      fdiv_pending++;
    end
  endtask

  task automatic fcnt_output();
    fcnt <= fcnt_level[0];
    for (int k = 1; k < fcnt_pending; k++) begin
      fcnt_time[k - 1] = fcnt_time[k];
      fcnt_level[k - 1] = fcnt_level[k];
    end
    fcnt_pending--;
  endtask

  task automatic fdiv_output();
    bit level;
    level = fdiv_level[0];
    for (int k = 1; k < fdiv_pending; k++) begin
      fdiv_time[k - 1] = fdiv_time[k];
      fdiv_level[k - 1] = fdiv_level[k];
    end
    fdiv_pending--;
    fdiv <= level;
    if (level) divider_rise();
  endtask

  task automatic sample_logic();
    bit pfd_rose, rst_rose;
    next_sample = NEVER;

    if (rst_n !== rst_now) begin
      rst_rose = (rst_n === 1'b1);
      rst_now = rst_n;
      if (rst_rose) record_event("reset_release", 1);
    end

    if (bias_en === 1'b1 && !bias_seen) begin
      bias_seen = 1;
      bias_time = now;
      record_event("bias_en", 1);
    end
    if (ldo_en === 1'b1 && !ldo_seen) begin
      ldo_seen = 1;
      ldo_time = now;
      record_event("ldo_en", 1);
    end
    if (bias_en !== 1'b1 || ldo_en !== 1'b1) begin
      bias_seen = (bias_en === 1'b1) && bias_seen;
      ldo_seen = (ldo_en === 1'b1) && ldo_seen;
      if (running) record_event("vreg_down", 0);
      running = 0;
    end
    vreg_time = bias_time + vreg_delay;
    if (ldo_delay > 0.0 && ldo_time + ldo_delay > vreg_time) vreg_time = ldo_time + ldo_delay;

    band_held: assert (!(loop_closed() && band !== band_now))
      else record_assertion("band_change_while_closed", band);
    if (band !== band_now) record_event("band", band);
    if (icp !== icp_now) record_event("icp", icp);
    if (cal_en !== cal_now) record_event("cal_en", cal_en);
    if (cal_level !== level_now) record_event("cal_level", cal_level);
    pfd_rose = (pfd_en === 1'b1) && (pfd_now !== 1'b1);
    if (pfd_en !== pfd_now) record_event("pfd_en", pfd_en);
    if (lock !== lock_now) record_event("lock", lock);
    lock_in_phase: assert (!(lock === 1'b1 && lock_now !== 1'b1) || magnitude(last_phase_error) <= LOCK_PHASE_LIMIT)
      else record_assertion("lock_with_phase_error", last_phase_error);

    // a closed loop must run on its own code's charge table where the pump has tables
    if (loop_closed_now(pfd_en, cal_en) && charge_tables > 0 && !$isunknown(icp) && charge_rows[icp] == 0) begin
      if (!table_missing_seen) record_assertion("charge_table_missing", icp);
      table_missing_seen = 1;
    end

    if ($isunknown({band, icp, cal_en, cal_level, pfd_en, div_rst, bias_en, ldo_en}) && rst_n === 1'b1) begin
      if (!unknown_seen) record_assertion("unknown_control", 0);
      unknown_seen = 1;
    end

    band_now = band;
    icp_now = icp;
    cal_now = cal_en;
    level_now = cal_level;
    pfd_now = pfd_en;
    lock_now = lock;

    if ((div_rst === 1'b1) != divider_held) record_event("div_rst", div_rst === 1'b1);
    if (div_rst === 1'b1 && !divider_held) begin
      divider_held = 1;
      fcnt_pending = 0;
      fdiv_pending = 0;
      fcnt <= 1'b0;
      fdiv <= 1'b0;
    end else if (div_rst !== 1'b1 && divider_held) begin
      release_divider();
    end

    if (pfd_now !== 1'b1 || cal_now === 1'b1) begin
      ref_flag = 0;
      div_flag = 0;
      next_reset = NEVER;
    end
    if (pfd_rose && phase_preset != 0 && mode_manual != 0) begin
      if (!running) fail("loop closed before vreg is valid");
      preset_divider_phase();
    end
  endtask

  // Event loop

  initial begin
    string parameter_path, results_path;
    real t_other, h, t_next;
    int kind;

    ref_clk = 0;
    fcnt = 0;
    fdiv = 0;
    if (!$value$plusargs("parameters=%s", parameter_path)) fail("no +parameters= given");
    if (!$value$plusargs("results=%s", results_path)) fail("no +results= given");
    read_parameters(parameter_path);
    results = $fopen(results_path, "w");
    if (results == 0) fail({"cannot write ", results_path});

    now = 0.0;
    vtune = vtune_start;
    vc1 = vtune_start;
    vvaractor = vtune_start;
    phase = 0.0;
    pump = 0.0;
    running = 0;
    bias_seen = 0;
    ldo_seen = 0;
    bias_time = NEVER;
    ldo_time = NEVER;
    vreg_time = NEVER;
    divider_held = 1;
    halves = 0;
    fcnt_pending = 0;
    fdiv_pending = 0;
    ref_flag = 0;
    div_flag = 0;
    pulse_start = 0.0;
    pulse_vtune = vtune_start;
    pulse_charge = 0.0;
    reset_current = 0.0;
    band_now = 0;
    icp_now = 0;
    cal_now = 0;
    level_now = 0;
    pfd_now = 0;
    lock_now = 0;
    rst_now = 0;
    last_cycle_time = 0.0;
    last_cycle_phase = 0.0;
    last_phase_error = 0.0;
    assertion_count = 0;
    vtune_outside = 0;
    unknown_seen = 0;
    table_missing_seen = 0;
    next_ref_rise = 1.0 / fref;
    next_ref_fall = NEVER;
    next_sample = NEVER;
    next_reset = NEVER;
    loaded = 1;

    forever begin
      // earliest event other than a tank boundary
      t_other = next_ref_rise;
      kind = 0;
      if (next_ref_fall < t_other) begin t_other = next_ref_fall; kind = 1; end
      if (next_sample < t_other) begin t_other = next_sample; kind = 2; end
      if (next_reset < t_other) begin t_other = next_reset; kind = 3; end
      if (fcnt_pending > 0 && fcnt_time[0] < t_other) begin t_other = fcnt_time[0]; kind = 4; end
      if (fdiv_pending > 0 && fdiv_time[0] < t_other) begin t_other = fdiv_time[0]; kind = 7; end
      if (!running && bias_seen && ldo_seen && vreg_time > now && vreg_time < t_other) begin
        t_other = vreg_time;
        kind = 5;
      end

      pump = pump_current();
      t_next = t_other;
      if (!divider_held && running) begin
        h = time_to_phase(next_boundary(), t_other - now);
        if (h < NEVER && now + h < t_other) begin
          t_next = now + h;
          kind = 6;
        end
      end

      advance(t_next - now);
      #((t_next * 1.0e12) - $realtime);

      case (kind)
        0: reference_rise();
        1: reference_fall();
        2: sample_logic();
        3: pfd_reset();
        4: fcnt_output();
        7: fdiv_output();
        5: begin
          running = 1;
          record_event("vreg_valid", vreg_time);
        end
        6: tank_boundary();
        default: ;
      endcase

      if (!running && bias_seen && ldo_seen && now >= vreg_time) begin
        running = 1;
        record_event("vreg_valid", vreg_time);
      end
      if (kind == 0) begin
        vtune_in_range: assert (!loop_closed() || (vtune >= VTUNE_LOW && vtune <= VTUNE_HIGH))
          else if (!vtune_outside) record_assertion("vtune_out_of_range", vtune);
        vtune_outside = loop_closed() && (vtune < VTUNE_LOW || vtune > VTUNE_HIGH);
      end
    end
  end

endmodule
