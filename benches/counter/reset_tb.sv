`timescale 1ns / 1ps

module reset_tb;

  localparam real CLOCK_NS = 100.0;
  localparam int WIDTH = 26;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        sensor = 1'b1;
  logic [23:0] count;
  logic        valid;
  logic        overflow;

  therm_counter dut (
    .CLK(clk), .RST_N(rst_n), .SENSOR(sensor),
    .COUNT(count), .VALID(valid), .OVERFLOW(overflow)
  );

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  logic             watching = 1'b0;
  logic             clock_on = 1'b0;
  int               codes = 0;
  int               seed = 7;

  assign outputs = {overflow, valid, count};

  always #(CLOCK_NS / 2.0) if (clock_on) clk = ~clk;

  // every output bit, at each output change and each clock edge once reset has been asserted
  task automatic look();
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        if (!unknown[bit_index])
          $display("unknown output bit %0d (%b) at %0.3f us", bit_index, outputs[bit_index], $realtime / 1000.0);
        unknown[bit_index] = 1'b1;
      end
  endtask

  always @(outputs or clk)
    if (watching)
      #0 look();

  always @(negedge clk)
    if (valid)
      codes++;

  // SENSOR stretches of 20 to 300 clock cycles, off the clock grid
  task automatic wander(input int cycles);
    int left;
    left = cycles;
    while (left > 0) begin
      int stretch;
      stretch = 20 + {$random(seed)} % 281;
      #(stretch * CLOCK_NS + 13.0) sensor = ~sensor;
      left -= stretch;
    end
  endtask

  initial begin
    // asserted with the clock stopped, so only an asynchronous reset defines the outputs
    #20 rst_n = 1'b0;
    #1 watching = 1'b1;
    look();
    #200 clock_on = 1'b1;

    // release with SENSOR high
    repeat (8) @(posedge clk);
    #37 rst_n = 1'b1;
    wander(4000);

    // reset between clock edges while running, release with SENSOR low
    @(posedge clk);
    #21 rst_n = 1'b0;
    #1 look();
    sensor = 1'b0;
    repeat (5) @(posedge clk);
    #61 rst_n = 1'b1;
    wander(4000);

    // a short reset pulse between two clock edges
    @(negedge clk);
    #10 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    wander(4000);

    if (codes < 10)
      $fatal(1, "reset bench saw only %0d codes", codes);
    $display("codes seen: %0d", codes);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
