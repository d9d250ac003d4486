// Real-number model of the denbtl channel, from the input pins to the bench load.
`timescale 1ns / 1ps
module denbtl_model #(
  parameter real STEP_NS = 2.0         // integration step of the bench load
) (
  input  logic       clk,
  input  real        inp,
  input  real        inn,
  input  logic [6:0] trim_a,
  input  logic [6:0] trim_b,
  input  logic       hyst_en,
  input  logic       tri_hold,
  input  logic       in_short,
  input  logic       bridge_en,
  input  logic       load_short,       // outp_load to ground through 50 mohm
  output logic       cmp_a,
  output logic       cmp_b,
  output logic       ocp_a,
  output logic       ocp_b,
  output real        outp_pre,
  output real        outn_pre,
  output real        triangle,
  output real        outp_load,
  output real        outn_load,
  output real        coil_p,
  output real        coil_n
);

  // BENCH LOAD
  localparam real L_COIL  = 22e-6;
  localparam real R_COIL  = 0.1;
  localparam real R_PAR   = 1e3;
  localparam real C_LOAD  = 1e-6;
  localparam real R_LOAD  = 8.0;
  localparam real R_SHORT = 0.05;

  // PARAMETERS FROM THE BLOCK RUNS
  // Each is set by load_params or set_param, and check_params stops the run
  // while any is missing.
  typedef enum int {
    VDD5, VCM, PREAMP_GAIN, PREAMP_OFFSET_V, PREAMP_SHORT_OFFSET_V, TRI_VPP_V, TRI_MID_V,
    CMP_A_THRESHOLD_V, CMP_B_THRESHOLD_V, CMP_A_STEP_V, CMP_B_STEP_V, CMP_A_HYST_V,
    CMP_B_HYST_V, DEAD_HS_S, DEAD_LS_S, RON_HS_OHM, RON_LS_OHM, DIODE_V
  } parameter_t;
  localparam int COUNT = DIODE_V + 1;
  string names [COUNT] = '{
    "vdd5", "vcm", "preamp_gain", "preamp_offset_v", "preamp_short_offset_v",
    "tri_vpp_v", "tri_mid_v",
    "cmp_a_threshold_v", "cmp_b_threshold_v", "cmp_a_step_v", "cmp_b_step_v",
    "cmp_a_hyst_v", "cmp_b_hyst_v",
    "dead_hs_s", "dead_ls_s", "ron_hs_ohm", "ron_ls_ohm", "diode_v"
  };
  real value [COUNT];
  bit  given [COUNT];
  real ocp_trip_a = 1.3;               // design trip level, not a block run

  function automatic int index_of(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  task automatic set_param(input string name, input real number);
    int i;
    i = index_of(name);
    if (name == "ocp_trip_a") ocp_trip_a = number;
    else if (i < 0) $fatal(1, "denbtl_model: unknown parameter %s", name);
    else begin
      value[i] = number;
      given[i] = 1'b1;
    end
  endtask

  // One "name value" a line; lines starting with # are comments
  task automatic load_params(input string file);
    int    handle;
    string line, name;
    real   number;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "denbtl_model: cannot open %s", file);
    while ($fgets(line, handle) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, number) != 2)
        $fatal(1, "denbtl_model: unreadable line in %s: %s", file, line);
      set_param(name, number);
    end
    $fclose(handle);
  endtask

  task automatic check_params;
    for (int i = 0; i < COUNT; i++)
      if (!given[i]) $fatal(1, "denbtl_model: parameter %s not given", names[i]);
  endtask

  // PREAMPLIFIER
  // While in_short is high the pins are open and the outputs carry only the
  // offset that the trim sees.
  function automatic real preamp_out(input int side);
    real diff;
    diff = in_short ? value[PREAMP_SHORT_OFFSET_V]
                    : value[PREAMP_GAIN] * (inp - inn) + value[PREAMP_OFFSET_V];
    return value[VCM] + (side == 0 ? 0.5 : -0.5) * diff;
  endfunction

  // TRIANGLE
  // Each clock edge is a vertex at tri_mid +- tri_vpp/2, and tri runs down
  // while clk is high. Release from hold gives a half-strength first ramp from
  // the mid level, so the first vertex is reached at the next clock edge. The
  // slope follows the clock's last half period.
  real vertex_time;
  real vertex_level;
  real slope;                          // V/s, signed
  real last_edge;
  real half_period;
  bit  released;

  function automatic real triangle_at(input real time_s);
    if (!released) return value[TRI_MID_V];
    return vertex_level + slope * (time_s - vertex_time);
  endfunction

  always @(posedge clk or negedge clk or posedge tri_hold or negedge tri_hold) begin
    real now_s;
    now_s = $realtime * 1e-9;
    if ($realtime > 0 && (clk === 1'b0 || clk === 1'b1) && now_s > last_edge) begin
      if (last_edge >= 0.0) half_period = now_s - last_edge;
      last_edge = now_s;
    end
    if (tri_hold !== 1'b0) begin
      released = 1'b0;
    end else if (half_period > 0.0) begin
      vertex_time = now_s;
      if (!released) begin
        released     = 1'b1;
        vertex_level = value[TRI_MID_V];
        slope        = (clk ? -0.5 : 0.5) * value[TRI_VPP_V] / half_period;
      end else begin
        vertex_level = value[TRI_MID_V] + (clk ? 0.5 : -0.5) * value[TRI_VPP_V];
        slope        = (clk ? -1.0 : 1.0) * value[TRI_VPP_V] / half_period;
      end
    end
  end

  // COMPARATORS, DEAD TIME AND BRIDGE
  // A side's switch state changes at the comparator edge (the conducting
  // switch turns off) and one dead time later (the other turns on). Both are
  // timed within the step by linear interpolation, and the switch node is
  // averaged over the step, so the duty does not snap to the step grid.
  typedef enum logic [1:0] {OFF, HIGH, LOW} drive_t;

  real    time_s;
  real    step_s;
  real    i_coil [2];
  real    v_load [2];
  real    x_last [2];                   // comparator input less its threshold
  bit     decision [2];
  drive_t drive [2];
  real    turn_on_time [2];             // < 0 when nothing is pending
  drive_t turn_on_drive [2];
  bit     over_current [2];

  function automatic real threshold(input int side, input bit state);
    real base, step, hyst;
    int  code;
    base = side == 0 ? value[CMP_A_THRESHOLD_V] : value[CMP_B_THRESHOLD_V];
    step = side == 0 ? value[CMP_A_STEP_V] : value[CMP_B_STEP_V];
    hyst = hyst_en ? (side == 0 ? value[CMP_A_HYST_V] : value[CMP_B_HYST_V]) : 0.0;
    code = side == 0 ? int'(trim_a) : int'(trim_b);
    return base - step * (code - 64) + (state ? -0.5 : 0.5) * hyst;
  endfunction

  function automatic real comparator_input(input int side, input real at_s);
    return preamp_out(side) - triangle_at(at_s) - threshold(side, decision[side]);
  endfunction

  // Switch node for a drive state, from the coil current and load voltage at
  // the start of the step
  function automatic real node_voltage(input real vc, input real il, input drive_t state);
    real ron;
    case (state)
      HIGH: begin
        ron = value[RON_HS_OHM];
        return (value[VDD5] - ron * il + ron * vc / R_PAR) / (1.0 + ron / R_PAR);
      end
      LOW: begin
        ron = value[RON_LS_OHM];
        return (-ron * il + ron * vc / R_PAR) / (1.0 + ron / R_PAR);
      end
      default:
        if (il > 0.0)      return -value[DIODE_V];
        else if (il < 0.0) return value[VDD5] + value[DIODE_V];
        else               return vc;
    endcase
  endfunction

  // Mean switch node over one step, with the side's edges placed in it
  function automatic real side_step(input int side, input real start_s, input real end_s);
    real    x_now, edge_s, cursor, sum, dead;
    drive_t next;
    sum    = 0.0;
    cursor = start_s;

    if (!bridge_en) begin
      drive[side]        = OFF;
      turn_on_time[side] = -1.0;
    end else if (drive[side] == OFF && turn_on_time[side] < 0.0) begin
      turn_on_drive[side] = decision[side] ? HIGH : LOW;
      turn_on_time[side]  = start_s + (decision[side] ? value[DEAD_HS_S] : value[DEAD_LS_S]);
    end

    x_now = comparator_input(side, end_s);
    if ((x_now > 0.0) != decision[side]) begin
      edge_s = x_last[side] == x_now ? end_s
             : start_s + (end_s - start_s) * x_last[side] / (x_last[side] - x_now);
      if (edge_s < start_s || edge_s > end_s) edge_s = end_s;
      decision[side] = x_now > 0.0;
      x_now = comparator_input(side, end_s);
      if (bridge_en) begin
        sum    += node_voltage(v_load[side], i_coil[side], drive[side]) * (edge_s - start_s);
        cursor  = edge_s;
        next    = decision[side] ? HIGH : LOW;
        dead    = decision[side] ? value[DEAD_HS_S] : value[DEAD_LS_S];
        drive[side]         = OFF;
        turn_on_drive[side] = next;
        turn_on_time[side]  = edge_s + dead;
      end
    end
    x_last[side] = x_now;

    if (bridge_en && turn_on_time[side] >= 0.0 && turn_on_time[side] <= end_s) begin
      sum    += node_voltage(v_load[side], i_coil[side], drive[side]) * (turn_on_time[side] - cursor);
      cursor  = turn_on_time[side];
      drive[side]        = turn_on_drive[side];
      turn_on_time[side] = -1.0;
    end
    sum += node_voltage(v_load[side], i_coil[side], drive[side]) * (end_s - cursor);
    return sum / (end_s - start_s);
  endfunction

  // BENCH LOAD
  // Coil currents first, then the capacitors from the new currents
  // (semi-implicit Euler, which keeps the LC ring from growing).
  task automatic load_step(input real v_node_p, input real v_node_n);
    real old_current, to_load [2], v_node [2];
    v_node[0] = v_node_p;
    v_node[1] = v_node_n;
    for (int side = 0; side < 2; side++) begin
      old_current = i_coil[side];
      i_coil[side] += step_s * (v_node[side] - v_load[side] - R_COIL * i_coil[side]) / L_COIL;
      // a body diode stops conducting where the current reaches zero
      if (drive[side] == OFF && old_current != 0.0 && (old_current > 0.0) != (i_coil[side] > 0.0))
        i_coil[side] = 0.0;
      to_load[side] = i_coil[side] + (v_node[side] - v_load[side]) / R_PAR;
      over_current[side] = drive[side] == HIGH && to_load[side] > ocp_trip_a;
    end
    v_load[0] += step_s * (to_load[0] - (v_load[0] - v_load[1]) / R_LOAD
                           - (load_short ? v_load[0] / R_SHORT : 0.0)) / C_LOAD;
    v_load[1] += step_s * (to_load[1] + (v_load[0] - v_load[1]) / R_LOAD) / C_LOAD;
  endtask

  // TIME STEP
  // The parameters are read one step in, after the testbench has loaded them.
  initial begin
    real start_s, v_node_p, v_node_n;
    step_s      = STEP_NS * 1e-9;
    released    = 1'b0;
    last_edge   = -1.0;
    half_period = 0.0;
    {cmp_a, cmp_b, ocp_a, ocp_b} = 4'b0000;
    for (int side = 0; side < 2; side++) begin
      i_coil[side]       = 0.0;
      decision[side]     = 1'b0;
      drive[side]        = OFF;
      turn_on_time[side] = -1.0;
      over_current[side] = 1'b0;
    end
    #(STEP_NS);
    check_params;
    v_load[0] = 0.5 * value[VDD5];         // bench load starts at VDD5/2
    v_load[1] = 0.5 * value[VDD5];
    time_s    = $realtime * 1e-9;
    x_last[0] = comparator_input(0, time_s);
    x_last[1] = comparator_input(1, time_s);
    forever begin
      #(STEP_NS);
      start_s  = time_s;
      time_s   = $realtime * 1e-9;
      v_node_p = side_step(0, start_s, time_s);
      v_node_n = side_step(1, start_s, time_s);
      load_step(v_node_p, v_node_n);

      cmp_a     = decision[0];
      cmp_b     = decision[1];
      ocp_a     = over_current[0];
      ocp_b     = over_current[1];
      outp_pre  = preamp_out(0);
      outn_pre  = preamp_out(1);
      triangle  = triangle_at(time_s);
      outp_load = v_load[0];
      outn_load = v_load[1];
      coil_p    = i_coil[0];
      coil_n    = i_coil[1];
    end
  end

endmodule
