// Band sweep and search

module culvr_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic [2:0] m,
    input  logic       force_band,
    input  logic [3:0] forced_band,
    input  logic       retune,
    input  logic       relock,
    input  logic [7:0] count,
    input  logic [3:0] table_index,
    output logic [7:0] table_data,
    output logic [3:0] band,
    output logic       loop_en,
    output logic       preset,
    output logic       div_hold,
    output logic       cnt_en,
    output logic       cnt_gate,
    output logic       cnt_clear,
    output logic       closed,
    output logic       cal_fail
);

  localparam int GATE_CYCLES = 16;
  localparam int OPEN_CYCLES = 2;
  localparam int MAX_JUMPS = 3;
  localparam int MAX_STEPS = 4;

  typedef enum logic [2:0] {
    IDLE,
    OPEN,
    COUNT,
    DECIDE,
    CLOSED
  } state_t;

  typedef enum logic [1:0] {
    SWEEP,
    SEARCH,
    FORCED
  } mode_t;

  // Typical-corner counts at the preset Vi (f x 32 ns, rounded) from one signoff sim of
  // the bands bench at the typical corner, schematics of commit 5464465. Band 15 comes
  // from the same run folder, whose deck was run by hand after the bench hit its time
  // bound. The start-up sweep rewrites them.
  function automatic logic [7:0] typical_count(input logic [3:0] code);
    case (code)
      4'd0:    typical_count = 8'd193;
      4'd1:    typical_count = 8'd166;
      4'd2:    typical_count = 8'd143;
      4'd3:    typical_count = 8'd126;
      4'd4:    typical_count = 8'd112;
      4'd5:    typical_count = 8'd101;
      4'd6:    typical_count = 8'd91;
      4'd7:    typical_count = 8'd84;
      4'd8:    typical_count = 8'd77;
      4'd9:    typical_count = 8'd71;
      4'd10:   typical_count = 8'd66;
      4'd11:   typical_count = 8'd62;
      4'd12:   typical_count = 8'd58;
      4'd13:   typical_count = 8'd55;
      4'd14:   typical_count = 8'd52;
      default: typical_count = 8'd49;
    endcase
  endfunction

  state_t state, state_next;
  mode_t mode, mode_next;
  logic [4:0] phase, phase_next;
  logic [3:0] band_next;
  logic [7:0] sweep[16];
  logic [7:0] live[16];
  logic [15:0] counted, counted_next;
  logic [1:0] jumps, jumps_next;
  logic [2:0] steps, steps_next;
  logic [3:0] best_band, best_band_next;
  logic [8:0] best_error, best_error_next;
  logic cal_fail_next;
  logic write_live, write_sweep;
  logic [6:0] target;
  logic reading;

  // First guess, three pipeline stages behind the live table and N
  logic [8:0] pair_distance[8];
  logic pair_upper[8];
  logic [8:0] group_distance[2];
  logic [3:0] group_index[2];
  logic [3:0] guess_q;
  logic [1:0] guess_age;
  logic guess_fresh;

  // Terms of the band being counted
  logic [7:0] sweep_faster_q, sweep_here_q, sweep_slower_q;
  logic signed [9:0] step_faster, step_slower, larger_step;
  logic signed [9:0] step_faster_q, step_slower_q, tolerance_q;
  logic [7:0] live_faster_q, live_slower_q;
  logic counted_faster_q, counted_slower_q;

  // Terms of the count just read
  logic signed [9:0] error;
  logic [8:0] magnitude;
  logic [7:0] count_q;
  logic [8:0] magnitude_q;
  logic slower_q, dead_q, bracket_q, in_tolerance_q;
  logic end_band_q, beyond_end_q, end_close_q, better_q;
  logic seen_low, seen_high, seen_low_next, seen_high_next;

  // Moves
  logic signed [9:0] jump_step;
  logic [3:0] quotient_faster, quotient_slower;
  logic [4:0] jump_sum;
  logic [3:0] jump_band, step_band, nearest;

  assign target = {1'b1, m, 3'b000};
  assign table_data = live[table_index];
  assign reading = state == COUNT && phase == 5'(GATE_CYCLES + 1);
  assign guess_fresh = guess_age == 2'd3;

  // Find the live entry nearest 4N in three pipeline stages, lower band on a tie
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 8; i++) begin
        pair_distance[i] <= '1;
        pair_upper[i] <= 1'b0;
      end
      for (int i = 0; i < 2; i++) begin
        group_distance[i] <= '1;
        group_index[i] <= '0;
      end
      guess_q <= '0;
    end else begin
      for (int i = 0; i < 8; i++) begin
        logic [8:0] lower, upper;
        lower = (live[2*i] > {1'b0, target}) ? 9'(live[2*i] - target) : 9'(target - live[2*i]);
        upper = (live[2*i+1] > {1'b0, target}) ? 9'(live[2*i+1] - target) : 9'(target - live[2*i+1]);
        pair_upper[i] <= upper < lower;
        pair_distance[i] <= (upper < lower) ? upper : lower;
      end
      for (int i = 0; i < 2; i++) begin
        logic [1:0] best;
        best = 2'd0;
        for (int j = 1; j < 4; j++) begin
          if (pair_distance[4*i+j] < pair_distance[4*i+best]) best = 2'(j);
        end
        group_distance[i] <= pair_distance[4*i+best];
        group_index[i] <= {1'(i), best, pair_upper[4*i+best]};
      end
      guess_q <= (group_distance[1] < group_distance[0]) ? group_index[1] : group_index[0];
    end
  end

  // Count the edges since the table or N last moved, so a search never starts from a stale guess
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) guess_age <= '0;
    else if (write_live) guess_age <= 2'd0;
    else if (retune) guess_age <= 2'd1;
    else if (!guess_fresh) guess_age <= guess_age + 1'b1;
  end

  // Register the neighbours of the band in two steps after it is set, well before the read
  always_comb begin
    step_faster = 10'(sweep_faster_q) - 10'(sweep_here_q);
    step_slower = 10'(sweep_here_q) - 10'(sweep_slower_q);
    if (band == 4'd0) larger_step = step_slower;
    else if (band == 4'd15) larger_step = step_faster;
    else larger_step = (step_faster > step_slower) ? step_faster : step_slower;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sweep_faster_q <= '0;
      sweep_here_q <= '0;
      sweep_slower_q <= '0;
      step_faster_q <= '0;
      step_slower_q <= '0;
      tolerance_q <= '0;
      live_faster_q <= '0;
      live_slower_q <= '0;
      counted_faster_q <= 1'b0;
      counted_slower_q <= 1'b0;
    end else begin
      sweep_faster_q <= sweep[band-4'd1];
      sweep_here_q <= sweep[band];
      sweep_slower_q <= sweep[band+4'd1];
      step_faster_q <= step_faster;
      step_slower_q <= step_slower;
      tolerance_q <= (larger_step > 10'sd4) ? larger_step : 10'sd4;
      live_faster_q <= live[band-4'd1];
      live_slower_q <= live[band+4'd1];
      counted_faster_q <= band != 4'd0 && counted[band-4'd1];
      counted_slower_q <= band != 4'd15 && counted[band+4'd1];
    end
  end

  // Judge the count as it is read
  always_comb begin
    error = 10'(count) - 10'(target);
    magnitude = (error < 0) ? 9'(-error) : 9'(error);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_q <= '0;
      magnitude_q <= '0;
      slower_q <= 1'b0;
      dead_q <= 1'b0;
      bracket_q <= 1'b0;
      in_tolerance_q <= 1'b0;
      end_band_q <= 1'b0;
      beyond_end_q <= 1'b0;
      end_close_q <= 1'b0;
      better_q <= 1'b0;
    end else if (reading) begin
      count_q <= count;
      magnitude_q <= magnitude;
      slower_q <= error > 0;

      // Judge a dead ring from raw counts only, never from the live table
      dead_q <= count == 8'd0 || (counted_faster_q && live_faster_q < count)
          || (counted_slower_q && live_slower_q > count);

      // Look for a band counted earlier in this search on the other side of 4N
      bracket_q <= (error > 0 && seen_low) || (error < 0 && seen_high);

      in_tolerance_q <= {1'b0, magnitude, 1'b0} <= 11'(tolerance_q);
      end_band_q <= band == 4'd0 || band == 4'd15;
      beyond_end_q <= (band == 4'd0 && error < 0) || (band == 4'd15 && error > 0);
      end_close_q <= 13'(magnitude) * 13'd10 <= 13'(target);
      better_q <= magnitude < best_error;
    end
  end

  // Jump by round(error / step) with the sweep step toward 4N, clamped to the bank.
  // Both directions are worked out side by side to keep the sign off the long path.
  always_comb begin
    jump_step = slower_q ? step_slower_q : step_faster_q;
    quotient_faster = 4'd0;
    quotient_slower = 4'd0;
    for (int k = 1; k < 16; k++) begin
      if (14'(magnitude_q) * 14'd2 >= 14'(2 * k - 1) * 14'(step_faster_q)) quotient_faster = 4'(k);
      if (14'(magnitude_q) * 14'd2 >= 14'(2 * k - 1) * 14'(step_slower_q)) quotient_slower = 4'(k);
    end
    jump_sum = 5'(band) + 5'(quotient_slower);
    if (slower_q) jump_band = (jump_sum > 5'd15) ? 4'd15 : 4'(jump_sum);
    else jump_band = (quotient_faster > band) ? 4'd0 : band - quotient_faster;
    step_band = slower_q ? band + 4'd1 : band - 4'd1;
    nearest = better_q ? band : best_band;
  end

  // Next state
  always_comb begin
    state_next = state;
    mode_next = mode;
    phase_next = phase;
    band_next = band;
    counted_next = counted;
    seen_low_next = seen_low;
    seen_high_next = seen_high;
    jumps_next = jumps;
    steps_next = steps;
    best_band_next = best_band;
    best_error_next = best_error;
    cal_fail_next = cal_fail;
    write_live = 1'b0;
    write_sweep = 1'b0;

    case (state)
      IDLE:
        if (ready) begin
          state_next = OPEN;
          mode_next = SWEEP;
          phase_next = '0;
        end
      OPEN: begin
        if (mode == SWEEP) band_next = 4'd0;
        else if (mode == FORCED) band_next = forced_band;
        else band_next = guess_q;
        if (phase >= 5'(OPEN_CYCLES - 1) && (guess_fresh || mode != SEARCH)) begin
          if (mode == FORCED) state_next = CLOSED;
          else state_next = COUNT;
          phase_next = 5'd1;
        end else begin
          phase_next = phase + 1'b1;
        end
      end
      COUNT:
        if (phase == 5'(GATE_CYCLES + 1)) begin
          state_next = DECIDE;
          phase_next = '0;
        end else begin
          phase_next = phase + 1'b1;
        end
      // Decide in the clear cycle, so that a new band takes effect as the gate opens
      DECIDE: begin
        write_live = 1'b1;
        write_sweep = mode == SWEEP;
        counted_next[band] = mode == SEARCH;
        seen_low_next = seen_low || (mode == SEARCH && !slower_q);
        seen_high_next = seen_high || (mode == SEARCH && (slower_q || magnitude_q == 0));
        phase_next = 5'd1;
        state_next = COUNT;
        if (mode == SWEEP) begin
          if (band == 4'd15) begin
            state_next = OPEN;
            if (force_band) mode_next = FORCED;
            else mode_next = SEARCH;
            phase_next = '0;
          end else begin
            band_next = band + 4'd1;
          end
        end else begin
          best_band_next = nearest;
          best_error_next = better_q ? magnitude_q : best_error;
          if (dead_q) begin
            state_next = CLOSED;
            band_next = nearest;
            cal_fail_next = 1'b1;
          end else if (in_tolerance_q) begin
            state_next = CLOSED;
          end else if (bracket_q) begin
            state_next = CLOSED;
            band_next = nearest;
          end else if (end_band_q && end_close_q) begin
            state_next = CLOSED;
          end else if (beyond_end_q) begin
            state_next = CLOSED;
            band_next = nearest;
            cal_fail_next = 1'b1;
          end else if (jumps < 2'(MAX_JUMPS)) begin
            jumps_next = jumps + 1'b1;
            if (jump_step <= 0) begin
              state_next = CLOSED;
              band_next = nearest;
              cal_fail_next = 1'b1;
            end else begin
              band_next = jump_band;
            end
          end else if (steps < 3'(MAX_STEPS)) begin
            steps_next = steps + 1'b1;
            band_next = step_band;
          end else begin
            state_next = CLOSED;
            band_next = nearest;
            cal_fail_next = 1'b1;
          end
        end
      end
      default: ;
    endcase

    // Restart the search on a new N, a forced band or a loss of lock
    if ((retune || relock) && state != IDLE && mode != SWEEP) begin
      state_next = OPEN;
      if (force_band) mode_next = FORCED;
      else mode_next = SEARCH;
      phase_next = '0;
    end
    if (state_next == OPEN) begin
      counted_next = '0;
      seen_low_next = 1'b0;
      seen_high_next = 1'b0;
      jumps_next = '0;
      steps_next = '0;
      best_error_next = '1;
      cal_fail_next = 1'b0;
    end

    if (!ready) begin
      state_next = IDLE;
      phase_next = '0;
    end
  end

  // State and outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      mode       <= SWEEP;
      phase      <= '0;
      band       <= 4'd0;
      counted    <= '0;
      seen_low   <= 1'b0;
      seen_high  <= 1'b0;
      jumps      <= '0;
      steps      <= '0;
      best_band  <= 4'd0;
      best_error <= '1;
      cal_fail   <= 1'b0;
      loop_en    <= 1'b0;
      preset     <= 1'b0;
      div_hold   <= 1'b1;
      cnt_en     <= 1'b0;
      cnt_gate   <= 1'b0;
      cnt_clear  <= 1'b1;
      closed     <= 1'b0;
    end else begin
      state      <= state_next;
      mode       <= mode_next;
      phase      <= phase_next;
      band       <= band_next;
      counted    <= counted_next;
      seen_low   <= seen_low_next;
      seen_high  <= seen_high_next;
      jumps      <= jumps_next;
      steps      <= steps_next;
      best_band  <= best_band_next;
      best_error <= best_error_next;
      cal_fail   <= cal_fail_next;

      loop_en   <= state_next == CLOSED;
      preset    <= state_next == OPEN || state_next == COUNT || state_next == DECIDE;
      div_hold  <= state_next != CLOSED;
      cnt_en    <= (state_next == OPEN || state_next == COUNT || state_next == DECIDE)
          && mode_next != FORCED;
      cnt_gate  <= state_next == COUNT && phase_next <= 5'(GATE_CYCLES);
      cnt_clear <= !(state_next == COUNT);
      closed    <= state_next == CLOSED;
    end
  end

  // Table copies
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int b = 0; b < 16; b++) begin
        sweep[b] <= typical_count(4'(b));
        live[b]  <= typical_count(4'(b));
      end
    end else begin
      if (write_live) live[band] <= count_q;
      if (write_sweep) sweep[band] <= count_q;
    end
  end

endmodule
