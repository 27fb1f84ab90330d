`timescale 1fs / 1fs

// Real-number model of botspark. Each rising TRIG turns the switch current on after the
// trigger latency, and td(V1) later an OFF step takes it down to the plateau; the falling
// TRIG releases it. V1 comes from the code through the DAC table, td from V1 through the
// td-versus-V1 curve, and the edges are the shapes measured on transistors at the same
// corner. The switch current drives the near-field loop, and the voltage across the loop's
// inductance goes through the fixture's far-field band-pass. Both are solved by a
// fourth-order Runge-Kutta step in ps.
module botspark_model #(
  parameter real STEP_PS = 0.1,
  parameter bit  FIELDS = 1'b1    // 0: switch current only, for test environments that measure td
) (
  input  logic       TRIG,
  input  logic       OFF_EN,
  input  logic       RANGE,
  input  logic [4:0] TD,
  output real        i_switch,
  output real        i_antenna,
  output real        v_far
);

  localparam real PI = 3.14159265358979;
  localparam int EDGE_POINTS = 2048;
  localparam real QUIET_PS = 200.0;

  // fixture: near-field loop and far-field band-pass
  localparam real L_LOOP_PH = 77.3;
  localparam real W_LOOP = 2.0 * PI * 0.1030;     // rad/ps
  localparam real Q_LOOP = 5.0;
  localparam real W_BAND = 2.0 * PI * 0.0866;     // rad/ps, centre of 30 to 250 GHz
  localparam real B_BAND = 2.0 * PI * 0.2200;     // rad/ps, bandwidth
  // D(s) = (s^2 + w^2)^2 + sqrt(2) B s (s^2 + w^2) + (B s)^2
  localparam real A3 = 1.41421356237310 * B_BAND;
  localparam real A2 = 2.0 * W_BAND * W_BAND + B_BAND * B_BAND;
  localparam real A1 = 1.41421356237310 * B_BAND * W_BAND * W_BAND;
  localparam real A0 = W_BAND * W_BAND * W_BAND * W_BAND;

  // parameters of the corner
  real v1_table [0:1][0:31];
  real td_v1 [0:15];
  real td_ps [0:15];
  int  curve_points;
  real latency_ps, release_latency_ps, lead_ps, step_table_ps;
  real i_base, i_on, i_plateau;
  real on_shape [0:EDGE_POINTS-1];
  real off_shape [0:EDGE_POINTS-1];
  real release_shape [0:EDGE_POINTS-1];
  int  on_points, off_points, release_points;

  // pulse in flight
  real t_on_ps = -1.0e9;
  real t_release_ps = -1.0e9;
  real td_pulse_ps = 0.0;
  logic off_pulse = 1'b0;
  logic fired = 1'b0;
  real busy_until_ps = -1.0e9;

  // loop current, its slope, and the band-pass states
  real state [0:5];
  bit ready = 1'b0;

  // parameter file
  initial begin : read_parameters
    string path, line, key;
    int fd, index, column, v1_count, scalars;
    real value, low, high;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params= file");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    curve_points = 0;
    on_points = 0;
    off_points = 0;
    release_points = 0;
    v1_count = 0;
    scalars = 0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s", key) != 1) continue;
      if (key == "v1") begin
        if ($sscanf(line, "%s %d %d %f", key, index, column, value) != 4 || index < 0 || index > 1
            || column < 0 || column > 31) $fatal(1, "bad V1 line: %s", line);
        v1_table[index][column] = value;
        v1_count++;
      end else if (key == "curve") begin
        if ($sscanf(line, "%s %d %f %f", key, index, low, high) != 4 || index != curve_points || index > 15)
          $fatal(1, "bad curve line: %s", line);
        td_v1[index] = low;
        td_ps[index] = high;
        curve_points++;
      end else if (key == "on" || key == "off" || key == "release") begin
        if ($sscanf(line, "%s %d %f", key, index, value) != 3 || index < 0 || index >= EDGE_POINTS)
          $fatal(1, "bad edge line: %s", line);
        if (key == "on") begin on_shape[index] = value; on_points = index + 1; end
        else if (key == "off") begin off_shape[index] = value; off_points = index + 1; end
        else begin release_shape[index] = value; release_points = index + 1; end
      end else begin
        if ($sscanf(line, "%s %f", key, value) != 2) $fatal(1, "bad parameter line: %s", line);
        scalars++;
        if (key == "latency_ps") latency_ps = value;
        else if (key == "release_latency_ps") release_latency_ps = value;
        else if (key == "lead_ps") lead_ps = value;
        else if (key == "step_ps") step_table_ps = value;
        else if (key == "i_base") i_base = value;
        else if (key == "i_on") i_on = value;
        else if (key == "i_plateau") i_plateau = value;
        else $fatal(1, "unknown parameter line: %s", line);
      end
    end
    $fclose(fd);
    if (v1_count != 64 || scalars != 7 || curve_points < 2 || on_points < 2 || off_points < 2
        || release_points < 2 || step_table_ps <= 0.0)
      $fatal(1, "incomplete parameter file %s", path);
    for (int k = 1; k < curve_points; k++)
      if (td_v1[k] <= td_v1[k-1]) $fatal(1, "curve points of %s out of order", path);

    // at rest the base current already flows in the loop
    for (int k = 0; k < 6; k++) state[k] = 0.0;
    state[0] = i_base;
    i_switch = i_base;
    i_antenna = i_base;
    v_far = 0.0;
    ready = 1'b1;
  end

  // td from V1, straight between the measured points and held beyond them
  function real td_of_v1(input real v1);
    if (v1 <= td_v1[0]) return td_ps[0];
    for (int k = 1; k < curve_points; k++)
      if (v1 <= td_v1[k])
        return td_ps[k-1] + (td_ps[k] - td_ps[k-1]) * (v1 - td_v1[k-1]) / (td_v1[k] - td_v1[k-1]);
    return td_ps[curve_points-1];
  endfunction

  // an edge shape at time tau from its 50% point; tables start lead_ps early
  localparam int ON_EDGE = 0, OFF_EDGE = 1, RELEASE_EDGE = 2;

  function real shape(input int which, input real tau, input real idle);
    real position, low, high;
    int k, points;
    points = (which == ON_EDGE) ? on_points : (which == OFF_EDGE) ? off_points : release_points;
    position = (tau + lead_ps) / step_table_ps;
    if (position <= 0.0) return idle;
    k = $rtoi(position);
    if (k >= points - 1) k = points - 2;
    case (which)
      ON_EDGE:  begin low = on_shape[k];      high = on_shape[k+1];      end
      OFF_EDGE: begin low = off_shape[k];     high = off_shape[k+1];     end
      default:  begin low = release_shape[k]; high = release_shape[k+1]; end
    endcase
    if (position >= points - 1) return high;
    return low + (high - low) * (position - k);
  endfunction

  // Shape lookups are costly in a simulator, so each edge is looked up only while its
  // table runs and taken as its first or last value outside it
  function real edge_value(input int which, input real tau, input real idle);
    real span;
    int points;
    points = (which == ON_EDGE) ? on_points : (which == OFF_EDGE) ? off_points : release_points;
    span = (points - 1) * step_table_ps - lead_ps;
    if (tau <= -lead_ps) return idle;
    if (tau >= span) return (which == ON_EDGE) ? on_shape[points-1]
                          : (which == OFF_EDGE) ? off_shape[points-1] : release_shape[points-1];
    return shape(which, tau, idle);
  endfunction

  function real switch_current(input real t_ps);
    real tau, current, held;
    if (!fired) return i_base;
    tau = t_ps - t_on_ps;
    current = i_on * edge_value(ON_EDGE, tau, 0.0);
    if (off_pulse) current -= (i_on - i_plateau) * edge_value(OFF_EDGE, tau - td_pulse_ps, 0.0);
    held = (t_release_ps > t_on_ps) ? edge_value(RELEASE_EDGE, t_ps - t_release_ps, 1.0) : 1.0;
    return i_base + current * held;
  endfunction

  // loop: L C i'' + R C i' + i = i_switch; band-pass: D(s) z = v_L, v_far = B^2 z''
  real x0, x1, x2, x3, x4, x5;   // probe: loop current and its slope, z and its first three slopes
  real d0, d1, d2, d3, d4, d5;   // their time derivatives

  task slope(input real drive);
    d0 = x1;
    d1 = W_LOOP * W_LOOP * (drive - x0) - (W_LOOP / Q_LOOP) * x1;
    d2 = x3;
    d3 = x4;
    d4 = x5;
    d5 = L_LOOP_PH * x1 - A3 * x5 - A2 * x4 - A1 * x3 - A0 * x2;
  endtask

  // trigger edges, scheduled for when their edge tables begin
  always @(posedge TRIG) begin : rising
    real t_edge, td_next;
    t_edge = $realtime / 1000.0 + latency_ps;
    busy_until_ps = t_edge + QUIET_PS;
    td_next = td_of_v1(v1_table[RANGE][TD]);
    off_pulse <= #((latency_ps - lead_ps) * 1000.0) OFF_EN;
    td_pulse_ps <= #((latency_ps - lead_ps) * 1000.0) td_next;
    t_on_ps <= #((latency_ps - lead_ps) * 1000.0) t_edge;
    fired <= #((latency_ps - lead_ps) * 1000.0) 1'b1;
  end

  always @(negedge TRIG) begin : falling
    real t_edge;
    t_edge = $realtime / 1000.0 + release_latency_ps;
    busy_until_ps = t_edge + QUIET_PS;
    t_release_ps <= #((release_latency_ps - lead_ps) * 1000.0) t_edge;
  end

  // time step
  initial begin : run
    real t, drive_start, drive_middle, drive_end, t_next, drive_next;
    real s0, s1, s2, s3, s4, s5, r0, r1, r2, r3, r4, r5;
    wait (ready);
    t_next = -1.0;
    forever begin
      // between pulses the loop and the band-pass rest, so we wait for the next edge
      if ($realtime / 1000.0 > busy_until_ps) @(TRIG);

      t = $realtime / 1000.0;
      // a step's end is the next step's start
      drive_start = (t == t_next) ? drive_next : switch_current(t);
      drive_end = switch_current(t + STEP_PS);
      t_next = t + STEP_PS;
      drive_next = drive_end;
      drive_middle = 0.5 * (drive_start + drive_end);
      i_switch = drive_start;
      i_antenna = state[0];
      v_far = B_BAND * B_BAND * state[4];
      if (!FIELDS) begin
        #(STEP_PS * 1000.0);
        continue;
      end

      // classic Runge-Kutta, r sums the weighted slopes
      s0 = state[0]; s1 = state[1]; s2 = state[2]; s3 = state[3]; s4 = state[4]; s5 = state[5];
      x0 = s0; x1 = s1; x2 = s2; x3 = s3; x4 = s4; x5 = s5;
      slope(drive_start);
      r0 = d0; r1 = d1; r2 = d2; r3 = d3; r4 = d4; r5 = d5;
      x0 = s0 + 0.5 * STEP_PS * d0; x1 = s1 + 0.5 * STEP_PS * d1; x2 = s2 + 0.5 * STEP_PS * d2;
      x3 = s3 + 0.5 * STEP_PS * d3; x4 = s4 + 0.5 * STEP_PS * d4; x5 = s5 + 0.5 * STEP_PS * d5;
      slope(drive_middle);
      r0 += 2.0 * d0; r1 += 2.0 * d1; r2 += 2.0 * d2; r3 += 2.0 * d3; r4 += 2.0 * d4; r5 += 2.0 * d5;
      x0 = s0 + 0.5 * STEP_PS * d0; x1 = s1 + 0.5 * STEP_PS * d1; x2 = s2 + 0.5 * STEP_PS * d2;
      x3 = s3 + 0.5 * STEP_PS * d3; x4 = s4 + 0.5 * STEP_PS * d4; x5 = s5 + 0.5 * STEP_PS * d5;
      slope(drive_middle);
      r0 += 2.0 * d0; r1 += 2.0 * d1; r2 += 2.0 * d2; r3 += 2.0 * d3; r4 += 2.0 * d4; r5 += 2.0 * d5;
      x0 = s0 + STEP_PS * d0; x1 = s1 + STEP_PS * d1; x2 = s2 + STEP_PS * d2;
      x3 = s3 + STEP_PS * d3; x4 = s4 + STEP_PS * d4; x5 = s5 + STEP_PS * d5;
      slope(drive_end);
      state[0] = s0 + STEP_PS / 6.0 * (r0 + d0);
      state[1] = s1 + STEP_PS / 6.0 * (r1 + d1);
      state[2] = s2 + STEP_PS / 6.0 * (r2 + d2);
      state[3] = s3 + STEP_PS / 6.0 * (r3 + d3);
      state[4] = s4 + STEP_PS / 6.0 * (r4 + d4);
      state[5] = s5 + STEP_PS / 6.0 * (r5 + d5);

      #(STEP_PS * 1000.0);
    end
  end

endmodule
