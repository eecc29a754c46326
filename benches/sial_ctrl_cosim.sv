// sial_ctrl with one input vector and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module sial_ctrl_cosim (
  input  logic [6:0]  pins,   // pd, trim4..trim0, ready
  output logic [13:0] drives  // en, en_b, clamp, clamp_b, sel4..sel0, selb4..selb0
);

  sial_ctrl ctrl (
    .pd(pins[6]),
    .trim4(pins[5]), .trim3(pins[4]), .trim2(pins[3]), .trim1(pins[2]), .trim0(pins[1]),
    .ready(pins[0]),
    .en(drives[13]), .en_b(drives[12]),
    .clamp(drives[11]), .clamp_b(drives[10]),
    .sel4(drives[9]), .sel3(drives[8]), .sel2(drives[7]), .sel1(drives[6]), .sel0(drives[5]),
    .selb4(drives[4]), .selb3(drives[3]), .selb2(drives[2]), .selb1(drives[1]), .selb0(drives[0])
  );

endmodule
