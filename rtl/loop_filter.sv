module loop_filter (
  input  logic               clock,
  input  logic               reset_n,
  input  logic [1:0]         mode,
  input  logic [1:0]         depth,
  input  logic               update,
  input  logic               up,
  input  logic               down,
  output logic [3:0]         select,
  output logic signed [7:0]  wraps,
  output logic [11:0]        position_gray,
  output logic               hold,
  output logic               settled
);

  // mode is Gray-coded so that it crosses from wclk one bit at a time
  localparam logic [1:0] IDLE = 2'b00, LOCK = 2'b01, TRAIN = 2'b11, MISSION = 2'b10;

  localparam int WINDOW = 16;
  localparam logic signed [5:0] QUIET_STEPS = 6'sd3;
  localparam int SAMPLES = 32;

  typedef enum logic [1:0] {COLLECT, SCAN, WALK, DONE} train_state_t;

  logic [1:0]        last_mode;
  logic signed [2:0] count;
  logic signed [2:0] threshold;
  logic              ready_up, ready_down;
  logic              tracking;
  logic              walking;
  logic              step_up, step_down;
  logic              stepped_up, stepped_down;
  logic              pending;
  logic [3:0]        code, above, below, next;
  logic [3:0]        gray_up, gray_down;
  logic signed [2:0] count_up, count_down;
  logic              wrapped_up, wrapped_down;
  logic [3:0]        code_late;

  logic [3:0]        window_count;
  logic signed [5:0] moved;
  logic [1:0]        quiet;

  train_state_t      train_state;
  logic [1:0]        counted;
  logic [5:0]        picked;
  logic [5:0]        samples;
  logic [8:0][5:0]   histogram;
  logic signed [6:0] offset;
  logic signed [6:0] offset_now;
  logic [3:0]        bin, counted_bin;
  logic [3:0]        scan;
  logic [6:0]        total;
  logic signed [3:0] median;
  logic signed [6:0] aim;
  logic              walk_armed, walk_up, walk_down;

  function automatic logic [11:0] gray(input logic [11:0] value);
    return value ^ (value >> 1);
  endfunction

  // only the 4-bit code and the select follow a vote in the same rclk; the wrap count, the
  // median's offset and the hold window take the step a cycle later
  always_comb begin
    // acquisition steps on every vote: a jitter tone locked to the training frame can make
    // the votes alternate INC, DEC on a crossing, which a deeper filter never leaves
    threshold  = (mode == LOCK || depth == 2'd0) ? 3'sd1 : $signed({1'b0, depth});
    ready_up   = count + 3'sd1 >= threshold;
    ready_down = count - 3'sd1 <= -threshold;
    offset_now = offset + (stepped_up ? 7'sd1 : stepped_down ? -7'sd1 : 7'sd0);
    aim        = {{3{median[3]}}, median};

    walking   = update && mode == TRAIN && train_state == WALK;
    tracking  = update && !walking && mode != IDLE;
    pending   = stepped_up || stepped_down;
    step_up   = tracking ? up && ready_up : walking && walk_armed && !pending && walk_up;
    step_down = tracking ? down && ready_down : walking && walk_armed && !pending && walk_down;
    above     = code + 4'd1;
    below     = code - 4'd1;
    next      = step_up ? above : step_down ? below : code;
    gray_up   = above ^ (above >> 1);
    gray_down = below ^ (below >> 1);
    count_up  = ready_up ? 3'sd0 : count + 3'sd1;
    count_down = ready_down ? 3'sd0 : count - 3'sd1;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      last_mode    <= IDLE;
      count        <= '0;
      code         <= '0;
      select       <= '0;
      stepped_up   <= 1'b0;
      stepped_down <= 1'b0;
    end else begin
      last_mode    <= mode;
      code         <= next;
      select       <= step_up ? gray_up : step_down ? gray_down : select;
      stepped_up   <= step_up;
      stepped_down <= step_down;

      if (mode != last_mode || walking)
        count <= '0;
      else if (tracking && up)
        count <= count_up;
      else if (tracking && down)
        count <= count_down;
    end
  end

  // wrap count a cycle after the code, restarted at zero when mission mode begins; the code
  // is delayed to match, so the crossing position moves one step at a time
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      wrapped_up    <= 1'b0;
      wrapped_down  <= 1'b0;
      wraps         <= '0;
      code_late     <= '0;
      position_gray <= '0;
    end else begin
      wrapped_up   <= step_up && code == 4'd15;
      wrapped_down <= step_down && code == 4'd0;
      code_late    <= code;
      if (mode == MISSION && last_mode != MISSION)
        wraps <= '0;
      else if (wrapped_up)
        wraps <= wraps + 8'sd1;
      else if (wrapped_down)
        wraps <= wraps - 8'sd1;
      position_gray <= gray({wraps, code_late});
    end
  end

  // hold: at most a few steps net in each of two windows of updates
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      window_count <= '0;
      moved        <= '0;
      quiet        <= '0;
    end else if (mode != LOCK) begin
      window_count <= '0;
      moved        <= '0;
      quiet        <= '0;
    end else begin
      moved <= moved + (stepped_up ? 6'sd1 : stepped_down ? -6'sd1 : 6'sd0);
      if (update) begin
        window_count <= window_count + 4'd1;
        if (window_count == 4'(WINDOW - 1)) begin
          moved <= '0;
          if (moved <= QUIET_STEPS && moved >= -QUIET_STEPS)
            quiet <= (quiet == 2'd2) ? quiet : quiet + 2'd1;
          else
            quiet <= '0;
        end
      end
    end
  end

  assign hold = quiet == 2'd2;

  // median of the codes visited after lock, relative to the first, clamped to +-4
  always_comb begin
    if (offset > 7'sd4)
      bin = 4'd8;
    else if (offset < -7'sd4)
      bin = 4'd0;
    else
      bin = offset[3:0] + 4'd4;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      train_state <= COLLECT;
      counted     <= '0;
      samples     <= '0;
      histogram   <= '0;
      offset      <= '0;
      counted_bin <= '0;
      picked      <= '0;
      scan        <= '0;
      total       <= '0;
      median      <= '0;
      settled     <= 1'b0;
      walk_armed  <= 1'b0;
      walk_up     <= 1'b0;
      walk_down   <= 1'b0;
    end else if (mode != TRAIN) begin
      train_state <= COLLECT;
      counted     <= '0;
      samples     <= '0;
      histogram   <= '0;
      offset      <= '0;
      scan        <= '0;
      total       <= '0;
      settled     <= 1'b0;
      walk_armed  <= 1'b0;
      walk_up     <= 1'b0;
      walk_down   <= 1'b0;
    end else begin
      offset      <= offset_now;

      // the walk compares the offset with the median a cycle ahead, because the compare, the
      // step and the select in one rclk missed the slow corner; the first cycle of the walk
      // waits for a compare made against the new median
      walk_armed  <= train_state == WALK;
      walk_up     <= offset_now < aim;
      walk_down   <= offset_now > aim;

      counted     <= {counted[0], update};
      counted_bin <= bin;
      case (train_state)
        // the offset one cycle after an update is the position that the update saw; its bin
        // is counted a cycle later
        COLLECT:
          if (counted[1]) begin
            histogram[counted_bin] <= histogram[counted_bin] + 6'd1;
            samples        <= samples + 6'd1;
            if (samples == 6'(SAMPLES - 1))
              train_state <= SCAN;
          end

        // one bin a cycle, picked and then added, so the total lags the scan by two bins
        SCAN: begin
          picked <= histogram[scan];
          scan   <= scan + 4'd1;
          if (scan != 4'd0)
            total <= total + {1'b0, picked};
          if (total >= 7'(SAMPLES / 2)) begin
            median      <= 4'(scan - 4'd6);
            train_state <= WALK;
          end
        end

        WALK:
          if (!pending && offset == aim) begin
            train_state <= DONE;
            settled     <= 1'b1;
          end

        default:
          settled <= 1'b1;
      endcase
    end
  end

endmodule
