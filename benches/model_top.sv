`timescale 1ns / 1ps

module model_top;

  parameter real C_EFF_1X = 506.5e-15;
  parameter real C_EFF_4X = 2019.0e-15;
  parameter real T_REF = 310.15;
  parameter real VPTAT_REF = 0.300;
  parameter real I_S_REF = 0.364e-9;
  parameter real B_S = 6500.0;
  parameter real M_S = 0.5;
  parameter real T_D_1X_REF = 4.0e-6;
  parameter real T_D_4X_REF = 16.0e-6;
  parameter real TEMP_C = 37.0;
  parameter integer SPEED_LEVEL = 0;
  parameter integer CHANGES = 8;

  // a dead model ends here, far beyond any period of the sensor
  parameter real LIMIT_NS = 1.0e12;

  logic speed;
  logic out;
  integer changes = 0;

  ensign_therm_model #(
    .C_EFF_1X(C_EFF_1X),
    .C_EFF_4X(C_EFF_4X),
    .T_REF(T_REF),
    .VPTAT_REF(VPTAT_REF),
    .I_S_REF(I_S_REF),
    .B_S(B_S),
    .M_S(M_S),
    .T_D_1X_REF(T_D_1X_REF),
    .T_D_4X_REF(T_D_4X_REF),
    .TEMP_C(TEMP_C)
  ) dut (
    .SPEED(speed),
    .OUT(out)
  );

  initial speed = (SPEED_LEVEL != 0);

  always @(out) begin
    $display("out %b %.6f", out, $realtime);
    changes = changes + 1;
    if (changes >= CHANGES)
      $finish;
  end

  initial begin
    #(LIMIT_NS);
    $display("error: OUT changed %0d times in %.3e ns", changes, LIMIT_NS);
    $finish;
  end

endmodule
