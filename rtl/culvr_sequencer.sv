// Start-up sequencer

module culvr_sequencer #(
    parameter int STAGE_CYCLES  = 256,
    parameter int LDO_CYCLES    = 768,
    parameter int SETTLE_CYCLES = 2000
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic bias_en,
    output logic fast_start,
    output logic ldo_en,
    output logic ring_en,
    output logic ready
);

  localparam int LONGER = (SETTLE_CYCLES > STAGE_CYCLES) ? SETTLE_CYCLES : STAGE_CYCLES;
  localparam int LONGEST = (LONGER > LDO_CYCLES) ? LONGER : LDO_CYCLES;
  localparam int TIMER_BITS = $clog2(LONGEST + 1);

  typedef enum logic [2:0] {
    OFF,
    BIAS,
    REGULATOR,
    RING_FAST,
    RING,
    READY
  } stage_t;

  stage_t stage, stage_next;
  logic [TIMER_BITS-1:0] timer, timer_next;

  // Advance one stage when its timer runs out
  always_comb begin
    stage_next = stage;
    timer_next = (timer == 0) ? timer : timer - 1'b1;
    if (!enable) begin
      stage_next = OFF;
      timer_next = '0;
    end else begin
      case (stage)
        OFF: begin
          stage_next = BIAS;
          timer_next = TIMER_BITS'(STAGE_CYCLES - 1);
        end
        BIAS:
          if (timer == 0) begin
            stage_next = REGULATOR;
            timer_next = TIMER_BITS'(LDO_CYCLES - 1);
          end
        REGULATOR:
          if (timer == 0) begin
            stage_next = RING_FAST;
            timer_next = TIMER_BITS'(STAGE_CYCLES - 1);
          end
        RING_FAST:
          if (timer == 0) begin
            stage_next = RING;
            timer_next = TIMER_BITS'(SETTLE_CYCLES - 1);
          end
        RING:
          if (timer == 0) stage_next = READY;
        default: stage_next = READY;
      endcase
    end
  end

  // Register the stage and drive every enable from a flop
  // fast_start stays asserted until the ring has run one stage, because it also
  // shorts the tail-bias filter in ring_tune, which can only charge once ring_en is high.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage      <= OFF;
      timer      <= '0;
      bias_en    <= 1'b0;
      fast_start <= 1'b0;
      ldo_en     <= 1'b0;
      ring_en    <= 1'b0;
      ready      <= 1'b0;
    end else begin
      stage      <= stage_next;
      timer      <= timer_next;
      bias_en    <= stage_next != OFF;
      fast_start <= stage_next == BIAS || stage_next == REGULATOR || stage_next == RING_FAST;
      ldo_en     <= stage_next != OFF && stage_next != BIAS;
      ring_en    <= stage_next == RING_FAST || stage_next == RING || stage_next == READY;
      ready      <= stage_next == READY;
    end
  end

endmodule
