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

  typedef enum logic [2:0] {COLLECT, SCAN, WALK, DONE} train_state_t;

  logic [1:0]        last_mode;
  logic signed [2:0] count;
  logic signed [2:0] threshold;
  logic              tracking;
  logic              walking;
  logic              step_up, step_down;
  logic signed [5:0] step;
  logic [11:0]       position, above, below;
  logic [11:0]       next;

  logic [3:0]        window_count;
  logic signed [5:0] moved;
  logic [1:0]        quiet;

  train_state_t      train_state;
  logic [5:0]        samples;
  logic [8:0][5:0]   histogram;
  logic signed [6:0] offset;
  logic [3:0]        bin;
  logic [3:0]        scan;
  logic [6:0]        total;
  logic signed [3:0] median;
  logic signed [6:0] aim;

  function automatic logic [11:0] gray(input logic [11:0] value);
    return value ^ (value >> 1);
  endfunction

  // the position's neighbours are kept in registers, so a vote only steers multiplexers
  always_comb begin
    // acquisition steps on every vote: a jitter tone locked to the training frame can make
    // the votes alternate INC, DEC on a crossing, which a deeper filter never leaves
    threshold = (mode == LOCK || depth == 2'd0) ? 3'sd1 : $signed({1'b0, depth});
    walking   = update && mode == TRAIN && train_state == WALK;
    tracking  = update && !walking && (mode == LOCK || mode == MISSION || mode == TRAIN);
    step_up   = 1'b0;
    step_down = 1'b0;
    if (tracking) begin
      step_up   = up && (count + 3'sd1 >= threshold);
      step_down = down && (count - 3'sd1 <= -threshold);
    end else if (walking) begin
      step_up   = offset < aim;
      step_down = offset > aim;
    end
    step = step_up ? 6'sd1 : step_down ? -6'sd1 : 6'sd0;
    next = step_up ? above : step_down ? below : position;
  end

  // phase code, wraps and filter
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      last_mode     <= IDLE;
      count         <= '0;
      position      <= '0;
      above         <= 12'd1;
      below         <= 12'hfff;
      select        <= '0;
      position_gray <= '0;
    end else begin
      last_mode <= mode;
      if (mode == MISSION && last_mode != MISSION) begin
        position <= {8'd0, next[3:0]};
        above    <= {7'd0, {1'b0, next[3:0]} + 5'd1};
        below    <= (next[3:0] == 4'd0) ? 12'hfff : {8'd0, next[3:0] - 4'd1};
      end else begin
        position <= next;
        above    <= step_up ? above + 12'd1 : step_down ? position : above;
        below    <= step_up ? position : step_down ? below - 12'd1 : below;
      end
      select        <= next[3:0] ^ (next[3:0] >> 1);
      position_gray <= gray(next);

      if (mode != last_mode || step_up || step_down)
        count <= '0;
      else if (tracking && up)
        count <= count + 3'sd1;
      else if (tracking && down)
        count <= count - 3'sd1;
    end
  end

  assign wraps = position[11:4];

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
    end else if (update) begin
      window_count <= window_count + 4'd1;
      if (window_count == 4'(WINDOW - 1)) begin
        moved <= step;
        if (moved <= QUIET_STEPS && moved >= -QUIET_STEPS)
          quiet <= (quiet == 2'd2) ? quiet : quiet + 2'd1;
        else
          quiet <= '0;
      end else begin
        moved <= moved + step;
      end
    end
  end

  assign hold = quiet == 2'd2;

  // median of the codes visited after lock, relative to the first, clamped to +-4
  always_comb begin
    aim = {{3{median[3]}}, median};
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
      samples     <= '0;
      histogram   <= '0;
      offset      <= '0;
      scan        <= '0;
      total       <= '0;
      median      <= '0;
      settled     <= 1'b0;
    end else if (mode != TRAIN) begin
      train_state <= COLLECT;
      samples     <= '0;
      histogram   <= '0;
      offset      <= '0;
      scan        <= '0;
      total       <= '0;
      settled     <= 1'b0;
    end else begin
      offset <= offset + {step[5], step};
      case (train_state)
        COLLECT:
          if (update) begin
            histogram[bin] <= histogram[bin] + 6'd1;
            samples        <= samples + 6'd1;
            if (samples == 6'(SAMPLES - 1))
              train_state <= SCAN;
          end

        // one bin a cycle, to keep the adders out of one rclk period
        SCAN:
          if (total + {1'b0, histogram[scan]} >= 7'(SAMPLES / 2)) begin
            median      <= 4'(scan - 4'd4);
            train_state <= WALK;
          end else begin
            total <= total + {1'b0, histogram[scan]};
            scan  <= scan + 4'd1;
          end

        WALK:
          if (offset == aim) begin
            train_state <= DONE;
            settled     <= 1'b1;
          end

        default:
          settled <= 1'b1;
      endcase
    end
  end

endmodule
