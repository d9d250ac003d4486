// Self-checking testbench of cal_ctrl against the channel model.
`timescale 1ns / 1ps
module cal_ctrl_bench;

  localparam real CLK_PERIOD_NS     = 1e9 / 350e3;
  localparam real SAMPLE_NS         = CLK_PERIOD_NS / 4.0;   // after each rising edge
  // The model steps at 20 ns, four times its run's step, to keep the bench
  // short. No check here times an edge of the bridge, and the shorted load
  // stays stable up to 100 ns.
  localparam real STEP_NS           = 20.0;
  localparam real INPUT_CM          = 1.5;
  localparam int  HOLD_CLOCKS       = 20;
  localparam int  MODEL_TRIP_CLOCKS = 400;
  localparam int  MAX_CASES         = 64;

  // SEQUENCE
  // Edges are counted from reset release, so the synchroniser takes edges 1 and 2
  // and each state begins at the edge given here.
  localparam int SYNC_CLOCKS   = 2;
  localparam int SETTLE_CLOCKS = 4;
  localparam int SEARCH_CLOCKS = 7;
  localparam int START_CLOCKS  = 4;
  localparam int SOFT_CLOCKS   = 16;
  localparam int SEARCH_A_EDGE = SYNC_CLOCKS + SETTLE_CLOCKS;
  localparam int SEARCH_B_EDGE = SEARCH_A_EDGE + SEARCH_CLOCKS;
  localparam int START_EDGE    = SEARCH_B_EDGE + SEARCH_CLOCKS;
  localparam int SOFT_EDGE     = START_EDGE + START_CLOCKS;
  localparam int RUN_EDGE      = SOFT_EDGE + SOFT_CLOCKS;
  localparam int CAL_DONE_EDGE = 20;
  localparam int END_EDGE      = RUN_EDGE + 4;

  logic       clk;
  logic       rst_n;
  logic       cal_en;
  logic       load_short;
  logic       trip_a, trip_b;           // trips driven by the testbench
  real        inp, inn;
  logic       cmp_a, cmp_b;
  logic       model_ocp_a, model_ocp_b;
  logic [6:0] trim_a, trim_b;
  logic       hyst_en, tri_hold, in_short, bridge_en, cal_done, fault;

  wire ocp_a = model_ocp_a | trip_a;
  wire ocp_b = model_ocp_b | trip_b;
  wire trip  = ocp_a | ocp_b;

  cal_ctrl control (
    .clk, .rst_n, .cal_en, .cmp_a, .cmp_b, .ocp_a, .ocp_b,
    .trim_a, .trim_b, .hyst_en, .tri_hold, .in_short, .bridge_en, .cal_done, .fault
  );

  denbtl_model #(.STEP_NS(STEP_NS)) channel (
    .clk, .inp, .inn, .trim_a, .trim_b, .hyst_en, .tri_hold, .in_short, .bridge_en,
    .load_short, .cmp_a, .cmp_b, .ocp_a(model_ocp_a), .ocp_b(model_ocp_b),
    .outp_pre(), .outn_pre(), .triangle(), .outp_load(), .outn_load(), .coil_p(), .coil_n()
  );

  initial begin
    clk = 1'b0;
    forever #(CLK_PERIOD_NS / 2.0) clk = ~clk;
  end

  // EDGE AND TRIP RECORDS
  int  edges;
  int  trip_edge, off_edge;
  real trip_time, off_time;

  initial edges = 0;
  always @(posedge clk) edges = edges + 1;

  always @(posedge trip) begin
    trip_time = $realtime;
    trip_edge = edges;
  end

  always @(negedge bridge_en) begin
    off_time = $realtime;
    off_edge = edges;
  end

  // OUTPUTS
  typedef struct packed {
    logic [6:0] trim_a;
    logic [6:0] trim_b;
    logic       in_short;
    logic       tri_hold;
    logic       hyst_en;
    logic       bridge_en;
    logic       cal_done;
    logic       fault;
  } outputs_t;

  localparam logic [7:0] ALL    = 8'hff;
  localparam logic [7:0] CODES  = 8'h03;
  localparam logic [7:0] LEVELS = 8'h3c;
  localparam logic [7:0] LATCH  = 8'hc0;

  function automatic outputs_t outputs();
    outputs_t now;
    now.trim_a    = trim_a;
    now.trim_b    = trim_b;
    now.in_short  = in_short;
    now.tri_hold  = tri_hold;
    now.hyst_en   = hyst_en;
    now.bridge_en = bridge_en;
    now.cal_done  = cal_done;
    now.fault     = fault;
    return now;
  endfunction

  function automatic outputs_t reset_outputs();
    outputs_t levels;
    levels.trim_a    = 7'd64;
    levels.trim_b    = 7'd64;
    levels.in_short  = 1'b1;
    levels.tri_hold  = 1'b1;
    levels.hyst_en   = 1'b0;
    levels.bridge_en = 1'b0;
    levels.cal_done  = 1'b0;
    levels.fault     = 1'b0;
    return levels;
  endfunction

  function automatic logic [6:0] field(input outputs_t value, input int index);
    case (index)
      0:       return value.trim_a;
      1:       return value.trim_b;
      2:       return {6'b0, value.in_short};
      3:       return {6'b0, value.tri_hold};
      4:       return {6'b0, value.hyst_en};
      5:       return {6'b0, value.cal_done};
      6:       return {6'b0, value.bridge_en};
      default: return {6'b0, value.fault};
    endcase
  endfunction

  function automatic string field_name(input int index);
    case (index)
      0:       return "trim_a";
      1:       return "trim_b";
      2:       return "in_short";
      3:       return "tri_hold";
      4:       return "hyst_en";
      5:       return "cal_done";
      6:       return "bridge_en";
      default: return "fault";
    endcase
  endfunction

  // CHECKS
  // One check for each output named in care, bit i of care naming field i
  int    checks, failures;
  string case_name;

  function automatic void check(input bit ok, input string what);
    checks += 1;
    if (!ok) begin
      failures += 1;
      $display("FAIL %s: %s", case_name, what);
    end
  endfunction

  function automatic void check_outputs(input string where, input outputs_t want, input logic [7:0] care);
    outputs_t got;
    got = outputs();
    for (int index = 0; index < 8; index++)
      if (care[index])
        check(field(got, index) === field(want, index),
              $sformatf("%s: %s = %0d, expected %0d", where, field_name(index),
                        field(got, index), field(want, index)));
  endfunction

  // MODEL PARAMETERS
  // The expected codes read the values that the model itself holds.
  function automatic real param(input string name);
    int index;
    index = channel.index_of(name);
    if (index < 0) $fatal(1, "cal_ctrl_bench: unknown parameter %s", name);
    return channel.value[index];
  endfunction

  // EXPECTED CODES
  // While in_short and tri_hold are high each comparator sees its preamplifier
  // output against the held triangle. The search keeps the largest code whose
  // output is low, and saturates at 0 or 127 outside the DAC range.
  function automatic int expected_code(input bit side_b);
    real level, threshold, step;
    int  code;
    level     = param("vcm") + (side_b ? -0.5 : 0.5) * param("preamp_short_offset_v") - param("tri_mid_v");
    threshold = param(side_b ? "cmp_b_threshold_v" : "cmp_a_threshold_v");
    step      = param(side_b ? "cmp_b_step_v" : "cmp_a_step_v");
    code      = 0;
    for (int trial = 0; trial < 128; trial++)
      if (!(level > threshold - step * (trial - 64))) code = trial;
    return code;
  endfunction

  // Code on the DAC after the first `decided` bits of the search, MSB first
  function automatic logic [6:0] trial_code(input int code, input int decided);
    if (decided <= 0) return 7'd64;
    if (decided >= 7) return 7'(code);
    return 7'((code & (127 & ~((1 << (7 - decided)) - 1))) | (1 << (6 - decided)));
  endfunction

  // Outputs after rising edge `number` of a case without a trip
  function automatic outputs_t expected_at(input int number, input bit enable, input int code_a,
                                           input int code_b);
    outputs_t want;
    want = reset_outputs();
    if (enable && number >= SEARCH_A_EDGE) want.trim_a = trial_code(code_a, number - SEARCH_A_EDGE);
    if (enable && number >= SEARCH_B_EDGE) want.trim_b = trial_code(code_b, number - SEARCH_B_EDGE);
    want.tri_hold  = number < START_EDGE;
    want.hyst_en   = number >= START_EDGE;
    want.cal_done  = number >= CAL_DONE_EDGE;
    want.bridge_en = number >= SOFT_EDGE;
    want.in_short  = number < RUN_EDGE;
    return want;
  endfunction

  // CASES
  typedef enum int {
    NONE,
    TRIP_A,                             // testbench trip on ocp_a at action_edge
    TRIP_B,
    MODEL_TRIP,                         // outp_load shorted at action_edge
    TRIP_IN_RESET,                      // ocp_b high in reset, low before release
    TRIP_AT_RELEASE                     // ocp_a high in reset and at release
  } action_t;

  int      count;
  string   names [MAX_CASES];
  real     threshold_a [MAX_CASES];
  real     threshold_b [MAX_CASES];
  real     short_offset [MAX_CASES];    // preamp_short_offset_v
  real     triangle_offset [MAX_CASES]; // tri_mid_v above vcm
  real     step_a [MAX_CASES];
  real     step_b [MAX_CASES];
  bit      enable [MAX_CASES];
  real     signal [MAX_CASES];          // differential volts at the pins
  int      last_edge [MAX_CASES];       // the next case's reset comes after it
  action_t action [MAX_CASES];
  int      action_edge [MAX_CASES];
  bit      keep_codes [MAX_CASES];      // the reference of later cases
  bit      compare_codes [MAX_CASES];

  task automatic add_case(input string name, input real a, input real b);
    if (count == MAX_CASES) $fatal(1, "cal_ctrl_bench: more than %0d cases", MAX_CASES);
    names[count]           = name;
    threshold_a[count]     = a;
    threshold_b[count]     = b;
    short_offset[count]    = 0.0;
    triangle_offset[count] = 0.0;
    step_a[count]          = 1e-3;
    step_b[count]          = 1e-3;
    enable[count]          = 1'b1;
    signal[count]          = 0.0;
    last_edge[count]       = END_EDGE;
    action[count]          = NONE;
    action_edge[count]     = 0;
    keep_codes[count]      = 1'b0;
    compare_codes[count]   = 1'b0;
    count += 1;
  endtask

  task automatic add_trip(input string name, input action_t kind, input int number);
    add_case(name, 14.4e-3, -3.3e-3);
    action[count - 1]      = kind;
    action_edge[count - 1] = number;
  endtask

  task automatic make_cases;
    count = 0;

    // codes across the DAC range and beyond it, each side on its own
    add_case("design values", param("cmp_a_threshold_v"), param("cmp_b_threshold_v"));
    add_case("A +20.4 mV, B -20.4 mV", 20.4e-3, -20.4e-3);
    add_case("A -63.4 mV, B +63.4 mV", -63.4e-3, 63.4e-3);
    add_case("A +63.4 mV, B -63.4 mV", 63.4e-3, -63.4e-3);
    add_case("A -62.6 mV, B +62.6 mV", -62.6e-3, 62.6e-3);
    add_case("A +62.6 mV, B -62.6 mV", 62.6e-3, -62.6e-3);
    add_case("A -64.6 mV, B +64.6 mV", -64.6e-3, 64.6e-3);
    add_case("A +150 mV, B -150 mV", 150e-3, -150e-3);
    add_case("A -1 V, B +1 V", -1.0, 1.0);
    add_case("A +21.3 mV, B -21.7 mV", 21.3e-3, -21.7e-3);
    add_case("A -42.3 mV, B +42.7 mV", -42.3e-3, 42.7e-3);
    add_case("A -0.7 mV, B +0.3 mV", -0.7e-3, 0.3e-3);
    add_case("A +31.2 mV, B -31.6 mV", 31.2e-3, -31.6e-3);
    add_case("A -35.5 mV alone", -35.5e-3, 0.0);
    add_case("B +47.5 mV alone", 0.0, 47.5e-3);
    for (int k = 0; k < 12; k++)
      add_case($sformatf("sweep %0d", k), -75.25e-3 + k * 13.7e-3, 70.15e-3 - k * 12.9e-3);

    // other operating points of the model
    add_case("preamp offset 9 mV", 0.4e-3, 0.4e-3);
    short_offset[count - 1] = 9e-3;
    add_case("triangle 12.3 mV above VCM", 0.5e-3, -0.5e-3);
    triangle_offset[count - 1] = 12.3e-3;
    add_case("steps 1.3 and 0.7 mV", 20e-3, 20e-3);
    step_a[count - 1] = 1.3e-3;
    step_b[count - 1] = 0.7e-3;
    add_case("steps 1.3 and 0.7 mV, B past its range", -20e-3, 50e-3);
    step_a[count - 1] = 1.3e-3;
    step_b[count - 1] = 0.7e-3;

    add_case("cal_en low", 30.2e-3, -40.6e-3);
    enable[count - 1] = 1'b0;

    // signal at the pins through calibration
    add_case("no signal", 17.3e-3, -26.8e-3);
    keep_codes[count - 1] = 1'b1;
    add_case("+0.3 V at the pins", 17.3e-3, -26.8e-3);
    signal[count - 1]        = 0.3;
    compare_codes[count - 1] = 1'b1;
    add_case("-0.3 V at the pins", 17.3e-3, -26.8e-3);
    signal[count - 1]        = -0.3;
    compare_codes[count - 1] = 1'b1;

    // resets that cut a case short, each checked by the next case
    add_case("reset in Settle", 45.1e-3, -12.2e-3);
    last_edge[count - 1] = SEARCH_A_EDGE - 2;
    add_case("reset in Search A", -18.8e-3, 33.3e-3);
    last_edge[count - 1] = SEARCH_A_EDGE + 3;
    add_case("reset in Search B", 52.6e-3, 5.9e-3);
    last_edge[count - 1] = SEARCH_B_EDGE + 4;
    add_case("reset in Run", -7.4e-3, -55.1e-3);
    last_edge[count - 1] = RUN_EDGE + 6;
    add_case("after reset in Run", 11.6e-3, 40.2e-3);

    // overcurrent trips in every state
    add_trip("trip in Reset, gone before release", TRIP_IN_RESET, 0);
    add_trip("trip in Reset, high at release", TRIP_AT_RELEASE, 0);
    add_trip("trip in Settle", TRIP_B, SYNC_CLOCKS + 1);
    add_trip("trip in Search A", TRIP_A, SEARCH_A_EDGE + 2);
    add_trip("trip in Search B", TRIP_B, SEARCH_B_EDGE + 2);
    add_trip("trip in Start", TRIP_A, START_EDGE + 1);
    add_trip("trip in Soft start", TRIP_B, SOFT_EDGE + 6);
    add_trip("trip in Run", TRIP_A, RUN_EDGE + 4);
    add_trip("model trip in Run", MODEL_TRIP, RUN_EDGE + 4);

    // the last latch must clear with reset alone
    add_case("after the model trip", -3.3e-3, 14.4e-3);
  endtask

  // CASE STEPS
  task automatic apply_input(input real differential);
    inp = INPUT_CM + 0.5 * differential;
    inn = INPUT_CM - 0.5 * differential;
  endtask

  // Reset falls a quarter period after a rising edge, and every output must
  // return to its reset level at once.
  task automatic apply_reset;
    @(posedge clk);
    #(SAMPLE_NS);
    rst_n = 1'b0;
    #1;
    check_outputs("reset applied", reset_outputs(), ALL);
  endtask

  task automatic wait_edges(input int number);
    repeat (number) @(posedge clk);
    #(SAMPLE_NS);
  endtask

  // The latch holds bridge_en low and the sequence frozen until reset, with the
  // trip long gone.
  task automatic check_latched(input outputs_t frozen);
    frozen.fault     = 1'b1;
    frozen.bridge_en = 1'b0;
    repeat (HOLD_CLOCKS) begin
      wait_edges(1);
      check_outputs("latched", frozen, ALL);
    end
  endtask

  // A trip three eighths of a period after an edge, from the testbench or from
  // the model's own load. The sequencer sees the latch through two flops, so a
  // search may take up to two more steps and its codes are held from the second
  // edge on. Outside the searches the codes were already held and must not move.
  task automatic trip_after(input action_t kind, input bit search);
    outputs_t at_trip, frozen, latched;
    bit       bridge_on;
    at_trip   = outputs();
    bridge_on = bridge_en;
    #(CLK_PERIOD_NS / 8.0);
    if (kind == MODEL_TRIP) begin
      load_short = 1'b1;
      for (int k = 0; k < MODEL_TRIP_CLOCKS && fault !== 1'b1; k++) @(posedge clk or posedge fault);
    end else begin
      trip_a = kind == TRIP_A;
      trip_b = kind == TRIP_B;
    end
    #1;
    latched           = at_trip;
    latched.fault     = 1'b1;
    latched.bridge_en = 1'b0;
    check_outputs("1 ns after the trip", latched, LATCH);
    check(edges == trip_edge, "a clock edge came between the trip and the check");
    if (bridge_on)
      check(off_edge == trip_edge && off_time - trip_time < 1e-3,
            $sformatf("bridge_en last fell %0d edges and %.3f ns from the trip",
                      off_edge - trip_edge, off_time - trip_time));
    #99;
    {trip_a, trip_b} = 2'b00;

    repeat (2) begin
      wait_edges(1);
      check_outputs("synchroniser", latched, LATCH);
    end
    frozen = outputs();
    check_outputs("frozen", at_trip, search ? LEVELS : CODES | LEVELS);
    check_latched(frozen);
  endtask

  outputs_t reference;                  // codes of a case without signal

  task automatic run_case(input int index);
    int       code_a, code_b, number, stop;
    bit       tripped;
    outputs_t latched;
    if (index >= count) $fatal(1, "cal_ctrl_bench: no case %0d", index);

    apply_reset;
    case_name        = names[index];
    {trip_a, trip_b} = 2'b00;
    load_short       = 1'b0;
    channel.set_param("cmp_a_threshold_v", threshold_a[index]);
    channel.set_param("cmp_b_threshold_v", threshold_b[index]);
    channel.set_param("preamp_short_offset_v", short_offset[index]);
    channel.set_param("tri_mid_v", param("vcm") + triangle_offset[index]);
    channel.set_param("cmp_a_step_v", step_a[index]);
    channel.set_param("cmp_b_step_v", step_b[index]);
    apply_input(signal[index]);
    cal_en = enable[index];
    code_a = enable[index] ? expected_code(1'b0) : 64;
    code_b = enable[index] ? expected_code(1'b1) : 64;

    if (action[index] == TRIP_IN_RESET || action[index] == TRIP_AT_RELEASE) begin
      trip_a = action[index] == TRIP_AT_RELEASE;
      trip_b = action[index] == TRIP_IN_RESET;
    end
    wait_edges(2);
    check_outputs("in reset", reset_outputs(), ALL);
    trip_b = 1'b0;

    rst_n  = 1'b1;
    number = 0;
    if (action[index] == TRIP_AT_RELEASE) begin
      wait_edges(1);
      latched           = reset_outputs();
      latched.fault     = 1'b1;
      latched.bridge_en = 1'b0;
      check_outputs("edge 1", latched, ALL);
      trip_a = 1'b0;
      check_latched(latched);
    end else begin
      tripped = action[index] == TRIP_A || action[index] == TRIP_B || action[index] == MODEL_TRIP;
      stop    = tripped ? action_edge[index] : last_edge[index];
      while (number < stop) begin
        wait_edges(1);
        number += 1;
        check_outputs($sformatf("edge %0d", number), expected_at(number, enable[index], code_a, code_b), ALL);
      end
      if (tripped) trip_after(action[index], number >= SEARCH_A_EDGE && number < START_EDGE);
    end

    if (keep_codes[index]) reference = outputs();
    if (compare_codes[index]) check_outputs("against no signal", reference, CODES);
  endtask

  // RUN
  string params_file;

  initial begin
    checks     = 0;
    failures   = 0;
    case_name  = "start";
    cal_en     = 1'b1;
    load_short = 1'b0;
    {trip_a, trip_b} = 2'b00;
    apply_input(0.0);
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "cal_ctrl_bench: no +params=FILE");
    channel.load_params(params_file);
    make_cases;

    // rst_n falls from unknown, so every asynchronous reset sees an edge
    #1 rst_n = 1'b0;
    #1999;
    for (int index = 0; index < count; index++) run_case(index);
    apply_reset;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
