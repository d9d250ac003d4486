// cal_ctrl with one input and one output vector, for co-simulation in ngspice.
`timescale 1ns / 1ps
module cal_ctrl_cosim (
  input  logic [6:0]  din,   // clk rst_n cal_en cmp_a cmp_b ocp_a ocp_b
  output logic [19:0] dout   // trim_a[6:0] trim_b[6:0] hyst_en tri_hold in_short bridge_en cal_done fault
);

  cal_ctrl control (
    .clk      (din[6]),
    .rst_n    (din[5]),
    .cal_en   (din[4]),
    .cmp_a    (din[3]),
    .cmp_b    (din[2]),
    .ocp_a    (din[1]),
    .ocp_b    (din[0]),
    .trim_a   (dout[19:13]),
    .trim_b   (dout[12:6]),
    .hyst_en  (dout[5]),
    .tri_hold (dout[4]),
    .in_short (dout[3]),
    .bridge_en(dout[2]),
    .cal_done (dout[1]),
    .fault    (dout[0])
  );

endmodule
