// Combinational control of SIAL-Front: enables, input clamp release and trim steering selects.
module sial_ctrl (
  input  logic pd,
  input  logic trim4, trim3, trim2, trim1, trim0,
  input  logic ready,
  output logic en, en_b,
  output logic clamp, clamp_b,
  output logic sel4, sel3, sel2, sel1, sel0,
  output logic selb4, selb3, selb2, selb1, selb0
);

  logic [4:0] code;
  logic       release_inputs;

  // offset binary u = c + 16
  assign code = {~trim4, trim3, trim2, trim1, trim0};

  assign en   = ~pd;
  assign en_b = pd;

  // inputs stay shorted to vss until the sinks on vbn conduct
  assign release_inputs = ~pd & ready;
  assign clamp   = ~release_inputs;
  assign clamp_b = release_inputs;

  // in power-down every select rests as for code -16, whatever the trim pins hold
  assign {sel4, sel3, sel2, sel1, sel0}      = pd ? 5'b00000 : code;
  assign {selb4, selb3, selb2, selb1, selb0} = pd ? 5'b11111 : ~code;

endmodule
