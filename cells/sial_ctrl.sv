// Control of SIAL-Front: enables, input clamp release, trim steering selects and the ambient-loop phases.
module sial_ctrl (
  input  logic pd,
  input  logic trim4, trim3, trim2, trim1, trim0,
  input  logic ready,
  input  logic alc_en, alc_track,
  output logic en, en_b,
  output logic clamp, clamp_b,
  output logic sel4, sel3, sel2, sel1, sel0,
  output logic selb4, selb3, selb2, selb1, selb0,
  output logic alc_on, alc_on_b,
  output logic pre, pre_b,
  output logic trk, trk_b
);

  localparam int GAP_STAGES = 3;  // delay cells in each break-before-make line, about 1 ns at tt

  logic                track_request, precharge_request, tracked;
  logic [GAP_STAGES:0] track_line, precharge_line;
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

  // AMBIENT-LIGHT CANCELLATION
  assign alc_on   = ~pd & alc_en;
  assign alc_on_b = ~alc_on;

  assign track_request     = alc_on & ready & alc_track;
  assign precharge_request = alc_on & ~tracked & ~(ready & alc_track);

  // Set by the first tracking request after the block turns on, so the precharge ends there. The reset
  // holds it clear while the block is off.
  sg13g2_dlhrq_1 tracked_latch (.D(alc_on), .GATE(track_request), .RESET_B(alc_on), .Q(tracked));

  // BREAK-BEFORE-MAKE
  // A phase rises only once its request has passed the whole delay line and falls with the request, so
  // the two requests, which never overlap, give phases a line delay apart at either transition.
  assign track_line[0]     = track_request;
  assign precharge_line[0] = precharge_request;
  for (genvar i = 0; i < GAP_STAGES; i++) begin : gap
    sg13g2_dlygate4sd3_1 track_stage (.A(track_line[i]), .X(track_line[i + 1]));
    sg13g2_dlygate4sd3_1 precharge_stage (.A(precharge_line[i]), .X(precharge_line[i + 1]));
  end

  assign trk   = track_request & track_line[GAP_STAGES];
  assign trk_b = ~trk;
  assign pre   = precharge_request & precharge_line[GAP_STAGES];
  assign pre_b = ~pre;

endmodule
