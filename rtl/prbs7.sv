module prbs7 (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        send,
  output logic [15:0] pattern,
  input  logic        check,
  input  logic [15:0] word,
  output logic        error
);

  // bit 0 of a word is the earliest; b[n] = b[n-7] ^ b[n-6]
  logic [6:0]  state;
  logic [22:0] sent;
  logic [22:0] received;
  logic [15:0] wrong;
  logic [6:0]  previous;
  logic        primed;

  always_comb begin
    sent = {16'b0, state};
    for (int i = 7; i < 23; i++)
      sent[i] = sent[i - 7] ^ sent[i - 6];

    received = {word, previous};
    for (int i = 7; i < 23; i++)
      wrong[i - 7] = received[i] ^ received[i - 7] ^ received[i - 6];
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state   <= 7'h7f;
      pattern <= '0;
    end else if (send) begin
      state   <= sent[22:16];
      pattern <= sent[22:7];
    end
  end

  // self-synchronising: the first word after enable only fills the history
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      previous <= '0;
      primed   <= 1'b0;
      error    <= 1'b0;
    end else if (!check) begin
      primed <= 1'b0;
      error  <= 1'b0;
    end else begin
      previous <= word[15:9];
      primed   <= 1'b1;
      if (primed && |wrong)
        error <= 1'b1;
    end
  end

endmodule
