// Lock and loss-of-lock detector

module culvr_lock (
    input  logic clk,
    input  logic rst_n,
    input  logic active,
    input  logic fb,
    input  logic up_late,
    input  logic dn_late,
    output logic lock,
    output logic loss
);

  localparam int WINDOW = 32;
  localparam int LOSS_FLAGS = 4;

  logic [2:0] fb_gray;
  logic [2:0] gray_meta;
  logic [2:0] gray_sync;
  logic [2:0] fb_total, fb_total_last;
  logic [2:0] fb_edges;
  logic up_sync, dn_sync, flagged;
  logic [4:0] run;
  logic [7:0] run_edges;
  logic [WINDOW-1:0] history;
  logic [5:0] history_flags;
  logic [5:0] history_flags_next;

  function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
    gray_to_binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  function automatic logic [2:0] binary_to_gray(input logic [2:0] binary);
    binary_to_gray = binary ^ (binary >> 1);
  endfunction

  // Count feedback edges in Gray code in the feedback domain
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) fb_gray <= 3'd0;
    else fb_gray <= binary_to_gray(gray_to_binary(fb_gray) + 3'd1);
  end

  // Sample the Gray count on the falling reference edge, half a period from the
  // rising edge where a locked feedback edge sits, so the count is exact in lock.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) gray_meta <= 3'd0;
    else gray_meta <= fb_gray;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_sync     <= 3'd0;
      fb_total_last <= 3'd0;
    end else begin
      gray_sync     <= gray_meta;
      fb_total_last <= fb_total;
    end
  end

  assign fb_total = gray_to_binary(gray_sync);
  assign fb_edges = fb_total - fb_total_last;

  // Synchronise the window flags of the PFD
  culvr_sync #(
      .WIDTH(2)
  ) flag_sync (
      .clk  (clk),
      .rst_n(rst_n),
      .in   ({up_late, dn_late}),
      .out  ({up_sync, dn_sync})
  );

  assign flagged = up_sync || dn_sync;
  assign history_flags_next = history_flags + 6'(flagged) - 6'(history[WINDOW-1]);

  // Acquire after 32 clean cycles holding exactly 32 feedback edges, and
  // drop lock after 4 flagged cycles in any 32
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run           <= '0;
      run_edges     <= '0;
      history       <= '0;
      history_flags <= '0;
      lock          <= 1'b0;
      loss          <= 1'b0;
    end else if (!active) begin
      run           <= '0;
      run_edges     <= '0;
      history       <= '0;
      history_flags <= '0;
      lock          <= 1'b0;
      loss          <= 1'b0;
    end else begin
      history       <= {history[WINDOW-2:0], flagged};
      history_flags <= history_flags_next;
      loss          <= 1'b0;
      if (lock) begin
        if (history_flags_next >= 6'(LOSS_FLAGS)) begin
          lock <= 1'b0;
          loss <= 1'b1;
        end
      end else if (flagged) begin
        run       <= '0;
        run_edges <= '0;
      end else if (run == 5'(WINDOW - 1)) begin
        lock      <= run_edges + 8'(fb_edges) == 8'(WINDOW);
        run       <= '0;
        run_edges <= '0;
      end else begin
        run       <= run + 1'b1;
        run_edges <= run_edges + 8'(fb_edges);
      end
    end
  end

endmodule
