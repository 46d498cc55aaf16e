module zq_fsm (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic [7:0] limit,
  input  logic       compare,
  input  logic       valid,
  output logic       strobe,
  output logic       select,
  output logic       busy,
  output logic [6:0] pd_code,
  output logic [6:0] pu_code,
  output logic       done,
  output logic       range,
  output logic       timeout,
  output logic       load
);

  localparam logic [6:0] RESET_CODE = 7'd64;
  localparam int         CYCLE = 16;

  logic [3:0] phase;
  logic [7:0] cycles;
  logic [1:0] valid_sync, compare_sync;
  logic       first;
  logic       rising;
  logic [6:0] code;
  logic       hit;
  logic       go_up;
  logic       finished;
  logic       exhausted;
  logic [6:0] final_code;
  logic [6:0] next_code;

  // the pull-down ends at its weakest code that pulls the pad below vhalfq, the pull-up
  // at its weakest code that holds the inner node above it
  always_comb begin
    hit        = select ? compare_sync[1] : !compare_sync[1];
    go_up      = first ? !hit : rising;
    finished   = 1'b0;
    exhausted  = 1'b0;
    final_code = code;
    next_code  = code;
    if (go_up) begin
      if (hit)
        finished = 1'b1;
      else if (code == 7'd127) begin
        finished  = 1'b1;
        exhausted = 1'b1;
      end else
        next_code = code + 7'd1;
    end else begin
      if (!hit) begin
        finished   = 1'b1;
        final_code = code + 7'd1;
      end else if (code == 7'd0) begin
        finished  = 1'b1;
        exhausted = 1'b1;
      end else
        next_code = code - 7'd1;
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      valid_sync   <= '0;
      compare_sync <= '0;
    end else begin
      valid_sync   <= {valid_sync[0], valid};
      compare_sync <= {compare_sync[0], compare};
    end
  end

  // comparator cycle: half settling with the clock low, half evaluating
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      busy    <= 1'b0;
      select  <= 1'b0;
      strobe  <= 1'b0;
      phase   <= '0;
      cycles  <= '0;
      first   <= 1'b1;
      rising  <= 1'b1;
      code    <= RESET_CODE;
      pd_code <= RESET_CODE;
      pu_code <= RESET_CODE;
      done    <= 1'b0;
      range   <= 1'b0;
      timeout <= 1'b0;
      load    <= 1'b0;
    end else begin
      load <= 1'b0;
      if (!busy) begin
        strobe <= 1'b0;
        if (start) begin
          busy    <= 1'b1;
          select  <= 1'b0;
          phase   <= '0;
          cycles  <= '0;
          first   <= 1'b1;
          code    <= RESET_CODE;
          pd_code <= RESET_CODE;
          pu_code <= RESET_CODE;
          done    <= 1'b0;
          range   <= 1'b0;
          timeout <= 1'b0;
        end
      end else begin
        phase  <= phase + 4'd1;
        strobe <= phase + 4'd1 >= 4'(CYCLE / 2);
        if (phase == 4'(CYCLE - 1)) begin
          cycles <= cycles + 8'd1;
          if (cycles + 8'd1 >= limit) begin
            // no decision in time: the reset codes stay
            busy    <= 1'b0;
            strobe  <= 1'b0;
            pd_code <= RESET_CODE;
            pu_code <= RESET_CODE;
            done    <= 1'b1;
            timeout <= 1'b1;
          end else if (valid_sync[1]) begin
            first  <= finished;
            rising <= go_up;
            if (exhausted)
              range <= 1'b1;
            if (!finished) begin
              code <= next_code;
              if (select)
                pu_code <= next_code;
              else
                pd_code <= next_code;
            end else if (!select) begin
              pd_code <= final_code;
              pu_code <= RESET_CODE;
              code    <= RESET_CODE;
              select  <= 1'b1;
            end else begin
              pu_code <= final_code;
              busy    <= 1'b0;
              strobe  <= 1'b0;
              done    <= 1'b1;
              load    <= 1'b1;
            end
          end
        end
      end
    end
  end

endmodule
