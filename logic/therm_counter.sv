module therm_counter (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        SENSOR,
  output logic [23:0] COUNT,
  output logic        VALID,
  output logic        OVERFLOW
);

  localparam logic [23:0] FULL = '1;

  logic        sensor_meta;
  logic        sensor_sync;
  logic        sensor_last;
  logic        armed;
  logic        started;
  logic [23:0] running;
  logic        rising;
  logic        saturated;

  assign rising    = armed & sensor_sync & ~sensor_last;
  assign saturated = running == FULL;

  // synchroniser and edge detect
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      sensor_meta <= 1'b0;
      sensor_sync <= 1'b0;
      sensor_last <= 1'b0;
    end else begin
      sensor_meta <= SENSOR;
      sensor_sync <= sensor_meta;
      sensor_last <= sensor_sync;
    end

  // arming
  // the reset value of the chain is no sample, so armed waits until a low has
  // passed both synchroniser flops and the edge register
  logic [1:0] filled;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      filled <= 2'd0;
      armed  <= 1'b0;
    end else begin
      if (filled != 2'd3)
        filled <= filled + 2'd1;
      if (filled == 2'd3 && !sensor_last)
        armed <= 1'b1;
    end

  // period count
  // A period that saturates still gives a code (all ones) with OVERFLOW held, and
  // the next complete period or a reset clears OVERFLOW.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      running  <= '0;
      started  <= 1'b0;
      COUNT    <= '0;
      VALID    <= 1'b0;
      OVERFLOW <= 1'b0;
    end else begin
      VALID <= 1'b0;
      if (rising) begin
        running <= 24'd1;
        started <= 1'b1;
        if (started) begin
          COUNT    <= running;
          VALID    <= 1'b1;
          OVERFLOW <= saturated;
        end
      end else if (saturated) begin
        OVERFLOW <= 1'b1;
      end else begin
        running <= running + 24'd1;
      end
    end

endmodule
