// Power-down reset test of sial_ctrl with unknown and floating inputs.
`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic       pd, ready;
  logic [4:0] trim;
  logic       en, en_b, clamp, clamp_b;
  logic [4:0] sel, selb;

  int unknown_outputs = 0;  // x or z on an output while pd is high
  int released_unknown_outputs = 0;
  int wrong_levels = 0;
  int cases = 0;
  int reported = 0;

  sial_ctrl dut (
    .pd(pd),
    .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
    .ready(ready),
    .en(en), .en_b(en_b), .clamp(clamp), .clamp_b(clamp_b),
    .sel4(sel[4]), .sel3(sel[3]), .sel2(sel[2]), .sel1(sel[1]), .sel0(sel[0]),
    .selb4(selb[4]), .selb3(selb[3]), .selb2(selb[2]), .selb1(selb[1]), .selb0(selb[0])
  );

  function automatic logic level(int index);
    case (index)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic int unknown_bits(logic [13:0] value);
    int count = 0;
    for (int i = 0; i < 14; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // POWER-DOWN CASE
  task automatic check_power_down();
    logic [13:0] outputs;
    int found;
    outputs = {en, en_b, clamp, clamp_b, sel, selb};
    found = unknown_bits(outputs);
    cases++;
    unknown_outputs += found;
    if (outputs !== 14'b01_10_00000_11111) begin
      wrong_levels++;
      if (reported++ < 10)
        $display("pd high, trim %b, ready %b: outputs %b, not the power-down levels", trim, ready, outputs);
    end
  endtask

  initial begin
    pd = 1'b1;

    // every other input unknown, then floating
    trim = 5'bxxxxx;
    ready = 1'bx;
    #10 check_power_down();
    trim = 5'bzzzzz;
    ready = 1'bz;
    #10 check_power_down();

    // each input 0, 1, x or z in every combination
    for (int combination = 0; combination < 4 ** 6; combination++) begin
      for (int i = 0; i < 5; i++)
        trim[i] = level((combination >> (2 * i)) % 4);
      ready = level((combination >> 10) % 4);
      #1 check_power_down();
    end

    // RELEASE
    trim = 5'b00000;
    ready = 1'b0;
    #10 pd = 1'b0;
    #10 released_unknown_outputs += unknown_bits({en, en_b, clamp, clamp_b, sel, selb});
    ready = 1'b1;
    #10 released_unknown_outputs += unknown_bits({en, en_b, clamp, clamp_b, sel, selb});
    if ({en, en_b, clamp, clamp_b} !== 4'b1001) begin
      wrong_levels++;
      $display("released with ready: en, en_b, clamp, clamp_b = %b", {en, en_b, clamp, clamp_b});
    end

    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("released_unknown_outputs = %0d", released_unknown_outputs);
    $display("wrong_levels = %0d", wrong_levels);
    if (unknown_outputs + released_unknown_outputs + wrong_levels > 0)
      $fatal(1, "reset test failed");
    $finish;
  end

endmodule
