// Power-up trim search, start sequence and overcurrent latch of the denbtl channel.
`timescale 1ns / 1ps
module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       cmp_a,
  input  logic       cmp_b,
  input  logic       ocp_a,
  input  logic       ocp_b,
  output logic [6:0] trim_a,
  output logic [6:0] trim_b,
  output logic       hyst_en,
  output logic       tri_hold,
  output logic       in_short,
  output logic       bridge_en,
  output logic       cal_done,
  output logic       fault
);

  localparam logic [6:0] TRIM_MID = 7'd64;
  localparam logic [4:0] SETTLE_CLOCKS = 5'd4;
  localparam logic [4:0] START_CLOCKS  = 5'd4;
  localparam logic [4:0] SOFT_CLOCKS   = 5'd16;

  typedef enum logic [2:0] {
    SETTLE, SEARCH_A, SEARCH_B, START, SOFT_START, RUN
  } state_t;

  state_t     state;
  logic [4:0] count;      // clocks spent in the state
  logic [2:0] bit_index;  // trial bit of the search
  logic       run_enable;
  logic       searching;  // cal_en taken at the end of settle
  logic [1:0] reset_sync;
  logic       rst_sync_n;
  logic [1:0] fault_sync;
  logic       trip;
  logic       fault_edge;
  logic       fault_level;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_sync_n = reset_sync[1];

  // FAULT LATCH
  // An edge of trip sets fault_edge, with no clock in the path to bridge_en.
  // A trip that is already high when reset is released makes no edge, so
  // fault_level takes the level at the next clock.
  assign trip = ocp_a | ocp_b;

  always_ff @(posedge trip or negedge rst_n)
    if (!rst_n) fault_edge <= 1'b0;
    else        fault_edge <= 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    fault_level <= 1'b0;
    else if (trip) fault_level <= 1'b1;

  assign fault = fault_edge | fault_level;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) fault_sync <= 2'b00;
    else        fault_sync <= {fault_sync[0], fault};

  // SEQUENCE AND SEARCH
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state      <= SETTLE;
      count      <= '0;
      bit_index  <= 3'd6;
      trim_a     <= TRIM_MID;
      trim_b     <= TRIM_MID;
      in_short   <= 1'b1;
      tri_hold   <= 1'b1;
      hyst_en    <= 1'b0;
      run_enable <= 1'b0;
      searching  <= 1'b0;
      cal_done   <= 1'b0;
    end else if (!fault_sync[1]) begin
      count <= count + 5'd1;
      case (state)
        SETTLE:
          if (count == SETTLE_CLOCKS - 1) begin
            state     <= SEARCH_A;
            count     <= '0;
            bit_index <= 3'd6;
            searching <= cal_en;
          end

        // Each edge reads the trial bit set on the edge before and sets the next one.
        // With cal_en low the same clocks pass with both codes held at mid scale,
        // so the triangle is released just as late and VCM has settled by then.
        SEARCH_A: begin
          if (searching && cmp_a) trim_a[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            state     <= SEARCH_B;
            bit_index <= 3'd6;
          end else begin
            bit_index <= bit_index - 3'd1;
            if (searching) trim_a[bit_index - 3'd1] <= 1'b1;
          end
        end

        SEARCH_B: begin
          if (searching && cmp_b) trim_b[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            state    <= START;
            count    <= '0;
            cal_done <= 1'b1;
            tri_hold <= 1'b0;
            hyst_en  <= 1'b1;
          end else begin
            bit_index <= bit_index - 3'd1;
            if (searching) trim_b[bit_index - 3'd1] <= 1'b1;
          end
        end

        START:
          if (count == START_CLOCKS - 1) begin
            state      <= SOFT_START;
            count      <= '0;
            run_enable <= 1'b1;
          end

        SOFT_START:
          if (count == SOFT_CLOCKS - 1) begin
            state    <= RUN;
            count    <= '0;
            in_short <= 1'b0;
          end

        default:
          count <= count;
      endcase
    end

  assign bridge_en = run_enable & ~fault;

endmodule
