module sequencer (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       train_start,
  input  logic       zq_busy,
  input  logic       hold,
  input  logic       aligned,
  output logic       zq_start,
  output logic       load,
  output logic [1:0] mode,
  output logic       pointer_load,
  output logic       trained
);

  // loop modes, Gray-coded in the order they are entered
  localparam logic [1:0] IDLE = 2'b00, LOCK = 2'b01, TRAIN = 2'b11, MISSION = 2'b10;

  typedef enum logic [2:0] {START_ZQ, WAIT_ZQ, WAIT_TRAIN, LOCKING, ALIGNING, POINTER, RUNNING} state_t;

  state_t state;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state        <= START_ZQ;
      zq_start     <= 1'b0;
      load         <= 1'b0;
      mode         <= IDLE;
      pointer_load <= 1'b0;
      trained      <= 1'b0;
    end else begin
      zq_start     <= 1'b0;
      load         <= 1'b0;
      pointer_load <= 1'b0;
      case (state)
        START_ZQ: begin
          zq_start <= 1'b1;
          state    <= WAIT_ZQ;
        end
        WAIT_ZQ:
          if (!zq_busy && !zq_start)
            state <= WAIT_TRAIN;
        WAIT_TRAIN:
          if (train_start) begin
            load  <= 1'b1;
            mode  <= LOCK;
            state <= LOCKING;
          end
        LOCKING:
          if (hold) begin
            mode  <= TRAIN;
            state <= ALIGNING;
          end
        ALIGNING:
          if (aligned) begin
            pointer_load <= 1'b1;
            state        <= POINTER;
          end
        POINTER: begin
          mode    <= MISSION;
          trained <= 1'b1;
          state   <= RUNNING;
        end
        default:
          if (train_start) begin
            mode    <= IDLE;
            trained <= 1'b0;
            state   <= WAIT_TRAIN;
          end
      endcase
    end
  end

endmodule
