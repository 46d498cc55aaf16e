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
  localparam logic signed [11:0] QUIET_STEPS = 12'sd3;
  localparam int SAMPLES = 32;

  typedef enum logic [1:0] {COLLECT, WALK, DONE} train_state_t;

  logic [1:0]        last_mode;
  logic signed [2:0] count;
  logic signed [2:0] threshold;
  logic              step_up, step_down;
  logic              tracking;
  logic [11:0]       position;
  logic [11:0]       next;

  logic [3:0]        window_count;
  logic [11:0]       reference;
  logic [11:0]       moved;
  logic [1:0]        quiet;

  train_state_t      train_state;
  logic [5:0]        samples;
  logic [8:0][5:0]   histogram;
  logic [11:0]       offset;
  logic [3:0]        bin;
  logic [6:0]        total;
  logic signed [3:0] median;
  logic [11:0]       origin;
  logic [11:0]       target;
  logic              found;

  function automatic logic [11:0] gray(input logic [11:0] value);
    return value ^ (value >> 1);
  endfunction

  always_comb begin
    // acquisition steps on every vote: a jitter tone locked to the training frame can make
    // the votes alternate INC, DEC on a crossing, which a deeper filter never leaves
    threshold = (mode == LOCK || depth == 2'd0) ? 3'sd1 : $signed({1'b0, depth});
    tracking  = update && (mode == LOCK || mode == MISSION || (mode == TRAIN && train_state != WALK));
    step_up   = 1'b0;
    step_down = 1'b0;
    if (tracking) begin
      step_up   = up && (count + 3'sd1 >= threshold);
      step_down = down && (count - 3'sd1 <= -threshold);
    end else if (update && mode == TRAIN && train_state == WALK) begin
      step_up   = $signed(target - position) > 12'sd0;
      step_down = $signed(target - position) < 12'sd0;
    end
    next = position + (step_up ? 12'd1 : step_down ? 12'hfff : 12'd0);
  end

  // phase code, wraps and filter
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      last_mode     <= IDLE;
      count         <= '0;
      position      <= '0;
      select        <= '0;
      position_gray <= '0;
    end else begin
      last_mode <= mode;
      if (mode == MISSION && last_mode != MISSION)
        position <= {8'd0, next[3:0]};
      else
        position <= next;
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

  // hold: net movement within a few steps over two windows of updates
  always_comb moved = position - reference;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      window_count <= '0;
      reference    <= '0;
      quiet        <= '0;
    end else if (mode != LOCK) begin
      window_count <= '0;
      reference    <= position;
      quiet        <= '0;
    end else if (update) begin
      window_count <= window_count + 4'd1;
      if (window_count == 4'(WINDOW - 1)) begin
        reference <= position;
        if ($signed(moved) <= QUIET_STEPS && $signed(moved) >= -QUIET_STEPS)
          quiet <= (quiet == 2'd2) ? quiet : quiet + 2'd1;
        else
          quiet <= '0;
      end
    end
  end

  assign hold  = quiet == 2'd2;
  assign wraps = position[11:4];

  // median of the codes visited after lock, relative to the first, clamped to +-4
  always_comb begin
    offset = position - origin;
    if ($signed(offset) > 12'sd4)
      bin = 4'd8;
    else if ($signed(offset) < -12'sd4)
      bin = 4'd0;
    else
      bin = offset[3:0] + 4'd4;

    total  = '0;
    found  = 1'b0;
    median = 4'sd0;
    for (int i = 0; i < 9; i++) begin
      total = total + {1'b0, histogram[i]};
      if (!found && total >= 7'(SAMPLES / 2)) begin
        median = 4'(i - 4);
        found  = 1'b1;
      end
    end
    target = origin + {{8{median[3]}}, median};
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      train_state <= COLLECT;
      samples     <= '0;
      histogram   <= '0;
      origin      <= '0;
      settled     <= 1'b0;
    end else if (mode != TRAIN) begin
      train_state <= COLLECT;
      samples     <= '0;
      histogram   <= '0;
      origin      <= position;
      settled     <= 1'b0;
    end else begin
      case (train_state)
        COLLECT:
          if (update) begin
            histogram[bin] <= histogram[bin] + 6'd1;
            samples        <= samples + 6'd1;
            if (samples == 6'(SAMPLES - 1))
              train_state <= WALK;
          end
        WALK:
          if (position == target) begin
            train_state <= DONE;
            settled     <= 1'b1;
          end
        default:
          settled <= 1'b1;
      endcase
    end
  end

endmodule
