// tia_ctrl with its ports packed into one vector each way, for ngspice's d_cosim
`timescale 1ns / 1ps

module tia_ctrl_cosim (
    input  logic [10:0] logic_in,
    output logic [6:0]  logic_out
);

  // d_cosim hands the first node of its list to the most significant bit
  logic       clk, rst_n, range_1m;
  logic [3:0] bwtrim_4m, bwtrim_1m;
  logic       sel1m, park1m, ready;
  logic [3:0] trim;

  assign {clk, rst_n, range_1m, bwtrim_4m, bwtrim_1m} = logic_in;
  assign logic_out = {sel1m, park1m, trim, ready};

  tia_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .range_1m(range_1m),
      .bwtrim_4m(bwtrim_4m),
      .bwtrim_1m(bwtrim_1m),
      .sel1m(sel1m),
      .park1m(park1m),
      .trim(trim),
      .ready(ready)
  );

endmodule
