module word_slip (
  input  logic              rclk,
  input  logic              rclk_reset_n,
  input  logic [7:0]        bits,
  input  logic              search,
  input  logic              clear,
  input  logic signed [7:0] wraps,
  output logic              aligned,
  output logic [1:0]        write_gray,
  output logic              drift,
  input  logic              wclk,
  input  logic              wclk_reset_n,
  input  logic [1:0]        read_pointer,
  output logic [15:0]       word
);

  // first word of the 64-bit training frame, bit 0 first
  localparam logic [15:0] MARKER = 16'h9238;
  localparam logic signed [7:0] DRIFT_WRAPS = 8'sd4;

  typedef enum logic [1:0] {SEARCH, CONFIRM, ALIGNED} align_state_t;

  align_state_t     state;
  logic [15:0]      previous;
  logic [23:0]      window;
  logic [8:1]       match, matched;
  logic [3:0]       found;
  logic [3:0]       offset;
  logic             phase;
  logic             word_phase;
  logic [2:0]       countdown;
  logic [1:0]       write_pointer;
  logic [3:0][15:0] ring;
  logic [15:0]      assembled;

  // window[7:0] is the oldest rclk word; a word whose last bit sits in the newest
  // word starts at bit 1 to 8 of the window
  always_comb begin
    window = {bits, previous};
    for (int j = 1; j <= 8; j++)
      match[j] = window[j +: 16] == MARKER;
    found = '0;
    for (int j = 8; j >= 1; j--)
      if (matched[j])
        found = 4'(j);
    assembled = window[{1'b0, offset} +: 16];
  end

  always_ff @(posedge rclk or negedge rclk_reset_n) begin
    if (!rclk_reset_n) begin
      previous <= '0;
      phase    <= 1'b0;
      matched  <= '0;
    end else begin
      previous <= window[23:8];
      phase    <= ~phase;
      matched  <= match;
    end
  end

  // alignment: two markers one frame (eight rclk cycles) apart, seen a cycle late; the words
  // after the second marker fill slots 1, 2, 3 and the next marker slot 0
  always_ff @(posedge rclk or negedge rclk_reset_n) begin
    if (!rclk_reset_n) begin
      state         <= SEARCH;
      offset        <= 4'd1;
      word_phase    <= 1'b0;
      countdown     <= '0;
      aligned       <= 1'b0;
      write_pointer <= '0;
      write_gray    <= '0;
      ring          <= '0;
    end else if (clear) begin
      state         <= SEARCH;
      aligned       <= 1'b0;
      write_pointer <= '0;
      write_gray    <= '0;
    end else begin
      case (state)
        SEARCH:
          if (search && found != 4'd0) begin
            offset     <= found;
            word_phase <= ~phase;
            countdown  <= 3'd7;
            state      <= CONFIRM;
          end
        CONFIRM: begin
          countdown <= countdown - 3'd1;
          if (countdown == 3'd0) begin
            if (matched[offset]) begin
              write_pointer <= 2'd1;
              write_gray    <= 2'b01;
              aligned       <= 1'b1;
              state         <= ALIGNED;
            end else begin
              state <= SEARCH;
            end
          end
        end
        default:
          if (phase == word_phase) begin
            ring[write_pointer] <= assembled;
            write_pointer       <= write_pointer + 2'd1;
            write_gray          <= (write_pointer + 2'd1) ^ ((write_pointer + 2'd1) >> 1);
          end
      endcase
    end
  end

  always_ff @(posedge rclk or negedge rclk_reset_n) begin
    if (!rclk_reset_n)
      drift <= 1'b0;
    else if (clear)
      drift <= 1'b0;
    else if (wraps > DRIFT_WRAPS || wraps < -DRIFT_WRAPS)
      drift <= 1'b1;
  end

  // read side stays on its wclk cycle
  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n)
      word <= '0;
    else
      word <= ring[read_pointer];
  end

endmodule
