// CULVR control logic

module culvr_logic #(
    parameter int STAGE_CYCLES  = 256,
    parameter int LDO_CYCLES    = 768,
    parameter int SETTLE_CYCLES = 2000
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic [7:0] count,
    input  logic       fb,
    input  logic       up_late,
    input  logic       dn_late,
    output logic [3:0] band,
    output logic [2:0] m,
    output logic       loop_en,
    output logic       preset,
    output logic       div_hold,
    output logic       cnt_en,
    output logic       cnt_gate,
    output logic       cnt_clear,
    output logic       bias_en,
    output logic       fast_start,
    output logic       ldo_en,
    output logic       ring_en,
    output logic       lock
);

  logic [1:0] reset_pipe;
  logic reset_n;
  logic [2:0] m_written;
  logic enable, auto_relock, force_band, retune;
  logic [3:0] forced_band;
  logic ready, closed, cal_fail, loss;
  logic [7:0] table_data;

  // Assert reset at once and release it on a reference edge
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};
  end
  assign reset_n = reset_pipe[1];

  // Change the divider modulus only while the chain is held
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) m <= 3'd4;
    else if (div_hold) m <= m_written;
  end

  culvr_regs regs (
      .clk        (ref_clk),
      .rst_n      (reset_n),
      .reg_addr   (reg_addr),
      .reg_wdata  (reg_wdata),
      .reg_we     (reg_we),
      .reg_rdata  (reg_rdata),
      .lock       (lock),
      .loss       (loss),
      .cal_fail   (cal_fail),
      .busy       (enable && !closed),
      .band       (band),
      .table_data (table_data),
      .enable     (enable),
      .auto_relock(auto_relock),
      .force_band (force_band),
      .m          (m_written),
      .forced_band(forced_band),
      .retune     (retune)
  );

  culvr_sequencer #(
      .STAGE_CYCLES (STAGE_CYCLES),
      .LDO_CYCLES   (LDO_CYCLES),
      .SETTLE_CYCLES(SETTLE_CYCLES)
  ) sequencer (
      .clk       (ref_clk),
      .rst_n     (reset_n),
      .enable    (enable),
      .bias_en   (bias_en),
      .fast_start(fast_start),
      .ldo_en    (ldo_en),
      .ring_en   (ring_en),
      .ready     (ready)
  );

  culvr_search search (
      .clk        (ref_clk),
      .rst_n      (reset_n),
      .ready      (ready),
      .m          (m_written),
      .force_band (force_band),
      .forced_band(forced_band),
      .retune     (retune),
      .relock     (loss && auto_relock),
      .count      (count),
      .table_index(reg_addr[3:0]),
      .table_data (table_data),
      .band       (band),
      .loop_en    (loop_en),
      .preset     (preset),
      .div_hold   (div_hold),
      .cnt_en     (cnt_en),
      .cnt_gate   (cnt_gate),
      .cnt_clear  (cnt_clear),
      .closed     (closed),
      .cal_fail   (cal_fail)
  );

  culvr_lock detector (
      .clk    (ref_clk),
      .rst_n  (reset_n),
      .active (closed && !cal_fail),
      .fb     (fb),
      .up_late(up_late),
      .dn_late(dn_late),
      .lock   (lock),
      .loss   (loss)
  );

endmodule
