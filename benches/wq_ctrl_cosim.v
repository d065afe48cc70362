// wq_ctrl_cosim: wq_ctrl with one input vector and one output vector, for ngspice's d_cosim
// (Icarus, simulation="ivlng"; one vector each way also suits Verilator, which reorders ports).
// Compile: iverilog -g2012 -o build/wq_ctrl_cosim.vvp benches/wq_ctrl_cosim.v rtl/wq_ctrl.sv
// (this file first: rtl/wq_ctrl.sv has no timescale of its own and takes this one).
//
// d_cosim maps the nodes of an instance's input list to in_v from its MSB down, and the nodes
// of its output list to out_v from its MSB down (checked in ngspice 45 with a counter and with
// tests/cases/ctrl_cosim.sp). Instance: a... [in_v[11] ... in_v[0]] [out_v[20] ... out_v[0]] null
//
//   in_v  bit  11   10     9      8    7..4            3..0
//              clk  rst_n  start  cmp  trim1_pin[3:0]  trim2_pin[3:0]
//   out_v bit  20..17      16..13      12       11   10       9     8    7..4        3..0
//              trim1[3:0]  trim2[3:0]  test_en  inv  clk_cmp  done  sat  code1[3:0]  code2[3:0]

`timescale 1ns / 1ps

module wq_ctrl_cosim (
  input  wire [11:0] in_v,
  output wire [20:0] out_v
);

  wq_ctrl u_ctrl (
    .clk       (in_v[11]),
    .rst_n     (in_v[10]),
    .start     (in_v[9]),
    .cmp       (in_v[8]),
    .trim1_pin (in_v[7:4]),
    .trim2_pin (in_v[3:0]),
    .trim1     (out_v[20:17]),
    .trim2     (out_v[16:13]),
    .test_en   (out_v[12]),
    .inv       (out_v[11]),
    .clk_cmp   (out_v[10]),
    .done      (out_v[9]),
    .sat       (out_v[8]),
    .code1     (out_v[7:4]),
    .code2     (out_v[3:0])
  );

endmodule
