`timescale 1ps / 1ps

module bench_top;

  logic         wclk = 1'b0;
  logic         reset_n;
  logic [7:0]   rclk;
  logic [31:0]  even, odd, early, late;
  logic [7:0]   read_valid;
  logic [31:0]  select;
  logic [5:0]   vref_code;
  logic [31:0]  trim_code;
  logic [6:0]   pd_code, pu_code;
  logic         zq_strobe, zq_select, zq_compare, zq_valid;
  logic [5:0]   address;
  logic         write;
  logic [7:0]   write_data, read_data;
  logic         train_start, pattern_send, pattern_check;
  logic [127:0] pattern, word;
  logic         word_valid;
  logic [7:0]   status;

  // wclk, 100 MHz from the DLL
  always #5000 wclk = ~wclk;

  capture_top capture (.*);

endmodule
