module bbpd (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       read_valid,
  input  logic [1:0] period,
  input  logic [3:0] centre,
  input  logic [3:0] early,
  input  logic [3:0] late,
  output logic       update,
  output logic       up,
  output logic       down
);

  logic [4:0] early_count, late_count;
  logic [4:0] early_next, late_next;
  logic [1:0] cycle, last;

  function automatic logic [2:0] ones(input logic [3:0] value);
    return {2'b0, value[0]} + {2'b0, value[1]} + {2'b0, value[2]} + {2'b0, value[3]};
  endfunction

  // update every 8, 16 or 32 bits (one, two or four rclk cycles)
  always_comb begin
    case (period)
      2'd0:    last = 2'd0;
      2'd1:    last = 2'd1;
      default: last = 2'd3;
    endcase
    early_next = early_count + {2'b0, ones(early ^ centre)};
    late_next  = late_count + {2'b0, ones(late ^ centre)};
  end

  // the vote goes straight to the filter's register, which keeps the loop latency near one rclk
  assign update = enable && read_valid && cycle >= last;
  assign up     = update && late_next > early_next;
  assign down   = update && early_next > late_next;

  // cycles without read data neither count nor advance the period
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      early_count <= '0;
      late_count  <= '0;
      cycle       <= '0;
    end else if (!enable || (read_valid && update)) begin
      early_count <= '0;
      late_count  <= '0;
      cycle       <= '0;
    end else if (read_valid) begin
      early_count <= early_next;
      late_count  <= late_next;
      cycle       <= cycle + 2'd1;
    end
  end

endmodule
