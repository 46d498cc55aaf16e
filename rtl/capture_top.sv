module capture_top (
  input  logic         wclk,
  input  logic         reset_n,

  input  logic [7:0]   rclk,
  input  logic [31:0]  even,
  input  logic [31:0]  odd,
  input  logic [31:0]  early,
  input  logic [31:0]  late,
  input  logic [7:0]   read_valid,
  output logic [31:0]  select,

  output logic [5:0]   vref_code,
  output logic [31:0]  trim_code,
  output logic [6:0]   pd_code,
  output logic [6:0]   pu_code,

  output logic         zq_strobe,
  output logic         zq_select,
  input  logic         zq_compare,
  input  logic         zq_valid,

  input  logic [5:0]   address,
  input  logic         write,
  input  logic [7:0]   write_data,
  output logic [7:0]   read_data,

  input  logic         train_start,
  input  logic         pattern_send,
  input  logic         pattern_check,
  output logic [127:0] pattern,
  output logic [127:0] word,
  output logic         word_valid,
  output logic [7:0]   status
);

  localparam int BITS = 8;
  localparam logic [1:0] IDLE = 2'b00, LOCK = 2'b01, TRAIN = 2'b11;

  logic [5:0]       vref;
  logic [7:0][3:0]  trim;
  logic [1:0]       depth;
  logic [1:0]       period;
  logic [6:0]       zq_pd, zq_pu, zq_pd_search, zq_pu_search;
  logic [7:0]       zq_limit;
  logic             zq_start, zq_busy, zq_done, zq_range, zq_timeout, zq_load;
  logic             load, pointer_load, trained;
  logic [1:0]       mode;
  logic [1:0]       read_pointer;
  logic [7:0][7:0]  phase;
  logic [BITS-1:0]  hold_sync, aligned_sync, drift_sync, prbs_error;
  logic [1:0]       write_sync;

  function automatic logic [11:0] binary(input logic [11:0] gray);
    logic [11:0] value;
    value[11] = gray[11];
    for (int i = 10; i >= 0; i--)
      value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  // wclk domain: registers, ZQ and sequencer
  regs registers (
    .clock(wclk), .reset_n, .address, .write, .write_data, .read_data,
    .vref, .trim, .depth, .period, .zq_pd, .zq_pu, .zq_limit,
    .zq_load, .zq_pd_found(zq_pd_search), .zq_pu_found(zq_pu_search),
    .phase, .status
  );

  zq_fsm zq (
    .clock(wclk), .reset_n, .start(zq_start), .limit(zq_limit),
    .compare(zq_compare), .valid(zq_valid), .strobe(zq_strobe), .select(zq_select), .busy(zq_busy),
    .pd_code(zq_pd_search), .pu_code(zq_pu_search), .done(zq_done), .range(zq_range),
    .timeout(zq_timeout), .load(zq_load)
  );

  sequencer control (
    .clock(wclk), .reset_n, .train_start, .zq_busy, .hold(&hold_sync), .aligned(&aligned_sync),
    .zq_start, .load, .mode, .pointer_load, .trained
  );

  assign pd_code = zq_busy ? zq_pd_search : zq_pd;
  assign pu_code = zq_busy ? zq_pu_search : zq_pu;
  assign status  = {2'b0, |prbs_error, |drift_sync, trained, zq_timeout, zq_range, zq_done};

  // codes reach the slice at training start
  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      vref_code <= 6'd32;
      trim_code <= {8{4'b0101}};
    end else if (load) begin
      vref_code <= vref;
      trim_code <= trim;
    end
  end

  // read pointer loaded with the slot that bit 0 writes next, as last seen, so that every
  // slot is read 15 to 25 ns after its write
  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      read_pointer <= '0;
      word_valid   <= 1'b0;
    end else begin
      read_pointer <= pointer_load ? {write_sync[1], write_sync[1] ^ write_sync[0]} : read_pointer + 2'd1;
      word_valid   <= trained;
    end
  end

  for (genvar b = 0; b < BITS; b++) begin : lane
    logic [1:0]        reset_sync;
    logic              rclk_reset_n;
    logic [1:0]        mode_meta, mode_rclk;
    logic [7:0]        bits;
    logic [7:0]        votes;

    // votes: late disagreements and early agreements with the centre slicer
    assign votes = {late[4 * b +: 4] ^ even[4 * b +: 4], ~(early[4 * b +: 4] ^ even[4 * b +: 4])};
    logic              valid_in;
    logic              update, up, down;
    logic [11:0]       position_gray;
    logic              hold, settled, aligned, drift;
    logic [1:0]        write_gray;
    logic [11:0]       gray_meta, gray_wclk, position_wclk;
    logic [2:0]        flag_meta, flag_wclk;
    logic signed [7:0] wraps;

    always_ff @(posedge rclk[b] or negedge reset_n)
      if (!reset_n)
        reset_sync <= '0;
      else
        reset_sync <= {reset_sync[0], 1'b1};
    assign rclk_reset_n = reset_sync[1];

    // slice words and wclk mode into rclk
    always_ff @(posedge rclk[b] or negedge rclk_reset_n) begin
      if (!rclk_reset_n) begin
        mode_meta <= IDLE;
        mode_rclk <= IDLE;
        bits      <= '0;
        valid_in  <= 1'b0;
      end else begin
        mode_meta <= mode;
        mode_rclk <= mode_meta;
        for (int k = 0; k < 4; k++) begin
          bits[2 * k]     <= even[4 * b + k];
          bits[2 * k + 1] <= odd[4 * b + k];
        end
        valid_in <= read_valid[b];
      end
    end

    bbpd detector (
      .clock(rclk[b]), .reset_n(rclk_reset_n), .enable(mode_rclk != IDLE), .read_valid(valid_in),
      .period, .votes, .update, .up, .down
    );

    loop_filter filter (
      .clock(rclk[b]), .reset_n(rclk_reset_n), .mode(mode_rclk), .depth, .update, .up, .down,
      .select(select[4 * b +: 4]), .wraps, .position_gray, .hold, .settled
    );

    word_slip slip (
      .rclk(rclk[b]), .rclk_reset_n, .bits, .search(mode_rclk == TRAIN && settled),
      .clear(mode_rclk == IDLE || mode_rclk == LOCK), .wraps, .aligned, .write_gray, .drift,
      .wclk, .wclk_reset_n(reset_n), .read_pointer, .word(word[16 * b +: 16])
    );

    prbs7 prbs (
      .clock(wclk), .reset_n, .send(pattern_send), .pattern(pattern[16 * b +: 16]),
      .check(pattern_check && word_valid), .word(word[16 * b +: 16]), .error(prbs_error[b])
    );

    // rclk state into wclk; the position and pointer cross in Gray code
    always_ff @(posedge wclk or negedge reset_n) begin
      if (!reset_n) begin
        gray_meta <= '0;
        gray_wclk <= '0;
        flag_meta <= '0;
        flag_wclk <= '0;
      end else begin
        gray_meta <= position_gray;
        gray_wclk <= gray_meta;
        flag_meta <= {drift, aligned, hold};
        flag_wclk <= flag_meta;
      end
    end

    // the pointer's first stage is on the falling edge to centre the read in the ring
    if (b == 0) begin : reference
      logic [1:0] write_meta;

      always_ff @(negedge wclk or negedge reset_n)
        if (!reset_n)
          write_meta <= '0;
        else
          write_meta <= write_gray;

      always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n)
          write_sync <= '0;
        else
          write_sync <= write_meta;
    end

    assign position_wclk = binary(gray_wclk);

    assign hold_sync[b]    = flag_wclk[0];
    assign aligned_sync[b] = flag_wclk[1];
    assign drift_sync[b]   = flag_wclk[2];

    // PHASE: wrap count saturated to four signed bits, then the code
    always_comb begin
      if ($signed(position_wclk[11:4]) > 8'sd7)
        phase[b] = {4'd7, position_wclk[3:0]};
      else if ($signed(position_wclk[11:4]) < -8'sd8)
        phase[b] = {4'd8, position_wclk[3:0]};
      else
        phase[b] = {position_wclk[7:4], position_wclk[3:0]};
    end
  end

endmodule
