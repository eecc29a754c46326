// sial_ctrl with one input vector and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module sial_ctrl_cosim (
  input  logic [8:0]  pins,   // pd, trim4..trim0, ready, alc_en, alc_track
  output logic [19:0] drives  // en, en_b, clamp, clamp_b, sel4..sel0, selb4..selb0, then the ambient phases
);

  sial_ctrl ctrl (
    .pd(pins[8]),
    .trim4(pins[7]), .trim3(pins[6]), .trim2(pins[5]), .trim1(pins[4]), .trim0(pins[3]),
    .ready(pins[2]),
    .alc_en(pins[1]), .alc_track(pins[0]),
    .en(drives[19]), .en_b(drives[18]),
    .clamp(drives[17]), .clamp_b(drives[16]),
    .sel4(drives[15]), .sel3(drives[14]), .sel2(drives[13]), .sel1(drives[12]), .sel0(drives[11]),
    .selb4(drives[10]), .selb3(drives[9]), .selb2(drives[8]), .selb1(drives[7]), .selb0(drives[6]),
    .alc_on(drives[5]), .alc_on_b(drives[4]),
    .pre(drives[3]), .pre_b(drives[2]),
    .trk(drives[1]), .trk_b(drives[0])
  );

endmodule

// KIT CELLS
// The kit's Verilog views carry no delay, so these stand-ins take the typical Liberty delay at a light
// load, and the phases keep their order and gap in the co-simulation.
module sg13g2_dlygate4sd3_1 (output X, input A);
  buf #(0.40) (X, A);
endmodule

module sg13g2_dlhrq_1 (output logic Q, input D, GATE, RESET_B);
  always @(D, GATE, RESET_B)
    if (RESET_B === 1'b0)
      Q <= #0.2 1'b0;
    else if (RESET_B === 1'b1 && GATE === 1'b1)
      Q <= #0.2 D;
    else if (RESET_B !== 1'b1 || GATE !== 1'b0)
      Q <= #0.2 1'bx;
endmodule
