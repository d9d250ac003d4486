// Reset test of cal_ctrl alone, from registers that all start unknown.
`timescale 1ns / 1ps
module cal_ctrl_reset;

  localparam real CLK_PERIOD_NS = 1e9 / 350e3;
  localparam int  WIDTH         = 20;   // output bits

  logic       clk;
  logic       rst_n;
  logic       cal_en, cmp_a, cmp_b, ocp_a, ocp_b;
  logic [6:0] trim_a, trim_b;
  logic       hyst_en, tri_hold, in_short, bridge_en, cal_done, fault;

  cal_ctrl control (
    .clk, .rst_n, .cal_en, .cmp_a, .cmp_b, .ocp_a, .ocp_b,
    .trim_a, .trim_b, .hyst_en, .tri_hold, .in_short, .bridge_en, .cal_done, .fault
  );

  initial begin
    clk = 1'b0;
    forever #(CLK_PERIOD_NS / 2.0) clk = ~clk;
  end

  // An output bit counts once, however many samples find it unknown.
  logic [WIDTH-1:0] unknown;
  int               count;

  function automatic string bit_name(input int index);
    if (index < 7)  return $sformatf("trim_a[%0d]", index);
    if (index < 14) return $sformatf("trim_b[%0d]", index - 7);
    case (index)
      14:      return "hyst_en";
      15:      return "tri_hold";
      16:      return "in_short";
      17:      return "bridge_en";
      18:      return "cal_done";
      default: return "fault";
    endcase
  endfunction

  task automatic sample(input string point);
    logic [WIDTH-1:0] now;
    now = {fault, cal_done, bridge_en, in_short, tri_hold, hyst_en, trim_b, trim_a};
    for (int index = 0; index < WIDTH; index++)
      if (now[index] !== 1'b0 && now[index] !== 1'b1) begin
        unknown[index] = 1'b1;
        $display("unknown %s = %b %s", bit_name(index), now[index], point);
      end
  endtask

  task automatic edges(input int number);
    repeat (number) @(posedge clk);
    #(CLK_PERIOD_NS / 4.0);
  endtask

  initial begin
    unknown = '0;
    cal_en  = 1'b1;
    cmp_a   = 1'b1;
    cmp_b   = 1'b0;
    ocp_a   = 1'b0;
    ocp_b   = 1'b0;

    // rst_n leaves its unknown start for low with the clock running
    #1 rst_n = 1'b0;
    #1;
    sample("as reset falls");
    edges(3);
    sample("in reset");

    rst_n = 1'b1;
    edges(1);
    sample("1 edge after release");
    edges(1);
    sample("2 edges after release");
    edges(3);
    sample("in Settle");
    edges(5);
    sample("in Search A");
    edges(6);
    sample("in Search B");
    edges(6);
    sample("in Start");
    edges(10);
    sample("in Soft start");
    edges(16);
    sample("in Run");

    count = 0;
    for (int index = 0; index < WIDTH; index++) count += int'(unknown[index]);
    $display("reset_unknowns = %0d", count);
    if (count > 0) $fatal(1, "cal_ctrl_reset: %0d output bits unknown", count);
    $finish;
  end

endmodule
