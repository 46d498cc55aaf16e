module regs (
  input  logic            clock,
  input  logic            reset_n,
  input  logic [5:0]      address,
  input  logic            write,
  input  logic [7:0]      write_data,
  output logic [7:0]      read_data,
  output logic [5:0]      vref,
  output logic [7:0][3:0] trim,
  output logic [1:0]      depth,
  output logic [1:0]      period,
  output logic [6:0]      zq_pd,
  output logic [6:0]      zq_pu,
  output logic [7:0]      zq_limit,
  input  logic            zq_load,
  input  logic [6:0]      zq_pd_found,
  input  logic [6:0]      zq_pu_found,
  input  logic [7:0][7:0] phase,
  input  logic [7:0]      status
);

  localparam logic [5:0] VREF = 6'h00, TRIM0 = 6'h01, LOOP = 6'h09, ZQ_PD = 6'h0a, ZQ_PU = 6'h0b,
                         ZQ_LIMIT = 6'h0c, PHASE0 = 6'h10, STATUS = 6'h18;

  logic [3:0] loop;

  // depth 0 acts as 1; period 0, 1, 2 and 3 give 8, 16, 32 and 32 bits
  assign depth  = (loop[1:0] == 2'd0) ? 2'd1 : loop[1:0];
  assign period = loop[3:2];

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      vref     <= 6'd32;
      trim     <= {8{4'b0101}};
      loop     <= 4'b0110;
      zq_pd    <= 7'd64;
      zq_pu    <= 7'd64;
      zq_limit <= 8'd200;
    end else begin
      if (zq_load) begin
        zq_pd <= zq_pd_found;
        zq_pu <= zq_pu_found;
      end
      if (write) begin
        if (address == VREF)
          vref <= write_data[5:0];
        if (address >= TRIM0 && address < TRIM0 + 6'd8)
          trim[3'(address - TRIM0)] <= write_data[3:0];
        if (address == LOOP)
          loop <= write_data[3:0];
        if (address == ZQ_PD)
          zq_pd <= write_data[6:0];
        if (address == ZQ_PU)
          zq_pu <= write_data[6:0];
        if (address == ZQ_LIMIT)
          zq_limit <= write_data;
      end
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      read_data <= '0;
    else if (address == VREF)
      read_data <= {2'b0, vref};
    else if (address >= TRIM0 && address < TRIM0 + 6'd8)
      read_data <= {4'b0, trim[3'(address - TRIM0)]};
    else if (address == LOOP)
      read_data <= {4'b0, loop};
    else if (address == ZQ_PD)
      read_data <= {1'b0, zq_pd};
    else if (address == ZQ_PU)
      read_data <= {1'b0, zq_pu};
    else if (address == ZQ_LIMIT)
      read_data <= zq_limit;
    else if (address >= PHASE0 && address < PHASE0 + 6'd8)
      read_data <= phase[3'(address - PHASE0)];
    else if (address == STATUS)
      read_data <= status;
    else
      read_data <= '0;
  end

endmodule
