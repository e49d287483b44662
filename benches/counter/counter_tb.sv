`timescale 1ns / 1ps

module counter_tb;

  localparam real CLOCK_NS = 100.0;
  localparam int FULL = 2 ** 24 - 1;

  // I_S and the comparator delays are ten times the defaults, so the 4x period at
  // 0 C is 5.4 ms rather than 54 ms; check_law holds the scaled law to hand values
  localparam real SCALE = 10.0;

  // the default law at 37 C in 1x, as counts of the 10 MHz clock
  localparam real NOMINAL_COUNTS = 8428.901;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        speed = 1'b0;
  logic        sensor;
  logic [23:0] count;
  logic        valid;
  logic        overflow;

  int failures = 0;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  ensign_therm_model #(
    .I_S_REF(0.364e-9 * SCALE),
    .T_D_1X_REF(4.0e-6 / SCALE),
    .T_D_4X_REF(16.0e-6 / SCALE)
  ) model (.SPEED(speed), .OUT(sensor));

  therm_counter dut (
    .CLK(clk), .RST_N(rst_n), .SENSOR(sensor),
    .COUNT(count), .VALID(valid), .OVERFLOW(overflow)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  function automatic real cycles(input real seconds);
    return seconds * 1.0e9 / CLOCK_NS;
  endfunction

  // rising edges of OUT as the bench sees them
  realtime last_rise = 0;
  realtime previous_rise = 0;
  int rises = 0;

  always @(posedge sensor) begin
    previous_rise = last_rise;
    last_rise = $realtime;
    rises++;
  end

  // host
  // the first `discard` codes after a change are dropped, as the host does after a
  // SPEED change; every code is also checked against the OUT edges it spans
  real temp_now = 37.0;
  logic speed_now = 1'b0;
  int discard = 0;
  int codes = 0;
  int checked = 0;

  always @(negedge clk)
    if (rst_n && valid) begin
      real measured;
      real expected;

      codes++;
      measured = (last_rise - previous_rise) / CLOCK_NS;
      if (rises < 2)
        fail($sformatf("code %0d after only %0d rising edges since reset release", count, rises));
      else if (count > measured + 1.0 || count + 1.0 < measured)
        fail($sformatf("code %0d against %0.2f clock cycles between OUT edges", count, measured));
      if (overflow)
        fail($sformatf("OVERFLOW with code %0d", count));
      if (codes > discard) begin
        expected = cycles(model.period(temp_now, speed_now));
        checked++;
        if (count > expected + 1.0 || count + 1.0 < expected)
          fail($sformatf("code %0d, code %0d after the change or reset, against the model's %0.2f at %0.1f C, SPEED %b",
                         count, codes, expected, temp_now, speed_now));
      end
    end

  // wait for a number of codes, with a limit in clock cycles
  task automatic take_codes(input int wanted, input real period_s);
    int limit;
    int waited;
    limit = $rtoi(cycles(period_s) * (wanted + 3)) + 100;
    waited = 0;
    while (codes < wanted && waited < limit) begin
      @(posedge clk);
      waited++;
    end
    if (codes < wanted)
      fail($sformatf("%0d of %0d codes within %0d clock cycles", codes, wanted, limit));
  endtask

  // change SPEED and the temperature an eighth of a period into the chosen half of OUT
  task automatic change(input real temp_c, input logic speed_new, input logic half);
    real old_period;
    real new_period;
    old_period = model.period(temp_now, speed_now);
    new_period = model.period(temp_c, speed_new);
    if (half)
      @(posedge sensor);
    else
      @(negedge sensor);
    #(old_period * 1.0e9 / 8.0);
    if (sensor !== half)
      fail("change not in the intended half");
    codes = 0;
    discard = 2;
    speed = speed_new;
    model.temp_c = temp_c;
    temp_now = temp_c;
    speed_now = speed_new;
    take_codes(discard + 3, old_period > new_period ? old_period : new_period);
  endtask

  // reset an eighth of a period into the chosen half of OUT and release ten clock
  // cycles later, still in it
  task automatic reset_in(input logic half);
    real period_s;
    period_s = model.period(temp_now, speed_now);
    if (half)
      @(posedge sensor);
    else
      @(negedge sensor);
    #(period_s * 1.0e9 / 8.0);
    rst_n = 1'b0;
    #(3.3 * CLOCK_NS);
    if (valid !== 1'b0 || overflow !== 1'b0 || count !== 24'd0)
      fail("outputs not cleared by reset");
    repeat (10) @(posedge clk);
    @(negedge clk);
    if (sensor !== half)
      fail("reset release not in the intended half");
    codes = 0;
    discard = 0;
    rises = 0;
    rst_n = 1'b1;
    take_codes(3, 2.0 * period_s);
  endtask

  // the law of the model against periods of the scaled law worked out by hand
  task automatic check_law(input real temp_c, input logic speed_set, input real period_us);
    real got;
    got = model.period(temp_c, speed_set) * 1.0e6;
    if (got > period_us * 1.0001 || got < period_us * 0.9999)
      fail($sformatf("model period %0.4f us at %0.1f C, SPEED %b, against %0.4f us",
                     got, temp_c, speed_set, period_us));
  endtask

  initial begin
    check_law(0.0, 1'b0, 1354.0651);
    check_law(0.0, 1'b1, 5397.7481);
    check_law(37.0, 1'b0, 84.2890);
    check_law(37.0, 1'b1, 336.0022);
    check_law(70.0, 1'b0, 11.8041);
    check_law(70.0, 1'b1, 47.0546);
  end

  // codes across temperature and SPEED
  logic main_done = 1'b0;

  initial begin
    #1000;
    @(posedge sensor);
    #(model.period(37.0, 1'b0) * 1.0e9 / 4.0);
    @(negedge clk);
    if (sensor !== 1'b1)
      fail("first release not with SENSOR high");
    rises = 0;
    rst_n = 1'b1;
    take_codes(3, 3.0 * model.period(37.0, 1'b0));

    change(37.0, 1'b1, 1'b1);
    change(37.0, 1'b0, 1'b0);
    change(0.0, 1'b0, 1'b1);
    change(0.0, 1'b1, 1'b0);
    change(70.0, 1'b1, 1'b1);
    change(70.0, 1'b0, 1'b0);
    change(70.0, 1'b1, 1'b0);
    change(37.0, 1'b0, 1'b1);

    reset_in(1'b1);
    reset_in(1'b0);

    $display("main: %0d codes after the last reset, %0d checked against the model over the run", codes, checked);
    main_done = 1'b1;
  end

  // default law, 1x at 37 C
  logic        nominal_out;
  logic [23:0] nominal_count;
  logic        nominal_valid;
  logic        nominal_overflow;
  int          nominal_codes = 0;

  ensign_therm_model nominal (.SPEED(1'b0), .OUT(nominal_out));

  therm_counter nominal_counter (
    .CLK(clk), .RST_N(rst_n), .SENSOR(nominal_out),
    .COUNT(nominal_count), .VALID(nominal_valid), .OVERFLOW(nominal_overflow)
  );

  always @(negedge clk)
    if (nominal_valid) begin
      nominal_codes++;
      if (nominal_count > NOMINAL_COUNTS + 1.0 || nominal_count + 1.0 < NOMINAL_COUNTS || nominal_overflow)
        fail($sformatf("default law gives code %0d, overflow %b, against %0.3f", nominal_count,
                       nominal_overflow, NOMINAL_COUNTS));
    end

  // dead sensors: stuck high from reset (never armed), stuck low, and one that stops
  // after five periods of 1000 cycles and comes back after it has overflowed
  localparam int REVIVED_PERIOD = 1000;
  localparam int IDLE = 2000;
  localparam int SHORT = 64;

  logic        dead_rst_n = 1'b0;
  logic        revived_sensor = 1'b0;
  logic [23:0] high_count;
  logic [23:0] low_count;
  logic [23:0] revived_count;
  logic        high_valid;
  logic        low_valid;
  logic        revived_valid;
  logic        high_overflow;
  logic        low_overflow;
  logic        revived_overflow;

  therm_counter stuck_high (
    .CLK(clk), .RST_N(dead_rst_n), .SENSOR(1'b1),
    .COUNT(high_count), .VALID(high_valid), .OVERFLOW(high_overflow)
  );

  therm_counter stuck_low (
    .CLK(clk), .RST_N(dead_rst_n), .SENSOR(1'b0),
    .COUNT(low_count), .VALID(low_valid), .OVERFLOW(low_overflow)
  );

  therm_counter revived (
    .CLK(clk), .RST_N(dead_rst_n), .SENSOR(revived_sensor),
    .COUNT(revived_count), .VALID(revived_valid), .OVERFLOW(revived_overflow)
  );

  int dead_codes = 0;
  int revived_codes = 0;
  int dead_cycles = 0;
  int revived_rise = 0;
  logic dead_done = 1'b0;

  always @(posedge clk)
    if (dead_rst_n)
      dead_cycles++;

  always @(posedge revived_sensor)
    revived_rise = dead_cycles;

  always @(negedge clk) begin
    if (high_valid || low_valid)
      dead_codes++;
    if (revived_valid)
      revived_codes++;
  end

  task automatic toggle_revived(input int periods);
    repeat (periods) begin
      repeat (REVIVED_PERIOD / 2) @(posedge clk);
      #(CLOCK_NS / 4.0) revived_sensor = 1'b1;
      repeat (REVIVED_PERIOD / 2) @(posedge clk);
      #(CLOCK_NS / 4.0) revived_sensor = 1'b0;
    end
  endtask

  task automatic expect_revived(input int code, input logic flagged);
    while (!revived_valid) @(negedge clk);
    if (revived_count != code || revived_overflow !== flagged)
      fail($sformatf("revived sensor gives code %0d, overflow %b, against %0d, %b",
                     revived_count, revived_overflow, code, flagged));
    @(negedge clk);
  endtask

  function automatic logic near(input int value, input int target);
    return value >= target - 3 && value <= target + 3;
  endfunction

  // Counting 2^24 cycles takes Icarus minutes, so each running count is checked
  // against the cycles since reset or the last edge and then preset to SHORT
  // cycles short of saturation.
  task automatic near_saturation();
    @(negedge clk);
    if (!near(stuck_high.running, dead_cycles) || !near(stuck_low.running, dead_cycles) ||
        !near(revived.running, dead_cycles - revived_rise))
      fail($sformatf("running counts %0d, %0d and %0d against %0d, %0d and %0d cycles", stuck_high.running,
                     stuck_low.running, revived.running, dead_cycles, dead_cycles, dead_cycles - revived_rise));
    $display("dead sensors: running counts %0d, %0d and %0d against %0d, %0d and %0d cycles", stuck_high.running,
             stuck_low.running, revived.running, dead_cycles, dead_cycles, dead_cycles - revived_rise);
    force stuck_high.running = FULL - SHORT;
    force stuck_low.running = FULL - SHORT;
    force revived.running = FULL - SHORT;
    #1;
    release stuck_high.running;
    release stuck_low.running;
    release revived.running;
  endtask

  initial begin
    repeat (3) @(posedge clk);
    @(negedge clk) dead_rst_n = 1'b1;

    fork
      toggle_revived(5);
      repeat (4) expect_revived(REVIVED_PERIOD, 1'b0);
    join
    if (revived_overflow !== 1'b0)
      fail("OVERFLOW from a running sensor");

    repeat (IDLE) @(posedge clk);
    near_saturation();
    repeat (SHORT - 2) @(posedge clk);
    if (high_overflow !== 1'b0 || low_overflow !== 1'b0 || revived_overflow !== 1'b0)
      fail("OVERFLOW before the count saturated");
    repeat (4) @(posedge clk);
    if (high_overflow !== 1'b1)
      fail("no OVERFLOW with SENSOR stuck high from reset");
    if (low_overflow !== 1'b1)
      fail("no OVERFLOW with SENSOR stuck low");
    if (revived_overflow !== 1'b1)
      fail("no OVERFLOW after the sensor stopped");
    repeat (3 * REVIVED_PERIOD) @(posedge clk);
    if (high_overflow !== 1'b1 || low_overflow !== 1'b1)
      fail("OVERFLOW did not hold");
    if (dead_codes != 0)
      fail($sformatf("%0d codes from stuck sensors", dead_codes));
    if (revived_codes != 4)
      fail($sformatf("%0d codes from the stopped sensor, against 4", revived_codes));

    fork
      toggle_revived(4);
      begin
        expect_revived(FULL, 1'b1);
        repeat (3) expect_revived(REVIVED_PERIOD, 1'b0);
      end
    join

    // reset clears a standing OVERFLOW
    @(negedge clk);
    #10 dead_rst_n = 1'b0;
    #10;
    if (high_overflow !== 1'b0 || low_overflow !== 1'b0)
      fail("OVERFLOW not cleared by reset");
    dead_done = 1'b1;
  end

  // summary
  initial begin
    fork
      wait (main_done && dead_done);
      #(200.0e6) fail("bench did not finish within 200 ms of simulated time");
    join_any
    if (nominal_codes < 40)
      fail($sformatf("only %0d codes from the default law", nominal_codes));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
