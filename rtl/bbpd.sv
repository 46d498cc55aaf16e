module bbpd (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       read_valid,
  input  logic [1:0] period,
  input  logic [7:0] votes,
  output logic       update,
  output logic       up,
  output logic       down
);

  // late - early over W words is sum(p) - 4W, p being a word's late disagreements and early
  // agreements; the last word's sorted votes meet a one-hot threshold left by the earlier words,
  // so no adder sits between the slicer words and the phase select
  localparam int LOW = -8;
  localparam int SPAN = 25;

  // Batcher's odd-even merge network for eight inputs: 19 exchanges, pair k at bits 6k+5:6k
  localparam logic [113:0] NETWORK = {
    3'd5, 3'd6, 3'd3, 3'd4, 3'd1, 3'd2, 3'd3, 3'd5, 3'd2, 3'd4, 3'd3, 3'd7, 3'd2, 3'd6, 3'd1, 3'd5,
    3'd0, 3'd4, 3'd5, 3'd6, 3'd1, 3'd2, 3'd5, 3'd7, 3'd4, 3'd6, 3'd1, 3'd3, 3'd0, 3'd2, 3'd6, 3'd7,
    3'd4, 3'd5, 3'd2, 3'd3, 3'd0, 3'd1};

  logic [7:0]      sorted;
  logic [9:0]      at_least;
  logic [7:0]      sorted_q;
  logic [3:0]      ones;
  logic            above, below;
  logic [SPAN-1:0] left, start, rest;
  logic [1:0]      cycle, last;
  logic            high, low;

  always_comb begin
    case (period)
      2'd0:    last = 2'd0;
      2'd1:    last = 2'd1;
      default: last = 2'd3;
    endcase
    start = '0;
    start[4 * (int'(last) + 1) - LOW] = 1'b1;
  end

  always_comb begin
    sorted = votes;
    for (int k = 0; k < 19; k++) begin
      high = sorted[NETWORK[6 * k + 3 +: 3]] | sorted[NETWORK[6 * k +: 3]];
      low  = sorted[NETWORK[6 * k + 3 +: 3]] & sorted[NETWORK[6 * k +: 3]];
      sorted[NETWORK[6 * k + 3 +: 3]] = high;
      sorted[NETWORK[6 * k +: 3]]     = low;
    end
  end

  // p > L for up, p < L for down, with L the one-hot threshold
  always_comb begin
    at_least = {1'b0, sorted_q, 1'b1};
    above = 1'b0;
    below = 1'b0;
    for (int i = 0; i < SPAN; i++) begin
      if (i + LOW < 0)
        above = above | left[i];
      else if (i + LOW < 8)
        above = above | (left[i] & at_least[i + LOW + 1]);
      if (i + LOW > 8)
        below = below | left[i];
      else if (i + LOW > 0)
        below = below | (left[i] & !at_least[i + LOW]);
    end

    update = enable && read_valid && cycle >= last;
    up     = update && above;
    down   = update && below;
  end

  // L - p for the next word
  always_comb begin
    ones = '0;
    for (int j = 1; j < 9; j++)
      if (sorted_q[j - 1])
        ones = 4'(j);
    rest = left >> ones;
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      sorted_q <= '0;
    else
      sorted_q <= sorted;

  // cycles without read data neither count nor advance the update
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      left  <= '0;
      cycle <= '0;
    end else if (!enable || update) begin
      left  <= start;
      cycle <= '0;
    end else if (read_valid) begin
      left  <= rest;
      cycle <= cycle + 2'd1;
    end
  end

endmodule
