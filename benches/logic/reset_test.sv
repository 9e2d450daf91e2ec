// Reset test of culvr_logic

`timescale 1ns / 1ps

module reset_test;

  localparam int CYCLES = 4000;
  localparam int LOCK_BOUND = 4000;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic [4:0] reg_addr = 5'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;
  logic [7:0] count = 8'd0;
  logic fb = 1'b0;
  logic up_late = 1'b0;
  logic dn_late = 1'b0;

  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [2:0] m;
  logic loop_en, preset, div_hold, cnt_en, cnt_gate, cnt_clear;
  logic bias_en, fast_start, ldo_en, ring_en, lock;

  culvr_logic dut (.*);

  integer seed = 20261220;
  integer unknown_cycles[17];
  integer cycle;
  integer unknown;
  integer gated;

  always #4 ref_clk = !ref_clk;

  // Collect every output port in one table for the check
  function automatic logic output_unknown(input int index);
    case (index)
      0: output_unknown = $isunknown(reg_rdata);
      1: output_unknown = $isunknown(band);
      2: output_unknown = $isunknown(m);
      3: output_unknown = $isunknown(loop_en);
      4: output_unknown = $isunknown(preset);
      5: output_unknown = $isunknown(div_hold);
      6: output_unknown = $isunknown(cnt_en);
      7: output_unknown = $isunknown(cnt_gate);
      8: output_unknown = $isunknown(cnt_clear);
      9: output_unknown = $isunknown(bias_en);
      10: output_unknown = $isunknown(fast_start);
      11: output_unknown = $isunknown(ldo_en);
      12: output_unknown = $isunknown(ring_en);
      13: output_unknown = $isunknown(lock);
      default: output_unknown = 1'b0;
    endcase
  endfunction

  function automatic string output_name(input int index);
    case (index)
      0: output_name = "reg_rdata";
      1: output_name = "band";
      2: output_name = "m";
      3: output_name = "loop_en";
      4: output_name = "preset";
      5: output_name = "div_hold";
      6: output_name = "cnt_en";
      7: output_name = "cnt_gate";
      8: output_name = "cnt_clear";
      9: output_name = "bias_en";
      10: output_name = "fast_start";
      11: output_name = "ldo_en";
      12: output_name = "ring_en";
      13: output_name = "lock";
      default: output_name = "?";
    endcase
  endfunction

  // Check every output after each edge of the reference
  always @(ref_clk) begin
    #1;
    for (int i = 0; i < 14; i++) if (output_unknown(i)) unknown_cycles[i] += 1;
  end

  // Feed a ring whose count falls with the band code, with a count of noise
  always @(posedge ref_clk) begin
    if (cnt_clear) gated <= 0;
    else if (cnt_gate) gated <= gated + 1;
  end

  always @(negedge ref_clk) begin
    if (!cnt_gate && !cnt_clear)
      count <= 8'(200 - 9 * band + ($unsigned($random(seed)) % 3) - 1);
    else
      count <= 8'($unsigned($random(seed)));
  end

  // Give one feedback pulse a cycle once the divider runs
  always @(posedge ref_clk) begin
    if (!div_hold) begin
      #1 fb = 1'b1;
      #1 fb = 1'b0;
    end
    up_late <= ($unsigned($random(seed)) % 97) == 0;
    dn_late <= ($unsigned($random(seed)) % 89) == 0;
  end

  task automatic write_register(input logic [4:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  // Release reset and wait out the reset synchroniser
  task automatic release_reset();
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
  endtask

  task automatic assert_reset(input string when);
    @(negedge ref_clk);
    $display("reset test: reset asserted at %0t, %s, counter gate %0d", $time, when, cnt_gate);
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
  endtask

  // Mix good and bad writes of N, clears and reads of every address
  task automatic exercise(input int cycles);
    for (int k = 0; k < cycles; k++) begin
      @(negedge ref_clk);
      cycle += 1;
      if (cycle % 500 == 250) write_register(5'h01, 8'(16 + 2 * ($unsigned($random(seed)) % 7)));
      else if (cycle % 700 == 350) write_register(5'h01, 8'd17);
      else if (cycle % 900 == 450) write_register(5'h03, 8'h12);
      else reg_addr = 5'($unsigned($random(seed)));
      if (cycle % 2000 == 0) $display("reset test: cycle %0d, band %0d, lock %0d", cycle, band, lock);
    end
  endtask

  task automatic wait_lock();
    int waited = 0;
    while (!lock) begin
      @(negedge ref_clk);
      cycle += 1;
      waited += 1;
      if (waited > LOCK_BOUND) $fatal(1, "reset test: no lock within %0d cycles", LOCK_BOUND);
    end
    $display("reset test: lock at cycle %0d on band %0d", cycle, band);
  endtask

  initial begin
    for (int i = 0; i < 17; i++) unknown_cycles[i] = 0;
    gated = 0;
    cycle = 0;

    // Start from reset at time zero and lock at N = 20 with auto relock
    repeat (4) @(posedge ref_clk);
    release_reset();
    write_register(5'h01, 8'd20);
    write_register(5'h00, 8'h03);
    wait_lock();
    exercise(1500);

    // Reset during the start-up
    write_register(5'h00, 8'h00);
    write_register(5'h00, 8'h03);
    exercise(300);
    assert_reset("during start-up");
    release_reset();
    write_register(5'h00, 8'h03);
    wait_lock();

    // Reset in the middle of a count of a search
    write_register(5'h01, 8'd28);
    repeat (8) @(negedge ref_clk);
    if (!cnt_gate) $fatal(1, "reset test: no count after a write of N");
    repeat (5) @(negedge ref_clk);
    assert_reset("during a search");
    release_reset();
    write_register(5'h00, 8'h03);
    wait_lock();
    exercise(CYCLES);

    unknown = 0;
    for (int i = 0; i < 14; i++) begin
      if (unknown_cycles[i] != 0) begin
        unknown += 1;
        $display("reset test: %s unknown in %0d checks", output_name(i), unknown_cycles[i]);
      end
    end
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
