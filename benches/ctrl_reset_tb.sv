// Power-down reset test of sial_ctrl with unknown and floating inputs.
`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic       pd, ready, alc_en, alc_track;
  logic [4:0] trim;
  logic       en, en_b, clamp, clamp_b;
  logic [4:0] sel, selb;
  logic       alc_on, alc_on_b, pre, pre_b, trk, trk_b;

  int unknown_outputs = 0;  // x or z on an output while pd is high
  int released_unknown_outputs = 0;
  int wrong_levels = 0;
  int cases = 0;
  int reported = 0;

  sial_ctrl dut (
    .pd(pd),
    .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
    .ready(ready), .alc_en(alc_en), .alc_track(alc_track),
    .en(en), .en_b(en_b), .clamp(clamp), .clamp_b(clamp_b),
    .sel4(sel[4]), .sel3(sel[3]), .sel2(sel[2]), .sel1(sel[1]), .sel0(sel[0]),
    .selb4(selb[4]), .selb3(selb[3]), .selb2(selb[2]), .selb1(selb[1]), .selb0(selb[0]),
    .alc_on(alc_on), .alc_on_b(alc_on_b), .pre(pre), .pre_b(pre_b), .trk(trk), .trk_b(trk_b)
  );

  wire [19:0] outputs = {en, en_b, clamp, clamp_b, sel, selb, alc_on, alc_on_b, pre, pre_b, trk, trk_b};

  function automatic logic level(int index);
    case (index)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic int unknown_bits(logic [19:0] value);
    int count = 0;
    for (int i = 0; i < 20; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // POWER-DOWN CASE
  task automatic check_power_down();
    cases++;
    unknown_outputs += unknown_bits(outputs);
    if (outputs !== 20'b01_10_00000_11111_01_01_01) begin
      wrong_levels++;
      if (reported++ < 10)
        $display("pd high, trim %b, ready %b, alc_en %b, alc_track %b: outputs %b, not the power-down levels",
                 trim, ready, alc_en, alc_track, outputs);
    end
  endtask

  task automatic check_released(logic [5:0] expected, string label);
    released_unknown_outputs += unknown_bits(outputs);
    if ({alc_on, alc_on_b, pre, pre_b, trk, trk_b} !== expected) begin
      wrong_levels++;
      $display("%s: alc_on, alc_on_b, pre, pre_b, trk, trk_b = %b", label, {alc_on, alc_on_b, pre, pre_b, trk, trk_b});
    end
  endtask

  initial begin
    pd = 1'b1;

    // every other input unknown, then floating
    trim = 5'bxxxxx;
    {ready, alc_en, alc_track} = 3'bxxx;
    #10 check_power_down();
    trim = 5'bzzzzz;
    {ready, alc_en, alc_track} = 3'bzzz;
    #10 check_power_down();

    // each input 0, 1, x or z in every combination
    for (int combination = 0; combination < 4 ** 8; combination++) begin
      for (int i = 0; i < 5; i++)
        trim[i] = level((combination >> (2 * i)) % 4);
      ready = level((combination >> 10) % 4);
      alc_en = level((combination >> 12) % 4);
      alc_track = level((combination >> 14) % 4);
      #1 check_power_down();
    end

    // RELEASE
    trim = 5'b00000;
    {ready, alc_en, alc_track} = 3'b010;
    #10 pd = 1'b0;
    #10 check_released(6'b10_10_01, "precharging before ready");
    ready = 1'b1;
    #10 check_released(6'b10_10_01, "precharging after ready");
    if ({en, en_b, clamp, clamp_b} !== 4'b1001) begin
      wrong_levels++;
      $display("released with ready: en, en_b, clamp, clamp_b = %b", {en, en_b, clamp, clamp_b});
    end
    alc_track = 1'b1;
    #10 check_released(6'b10_01_10, "tracking");
    alc_track = 1'b0;
    #10 check_released(6'b10_01_01, "holding");
    alc_en = 1'b0;
    #10 check_released(6'b01_01_01, "cancellation off");

    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("released_unknown_outputs = %0d", released_unknown_outputs);
    $display("wrong_levels = %0d", wrong_levels);
    if (unknown_outputs + released_unknown_outputs + wrong_levels > 0)
      $fatal(1, "reset test failed");
    $finish;
  end

endmodule

// KIT CELLS
// Functional stand-ins with the kit's zero delay. The latch turns unknown whenever its reset or gate is.
module sg13g2_dlygate4sd3_1 (output X, input A);
  buf (X, A);
endmodule

module sg13g2_dlhrq_1 (output logic Q, input D, GATE, RESET_B);
  always @(D, GATE, RESET_B)
    if (RESET_B === 1'b0)
      Q = 1'b0;
    else if (RESET_B === 1'b1 && GATE === 1'b1)
      Q = D;
    else if (RESET_B !== 1'b1 || GATE !== 1'b0)
      Q = 1'bx;
endmodule
