// Channel model with its controller, driven from the pins and recorded once a PWM period.
`timescale 1ns / 1ps
module model_run;

  localparam real CLK_PERIOD_NS = 1e9 / 350e3;
  localparam real STEP_NS       = 5.0;
  localparam real INPUT_CM      = 1.5;

  // SETTINGS
  // +params=FILE +record=FILE +mode=dc|sine
  // dc:   +low=V +high=V +settle_us=T +window_periods=N   (differential levels)
  // sine: +amplitude=V +frequency=HZ +periods=N           (differential peak)
  // +cal_en=0 keeps both trims at mid code
  string params_file, record_file, mode;
  real   low_v = -0.3, high_v = 0.3, settle_us = 200.0;
  int    window_periods = 20;
  real   amplitude_v = 0.0, frequency_hz = 1e3;
  int    signal_periods = 3;
  int    cal_enable = 1;

  logic clk;
  logic rst_n;
  real  inp = INPUT_CM, inn = INPUT_CM;
  real  vin = 0.0;

  logic [6:0] trim_a, trim_b;
  logic hyst_en, tri_hold, in_short, bridge_en, fault;
  logic cmp_a, cmp_b, ocp_a, ocp_b;
  real  outp_load, outn_load;

  cal_ctrl control (
    .clk, .rst_n, .cal_en(cal_enable != 0), .cmp_a, .cmp_b, .ocp_a, .ocp_b,
    .trim_a, .trim_b, .hyst_en, .tri_hold, .in_short, .bridge_en, .cal_done(), .fault
  );

  denbtl_model #(.STEP_NS(STEP_NS)) channel (
    .clk, .inp, .inn, .trim_a, .trim_b, .hyst_en, .tri_hold, .in_short, .bridge_en,
    .load_short(1'b0), .cmp_a, .cmp_b, .ocp_a, .ocp_b,
    .outp_pre(), .outn_pre(), .triangle(), .outp_load, .outn_load, .coil_p(), .coil_n()
  );

  initial begin
    clk = 1'b0;
    forever #(CLK_PERIOD_NS / 2.0) clk = ~clk;
  end

  // PERIOD MEANS
  // Sampled half a step after each model step, once a step
  int  record;
  real vin_sum, vload_sum;
  int  samples;

  initial begin
    vin_sum   = 0.0;
    vload_sum = 0.0;
    samples   = 0;
    #(STEP_NS / 2.0);
    forever begin
      #(STEP_NS);
      vin_sum   += vin;
      vload_sum += outp_load - outn_load;
      samples   += 1;
    end
  end

  always @(posedge clk) begin
    if (record != 0 && samples > 0)
      $fdisplay(record, "%.9e %.9e %.9e", $realtime * 1e-9, vin_sum / samples, vload_sum / samples);
    vin_sum   = 0.0;
    vload_sum = 0.0;
    samples   = 0;
  end

  // INPUT
  task automatic apply(input real differential);
    vin = differential;
    inp = INPUT_CM + 0.5 * differential;
    inn = INPUT_CM - 0.5 * differential;
  endtask

  task automatic hold_for(input real level, input real duration_ns);
    apply(level);
    #(duration_ns);
  endtask

  real run_start_ns;

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model_run: no +params=FILE");
    if (!$value$plusargs("record=%s", record_file)) $fatal(1, "model_run: no +record=FILE");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_run: no +mode=dc|sine");
    void'($value$plusargs("low=%f", low_v));
    void'($value$plusargs("high=%f", high_v));
    void'($value$plusargs("settle_us=%f", settle_us));
    void'($value$plusargs("window_periods=%d", window_periods));
    void'($value$plusargs("amplitude=%f", amplitude_v));
    void'($value$plusargs("frequency=%f", frequency_hz));
    void'($value$plusargs("periods=%d", signal_periods));
    void'($value$plusargs("cal_en=%d", cal_enable));
    channel.load_params(params_file);
    record = $fopen(record_file, "w");
    if (record == 0) $fatal(1, "model_run: cannot write %s", record_file);

    // SEQUENCE
    // rst_n falls from unknown, so every asynchronous reset sees an edge
    #1 rst_n = 1'b0;
    #1999 rst_n = 1'b1;
    repeat (200) begin
      @(posedge clk);
      if (in_short === 1'b0) break;
    end
    if (in_short !== 1'b0) $fatal(1, "model_run: Run not reached within 200 clock periods");
    run_start_ns = $realtime;
    $display("trim_a = %0d", trim_a);
    $display("trim_b = %0d", trim_b);
    $display("run_start_us = %.3f", run_start_ns * 1e-3);

    if (mode == "dc") begin
      hold_for(low_v, settle_us * 1e3 + window_periods * CLK_PERIOD_NS);
      hold_for(high_v, settle_us * 1e3 + window_periods * CLK_PERIOD_NS);
    end else if (mode == "sine") begin
      while ($realtime < run_start_ns + signal_periods * 1e9 / frequency_hz) begin
        apply(amplitude_v * $sin(6.283185307179586 * frequency_hz * ($realtime - run_start_ns) * 1e-9));
        #(STEP_NS);
      end
    end else begin
      $fatal(1, "model_run: unknown mode %s", mode);
    end

    // one more period closes the last mean
    #(CLK_PERIOD_NS);
    if (fault) $fatal(1, "model_run: overcurrent fault during the run");
    $fclose(record);
    $finish;
  end

endmodule
